#!/usr/bin/env python3
import argparse
import sys
from collections import defaultdict

SIDES = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class NetlistError(Exception):
    pass


def logical_lines(text):
    """Lines with their '+' continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the file")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def parse_device(line):
    """(name, nets, model, params) of an X line that calls a sky130_fd_pr device, else None."""
    words = line.split()
    if not words or words[0][0] not in "xX":
        return None
    at = [i for i, w in enumerate(words) if w.lower().startswith("sky130_fd_pr__")]
    if not at:
        return None
    i = at[0]
    params = {}
    for word in words[i + 1:]:
        key, eq, value = word.partition("=")
        if not eq or not key or not value:
            raise NetlistError(f"cannot read the parameter '{word}' in '{line[:80]}'")
        params[key.lower()] = value
    return words[0], words[1:i], words[i], params


# Fingers with one model, gate, bulk, drain-source pair and size become one instance with
# m = N. Junction areas are averaged per side, so each side's total stays. mult = N is given
# too, because the kit's mismatch term divides by sqrt(mult) and m alone would give N fingers
# a single draw.
def merge_key(nets, model, params):
    """What fingers must share to be one device, and the finger's params with its sides in key order."""
    m = model.lower()
    if "fet_" in m:
        if len(nets) != 4:
            raise NetlistError(f"{model} with {len(nets)} nets")
        d, g, s, b = nets
        swap = s < d
        if swap:
            d, s = s, d
            params = {SIDES.get(k, k): v for k, v in params.items()}
        rest = tuple(sorted((k, v) for k, v in params.items() if k not in SIDES))
        return ("mos", m, d, g, s, b, rest), [d, g, s, b], params
    if "cap_mim" in m:
        rest = tuple(sorted(params.items()))
        return ("mim", m, *nets, rest), list(nets), params
    return None, nets, params


def number(text):
    try:
        return float(text)
    except ValueError:
        raise NetlistError(f"'{text}' is not a number") from None


def merged_line(group):
    name, nets, model, params = group[0]
    n = len(group)
    out = {k: v for k, v in params.items() if k not in SIDES}
    for side in [k for k in params if k in SIDES]:
        if any(side not in p for *_, p in group):
            raise NetlistError(f"{name}: {side} is missing on some of its fingers")
        out[side] = f"{sum(number(p[side]) for *_, p in group) / n:.6g}"
    if n > 1:
        out["m"] = str(n)
        out["mult"] = str(n)
    return " ".join([name, *nets, model] + [f"{k}={v}" for k, v in out.items()])


def fingers(body):
    """The body's device records grouped into merged lines, other lines kept in their place."""
    out, groups, order = [], {}, []
    for item in body:
        if isinstance(item, str):
            out.append(item)
            continue
        name, nets, model, params = item
        if "m" in params or "mult" in params:
            key = None  # already a multiple: kept as it is
        else:
            key, nets, params = merge_key(nets, model, params)
        if key is None:
            key = ("alone", name)
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append((name, nets, model, params))
    return out + [merged_line(groups[key]) for key in order]


# STACKS
# Two transistors in series through a net that only they and parasitic capacitors touch are a stack,
# a device and its cascode on one diffusion. Identical stacks become one subcircuit instance with
# m = N, because signoff's LVS expands m on an instance into N copies, each with its own inner node,
# as they are drawn. Its devices carry mult = N, as merged fingers do, and the inner node's capacitors
# are averaged into it.
def capacitor(line):
    """(name, a, b, farads) of a C line, else None."""
    words = line.split()
    if not words or words[0][0] not in "cC":
        return None
    if len(words) != 4:
        raise NetlistError(f"cannot read the capacitor '{line[:80]}'")
    return words[0], words[1], words[2], number(words[3])


def size_key(params):
    """A transistor's parameters other than its junctions and multiples, numbers compared as numbers."""
    out = []
    for k, v in sorted(params.items()):
        if k in SIDES or k in ("m", "mult"):
            continue
        try:
            v = f"{float(v):.6g}"
        except ValueError:
            pass
        out.append((k, v))
    return tuple(out)


