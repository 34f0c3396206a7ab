import math

import numpy as np
import pytest

from lobmix import model, model_bench
from lobmix.measure import MeasureError


def half(a_gain=1e9, c_node=0.0):
    return model.IfHalf(r_load=1e3, c_node=c_node, r_in=1e3, r_f=1e4, opamp=model.Opamp(a_gain, 1e12, 1e13))


# GAIN

def test_eta_is_one_for_stiff_switches():
    assert abs(model.switch_partition(1e9, 1e-3 + 1e-3j)) == pytest.approx(1, abs=1e-6)


def test_eta_halves_when_node_matches_switch():
    assert model.switch_partition(2e-3, 2e-3) == pytest.approx(0.5)
    assert model.switch_partition(2e-3, 6e-3) == pytest.approx(0.25)


def test_transimpedance_ideal_opamp_is_budget():
    assert abs(model.transimpedance(half(), 2e6)) == pytest.approx(5000, rel=1e-6)
    assert model.ideal_transimpedance(half()) == pytest.approx(5000)


def test_transimpedance_finite_gain():
    # hand arithmetic: (1.1/100 + 0.1)/1k + 1.01/10k = 2.12e-4 S
    assert abs(model.transimpedance(half(a_gain=100), 0.0)) == pytest.approx(1 / 2.12e-4, rel=1e-6)


def test_transimpedance_node_pole():
    # 500 Ohm (RL par Rin) with 318.3 pF is a pole at 1 MHz
    response = model.transimpedance(half(c_node=1 / (2 * math.pi * 1e6 * 500)), 1e6)
    assert abs(response) == pytest.approx(5000 / math.sqrt(2), rel=1e-6)


def test_conversion_gain_known_parameters():
    mixer = model.Mixer(gm=8e-3, g_out=0, g_switch=0, c_node=0, g_rest=0, i_switch=0)
    assert model.conversion_gain(mixer, 0.8, half(), 2e6) == pytest.approx(2 / math.pi * 8e-3 * 0.8 * 5000, rel=1e-6)


def square(count=64):
    high = np.arange(count) < count // 2
    return np.where(high, 4e-3, 0.0), np.where(high, 0.0, 4e-3)


def test_commutated_partition_square_wave():
    g_plus, g_minus = square()
    assert abs(model.commutated_partition(g_plus, g_minus, 0.0)) == pytest.approx(1, rel=1e-3)
    assert abs(model.commutated_partition(g_plus, g_minus, 4e-3)) == pytest.approx(0.5, rel=1e-3)


def test_commutated_partition_swapped_switches():
    g_plus, g_minus = square()
    forward = model.commutated_partition(g_plus, g_minus, 1e-3)
    backward = model.commutated_partition(g_minus, g_plus, 1e-3)
    assert backward == pytest.approx(-forward)


def test_commutated_partition_needs_conducting_switches():
    with pytest.raises(MeasureError):
        model.commutated_partition(np.zeros(16), np.zeros(16), 1e-3)


# COMPRESSION

def linear(swing):
    return 10e-3 * np.asarray(swing)


def p1db(i_switch):
    amplitudes = np.geomspace(5e-3, 1.0, 200)
    gains = model.compression_curve(amplitudes, linear, i_switch, 1.0, 1.0)
    from lobmix import measure
    return measure.compression_point(amplitudes, gains)


def test_compression_starts_at_clipping():
    # clipping begins at 2 I_sw / gm = 50 mV, and a half-wave clip costs 1 dB well above that
    point = p1db(0.25e-3)
    assert 60e-3 < point < 200e-3


def test_compression_scales_with_switch_current():
    assert p1db(0.5e-3) / p1db(0.25e-3) == pytest.approx(2, rel=0.02)


def test_small_signal_gain_of_commutation():
    gains = model.compression_curve([1e-3], linear, 1.0, 1.0, 1.0)
    # (2/pi) gm with gm = 10 mS, in a 1 Ohm load
    assert gains[0] == pytest.approx(20 * math.log10(2 / math.pi * 10e-3), abs=0.01)


# OFFSET

