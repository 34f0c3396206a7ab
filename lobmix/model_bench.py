"""Command benches of the lobmix model: block simulations at one corner, then the model's figures."""

import glob
import math
import os
import re
import subprocess
import sys

import numpy as np

from lobmix import measure, model, post
from lobmix.measure import MeasureError

LO_HZ = 5.8e9
IF_HZ = 2e6
HARMONICS = (1, 3, 5, 7)
DECKS = "benches/model"
ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|interrupted due to error|Timestep too small|"
                    r"Unable to open input file|^Undefined parameter|Too (few|many) parameters for subcircuit|no such vector", re.M)
PRINTED = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$", re.M)


# RUN FOLDER AND DECKS

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def run_folder():
    return post.run_folder()


def template(name):
    try:
        with open(os.path.join(DECKS, name)) as handle:
            return handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read the deck {name}: {error}") from error


def fill(text, **fields):
    fields = {"HEADER": environment("SIGNOFF_HEADER"), "NETLIST": environment("SIGNOFF_NETLIST"), "ROOT": os.getcwd(), **fields}
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z]+@", text)
    if left:
        raise MeasureError(f"the deck keeps the unfilled fields {', '.join(sorted(set(left)))}")
    return text


def simulate(name, text):
    """Run one deck in the run folder; any ngspice error or a transient operating point fails."""
    folder = run_folder()
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")

    # Decks that share output names (the two ranges' mixer runs) must never read each other's files.
    for target in re.findall(r"^\s*(?:wrdata|write)\s+(\S+)", text, re.MULTILINE):
        for stale in glob.glob(os.path.join(folder, re.sub(r"\{\$[^}]*\}", "*", target))):
            os.remove(stale)

    with open(deck, "w") as handle:
        handle.write(text)
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    with open(log, "w") as handle:
        handle.write(output)
    if done.returncode != 0:
        raise MeasureError(f"{name}: ngspice exited with {done.returncode}; see {log}")
    found = ERRORS.search(output)
    if found:
        line = output[found.start():].splitlines()[0]
        raise MeasureError(f"{name}: ngspice reported '{line.strip()}'; see {log}")
    if "Transient op started" in output:
        raise MeasureError(f"{name}: the operating point did not converge and ngspice fell back to a transient one")
    return output


def printed(output, names, deck):
    """Values printed as name = number; every name asked for must be there once, finite."""
    values = {}
    for name, value in PRINTED.findall(output):
        try:
            number = float(value)
        except ValueError:
            continue
        if name.lower() in values and values[name.lower()] != number:
            raise MeasureError(f"{deck}: {name} was printed twice with different values")
        values[name.lower()] = number
    result = {}
    for name in names:
        key = name.lower()
        if key not in values:
            raise MeasureError(f"{deck}: {name} was not printed")
        if not math.isfinite(values[key]):
            raise MeasureError(f"{deck}: {name} is not finite")
        result[name] = values[key]
    return result


def read_complex(name, real="z_re", imaginary="z_im"):
    columns = post.read(name)
    if len(columns["frequency"]) != 1:
        raise MeasureError(f"{name}: expected one frequency point")
    return complex(columns[real][0], columns[imaginary][0])


def param_lines(values):
    return "\n".join(f".param {name}={value:.10g}" for name, value in values.items())


def print_lines(names):
    return "\n".join(f"print {name}" for name in names)


# THE NETLIST THAT IS SIMULATED

def cell_devices(text, cell):
    """Devices of one subcircuit: name, nets, model and parameters, all in lower case."""
    lines = []
    for line in text.lower().splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    inside, devices = False, []
    for line in lines:
        fields = line.split()
        if fields[0] == ".subckt" and len(fields) > 1 and fields[1] == cell:
            inside = True
        elif fields[0].startswith(".ends") and inside:
            return devices
        elif inside and fields[0][0] == "x":
            positional = [field for field in fields[1:] if "=" not in field]
            parameters = {}
            for field in fields[1:]:
                key, equals, value = field.partition("=")
                if equals:
                    parameters[key] = value
            devices.append((fields[0], positional[:-1], positional[-1], parameters))
    raise MeasureError(f"no complete subcircuit {cell} in the run's netlist")


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    found = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not found:
        raise MeasureError(f"cannot read the number {text!r}")
    return float(found[1]) * scale.get(found[2] or "", 1.0)


def pick(devices, kind, test, what, cell):
    chosen = [device for device in devices if device[2] == kind and test(device[1])]
    if not chosen:
        raise MeasureError(f"no {what} in {cell}")
    return chosen


def netlist_text():
    try:
        with open(environment("SIGNOFF_NETLIST")) as handle:
            return handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read the run's netlist: {error}") from error


def channel_ends(nets, x_node):
    """A switch joins its X node to M+ or M-; an extraction may write either end first."""
    ends = {nets[0], nets[2]}
    return x_node in ends and bool(ends & {"mp", "mn"})


