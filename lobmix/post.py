"""Figures of the lobmix benches, from the files that their decks write in the run folder."""

import math
import os
import re
import sys

import numpy as np

from lobmix import measure
from lobmix.measure import MeasureError

PHASES = (0, 120, 240)
LO_HZ = 5.8e9
TRAN_S = 60e-9
AVERAGE_PERIODS = 20
GATE_BIAS_TOLERANCE_V = 1e-3
SETTLE_TOLERANCE = 0.01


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


def average_window(lo_hz=LO_HZ, stop=TRAN_S, earlier=0):
    """The last AVERAGE_PERIODS LO periods of the run, or the window that many windows before."""
    length = AVERAGE_PERIODS / lo_hz
    return stop - (earlier + 1) * length, stop - earlier * length


def run_end(times, name):
    """The common stop time of a bench's runs, which each deck sets for its own windows."""
    ends = [float(time[-1]) for time in times]
    if max(ends) - min(ends) > 1e-12:
        raise MeasureError(f"{name}: the runs stop at different times")
    return ends[0]


def zero_if_gain(prefix, rf_hz, lo_hz=LO_HZ):
    """Three-phase zero-IF gain (ratio) from pins to output, mean supply current and settle error.

    The gain from the last window must lie within SETTLE_TOLERANCE of the gain from the window
    before, or the run has not settled and the gain fails.
    """
    columns = {}
    for phase in PHASES:
        name = f"{prefix}_{phase}.txt"
        columns[phase] = read(name)
        check_gate_bias(columns[phase], name)
    end = run_end([columns[phase]["time"] for phase in PHASES], prefix)
    gains, pins = [], []
    for earlier in (0, 1):
        start, stop = average_window(lo_hz, stop=end, earlier=earlier)
        outputs, pin_amplitudes = [], []
        for phase in PHASES:
            time = columns[phase]["time"]
            output = columns[phase]["v(ifp)"] - columns[phase]["v(ifn)"]
            outputs.append(measure.window_mean(time, output, start, stop))
            pins_differential = columns[phase]["v(rfp)"] - columns[phase]["v(rfn)"]
            pin_amplitudes.append(measure.sine_fit(time, pins_differential, rf_hz, start, stop)[1])
        pin = float(np.mean(pin_amplitudes))
        if not pin > 0:
            raise MeasureError(f"{prefix}: no RF at the pins")
        gains.append(measure.three_phase_magnitude(outputs, PHASES) / pin)
        pins.append(pin)
    settle = measure.check_settled(gains[0], gains[1], SETTLE_TOLERANCE, f"{prefix} gain")

    start, stop = average_window(lo_hz, stop=end)
    supply = [-measure.window_mean(columns[phase]["time"], columns[phase]["i(vdd)"], start, stop) for phase in PHASES]
    return gains[0], pins[0], float(np.mean(supply)), settle


def held_lo_response(name, frequency):
    columns = read(name)
    if len(columns["frequency"]) != 1 or not math.isclose(columns["frequency"][0], frequency, rel_tol=1e-6):
        raise MeasureError(f"{name}: expected one point at {frequency:g} Hz")
    return complex(columns["gain_re"][0], columns["gain_im"][0])


def held_lo_carry(prefix="cg"):
    """Gain change of the held-LO path from 10 kHz to the 2 MHz IF, as a ratio."""
    return abs(held_lo_response(f"{prefix}_ac_if.txt", 2e6)) / abs(held_lo_response(f"{prefix}_ac_ref.txt", 1e4))


# BENCHES

def cg():
    gain, pin, supply, settle = zero_if_gain("cg_tran", LO_HZ)
    carry = held_lo_carry()
    return {
        "cg_db": measure.db20(gain * carry),
        "cg_zero_if_db": measure.db20(gain),
        "pin_mv": pin * 1e3,
        "idd_ma": supply * 1e3,
        "settle_pct": settle * 100,
    }


FLATNESS_HZ = (5.725e9, 5.8e9, 5.875e9)


def flatness():
    figures = {}
    gains, settles = [], []
    for rf_hz in FLATNESS_HZ:
        tag = f"{rf_hz / 1e6:.0f}"
        gain, _, _, settle = zero_if_gain(f"flat_{tag}", rf_hz, lo_hz=rf_hz)
        gains.append(measure.db20(gain))
        settles.append(settle)
        figures[f"cg_{tag}_db"] = gains[-1]
    figures["ripple_db"] = measure.worst(gains, "max") - measure.worst(gains, "min")
    figures["settle_pct"] = measure.worst(settles, "max") * 100
    return figures


P1DB_LADDER_MV = (10, 120, 160, 220)


