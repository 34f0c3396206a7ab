import math

import numpy as np
import pytest

from lobmix import measure
from lobmix.measure import MeasureError


def uneven_time(stop, count, seed=7):
    steps = np.random.default_rng(seed).uniform(0.3, 1.7, count)
    return np.concatenate(([0.0], np.cumsum(steps) / steps.sum() * stop))


# WINDOW MEAN AND SINE FIT

def test_window_mean_of_a_ramp():
    time = uneven_time(10.0, 500)
    assert measure.window_mean(time, 2 * time, 4.0, 6.0) == pytest.approx(10.0, rel=1e-9)


def test_window_outside_run_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        measure.window_mean(time, time, 0.5, 1.5)


def test_sine_fit_amplitude_and_phase():
    time = uneven_time(1e-6, 4000)
    value = 0.3 + 0.02 * np.cos(2 * math.pi * 2e6 * time + 0.7)
    dc, amplitude, phase = measure.sine_fit(time, value, 2e6, 1e-7, 1e-6)
    assert dc == pytest.approx(0.3, abs=1e-6)
    assert amplitude == pytest.approx(0.02, rel=1e-4)
    assert phase == pytest.approx(0.7, abs=1e-3)


def test_sine_fit_rejects_other_frequency_energy():
    time = uneven_time(2e-6, 8000)
    value = 0.01 * np.sin(2 * math.pi * 2e6 * time) + 0.01 * np.sin(2 * math.pi * 4e6 * time)
    _, amplitude, _ = measure.sine_fit(time, value, 2e6, 0, 2e-6)
    assert amplitude == pytest.approx(0.01, rel=1e-3)


def test_rms_amplitude_of_sine():
    time = np.linspace(0, 1e-6, 20001)
    value = 1.0 + 0.5 * np.sin(2 * math.pi * 5e6 * time)
    assert measure.window_rms_amplitude(time, value, 0, 1e-6) == pytest.approx(0.5, rel=1e-4)


# THREE-PHASE MAGNITUDE

@pytest.mark.parametrize("theta", [0.0, 1.0, -2.5])
def test_three_phase_removes_offset_and_delay(theta):
    outputs = [0.7 + 0.25 * math.cos(theta + math.radians(p)) for p in (0, 120, 240)]
    assert measure.three_phase_magnitude(outputs) == pytest.approx(0.25, rel=1e-12)


def test_three_phase_needs_even_phases():
    with pytest.raises(MeasureError):
        measure.three_phase_magnitude([1, 2, 3], (0, 90, 180))
    with pytest.raises(MeasureError):
        measure.three_phase_magnitude([1, 2], (0, 180))


# BANDWIDTH

def test_bandwidth_of_single_pole():
    frequency = np.logspace(3, 9, 601)
    response = 5.6 / (1 + 1j * frequency / 15e6)
    assert measure.bandwidth_3db(frequency, response) == pytest.approx(15e6, rel=0.01)


def test_bandwidth_never_reached_fails():
    frequency = np.logspace(3, 6, 31)
    with pytest.raises(MeasureError):
        measure.bandwidth_3db(frequency, np.ones(31))


# LOOP GAIN AND PHASE MARGIN

def two_pole_loop(frequency, dc_gain=1000.0, pole1=1e4, pole2=1e7):
    s = 1j * frequency
    return dc_gain / ((1 + s / pole1) * (1 + s / pole2))


def test_phase_margin_of_two_pole_loop():
    frequency = np.logspace(2, 10, 2001)
    loop = two_pole_loop(frequency)
    unity = measure.unity_frequency(frequency, loop)
    expected = 180 - math.degrees(math.atan(unity / 1e4) + math.atan(unity / 1e7))
    assert measure.phase_margin(frequency, loop) == pytest.approx(expected, abs=0.2)
    assert 45 < expected < 60


def test_phase_margin_of_leading_loop_is_negative():
    frequency = np.logspace(2, 10, 2001)
    s = 1j * frequency
    # a right-half-plane pole turns the phase up to +90 degrees at crossover
    loop = 1000 * (1 + s / 1e3) / ((1 + s / 1e2) * (1 - s / 1e5))
    margin = measure.phase_margin(frequency, loop)
    assert margin < 0


