#!/usr/bin/env python3
import argparse
import csv
import datetime
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

CONFIG = "signoff/dahpa.toml"
README = "README.md"
RECORDS = ["doc/crossings.md", "doc/mismatch.md"]
PENDING = "signoff/pending"
IMG = "doc/img"

VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
STATUS = re.compile(r"(met|missed|measured|not measured)( on the schematic)?( \(stretch\))?")

# signoff writes "configured" for a run of kind models whose blocks all have their layout
NETLIST_SOURCE = {"schematic": "schematic", "layout": "extracted", "configured": "extracted"}
NUMBERS = {1: "one", 2: "two", 3: "three", 4: "four", 5: "five", 6: "six", 7: "seven", 8: "eight"}
BENCH_SOURCE = {"cal_model": "model", "model_check": "model", "ook_model": "model",
                "logic": "logic", "flow": "routed logic"}

DESCRIPTION = """\
DAHPA is the transmit power amplifier of the body-area-network radio of a wearable ECG
patch, in SKY130. It drives a 50 ohm load at 2.44 GHz from one 1.8 V supply. An inverter-chain
LO buffer drives a push-pull stage of nfet_01v8 and pfet_01v8 through coupling capacitors, and
two 4-bit res_high_po string DACs bias its gates near threshold. The stage drives node D of a
tapped-capacitor transformer: a 6.4 nH coil (Q of 12, outside the drawn core) from D to VM,
C1 from D to the tap OUT, and C2 from OUT to ground.

The output level and the pulse shape are set by switching the transformer's capacitors.
C1 and C2 are binary 5-bit cap_mim_m3_1 banks, and C1 follows C2 through a fixed table that
keeps the tank tuned at 2.44 GHz. C2 code 0 is full power and code 31 the least. At start-up
the SystemVerilog controller pa_ctrl calibrates the -4, -6 and -8 dBm levels: a source-follower
peak detector and a StrongARM comparator compare the output with a reference for each level,
and a binary search finds the C2 code of each level. The levels hold at the supply at which the
search ran, because P_OUT follows VDD squared, so the search is repeated after the supply moves."""


class DatasheetError(Exception):
    pass


@dataclass
class Value:
    value: float
    where: str
    netlist: str


@dataclass
class Row:
    name: str
    figure: str
    about: str
    unit: str
    low: float | None
    high: float | None
    stretch: bool
    own: bool
    origin: str
    status: str = ""
    values: list = field(default_factory=list)

    @property
    def bench(self):
        return self.figure.rpartition(".")[0]

    def margin(self, value):
        sides = [sign * (value - bar) for sign, bar in ((1, self.low), (-1, self.high)) if bar is not None]
        return min(sides, default=0.0)

    @property
    def worst(self):
        return min(self.values, key=lambda one: self.margin(one.value)) if self.values else None

    @property
    def source(self):
        if self.bench in BENCH_SOURCE:
            return BENCH_SOURCE[self.bench]
        return NETLIST_SOURCE[self.worst.netlist] if self.values else ""

    @property
    def limit(self):
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}"
        if self.low is not None:
            return f"at least {self.low:g}"
        if self.high is not None:
            return f"at most {self.high:g}"
        return "no limit"


@dataclass
class Run:
    folder: str
    report: dict
    rows: list
    corners: list
    cells: list
    config: str


# INPUTS

def read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except FileNotFoundError:
        raise DatasheetError(f"{path} is missing") from None
    except tomllib.TOMLDecodeError as exc:
        raise DatasheetError(f"{path} is not valid TOML: {exc}") from None


def read_config(root, config):
    """Rows, corners and cells of a signoff configuration and the files it includes."""
    rows, corners, cells = [], [], []

    def load(name, own):
        data = read_toml(root / name)
        include = data.get("include", [])
        for other in [include] if isinstance(include, str) else include:
            load(other, False)
        corners.extend(data.get("corner", []))
        cells.extend(data.get("cell", []))
        for entry in data.get("spec", []):
            rows.append(make_row(entry, own, name))

    load(config, True)
    for corner in corners:
        if not isinstance(corner.get("name"), str) or not all(isinstance(corner.get(key), (int, float)) for key in ("vdd", "temp")):
            raise DatasheetError(f"{config}: a corner without a name, vdd or temp: {corner}")
    if not corners:
        raise DatasheetError(f"{config} and the files it includes hold no corner")
    if any(not isinstance(cell.get("name"), str) for cell in cells):
        raise DatasheetError(f"{config}: a cell without a name")
    return rows, corners, cells