def p1db():
    amplitudes, gains, settles = [], [], []
    for step in P1DB_LADDER_MV:
        gain, pin, _, settle = zero_if_gain(f"p1db_{step}", LO_HZ)
        amplitudes.append(pin)
        gains.append(measure.db20(gain))
        settles.append(settle)
    figures = {f"cg_{step}mv_db": gain for step, gain in zip(P1DB_LADDER_MV, gains)}
    figures["p1db_mv"] = measure.compression_point(amplitudes, gains) * 1e3
    figures["settle_pct"] = measure.worst(settles, "max") * 100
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
    figures.update(lobuf_levels())
    figures.update(common_mode_state())
    return figures


def lobuf_levels(name="stab_lobuf_op.txt"):
    """LO buffer level loop at the stab bench's operating point, LO held: the high level at the
    switch gates against the replica node rtop, and V(X) against the loop's target vk."""
    columns = read(name)
    missing = [net for net in LOBUF_LEVEL_NETS if f"v({net})" not in columns]
    if missing:
        raise MeasureError(f"{name}: no column for {', '.join(missing)}")
    level, x_node = measure.lo_level_errors(*(columns[f"v({net})"] for net in LOBUF_LEVEL_NETS))
    return {
        "lo_level_error_mv": abs(level) * 1e3,
        "lo_level_error_signed_mv": level * 1e3,
        "x_node_error_mv": abs(x_node) * 1e3,
        "x_node_error_signed_mv": x_node * 1e3,
    }


LOBUF_LEVEL_NETS = ("xdut.xlobuf.rtop", "xdut.logp", "xdut.logn", "xdut.xp", "xdut.xn", "xdut.xlobuf.vk")


# COMMON-MODE LOOP
# The loop gain at the sweep's lowest frequency is its DC gain; the output CM comes from the
# operating point that the deck writes before its sweeps.
CM_OPERATING_POINT = ("v(ifp)", "v(ifn)", "v(xdut.vref_cm)")


def output_cm_error(columns):
    """|V_OCM - vref_cm| in volts, from the operating point's output pins and reference."""
    for name in CM_OPERATING_POINT:
        if name not in columns or len(columns[name]) != 1:
            raise MeasureError(f"stab_cm_op.txt: {name} is missing or not one operating point")
    values = [float(columns[name][0]) for name in CM_OPERATING_POINT]
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("stab_cm_op.txt: a value is not finite")
    return abs(0.5 * (values[0] + values[1]) - values[2])


def common_mode_state():
    gains = [measure.dc_loop_gain_db(*loop_gain("cm", load)) for load in STAB_LOADS]
    return {
        "cm_gain_db": measure.worst(gains, "min"),
        "cm_error_mv": output_cm_error(read("stab_cm_op.txt")) * 1e3,
    }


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
    gates = [columns[gate] for gate in LO_GATES]
    dip = measure.crossing_dip(time, *gates, start, stop)
    step = measure.crossing_step(time, *gates, start, stop)
    return {
        "rise_ps": measure.worst(rises, "max") * 1e12,
        "fall_ps": measure.worst(falls, "max") * 1e12,
        "dip_mv": dip * 1e3,
        "crossing_cm_mv": step * 1e3,
        "pin_edge_ps": measure.worst(pin_edges, "max") * 1e12,
        "gate_high_v": max(float(np.max(columns[gate][time >= start])) for gate in LO_GATES),
        "gate_low_v": min(float(np.min(columns[gate][time >= start])) for gate in LO_GATES),
    }


# Probe devices in the bench copy the mixer's devices at the channel's net voltages, because
# extraction renumbers the drawn cell's own devices. Each probe: its kind, drain, gate, source.
PROBES = {
    "gm1": ("nmos", "xp", "rfp", None),
    "gm2": ("nmos", "xn", "rfn", None),
    "sw3": ("nmos", "mp", "logp", "xp"),
    "sw4": ("nmos", "mn", "logn", "xp"),
    "sw5": ("nmos", "mp", "logn", "xn"),
    "sw6": ("nmos", "mn", "logp", "xn"),
    "bl7": ("pmos", "ctp", "bleed_gate", "vdd"),
    "bl8": ("pmos", "ctn", "bleed_gate", "vdd"),
}
# The bleed servo stays a schematic, but its devices are read the same way, from its labelled
# nets. bo and bi are one net (bi) in the channel.
SERVO_PROBES = {
    "sv11": ("nmos", "vdd", "xservo.sense", "xservo.sense_shift"),
    "sv12": ("nmos", "vdd", "vref_m", "xservo.reference_shift"),
    "sv13": ("nmos", "xservo.sense_shift", "vbn", None),
    "sv14": ("nmos", "xservo.reference_shift", "vbn", None),
    "sv15": ("pmos", "xservo.servo_tail", "vbp", "vdd"),
    "sv16": ("pmos", "xservo.servo_mirror", "xservo.reference_shift", "xservo.servo_tail"),
    "sv17": ("pmos", "bi", "xservo.sense_shift", "xservo.servo_tail"),
    "sv18": ("nmos", "xservo.servo_mirror", "xservo.servo_mirror", None),
    "sv19": ("nmos", "bi", "xservo.servo_mirror", None),
    "sv10": ("nmos", "bleed_gate", "bi", "xservo.driver_source"),
    "sv9": ("pmos", "bleed_gate", "bleed_gate", "vdd"),
}
SERVO_SUPPLY_PROBES = ("sv11", "sv12", "sv15", "sv9")
GM_PROBES = ("gm1", "gm2")
SWITCH_PROBES = {"mp": ("sw3", "sw5"), "mn": ("sw4", "sw6")}
BLEED_PROBES = ("bl7", "bl8")
PROBE_BIAS_TOLERANCE_V = 1e-3
RANGE_SWITCH_RB_OHM = 5465.0


