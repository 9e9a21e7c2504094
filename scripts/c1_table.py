#!/usr/bin/env python3
import argparse
import cmath
import math
import re
import sys

F0 = 2.44e9
W = 2 * math.pi * F0
L_COIL = 6.4e-9       # coil model in series with R_COIL (Q 12 at 2.44 GHz)
R_COIL = 8.2
R_LOAD = 50.0
V_D = 0.8             # amplitude at D for the printed P_OUT
NCODE = 32
HEADROOM = 2          # codes kept free at each end of the C1 bank for extraction and corners
M8_CODE = 8           # the C2 code near -8 dBm that the power-budget bench drives

LINE = re.compile(r"^\s*(c[12]_code(\d\d)_[a-z_]+|vdd_v)\s*=\s*(\S*)\s*$")
FIELDS = {"c2": ("ff", "esr_ohm"), "c1": ("ff", "esr_ohm", "dsh_ff", "osh_ff", "dsh_us", "osh_us")}


class DataError(Exception):
    pass


def read_banks(path):
    """Figures of a banks bench log by name. A missing or unreadable one raises DataError."""
    try:
        with open(path, errors="replace") as f:
            text = f.read()
    except OSError as e:
        raise DataError(f"cannot read {path}: {e.strerror}")
    vals = {}
    for line in text.splitlines():
        m = LINE.match(line)
        if not m:
            continue
        name, raw = m.group(1), m.group(3)
        try:
            v = float(raw)
        except ValueError:
            raise DataError(f"{name}: '{raw}' is not a number")
        if not math.isfinite(v):
            raise DataError(f"{name}: {raw} is not finite")
        if name in vals and vals[name] != v:
            raise DataError(f"{name} printed twice with different values: the log holds more than one run")
        vals[name] = v
    missing = [f"{b}_code{c:02d}_{fld}" for b, flds in FIELDS.items() for c in range(NCODE) for fld in flds
               if f"{b}_code{c:02d}_{fld}" not in vals]
    if missing:
        raise DataError(f"{len(missing)} figures missing, first {missing[0]}")
    return vals


def read_cpar(path):
    """The stage's capacitance at D in fF, from the one 'cd_ff = ...' line of a pa_stage_cd log."""
    try:
        with open(path, errors="replace") as f:
            found = re.findall(r"^\s*cd_ff\s*=\s*(\S+)\s*$", f.read(), re.M)
    except OSError as e:
        raise DataError(f"cannot read {path}: {e.strerror}")
    if len(found) != 1:
        raise DataError(f"{len(found)} 'cd_ff' lines, expected one")
    try:
        v = float(found[0])
    except ValueError:
        raise DataError(f"cd_ff: '{found[0]}' is not a number")
    if not 10 < v < 1000:
        raise DataError(f"cd_ff = {v:g} fF is out of range")
    return v


def bank_tables(vals):
    c2 = [(vals[f"c2_code{c:02d}_ff"] * 1e-15, vals[f"c2_code{c:02d}_esr_ohm"]) for c in range(NCODE)]
    c1 = [(vals[f"c1_code{c:02d}_ff"] * 1e-15, vals[f"c1_code{c:02d}_esr_ohm"],
           vals[f"c1_code{c:02d}_dsh_us"] * 1e-6 + 1j * W * vals[f"c1_code{c:02d}_dsh_ff"] * 1e-15,
           vals[f"c1_code{c:02d}_osh_us"] * 1e-6 + 1j * W * vals[f"c1_code{c:02d}_osh_ff"] * 1e-15)
          for c in range(NCODE)]
    # capacitances positive and rising with the code, ESR small against the reactance
    for name, tab in (("c2", c2), ("c1", c1)):
        for c, row in enumerate(tab):
            cap, esr = row[0], row[1]
            if not 1e-14 < cap < 2e-11:
                raise DataError(f"{name} code {c}: C = {cap * 1e15:g} fF is out of range")
            if abs(esr) > 0.5 / (W * cap):
                raise DataError(f"{name} code {c}: ESR {esr:g} ohm is not small against the reactance")
            if c and cap <= tab[c - 1][0]:
                raise DataError(f"{name} code {c}: C does not rise with the code ({tab[c - 1][0] * 1e15:g} -> "
                                f"{cap * 1e15:g} fF)")
    return c2, c1


