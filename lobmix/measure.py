"""Figures computed from ngspice output: every bench's arithmetic lives here."""

import cmath
import math

import numpy as np


class MeasureError(Exception):
    """A figure could not be computed from the data given."""


# READING NGSPICE OUTPUT

def read_wrdata(path):
    """Columns of a file written by wrdata with wr_vecnames and wr_singlescale set."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")
    names = lines[0]
    if any(_is_number(name) for name in names):
        raise MeasureError(f"{path}: first line is not a header of vector names")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: a vector name appears twice in the header")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


def read_values(path):
    """name = value lines, as the decks write them for the post scripts."""
    values = {}
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        if not equals:
            raise MeasureError(f"{path}:{number}: no '=' in {line!r}")
        try:
            values[name.strip()] = float(value)
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
        if not math.isfinite(values[name.strip()]):
            raise MeasureError(f"{path}:{number}: {name.strip()} is not finite")
    return values


def read_ascii_raw(path):
    """Vectors of a one-point ngspice ASCII raw file (write with filetype=ascii), by name.

    Noise runs name their vectors after devices and noise sources, and some of those names
    hold spaces or appear twice, so the names are split at tabs and a repeated name is kept once.
    """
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
    if points != 1:
        raise MeasureError(f"{path}: {points} points, expected one")
    names = []
    for line in lines[first:first + count]:
        fields = line.strip("\t ").split("\t")
        if len(fields) != 3:
            raise MeasureError(f"{path}: garbled variable line {line!r}")
        names.append(fields[1])
    tokens = " ".join(lines[values_at + 1:]).split()
    if len(tokens) != count + 1:
        raise MeasureError(f"{path}: {len(tokens) - 1} values for {count} variables")
    try:
        values = [float(token) for token in tokens[1:]]
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from error
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"{path}: a value is not finite")
    vectors = {}
    for name, value in zip(names, values):
        vectors.setdefault(name, value)
    return vectors


def noise_by_device(vectors, total="onoise_spectrum"):
    """Each device's share of an output noise density, from a noise run with a summary.

    ngspice writes onoise_DEVICE for every device and onoise_DEVICE_SOURCE for its sources;
    only the first kind is kept. The shares must add up to the total within 1 %.
    """
    if total not in vectors:
        raise MeasureError(f"no {total} in the noise run")
    names = [name for name in vectors if name.startswith("onoise_") and name != total]
    known = set(names)
    devices = {}
    for name in names:
        cuts = [index for index, character in enumerate(name) if character == "_" and index > len("onoise_")]
        if any(name[:index] in known for index in cuts):
            continue
        devices[name[len("onoise_"):]] = vectors[name]
    if not devices:
        raise MeasureError("the noise run holds no device shares (no summary points given)")
    if any(share < 0 for share in devices.values()):
        raise MeasureError("a device's noise share is negative")
    if not math.isclose(sum(devices.values()), vectors[total], rel_tol=0.01):
        raise MeasureError(f"device shares add up to {sum(devices.values()):.4g}, the total is {vectors[total]:.4g}")
    return devices


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# TIME-DOMAIN FIGURES

def _window(time, value, start, stop):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise MeasureError("time and value differ in shape")
    if not stop > start:
        raise MeasureError(f"empty window {start} to {stop}")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not sorted")
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"window {start} to {stop} is outside the run {time[0]} to {time[-1]}")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return grid, np.interp(grid, time, value)


def window_mean(time, value, start, stop):
    """Time average of a piecewise-linear waveform over [start, stop]."""
    grid, samples = _window(time, value, start, stop)
    return float(np.trapezoid(samples, grid) / (stop - start))


def window_rms_amplitude(time, value, start, stop):
    """Peak amplitude of a sine-like waveform from its RMS about the mean."""
    grid, samples = _window(time, value, start, stop)
    mean = np.trapezoid(samples, grid) / (stop - start)
    power = np.trapezoid((samples - mean) ** 2, grid) / (stop - start)
    return float(math.sqrt(2 * power))


def sine_fit(time, value, frequency, start, stop):
    """Least-squares fit of dc + a cos + b sin at a known frequency.

    Returns (dc, amplitude, phase) with value ~ dc + amplitude cos(2 pi f t + phase).
    Samples are weighted by their share of the window, because ngspice steps unevenly.
    """
    if not frequency > 0:
        raise MeasureError(f"frequency {frequency} is not positive")
    grid, samples = _window(time, value, start, stop)
    if len(grid) < 8:
        raise MeasureError(f"only {len(grid)} samples in the window")
    weights = np.gradient(grid)
    omega = 2 * math.pi * frequency
    basis = np.column_stack((np.ones_like(grid), np.cos(omega * grid), np.sin(omega * grid)))
    root = np.sqrt(weights)
    solution, _, rank, _ = np.linalg.lstsq(basis * root[:, None], samples * root, rcond=None)
    if rank < 3:
        raise MeasureError("the window is too short to separate dc, cos and sin")
    dc, cosine, sine = solution
    return float(dc), float(math.hypot(cosine, sine)), float(math.atan2(-sine, cosine))


def three_phase_magnitude(outputs, phases_deg=(0.0, 120.0, 240.0)):
    """Amplitude of a zero-IF response from runs at evenly spread RF phases.

    Each output is A cos(theta + phase) + offset, so the offset and the path delay drop out.
    """
    outputs = list(outputs)
    phases = list(phases_deg)
    if len(outputs) != len(phases) or len(outputs) < 3:
        raise MeasureError("need one output for each of three or more phases")
    steps = np.diff(sorted(phases))
    spread = 360.0 / len(phases)
    if not np.allclose(steps, spread) or not math.isclose(max(phases) - min(phases) + spread, 360.0):
        raise MeasureError(f"phases {phases} are not evenly spread over a turn")
    total = sum(out * cmath.exp(-1j * math.radians(phase)) for out, phase in zip(outputs, phases))
    return 2.0 * abs(total) / len(outputs)


# FREQUENCY-DOMAIN FIGURES

def db20(value):
    value = abs(value)
    if not value > 0:
        raise MeasureError(f"cannot take dB of {value}")
    return 20.0 * math.log10(value)


def bandwidth_3db(frequency, magnitude):
    """First frequency where the magnitude falls 3 dB below its value at the lowest frequency."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(magnitude))
    if frequency.shape != magnitude.shape or len(frequency) < 2:
        raise MeasureError("frequency and magnitude differ in shape or are too short")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("frequency is not positive and rising")
    if not magnitude[0] > 0:
        raise MeasureError("zero response at the lowest frequency")
    level = 20 * np.log10(np.maximum(magnitude, 1e-300) / magnitude[0])
    below = np.nonzero(level <= -3.0)[0]
    if len(below) == 0:
        raise MeasureError("the response never falls 3 dB in the swept range")
    index = below[0]
    if index == 0:
        raise MeasureError("the response is already 3 dB down at the lowest frequency")
    log_f = np.log10(frequency[index - 1 : index + 1])
    share = (-3.0 - level[index - 1]) / (level[index] - level[index - 1])
    return float(10 ** (log_f[0] + share * (log_f[1] - log_f[0])))


