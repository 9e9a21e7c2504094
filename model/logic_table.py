from __future__ import annotations

import os
import sys
from pathlib import Path

from meas.pa_meas import MeasError
from model import blocks
from model.fit import fit
from model.network import NCODE, flip_amplitude, read_levels, read_table, solve, to_dbm


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m model.logic_table OUTFILE", file=sys.stderr)
        return 2
    out = Path(argv[0])
    try:
        folder, vdd = blocks.corner("build/logic")
        folder = folder / "fit"
        table = read_table(blocks.ROOT / "rtl" / "c1_table.svh")
        refs = read_levels(blocks.ROOT / "benches" / "levels.inc")
        p, _ = fit(folder, vdd)
    except (blocks.BlockError, MeasError, OSError, ValueError) as e:
        print(f"logic_table: {e}", file=sys.stderr)
        return 1
    rows = [solve(p, c, table[c]) for c in range(NCODE)]
    lines = [f"# model fit at {os.environ.get('SIGNOFF_CORNER', 'tt')}, written by model/logic_table.py"]
    lines += [f"c2 {c} {r['pout_dbm']:.4f}" for c, r in enumerate(rows)]
    lines += [f"flip {i} {to_dbm(flip_amplitude(p, v)):.4f}" for i, v in enumerate(refs)]
    lines.append(f"en_tau_ns {p.tau_en * 1e9:.4f}")
    lines.append(f"tank_tau_ns {max(r['tau_tank'] for r in rows) * 1e9:.4f}")
    out.write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
