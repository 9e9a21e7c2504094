from __future__ import annotations

import sys
from pathlib import Path

import numpy as np

from meas.pa_meas import MeasError, mean_power, pa_figures, read_raw
from model import blocks
from model.fit import fit, model_card
from model.network import F0, LEVELS_DBM, NCODE, read_table, solve, to_dbm

TABLE = blocks.ROOT / "rtl" / "c1_table.svh"
T_END = 216.4e-9   # benches/model_check.sp
CYCLES = 40


def level_codes(p, table):
    curve = [solve(p, c, table[c]) for c in range(NCODE)]
    codes = [min(range(NCODE), key=lambda c: abs(curve[c]["pout_dbm"] - t)) for t in LEVELS_DBM]
    return codes, curve


def transistor_pout(raw: Path, vdd: float):
    """P_OUT over the last 40 cycles, its drift between their two halves, and the drain
    efficiency over the same window."""
    tr = read_raw(str(raw), ["v(out)", "i(vddpa)"])
    t, v = tr["time"], tr["v(out)"]
    start = T_END - CYCLES / F0 * (1 + 1e-9)
    early = pa_figures(t, v, start, F0, CYCLES // 2).pout_dbm
    late = pa_figures(t, v, start + CYCLES / 2 / F0, F0, CYCLES // 2).pout_dbm
    pout = pa_figures(t, v, start, F0, CYCLES).pout_dbm
    p_stage = mean_power(t, np.full_like(t, vdd), tr["i(vddpa)"], start, F0, CYCLES)
    if p_stage <= 0:
        raise MeasError(f"no stage supply power in {raw}")
    return pout, late - early, 100 * 10 ** (pout / 10) * 1e-3 / p_stage


def main() -> int:
    try:
        folder, vdd = blocks.corner("build/model/check")
        table = read_table(TABLE)
        p, info = fit(folder, vdd, workers=3, detector=False)
        card = model_card(p, vdd)
        codes, curve = level_codes(p, table)
        params = {f"code{i}": c for i, c in enumerate(codes)}
        params.update({f"c1code{i}": table[c] for i, c in enumerate(codes)})
        lines = [f".param {k}={v}" for k, v in params.items()]
        va = blocks.run("model_codes", blocks.model_deck(blocks.ROOT / "benches" / "model_codes.sp",
                                                  card + "\n".join(lines), vdd), folder / "model_codes")
        p_model = [to_dbm(a) for a in blocks.need(va, ["a0", "a1", "a2"], "model_codes")]
        deck = blocks.ROOT / "benches" / "model_check.sp"
        jobs = {f"xtor_{i}": blocks.compose(deck, {"code": c, "c1code": table[c]}) for i, c in enumerate(codes)}
        # The fit's runs and these three go side by side, because a planted fault reruns this
        # bench at every corner after the rest of sign-off.
        blocks.run_all(jobs, folder, len(jobs))
        p_xtor, drift, eff = zip(*(transistor_pout(folder / name / "model_check.raw", vdd) for name in jobs))
    except (blocks.BlockError, MeasError, OSError, ValueError) as e:
        print(f"model_check: {e}", file=sys.stderr)
        return 1

    with open(folder / "model_curve.csv", "w") as f:
        f.write("code,c1_code,pout_dbm,eff_pct\n")
        for c, row in enumerate(curve):
            f.write(f"{c},{table[c]},{row['pout_dbm']:.4f},{row['eff_pct']:.3f}\n")
    for i, target in enumerate(LEVELS_DBM):
        tag = f"{int(-target)}dbm"
        print(f"code_{tag} = {codes[i]}")
        print(f"model_pout_{tag} = {p_model[i]:.4f}")
        print(f"xtor_pout_{tag} = {p_xtor[i]:.4f}")
        print(f"xtor_drift_{tag} = {drift[i]:.4f}")
        print(f"eff_{tag}_pct = {eff[i]:.4f}")
    for k, v in info.items():
        if not isinstance(v, list):
            print(f"fit_{k} = {v:.6g}")
    mirror = max(abs(curve[c]["pout_dbm"] - pm) for c, pm in zip(codes, p_model))
    print(f"mirror_err_db = {mirror:.4f}")
    print(f"model_err_db = {max(abs(a - b) for a, b in zip(p_model, p_xtor)):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
