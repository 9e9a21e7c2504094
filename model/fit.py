from __future__ import annotations

import json
import math
import sys
from pathlib import Path

import numpy as np

from meas.pa_meas import MeasError, envelope, read_raw, window
from model import blocks
from model.network import C_BP, F0, NCODE, W, Params, bank, fit_units, y_coil

BENCHES = blocks.ROOT / "benches"
STAGE_LOADS = (900.0, 3000.0)   # ohm at D, either side of the three levels' R'
C_PAR_GUESS = 155e-15           # the tuning cap leaves this much for the stage
T_EN = 1.025e-9                 # EN's mid-edge in fit_stage.sp
WINDOW_CYCLES = 40
T_SETTLE = 160e-9


def phasor(t, y, t0, cycles):
    """Complex amplitude of the fundamental over whole LO cycles, phase from t = 0."""
    per = 64
    v = window(t, y, t0, F0, cycles, per)
    tw = t0 + np.arange(len(v)) / (F0 * per)
    return complex(2 * np.mean(v * np.exp(-1j * W * tw)))


def stage_decks():
    c_res = 1 / (W * (W * 6.4e-9 - 1 / (W * C_BP)))
    ct = c_res - C_PAR_GUESS
    deck = BENCHES / "fit_stage.sp"
    return {f"stage_{int(r)}": blocks.compose(deck, {"rt": r, "ct": ct}) for r in STAGE_LOADS}, ct


def stage_run(folder: Path, vdd: float):
    """V_D's phasor, stage supply power and the envelope's start after EN, from one fit_stage run."""
    tr = read_raw(str(folder / "fit_stage.raw"), ["v(d)", "i(vddpa)"])
    t, vd, ipa = tr["time"], tr["v(d)"], tr["i(vddpa)"]
    t0 = t[-1] - WINDOW_CYCLES / F0 * (1 + 1e-9)
    if t0 < T_SETTLE:
        raise MeasError(f"{folder}: run ends before the settled window")
    v = phasor(t, vd, t0, WINDOW_CYCLES)
    p_dc = float(np.mean(window(t, -ipa * vdd, t0, F0, WINDOW_CYCLES)))
    tk, ak = envelope(t, vd, F0, T_EN, t0)
    final = abs(v)
    hit = np.nonzero(ak >= (1 - math.exp(-1)) * final)[0]
    if len(hit) == 0:
        raise MeasError(f"{folder}: the envelope never reaches 63% of its final value")
    return v, p_dc, float(tk[hit[0]] - T_EN)


def norton(loads, v_d, p_dc, c_par):
    """Stage conductance and current from |V_D| at two known loads, and its supply power line.

    With Y_k the load and Y_s = G + jwC_par, |V_k|^2 |Y_s + Y_k|^2 = I^2 for both loads; eliminating
    I leaves a quadratic in G. V_D's phase is not used: a switching stage moves it with the load
    far more than a linear source would."""
    y1, y2 = (y_coil() + 1 / r + 1j * W * ct + 1j * W * c_par for r, ct in loads)
    w1, w2 = (1 / abs(v) ** 2 for v in v_d)
    a = w2 - w1
    b = 2 * (w2 * y1.real - w1 * y2.real)
    c = w2 * abs(y1) ** 2 - w1 * abs(y2) ** 2
    disc = b * b - 4 * a * c
    if a == 0 or disc < 0:
        raise MeasError("the two stage loads give no real output conductance")
    g = max((-b + sign * math.sqrt(disc)) / (2 * a) for sign in (1, -1))
    if g <= 0:
        raise MeasError(f"stage conductance {g:g} S is not positive")
    ys = g + 1j * W * c_par
    i_s = abs(v_d[0]) * abs(g + y1)
    p_load = [abs(v) ** 2 / 2 * (y.real) for v, y in zip(v_d, (y1, y2))]
    if abs(p_load[0] - p_load[1]) < 1e-9:
        raise MeasError("the two stage loads take the same power: no supply line")
    k = (p_dc[0] - p_dc[1]) / (p_load[0] - p_load[1])
    p0 = p_dc[0] - k * p_load[0]
    return ys, i_s, p0, k


