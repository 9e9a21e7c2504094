from __future__ import annotations

import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "dahpa_env.osdi"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
INCLUDE = re.compile(r"^(\s*\.include\s+)(\S+)(.*)$", re.I)
ERROR = re.compile(r"^\s*(error|.*\berror\b:)|simulation\(s\) aborted|doAnalyses: TRAN:  Timestep too small",
                   re.I)


class BlockError(Exception):
    """A block simulation failed or printed no figure that the fit needs."""


def signoff_files() -> tuple[str, str]:
    header = os.environ.get("SIGNOFF_HEADER", "")
    netlist = os.environ.get("SIGNOFF_NETLIST", "")
    for name, path in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
        if not path or not os.path.isfile(path):
            raise BlockError(f"{name} is not set to a file: the model's blocks run under signoff")
    return header, netlist


def corner(default: str) -> tuple[Path, float]:
    """The run folder and the supply of the corner that signoff sets."""
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise BlockError("SIGNOFF_VDD is not set: the model's benches run under signoff")
    return Path(os.environ.get("SIGNOFF_DIR", default)), vdd


def _body(lines: list[str]) -> list[str]:
    """A deck's lines with its relative includes and $ROOT made absolute."""
    out = []
    for line in lines:
        line = line.replace("$ROOT", str(ROOT))
        m = INCLUDE.match(line)
        if m and not os.path.isabs(m.group(2)):
            line = f"{m.group(1)}{ROOT / m.group(2)}{m.group(3)}"
        out.append(line)
    return out


def compose(deck: Path, params: dict | None = None) -> str:
    """The deck with signoff's header and netlist, and the parameters given."""
    header, netlist = signoff_files()
    text = deck.read_text().splitlines()
    out = [text[0], f".include {header}", f".include {netlist}"]
    for name, value in (params or {}).items():
        out.append(f".param {name}={value:.9g}" if isinstance(value, float) else f".param {name}={value}")
    return "\n".join(out + _body(text[1:])) + "\n"


def model_deck(deck: Path, card: str, vdd: float) -> str:
    """A deck of the model alone: the compiled model, the fit's card and the corner's supply."""
    if not OSDI.is_file():
        raise BlockError(f"{OSDI} is missing: run make build")
    text = deck.read_text().splitlines()
    # the compiled model must be loaded before the netlist is read
    out = [text[0], f".control\npre_osdi {OSDI}\n.endc", f".param vdd={vdd:g}", card.strip()]
    return "\n".join(out + _body(text[1:])) + "\n"


def run(name: str, text: str, folder: Path) -> dict:
    """Runs one deck in its own folder; returns the figures it printed as 'name = number'."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    proc = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines() if ERROR.search(line)]
    if proc.returncode != 0 or bad:
        raise BlockError(f"{name}: ngspice exit {proc.returncode}" + (f", '{bad[0].strip()}'" if bad else "")
                         + f" (log {folder / (name + '.log')})")
    return figures(log)


def figures(log: str) -> dict:
    vals = {}
    for line in log.splitlines():
        m = FIGURE.match(line)
        if not m:
            continue
        try:
            v = float(m.group(2))
        except ValueError:
            continue
        vals[m.group(1)] = v
    return vals


def need(vals: dict, names, where: str) -> list[float]:
    out = []
    for n in names:
        if n not in vals or not math.isfinite(vals[n]):
            raise BlockError(f"{where}: figure {n} missing or not finite")
        out.append(vals[n])
    return out


def run_all(jobs: dict, folder: Path, workers: int) -> dict:
    """jobs: {name: deck text}. Runs them side by side, one thread each; any failure raises."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(run, name, text, folder / name) for name, text in jobs.items()}
        return {name: f.result() for name, f in futures.items()}
