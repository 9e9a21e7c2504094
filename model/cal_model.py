from __future__ import annotations

import sys

from meas.pa_meas import MeasError
from model import blocks
from model.fit import fit, model_card
from model.network import LEVELS_DBM, to_dbm

VVP = blocks.ROOT / "build" / "cosim" / "dahpa_cosim.vvp"


def levels(vals: dict) -> dict:
    """Level errors before and after calibration from the cal_model deck's figures."""
    names = [f"{k}{i}" for k in ("a_def", "a_cal", "code_def", "code_cal") for i in range(3)]
    v = dict(zip(names, blocks.need(vals, names, "cal_model")))
    out = {}
    for i, target in enumerate(LEVELS_DBM):
        for tag in ("def", "cal"):
            amp = v[f"a_{tag}{i}"]
            if amp <= 0:
                raise MeasError(f"cal_model: no output at level {i} ({tag})")
            out[f"p_{tag}{i}"] = to_dbm(amp)
            code = v[f"code_{tag}{i}"]
            if abs(code - round(code)) > 0.01:
                raise MeasError(f"cal_model: code {code:g} at level {i} ({tag}) is between codes")
            out[f"code_{tag}{i}"] = int(round(code))
    out["level_err_db"] = max(abs(out[f"p_cal{i}"] - t) for i, t in enumerate(LEVELS_DBM))
    out["untrimmed_db"] = max(abs(out[f"p_def{i}"] - t) for i, t in enumerate(LEVELS_DBM))
    return out


def main() -> int:
    try:
        folder, vdd = blocks.corner("build/model/cal")
        p, info = fit(folder, vdd, with_offset=True)
        card = model_card(p, vdd)
        (folder / "dahpa_fit.inc").write_text(card)
        if not VVP.is_file():
            raise blocks.BlockError(f"{VVP} is missing: run make build")
        deck = blocks.model_deck(blocks.ROOT / "benches" / "cal_model.sp", card, vdd)
        vals = blocks.run("cal", deck, folder / "cal")
        res = levels(vals)
    except (blocks.BlockError, MeasError) as e:
        print(f"cal_model: {e}", file=sys.stderr)
        return 1
    for i, target in enumerate(LEVELS_DBM):
        print(f"code_{int(-target)}dbm = {res[f'code_cal{i}']}")
        print(f"pout_{int(-target)}dbm = {res[f'p_cal{i}']:.4f}")
        print(f"untrimmed_code_{int(-target)}dbm = {res[f'code_def{i}']}")
        print(f"untrimmed_pout_{int(-target)}dbm = {res[f'p_def{i}']:.4f}")
    print(f"offset_mv = {info['offset_mv']:.6g}")
    print(f"offset_db = {info['offset_db']:.6g}")
    print(f"offset_ref_mv = {info['offset_ref_mv']:.4f}")
    print(f"level_err_db = {res['level_err_db']:.4f}")
    print(f"untrimmed_db = {res['untrimmed_db']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