def bank_units(vals):
    def c(prefix, code, name):
        return blocks.need(vals, [f"{prefix}_code{code:02d}_{name}"], "banks")[0]

    y2, y1s, y1d, y1o = [], [], [], []
    for k in range(NCODE):
        y2.append(1 / (c("c2", k, "esr_ohm") + 1 / (1j * W * c("c2", k, "ff") * 1e-15)))
        y1s.append(1 / (c("c1", k, "esr_ohm") + 1 / (1j * W * c("c1", k, "ff") * 1e-15)))
        y1d.append(c("c1", k, "dsh_us") * 1e-6 + 1j * W * c("c1", k, "dsh_ff") * 1e-15)
        y1o.append(c("c1", k, "osh_us") * 1e-6 + 1j * W * c("c1", k, "osh_ff") * 1e-15)
    fits = {name: fit_units(v) for name, v in (("y2", y2), ("y1s", y1s), ("y1d", y1d), ("y1o", y1o))}
    # worst misfit of the unit sums, against each code's own admittance
    resid = max(abs(bank(fits[n], k) - v[k]) / abs(v[k]) for n, v in (("y2", y2), ("y1s", y1s))
                for k in range(NCODE))
    return fits, resid


def detector_points(vals):
    u8, u6, u4, notone, grep = blocks.need(
        vals, ["vref_m8_mv", "vref_m6_mv", "vref_m4_mv", "notone_mv", "replica_gain"], "det")
    if not 0.5 < grep < 1.5:
        raise blocks.BlockError(f"det: replica gain {grep:g} is out of range")
    amps = [0.0, *blocks.need(vals, ["tone_m8_v", "tone_m6_v", "tone_m4_v"], "det")]
    refs = [notone / grep * 1e-3, u8 * 1e-3, u6 * 1e-3, u4 * 1e-3]
    if any(b <= a for a, b in zip(refs, refs[1:])):
        raise blocks.BlockError(f"det: balancing references do not rise with the tone: {refs}")
    return amps, refs, blocks.need(vals, ["tau_ns"], "det")[0] * 1e-9


def fit(folder: Path, vdd: float, with_offset: bool = False, workers: int = 1, detector: bool = True):
    """Runs the blocks in folder and returns (Params, figures of the fit). Without detector, the
    detector's transfer keeps the model's defaults: P_OUT does not depend on it."""
    decks, _ = stage_decks()
    loads = [(r, stage_decks()[1]) for r in STAGE_LOADS]
    decks["banks"] = blocks.compose(BENCHES / "banks.sp")
    decks["stage_cd"] = blocks.compose(BENCHES / "pa_stage_cd.sp")
    if detector:
        decks["det"] = blocks.compose(BENCHES / "det.sp")
    decks["det_load"] = blocks.compose(BENCHES / "fit_det_load.sp")
    if with_offset:
        decks["det_offset"] = blocks.compose(BENCHES / "det_offset.sp")
    order = sorted(decks, key=lambda n: not n.startswith(("stage", "det_offset")))
    res = blocks.run_all({n: decks[n] for n in order}, folder, workers)

    units, resid = bank_units(res["banks"])
    detector_fit = {}
    if detector:
        amps, refs, tau_acq = detector_points(res["det"])
        detector_fit = {"u_amp": amps, "u_ref": refs, "tau_acq": tau_acq}
    gdet, bdet = blocks.need(res["det_load"], ["ydet_g", "ydet_b"], "det_load")
    c_par = blocks.need(res["stage_cd"], ["cd_ff"], "stage_cd")[0] * 1e-15
    runs = [stage_run(folder / f"stage_{int(r)}", vdd) for r in STAGE_LOADS]
    ys, i_s, p0, k = norton(loads, [r[0] for r in runs], [r[1] for r in runs], c_par)
    if not (ys.real > 0 and i_s > 0):
        raise MeasError(f"stage fit gives a source that is not passive: Y {ys:.4g}, I {i_s:.4g}")

    offset, offset_mv = 0.0, None
    if with_offset:
        flip, offset_mv, offset_db = blocks.need(res["det_offset"], ["vref_flip_mv", "offset_mv", "offset_db"],
                                                 "det_offset")
        offset = detector_fit["u_ref"][1] - flip * 1e-3

    p = Params(y2=list(units["y2"]), y1s=list(units["y1s"]), y1d=list(units["y1d"]), y1o=list(units["y1o"]),
               ydet=complex(gdet, bdet), ys=ys, i_s=i_s, p0_w=p0, k_load=k, tau_en=runs[0][2],
               offset_v=offset, **detector_fit)
    info = {
        "bank_misfit_pct": 100 * resid,
        "stage_cpar_ff": ys.imag / W * 1e15,
        "stage_rout_ohm": 1 / ys.real,
        "stage_i_ma": i_s * 1e3,
        "stage_vd_v": [abs(r[0]) for r in runs],
        "tau_en_ns": runs[0][2] * 1e9,
    }
    if detector:
        info["tau_acq_ns"] = detector_fit["tau_acq"] * 1e9
    if offset_mv is not None:
        info["offset_mv"] = offset_mv
        info["offset_db"] = offset_db
        info["offset_ref_mv"] = offset * 1e3
    return p, info