def test_mos_vth_sigma():
    assert model.mos_vth_sigma(3.9e-3, 24e-6, 0.13e-6) == pytest.approx(3.9e-3 / math.sqrt(3.12))


def test_rppd_sigma_area_term_dominates_large_resistor():
    sheet_only = model.rppd_sigma(1.5, 0, 0, 2e-6, 18.2e-6)
    assert sheet_only == pytest.approx(0.015 / math.sqrt(36.4))
    assert model.rppd_sigma(1.5, 0.01, 0.01, 2e-6, 18.2e-6) > sheet_only


def test_quad_offset_four_switches():
    assert model.quad_offset_sigma(1e-3, 2e-3, 5000) == pytest.approx(2 * 1e-3 * 2e-3 * 5000)


def test_crossing_sensitivity():
    # 0.25 mA, 25 mV/ps, 172 ps: 4 I / (S T)
    assert model.crossing_sensitivity(0.25e-3, 25e9, 172e-12) == pytest.approx(1e-3 / (25e9 * 172e-12))


def test_following_sensitivity_square_limit():
    # with X not following at all, the switch loses g_sw dVth for half the period
    etas = {k: 0.0 for k in range(1, 2001, 2)}
    assert model.following_sensitivity(2e-3, etas) == pytest.approx(1e-3, rel=1e-3)


def quad_run(offset, stop=model_bench.QUAD_STOP_S):
    time = np.linspace(0, stop, 20001)
    lo = 40e-6 * np.sin(2 * math.pi * model_bench.LO_HZ * time)
    return {"time": time, "i(vmp)": 0.5e-3 + lo - offset / 2, "i(vmn)": 0.5e-3 - lo + offset / 2}


def test_step_sensitivity_known():
    # 2.4 uA either way for 5 mV: 0.48 mS, whatever the LO ripple
    sensitivity = model_bench.step_sensitivity(quad_run(2.4e-6), quad_run(-2.4e-6), 5e-3)
    assert sensitivity == pytest.approx(0.48e-3, rel=1e-3)
    assert model_bench.step_sensitivity(quad_run(-2.4e-6), quad_run(2.4e-6), 5e-3) == pytest.approx(sensitivity)


def test_step_sensitivity_short_or_missing_run():
    with pytest.raises(MeasureError):
        model_bench.step_sensitivity(quad_run(1e-6, stop=4e-9), quad_run(-1e-6), 5e-3)
    broken = quad_run(1e-6)
    del broken["i(vmn)"]
    with pytest.raises(MeasureError):
        model_bench.step_sensitivity(quad_run(-1e-6), broken, 5e-3)


# NOISE

def test_noise_figure_source_only():
    assert model.noise_figure(1.0, 0.0, 1.0) == pytest.approx(10 * math.log10(2))


def test_flicker_corner_known():
    frequency = np.geomspace(100, 1e7, 51)
    density = 1e-15 * (1 + 150e3 / frequency)
    assert model.flicker_corner(frequency, density, 1e-15) == pytest.approx(150e3, rel=0.03)


def test_flicker_corner_never_reached():
    frequency = np.geomspace(100, 1e7, 51)
    with pytest.raises(MeasureError):
        model.flicker_corner(frequency, np.full(51, 1e-15), 1e-15)


def test_flicker_corner_garbled_frequency():
    with pytest.raises(MeasureError):
        model.flicker_corner([1e3, 1e2, 1e4], [3e-15, 2e-15, 1e-15], 1e-15)


def test_fit_opamp_two_poles():
    frequency = np.geomspace(1e3, 1e9, 61)
    truth = model.Opamp(200, 400e3, 200e6)
    fitted = model.fit_opamp(frequency, truth.open_loop(frequency))
    assert fitted.gain == pytest.approx(200, rel=0.01)
    assert fitted.pole_hz == pytest.approx(400e3, rel=0.03)
    assert fitted.second_pole_hz == pytest.approx(200e6, rel=0.1)


# PARSERS AND BLOCK RESULTS

