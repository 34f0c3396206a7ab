"""Figures of the lobmix benches, from the files that their decks write in the run folder."""

import math
import os
import sys

import numpy as np

from lobmix import measure
from lobmix.measure import MeasureError

PHASES = (0, 120, 240)
LO_HZ = 5.8e9
TRAN_S = 60e-9
AVERAGE_PERIODS = 20
GATE_BIAS_TOLERANCE_V = 1e-3


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    if not os.path.isdir(folder):
        raise MeasureError(f"run folder {folder} does not exist")
    return folder


def check_operating_point():
    """A failed operating point becomes a transient one in ngspice, which can leave a loop off."""
    path = os.path.join(run_folder(), "run.log")
    try:
        with open(path, errors="replace") as handle:
            log = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read the deck's log: {error}") from error
    if "Transient op started" in log:
        raise MeasureError("the operating point did not converge and ngspice fell back to a transient one")


def read(name):
    return measure.read_wrdata(os.path.join(run_folder(), name))


def check_gate_bias(columns, name):
    """An RF gate off V_GRF at t = 0 means that the run did not start from its operating point."""
    bias = columns["v(xdut.xcore.vgrf)"][0]
    for pin in ("v(rfp)", "v(rfn)"):
        error = abs(columns[pin][0] - bias)
        if error > GATE_BIAS_TOLERANCE_V:
            raise MeasureError(f"{name}: {pin} is {error * 1e3:.2f} mV off V_GRF at t = 0")


def average_window(lo_hz=LO_HZ, stop=TRAN_S):
    return stop - AVERAGE_PERIODS / lo_hz, stop


def zero_if_gain(prefix, rf_hz, lo_hz=LO_HZ):
    """Three-phase zero-IF gain (ratio) from pins to output, and the mean supply current."""
    start, stop = average_window(lo_hz)
    outputs, pin_amplitudes, supply = [], [], []
    for phase in PHASES:
        name = f"{prefix}_{phase}.txt"
        columns = read(name)
        check_gate_bias(columns, name)
        time = columns["time"]
        output = columns["v(ifp)"] - columns["v(ifn)"]
        outputs.append(measure.window_mean(time, output, start, stop))
        pins = columns["v(rfp)"] - columns["v(rfn)"]
        pin_amplitudes.append(measure.sine_fit(time, pins, rf_hz, start, stop)[1])
        supply.append(-measure.window_mean(time, columns["i(vdd)"], start, stop))
    pin = float(np.mean(pin_amplitudes))
    if not pin > 0:
        raise MeasureError(f"{prefix}: no RF at the pins")
    return measure.three_phase_magnitude(outputs, PHASES) / pin, pin, float(np.mean(supply))


def held_lo_response(name, frequency):
    columns = read(name)
    if len(columns["frequency"]) != 1 or not math.isclose(columns["frequency"][0], frequency, rel_tol=1e-6):
        raise MeasureError(f"{name}: expected one point at {frequency:g} Hz")
    return complex(columns["gain_re"][0], columns["gain_im"][0])


def held_lo_carry():
    """Gain change of the held-LO path from 10 kHz to the 2 MHz IF, as a ratio."""
    return abs(held_lo_response("cg_ac_if.txt", 2e6)) / abs(held_lo_response("cg_ac_ref.txt", 1e4))


# BENCHES

def cg():
    gain, pin, supply = zero_if_gain("cg_tran", LO_HZ)
    carry = held_lo_carry()
    return {
        "cg_db": measure.db20(gain * carry),
        "cg_zero_if_db": measure.db20(gain),
        "pin_mv": pin * 1e3,
        "idd_ma": supply * 1e3,
    }


FLATNESS_HZ = (5.725e9, 5.8e9, 5.875e9)


def flatness():
    figures = {}
    gains = []
    for rf_hz in FLATNESS_HZ:
        tag = f"{rf_hz / 1e6:.0f}"
        gain, _, _ = zero_if_gain(f"flat_{tag}", rf_hz, lo_hz=rf_hz)
        gains.append(measure.db20(gain))
        figures[f"cg_{tag}_db"] = gains[-1]
    figures["ripple_db"] = measure.worst(gains, "max") - measure.worst(gains, "min")
    return figures


P1DB_LADDER_MV = (10, 60, 90, 120, 160)


def p1db():
    amplitudes, gains = [], []
    for step in P1DB_LADDER_MV:
        gain, pin, _ = zero_if_gain(f"p1db_{step}", LO_HZ)
        amplitudes.append(pin)
        gains.append(measure.db20(gain))
    figures = {f"cg_{step}mv_db": gain for step, gain in zip(P1DB_LADDER_MV, gains)}
    figures["p1db_mv"] = measure.compression_point(amplitudes, gains) * 1e3
    return figures


def offset():
    name = "offset_tran.txt"
    columns = read(name)
    check_gate_bias(columns, name)
    start, stop = average_window()
    output = columns["v(ifp)"] - columns["v(ifn)"]
    return {"offset_mv": measure.window_mean(columns["time"], output, start, stop) * 1e3}


BEAT_HZ = 2e6
BEAT_WINDOW_S = (100e-9, 600e-9)