def net_vector(nets, net):
    if net is None:
        return 0.0
    if net in ("rfp", "rfn", "vdd"):
        return nets[f"v({net})"]
    if net == "bi":
        return nets["v(xdut.bi)"]
    return nets[f"v(xdut.xcore.{net})"]


def probe_vector(probes, probe, quantity):
    kind = (PROBES.get(probe) or SERVO_PROBES[probe])[0]
    return probes[f"@n.xp{probe}.xm.nsg13_lv_{kind}[{quantity}]"]


def check_probe_bias(nets, probes, name, table=PROBES):
    """Each probe's Vds and Vgs must equal the channel's net voltages, or it does not copy its device.

    Vgs is compared as a mean over the window, because the kit's gate resistance lets the
    internal gate lag the pin by a few mV at each LO edge, in the probe as in the channel.
    An operating point has no time axis and is compared as it stands.
    """
    time = nets.get("time")
    start, stop = average_window()
    for probe, (_, drain, gate, source) in table.items():
        drain_error = np.abs(probe_vector(probes, probe, "vds")) - np.abs(net_vector(nets, drain) - net_vector(nets, source))
        gate_error = np.abs(probe_vector(probes, probe, "vgs")) - np.abs(net_vector(nets, gate) - net_vector(nets, source))
        if time is None:
            gate_mismatch = float(np.max(np.abs(gate_error)))
        else:
            gate_mismatch = abs(measure.window_mean(time, gate_error, start, stop))
        for quantity, error in (
            ("vds", float(np.max(np.abs(drain_error)))),
            ("vgs", gate_mismatch),
        ):
            if error > PROBE_BIAS_TOLERANCE_V:
                raise MeasureError(f"{name}: probe {probe} {quantity} is {error * 1e3:.1f} mV off the channel's nets")


def least_margin(time, vds, vdss, start, stop):
    """Least Vds - Vdsat over the window, by magnitude so that PMOS reads like NMOS."""
    inside = (time >= start) & (time <= stop)
    margin = np.abs(vds) - np.abs(vdss)
    return float(np.min(margin[inside]))


def least_probe_margin(time, probes, group, start, stop):
    return measure.worst(
        (least_margin(time, probe_vector(probes, probe, "vds"), probe_vector(probes, probe, "vdss"), start, stop) for probe in group),
        "min",
    )


# IF AMPLIFIER AND CMFB PROBES
# Each probe: its kind, drain, gate, source, as channel nets below xdut (None is VSS). Both cells
# are read only through labelled nets, so the readings stand with either cell extracted.
def _if_half_probes(side):
    half = f"xcore.xif.xhalf{side}"
    return {
        f"if1{side}": ("nmos", f"{half}.mirror", f"{half}.vg", f"{half}.tail"),
        f"if2{side}": ("nmos", f"{half}.stage1", "vr", f"{half}.tail"),
        f"if5{side}": ("nmos", f"{half}.tail", "xcore.vbn", None),
    }


IF_PROBES = {**_if_half_probes("p"), **_if_half_probes("n")}
RANGE_PROBES = {
    "ifrp": ("pmos", "xcore.xif.xhalfp.range_drain", "xcore.rng_b", "xcore.mp"),
    "ifrn": ("pmos", "xcore.xif.xhalfn.range_drain", "xcore.rng_b", "xcore.mn"),
}
CMFB_PROBES = {
    "cm1": ("nmos", "xcore.xif.xcmfb.mirror", "xcore.vref_cm", "xcore.xif.xcmfb.reference_source"),
    "cm2": ("nmos", "vr", "xcore.xif.xcmfb.sense", "xcore.xif.xcmfb.sense_source"),
    "cm3": ("pmos", "xcore.xif.xcmfb.load", "xcore.xif.xcmfb.mirror", "vdd"),
    "cm4": ("pmos", "vr", "xcore.xif.xcmfb.mirror", "vdd"),
    "cm5": ("nmos", "xcore.xif.xcmfb.reference_source", "xcore.vbn", None),
    "cm6": ("nmos", "xcore.xif.xcmfb.sense_source", "xcore.vbn", None),
}
IF_AMPLIFIER_PROBES = {**IF_PROBES, **RANGE_PROBES, **CMFB_PROBES}


