import argparse
import re
import sys
from pathlib import Path

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)(meg|[fpnumkgt])?$", re.IGNORECASE)
TOLERANCE = 1e-9  # relative, for numbers written two ways (0.5u and 0.5e-6)


class NetlistError(Exception):
    pass


def number(text):
    match = NUMBER.match(text)
    if not match:
        return None
    scale = SUFFIX[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def same_value(old, new):
    a, b = number(old), number(new)
    if a is None or b is None:
        return old.lower() == new.lower()
    return abs(a - b) <= TOLERANCE * max(abs(a), abs(b))


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any statement")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse(path, cell=None):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    subckts = {}
    current = None
    for line in logical_lines(path.read_text()):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"{path}: .subckt {fields[1]} opens inside {current['name']}")
            if len(fields) < 2:
                raise NetlistError(f"{path}: .subckt without a name")
            current = {"name": fields[1], "ports": [f for f in fields[2:] if "=" not in f], "devices": {}}
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"{path}: .ends without .subckt")
            subckts[current["name"]] = current
            current = None
        elif keyword.startswith("."):
            continue
        elif current is None:
            raise NetlistError(f"{path}: device outside a subcircuit: {line}")
        else:
            device = parse_device(line, path)
            if device["name"].lower() in current["devices"]:
                raise NetlistError(f"{path}: device {device['name']} appears twice")
            current["devices"][device["name"].lower()] = device
    if current is not None:
        raise NetlistError(f"{path}: .subckt {current['name']} has no .ends")
    if cell is not None:
        if cell not in subckts:
            raise NetlistError(f"{path}: no subcircuit {cell}")
        return subckts[cell]
    if len(subckts) != 1:
        raise NetlistError(f"{path}: {len(subckts)} subcircuits, name the one to compare")
    return next(iter(subckts.values()))


def parse_device(line, path):
    fields = line.split()
    name = fields[0]
    positional = [f for f in fields[1:] if "=" not in f]
    params = {}
    for field in fields[1:]:
        if "=" in field:
            key, _, value = field.partition("=")
            if not key or not value:
                raise NetlistError(f"{path}: cannot read the parameter {field!r} of {name}")
            params[key.lower()] = value
    if name[0] in "Xx":
        if len(positional) < 2:
            raise NetlistError(f"{path}: {name} has no nets or no model")
        return {"name": name, "nets": positional[:-1], "model": positional[-1].lower(), "params": params}
    if name[0] in "RrCcLl":
        if len(positional) != 3:
            raise NetlistError(f"{path}: cannot read {line}")
        return {"name": name, "nets": positional[:2], "model": "", "params": {**params, "value": positional[2]}}
    raise NetlistError(f"{path}: element {name} is not a subcircuit, R, C or L")


def compare(old, new):
    differences = []
    if old["name"] != new["name"]:
        differences.append(f"subcircuit name {old['name']} became {new['name']}")
    if old["ports"] != new["ports"]:
        differences.append(f"ports {' '.join(old['ports'])} became {' '.join(new['ports'])}")

    # PORTS MAP BY POSITION
    forward, backward = {}, {}
    for old_port, new_port in zip(old["ports"], new["ports"]):
        forward[old_port] = new_port
        backward[new_port] = old_port

    for name in sorted(set(old["devices"]) - set(new["devices"])):
        differences.append(f"{old['devices'][name]['name']} is missing from the new netlist")
    for name in sorted(set(new["devices"]) - set(old["devices"])):
        differences.append(f"{new['devices'][name]['name']} is new")

    for name in sorted(set(old["devices"]) & set(new["devices"])):
        before, after = old["devices"][name], new["devices"][name]
        label = before["name"]
        if before["model"] != after["model"]:
            differences.append(f"{label}: model {before['model']} became {after['model']}")
        for key in sorted(set(before["params"]) | set(after["params"])):
            a, b = before["params"].get(key), after["params"].get(key)
            if a is None or b is None or not same_value(a, b):
                differences.append(f"{label}: {key}={a} became {key}={b}")
        if len(before["nets"]) != len(after["nets"]):
            differences.append(f"{label}: {len(before['nets'])} terminals became {len(after['nets'])}")
            continue

        # NET MAPPING
        for terminal, (a, b) in enumerate(zip(before["nets"], after["nets"]), start=1):
            mapped = forward.get(a)
            reverse = backward.get(b)
            if mapped is None and reverse is None:
                forward[a], backward[b] = b, a
            elif mapped != b or reverse != a:
                differences.append(
                    f"{label} terminal {terminal}: old net {a} is on new net {b} here, while elsewhere "
                    f"{a} is on {mapped or 'another net'} and {b} carries {reverse or 'another net'}")
    return differences, forward


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare two netlists of one cell device for device.")
    parser.add_argument("old")
    parser.add_argument("new")
    parser.add_argument("--cell", help="subcircuit to compare when a file holds several")
    args = parser.parse_args(argv)

    try:
        old = parse(args.old, args.cell)
        new = parse(args.new, args.cell)
    except NetlistError as error:
        print(f"netlist_compare: {error}", file=sys.stderr)
        return 2

    differences, net_map = compare(old, new)
    for line in differences:
        print(f"DIFF {old['name']}: {line}")
    if differences:
        print(f"{old['name']}: {len(differences)} differences")
        return 1
    renamed = {a: b for a, b in net_map.items() if a != b}
    print(f"{old['name']}: equal, {len(old['devices'])} devices, {len(net_map)} nets, "
          f"{len(renamed)} internal nets renamed")
    for a, b in sorted(renamed.items()):
        print(f"  {a} -> {b}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