NETLIST = """* test
.subckt lobmix_mixer VDD VSS rfp xp
X2 VSS rfp xp VSS sg13_lv_nmos w=3.2e-05 l=0.13u
+ ng=8
XR1 VDD xp VSS rppd w=4e-6 l=18.2e-6 m=1 b=0
.ends
"""


def test_cell_devices_reads_continuations():
    devices = model_bench.cell_devices(NETLIST, "lobmix_mixer")
    assert devices[0] == ("x2", ["vss", "rfp", "xp", "vss"], "sg13_lv_nmos", {"w": "3.2e-05", "l": "0.13u", "ng": "8"})
    assert model_bench.size(devices[1]) == pytest.approx((4e-6, 18.2e-6))


def test_cell_devices_missing_cell():
    with pytest.raises(MeasureError):
        model_bench.cell_devices(NETLIST, "lobmix_ifhalf")


HALF = """* test
.subckt lobmix_ifhalf VDD VSS m vr o fb rng_b vbn
XMR net2 rng_b m m sg13_lv_pmos w=30u l=0.13u ng=6 m=1
XRB net2 net1 VSS rppd w=1u l=21u m=1 b=0
XRA m net1 VSS rppd w=1u l=194.4u m=1 b=0
XRF fb net1 VSS rppd w=1u l=108.7u m=1 b=0
XM1 net3 net1 net5 VSS sg13_lv_nmos w=40u l=1u ng=8 m=1
XM2 net4 vr net5 VSS sg13_lv_nmos w=40u l=1u ng=8 m=1
XM3 net3 net3 VDD VDD sg13_lv_pmos w=48u l=0.5u ng=8 m=1
XM4 net4 net3 VDD VDD sg13_lv_pmos w=48u l=0.5u ng=8 m=1
XM5 net5 vbn VSS VSS sg13_lv_nmos w=16u l=1u ng=8 m=1
XMS net7 rng_b net8 VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
.ends
.subckt lobmix_mixer VDD VSS rfp rfn vgrf logp logn xp xn ctp ctn mp mn bleed_gate
XM1 xp rfp VSS VSS sg13_lv_nmos w=32u l=0.13u ng=8 m=1
XM3 mp logp xp VSS sg13_lv_nmos w=24u l=0.13u ng=6 m=1
XM4 mn logn xp VSS sg13_lv_nmos w=24u l=0.13u ng=6 m=1
XM5 mn logp xn VSS sg13_lv_nmos w=24u l=0.13u ng=6 m=1
XM6 mp logn xn VSS sg13_lv_nmos w=24u l=0.13u ng=6 m=1
XRL1 VDD mp VSS rppd w=4u l=18.2u m=1 b=0
XRL2 VDD mn VSS rppd w=4u l=18.2u m=1 b=0
XCP mp mn cap_cmim w=20u l=20u m=1
.ends
"""


def test_inverting_input_found_by_connections():
    half = model_bench.cell_devices(HALF, "lobmix_ifhalf")
    assert model_bench.inverting_input(half) == "net1"
    renamed = HALF.replace("net1", "net9").replace("XM1 ", "XM0 ")
    assert model_bench.inverting_input(model_bench.cell_devices(renamed, "lobmix_ifhalf")) == "net9"


def test_inverting_input_with_channel_ends_swapped():
    swapped = HALF.replace("XM5 net5 vbn VSS VSS", "XM5 VSS vbn net5 VSS").replace("XM1 net3 net1 net5", "XM1 net5 net1 net3")
    swapped = swapped.replace("XM4 net4 net3 VDD VDD", "XM4 VDD net3 net4 VDD")
    assert model_bench.inverting_input(model_bench.cell_devices(swapped, "lobmix_ifhalf")) == "net1"
    devices, inner = model_bench.channel_devices(swapped)
    assert [device[0] for device in devices["input_pair"]] == ["xm1", "xm2"]
    assert [device[0] for device in devices["mirror"]] == ["xm4"]


def test_inverting_input_needs_a_matched_partner():
    half = model_bench.cell_devices(HALF.replace("XM1 net3 net1 net5 VSS sg13_lv_nmos w=40u", "XM1 net3 net1 net5 VSS sg13_lv_nmos w=20u"), "lobmix_ifhalf")
    with pytest.raises(MeasureError):
        model_bench.inverting_input(half)