def if_net(columns, net):
    if net is None:
        return 0.0
    name = "v(vdd)" if net == "vdd" else f"v(xdut.{net})"
    if name not in columns:
        raise MeasureError(f"{name} is missing from the IF amplifier's readings")
    return columns[name]


def if_probe(columns, probe, quantity):
    name = f"@n.xp{probe}.xm.nsg13_lv_{IF_AMPLIFIER_PROBES[probe][0]}[{quantity}]"
    if name not in columns:
        raise MeasureError(f"{name} is missing from the IF amplifier's readings")
    return columns[name]


def check_if_probes(columns, name):
    """Each probe's |Vds| and |Vgs| must equal its channel nets within PROBE_BIAS_TOLERANCE_V.

    Vgs is compared as a window mean in a transient, for the kit's gate resistance as in
    check_probe_bias.
    """
    time = columns.get("time")
    start, stop = average_window()
    for probe, (_, drain, gate, source) in IF_AMPLIFIER_PROBES.items():
        drain_error = np.abs(if_probe(columns, probe, "vds")) - np.abs(if_net(columns, drain) - if_net(columns, source))
        gate_error = np.abs(if_probe(columns, probe, "vgs")) - np.abs(if_net(columns, gate) - if_net(columns, source))
        gate_mismatch = float(np.max(np.abs(gate_error))) if time is None else abs(measure.window_mean(time, gate_error, start, stop))
        for quantity, error in (("vds", float(np.max(np.abs(drain_error)))), ("vgs", gate_mismatch)):
            if error > PROBE_BIAS_TOLERANCE_V:
                raise MeasureError(f"{name}: probe {probe} {quantity} is {error * 1e3:.1f} mV off the channel's nets")


def least_if_margin(columns, group, start=None, stop=None):
    """Least |Vds| - |Vdsat| over a probe group, over the window or at an operating point."""
    margins = []
    for probe in group:
        vds, vdss = if_probe(columns, probe, "vds"), if_probe(columns, probe, "vdss")
        if start is None:
            margins.append(float(np.min(np.abs(vds) - np.abs(vdss))))
        else:
            margins.append(least_margin(columns["time"], vds, vdss, start, stop))
    return measure.worst(margins, "min")


def range_switch_state(columns):
    """Least Vsg - |Vth| and the larger on-resistance of the two range PMOS, high range."""
    overdrives, resistances = [], []
    for probe in RANGE_PROBES:
        values = [f"@n.xp{probe}.xm.nsg13_lv_pmos[{quantity}]" for quantity in ("vgs", "vth", "gds")]
        if any(value not in columns for value in values):
            raise MeasureError(f"headroom_range.txt: probe {probe} is missing")
        vgs, vth, gds = (float(columns[value][0]) for value in values)
        if not gds > 0:
            raise MeasureError(f"headroom_range.txt: probe {probe} conducts nothing")
        overdrives.append(abs(vgs) - abs(vth))
        resistances.append(1.0 / gds)
    return measure.worst(overdrives, "min"), measure.worst(resistances, "max")


def servo_operating_point(columns, name):
    """Least margin of the servo's devices and V_M less vref_m, at an operating point."""
    check_probe_bias(columns, columns, name, SERVO_PROBES)
    margin = measure.worst(
        (float(np.min(np.abs(probe_vector(columns, probe, "vds")) - np.abs(probe_vector(columns, probe, "vdss")))) for probe in SERVO_PROBES),
        "min",
    )
    error = float(np.mean(0.5 * (net_vector(columns, "mp") + net_vector(columns, "mn")) - net_vector(columns, "vref_m")))
    return margin, error


def servo_supply(time, probes, start, stop):
    """Current that the servo draws from VDD: its followers, tail and bleed mirror diode."""
    return sum(abs(measure.window_mean(time, probe_vector(probes, probe, "ids"), start, stop)) for probe in SERVO_SUPPLY_PROBES)


def switch_state(time, nets, probes, start, stop):
    """Switch current per output side and the mixer output CM, window means."""
    sides = [
        measure.window_mean(time, sum(probe_vector(probes, probe, "ids") for probe in group), start, stop)
        for group in SWITCH_PROBES.values()
    ]
    cm = 0.5 * (net_vector(nets, "mp") + net_vector(nets, "mn"))
    return sides, measure.window_mean(time, cm, start, stop)