def merge_series_resistors(devices):
    """rppd units in series, as a layout draws a long resistor, joined into one device of their summed length.

    A net that only two rppd ends of equal width touch is inner to a chain. The ends' own
    resistance of the units in between is left out, a fraction of a percent for these units.
    """
    devices = list(devices)
    while True:
        uses = {}
        for device in devices:
            for net in device[1]:
                uses[net] = uses.get(net, 0) + 1
        join = None
        for net, count in uses.items():
            if count != 2:
                continue
            ends = [device for device in devices if device[2] == "rppd" and net in device[1][:2]]
            if len(ends) == 2 and ends[0] is not ends[1] and ends[0][3].get("w") == ends[1][3].get("w"):
                join = net, ends
                break
        if join is None:
            return devices
        net, (first, second) = join
        outer = [end for end in first[1][:2] + second[1][:2] if end != net]
        if len(outer) != 2:
            return devices
        length = number(first[3]["l"]) + number(second[3]["l"])
        merged = (first[0], outer + first[1][2:], "rppd", {**first[3], "l": f"{length * 1e6:.6g}u"})
        devices = [device for device in devices if device is not first and device is not second] + [merged]


def channel(device):
    """Both channel ends of a MOS device, which an extraction may write in either order."""
    return {device[1][0], device[1][2]}


def inverting_input(half):
    """The IF opamp's inverting input: the gate of the device that matches the one on vr and shares a channel end with it.

    The tail device shares that end too, so the partner is told apart by its width and length.
    """
    nmos = [device for device in half if device[2] == "sg13_lv_nmos"]
    on_vr = [device for device in nmos if device[1][1] == "vr"]
    if len(on_vr) != 1:
        raise MeasureError("no single IF input pair with one device on vr in lobmix_ifhalf")
    reference = on_vr[0]
    size = (reference[3].get("w"), reference[3].get("l"))
    gates = {
        device[1][1] for device in nmos
        if device is not reference and device[1][1] != "vr" and channel(device) & channel(reference)
        and (device[3].get("w"), device[3].get("l")) == size
    }
    if len(gates) != 1:
        raise MeasureError("no single IF input pair with one device on vr in lobmix_ifhalf")
    return gates.pop()


def channel_devices(text):
    """The devices and internal nets that the model reads, found by their connections.

    An extracted cell is renumbered and a schematic drawn with wires names its internal nets
    itself, so only port names are taken as given.
    """
    mixer = cell_devices(text, "lobmix_mixer")
    half = merge_series_resistors(cell_devices(text, "lobmix_ifhalf"))
    inn = inverting_input(half)
    found = {
        "gm_p": pick(mixer, "sg13_lv_nmos", lambda nets: nets[1] == "rfp" and "xp" in (nets[0], nets[2]), "Gm device on rfp", "lobmix_mixer"),
        "switch_xp": pick(mixer, "sg13_lv_nmos", lambda nets: channel_ends(nets, "xp"), "switch on xp", "lobmix_mixer"),
        "switch_xn": pick(mixer, "sg13_lv_nmos", lambda nets: channel_ends(nets, "xn"), "switch on xn", "lobmix_mixer"),
        "load_p": pick(mixer, "rppd", lambda nets: {nets[0], nets[1]} == {"vdd", "mp"}, "RL on mp", "lobmix_mixer"),
        "load_n": pick(mixer, "rppd", lambda nets: {nets[0], nets[1]} == {"vdd", "mn"}, "RL on mn", "lobmix_mixer"),
        "pole": pick(mixer, "cap_cmim", lambda nets: {nets[0], nets[1]} == {"mp", "mn"}, "pole capacitor", "lobmix_mixer"),
        "r_f": pick(half, "rppd", lambda nets: {nets[0], nets[1]} == {"fb", inn}, "Rf", "lobmix_ifhalf"),
        "r_in_a": pick(half, "rppd", lambda nets: {nets[0], nets[1]} == {"m", inn}, "Rin_a", "lobmix_ifhalf"),
        "r_in_b": pick(half, "rppd", lambda nets: inn in nets[:2] and not {"m", "fb"} & set(nets[:2]), "Rin_b", "lobmix_ifhalf"),
        "range_switch": pick(half, "sg13_lv_pmos", lambda nets: nets[1] == "rng_b", "range switch", "lobmix_ifhalf"),
        "input_pair": pick(half, "sg13_lv_nmos", lambda nets: nets[1] in (inn, "vr"), "input pair", "lobmix_ifhalf"),
    }
    pair = found["input_pair"]
    tails = channel(pair[0]) & channel(pair[-1])
    if len(pair) != 2 or len(tails) != 1:
        raise MeasureError("the IF input pair does not share one tail")
    drains = (channel(pair[0]) | channel(pair[1])) - tails
    found["mirror"] = pick(half, "sg13_lv_pmos", lambda nets: nets[1] in drains and nets[1] not in (nets[0], nets[2])
                           and bool({nets[0], nets[2]} & drains), "input pair load", "lobmix_ifhalf")
    return found, {"inn": inn}


def route_lines(nets):
    """The channel's route capacitors at the given nets, as lobmix_core writes them."""
    try:
        with open("spice/lobmix.spice") as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read spice/lobmix.spice: {error}") from error
    lines = []
    for name, net, ground, value in re.findall(r"(?m)^(cw_\w+)\s+(\S+)\s+(VSS)\s+(\S+)", text):
        if net.lower() in nets:
            lines.append(f"{name} {net.lower()} 0 {value}")
    return "\n".join(lines)


# BLOCK SIMULATIONS

OP_NODES = ("vgrf", "xp", "xn", "ctp", "logp", "logn", "mp", "mn", "bleed_gate", "vbn", "rng_b", "vref_cm")