def make_row(entry, own, origin):
    name = entry.get("name")
    figure = entry.get("figure", "")
    if not name or "." not in figure:
        raise DatasheetError(f"{origin}: a row without a name or a BENCH.NAME figure: {entry}")
    if entry.get("statistic", "worst") != "worst":
        raise DatasheetError(f"{origin}: row {name} takes the statistic {entry['statistic']}, which this datasheet can't show")
    bars = []
    for key in ("min", "max"):
        bar = entry.get(key)
        if bar is not None and not isinstance(bar, (int, float)):
            raise DatasheetError(f"{origin}: row {name} has {key} = {bar!r}, not a number")
        bars.append(None if bar is None else float(bar))
    return Row(name=name, figure=figure, about=entry.get("about") or name, unit=entry.get("unit", ""),
               low=bars[0], high=bars[1], stretch=bool(entry.get("stretch", False)), own=own, origin=origin)


def split_cells(line):
    return [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip()[1:-1])]


def read_table(path):
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip()]
    except FileNotFoundError:
        raise DatasheetError(f"{path} is missing") from None
    if len(lines) < 2 or split_cells(lines[0]) != TABLE_COLUMNS or not re.fullmatch(r"\|(\s*:?-+:?\s*\|)+", lines[1].strip()):
        raise DatasheetError(f"{path} does not begin with the table header {' | '.join(TABLE_COLUMNS)}")
    table = {}
    for number, line in enumerate(lines[2:], 3):
        text = line.strip()
        cells = split_cells(text) if text.startswith("|") and text.endswith("|") else []
        if len(cells) != len(TABLE_COLUMNS) or not STATUS.fullmatch(cells[7]):
            raise DatasheetError(f"{path}, line {number} can't be parsed: {line}")
        if cells[0] in table:
            raise DatasheetError(f"{path}, line {number} repeats the row '{cells[0]}'")
        table[cells[0]] = cells[7]
    return table


def read_values(path):
    try:
        stream = open(path, newline="")
    except FileNotFoundError:
        raise DatasheetError(f"{path} is missing") from None
    values = {}
    with stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header != VALUE_COLUMNS:
            raise DatasheetError(f"{path} has the columns {header}, not {VALUE_COLUMNS}")
        for record in reader:
            if not record:
                continue
            line = reader.line_num
            if len(record) != len(VALUE_COLUMNS):
                raise DatasheetError(f"{path}, line {line} has {len(record)} fields: {record}")
            name, where, text, _, netlist = record
            try:
                value = float(text)
            except ValueError:
                raise DatasheetError(f"{path}, line {line}: '{text}' is not a number") from None
            if not math.isfinite(value) or not where or netlist not in NETLIST_SOURCE:
                raise DatasheetError(f"{path}, line {line} can't be read: {record}")
            values.setdefault(name, []).append(Value(value, where, netlist))
    return values


def read_report(path):
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{path} is missing") from None
    except json.JSONDecodeError as exc:
        raise DatasheetError(f"{path} is not valid JSON: {exc}") from None
    if not isinstance(report, dict) or not isinstance(report.get("verdict"), str):
        raise DatasheetError(f"{path} has no verdict")
    return report


def load(folder, config=CONFIG, root="."):
    """The rows of a signoff run, each with its status and its figures."""
    root = Path(root)
    folder = os.path.normpath(folder)
    run = root / folder
    if not run.is_dir():
        raise DatasheetError(f"run folder {folder} is missing")
    report = read_report(run / "report.json")
    table = read_table(run / "spec" / "table.md")
    values = read_values(run / "spec" / "values.csv")
    rows, corners, cells = read_config(root, config)

    # rows of the configuration against rows of the run
    by_about = {}
    for row in rows:
        if row.about in by_about:
            raise DatasheetError(f"rows {by_about[row.about].name} and {row.name} have the same text, so table.md can't tell them apart")
        by_about[row.about] = row
    for about in table:
        if about not in by_about:
            raise DatasheetError(f"{folder}/spec/table.md holds a row that {config} does not: '{about}'")
    names = {row.name for row in rows}
    for name in values:
        if name not in names:
            raise DatasheetError(f"{folder}/spec/values.csv holds figures of row {name}, which {config} does not have")
    for row in rows:
        if row.about not in table:
            raise DatasheetError(f"row {row.name} of {row.origin} has no figure in the run {folder}: it is not in its table.md")
        row.status = table[row.about]
        row.values = values.get(row.name, [])
        if row.status.startswith("not measured") and row.values:
            raise DatasheetError(f"row {row.name} is not measured in table.md but has figures in values.csv")
        if not row.status.startswith("not measured") and not row.values:
            raise DatasheetError(f"row {row.name} has no figure in the run {folder}: it is {row.status} in table.md, and values.csv holds none")
    return Run(folder=folder, report=report, rows=rows, corners=corners, cells=cells, config=config)