def middlebrook_loop_gain(voltage_ratio, current_ratio):
    """Loop gain from Middlebrook's double injection.

    voltage_ratio is -v_return/v_forward with a series voltage injection,
    current_ratio is -i_return/i_forward with a shunt current injection, at the same break.
    """
    tv = np.asarray(voltage_ratio, dtype=complex)
    ti = np.asarray(current_ratio, dtype=complex)
    if tv.shape != ti.shape:
        raise MeasureError("the two injections differ in length")
    denominator = tv + ti + 2
    if np.any(denominator == 0):
        raise MeasureError("double injection is singular")
    return (tv * ti - 1) / denominator


def phase_margin(frequency, loop_gain):
    """Phase margin in degrees at the first unity crossing of a negative-feedback loop gain.

    loop_gain is positive at low frequency; the phase is unwrapped from the lowest frequency
    and the margin is 180 degrees less the phase lag at crossover, which lies in [0, 360).
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.shape != loop_gain.shape or len(frequency) < 2:
        raise MeasureError("frequency and loop gain differ in shape or are too short")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency is not rising")
    magnitude = np.abs(loop_gain)
    if not magnitude[0] > 1:
        raise MeasureError(f"loop gain {magnitude[0]:.3g} at the lowest frequency is not above 1")
    if loop_gain[0].real <= 0:
        raise MeasureError("loop gain is not positive at the lowest frequency (sign or break wrong)")
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    crossing = np.nonzero(magnitude <= 1)[0]
    if len(crossing) == 0:
        raise MeasureError("the loop gain never falls to 1 in the swept range")
    index = crossing[0]
    log_m = np.log10(magnitude[index - 1 : index + 1])
    share = (0 - log_m[0]) / (log_m[1] - log_m[0])
    at_unity = phase[index - 1] + share * (phase[index] - phase[index - 1])

    # A leading phase at crossover is taken as a lag of up to 360 degrees, so a loop that
    # turns the wrong way reads as a negative margin rather than a margin above 180.
    lag = (-at_unity) % 360.0
    return float(180.0 - lag)


def dc_loop_gain_db(frequency, loop_gain, flat_db=0.1):
    """Loop gain in dB at the lowest frequency, which must lie on the flat part below the first pole.

    The gain an octave up must be within flat_db of it, or the sweep starts too high to read DC.
    """
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(loop_gain, dtype=complex))
    if frequency.shape != magnitude.shape or len(frequency) < 2:
        raise MeasureError("frequency and loop gain differ in shape or are too short")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency is not rising")
    if not np.all(np.isfinite(magnitude)) or magnitude[0] <= 0:
        raise MeasureError("loop gain is not finite and positive at the lowest frequency")
    octave = np.nonzero(frequency >= 2 * frequency[0])[0]
    if len(octave) == 0:
        raise MeasureError("the sweep does not reach an octave above its lowest frequency")
    low = 20 * np.log10(magnitude[0])
    above = 20 * np.log10(np.interp(np.log10(2 * frequency[0]), np.log10(frequency), magnitude))
    if abs(low - above) > flat_db:
        raise MeasureError(f"loop gain falls {low - above:.2f} dB in the first octave, so the sweep misses its DC value")
    return float(low)


def unity_frequency(frequency, loop_gain):
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(loop_gain))
    crossing = np.nonzero(magnitude <= 1)[0]
    if len(crossing) == 0 or crossing[0] == 0:
        raise MeasureError("no unity crossing")
    index = crossing[0]
    log_m = np.log10(magnitude[index - 1 : index + 1])
    log_f = np.log10(frequency[index - 1 : index + 1])
    share = -log_m[0] / (log_m[1] - log_m[0])
    return float(10 ** (log_f[0] + share * (log_f[1] - log_f[0])))


# LADDERS AND WORST CASES

def compression_point(amplitudes, gains_db, drop_db=1.0):
    """Input amplitude where the gain has fallen drop_db below the first (smallest) step."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    gains_db = np.asarray(gains_db, dtype=float)
    if amplitudes.shape != gains_db.shape or len(amplitudes) < 2:
        raise MeasureError("amplitudes and gains differ in length or are too few")
    if np.any(np.diff(amplitudes) <= 0) or amplitudes[0] <= 0:
        raise MeasureError("the ladder does not rise from a positive amplitude")
    target = gains_db[0] - drop_db
    below = np.nonzero(gains_db <= target)[0]
    if len(below) == 0:
        raise MeasureError(f"the gain never fell {drop_db} dB within the ladder")
    index = below[0]
    share = (target - gains_db[index - 1]) / (gains_db[index] - gains_db[index - 1])
    log_a = np.log10(amplitudes[index - 1 : index + 1])
    return float(10 ** (log_a[0] + share * (log_a[1] - log_a[0])))