def device_vector(path, device, quantity):
    kind = device[2]
    return f"@n.{path}.{device[0]}.n{kind}[{quantity}]"


def channel_op(hirange, inner):
    """Operating point of the channel with the LO held: node voltages for the block decks."""
    virtual_ground = f"v(xdut.xcore.xif.xhalfp.{inner['inn']})"
    names = [f"v(xdut.xcore.{node})" for node in OP_NODES] + ["v(xdut.vr)", "v(ifp)", virtual_ground]
    text = fill(template("op.sp"), PRINT=print_lines(names))
    if text.count(".param hirange=1") != 1:
        raise MeasureError("op.sp must set .param hirange=1 once, so that the low range can replace it")
    text = text.replace(".param hirange=1", f".param hirange={hirange}")
    with open(os.path.join(run_folder(), "fixture.inc"), "w") as handle:
        handle.write(fill(template("fixture.inc")))
    values = printed(simulate(f"model_op_{hirange}", text), names, "op")
    nodes = {node: values[f"v(xdut.xcore.{node})"] for node in OP_NODES}
    nodes["vr"] = values["v(xdut.vr)"]
    nodes["ifp"] = values["v(ifp)"]
    nodes["vg"] = values[virtual_ground]
    return nodes


def mixer_block(nodes, devices, tag):
    """Mixer core and inductor at the operating point, LO held: device values, eta, RF noise at X."""
    quantities = {}
    for group in ("gm_p", "switch_xp"):
        for device in devices[group]:
            for quantity in ("gm", "gmb", "gds", "ids"):
                quantities[(group, device[0], quantity)] = device_vector("xmix", device, quantity)
    fields = {f"v_{node}": nodes[node] for node in ("vgrf", "bleed_gate", "logp", "logn", "mp", "mn")}
    text = fill(template("mixer.sp"), PARAMS=param_lines(fields), PRINT=print_lines(quantities.values()),
                ROUTES=route_lines({"xp", "xn", "ctp", "ctn"}), FRF=f"{LO_HZ:g}", FLO=f"{LO_HZ:g}")
    values = printed(simulate(f"model_mixer_{tag}", text), quantities.values(), "mixer")
    read = {key: values[vector] for key, vector in quantities.items()}

    gm = sum(value for (group, _, quantity), value in read.items() if group == "gm_p" and quantity == "gm")
    g_out = sum(value for (group, _, quantity), value in read.items() if group == "gm_p" and quantity == "gds")
    g_switch = sum(value for (group, _, quantity), value in read.items() if group == "switch_xp" and quantity in ("gm", "gmb", "gds"))
    gm_switch = sum(value for (group, _, quantity), value in read.items() if group == "switch_xp" and quantity == "gm")
    i_switch = sum(abs(value) for (group, _, quantity), value in read.items() if group == "switch_xp" and quantity == "ids")
    impedances = {k: read_complex(f"mixer_zx_{k}.txt") for k in HARMONICS}
    rf_gain = read_complex("mixer_rf.txt", "gain_re", "gain_im")
    drain = read_complex("mixer_rf.txt", "drain_re", "drain_im")
    return {"gm": gm, "g_out": g_out, "g_switch": g_switch, "gm_switch": gm_switch, "i_switch": i_switch, "z_x": impedances, "to_x": rf_gain, "drain": drain}


def tank_block():
    text = fill(template("tank.sp"), PARAMS="", ROUTES=route_lines({"xp", "xn", "ctp", "ctn"}), FLO=f"{LO_HZ:g}")
    simulate("model_tank", text)
    return {k: read_complex(f"tank_zx_{k}.txt") for k in HARMONICS}


def passives_block(devices):
    """Each load, IF resistor and pole capacitor of the netlist alone at the corner."""
    lines, prints, ac_prints = [], [], []
    for group in ("load_p", "load_n", "r_f", "r_in_a", "r_in_b"):
        for index, (name, nets, kind, parameters) in enumerate(devices[group]):
            node = f"{group}_{index}"
            settings = " ".join(f"{key}={value}" for key, value in parameters.items() if key in ("w", "l", "b", "m"))
            lines += [f"V{node} {node} 0 0.1", f"X{node} {node} 0 0 {kind} {settings}"]
            prints.append(f"i(v{node})")
    for index, (name, nets, kind, parameters) in enumerate(devices["pole"]):
        node = f"pole_{index}"
        settings = " ".join(f"{key}={value}" for key, value in parameters.items() if key in ("w", "l", "m"))
        lines += [f"V{node} {node} 0 dc 0 ac 1", f"X{node} {node} 0 {kind} {settings}"]
        ac_prints.append(node)
    ac_lines = [f"let {node}_c = imag(-i(v{node})) / (2 * pi * {IF_HZ:g})\nprint {node}_c" for node in ac_prints]
    text = fill(template("passives.sp"), PARAMS="", DEVICES="\n".join(lines), PRINT=print_lines(prints),
                ACPRINT="\n".join(ac_lines), FIF=f"{IF_HZ:g}")
    output = simulate("model_passives", text)
    currents = printed(output, prints, "passives")
    capacitances = printed(output, [f"{node}_c" for node in ac_prints], "passives")

    def resistance(group):
        conductances = [abs(currents[f"i(v{group}_{index})"]) / 0.1 for index in range(len(devices[group]))]
        if not all(value > 0 for value in conductances):
            raise MeasureError(f"passives: a {group} resistor carries no current")
        return 1 / sum(conductances)

    pole = sum(capacitances.values())
    if not pole > 0:
        raise MeasureError("passives: the pole capacitors read no capacitance")
    return {group: resistance(group) for group in ("load_p", "load_n", "r_f", "r_in_a", "r_in_b")} | {"pole": pole}