def beat():
    name = "beat_tran.txt"
    columns = read(name)
    check_gate_bias(columns, name)
    time = columns["time"]
    start, stop = BEAT_WINDOW_S
    _, tone, _ = measure.sine_fit(time, columns["v(ifp)"] - columns["v(ifn)"], BEAT_HZ, start, stop)
    pin = measure.window_rms_amplitude(time, columns["v(rfp)"] - columns["v(rfn)"], start, stop)
    return {"gain_db": measure.db20(tone / pin), "beat_mv": tone * 1e3, "pin_mv": pin * 1e3}


def ifbw():
    columns = read("ifbw_ac.txt")
    response = columns["gain_re"] + 1j * columns["gain_im"]
    return {"bw_mhz": measure.bandwidth_3db(columns["frequency"], response) / 1e6}


STAB_LOOPS = {
    "diff": "pm_diff_deg",
    "cm": "pm_cm_deg",
    "bleed": "pm_bleed_deg",
    "lo": "pm_lo_deg",
    "level": "pm_level_deg",
    "replica": "pm_replica_deg",
}
STAB_LOADS = ("1f", "2p")


def loop_gain(loop, load):
    """Middlebrook: Tv from the voltage injection, Ti from the current injection at the same break."""
    injections = {}
    for kind in ("v", "i"):
        columns = list(read(f"stab_{loop}_{load}_{kind}.txt").values())
        if len(columns) != 7:
            raise MeasureError(f"stab_{loop}_{load}_{kind}.txt: expected frequency and three complex vectors")
        frequency = columns[0]
        driver, load_side, current = (columns[k] + 1j * columns[k + 1] for k in (1, 3, 5))
        injections[kind] = (frequency, driver, load_side, current)
    frequency, driver, load_side, _ = injections["v"]
    if not np.array_equal(frequency, injections["i"][0]):
        raise MeasureError(f"{loop} {load}: the two injections were swept differently")
    voltage_ratio = -driver / load_side
    # the 0 V source's current runs from the load side to the driver side
    into_load = -injections["i"][3]
    current_ratio = (1 - into_load) / into_load
    return frequency, measure.middlebrook_loop_gain(voltage_ratio, current_ratio)


def stab():
    figures = {}
    for loop, figure in STAB_LOOPS.items():
        margins = []
        for load in STAB_LOADS:
            frequency, gain = loop_gain(loop, load)
            margins.append(measure.phase_margin(frequency, gain))
            figures[f"{figure[:-4]}_{load}_unity_mhz"] = measure.unity_frequency(frequency, gain) / 1e6
        figures[figure] = measure.worst(margins, "min")
    return figures


STARTUP_TOLERANCE = 0.02
STARTUP_LEAST_SUPPLY_A = 1e-3
STARTUP_NODES = ("v(xdut.xcore.vbn)", "v(xdut.xcore.vbp)", "v(xdut.xcore.vgrf)", "v(xdut.xcore.xp)", "v(xdut.xcore.xn)")


def startup_quantities(columns):
    quantities = {name: columns[name] for name in STARTUP_NODES}
    quantities["supply current"] = -columns["i(vdd)"]
    quantities["mixer output CM"] = 0.5 * (columns["v(xdut.xcore.mp)"] + columns["v(xdut.xcore.mn)"])
    quantities["IF output CM"] = 0.5 * (columns["v(ifp)"] + columns["v(ifn)"])
    return quantities


def startup():
    """Time from VDD at 95 % until every quantity stays within 2 % of the working operating point."""
    reference = {name: float(value[0]) for name, value in startup_quantities(read("startup_op.txt")).items()}
    if reference["supply current"] < STARTUP_LEAST_SUPPLY_A:
        raise MeasureError(f"the reference operating point draws {reference['supply current'] * 1e3:.3f} mA: the channel is off")
    columns = read("startup_tran.txt")
    time, supply = columns["time"], columns["v(vdd)"]
    reached = np.nonzero(supply >= 0.95 * read("startup_op.txt")["v(vdd)"][0])[0]
    if len(reached) == 0:
        raise MeasureError("VDD never reaches 95 %")
    start = float(time[reached[0]])
    ready = 0.0
    for name, value in startup_quantities(columns).items():
        try:
            ready = max(ready, measure.settle_time(time, value, reference[name], STARTUP_TOLERANCE, start))
        except MeasureError as error:
            raise MeasureError(f"{name}: {error}") from error
    return {"ready_us": ready * 1e6}


LO_WINDOW_S = (1e-9, 2e-9)
LO_GATES = ("v(xdut.xcore.logp)", "v(xdut.xcore.logn)")
LO_PINS = ("v(lop)", "v(lon)")