def headroom():
    """Margins at 60 mV RF in the low range, least over the LO cycle and the three RF phases."""
    start, stop = average_window()
    margins = {"gm": [], "switch": [], "bleed": [], "ifamp_low": [], "cmfb_low": [], "servo": []}
    switch_current, mixer_cm, settles, servo_errors, servo_currents = [], [], [], [], []
    for phase in PHASES:
        nets = read(f"headroom_nets_{phase}.txt")
        probes = read(f"headroom_probes_{phase}.txt")
        ifamp = read(f"headroom_ifamp_{phase}.txt")
        servo = read(f"headroom_servo_{phase}.txt")
        check_gate_bias(nets, f"headroom_nets_{phase}.txt")
        if not all(np.array_equal(nets["time"], columns["time"]) for columns in (probes, ifamp, servo)):
            raise MeasureError(f"headroom phase {phase}: the files do not share one time axis")
        nets = {**nets, **servo}
        probes = {**probes, **servo}
        check_probe_bias(nets, probes, f"headroom phase {phase}")
        check_probe_bias(nets, probes, f"headroom phase {phase}", SERVO_PROBES)
        time = nets["time"]
        margins["gm"].append(least_probe_margin(time, probes, GM_PROBES, start, stop))
        margins["switch"].append(least_probe_margin(time, probes, sum(SWITCH_PROBES.values(), ()), start, stop))
        margins["bleed"].append(least_probe_margin(time, probes, BLEED_PROBES, start, stop))
        check_if_probes(ifamp, f"headroom phase {phase}")
        margins["ifamp_low"].append(least_if_margin(ifamp, IF_PROBES, start, stop))
        margins["cmfb_low"].append(least_if_margin(ifamp, CMFB_PROBES, start, stop))
        margins["servo"].append(least_probe_margin(time, probes, SERVO_PROBES, start, stop))
        cm_error = 0.5 * (net_vector(nets, "mp") + net_vector(nets, "mn")) - net_vector(nets, "vref_m")
        servo_errors.append(measure.window_mean(time, cm_error, start, stop))
        servo_currents.append(servo_supply(time, probes, start, stop))

        # the mean of the two sides is the bias; the difference is the converted signal
        sides, cm = switch_state(time, nets, probes, start, stop)
        earlier_sides, earlier_cm = switch_state(time, nets, probes, *average_window(earlier=1))
        for latest, earlier in zip(sides + [cm], earlier_sides + [earlier_cm]):
            settles.append(measure.check_settled(latest, earlier, SETTLE_TOLERANCE, f"headroom phase {phase}"))
        switch_current.extend(sides)
        mixer_cm.append(cm)
    ifamp_high = read("headroom_ifamp_high.txt")
    check_if_probes(ifamp_high, "headroom high range")
    high = least_if_margin(ifamp_high, IF_PROBES)
    cmfb_high = least_if_margin(ifamp_high, CMFB_PROBES)
    servo_high_margin, servo_high_error = servo_operating_point(read("headroom_servo_high.txt"), "headroom high range")
    margins["servo"].append(servo_high_margin)
    servo_errors.append(servo_high_error)
    overdrive, resistance = range_switch_state(read("headroom_range.txt"))
    figures = {f"{group}_margin_v": measure.worst(values, "min") for group, values in margins.items()}
    figures["ifamp_high_margin_v"] = high
    figures["ifamp_margin_v"] = measure.worst((figures["ifamp_low_margin_v"], high), "min")
    figures["cmfb_high_margin_v"] = cmfb_high
    figures["cmfb_margin_v"] = measure.worst((figures["cmfb_low_margin_v"], cmfb_high), "min")
    figures.update({
        "isw_ma": float(np.mean(switch_current)) * 1e3,
        "isw_least_side_ma": measure.worst(switch_current, "min") * 1e3,
        "vm_v": float(np.mean(mixer_cm)),
        "servo_error_mv": max(servo_errors, key=abs) * 1e3,
        "servo_supply_ua": float(np.mean(servo_currents)) * 1e6,
        "range_overdrive_v": overdrive,
        "range_ron_pct": 100.0 * resistance / RANGE_SWITCH_RB_OHM,
        "settle_pct": measure.worst(settles, "max") * 100,
    })
    figures.update(lobuf_headroom())
    return figures


# Probe devices of the LO buffer: kind, drain, gate, source, all nets of the buffer or the
# channel (to and ti are one net, ti; co and ci are one net, ci). The common load and its
# replica are meant to be in triode and are checked for a common region instead.
LOBUF_PROBES = {
    "lb3": ("nmos", "tail", "tg", None),
    "lb5": ("nmos", "replica_tail", "tg", None),
    "lb13": ("nmos", "level_tail", "tg", None),
    "lb15": ("nmos", "rx", "tg", None),
    "lb6": ("nmos", "ota_mirror", "replica", "ota_tail"),
    "lb7": ("nmos", "ti", "vref_lo", "ota_tail"),
    "lb8": ("pmos", "ota_mirror", "ota_mirror", "vdd"),
    "lb9": ("pmos", "ti", "ota_mirror", "vdd"),
    "lb10": ("nmos", "ota_tail", "vbn", None),
    "lb16": ("nmos", "vdd", "ti", "tg"),
    "lb14": ("nmos", "vdd", "rtop", "rx"),
    "lb18": ("pmos", "vbp2", "vbp2", "vdd"),
    "lb19": ("nmos", "vbp2", "vbn", None),
    "lb20": ("pmos", "ota2_tail", "vbp2", "vdd"),
    "lb21": ("pmos", "ota2_mirror", "rx", "ota2_tail"),
    "lb22": ("pmos", "ci", "vk", "ota2_tail"),
    "lb23": ("nmos", "ota2_mirror", "ota2_mirror", None),
    "lb24": ("nmos", "ci", "ota2_mirror", None),
}
LOBUF_REGION_PROBES = {
    "lb11": ("pmos", "lotop", "ci", "vdd"),
    "lb12": ("pmos", "rtop", "ci", "vdd"),
}