LO_STOP_S = 2e-9
LO_INSTANTS = 32


def lo_block(nodes):
    """Switch gate waveforms over the last LO period of a short run of the LO buffer into the mixer."""
    fields = {f"v_{node}": nodes[node] for node in ("bleed_gate", "mp", "mn")}
    text = fill(template("lo.sp"), PARAMS=param_lines(fields), FLO=f"{LO_HZ:g}", STOP=f"{LO_STOP_S:g}",
                ROUTES=route_lines({"logp", "logn", "xp", "xn", "ctp", "ctn"}))
    simulate("model_lo", text)
    columns = post.read("lo_gates.txt")
    period = 1 / LO_HZ
    instants = LO_STOP_S - period + period * np.arange(LO_INSTANTS) / LO_INSTANTS
    if columns["time"][-1] < LO_STOP_S * (1 - 1e-9):
        raise MeasureError("the LO run ended early")
    return {"time": instants, "logp": np.interp(instants, columns["time"], columns["v(logp)"]),
            "logn": np.interp(instants, columns["time"], columns["v(logn)"]),
            "run": columns}


def switch_block(nodes, devices, gates):
    """Conductance of each switch on X+ at frozen gate levels, X and M held at the operating point."""
    to_plus = [device for device in devices["switch_xp"] if "mp" in (device[1][0], device[1][2])]
    to_minus = [device for device in devices["switch_xp"] if "mn" in (device[1][0], device[1][2])]
    if not to_plus or not to_minus:
        raise MeasureError("the switches on X+ do not reach both mixer outputs")
    steps, names = [], []
    for index, (plus, minus) in enumerate(zip(gates["logp"], gates["logn"])):
        steps += [f"alter vlogp dc = {plus:.6f}", f"alter vlogn dc = {minus:.6f}", "op"]
        for side, group in (("plus", to_plus), ("minus", to_minus)):
            terms = " + ".join(device_vector("xmix", device, quantity) for device in group for quantity in ("gm", "gmb", "gds"))
            steps += [f"let g_{side}_{index} = {terms}", f"print g_{side}_{index}"]
            names.append(f"g_{side}_{index}")
        steps.append("destroy all")
    fields = {f"v_{node}": nodes[node] for node in ("vgrf", "bleed_gate", "xp", "xn", "ctp", "mp", "mn", "logp", "logn")}
    text = fill(template("switches.sp"), PARAMS=param_lines(fields), STEPS="\n".join(steps))
    values = printed(simulate("model_switches", text), names, "switches")
    count = len(gates["logp"])
    return (np.array([values[f"g_plus_{index}"] for index in range(count)]),
            np.array([values[f"g_minus_{index}"] for index in range(count)]))


QUAD_STEP_V = 5e-3
QUAD_STOP_S = 8e-9
QUAD_PERIODS = 5


def quad_block(nodes, devices):
    """Differential output current per volt of Vth step on the switch from X+ to M+, LO running.

    The step is put on through the kit's delvto instance parameter, once up and once down, and
    the current into the held outputs is averaged over whole LO periods at the end of each run.
    """
    switch = [device for device in devices["switch_xp"] if "mp" in (device[1][0], device[1][2])]
    steps = []
    for tag, step in (("up", QUAD_STEP_V), ("down", -QUAD_STEP_V)):
        steps += [f"alter {device_vector('xmix', device, 'delvto')} = {step:g}" for device in switch]
        steps += [f"tran 1p {QUAD_STOP_S:g} 0 1p", f"wrdata quad_{tag}.txt i(vmp) i(vmn)", "destroy all"]
    fields = {f"v_{node}": nodes[node] for node in ("bleed_gate", "mp", "mn")}
    text = fill(template("quad.sp"), PARAMS=param_lines(fields), FLO=f"{LO_HZ:g}", STEPS="\n".join(steps),
                ROUTES=route_lines({"logp", "logn", "xp", "xn", "ctp", "ctn"}))
    simulate("model_quad", text)
    return step_sensitivity(post.read("quad_up.txt"), post.read("quad_down.txt"), QUAD_STEP_V)


def step_sensitivity(up, down, step):
    """Change of the mean differential output current per volt between runs at +step and -step."""
    start = QUAD_STOP_S - QUAD_PERIODS / LO_HZ
    currents = []
    for columns in (up, down):
        if not {"time", "i(vmp)", "i(vmn)"} <= set(columns):
            raise MeasureError("a quad run lacks the time or an output current")
        if columns["time"][-1] < QUAD_STOP_S * (1 - 1e-9):
            raise MeasureError("the quad run ended early")
        currents.append(measure.window_mean(columns["time"], columns["i(vmn)"] - columns["i(vmp)"], start, QUAD_STOP_S))
    return abs(currents[0] - currents[1]) / (2 * step)