def test_phase_margin_of_inverted_loop_fails():
    frequency = np.logspace(2, 10, 201)
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, -two_pole_loop(frequency))


def test_middlebrook_recovers_loop_gain():
    loop = two_pole_loop(np.logspace(2, 10, 50))

    # finite impedances on both sides of the break
    zs, zl = 200.0, 5e3
    tv = loop * (1 + zs / zl) + zs / zl
    ti = loop * (1 + zl / zs) + zl / zs
    assert np.allclose(measure.middlebrook_loop_gain(tv, ti), loop, rtol=1e-9)


# COMPRESSION

def test_compression_point_of_tanh_stage():
    amplitudes = np.array([5, 20, 40, 60, 80, 100, 140]) * 1e-3
    limit = 0.1
    gains = [20 * math.log10(limit * math.tanh(a / limit) / a) for a in amplitudes]
    point = measure.compression_point(amplitudes, gains)

    # bisection for the exact 1 dB point of the same stage
    low, high = 0.005, 0.14
    for _ in range(60):
        middle = 0.5 * (low + high)
        drop = gains[0] - 20 * math.log10(limit * math.tanh(middle / limit) / middle)
        low, high = (middle, high) if drop < 1.0 else (low, middle)
    assert point == pytest.approx(low, rel=0.05)


def test_compression_not_reached_fails():
    with pytest.raises(MeasureError):
        measure.compression_point([0.01, 0.02, 0.03], [10.0, 9.9, 9.8])


def test_compression_ladder_must_rise():
    with pytest.raises(MeasureError):
        measure.compression_point([0.03, 0.02, 0.01], [10.0, 9.0, 8.0])


# WORST CASE

@pytest.mark.parametrize("values", [[21.5, 23.0], [23.0, 21.5]])
def test_worst_against_lower_bound(values):
    assert measure.worst(values, "min") == 21.5


@pytest.mark.parametrize("values", [[0.8, 1.3], [1.3, 0.8]])
def test_worst_against_upper_bound(values):
    assert measure.worst(values, "max") == 1.3


def test_worst_of_nothing_or_nan_fails():
    with pytest.raises(MeasureError):
        measure.worst([], "min")
    with pytest.raises(MeasureError):
        measure.worst([1.0, float("nan")], "max")


# SETTLING

def test_settle_time_after_start():
    time = np.linspace(0, 10e-6, 10001)
    value = 1 - np.exp(-time / 1e-6)
    settled = measure.settle_time(time, value, 1.0, 0.02, 1e-6)
    assert settled == pytest.approx(1e-6 * math.log(50) - 1e-6, rel=0.01)


@pytest.mark.parametrize("earlier, passes", [(1.0099, True), (0.9901, True), (1.0101, False), (0.9899, False)])
def test_settle_check_at_its_boundary(earlier, passes):
    if passes:
        assert measure.check_settled(1.0, earlier, 0.01, "gain") == pytest.approx(abs(earlier - 1.0))
    else:
        with pytest.raises(MeasureError, match="not settled"):
            measure.check_settled(1.0, earlier, 0.01, "gain")


def test_settle_error_of_zero_or_nan_fails():
    with pytest.raises(MeasureError):
        measure.settle_error(0.0, 0.1)
    with pytest.raises(MeasureError):
        measure.settle_error(1.0, float("nan"))


def test_settle_time_never_settled_fails():
    time = np.linspace(0, 1, 101)
    with pytest.raises(MeasureError):
        measure.settle_time(time, time, 2.0, 0.02, 0.1)


def stepped_tone(step, amplitude_tau=None, mean_tau=None, stop=4e-6):
    """A 2 MHz tone whose amplitude steps from 100 to 20 mV, or whose mean steps from 0.60 to 0.65 V."""
    time = uneven_time(stop, 40000)
    after = time >= step
    decay = lambda tau: np.exp(-np.clip(time - step, 0, None) / tau)
    amplitude = np.where(after, 0.02 + 0.08 * decay(amplitude_tau), 0.1) if amplitude_tau else 0.02
    mean = np.where(after, 0.65 - 0.05 * decay(mean_tau), 0.60) if mean_tau else 0.60
    return time, mean + amplitude * np.sin(2 * math.pi * 2e6 * time)