def stack_of(pair, inner):
    """(key, sides) of two transistors joined at inner; a side is (name, outer, gate, params as outer=d)."""
    sides = []
    for name, nets, model, params in pair:
        d, g, s, b = nets
        if d == inner:
            d, s = s, d
            params = {SIDES.get(k, k): v for k, v in params.items()}
        sides.append((name, d, g, params))
    sides.sort(key=lambda x: (x[1], x[2], size_key(x[3])))
    model, bulk = pair[0][2].lower(), pair[0][1][3]
    key = (model, bulk) + tuple((o, g, size_key(p)) for _, o, g, p in sides)
    return key, sides


def stacks(body, ports):
    """Stacks of the body: {inner net: (key, sides, caps)}; caps maps each other net to its farads."""
    mos, touch, caps = defaultdict(list), defaultdict(int), defaultdict(list)
    for item in body:
        if isinstance(item, str):
            c = capacitor(item)
            if c:
                name, a, b, farads = c
                caps[a].append((b, farads))
                caps[b].append((a, farads))
            else:
                for word in item.split()[1:]:
                    touch[word] += 1
            continue
        name, nets, model, params = item
        fet = "fet_" in model.lower() and len(nets) == 4 and not ({"m", "mult"} & params.keys())
        for i, net in enumerate(nets):
            if fet and i in (0, 2) and nets[0] != nets[2]:
                mos[net].append(item)
            else:
                touch[net] += 1
    found = {}
    for net, pair in mos.items():
        if net in ports or touch[net] or len(pair) != 2:
            continue
        if pair[0][2].lower() != pair[1][2].lower() or pair[0][1][3] != pair[1][1][3]:
            continue
        found[net] = stack_of(pair, net)
    out = {}
    for net, (key, sides) in found.items():
        # a capacitor between two inner nodes would need both kept as drawn
        if any(other in found or other == net for other, _ in caps[net]):
            continue
        total = defaultdict(float)
        for other, farads in caps[net]:
            total[other] += farads
        out[net] = (key, sides, total)
    return out


def schematic_stacks(text):
    """{stack key: (instance, inner net, [device names in side order])} of the schematic's stack instances."""
    cells, name = {}, None
    for line in logical_lines(text):
        words = line.split()
        low = line.strip().lower()
        if low.startswith(".subckt"):
            if name is not None:
                raise NetlistError("a .subckt inside a .subckt in the schematic")
            name = words[1]
            cells[name] = (words[2:], [])
        elif low.startswith(".ends"):
            if name is None:
                raise NetlistError(".ends without .subckt in the schematic")
            name = None
        elif name is not None and words and words[0][0] in "xX":
            cells[name][1].append(words)
    if name is not None:
        raise NetlistError("the schematic ends inside a .subckt")
    out = {}
    for cell, (ports, lines) in cells.items():
        for words in lines:
            plain = [w for w in words[1:] if "=" not in w]
            template = cells.get(plain[-1]) if plain else None
            if template is None:
                continue
            tports, tlines = template
            nets = dict(zip(tports, plain[:-1]))
            pair = []
            for t in tlines:
                dev = parse_device(" ".join(t))
                if dev is None:
                    break
                tname, tnets, model, params = dev
                pair.append((tname, [nets.get(n, n) for n in tnets], model, params))
            inner = [n for n in {x for _, tn, _, _ in pair for x in tn} if n not in nets.values()]
            if len(pair) != 2 or len(inner) != 1:
                continue
            key, sides = stack_of(pair, inner[0])
            out[key] = (words[0], inner[0], [s[0] for s in sides])
    return out


