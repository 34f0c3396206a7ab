"""Writes a drawn cell's extracted wiring as a lobmix_inner_wires estimate for the other configurations.

Each value is the total of every capacitor on the net in the extraction, to VSS and to every
other net, lumped to VSS. A net that carries no capacitor, or a line that cannot be read, fails.
"""

import argparse
import re
import sys

PORTS = ("VSS", "logp", "logn", "xp", "xn", "mp", "mn")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?f?$", re.IGNORECASE)


class WireError(Exception):
    pass


def parse_value(text):
    match = VALUE.match(text)
    if not match:
        raise WireError(f"cannot read the value {text!r}")
    number = float(match.group(1))
    suffix = match.group(2)
    return number * SUFFIXES[suffix.lower()] if suffix else number


def capacitors(text, cell):
    """(node, node, farads) of every capacitor in the subcircuit cell."""
    inside, found, result = False, False, []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1] == cell:
            inside, found = True, True
            continue
        if keyword == ".ends" and inside:
            inside = False
            continue
        if not inside or keyword[0] != "c":
            continue
        if len(fields) < 4:
            raise WireError(f"line {number}: capacitor without two nodes and a value: {line.strip()}")
        try:
            value = parse_value(fields[3])
        except WireError as error:
            raise WireError(f"line {number}: {error}") from error
        if value < 0:
            raise WireError(f"line {number}: negative capacitance {fields[3]}")
        result.append((fields[1], fields[2], value))
    if not found:
        raise WireError(f"no subcircuit {cell} in the netlist")
    if inside:
        raise WireError(f"subcircuit {cell} has no .ends")
    return result


def net_totals(caps, nets):
    totals = {net: 0.0 for net in nets}
    for first, second, value in caps:
        if first == second:
            continue
        for node in (first, second):
            if node in totals:
                totals[node] += value
    empty = [net for net, total in totals.items() if total <= 0]
    if empty:
        raise WireError(f"no capacitor on {', '.join(empty)}")
    return totals


def subcircuit(totals, prefix, title, source):
    lines = [
        f"* lobmix inner wiring while {title}",
        f"* Written by tools/wire_totals.py from {source}.",
        "* Each value is the total of every capacitor on the net in that extraction (to VSS and to",
        "* every other net), lumped to VSS.",
        f".subckt lobmix_inner_wires {' '.join(PORTS)}",
    ]
    for net, total in totals.items():
        lines.append(f"{prefix}_{net} {net} VSS {total * 1e15:.2f}f")
    lines.append(".ends lobmix_inner_wires")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("cell")
    parser.add_argument("--nets", required=True, help="comma-separated nets of lobmix_inner_wires")
    parser.add_argument("--prefix", required=True, help="capacitor name prefix")
    parser.add_argument("--title", required=True, help="which cell is extracted and which is a schematic")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    nets = args.nets.split(",")
    unknown = [net for net in nets if net not in PORTS or net == "VSS"]
    if unknown:
        print(f"wire_totals: not a port of lobmix_inner_wires: {', '.join(unknown)}", file=sys.stderr)
        return 1
    try:
        with open(args.netlist) as handle:
            text = handle.read()
        totals = net_totals(capacitors(text, args.cell), nets)
    except (OSError, WireError) as error:
        print(f"wire_totals: {args.netlist}: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w") as handle:
        handle.write(subcircuit(totals, args.prefix, args.title, args.netlist))
    print(" ".join(f"{net}={total * 1e15:.2f}fF" for net, total in totals.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