def test_tone_settle_time_of_an_amplitude_step():
    # A fit over one period reads about the window's mean envelope, 0.02 + 0.08 exp(-t / tau)
    # times tau / T (1 - exp(-T / tau)) = 0.1 here, so 0.2 mV (1 %) is reached at tau ln 40.
    step = 0.5e-6
    time, value = stepped_tone(step, amplitude_tau=50e-9)
    amplitude, mean = measure.tone_settle_time(time, value, 2e6, step, 3.4e-6, 0.01, 5e-9)
    assert amplitude == pytest.approx(50e-9 * math.log(40), abs=25e-9)
    assert mean == 0.0


def test_tone_settle_time_of_a_mean_step():
    # The window's mean is 0.65 - 0.05 exp(-t / tau) times 0.367 for tau = 200 ns, so 6.5 mV
    # (1 %) is reached at tau ln(1 / 0.354).
    step = 0.5e-6
    time, value = stepped_tone(step, mean_tau=200e-9)
    amplitude, mean = measure.tone_settle_time(time, value, 2e6, step, 3.4e-6, 0.01, 5e-9)
    assert mean == pytest.approx(200e-9 * math.log(1 / 0.354), abs=10e-9)


def test_tone_settle_time_of_a_clean_step_is_zero():
    step = 0.5e-6
    time, value = stepped_tone(step, amplitude_tau=1e-12)
    assert measure.tone_settle_time(time, value, 2e6, step, 3.4e-6, 0.01, 5e-9) == (0.0, 0.0)


def test_tone_settle_time_needs_a_later_final_window():
    time, value = stepped_tone(0.5e-6, amplitude_tau=50e-9)
    with pytest.raises(MeasureError):
        measure.tone_settle_time(time, value, 2e6, 0.5e-6, 0.4e-6, 0.01, 5e-9)
    with pytest.raises(MeasureError):
        measure.tone_settle_time(time, value, 2e6, 0.5e-6, 3.8e-6, 0.01, 5e-9)


def test_level_crossings_with_their_senses():
    time = np.linspace(0, 3, 301)
    value = np.where((time > 1) & (time < 2), 1.0, 0.0)
    times, senses = measure.level_crossings(time, value, 0.5)
    assert list(senses) == [1, -1]
    assert times[0] == pytest.approx(1.005, abs=0.006) and times[1] == pytest.approx(1.995, abs=0.006)
    with pytest.raises(MeasureError):
        measure.level_crossings(time[:1], value[:1], 0.5)


# READING FILES