NOISE_SPAN = "dec 10 100 10meg"
NOISE_INSTANTS = 16


def read_noise_sweep(name):
    """Vectors of a multi-point ngspice ASCII raw file, by name; a repeated name is kept once."""
    path = os.path.join(run_folder(), name)
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        first = lines.index("Variables:") + 1
        values_at = lines.index("Values:")
    except (StopIteration, ValueError, IndexError) as error:
        raise MeasureError(f"{path}: not an ASCII raw file") from error
    names = []
    for line in lines[first:first + count]:
        fields = line.strip("\t ").split("\t")
        if len(fields) != 3:
            raise MeasureError(f"{path}: garbled variable line {line!r}")
        names.append(fields[1])
    tokens = " ".join(lines[values_at + 1:]).split()
    if points < 2 or len(tokens) != points * (count + 1):
        raise MeasureError(f"{path}: {len(tokens)} values for {points} points of {count} variables")
    try:
        table = np.array([float(token) for token in tokens]).reshape(points, count + 1)[:, 1:]
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from error
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    vectors = {}
    for index, name in enumerate(names):
        vectors.setdefault(name, table[:, index])
    return vectors


def ifnoise_block(nodes, gates):
    """Output noise over the IF band at frozen LO instants, without the RF-side devices' shares."""
    stride = len(gates["logp"]) // NOISE_INSTANTS
    steps = []
    for index in range(NOISE_INSTANTS):
        plus, minus = gates["logp"][index * stride], gates["logn"][index * stride]
        steps += [f"alter vlogp dc = {plus:.6f}", f"alter vlogn dc = {minus:.6f}",
                  f"noise v(ifp, ifn) vrfp {NOISE_SPAN} 1", "setplot previous", f"write ifnoise_{index}.raw", "destroy all"]
    fields = {f"v_{node}": nodes[node] for node in ("vgrf", "bleed_gate", "vbn", "vref_cm", "rng_b", "logp", "logn")}
    text = fill(template("ifnoise.sp"), PARAMS=param_lines(fields), STEPS="\n".join(steps),
                ROUTES=route_lines({"xp", "xn", "ctp", "ctn", "mp", "mn", "ifp", "ifn"}))
    simulate("model_ifnoise", text)
    mixer_groups = post.mixer_rf_devices(netlist_text())
    patterns = [re.compile(r"^rrf[pn]$"), re.compile(r"(^|\.)xind\.")]
    patterns += [re.compile(rf"(^|\.)xmix\.{re.escape(name)}\.") for names in mixer_groups.values() for name in names]
    spectra, frequency = [], None
    for index in range(NOISE_INSTANTS):
        vectors = read_noise_sweep(f"ifnoise_{index}.raw")
        frequency = vectors["frequency"] if frequency is None else frequency
        devices = noise_shares(vectors)
        unmatched = [pattern.pattern for pattern in patterns if not any(pattern.search(device) for device in devices)]
        if unmatched:
            raise MeasureError(f"ifnoise_{index}.raw: no device share matches {', '.join(unmatched)}")
        rf_side = sum(share for device, share in devices.items() if any(pattern.search(device) for pattern in patterns))
        spectra.append(vectors["onoise_spectrum"] - rf_side)
    spectrum = np.mean(spectra, axis=0)
    if not np.all(spectrum > 0):
        raise MeasureError("the switch, load and IF-side noise is not positive")
    return frequency, spectrum


def noise_shares(vectors, total="onoise_spectrum"):
    """Each device's noise spectrum; the shares must add up to the total within 1 % at every frequency."""
    names = [name for name in vectors if name.startswith("onoise_") and name != total]
    known = set(names)
    devices = {}
    for name in names:
        cuts = [index for index, character in enumerate(name) if character == "_" and index > len("onoise_")]
        if any(name[:index] in known for index in cuts):
            continue
        devices[name[len("onoise_"):]] = vectors[name]
    if not devices:
        raise MeasureError("the noise run holds no device shares")
    if not np.allclose(sum(devices.values()), vectors[total], rtol=0.01, atol=0):
        raise MeasureError("device shares do not add up to the total noise")
    return devices


def ifhalf_block(nodes, devices, inner, tag):
    """One IF half at the operating point: open-loop gain over frequency and the range switch."""
    switch = devices["range_switch"][0]
    vector = device_vector("xhalf", switch, "gds")
    pair = device_vector("xhalf", devices["input_pair"][0], "gm")
    mirror = device_vector("xhalf", devices["mirror"][0], "gm")
    fields = {f"v_{node}": nodes[node] for node in ("mp", "vr", "rng_b", "vbn", "ifp")}
    routes = route_lines({"ifp"}).replace(" ifp ", " o ")
    text = fill(template("ifhalf.sp"), PARAMS=param_lines(fields), PRINT=print_lines([vector, pair, mirror]), ROUTES=routes, INN=inner["inn"])
    values = printed(simulate(f"model_ifhalf_{tag}", text), [vector, pair, mirror], "ifhalf")
    columns = post.read("ifhalf_open.txt")
    response = columns["open_re"] + 1j * columns["open_im"]
    return {"opamp": model.fit_opamp(columns["frequency"], response), "switch_gds": values[vector], "gm_pair": values[pair], "gm_mirror": values[mirror],
            "frequency": columns["frequency"], "open_loop": response}