def lo():
    """Switch-gate edges and crossing dip, worst of both gates and both edges, LO running."""
    name = "lo_tran.txt"
    columns = read(name)
    check_gate_bias(columns, name)
    time = columns["time"]
    start, stop = LO_WINDOW_S
    rises, falls, pin_edges = [], [], []
    for gate in LO_GATES:
        gate_rises, gate_falls = measure.transition_times(time, columns[gate], start, stop)
        rises.extend(gate_rises)
        falls.extend(gate_falls)
    for pin in LO_PINS:
        pin_edges.extend(sum(measure.transition_times(time, columns[pin], start, stop), []))
    dip = measure.crossing_dip(time, *(columns[gate] for gate in LO_GATES), start, stop)
    return {
        "rise_ps": measure.worst(rises, "max") * 1e12,
        "fall_ps": measure.worst(falls, "max") * 1e12,
        "dip_mv": dip * 1e3,
        "pin_edge_ps": measure.worst(pin_edges, "max") * 1e12,
        "gate_high_v": max(float(np.max(columns[gate][time >= start])) for gate in LO_GATES),
        "gate_low_v": min(float(np.min(columns[gate][time >= start])) for gate in LO_GATES),
    }


GM_DEVICES = ("xmix.xm1.nsg13_lv_nmos", "xmix.xm2.nsg13_lv_nmos")
SWITCHES = {"mp": ("xmix.xm3.nsg13_lv_nmos", "xmix.xm5.nsg13_lv_nmos"), "mn": ("xmix.xm4.nsg13_lv_nmos", "xmix.xm6.nsg13_lv_nmos")}
BLEED_DEVICES = ("xmix.xm7.nsg13_lv_pmos", "xmix.xm8.nsg13_lv_pmos")
IF_INPUT_DEVICES = tuple(f"xif.xhalf{side}.xm{number}.nsg13_lv_nmos" for side in "pn" for number in (1, 2, 5))
RANGE_SWITCH_RB_OHM = 5465.0


def device_vector(columns, device, quantity):
    return columns[f"@n.xdut.xcore.{device}[{quantity}]"]


def check_device_vectors(columns, name):
    """Two switches on one X node: their Vds differ by exactly v(mp) - v(mn), or the vectors are not theirs."""
    drains = device_vector(columns, "xmix.xm3.nsg13_lv_nmos", "vds") - device_vector(columns, "xmix.xm4.nsg13_lv_nmos", "vds")
    outputs = columns["v(xdut.xcore.mp)"] - columns["v(xdut.xcore.mn)"]
    error = float(np.max(np.abs(drains - outputs)))
    if error > 1e-3:
        raise MeasureError(f"{name}: switch Vds disagree with the output nodes by {error * 1e3:.1f} mV")


def least_margin(columns, devices, start, stop):
    """Least Vds - Vdsat over the window, by magnitude so that PMOS reads like NMOS."""
    time = columns["time"]
    inside = (time >= start) & (time <= stop)
    margins = []
    for device in devices:
        margin = np.abs(device_vector(columns, device, "vds")) - np.abs(device_vector(columns, device, "vdss"))
        margins.append(float(np.min(margin[inside])))
    return measure.worst(margins, "min")


def headroom():
    """Margins at 60 mV RF in the low range, least over the LO cycle and the three RF phases."""
    start, stop = average_window()
    margins = {"gm": [], "switch": [], "bleed": [], "ifamp": []}
    switch_current, mixer_cm = [], []
    for phase in PHASES:
        name = f"headroom_tran_{phase}.txt"
        columns = read(name)
        check_gate_bias(columns, name)
        check_device_vectors(columns, name)
        time = columns["time"]
        margins["gm"].append(least_margin(columns, GM_DEVICES, start, stop))
        margins["switch"].append(least_margin(columns, sum(SWITCHES.values(), ()), start, stop))
        margins["bleed"].append(least_margin(columns, BLEED_DEVICES, start, stop))
        margins["ifamp"].append(least_margin(columns, IF_INPUT_DEVICES, start, stop))

        # the mean of the two sides is the bias; the difference is the converted signal
        switch_current.extend(
            measure.window_mean(time, sum(device_vector(columns, device, "ids") for device in devices), start, stop)
            for devices in SWITCHES.values()
        )
        cm = 0.5 * (columns["v(xdut.xcore.mp)"] + columns["v(xdut.xcore.mn)"])
        mixer_cm.append(measure.window_mean(time, cm, start, stop))
    on_state = read("headroom_range.txt")
    overdrive = abs(on_state["range_vgs"][0]) - abs(on_state["range_vth"][0])
    resistance = 1.0 / on_state["range_gds"][0]
    figures = {f"{group}_margin_v": measure.worst(values, "min") for group, values in margins.items()}
    figures.update({
        "isw_ma": float(np.mean(switch_current)) * 1e3,
        "isw_least_side_ma": measure.worst(switch_current, "min") * 1e3,
        "vm_v": float(np.mean(mixer_cm)),
        "range_overdrive_v": overdrive,
        "range_ron_pct": 100.0 * resistance / RANGE_SWITCH_RB_OHM,
    })
    return figures


BENCHES = {"lo": lo, "headroom": headroom, "stab": stab, "startup": startup, "cg": cg, "flatness": flatness, "p1db": p1db, "offset": offset, "beat": beat, "ifbw": ifbw}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python -m lobmix.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        check_operating_point()
        figures = BENCHES[argv[0]]()
    except (MeasureError, KeyError) as error:
        print(f"{argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