def lobuf_net(columns, net):
    if net is None:
        return 0.0
    if net == "vdd":
        return columns["v(vdd)"]
    if net in ("ti", "ci"):
        return columns[f"v(xdut.{net})"]
    if net in ("vbn", "vref_lo"):
        return columns[f"v(xdut.xcore.{net})"]
    return columns[f"v(xdut.xcore.xlobuf.{net})"]


def lobuf_probe(columns, probe, quantity):
    kind = {**LOBUF_PROBES, **LOBUF_REGION_PROBES}[probe][0]
    return columns[f"@n.xp{probe}.xm.nsg13_lv_{kind}[{quantity}]"]


def lobuf_margins(columns, name, start=None, stop=None):
    """Least margin of the buffer's saturated devices and the number of samples at which the
    common load and its replica sit in different regions, over a window or at an operating point."""
    time = columns.get("time")
    if start is None:
        inside = slice(None)
    else:
        if time is None:
            raise MeasureError(f"{name}: no time axis")
        inside = (time >= start) & (time <= stop)
    for probe, (_, drain, gate, source) in {**LOBUF_PROBES, **LOBUF_REGION_PROBES}.items():
        for quantity, plus, minus in (("vds", drain, source), ("vgs", gate, source)):
            error = np.abs(lobuf_probe(columns, probe, quantity)) - np.abs(lobuf_net(columns, plus) - lobuf_net(columns, minus))
            error = np.atleast_1d(error)[inside]
            mismatch = abs(float(np.mean(error))) if quantity == "vgs" else float(np.max(np.abs(error)))
            if mismatch > PROBE_BIAS_TOLERANCE_V:
                raise MeasureError(f"{name}: probe {probe} {quantity} is {mismatch * 1e3:.1f} mV off the buffer's nets")
    margins = {
        probe: float(np.min(np.atleast_1d(np.abs(lobuf_probe(columns, probe, "vds")) - np.abs(lobuf_probe(columns, probe, "vdss")))[inside]))
        for probe in LOBUF_PROBES
    }
    load = [np.atleast_1d(lobuf_probe(columns, probe, quantity))[inside] for probe in LOBUF_REGION_PROBES for quantity in ("vds", "vdss")]
    differ, _ = measure.region_mismatch(*load)
    return margins, int(np.sum(differ))


def lobuf_headroom():
    """LO buffer margins: low range over the LO cycle at the three RF phases, high range at its
    operating point, from the headroom bench's runs."""
    start, stop = average_window()
    least, regions = {}, 0
    runs = [(f"headroom_lobuf_{phase}.txt", start, stop) for phase in PHASES] + [("headroom_lobuf_high.txt", None, None)]
    for name, first, last in runs:
        margins, count = lobuf_margins(read(name), name, first, last)
        regions += count
        for probe, margin in margins.items():
            least[probe] = min(margin, least.get(probe, margin))
    worst = min(least, key=least.get)
    return {
        "lobuf_margin_v": least[worst],
        "lobuf_tail_margin_v": least["lb3"],
        "lobuf_worst_device": float(worst[2:]),
        "lobuf_load_region_count": regions,
    }


# RF-side sources of the noise split: the bench's source resistors, the inductor model, and
# the mixer's Gm pair, gate-bias resistors and bleed halves. The mixer's devices are found by
# their connections in the run's cell netlist, because an extracted cell's devices are
# renumbered. Every other device is switch, load, IF side, LO buffer or bias.
NOISE_FIXED_GROUPS = {
    "source": re.compile(r"^rrf[pn]$"),
    "tank": re.compile(r"(^|\.)xdut\.xcore\.xind\."),
}
MIXER_PATH = "xdut.xcore.xmix"
NOISE_IF_HZ = 2e6
FROZEN_PHASES = 16
LO_LOW_V, LO_HIGH_V, LO_EDGE_S = 0.6, 1.2, 25e-12
BOLTZMANN = 1.380649e-23