def model_card(p: Params, vdd: float, name: str = "dahpa_fit") -> str:
    """The .model line of model/dahpa_env.va for this fit."""
    kv = {"vdd": vdd, "det_g": p.ydet.real, "det_b": p.ydet.imag, "i_stage": p.i_s,
          "stage_g": p.ys.real, "stage_b": p.ys.imag, "tau_en": p.tau_en, "tau_acq": p.tau_acq,
          "offset": p.offset_v}
    for bank, units in (("c2", p.y2), ("c1s", p.y1s), ("c1d", p.y1d), ("c1o", p.y1o)):
        for i, y in enumerate(units):
            tag = "fix" if i == 0 else "sq" if i == 6 else f"u{i - 1}"
            kv[f"{bank}_{tag}_g"] = y.real
            kv[f"{bank}_{tag}_b"] = y.imag
    for i, (a, u) in enumerate(zip(p.u_amp, p.u_ref)):
        kv[f"det_a{i}"] = a
        kv[f"det_u{i}"] = u
    body = " ".join(f"{k}={v:.10g}" for k, v in kv.items())
    return f".model {name} dahpa_env {body}\n"


def to_json(p: Params) -> dict:
    def cx(z):
        return [z.real, z.imag]

    return {"y2": [cx(y) for y in p.y2], "y1s": [cx(y) for y in p.y1s], "y1d": [cx(y) for y in p.y1d],
            "y1o": [cx(y) for y in p.y1o], "ydet": cx(p.ydet), "ys": cx(p.ys), "i_s": p.i_s, "p0_w": p.p0_w,
            "k_load": p.k_load, "tau_en": p.tau_en, "u_amp": p.u_amp, "u_ref": p.u_ref,
            "tau_acq": p.tau_acq, "offset_v": p.offset_v}


def main() -> int:
    try:
        folder, vdd = blocks.corner("build/model/fit")
        p, info = fit(folder, vdd)
    except (blocks.BlockError, MeasError) as e:
        print(f"fit: {e}", file=sys.stderr)
        return 1
    (folder / "fit.json").write_text(json.dumps(to_json(p), indent=1))
    (folder / "dahpa_fit.inc").write_text(model_card(p, vdd))
    for k, v in info.items():
        if isinstance(v, list):
            for i, x in enumerate(v):
                print(f"{k}_{i} = {x:.6g}")
        else:
            print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