# THE MODEL AT ONE CORNER

def high_range_model():
    devices, inner = channel_devices(netlist_text())
    nodes = channel_op(1, inner)
    block = mixer_block(nodes, devices, "high")
    tank = tank_block()
    passives = passives_block(devices)
    half_block = ifhalf_block(nodes, devices, inner, "high")

    y_tank = 1 / tank[1]
    y_total = 1 / block["z_x"][1]
    y_node = y_total - block["g_switch"]
    rest = y_node - y_tank - block["g_out"]
    mixer = model.Mixer(gm=block["gm"], g_out=block["g_out"], g_switch=block["g_switch"],
                        c_node=rest.imag / (2 * math.pi * LO_HZ), g_rest=rest.real, i_switch=block["i_switch"])
    y_x = model.x_node_admittance(mixer, y_tank, LO_HZ)
    eta_held = model.switch_partition(mixer.g_switch, y_x)
    gates = lo_block(nodes)
    g_plus, g_minus = switch_block(nodes, devices, gates)
    eta = model.commutated_partition(g_plus, g_minus, y_x)

    r_on = 1 / half_block["switch_gds"]
    half = model.IfHalf(r_load=passives["load_p"], c_node=2 * passives["pole"],
                        r_in=model.parallel(passives["r_in_a"], passives["r_in_b"] + r_on),
                        r_f=passives["r_f"], opamp=half_block["opamp"])
    return {"devices": devices, "nodes": nodes, "block": block, "tank": tank, "passives": passives,
            "half_block": half_block, "mixer": mixer, "eta": eta, "eta_held": eta_held, "half": half, "y_tank": y_tank,
            "gates": gates, "g_plus": g_plus, "g_minus": g_minus}


def transistor_gain():
    """The channel's own three-phase zero-IF gain at this corner, high range, by the cg bench's method."""
    simulate("model_cg", fill(template("cg.sp")))
    gain, _, _, settle = post.zero_if_gain("cg_tran", post.LO_HZ)
    return gain * post.held_lo_carry("cg"), settle


def gain_bench():
    parts = high_range_model()
    mixer, half, eta = parts["mixer"], parts["half"], parts["eta"]
    gain_model = measure.db20(model.conversion_gain(mixer, eta, half, IF_HZ))
    noise = noise_model(parts, model.conversion_gain(mixer, eta, half, IF_HZ))
    gain_transistors, settle = transistor_gain()
    figures = {
        "cg_error_db": abs(gain_model - measure.db20(gain_transistors)),
        "cg_model_db": gain_model,
        "cg_transistors_db": measure.db20(gain_transistors),
        "flicker_corner_khz": noise["flicker_corner_khz"],
        "settle_pct": settle * 100,
    }
    figures.update(gain_parameters(parts))
    return figures


def gain_parameters(parts):
    mixer, half = parts["mixer"], parts["half"]
    block = parts["block"]
    return {
        "gm_ms": mixer.gm * 1e3,
        "ro_ohm": 1 / mixer.g_out,
        "gsw_ms": mixer.g_switch * 1e3,
        "isw_ma": mixer.i_switch * 1e3,
        "rp_ohm": 1 / parts["y_tank"].real,
        "cx_ff": mixer.c_node * 1e15,
        "eta": abs(parts["eta"]),
        "eta_held": abs(parts["eta_held"]),
        "eta_block": abs(block["drain"]) / mixer.gm,
        "rl_ohm": half.r_load,
        "rin_ohm": half.r_in,
        "rf_ohm": half.r_f,
        "opamp_db": measure.db20(half.opamp.gain),
        "opamp_pole_khz": half.opamp.pole_hz / 1e3,
        "opamp_second_pole_mhz": half.opamp.second_pole_hz / 1e6,
        "if_loss_db": measure.db20(model.ideal_transimpedance(half) / abs(model.transimpedance(half, IF_HZ))),
    }


GM_SPAN_V = 0.4
LADDER_MV = np.geomspace(5, 500, 80)


def gm_block(nodes):
    """Large-signal drain current of the Gm device on X+ over its gate voltage."""
    fields = {f"v_{node}": nodes[node] for node in ("vgrf", "bleed_gate", "xp", "xn", "ctp", "mp", "mn", "logp", "logn")}
    text = fill(template("gm.sp"), PARAMS=param_lines(fields), FROM=f"{nodes['vgrf'] - GM_SPAN_V:.6f}", TO=f"{nodes['vgrf'] + GM_SPAN_V:.6f}")
    simulate("model_gm", text)
    columns = post.read("gm_curve.txt")
    gate = columns["v-sweep"] - nodes["vgrf"]
    drain = columns["drain"] - np.interp(0.0, gate, columns["drain"])
    if np.any(np.diff(gate) <= 0) or gate[0] > -GM_SPAN_V * 0.99 or gate[-1] < GM_SPAN_V * 0.99:
        raise MeasureError("the Gm sweep does not cover its span")
    return lambda swing: np.interp(swing, gate, drain, left=np.nan, right=np.nan)