# PROVENANCE

def commit_line(run, root):
    report_file = Path(root) / run.folder / "report.json"
    stamp = datetime.datetime.fromtimestamp(report_file.stat().st_mtime, datetime.timezone.utc)
    where = f"Generated from the sign-off run in {run.folder} (verdict {run.report['verdict']}, report dated {stamp:%Y-%m-%d %H:%M} UTC)."
    if run.report.get("commit"):
        return f"{where} The report records commit {run.report['commit']}."
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, check=True,
                              capture_output=True, text=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root, check=True,
                               capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as exc:
        raise DatasheetError(f"the report records no commit, and git can't name the work tree's: {exc}") from None
    state = ", with uncommitted changes," if dirty else ""
    return f"{where} The report records no commit. The work tree was at commit {head}{state} when this file was written."


def drawn_cells(run):
    inputs = run.report.get("inputs", {})
    extracted = [cell["name"] for cell in run.cells if inputs.keys() & {cell.get("layout"), cell.get("extracted")} - {None}]
    plain = [cell["name"] for cell in run.cells if cell["name"] not in extracted]
    return extracted, plain


def words(names):
    if not names:
        return "none"
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def blocks_note(run):
    extracted, plain = drawn_cells(run)
    if not run.report.get("inputs"):
        return "The report lists no inputs, so which blocks were simulated extracted is not known."
    if not extracted:
        return f"Every block ({words(plain)}) was simulated from its schematic in this run."
    verb = "was" if len(extracted) == 1 else "were"
    text = f"In this run {words(extracted)} {verb} simulated from extracted layout"
    merged = [name for name in extracted if next(c for c in run.cells if c["name"] == name).get("extracted")]
    if merged:
        text += f" ({words(merged)}: Magic's extraction with its parallel fingers merged, scripts/parallel.py)"
    if plain:
        text += f", and {words(plain)} from their schematics. A figure of a bench with any block on its schematic is marked schematic"
    return text + "."


# README AND RECORDS

def readme_parts(root):
    path = Path(root) / README
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{path} is missing") from None
    diagram = re.search(r"^```[^\n]*\n(.*?)^```", text, re.S | re.M)
    pins = re.search(r"^## Pins\n(.*?)(?=^## |\Z)", text, re.S | re.M)
    pin_table = first_table(pins.group(1)) if pins else None
    if not diagram or not pin_table:
        raise DatasheetError(f"{path} has no block diagram or no Pins table")
    return diagram.group(1).rstrip("\n"), pin_table


def first_table(text):
    lines, table = text.splitlines(), []
    for line in lines:
        if line.startswith("|"):
            table.append(line)
        elif table:
            break
    if len(table) < 3 or not re.fullmatch(r"\|(\s*:?-+:?\s*\|)+", table[1].strip()):
        return None
    return "\n".join(table)


def record(root, name):
    path = Path(root) / name
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{path} is missing") from None
    title = re.search(r"^# (.+)$", text, re.M)
    results = re.search(r"^## Results\n(.*)", text, re.S | re.M)
    table = first_table(results.group(1) if results else text)
    if not title or not table:
        raise DatasheetError(f"{path} has no title or no results table")
    return title.group(1).strip(), "Results" if results else None, table


def pending(root):
    path = Path(root) / PENDING
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise DatasheetError(f"{path} is missing") from None
    items = []
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = re.fullmatch(r"(\S+)\s+(\S.*)", line.strip())
        if not match:
            raise DatasheetError(f"{path}, line {number} has a key but no reason: {line}")
        items.append(match.groups())
    return items


# PLOTS

@dataclass
class Plot:
    name: str
    title: str
    caption: str
    path: str = ""
    missing: str = ""
    data: dict = field(default_factory=dict)


def bench_folder(run, root, bench, corner):
    return Path(root) / run.folder / "spec" / bench / re.sub(r"[^\w.+-]", "_", corner)


