from __future__ import annotations

import math
import os
import sys

import numpy as np

from meas.pa_meas import MeasError, dbm, envelope, mean_power, pa_figures, read_raw, window

F0 = 2.44e9
R_LOAD = 50.0
CYCLES = 40


def out(name: str, value: float) -> None:
    if not math.isfinite(value):
        raise MeasError(f"{name} is not a finite number")
    print(f"{name} = {value:.6g}")


def pa_full(run: str) -> None:
    d = read_raw(os.path.join(run, "pa_full.raw"),
                 ["v(out)", "i(vddpa)", "i(vdd)", "i(vddlo)", "v(x1.vm)"])
    t = d["time"]
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(vdd):
        raise MeasError("SIGNOFF_VDD is not set")
    # after the bench's 200 ns settle, the same time as in its deck
    t1 = 200e-9
    t2 = t1 + CYCLES / F0
    f1 = pa_figures(t, d["v(out)"], t1, F0, CYCLES, R_LOAD)
    f2 = pa_figures(t, d["v(out)"], t2, F0, CYCLES, R_LOAD)
    vs = np.full_like(t, vdd)
    p_stage = mean_power(t, vs, d["i(vddpa)"], t2, F0, CYCLES)
    p_core = mean_power(t, vs, d["i(vdd)"], t2, F0, CYCLES)
    p_buf = mean_power(t, vs, d["i(vddlo)"], t2, F0, CYCLES)
    p_total = p_stage + p_core + p_buf
    pout_w = 10 ** (f2.pout_dbm / 10) * 1e-3
    out("pout_dbm", f2.pout_dbm)
    out("pstage_mw", p_stage * 1e3)
    out("pbuf_mw", p_buf * 1e3)
    out("pcore_mw", p_core * 1e3)
    out("ptotal_mw", p_total * 1e3)
    out("eff_pct", 100 * pout_w / p_stage)
    out("eff_total_pct", 100 * pout_w / p_total)
    out("vm_v", float(np.mean(window(t, d["v(x1.vm)"], t2, F0, CYCLES))))
    out("h2_dbc", f2.h2_dbc)
    out("h3_dbc", f2.h3_dbc)
    out("drift_db", abs(f1.pout_dbm - f2.pout_dbm))


# PA_STEP SCHEDULE
# These are the bench's own times, so change both together. The code steps from 0 to 31 at
# T_UP and back at T_DN, and EN is low from T_OFF to T_EN2.
T_EN, T_UP, T_OFF, T_EN2, T_DN, T_END = 20e-9, 220e-9, 420e-9, 520e-9, 720e-9, 920e-9
SETTLE_AT = 50e-9     # the settling row looks from 50 ns after a step on
FINAL = 20            # cycles before the next event that give the settled level


HALF = 0.5 / F0       # an envelope point stands for the cycle tk - HALF .. tk + HALF


def _settled(tk, ak, t_next):
    """Mean envelope of the last FINAL whole cycles that end by t_next."""
    last = ak[tk + HALF <= t_next][-FINAL:]
    if len(last) < FINAL:
        raise MeasError("too few cycles for a settled level")
    return float(np.mean(last))


def _en_settle(tk, err_db, t_on, t_next, a_final):
    """Time from an EN rise to the end of the last cycle more than 1 dB from a_final."""
    sel = (tk - HALF >= t_on) & (tk + HALF <= t_next)
    if not sel.any():
        raise MeasError("no whole cycle after the EN rise")
    off = np.abs(err_db[sel] - 20 * math.log10(a_final)) > 1.0
    return (tk[sel][np.nonzero(off)[0][-1]] + HALF - t_on) if off.any() else 0.0


def _extremes(t, v, spans):
    sel = np.zeros_like(t, dtype=bool)
    for a, b in spans:
        sel |= (t >= a) & (t <= b)
    if not sel.any():
        raise MeasError("no samples in the span")
    return float(np.min(v[sel])), float(np.max(v[sel]))