def worst(values, bound):
    """The value that comes nearest to failing: the least for a lower bound, the greatest for an upper."""
    values = list(values)
    if not values:
        raise MeasureError("no values to pick the worst from")
    if any(not math.isfinite(value) for value in values):
        raise MeasureError("a value is not finite")
    if bound == "min":
        return min(values)
    if bound == "max":
        return max(values)
    raise MeasureError(f"unknown bound {bound!r}")


def settle_error(latest, earlier):
    """Relative change of a result from one window to the next."""
    if not math.isfinite(latest) or not math.isfinite(earlier):
        raise MeasureError("a window's result is not finite")
    if latest == 0:
        raise MeasureError("a relative change needs a nonzero result")
    return abs(latest - earlier) / abs(latest)


def check_settled(latest, earlier, tolerance, name):
    """The change from the window before, which fails when above tolerance (relative)."""
    error = settle_error(latest, earlier)
    if error > tolerance:
        raise MeasureError(f"{name} not settled: moved {error:.2%} from the window before, more than {tolerance:.0%}")
    return error


def tone_settle_time(time, value, frequency, step, final_start, tolerance, hop):
    """Time after step from which a tone's amplitude and mean stay within tolerance of their final values.

    Both come from a fit over one tone period. Windows start every hop from step to
    final_start, and the window at final_start gives the final values. A window that starts
    at t is judged from t on, because a reading made from t sees only what follows t.
    Returns (amplitude settle time, mean settle time).
    """
    if not hop > 0 or not final_start > step:
        raise MeasureError("the settling windows need a positive hop and a final window after the step")
    period = 1.0 / frequency
    final_mean, final_amplitude, _ = sine_fit(time, value, frequency, final_start, final_start + period)
    if final_amplitude == 0 or final_mean == 0:
        raise MeasureError("a relative tolerance needs a nonzero final amplitude and mean")
    starts = np.arange(step, final_start, hop)
    late_amplitude = late_mean = None
    for start in starts:
        mean, amplitude, _ = sine_fit(time, value, frequency, start, start + period)
        if abs(amplitude - final_amplitude) > tolerance * abs(final_amplitude):
            late_amplitude = start
        if abs(mean - final_mean) > tolerance * abs(final_mean):
            late_mean = start
    settle = [0.0 if late is None else float(late + hop - step) for late in (late_amplitude, late_mean)]
    return settle[0], settle[1]