def network(c2row, c1row, cpar, cdet, cbp):
    """Admittance at D without the coil and with it, and V_OUT / V_D."""
    c2, esr2 = c2row
    c1, esr1, ydsh, yosh = c1row
    y_out = 1 / R_LOAD + 1 / (esr2 + 1 / (1j * W * c2)) + 1j * W * cdet + yosh
    z_tap = 1 / y_out
    z_ser = esr1 + 1 / (1j * W * c1)
    y_load = 1 / (z_tap + z_ser) + 1j * W * cpar + ydsh
    y_tot = y_load + 1 / (R_COIL + 1j * W * L_COIL + 1 / (1j * W * cbp))
    return y_load, y_tot, z_tap / (z_tap + z_ser)


def solve(c2, c1, cpar, cdet, cbp):
    rows = []
    for k2 in range(NCODE):
        best = min(range(NCODE), key=lambda k1: abs(network(c2[k2], c1[k1], cpar, cdet, cbp)[1].imag))
        y_load, y_tot, gain = network(c2[k2], c1[best], cpar, cdet, cbp)
        rp = 1 / y_load.real
        phase = math.degrees(cmath.phase(1 / y_tot))
        pout = 10 * math.log10((abs(gain) * V_D) ** 2 / (2 * R_LOAD) / 1e-3)
        rows.append((k2, best, rp, phase, pout, abs(gain)))
    return rows


def headroom(rows):
    """Codes left above the table's highest C1 code and below its lowest."""
    codes = [r[1] for r in rows]
    return NCODE - 1 - max(codes), min(codes)


def write_svh(path, rows, data, cpar_ff, cdet_ff, cbp_pf, views, cpar_from=""):
    lines = [
        "// c1_table.svh: C1 code as a function of the C2 code (DAHPA tapped-capacitor network).",
        "// GENERATED FILE, do not edit: written by scripts/c1_table.py from the typical-corner bank figures",
        f"// of benches/banks.sp ({views} banks, tt, {data['vdd_v']:g} V, 27 C) and the exact network at 2.44 GHz:",
        "// coil 6.4 nH + 8.2 ohm",
        f"// to C_bp {cbp_pf:g} pF, C_par at D {cpar_ff:g} fF{cpar_from}, detector coupling {cdet_ff:g} fF at OUT, 50 ohm load.",
        f"// Regenerate: python3 scripts/c1_table.py <banks run.log> --cpar {cpar_ff:g} --cdet {cdet_ff:g} --cbp {cbp_pf:g}",
        "// Each entry: the C1 code whose admittance at D has the least imaginary part (resonance at 2.44 GHz).",
        "// Included inside a module.",
        "function automatic logic [4:0] c1_of_c2(input logic [4:0] c2);",
        "  case (c2)",
    ]
    for k2, k1, rp, phase, pout, _ in rows:
        lines.append(f"    5'd{k2:<2d}: c1_of_c2 = 5'd{k1:<2d};  // R' {rp:6.0f} ohm, P_OUT {pout:6.2f} dBm at 0.8 V on D")
    lines += ["    default: c1_of_c2 = 5'd0;", "  endcase", "endfunction", ""]
    with open(path, "w") as f:
        f.write("\n".join(lines))


def write_codes(path, rows, cpar_ff, cdet_ff, cbp_pf):
    """The C1 codes that the plain benches drive at the full-power, -8 dBm and least-power codes."""
    k1 = {k2: c1 for k2, c1, *_ in rows}
    lines = [
        "* codes.inc: C1 = table(C2) at the codes that the plain benches drive.",
        "* GENERATED FILE, do not edit: written by scripts/c1_table.py with rtl/c1_table.svh",
        f"* (C_par {cpar_ff:g} fF, detector {cdet_ff:g} fF, C_bp {cbp_pf:g} pF).",
        f".param c1_full={k1[0]} c1_m8={k1[M8_CODE]} c1_least={k1[NCODE - 1]}",
        "",
    ]
    with open(path, "w") as f:
        f.write("\n".join(lines))