def test_series_units_found_as_one_resistor():
    units = HALF.replace("XRF fb net1 VSS rppd w=1u l=108.7u m=1 b=0",
                         "XRF1 fb net20 VSS rppd w=1u l=21.74u m=1 b=0\nXRF2 net21 net20 VSS rppd w=1u l=43.48u m=1 b=0\nXRF3 net21 net1 VSS rppd w=1u l=43.48u m=1 b=0")
    devices, inner = model_bench.channel_devices(units)
    assert len(devices["r_f"]) == 1
    assert model_bench.number(devices["r_f"][0][3]["l"]) == pytest.approx(108.7e-6)
    assert set(devices["r_f"][0][1][:2]) == {"fb", "net1"}
    assert [device[0] for device in devices["r_in_a"]] == ["xra"]


def test_series_merge_keeps_a_net_with_a_third_device():
    devices = model_bench.merge_series_resistors(model_bench.cell_devices(HALF, "lobmix_ifhalf"))
    assert sorted(device[0] for device in devices if device[2] == "rppd") == ["xra", "xrb", "xrf"]


def test_inverting_input_needs_the_pair():
    half = model_bench.cell_devices(HALF.replace("XM2 net4 vr net5", "XM2 net4 vr net6"), "lobmix_ifhalf")
    with pytest.raises(MeasureError):
        model_bench.inverting_input(half)


def test_channel_devices_on_the_found_input():
    devices, inner = model_bench.channel_devices(HALF)
    assert inner == {"inn": "net1"}
    names = {group: [device[0] for device in found] for group, found in devices.items()}
    assert names["r_f"] == ["xrf"] and names["r_in_a"] == ["xra"] and names["r_in_b"] == ["xrb"]
    assert names["input_pair"] == ["xm1", "xm2"] and names["mirror"] == ["xm4"]
    assert names["switch_xp"] == ["xm3", "xm4"] and names["gm_p"] == ["xm1"]


def test_number_units():
    assert model_bench.number("17.2u") == pytest.approx(17.2e-6)
    assert model_bench.number("2meg") == pytest.approx(2e6)
    with pytest.raises(MeasureError):
        model_bench.number("w=1")


def test_printed_needs_every_value():
    output = "@n.x[gm] = 1.5e-03\nv(a) = nan\n"
    assert model_bench.printed(output, ["@n.x[gm]"], "deck") == {"@n.x[gm]": 1.5e-3}
    with pytest.raises(MeasureError):
        model_bench.printed(output, ["v(a)"], "deck")
    with pytest.raises(MeasureError):
        model_bench.printed(output, ["v(b)"], "deck")


def test_missing_block_result(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        model_bench.read_complex("mixer_zx_1.txt")


def test_garbled_block_result(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "mixer_zx_1.txt").write_text("frequency z_re z_im\n5.8e9 213.0 x\n")
    with pytest.raises(MeasureError):
        model_bench.read_complex("mixer_zx_1.txt")


RAW = """Title: t
No. Variables: 3
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise_spectrum\tvoltage^2-density
\t2\tonoise_r1\tvoltage^2-density
Values:
 0\t1.0e+02
\t4.0e-15
\t4.0e-15
 1\t1.0e+03
\t2.0e-15
\t2.0e-15
"""


def test_noise_sweep_reader(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "sweep.raw").write_text(RAW)
    vectors = model_bench.read_noise_sweep("sweep.raw")
    assert list(vectors["frequency"]) == [100.0, 1000.0]
    assert model_bench.noise_shares(vectors)["r1"] == pytest.approx([4e-15, 2e-15])


def test_noise_sweep_reader_truncated(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "sweep.raw").write_text(RAW.rsplit("\n", 3)[0])
    with pytest.raises(MeasureError):
        model_bench.read_noise_sweep("sweep.raw")


def test_unfilled_deck_field(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "c.spice")
    with pytest.raises(MeasureError):
        model_bench.fill(".include @HEADER@\n@PARAMS@\n")