# EDGES

def level_crossings(time, value, level):
    """Times at which value passes level, with +1 for a rise and -1 for a fall."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1 or len(time) < 2:
        raise MeasureError("time and value differ in shape or are too short")
    return _level_crossings(time, value, level)


def _level_crossings(time, value, level):
    """Times at which value passes level, from linear interpolation, with +1 rising and -1 falling."""
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    share = (level - value[index]) / (value[index + 1] - value[index])
    times = time[index] + share * (time[index + 1] - time[index])
    return times, np.where(above[index + 1], 1, -1)


def transition_times(time, value, start, stop, low=0.1, high=0.9):
    """10-90 % rise and fall times of a square-like waveform over [start, stop].

    The levels are the window's least and greatest values, because a slow edge may not settle
    within a half period. Only edges that pass both thresholds inside the window count.
    """
    grid, samples = _window(time, value, start, stop)
    bottom, top = float(np.min(samples)), float(np.max(samples))
    if not top - bottom > 0:
        raise MeasureError("the waveform does not move in the window")
    lower, upper = bottom + low * (top - bottom), bottom + high * (top - bottom)
    lower_times, lower_sense = _level_crossings(grid, samples, lower)
    upper_times, upper_sense = _level_crossings(grid, samples, upper)
    rises, falls = [], []
    for when, sense in zip(lower_times, lower_sense):
        if sense > 0:
            later = upper_times[(upper_times > when) & (upper_sense > 0)]
            if len(later):
                rises.append(float(later[0] - when))
    for when, sense in zip(upper_times, upper_sense):
        if sense < 0:
            later = lower_times[(lower_times > when) & (lower_sense < 0)]
            if len(later):
                falls.append(float(later[0] - when))
    if not rises or not falls:
        raise MeasureError("no complete rising and falling edge in the window")
    return rises, falls


def _crossing_spans(time, positive, negative, start, stop):
    """Common mode on the window's grid, and the crossings of the two waveforms with the
    instants halfway between them."""
    grid, plus = _window(time, positive, start, stop)
    _, minus = _window(time, negative, start, stop)
    common = 0.5 * (plus + minus)
    crossings, _ = _level_crossings(grid, plus - minus, 0.0)
    if len(crossings) < 3:
        raise MeasureError(f"{len(crossings)} crossings in the window, at least 3 needed")
    middles = 0.5 * (crossings[1:] + crossings[:-1])
    return grid, common, crossings[1:-1], middles


def crossing_dip(time, positive, negative, start, stop):
    """Greatest fall of the common mode of two complementary waveforms around a crossing.

    Around each crossing, from the instant halfway to the crossing before to the instant
    halfway to the one after, the lowest common mode is compared with the mean of the two
    halfway levels. A common mode that only rises at the crossings has no dip.
    """
    grid, common, crossings, middles = _crossing_spans(time, positive, negative, start, stop)
    dips = []
    for before, after in zip(middles[:-1], middles[1:]):
        inside = (grid > before) & (grid < after)
        edges = np.interp([before, after], grid, common)
        lowest = min(float(np.min(common[inside])) if np.any(inside) else np.inf, float(np.min(edges)))
        dips.append(float(np.mean(edges)) - lowest)
    return max(dips)


def crossing_step(time, positive, negative, start, stop):
    """Common mode at each crossing less the mean of the halfway levels, worst by magnitude (signed)."""
    grid, common, crossings, middles = _crossing_spans(time, positive, negative, start, stop)
    at_crossing = np.interp(crossings, grid, common)
    between = 0.5 * (np.interp(middles[:-1], grid, common) + np.interp(middles[1:], grid, common))
    steps = at_crossing - between
    return float(steps[np.argmax(np.abs(steps))])


def settle_time(time, value, target, tolerance, start):
    """Time after start from which value stays within tolerance (relative) of target."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or len(time) < 2:
        raise MeasureError("time and value differ in shape or are too short")
    if not start < time[-1]:
        raise MeasureError("start lies after the run")
    if target == 0:
        raise MeasureError("a relative tolerance needs a nonzero target")
    outside = np.abs(value - target) > tolerance * abs(target)
    if outside[-1]:
        raise MeasureError(f"ends at {value[-1]:.6g}, more than {tolerance:.0%} from {target:.6g}")
    late = np.nonzero(outside)[0]
    if len(late) == 0:
        return 0.0
    return max(0.0, float(time[late[-1] + 1]) - start)