def printed(path):
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise DatasheetError(f"{path}, line {number}: '{match.group(2)}' is not a number") from None
    return figures


def step_codes(deck):
    match = re.search(r"^\.param\s+c2a=(\d+)\s+c2b=(\d+)\s*$", deck.read_text(), re.M) if deck.is_file() else None
    if not match:
        raise DatasheetError(f"{deck} does not say the codes of the step (.param c2a=... c2b=...)")
    return int(match.group(1)), int(match.group(2))


def model_curve(path):
    try:
        stream = open(path, newline="")
    except FileNotFoundError:
        return None
    points = []
    with stream:
        reader = csv.reader(stream)
        header = next(reader, None) or []
        if not {"code", "pout_dbm", "eff_pct"} <= set(header):
            raise DatasheetError(f"{path} has the columns {header}, without code, pout_dbm and eff_pct")
        at = {name: header.index(name) for name in ("code", "pout_dbm", "eff_pct")}
        for record in reader:
            if not record:
                continue
            try:
                code, pout, eff = int(record[at["code"]]), float(record[at["pout_dbm"]]), float(record[at["eff_pct"]])
            except (ValueError, IndexError):
                raise DatasheetError(f"{path}, line {reader.line_num} can't be read: {record}") from None
            if len(record) != len(header) or not 0 <= code <= 31 or not math.isfinite(pout) or not math.isfinite(eff):
                raise DatasheetError(f"{path}, line {reader.line_num} can't be read: {record}")
            points.append((code, pout, eff))
    if not points:
        raise DatasheetError(f"{path} holds no points")
    return sorted(points)


def bench_source(run, bench):
    kinds = sorted({row.source for row in run.rows if row.bench == bench and row.values})
    return " and ".join(kinds) if kinds else "source not recorded, as no row of the run has a figure from it"


def by_figure(run, figure):
    return next((row for row in run.rows if row.figure == figure), None)


def level_plot(run, root, img):
    corners = [corner["name"] for corner in run.corners]
    transistor, model, no_step, no_curve, codes = {}, {}, [], [], set()
    for corner in corners:
        points = []
        for figure, key in (("pa_full.pout_dbm", "pout"), ("pa_full.eff_pct", "eff")):
            row = by_figure(run, figure)
            for one in row.values if row else []:
                if one.where == corner:
                    points.append(("pa_full", 0, key, one.value))
        folder = bench_folder(run, root, "pa_step", corner)
        if (folder / "post.log").is_file():
            figures = printed(folder / "post.log")
            if "pout_full_dbm" not in figures or "pout_least_dbm" not in figures:
                raise DatasheetError(f"{folder / 'post.log'} has no pout_full_dbm or pout_least_dbm")
            first, second = step_codes(folder / "run.sp")
            codes |= {first, second}
            points += [("pa_step", first, "pout", figures["pout_full_dbm"]),
                       ("pa_step", second, "pout", figures["pout_least_dbm"])]
        else:
            no_step.append(corner)
        log = bench_folder(run, root, "model_check", corner) / "command.log"
        if log.is_file():
            figures = printed(log)
            for level in (4, 6, 8):
                if f"code_{level}dbm" in figures and f"xtor_pout_{level}dbm" in figures:
                    codes.add(int(figures[f"code_{level}dbm"]))
                    points.append(("model_check", int(figures[f"code_{level}dbm"]), "pout",
                                   figures[f"xtor_pout_{level}dbm"]))
        if points:
            transistor[corner] = points
    if (Path(root) / run.folder / "spec" / "model_check").is_dir():
        for corner in corners:
            curve = model_curve(bench_folder(run, root, "model_check", corner) / "model_curve.csv")
            if curve:
                model[corner] = curve
            else:
                no_curve.append(corner)
        model_note = f"model lines from model_check at {words(list(model))}" if model else "there are no model lines, as model_check wrote no model_curve.csv"
    else:
        model_note = "there are no model lines, as the run has no model_check folder"
    caption = f"P_OUT and drain efficiency against the C2 code at every corner of the run in {run.folder}: transistor points from pa_full at code 0 ({bench_source(run, 'pa_full')})"
    if len(no_step) < len(corners):
        caption += (f", and from pa_step and the whole PA of model_check at codes "
                    f"{words([str(code) for code in sorted(codes)])} ({bench_source(run, 'pa_step')})")
    notes = [model_note]
    if no_step:
        notes.append(f"the run holds no pa_step figures (post.log) at {words(no_step)}")
    if no_curve:
        notes.append(f"model_check wrote no model_curve.csv at {words(no_curve)}")
    caption += ". The dashed lines are the specification's limits at the full-power code."
    caption += "".join(f" {note[0].upper()}{note[1:]}." for note in notes)
    plot = Plot("datasheet_levels", "P_OUT and efficiency against the C2 code", caption,
                data={"transistor": transistor, "model": model, "notes": notes,
                      "corners": corners, "limits": {key: getattr(by_figure(run, figure), "low", None)
                                                     for key, figure in (("pout", "pa_full.pout_dbm"), ("eff", "pa_full.eff_pct"))}})
    if transistor:
        plot.path = f"{img}/datasheet_levels.png"
    else:
        plot.missing = "The run holds no figure of pa_full or pa_step, so there is no plot of P_OUT against the code."
    return plot