def stack_lines(cell, found, named):
    """Subcircuit definitions and instance lines of the identical stacks, and the inner nets they take."""
    groups = defaultdict(list)
    for net, (key, sides, caps) in found.items():
        groups[key].append((sides, caps))
    defs, lines, taken, serial = [], [], set(), 0
    for key, group in groups.items():
        n = len(group)
        if n < 2:
            continue
        if key in named:
            inst, inner, names = named[key]
        else:
            serial += 1
            inst, inner, names = f"Xstack{serial}", "i", [side[0] for side in group[0][0]]
        model, bulk = key[0], key[1]
        devices = []
        for k, (_, outer, gate, params) in enumerate(group[0][0]):
            params = dict(params)
            for side in [p for p in params if p in SIDES]:
                params[side] = f"{sum(number(sides[k][3][side]) for sides, _ in group) / n:.6g}"
            params["mult"] = str(n)
            devices.append((names[k], outer, gate, params))
        caps = defaultdict(float)
        for _, c in group:
            for other, farads in c.items():
                caps[other] += farads / n
        ports = []
        for net in [d[1] for d in devices] + [d[2] for d in devices] + [bulk] + sorted(caps):
            if net not in ports:
                ports.append(net)
        sub = f"{cell}_{inst.lower()}"
        defs.append(f".subckt {sub} {' '.join(ports)}")
        for name, outer, gate, params in devices:
            defs.append(" ".join([name, outer, gate, inner, bulk, model] + [f"{p}={v}" for p, v in params.items()]))
        for k, (other, farads) in enumerate(sorted(caps.items())):
            defs.append(f"C{k} {inner} {other} {farads:.6g}")
        defs.append(f".ends {sub}")
        lines.append(f"{inst} {' '.join(ports)} {sub} m={n}")
        taken.update(inner_net for inner_net, (k2, _, _) in found.items() if k2 == key)
    return defs, lines, taken


def merge(text, schematic=None):
    """The netlist with its parallel fingers and identical stacks merged; returns (text, devices before, after)."""
    named = schematic_stacks(schematic) if schematic else {}
    out, body, inside, cell, at = [], [], False, None, 0
    before = after = 0
    for line in logical_lines(text):
        low = line.strip().lower()
        if low.startswith(".subckt"):
            if inside:
                raise NetlistError("a .subckt inside a .subckt")
            inside, cell, at, body = True, line.split()[1], len(out), []
            ports = set(line.split()[2:])
            out.append(line)
            continue
        if low.startswith(".ends"):
            if not inside:
                raise NetlistError(".ends without .subckt")
            found = stacks(body, ports)
            defs, lines, taken = stack_lines(cell, found, named)
            rest = []
            for item in body:
                if isinstance(item, str):
                    c = capacitor(item)
                    if c and (c[1] in taken or c[2] in taken):
                        continue
                elif set(item[1]) & taken:
                    continue
                rest.append(item)
            merged = fingers(rest) + lines
            after += sum(1 for m in merged if parse_device(m) or m in lines)
            out[at:at] = defs
            out.extend(merged)
            inside = False
            out.append(line)
            continue
        device = parse_device(line)
        if device is None:
            body.append(line) if inside else out.append(line)
            continue
        if not inside:
            raise NetlistError(f"a device outside any .subckt: '{line[:80]}'")
        before += 1
        body.append(device)
    if inside:
        raise NetlistError("the file ends inside a .subckt")
    if not before:
        raise NetlistError("no kit device found")
    return "\n".join(out) + "\n", before, after


def main(argv=None):
    ap = argparse.ArgumentParser(description="Merge the parallel fingers of an extracted netlist")
    ap.add_argument("netlist")
    ap.add_argument("-o", "--out", required=True)
    ap.add_argument("--schematic", help="the cell's schematic, whose stack instances name the merged stacks")
    a = ap.parse_args(argv)
    try:
        schematic = None
        if a.schematic:
            with open(a.schematic) as f:
                schematic = f.read()
        with open(a.netlist) as f:
            text, before, after = merge(f.read(), schematic)
    except (OSError, NetlistError) as e:
        print(f"parallel: {a.netlist}: {e}", file=sys.stderr)
        return 1
    head = (f"* Generated by scripts/parallel.py from {a.netlist}: {before} kit devices as {after} "
            f"instances, parallel fingers and identical stacks merged (m = mult = copies)\n")
    with open(a.out, "w") as f:
        f.write(head + text)
    print(f"parallel: {a.out}: {before} devices as {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