def main(argv=None):
    ap = argparse.ArgumentParser(description="Write the C1 code that tunes D to 2.44 GHz for each C2 code.")
    ap.add_argument("data", help="log of a benches/banks.sp run at tt (lines 'c2_code07_ff = ...')")
    ap.add_argument("--cpar", type=float, default=150.0, help="parasitic capacitance at D from the stage, fF")
    ap.add_argument("--cpar-log", help="log of a benches/pa_stage_cd.sp run at tt ('cd_ff = ...'); its figure replaces --cpar")
    ap.add_argument("--cdet", type=float, default=85.0, help="detector coupling capacitance at OUT, fF")
    ap.add_argument("--cbp", type=float, default=30.0, help="VM bypass capacitance in series with the coil, pF")
    ap.add_argument("--out", default="rtl/c1_table.svh", help="SystemVerilog include to write ('-': none)")
    ap.add_argument("--extracted", action="store_true", help="the log is from the extracted banks")
    ap.add_argument("--codes", default="benches/codes.inc", help="bench include of the end codes to write ('-': none)")
    a = ap.parse_args(argv)
    if a.cpar_log:
        try:
            a.cpar = read_cpar(a.cpar_log)
        except DataError as e:
            print(f"c1_table: {a.cpar_log}: {e}", file=sys.stderr)
            return 1
    if not (0 <= a.cpar < 1000 and 0 <= a.cdet < 1000 and 1 <= a.cbp < 1e4):
        print("c1_table: --cpar and --cdet are in fF (0 to 1000), --cbp in pF (1 to 10000)", file=sys.stderr)
        return 2
    try:
        data = read_banks(a.data)
        if "vdd_v" not in data:
            raise DataError("vdd_v missing: not a banks bench log")
        c2, c1 = bank_tables(data)
    except DataError as e:
        print(f"c1_table: {a.data}: {e}", file=sys.stderr)
        return 1
    rows = solve(c2, c1, a.cpar * 1e-15, a.cdet * 1e-15, a.cbp * 1e-12)
    print(f"# C1 table at 2.44 GHz, C_par {a.cpar:g} fF, detector {a.cdet:g} fF, C_bp {a.cbp:g} pF, from {a.data}")
    print("# c2 code  C2+det fF   c1 code  C1 fF   R' ohm   phase deg  |Vout/Vd|  P_OUT dBm (0.8 V at D)")
    for k2, k1, rp, phase, pout, g in rows:
        print(f"  {k2:7d}  {c2[k2][0] * 1e15 + a.cdet:9.1f}  {k1:8d}  {c1[k1][0] * 1e15:6.1f}  {rp:7.0f}  "
              f"{phase:9.2f}  {g:9.3f}  {pout:8.2f}")
    worst = max(abs(r[3]) for r in rows)
    span = rows[0][4] - rows[-1][4]
    print(f"span_db = {span:.2f}")
    print(f"worst_phase_deg = {worst:.2f}")
    top, bottom = headroom(rows)
    print(f"headroom_top_codes = {top}")
    print(f"headroom_bottom_codes = {bottom}")
    if min(top, bottom) < HEADROOM:
        print(f"c1_table: warning: less than {HEADROOM} codes of headroom at an end of the C1 bank; "
              "re-centre its fixed part", file=sys.stderr)
    if a.out != "-":
        write_svh(a.out, rows, data, a.cpar, a.cdet, a.cbp, "extracted" if a.extracted else "schematic",
                  " (benches/pa_stage_cd.sp on the extracted stage, tt)" if a.cpar_log else "")
    if a.codes != "-":
        write_codes(a.codes, rows, a.cpar, a.cdet, a.cbp)
    return 0


if __name__ == "__main__":
    sys.exit(main())
