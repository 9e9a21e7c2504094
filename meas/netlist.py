from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

MOS_MODEL = re.compile(r"^sky130_fd_pr__[np]fet_\w+$", re.I)


class NetlistError(Exception):
    """The netlist cannot be read or does not hold what was asked."""


@dataclass
class Subckt:
    name: str
    ports: list[str]
    lines: list[list[str]]


@dataclass
class Mos:
    path: str          # x1.xpa.xmn1
    cell: str          # the leaf cell that holds it
    d: str
    g: str
    s: str
    b: str


def _logical_lines(text: str) -> list[str]:
    out: list[str] = []
    for raw in text.splitlines():
        # ngspice's inline comments, ';' anywhere and '$' after white space
        line = re.split(r"\s\$", raw.split(";")[0])[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not out:
                raise NetlistError("continuation line with nothing to continue")
            out[-1] += " " + line.lstrip()[1:]
        else:
            out.append(line.strip())
    return out


def read_subckts(paths: list[Path]) -> dict[str, Subckt]:
    subs: dict[str, Subckt] = {}
    for path in paths:
        cur = None
        for line in _logical_lines(Path(path).read_text()):
            tok = line.split()
            key = tok[0].lower()
            if key == ".subckt":
                if cur is not None:
                    raise NetlistError(f"{path}: nested .subckt {tok[1]}")
                ports = [t for t in tok[2:] if "=" not in t]
                cur = Subckt(tok[1].lower(), [p.lower() for p in ports], [])
            elif key == ".ends":
                if cur is None:
                    raise NetlistError(f"{path}: .ends without .subckt")
                subs[cur.name] = cur
                cur = None
            elif cur is not None:
                cur.lines.append([t.lower() for t in tok])
        if cur is not None:
            raise NetlistError(f"{path}: .subckt {cur.name} has no .ends")
    return subs


def _instance(tok: list[str]) -> tuple[list[str], str]:
    """Nodes and subcircuit name of an X line (parameters dropped)."""
    words = [t for t in tok[1:] if "=" not in t]
    if len(words) < 2:
        raise NetlistError(f"instance {tok[0]} has no subcircuit")
    return words[:-1], words[-1]


def flatten_mos(subs: dict[str, Subckt], cell: str, path: str, nodes: list[str],
                leaf: str | None = None) -> list[Mos]:
    """MOS devices under instance `path` of `cell`, whose ports connect to `nodes`."""
    sub = subs.get(cell.lower())
    if sub is None:
        raise NetlistError(f"no subcircuit {cell}")
    if len(nodes) != len(sub.ports):
        raise NetlistError(f"{path}: {cell} has {len(sub.ports)} ports, {len(nodes)} given")
    bind = dict(zip(sub.ports, nodes))

    # ngspice's names, the parent's net for a port, 0 for ground and x1.xpa.ng for an inner net
    def net(n: str) -> str:
        if n in bind:
            return bind[n]
        if n in ("0", "gnd"):
            return "0"
        return f"{path}.{n}"

    found: list[Mos] = []
    for tok in sub.lines:
        if not tok[0].startswith("x"):
            continue
        inodes, model = _instance(tok)
        ipath = f"{path}.{tok[0]}"
        if MOS_MODEL.match(model):
            if len(inodes) != 4:
                raise NetlistError(f"{ipath}: MOS with {len(inodes)} nodes")
            d, g, s, b = (net(n) for n in inodes)
            found.append(Mos(ipath, leaf or cell, d, g, s, b))
        elif model in subs:
            found += flatten_mos(subs, model, ipath, [net(n) for n in inodes], leaf or cell)
    return found


def mos_under(files: list[Path], top_cell: str, top_path: str, top_nodes: list[str],
              leaf_cells: list[str]) -> list[Mos]:
    """MOS devices of the listed leaf cells under one instance of top_cell."""
    subs = read_subckts(files)
    devices = []
    top = subs.get(top_cell.lower())
    if top is None:
        raise NetlistError(f"no subcircuit {top_cell}")
    if len(top_nodes) != len(top.ports):
        raise NetlistError(f"{top_path}: {top_cell} has {len(top.ports)} ports, {len(top_nodes)} given")
    bind = dict(zip(top.ports, [n.lower() for n in top_nodes]))
    for tok in top.lines:
        if not tok[0].startswith("x"):
            continue
        inodes, model = _instance(tok)
        if model not in [c.lower() for c in leaf_cells]:
            continue
        nodes = [bind.get(n, "0" if n == "0" else f"{top_path}.{n}") for n in inodes]
        devices += flatten_mos(subs, model, f"{top_path}.{tok[0]}", nodes, model)
    if not devices:
        raise NetlistError(f"no MOS device of {leaf_cells} under {top_cell}")
    return devices
