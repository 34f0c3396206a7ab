"""Writes the resistance record: the drawn cells with wire resistance against capacitance only.

Reads what `signoff sim` printed for the two runs, one line a bench and corner
("cg ss_cold: cg_db=25.9, idd_ma=8.6"), and exits non-zero when a figure is missing or
unreadable, or when a level or the gain moves by more than its bound.
"""

import argparse
import re
import sys

CORNERS = ("ss_cold", "ff_hot")
# figure: bench, name, scale to the printed unit, unit, bound on the difference
FIGURES = {
    "LO high level at the switch gates": ("lo_levels", "gate_high_v", 1e3, "mV", 10.0),
    "LO low level at the switch gates": ("lo_levels", "gate_low_v", 1e3, "mV", 10.0),
    "V(X+)": ("lo_levels", "vxp_v", 1e3, "mV", 10.0),
    "V(X-)": ("lo_levels", "vxn_v", 1e3, "mV", 10.0),
    "LO rise at the switch gates": ("lo_levels", "rise_ps", 1.0, "ps", None),
    "LO fall at the switch gates": ("lo_levels", "fall_ps", 1.0, "ps", None),
    "conversion gain, high range": ("cg", "cg_db", 1.0, "dB", 0.1),
}
LINE = re.compile(r"^(\w+) (\w+)(?: [^:]*)?: (\w+=.*)$")
NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")


class RecordError(Exception):
    pass


def parse_log(text):
    """{(bench, corner): {name: value}} from signoff sim's printed lines."""
    runs = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        bench, corner, body = match.groups()
        figures = runs.setdefault((bench, corner), {})
        for item in body.split(", "):
            name, _, value = item.partition("=")
            if not NUMBER.match(value.strip()):
                raise RecordError(f"{bench} {corner}: cannot read {item!r}")
            if name in figures:
                raise RecordError(f"{bench} {corner}: {name} printed twice")
            figures[name] = float(value)
    return runs


def figure(runs, run_name, bench, corner, name):
    try:
        return runs[(bench, corner)][name]
    except KeyError:
        raise RecordError(f"{run_name}: no {name} from {bench} at {corner}") from None


def compare(reference, resistive):
    """Rows (corner, figure, unit, reference, resistive, difference, over) in the printed unit."""
    rows = []
    for corner in CORNERS:
        for label, (bench, name, scale, unit, bound) in FIGURES.items():
            c_value = figure(reference, "capacitance only", bench, corner, name) * scale
            rc_value = figure(resistive, "with resistance", bench, corner, name) * scale
            difference = rc_value - c_value
            over = bound is not None and abs(difference) > bound
            rows.append((corner, label, unit, c_value, rc_value, difference, over))
    return rows


def record(rows, header):
    lines = [header, ""]
    lines.append(f"{'corner':8s} {'figure':40s} {'capacitance only':>17s} {'with resistance':>16s} {'difference':>11s}")
    for corner, label, unit, c_value, rc_value, difference, over in rows:
        mark = "  over the bound" if over else ""
        lines.append(f"{corner:8s} {label + ' (' + unit + ')':40s} {c_value:17.3f} {rc_value:16.3f} {difference:+11.3f}{mark}")
    bounds = ", ".join(f"{label} {bound} {unit}" for label, (_, _, _, unit, bound) in FIGURES.items() if bound)
    lines.append("")
    lines.append(f"Bounds on the difference: {bounds}.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--reference", required=True, help="signoff sim output, capacitance only")
    parser.add_argument("--resistive", required=True, help="signoff sim output, with wire resistance")
    parser.add_argument("--header", required=True, help="first lines of the record")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        with open(args.reference) as handle:
            reference = parse_log(handle.read())
        with open(args.resistive) as handle:
            resistive = parse_log(handle.read())
        rows = compare(reference, resistive)
    except (OSError, RecordError) as error:
        print(f"rc_record: {error}", file=sys.stderr)
        return 1
    text = record(rows, args.header)
    with open(args.out, "w") as handle:
        handle.write(text)
    sys.stdout.write(text)
    if any(row[-1] for row in rows):
        print("rc_record: a level or the gain moved by more than its bound with wire resistance", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