def pa_step(run: str) -> None:
    d = read_raw(os.path.join(run, "pa_step.raw"), ["v(out)", "v(x1.d)", "v(x1.vm)"])
    t, v = d["time"], d["v(out)"]
    if t[-1] < T_END * (1 - 1e-6):
        raise MeasError("the run ends before the schedule")
    tk, ak = envelope(t, v, F0, T_EN, T_END - 1e-12)
    on = ((tk - HALF >= T_EN) & (tk + HALF <= T_OFF)) | (tk - HALF >= T_EN2)
    if np.any(ak[on] <= 0):
        raise MeasError("zero envelope")
    ak = np.where(ak > 0, ak, np.nan)
    a_on = _settled(tk, ak, T_UP)
    a_least = _settled(tk, ak, T_OFF)
    a_least2 = _settled(tk, ak, T_DN)
    a_back = _settled(tk, ak, T_END)
    err_db = 20 * np.log10(ak)

    def worst(t_step, t_next, a_final):
        # whole cycles from 50 ns after the step until the next event
        sel = (tk - HALF >= t_step + SETTLE_AT) & (tk + HALF <= t_next)
        return float(np.max(np.abs(err_db[sel] - 20 * math.log10(a_final))))

    settle = max(worst(T_UP, T_OFF, a_least), worst(T_DN, T_END, a_back))
    d_full = _extremes(t, d["v(x1.d)"], [(T_EN, T_UP), (T_DN, T_END)])
    d_least = _extremes(t, d["v(x1.d)"], [(T_UP, T_OFF), (T_EN2, T_DN)])
    vm = d["v(x1.vm)"]
    vm_final = float(np.mean(window(t, vm, T_END - CYCLES / F0, F0, CYCLES)))
    vm_lo, vm_hi = _extremes(t, vm, [(T_EN, T_END)])
    out("span_db", 20 * math.log10(a_back / a_least))
    out("pout_full_dbm", dbm(a_back ** 2 / (2 * R_LOAD)))
    out("pout_least_dbm", dbm(a_least ** 2 / (2 * R_LOAD)))
    out("settle_err_db", settle)
    out("en_settle_ns", _en_settle(tk, err_db, T_EN, T_UP, a_on) * 1e9)
    out("en2_settle_ns", _en_settle(tk, err_db, T_EN2, T_DN, a_least2) * 1e9)
    out("d_min_full_v", d_full[0])
    out("d_max_full_v", d_full[1])
    out("d_min_least_v", d_least[0])
    out("d_max_least_v", d_least[1])
    out("vm_exc_mv", 1e3 * max(vm_hi - vm_final, vm_final - vm_lo))


def cal_xtor(run: str) -> None:
    names = ["v(out)", "v(cmp_clk)", "v(cal_done)"] + [f"v(c2_{b})" for b in range(5)]
    d = read_raw(os.path.join(run, "cal_xtor.raw"), names)
    t = d["time"]
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(vdd):
        raise MeasError("SIGNOFF_VDD is not set")
    hi = 0.5 * vdd

    def first_rise(v):
        idx = np.nonzero((v[:-1] < hi) & (v[1:] >= hi))[0]
        if len(idx) == 0:
            raise MeasError("edge not found")
        return float(t[idx[0] + 1])

    t_done = first_rise(d["v(cal_done)"])
    t_strobe = first_rise(d["v(cmp_clk)"])
    t_meas = t_done + 200e-9
    if t_meas + CYCLES / F0 > t[-1]:
        raise MeasError("the run ends before the measured window")
    f = pa_figures(t, d["v(out)"], t_meas, F0, CYCLES, R_LOAD)
    i_meas = np.searchsorted(t, t_meas)
    code = sum((1 << b) for b in range(5) if d[f"v(c2_{b})"][i_meas] > hi)
    # the envelope's drift over the 60 ns before the first decision
    tk, ak = envelope(t, d["v(out)"], F0, t_strobe - 62e-9, t_strobe)
    out("err_db", abs(f.pout_dbm - (-8.0)))
    out("pout_dbm", f.pout_dbm)
    out("code", float(code))
    out("first_strobe_err_db", abs(20 * math.log10(ak[-1] / ak[0])))
    out("cal_ns", (t_done) * 1e9)


BENCHES = {"pa_full": pa_full, "pa_step": pa_step, "cal_xtor": cal_xtor}


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m meas.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    run = os.environ.get("SIGNOFF_DIR")
    if not run:
        print("post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        BENCHES[argv[0]](run)
    except MeasError as exc:
        print(f"post {argv[0]}: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
