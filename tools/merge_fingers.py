"""Merge the parallel MOS fingers of a Magic extraction into one device each.

Usage: python tools/merge_fingers.py IN.spice OUT.spice

Magic writes one sg13_lv device per finger, which makes a transient of the channel about five
times slower than the schematic. Fingers that share gate, bulk, the same pair of diffusion
nets, length and finger width become one device with w and ng summed and the diffusion areas
and perimeters added (the kit's model takes given areas as totals). Dummies, whose four
terminals sit on one net, carry no current and are left out. Every other line, the wiring
capacitance included, is copied unchanged.
"""

import re
import sys
from collections import OrderedDict

MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)(meg|[fpnumkg])?$", re.IGNORECASE)


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"cannot read the number {text!r}")
    scale = SUFFIX[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def spice(number):
    return f"{number:.6g}"


def parse_device(line):
    fields = line.split()
    positional = [f for f in fields if "=" not in f]
    if len(positional) != 6 or positional[5] not in MOS:
        return None
    params = OrderedDict(f.split("=", 1) for f in fields if "=" in f)
    name, drain, gate, source, bulk, model = positional
    return {"name": name, "d": drain, "g": gate, "s": source, "b": bulk, "model": model, "params": params}


def merge(lines):
    out = []
    groups = OrderedDict()
    dropped = 0
    for line in lines:
        device = parse_device(line) if line[:1] in "Xx" else None
        if device is None:
            if line.lower().startswith(".ends"):
                out.extend(emit(groups))
                groups = OrderedDict()
            out.append(line)
            continue
        if len({device["d"], device["g"], device["s"], device["b"]}) == 1:
            dropped += 1
            continue

        params = device["params"]
        for key in params:
            if key not in ("w", "l", "ng", "m", "ad", "as", "pd", "ps", "pre_layout"):
                raise ValueError(f"{device['name']}: unexpected parameter {key}")
        if value(params.get("m", "1")) != 1:
            raise ValueError(f"{device['name']}: m other than 1")
        fingers = int(value(params.get("ng", "1")))
        width = value(params["w"])

        # one orientation per group, so drain and source areas add on the right side
        first, second = sorted((device["d"], device["s"]))
        flipped = device["d"] != first
        key = (device["model"], device["g"], device["b"], first, second,
               params["l"], spice(width / fingers))
        group = groups.setdefault(key, {"name": device["name"], "w": 0.0, "ng": 0,
                                        "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0})
        group["w"] += width
        group["ng"] += fingers
        for drain_side, source_side in (("ad", "as"), ("pd", "ps")):
            d_value = value(params.get(drain_side, "0"))
            s_value = value(params.get(source_side, "0"))
            if flipped:
                d_value, s_value = s_value, d_value
            group[drain_side] += d_value
            group[source_side] += s_value
    out.extend(emit(groups))
    return out, dropped


def emit(groups):
    lines = []
    for (model, gate, bulk, drain, source, length, _), group in groups.items():
        lines.append(
            f"{group['name']} {drain} {gate} {source} {bulk} {model} "
            f"w={spice(group['w'])} l={length} ng={group['ng']} "
            f"ad={spice(group['ad'])} as={spice(group['as'])} "
            f"pd={spice(group['pd'])} ps={spice(group['ps'])} pre_layout=0")
    return lines


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py IN.spice OUT.spice")
    with open(sys.argv[1]) as handle:
        lines = handle.read().splitlines()
    if any(line.startswith("+") for line in lines):
        sys.exit("continuation lines are not read")
    before = sum(1 for line in lines if line[:1] in "Xx" and parse_device(line))
    merged, dropped = merge(lines)
    after = sum(1 for line in merged if line[:1] in "Xx" and parse_device(line))
    with open(sys.argv[2], "w") as handle:
        handle.write(f"* written by tools/merge_fingers.py from {sys.argv[1]}\n")
        handle.write("\n".join(merged) + "\n")
    print(f"{sys.argv[1]}: {before} MOS fingers, {dropped} dummies left out, {after} devices")


if __name__ == "__main__":
    main()