# LO BUFFER

def lo_level_errors(replica, gate_p, gate_n, x_p, x_n, target):
    """Level-loop errors with the LO held, in V: the LO high level at the switch gates against
    the replica node, and each X node against the loop's target, the larger by magnitude with
    its sign. Every argument is one voltage or a one-point vector."""
    values = [np.atleast_1d(np.asarray(value, dtype=float)) for value in (replica, gate_p, gate_n, x_p, x_n, target)]
    if any(value.size != 1 or not np.isfinite(value[0]) for value in values):
        raise MeasureError("LO buffer levels: each quantity must be one finite operating-point value")
    replica, gate_p, gate_n, x_p, x_n, target = (float(value[0]) for value in values)
    if abs(gate_p - gate_n) < 0.1:
        raise MeasureError(f"LO buffer levels: the gates differ by {abs(gate_p - gate_n) * 1e3:.1f} mV, so the LO is not held")
    level = max(gate_p, gate_n) - replica
    x_errors = (x_p - target, x_n - target)
    return level, max(x_errors, key=abs)


def region_mismatch(load_vds, load_vdsat, replica_vds, replica_vdsat):
    """For each sample, whether a device and its replica sit in different regions (one saturated,
    one in triode), and the least distance of either from the region boundary, in V."""
    arrays = [np.atleast_1d(np.asarray(value, dtype=float)) for value in (load_vds, load_vdsat, replica_vds, replica_vdsat)]
    if len({array.size for array in arrays}) != 1 or arrays[0].size == 0:
        raise MeasureError("region check: the four vectors must have one common, non-zero length")
    load = np.abs(arrays[0]) - np.abs(arrays[1])
    replica = np.abs(arrays[2]) - np.abs(arrays[3])
    return (load > 0) != (replica > 0), float(np.min(np.minimum(np.abs(load), np.abs(replica))))