def test_read_wrdata_and_garbled(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" time v(a)\n 0 1\n 1e-9 2\n")
    columns = measure.read_wrdata(good)
    assert list(columns) == ["time", "v(a)"]
    assert columns["v(a)"][1] == 2
    short = tmp_path / "short.txt"
    short.write_text(" time v(a)\n 0 1\n 1e-9\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(short)
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "missing.txt")
    twice = tmp_path / "twice.txt"
    twice.write_text(" time v(a) time\n 0 1 0\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(twice)
    headless = tmp_path / "headless.txt"
    headless.write_text(" 0 1\n 1 2\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(headless)


def test_read_values_rejects_garbage(tmp_path):
    path = tmp_path / "values.txt"
    path.write_text("a = 1.5\nb = 2e-3\n")
    assert measure.read_values(path) == {"a": 1.5, "b": 2e-3}
    path.write_text("a = 1.5\nb 2e-3\n")
    with pytest.raises(MeasureError):
        measure.read_values(path)
    path.write_text("a = nan\n")
    with pytest.raises(MeasureError):
        measure.read_values(path)


# LO EDGES

def lo_square(time, period, rise, fall, low=0.7, high=1.1, delay=0.0):
    """Trapezoid with linear edges: 0-100 % rise over rise and fall over fall."""
    phase = np.mod(time - delay, period)
    half = period / 2
    value = np.where(phase < rise, phase / rise, 1.0)
    value = np.where(phase >= half, np.maximum(0.0, 1 - (phase - half) / fall), value)
    return low + (high - low) * value


def test_transition_times_of_a_trapezoid():
    time = uneven_time(2e-9, 20000)
    value = lo_square(time, 172e-12, rise=50e-12, fall=25e-12)
    rises, falls = measure.transition_times(time, value, 1e-9, 2e-9)
    assert len(rises) >= 5 and len(falls) >= 5
    assert np.allclose(rises, 40e-12, rtol=2e-2)
    assert np.allclose(falls, 20e-12, rtol=2e-2)


def test_transition_times_keep_rise_and_fall_apart():
    time = uneven_time(2e-9, 20000)
    rises, falls = measure.transition_times(time, lo_square(time, 172e-12, rise=25e-12, fall=50e-12), 1e-9, 2e-9)
    assert max(rises) == pytest.approx(20e-12, rel=2e-2)
    assert max(falls) == pytest.approx(40e-12, rel=2e-2)


def test_transition_times_of_a_flat_line_fail():
    time = np.linspace(0, 2e-9, 2001)
    with pytest.raises(MeasureError):
        measure.transition_times(time, np.full_like(time, 1.1), 1e-9, 2e-9)


def test_transition_times_without_a_whole_edge_fail():
    time = np.linspace(0, 2e-9, 2001)
    with pytest.raises(MeasureError, match="no complete"):
        measure.transition_times(time, 0.7 + 0.4 * time / 2e-9, 1e-9, 2e-9)


def test_crossing_dip_of_slow_rise_and_fast_fall():
    # the rising side starts as the falling one ends, so the common mode drops at the crossing
    time = uneven_time(2e-9, 40000)
    period = 172e-12
    positive = lo_square(time, period, rise=40e-12, fall=10e-12)
    negative = lo_square(time, period, rise=40e-12, fall=10e-12, delay=period / 2)
    dip = measure.crossing_dip(time, positive, negative, 1e-9, 2e-9)
    # lowest where the fall ends, 10 ps after both edges start: 0.8 V and 0.7 V, level between 0.9 V
    assert dip == pytest.approx(0.15, abs=2e-3)
    # at the crossing itself (8 ps) each side is at 0.78 V
    assert measure.crossing_step(time, positive, negative, 1e-9, 2e-9) == pytest.approx(-0.12, abs=2e-3)


def test_a_rise_at_the_crossing_is_no_dip():
    time = uneven_time(2e-9, 40000)
    period = 172e-12
    positive = lo_square(time, period, rise=10e-12, fall=40e-12)
    negative = lo_square(time, period, rise=10e-12, fall=40e-12, delay=period / 2)
    assert measure.crossing_dip(time, positive, negative, 1e-9, 2e-9) == pytest.approx(0.0, abs=2e-3)
    assert measure.crossing_step(time, positive, negative, 1e-9, 2e-9) == pytest.approx(0.12, abs=2e-3)


def test_crossing_dip_without_crossings_fails():
    time = np.linspace(0, 2e-9, 2001)
    with pytest.raises(MeasureError, match="crossings"):
        measure.crossing_dip(time, np.full_like(time, 1.1), np.full_like(time, 0.7), 1e-9, 2e-9)


# DC LOOP GAIN

def test_dc_loop_gain_of_a_two_pole_loop():
    frequency = np.logspace(2, 10, 161)
    assert measure.dc_loop_gain_db(frequency, two_pole_loop(frequency, dc_gain=50.0)) == pytest.approx(20 * math.log10(50.0), abs=0.01)
    assert measure.dc_loop_gain_db(frequency, -two_pole_loop(frequency, dc_gain=20.0)) == pytest.approx(26.02, abs=0.01)


def test_dc_loop_gain_above_the_first_pole_fails():
    frequency = np.logspace(4, 10, 121)
    with pytest.raises(MeasureError, match="misses its DC value"):
        measure.dc_loop_gain_db(frequency, two_pole_loop(frequency, pole1=1e4))


def test_dc_loop_gain_of_a_garbled_sweep_fails():
    frequency = np.logspace(2, 10, 161)
    with pytest.raises(MeasureError):
        measure.dc_loop_gain_db(frequency[::-1], two_pole_loop(frequency))
    with pytest.raises(MeasureError):
        measure.dc_loop_gain_db(frequency[:1], two_pole_loop(frequency[:1]))
    with pytest.raises(MeasureError):
        measure.dc_loop_gain_db(frequency, np.full(len(frequency), np.nan))