def envelope_plot(run, root, img):
    raws = [(corner["name"], str(bench_folder(run, root, "pa_step", corner["name"]) / "pa_step.raw")) for corner in run.corners]
    raws = [(corner, raw) for corner, raw in raws if os.path.isfile(raw)]
    caption = (f"Output envelope of pa_step through both EN edges and both full-range code steps, at "
               f"{words([corner for corner, _ in raws]) if raws else 'no corner'}, from the run in {run.folder} "
               f"({bench_source(run, 'pa_step')}).")
    plot = Plot("datasheet_envelope", "Envelope after code steps", caption, data={"raws": raws})
    if raws:
        plot.path = f"{img}/datasheet_envelope.png"
    else:
        plot.missing = f"The run in {run.folder} holds no pa_step.raw, so there is no envelope plot."
    return plot


def calibration_plot(run, root, img):
    names = [corner["name"] for corner in run.corners]
    order = (["tt"] if "tt" in names else []) + [name for name in names if name != "tt"]
    raws = [(corner, str(bench_folder(run, root, "cal_xtor", corner) / "cal_xtor.raw")) for corner in order]
    raws = [(corner, raw) for corner, raw in raws if os.path.isfile(raw)]
    corner = raws[0][0] if raws else ""
    caption = (f"The -8 dBm start-up calibration on transistors with the logic (cal_xtor) at {corner or 'no corner'}: "
               f"C2 code, detector output and P_OUT through the search, from the run in {run.folder} "
               f"({bench_source(run, 'cal_xtor')}).")
    plot = Plot("datasheet_calibration", "Calibration on transistors", caption, data={"raw": raws[0] if raws else None})
    if raws:
        plot.path = f"{img}/datasheet_calibration.png"
    else:
        plot.missing = f"The run in {run.folder} holds no cal_xtor.raw, so there is no calibration plot."
    return plot


def ook_plot(run, root, img):
    csv = bench_folder(run, root, "ook_model", "tt") / "ook_spectrum.csv"
    caption = (f"Spectra of 1 Mb/s OOK through the envelope model at tt (ook_model): Gaussian-shaped "
               f"(BT 0.5, 10 codes a bit) and rectangular, each against its own main lobe, from the run "
               f"in {run.folder} (model).")
    plot = Plot("datasheet_ook", "OOK spectra on the model", caption, data={"csv": str(csv)})
    if csv.is_file():
        plot.path = f"{img}/datasheet_ook.png"
    else:
        plot.missing = f"The run in {run.folder} holds no ook_spectrum.csv, so there is no OOK plot."
    return plot


def plot_plan(run, root=".", img=IMG):
    return [level_plot(run, root, img), envelope_plot(run, root, img), calibration_plot(run, root, img),
            ook_plot(run, root, img)]


# DATASHEET

def cell(text):
    return str(text).replace("|", r"\|")


def row_table(rows):
    if not rows:
        return "The run has none."
    lines = ["| Row | Description | Limit | Worst | Unit | Corner | Source | Status |", "|---" * 8 + "|"]
    for row in rows:
        worst = row.worst
        figure, corner = (f"{worst.value:.5g}", worst.where) if worst else ("", "")
        lines.append("| " + " | ".join(cell(text) for text in (
            row.name, row.about, row.limit, figure, row.unit, corner, row.source, row.status)) + " |")
    return "\n".join(lines)


def link(path, out):
    return os.path.relpath(path, os.path.dirname(os.path.abspath(out)) or ".")


