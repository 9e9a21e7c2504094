#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).absolute().parent.parent
RTL = ["rtl/pa_ctrl.sv"]
BENCH = "tb/pa_ctrl_tb.sv"
RESET = "tb/pa_ctrl_reset_tb.sv"
MODEL_TABLE = [sys.executable, "-m", "model.logic_table"]
NCODE = 32
NLEVEL = 3


class LogicError(Exception):
    pass


def read_table(path: Path) -> dict:
    try:
        text = Path(path).read_text()
    except OSError as err:
        raise LogicError(f"cannot read the PA table {path}: {err.strerror}") from err

    codes, flips, taus = {}, {}, {}
    for number, raw in enumerate(text.splitlines(), 1):
        fields = raw.split("#", 1)[0].split()
        if not fields:
            continue
        where = f"{path}:{number}"
        key = fields[0]
        try:
            if key in ("c2", "flip") and len(fields) == 3:
                index, value = int(fields[1]), float(fields[2])
                entries, count = (codes, NCODE) if key == "c2" else (flips, NLEVEL)
                if not 0 <= index < count or index in entries:
                    raise LogicError(f"{where}: {key} {fields[1]} out of range or repeated")
                entries[index] = value
            elif key in ("en_tau_ns", "tank_tau_ns") and len(fields) == 2:
                if key in taus:
                    raise LogicError(f"{where}: {key} repeated")
                value = float(fields[1])
                if not value > 0:
                    raise LogicError(f"{where}: {key} must be positive")
                taus[key] = value
            else:
                raise LogicError(f"{where}: unexpected line: {raw.strip()}")
        except ValueError as err:
            raise LogicError(f"{where}: not a number: {raw.strip()}") from err
        if not math.isfinite(value):
            raise LogicError(f"{where}: not a finite number: {raw.strip()}")

    if len(codes) != NCODE or len(flips) != NLEVEL or len(taus) != 2:
        raise LogicError(f"{path}: incomplete, it needs c2 0 to {NCODE - 1}, flip 0 to {NLEVEL - 1}, "
                         "en_tau_ns and tank_tau_ns")
    return {"c2": [codes[c] for c in range(NCODE)], "flip": [flips[lv] for lv in range(NLEVEL)], **taus}


def figure(text: str, name: str) -> int:
    found = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise LogicError(f"expected one line '{name} = N', found {len(found)}")
    if not found[0].isdigit():
        raise LogicError(f"'{name} = {found[0]}' is not a count")
    return int(found[0])


def run(command: list, log: Path, cwd: Path) -> str:
    done = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise LogicError(f"{' '.join(map(str, command))} exited with {done.returncode}, see {log}")
    return done.stdout


def simulate(bench: str, work: Path, plusargs: list) -> str:
    name = Path(bench).stem
    image = work / f"{name}.vvp"
    run(["iverilog", "-g2012", "-Irtl", "-o", str(image), bench, *RTL], work / f"{name}.compile.log", ROOT)
    return run(["vvp", "-n", str(image), *plusargs], work / f"{name}.log", work)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="pa_ctrl's self-checking bench and reset test in Icarus")
    parser.add_argument("--table", help="PA table to use in place of the model's (development runs)")
    args = parser.parse_args(argv)

    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").absolute()
    work.mkdir(parents=True, exist_ok=True)
    try:
        # PA table
        if args.table:
            table = Path(args.table).absolute()
            print(f"note: PA table {table}, not the model's")
        else:
            table = work / "pa_table.txt"
            table.unlink(missing_ok=True)
            run([*MODEL_TABLE, str(table)], work / "logic_table.log", ROOT)
        read_table(table)

        # benches
        bench_out = simulate(BENCH, work, [f"+pa_table={table}"])
        reset_out = simulate(RESET, work, [])
        checks = figure(bench_out, "checks")
        failures = figure(bench_out, "failures")
        x_outputs = figure(reset_out, "x_outputs")
        if checks == 0:
            raise LogicError("the bench made no checks")
    except LogicError as err:
        print(f"logic: {err}", file=sys.stderr)
        return 1

    for line in (bench_out + reset_out).splitlines():
        if line.startswith(("FAIL", "note:", "unknown after reset")):
            print(line)
    print(f"checks = {checks}")
    print(f"failures = {failures}")
    print(f"x_outputs = {x_outputs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