def frozen_lo_levels(lo_hz=LO_HZ):
    """LOP of the bench's square LO at FROZEN_PHASES evenly spaced instants of one period."""
    period = 1 / lo_hz
    high_end = 0.5 * period
    levels = []
    for index in range(FROZEN_PHASES):
        time = index * period / FROZEN_PHASES
        if time < LO_EDGE_S:
            level = LO_LOW_V + (LO_HIGH_V - LO_LOW_V) * time / LO_EDGE_S
        elif time < high_end:
            level = LO_HIGH_V
        elif time < high_end + LO_EDGE_S:
            level = LO_HIGH_V - (LO_HIGH_V - LO_LOW_V) * (time - high_end) / LO_EDGE_S
        else:
            level = LO_LOW_V
        levels.append(round(level, 4))
    return levels


def level_label(level):
    return f"{level:.4f}".rstrip("0").rstrip(".")


def netlist_instances(text, cell):
    """Instances of one subcircuit in a SPICE netlist: name, nets and model, in lower case."""
    lines = []
    for line in text.lower().splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    inside, ports, instances = False, None, []
    for line in lines:
        fields = line.split()
        if fields[0] == ".subckt" and len(fields) > 1 and fields[1] == cell:
            inside, ports = True, [field for field in fields[2:] if "=" not in field]
        elif fields[0].startswith(".ends") and inside:
            return ports, instances
        elif inside and fields[0][0] == "x":
            positional = [field for field in fields[1:] if "=" not in field]
            instances.append((fields[0], positional[:-1], positional[-1]))
    raise MeasureError(f"no complete subcircuit {cell} in the run's cell netlist")


def mixer_rf_devices(text):
    """The mixer's RF-side noise sources, by group, found from their connections."""
    ports, instances = netlist_instances(text, "lobmix_mixer")
    if not {"rfp", "rfn", "vgrf", "ctp", "ctn", "vdd"} <= set(ports):
        raise MeasureError("lobmix_mixer lacks one of the ports rfp, rfn, vgrf, ctp, ctn, vdd")
    groups = {"gm pair": [], "gate bias": [], "bleed": []}
    for name, nets, model in instances:
        if model == "sg13_lv_nmos" and len(nets) == 4 and nets[1] in ("rfp", "rfn"):
            groups["gm pair"].append(name)
        elif model == "rppd" and len(nets) >= 2 and {nets[0], nets[1]} in ({"rfp", "vgrf"}, {"rfn", "vgrf"}):
            groups["gate bias"].append(name)
        elif model == "sg13_lv_pmos" and len(nets) == 4 and {nets[0], nets[2]} in ({"ctp", "vdd"}, {"ctn", "vdd"}):
            groups["bleed"].append(name)
    for group, names in groups.items():
        if not names:
            raise MeasureError(f"no {group} device found in lobmix_mixer")
    return groups


def rf_side_shares(devices, mixer_groups, name):
    """Each RF-side group's noise share; a group with no share means that the names do not match."""
    patterns = dict(NOISE_FIXED_GROUPS)
    for group, instances in mixer_groups.items():
        alternatives = "|".join(re.escape(instance) for instance in instances)
        patterns[group] = re.compile(rf"(^|\.){re.escape(MIXER_PATH)}\.({alternatives})\.")
    shares = {}
    for group, pattern in patterns.items():
        matched = [share for device, share in devices.items() if pattern.search(device)]
        if not matched:
            raise MeasureError(f"{name}: no {group} device among the noise shares")
        shares[group] = sum(matched)
    return shares


def resistor_noise_ratio(prefix):
    """Noise density of the lone rppd over 4kTR at the run's temperature."""
    try:
        kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    except (KeyError, ValueError) as error:
        raise MeasureError("SIGNOFF_TEMP is not set to a temperature") from error
    resistance = float(read(f"{prefix}_op.txt")["rtest_ohm"][0])
    density = float(read(f"{prefix}_noise.txt")["onoise_spectrum"][0])
    if not resistance > 0:
        raise MeasureError(f"the lone resistor reads {resistance:g} Ohm")
    return density / (4 * BOLTZMANN * kelvin * resistance)


def read_noise(name, frequency):
    vectors = measure.read_ascii_raw(os.path.join(run_folder(), name))
    if not math.isclose(vectors.get("frequency", 0.0), frequency, rel_tol=1e-6):
        raise MeasureError(f"{name}: expected one point at {frequency:g} Hz")
    return vectors


def rnoise():
    return {"ratio_4ktr": resistor_noise_ratio("rnoise")}