def render(run, out, root=".", img=IMG):
    root = Path(root)
    diagram, pins = readme_parts(root)
    binding = [row for row in run.rows if not row.own and not row.stretch]
    stretch = [row for row in run.rows if row.stretch]
    own = [row for row in run.rows if row.own and not row.stretch]
    command = f"python3 scripts/datasheet.py {run.folder} --out {out}"
    parts = [
        "# DAHPA datasheet",
        commit_line(run, root),
        f"This file is generated by `make datasheet` (`{command}`, then `python3 scripts/datasheet_plots.py "
        f"{run.folder}` for its plots). Edits made by hand are lost when it is written again.",
        "## Description",
        *DESCRIPTION.split("\n\n"),
        "```\n" + diagram + "\n```",
        "## Pins",
        pins,
    ]

    # operating range
    vdds = [corner["vdd"] for corner in run.corners]
    temps = [corner["temp"] for corner in run.corners]
    parts += [
        "## Operating range",
        f"DAHPA runs from one supply of {min(vdds):g} to {max(vdds):g} V at {min(temps):g} to {max(temps):g} C. "
        f"Sign-off simulates it at the {NUMBERS.get(len(run.corners), len(run.corners))} corners below, read from the run's configuration.",
        "| Corner | Process | Supply (V) | Temperature (C) | Resistors | Capacitors |\n|---|---|---|---|---|---|\n" + "\n".join(
            f"| {c['name']} | {c.get('process', '')} | {c['vdd']:g} | {c['temp']:g} | {c.get('res', 'typical')} | {c.get('cap', 'typical')} |"
            for c in run.corners),
    ]

    # results
    parts += [
        "## Results",
        "Each row gives the worst figure over the corners and samples of the run, the corner where it "
        "was found, and the status that sign-off gave the row. Source says whether the figure comes "
        "from the model, the schematic, an extracted layout or the logic. " + blocks_note(run),
        "### Rows of the specification",
        row_table(binding),
        "### Stretch rows",
        "These rows are printed and gate nothing.",
        row_table(stretch),
        "### The project's own rows",
        row_table(own),
    ]

    # plots
    parts.append("## Curves")
    for plot in plot_plan(run, root, img):
        parts.append(f"![{plot.title}]({link(plot.path, out)})\n\n{plot.caption}" if plot.path else plot.missing)
    extracted, _ = drawn_cells(run)
    parts.append("## Layout")
    for one in (block for block in run.cells if block.get("layout")):
        png = f"{img}/{one['name']}.png"
        how = "simulated extracted in this run" if one["name"] in extracted else "not among the layouts of this run"
        if (root / png).is_file():
            parts.append(f"![{one['name']} layout]({link(png, out)})\n\n{one['name']}, drawn by its Magic script "
                         f"in layout/ and plotted by `make layout-png`; {how}.")
        else:
            parts.append(f"There is no layout plot of {one['name']} ({png}); `make layout-png` writes it.")

    # records outside CI
    parts += ["## Records outside CI",
              "The tables below are copied from records of runs made outside CI, which name their own "
              "commands, dates and commits. The run above did not make them."]
    for name in RECORDS:
        title, section, table = record(root, name)
        parts += [f"### {title}", f"From the record *{title}*" + (f", section {section}." if section else "."), table]

    # pending
    parts += ["## Pending",
              "What is not met or not built yet, from the pending list at the time of writing:",
              "| Key | Reason |\n|---|---|\n" + "\n".join(f"| {cell(key)} | {cell(reason)} |" for key, reason in pending(root))]
    return "\n\n".join(parts) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Writes the datasheet from a signoff run folder.")
    parser.add_argument("run", help="signoff run folder, e.g. build/signoff/dahpa")
    parser.add_argument("--out", default="doc/datasheet.md")
    parser.add_argument("--config", default=CONFIG, help="the run's configuration")
    parser.add_argument("--img", default=IMG, help="folder of the plots")
    args = parser.parse_args(argv)
    try:
        run = load(args.run, args.config)
        text = render(run, args.out, ".", args.img)
    except (DatasheetError, OSError) as exc:
        print(f"datasheet: {exc}", file=sys.stderr)
        return 1
    temporary = f"{args.out}.tmp"
    with open(temporary, "w") as stream:
        stream.write(text)
    os.replace(temporary, args.out)
    print(f"datasheet: wrote {args.out} from {args.run} ({len(run.rows)} rows)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
