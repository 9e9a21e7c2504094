#!/usr/bin/env python3
import argparse
import sys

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


def merge(text):
    """The netlist with its parallel fingers merged; returns (text, devices before, devices after)."""
    out, groups, order, inside = [], {}, [], False
    before = after = 0

    def flush():
        nonlocal after
        for key in order:
            out.append(merged_line(groups[key]))
            after += 1
        groups.clear()
        order.clear()

    for line in logical_lines(text):
        low = line.strip().lower()
        if low.startswith(".subckt"):
            if inside:
                raise NetlistError("a .subckt inside a .subckt")
            inside = True
            out.append(line)
            continue
        if low.startswith(".ends"):
            if not inside:
                raise NetlistError(".ends without .subckt")
            flush()
            inside = False
            out.append(line)
            continue
        device = parse_device(line)
        if device is None:
            out.append(line)
            continue
        if not inside:
            raise NetlistError(f"a device outside any .subckt: '{line[:80]}'")
        name, nets, model, params = device
        before += 1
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
    if inside:
        raise NetlistError("the file ends inside a .subckt")
    if not before:
        raise NetlistError("no kit device found")
    return "\n".join(out) + "\n", before, after


def main(argv=None):
    ap = argparse.ArgumentParser(description="Merge the parallel fingers of an extracted netlist")
    ap.add_argument("netlist")
    ap.add_argument("-o", "--out", required=True)
    a = ap.parse_args(argv)
    try:
        with open(a.netlist) as f:
            text, before, after = merge(f.read())
    except (OSError, NetlistError) as e:
        print(f"parallel: {a.netlist}: {e}", file=sys.stderr)
        return 1
    head = (f"* Generated by scripts/parallel.py from {a.netlist}: {before} kit devices as {after} "
            f"instances, parallel fingers merged (m = mult = fingers)\n")
    with open(a.out, "w") as f:
        f.write(head + text)
    print(f"parallel: {a.out}: {before} devices as {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