def low_range_compression():
    """1 dB compression of the low range from the Gm device's curve, the switch current and eta."""
    devices, inner = channel_devices(netlist_text())
    nodes = channel_op(0, inner)
    block = mixer_block(nodes, devices, "low")
    tank = tank_block()
    y_x = 1 / block["z_x"][1] - block["g_switch"]
    gates = lo_block(nodes)
    g_plus, g_minus = switch_block(nodes, devices, gates)
    eta = abs(model.commutated_partition(g_plus, g_minus, y_x))
    curve = gm_block(nodes)
    gains = model.compression_curve(LADDER_MV * 1e-3, curve, block["i_switch"], eta, 1.0)
    if not np.all(np.isfinite(gains)):
        raise MeasureError("the RF ladder reaches past the Gm sweep")
    return {"amplitude_mv": LADDER_MV, "gain_db": gains, "p1db_mv": measure.compression_point(LADDER_MV, gains),
            "eta": eta, "i_switch": block["i_switch"], "tank": tank}


def rf_noise(parts, gain):
    """RF-side and source noise densities at the output, one sideband, from the mixer block at X."""
    vectors = measure.read_ascii_raw(os.path.join(run_folder(), "mixer_noise.raw"))
    devices = measure.noise_by_device(vectors)
    groups = post.mixer_rf_devices(netlist_text())
    rf_patterns = [re.compile(r"^rrf[pn]$"), re.compile(r"(^|\.)xind\.")]
    rf_patterns += [re.compile(rf"(^|\.)xmix\.{re.escape(name)}\.") for names in groups.values() for name in names]
    unmatched = [pattern.pattern for pattern in rf_patterns if not any(pattern.search(device) for device in devices)]
    if unmatched:
        raise MeasureError(f"mixer noise: no device share matches {', '.join(unmatched)}")
    source = sum(share for device, share in devices.items() if re.match(r"^rrf[pn]$", device))
    rf_side = sum(share for device, share in devices.items() if any(pattern.search(device) for pattern in rf_patterns))
    if not source > 0:
        raise MeasureError("mixer noise: no share from the source resistors")
    to_output = (gain / abs(parts["block"]["to_x"])) ** 2
    return rf_side * to_output, source * to_output


def noise_model(parts, gain):
    """Noise figure at the IF and the flicker corner, split at the switch sources."""
    rf_side, source = rf_noise(parts, gain)
    frequency, if_side = ifnoise_block(parts["nodes"], parts["gates"])
    total = 2 * rf_side + if_side
    white = 10 ** np.interp(math.log10(IF_HZ), np.log10(frequency), np.log10(total))
    if_at_if = white - 2 * rf_side
    return {"frequency": frequency, "total": total, "if_side": if_side, "rf_side": rf_side, "source": source,
            "nf_ssb_db": model.noise_figure(rf_side, if_at_if, source),
            "flicker_corner_khz": model.flicker_corner(frequency, total, white) / 1e3}


KIT_MISMATCH = "ihp-sg13g2/libs.tech/ngspice/models"


def kit_mismatch():
    """Mismatch coefficients from the kit's model files: lv MOS delvto, and rppd smm_rsh, smm_w, smm_l."""
    root = os.path.join(environment("PDK_ROOT"), KIT_MISMATCH)
    try:
        with open(os.path.join(root, "sg13g2_moslv_mismatch.lib")) as handle:
            mos = handle.read()
        with open(os.path.join(root, "resistors_mod_mismatch.lib")) as handle:
            resistors = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read the kit's mismatch models: {error}") from error
    found = {}
    for kind in ("nmos", "pmos"):
        match = re.search(rf"sg13g2_lv_{kind}_delvto_mm\s*=\s*(\S+)", mos)
        if not match:
            raise MeasureError(f"no delvto mismatch for lv {kind} in the kit")
        found[kind] = float(match[1])
    body = re.search(r"(?s)\.subckt rppd .*?\.ends rppd", resistors)
    if not body:
        raise MeasureError("no rppd subcircuit in the kit's mismatch resistor models")
    for key in ("smm_rsh", "smm_w", "smm_l"):
        match = re.search(rf"\+{key}\s*=\s*(\S+)", body[0])
        if not match:
            raise MeasureError(f"no {key} for rppd in the kit")
        found[key] = float(match[1])
    return found


def size(device):
    parameters = device[3]
    return number(parameters["w"]), number(parameters["l"])


def group_sigma(group, coefficients):
    """Relative sigma of parallel rppd of one group; equal units average as 1/sqrt(n)."""
    sigmas = [model.rppd_sigma(coefficients["smm_rsh"], coefficients["smm_w"], coefficients["smm_l"], *size(device)) for device in group]
    return math.sqrt(sum(value ** 2 for value in sigmas)) / len(sigmas)