def nf():
    """SSB noise figure at the 2 MHz IF, an estimate from .noise at frozen LO phases.

    RF-side noise at X+/X- (held LO, 5.8 GHz) is referred to the pins by the pins-to-X gain and
    carried to the output by the three-phase conversion gain, from both sidebands. The rest
    is the output noise at 2 MHz averaged over the frozen phases, less its RF-side shares.
    The source's own share in the signal sideband is the reference. The rnoise bench shows at
    each corner that the kit's resistors make 4kTR, on which the estimate rests.
    """
    gain, _, _, settle = zero_if_gain("nf_tran", LO_HZ)
    conversion = gain * held_lo_carry("nf")
    to_x = abs(held_lo_response("nf_rf_gain.txt", LO_HZ))
    if not to_x > 0:
        raise MeasureError("no RF gain from the pins to X+/X-")
    referred = (conversion / to_x) ** 2
    try:
        with open(os.path.join(run_folder(), "cells.spice")) as handle:
            mixer_groups = mixer_rf_devices(handle.read())
    except OSError as error:
        raise MeasureError(f"cannot read the run's cell netlist: {error}") from error

    rf_vectors = read_noise("nf_rf_noise.raw", LO_HZ)
    rf_shares = rf_side_shares(measure.noise_by_device(rf_vectors), mixer_groups, "nf_rf_noise.raw")
    source = referred * rf_shares["source"]
    rf_side = 2 * referred * sum(rf_shares.values())

    if_side = []
    for level in frozen_lo_levels():
        name = f"nf_if_noise_{level_label(level)}.raw"
        vectors = read_noise(name, NOISE_IF_HZ)
        devices = measure.noise_by_device(vectors)
        if_side.append(vectors["onoise_spectrum"] - sum(rf_side_shares(devices, mixer_groups, name).values()))
    if_side_mean = float(np.mean(if_side))
    if not if_side_mean > 0:
        raise MeasureError("the switch, load and IF-side noise is not positive")

    factor = (rf_side + if_side_mean) / source
    return {
        "nf_ssb_db": 10 * math.log10(factor),
        "rf_side_units": rf_side / source,
        "if_side_units": if_side_mean / source,
        "cg_db": measure.db20(conversion),
        "settle_pct": settle * 100,
    }


RANGESTEP_TONE_HZ = 2e6
RANGESTEP_HOP_S = 10e-9
RANGESTEP_TOLERANCE = 0.01
RANGESTEP_GUARD_S = 10e-9


def rangestep():
    """Settling of the IF output after each range change that the sequencer applies in a gap.

    RANGE rises once during the hold after reset, then falls (high to low) and rises again
    (low to high) at rising edges of chirp_gap. After each of the two later edges the
    differential 2 MHz amplitude and the output common mode must stay within 1 % of their
    values in the last tone period before the next edge (or the end of the run).
    """
    columns = read("rangestep_tran.txt")
    check_gate_bias(columns, "rangestep")
    time = columns["time"]
    pin = columns["v(range)"]
    ready = columns["v(readya)"]
    level = 0.5 * float(np.max(pin))
    edges, senses = measure.level_crossings(time, pin, level)
    if list(senses) != [1, -1, 1]:
        raise MeasureError(f"RANGE should rise in the hold, then fall and rise in the gaps; its edges are {list(senses)}")
    ready_edges, ready_senses = measure.level_crossings(time, ready, 0.5 * float(np.max(ready)))
    differential = columns["v(ifp)"] - columns["v(ifn)"]
    common = 0.5 * (columns["v(ifp)"] + columns["v(ifn)"])
    period = 1.0 / RANGESTEP_TONE_HZ
    figures = {}
    for label, index in (("high_to_low", 1), ("low_to_high", 2)):
        step = float(edges[index])
        end = float(edges[index + 1]) if index + 1 < len(edges) else float(time[-1])
        final_start = end - RANGESTEP_GUARD_S - period
        amplitude_settle, _ = measure.tone_settle_time(time, differential, RANGESTEP_TONE_HZ, step, final_start, RANGESTEP_TOLERANCE, RANGESTEP_HOP_S)
        _, common_settle = measure.tone_settle_time(time, common, RANGESTEP_TONE_HZ, step, final_start, RANGESTEP_TOLERANCE, RANGESTEP_HOP_S)
        rises = ready_edges[(ready_senses > 0) & (ready_edges > step)]
        if len(rises) == 0:
            raise MeasureError(f"ready never rises after the {label} step")
        _, amplitude, _ = measure.sine_fit(time, differential, RANGESTEP_TONE_HZ, final_start, final_start + period)
        figures[f"amplitude_{label}_settle_us"] = amplitude_settle * 1e6
        figures[f"cm_{label}_settle_us"] = common_settle * 1e6
        figures[f"ready_{label}_us"] = (float(rises[0]) - step) * 1e6
        figures[f"tone_after_{label}_mv"] = amplitude * 1e3
    figures["settle_us"] = max(value for name, value in figures.items() if name.endswith("_settle_us"))
    return figures


BENCHES = {"lo": lo, "headroom": headroom, "stab": stab, "startup": startup, "cg": cg, "flatness": flatness, "p1db": p1db, "offset": offset, "beat": beat, "ifbw": ifbw, "nf": nf, "rnoise": rnoise, "rangestep": rangestep}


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