def offset_model(parts):
    """Output offset sigma of the high range, by source, from the kit's coefficients and the netlist's sizes."""
    devices, half, mixer, nodes = parts["devices"], parts["half"], parts["mixer"], parts["nodes"]
    coefficients = kit_mismatch()
    z_half = abs(model.transimpedance(half, 0.0))

    switch = devices["switch_xp"][0]
    vth_switch = model.mos_vth_sigma(coefficients["nmos"], *size(switch))
    slope = lo_slope(parts["gates"]["run"])
    crossing = model.crossing_sensitivity(mixer.i_switch, slope, 1 / LO_HZ)
    etas = {k: model.switch_partition(mixer.g_switch, 1 / parts["block"]["z_x"][k] - mixer.g_switch) for k in HARMONICS}
    following = model.following_sensitivity(parts["block"]["gm_switch"], etas)
    sensitivity = quad_block(nodes, devices)
    quad = model.quad_offset_sigma(sensitivity, vth_switch, z_half)

    load = model.load_offset_sigma(environment_vdd() - nodes["mp"],
                                   group_sigma(devices["load_p"], coefficients), half)

    pair, mirror = devices["input_pair"][0], devices["mirror"][0]
    vth_pair = math.sqrt(2) * model.mos_vth_sigma(coefficients["nmos"], *size(pair))
    vth_mirror = math.sqrt(2) * model.mos_vth_sigma(coefficients["pmos"], *size(mirror))
    ratio = parts["half_block"]["gm_mirror"] / parts["half_block"]["gm_pair"]
    opamp = model.opamp_offset_sigma(math.hypot(vth_pair, ratio * vth_mirror), half)

    ratio_sigma = math.hypot(group_sigma(devices["r_f"], coefficients), group_sigma(devices["r_in_b"], coefficients))
    resistors = model.ratio_offset_sigma(nodes["mp"] - nodes["vg"], ratio_sigma, half)
    parts_mv = {"quad": quad * 1e3, "load": load * 1e3, "opamp": opamp * 1e3, "ratio": resistors * 1e3}
    return {"offset_sigma_mv": model.total_sigma(parts_mv.values()), **{f"offset_{name}_mv": value for name, value in parts_mv.items()},
            "quad_out_per_mv": sensitivity * z_half, "analytic_out_per_mv": (crossing + following) * z_half,
            "crossing_out_per_mv": crossing * z_half,
            "lo_slope_mv_ps": slope * 1e-9}


def environment_vdd():
    return float(environment("SIGNOFF_VDD"))


def lo_slope(columns):
    """Differential LO slope at the switch gates where they cross, mean over the last LO period."""
    time = columns["time"]
    difference = columns["v(logp)"] - columns["v(logn)"]
    late = time >= LO_STOP_S - 1 / LO_HZ
    time, difference = time[late], difference[late]
    slopes = []
    for index in np.nonzero(np.sign(difference[1:]) != np.sign(difference[:-1]))[0]:
        slopes.append(abs((difference[index + 1] - difference[index]) / (time[index + 1] - time[index])))
    if len(slopes) < 2:
        raise MeasureError("the LO gates do not cross twice in the last LO period")
    return float(np.mean(slopes))


def figures_bench():
    parts = high_range_model()
    gain = model.conversion_gain(parts["mixer"], parts["eta"], parts["half"], IF_HZ)
    noise = noise_model(parts, gain)
    offset = offset_model(parts)
    compression = low_range_compression()
    return {
        "p1db_mv": compression["p1db_mv"],
        "offset_sigma_mv": offset.pop("offset_sigma_mv"),
        "nf_ssb_db": noise["nf_ssb_db"],
        "flicker_corner_khz": noise["flicker_corner_khz"],
        "cg_model_db": measure.db20(gain),
        "eta_low": compression["eta"],
        "isw_low_ma": compression["i_switch"] * 1e3,
        **offset,
        "rf_side_units": 2 * noise["rf_side"] / noise["source"],
        "if_side_units": (10 ** np.interp(math.log10(IF_HZ), np.log10(noise["frequency"]), np.log10(noise["if_side"]))) / noise["source"],
    }


RECORD_IF_HZ = (1e4, 1e5, 1e6, 2e6, 5e6, 1e7, 2e7, 5e7, 1e8)
RECORD_NOISE_HZ = (1e2, 1e3, 1e4, 3e4, 1e5, 2e5, 5e5, 1e6, 2e6, 5e6, 1e7)
RECORD_LADDER_MV = (10, 30, 60, 90, 120, 150, 180, 220, 300, 400)


def records_bench():
    """Curves of the model at one corner: compression, gain over IF frequency, noise over IF frequency."""
    parts = high_range_model()
    mixer, half, eta = parts["mixer"], parts["half"], parts["eta"]
    gain = model.conversion_gain(mixer, eta, half, IF_HZ)
    noise = noise_model(parts, gain)
    compression = low_range_compression()
    figures = {"p1db_mv": compression["p1db_mv"], "nf_ssb_db": noise["nf_ssb_db"], "flicker_corner_khz": noise["flicker_corner_khz"]}
    small = compression["gain_db"][0]
    for step in RECORD_LADDER_MV:
        figures[f"compression_{step:03d}mv_db"] = float(np.interp(step, compression["amplitude_mv"], compression["gain_db"])) - small
    for frequency in RECORD_IF_HZ:
        figures[f"cg_{frequency:.0f}hz_db"] = measure.db20(model.conversion_gain(mixer, eta, half, frequency))
    log_f = np.log10(noise["frequency"])
    for frequency in RECORD_NOISE_HZ:
        density = 10 ** np.interp(math.log10(frequency), log_f, np.log10(noise["total"]))
        figures[f"noise_{frequency:.0f}hz_nv"] = math.sqrt(density) * 1e9
    return figures


BENCHES = {"gain": gain_bench, "figures": figures_bench, "records": records_bench}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python -m lobmix.model_bench {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[0]]()
    except (MeasureError, KeyError, ValueError, ZeroDivisionError) as error:
        print(f"model {argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"model {argv[0]}: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
