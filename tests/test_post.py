import math
import re
from pathlib import Path

import numpy as np
import pytest

from lobmix import post
from lobmix.measure import MeasureError

TRAN_COLUMNS = ("time", "v(rfp)", "v(rfn)", "v(ifp)", "v(ifn)", "i(vdd)", "v(xdut.xcore.vgrf)")


def write_columns(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text("No. of Data Rows : 1\n")
    return tmp_path


def zero_if_run(folder, prefix, gain, pin_amplitude, theta=0.4, offset=0.03, gate_error=0.0, drift=0.0):
    """drift is the gain's relative change from one averaging window to the next."""
    time = np.linspace(0, post.TRAN_S, 30001)
    omega = 2 * math.pi * post.LO_HZ
    window = post.AVERAGE_PERIODS / post.LO_HZ
    growth = 1 + drift * (time - post.TRAN_S + window / 2) / window
    for phase in post.PHASES:
        delay = (1 - phase / 360) / post.LO_HZ if phase else 0.0
        rf = np.where(time >= delay, pin_amplitude * np.sin(omega * (time - delay)), 0.0)
        output = offset + gain * growth * pin_amplitude * math.cos(theta + math.radians(phase)) + 0.01 * np.cos(2 * omega * time)
        columns = {
            "time": time,
            "v(rfp)": 0.6 + gate_error + rf / 2,
            "v(rfn)": 0.6 - rf / 2,
            "v(ifp)": 0.65 + output / 2,
            "v(ifn)": 0.65 - output / 2,
            "i(vdd)": np.full_like(time, -6e-3),
            "v(xdut.xcore.vgrf)": np.full_like(time, 0.6),
        }
        write_columns(folder / f"{prefix}_{phase}.txt", columns)


def test_zero_if_gain_recovers_gain_and_current(run_folder):
    zero_if_run(run_folder, "cg_tran", gain=20.0, pin_amplitude=5e-3)
    gain, pin, supply, settle = post.zero_if_gain("cg_tran", post.LO_HZ)
    assert gain == pytest.approx(20.0, rel=1e-3)
    assert pin == pytest.approx(5e-3, rel=1e-3)
    assert supply == pytest.approx(6e-3, rel=1e-9)
    assert settle < 1e-4


# SETTLING OF THE ZERO-IF WINDOW
# The gain of the last window is compared with that of the window before it.

@pytest.mark.parametrize("drift", [0.004, -0.004, 0.0099, -0.0099])
def test_settled_gain_passes_and_reports_its_change(run_folder, drift):
    zero_if_run(run_folder, "cg_tran", gain=20.0, pin_amplitude=5e-3, drift=drift)
    gain, _, _, settle = post.zero_if_gain("cg_tran", post.LO_HZ)
    assert gain == pytest.approx(20.0, rel=1e-3)
    assert settle == pytest.approx(abs(drift), rel=0.002)


@pytest.mark.parametrize("drift", [0.0101, -0.0101, 0.05])
def test_unsettled_gain_fails(run_folder, drift):
    zero_if_run(run_folder, "cg_tran", gain=20.0, pin_amplitude=5e-3, drift=drift)
    with pytest.raises(MeasureError, match="not settled"):
        post.zero_if_gain("cg_tran", post.LO_HZ)


def test_unsettled_gain_fails_the_cg_bench(run_folder, capsys):
    zero_if_run(run_folder, "cg_tran", gain=20.0, pin_amplitude=5e-3, drift=0.02)
    write_columns(run_folder / "cg_ac_ref.txt", {"frequency": np.array([1e4]), "gain_re": np.array([12.0]), "gain_im": np.array([0.0])})
    write_columns(run_folder / "cg_ac_if.txt", {"frequency": np.array([2e6]), "gain_re": np.array([12.0]), "gain_im": np.array([0.0])})
    assert post.main(["cg"]) == 1
    assert "not settled" in capsys.readouterr().err


def test_gate_off_bias_fails(run_folder):
    zero_if_run(run_folder, "cg_tran", gain=20.0, pin_amplitude=5e-3, gate_error=2e-3)
    with pytest.raises(MeasureError, match="off V_GRF"):
        post.zero_if_gain("cg_tran", post.LO_HZ)


def test_operating_point_fallback_fails(run_folder):
    (run_folder / "run.log").write_text("Note: Starting source stepping\nNote: Transient op started\n")
    with pytest.raises(MeasureError, match="operating point"):
        post.check_operating_point()


def test_missing_file_fails_the_bench(run_folder, capsys):
    assert post.main(["cg"]) == 1
    assert "cg:" in capsys.readouterr().err


def test_cg_carries_gain_to_two_megahertz(run_folder):
    zero_if_run(run_folder, "cg_tran", gain=20.0, pin_amplitude=5e-3)
    write_columns(run_folder / "cg_ac_ref.txt", {"frequency": np.array([1e4]), "gain_re": np.array([12.0]), "gain_im": np.array([0.0])})
    write_columns(run_folder / "cg_ac_if.txt", {"frequency": np.array([2e6]), "gain_re": np.array([6.0]), "gain_im": np.array([-6.0])})
    figures = post.cg()
    assert figures["cg_db"] == pytest.approx(20 * math.log10(20.0 * math.sqrt(72) / 12), abs=0.01)


def stab_files(folder, loop, load, zs, zl, loop_gain_function):
    frequency = np.logspace(0, 10, 401)
    # driver: Thevenin source -A v(load side) behind zs, into zl
    amplifier = loop_gain_function(frequency) * (zs + zl) / zl

    # voltage injection: v(load side) - v(driver side) = 1
    load_side = 1 / (1 + amplifier + zs / zl)
    write_stab(folder / f"stab_{loop}_{load}_v.txt", frequency, load_side - 1, load_side, -load_side / zl)

    # current injection of 1 A into the driver side
    node = 1 / (1 / zl + (amplifier + 1) / zs)
    write_stab(folder / f"stab_{loop}_{load}_i.txt", frequency, node, node, -node / zl)


def write_stab(path, frequency, driver, load_side, current):
    columns = {"frequency": frequency}
    for name, vector in (("a", driver), ("b", load_side), ("i", current)):
        columns[f"re_{name}"] = np.real(vector) * np.ones_like(frequency)
        columns[f"im_{name}"] = np.imag(vector) * np.ones_like(frequency)
    write_columns(path, columns)


def test_stab_loop_gain_from_double_injection(run_folder):
    def two_pole(frequency):
        s = 1j * frequency
        return 1000 / ((1 + s / 1e4) * (1 + s / 1e7))

    stab_files(run_folder, "cm", "1f", zs=300.0, zl=20e3, loop_gain_function=two_pole)
    frequency, gain = post.loop_gain("cm", "1f")
    assert np.allclose(gain, two_pole(frequency), rtol=1e-6)


def test_startup_dead_reference_fails(run_folder):
    names = ("v(vdd)", "i(vdd)") + post.STARTUP_NODES + ("v(xdut.xcore.mp)", "v(xdut.xcore.mn)", "v(ifp)", "v(ifn)")
    columns = {name: np.array([0.5]) for name in names}
    columns["i(vdd)"] = np.array([-1e-6])
    write_columns(run_folder / "startup_op.txt", {"index": np.array([0.0]), **columns})
    with pytest.raises(MeasureError, match="channel is off"):
        post.startup()


def probe_columns(time, shift=None):
    """Channel nets over one LO period and probe vectors that copy them."""
    wave = np.sin(2 * math.pi * post.LO_HZ * time)
    nets = {
        "time": time,
        "v(rfp)": 0.62 + 0.01 * wave, "v(rfn)": 0.62 - 0.01 * wave, "v(vdd)": 1.2 + 0 * time,
        "v(xdut.xcore.xp)": 0.45 + 0.02 * wave**2, "v(xdut.xcore.xn)": 0.46 + 0.02 * wave**2,
        "v(xdut.xcore.mp)": 0.90 + 0.03 * wave, "v(xdut.xcore.mn)": 0.91 - 0.03 * wave,
        "v(xdut.xcore.logp)": 1.0 + 0.2 * wave, "v(xdut.xcore.logn)": 1.0 - 0.2 * wave,
        "v(xdut.xcore.ctp)": 0.47 + 0 * time, "v(xdut.xcore.ctn)": 0.48 + 0 * time,
        "v(xdut.xcore.bleed_gate)": 0.5 + 0 * time,
    }
    probes = {}
    for probe, (kind, drain, gate, source) in post.PROBES.items():
        sign = -1 if kind == "pmos" else 1
        for quantity, net in (("vds", drain), ("vgs", gate)):
            value = sign * (post.net_vector(nets, net) - post.net_vector(nets, source))
            probes[f"@n.xp{probe}.xm.nsg13_lv_{kind}[{quantity}]"] = value
    if shift:
        probes[shift] = probes[shift] + 2e-3
    return nets, probes


def test_probe_bias_matches_the_channel_nets():
    time = np.linspace(0, post.TRAN_S, 6001)
    nets, probes = probe_columns(time)
    post.check_probe_bias(nets, probes, "good")


@pytest.mark.parametrize("vector", ["@n.xpsw4.xm.nsg13_lv_nmos[vds]", "@n.xpgm2.xm.nsg13_lv_nmos[vgs]", "@n.xpbl7.xm.nsg13_lv_pmos[vds]"])
def test_probe_off_the_channel_bias_fails(vector):
    time = np.linspace(0, post.TRAN_S, 6001)
    nets, probes = probe_columns(time, shift=vector)
    with pytest.raises(MeasureError, match="off the channel"):
        post.check_probe_bias(nets, probes, "shifted")


def test_probe_on_swapped_nets_fails():
    time = np.linspace(0, post.TRAN_S, 6001)
    nets, probes = probe_columns(time)
    probes["@n.xpsw3.xm.nsg13_lv_nmos[vds]"], probes["@n.xpsw5.xm.nsg13_lv_nmos[vds]"] = (
        probes["@n.xpsw5.xm.nsg13_lv_nmos[vds]"], probes["@n.xpsw3.xm.nsg13_lv_nmos[vds]"])
    with pytest.raises(MeasureError, match="off the channel"):
        post.check_probe_bias(nets, probes, "swapped")


SERVO_NETS = {
    "v(vdd)": 1.2, "v(xdut.xcore.vref_m)": 0.9, "v(xdut.xcore.vbn)": 0.42, "v(xdut.xcore.vbp)": 0.61,
    "v(xdut.xcore.xservo.sense)": 0.901, "v(xdut.xcore.xservo.sense_shift)": 0.381,
    "v(xdut.xcore.xservo.reference_shift)": 0.38, "v(xdut.xcore.xservo.servo_tail)": 0.82,
    "v(xdut.xcore.xservo.servo_mirror)": 0.40, "v(xdut.bi)": 0.47, "v(xdut.xcore.xservo.driver_source)": 0.06,
    "v(xdut.xcore.bleed_gate)": 0.50, "v(xdut.xcore.mp)": 0.903, "v(xdut.xcore.mn)": 0.899,
}


def servo_columns(margins=None, time=None):
    """Servo nets and probe vectors that copy them; margins sets |Vds| - |Vdsat| of chosen probes (0.2 V otherwise)."""
    margins = margins or {}
    shape = np.ones(1) if time is None else np.ones_like(time)
    columns = {name: value * shape for name, value in SERVO_NETS.items()}
    if time is not None:
        columns["time"] = time
    for probe, (kind, drain, gate, source) in post.SERVO_PROBES.items():
        sign = -1 if kind == "pmos" else 1
        prefix = f"@n.xp{probe}.xm.nsg13_lv_{kind}"
        for quantity, net in (("vds", drain), ("vgs", gate)):
            columns[f"{prefix}[{quantity}]"] = sign * (post.net_vector(columns, net) - post.net_vector(columns, source))
        columns[f"{prefix}[vdss]"] = sign * (np.abs(columns[f"{prefix}[vds]"]) - margins.get(probe, 0.2))
        columns[f"{prefix}[ids]"] = sign * 5e-6 * shape
    return columns


def test_servo_probes_match_the_servo_nets():
    time = np.linspace(0, post.TRAN_S, 601)
    columns = servo_columns(time=time)
    post.check_probe_bias(columns, columns, "good", post.SERVO_PROBES)


@pytest.mark.parametrize("vector", ["@n.xpsv17.xm.nsg13_lv_pmos[vds]", "@n.xpsv10.xm.nsg13_lv_nmos[vgs]", "@n.xpsv13.xm.nsg13_lv_nmos[vds]"])
def test_servo_probe_off_the_servo_bias_fails(vector):
    columns = servo_columns()
    columns[vector] = columns[vector] + 2e-3
    with pytest.raises(MeasureError, match="off the channel"):
        post.check_probe_bias(columns, columns, "shifted", post.SERVO_PROBES)


def test_servo_probe_on_the_wrong_output_net_fails():
    columns = servo_columns()
    columns["@n.xpsv17.xm.nsg13_lv_pmos[vds]"] = columns["@n.xpsv16.xm.nsg13_lv_pmos[vds]"]
    with pytest.raises(MeasureError, match="probe sv17 vds"):
        post.check_probe_bias(columns, columns, "swapped", post.SERVO_PROBES)


@pytest.mark.parametrize("margins, least", [
    ({"sv17": 0.08, "sv13": 0.12}, 0.08),
    ({"sv17": 0.12, "sv13": 0.08}, 0.08),
    ({"sv15": -0.03, "sv9": 0.04}, -0.03),
])
def test_servo_margin_is_the_least_over_its_devices(margins, least):
    margin, error = post.servo_operating_point(servo_columns(margins), "op")
    assert margin == pytest.approx(least, abs=1e-9)
    assert error == pytest.approx(1e-3, abs=1e-9)


def test_servo_margin_over_a_window_takes_its_lowest_point():
    """A dip inside the averaging window counts; a deeper one before it does not."""
    time = np.linspace(0, post.TRAN_S, 6001)
    columns = servo_columns(time=time)
    dip = np.where(np.abs(time - 58e-9) < 0.5e-9, 0.03, 0.0) + np.where(np.abs(time - 30e-9) < 0.5e-9, 0.1, 0.0)
    columns["@n.xpsv19.xm.nsg13_lv_nmos[vdss]"] = columns["@n.xpsv19.xm.nsg13_lv_nmos[vdss]"] + 0.15 + dip
    start, stop = post.average_window()
    assert post.least_probe_margin(time, columns, post.SERVO_PROBES, start, stop) == pytest.approx(0.02, abs=1e-9)


def test_servo_supply_counts_only_the_devices_on_vdd():
    time = np.linspace(0, post.TRAN_S, 601)
    columns = servo_columns(time=time)
    columns["@n.xpsv9.xm.nsg13_lv_pmos[ids]"] = -45e-6 * np.ones_like(time)
    start, stop = post.average_window()
    assert post.servo_supply(time, columns, start, stop) == pytest.approx(60e-6, rel=1e-9)


def test_servo_without_a_probe_fails():
    columns = servo_columns()
    del columns["@n.xpsv12.xm.nsg13_lv_nmos[vdss]"]
    with pytest.raises(KeyError):
        post.servo_operating_point(columns, "op")


def test_headroom_without_the_servo_file_fails(run_folder, capsys):
    time = np.linspace(0, post.TRAN_S, 61)
    for phase in post.PHASES:
        for name in ("nets", "probes", "ifamp"):
            write_columns(run_folder / f"headroom_{name}_{phase}.txt", {"time": time, "v(rfp)": 0.6 + 0 * time})
    assert post.main(["headroom"]) == 1
    assert "headroom_servo_0.txt" in capsys.readouterr().err


# NOISE FIGURE

def write_noise_raw(path, shares, extra_total=0.0, frequency=2e6):
    """An ASCII raw file of a one-point noise run with a summary, as ngspice writes it."""
    names = ["frequency", "inoise_spectrum"]
    values = [frequency, 1e-20]
    for device, share in shares.items():
        names += [f"onoise_{device}", f"onoise_{device}_thermal", f"onoise_{device}_thermal"]
        values += [share, share, share]
    names.append("onoise_spectrum")
    values.append(sum(shares.values()) + extra_total)
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real", f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage^2-density" for index, name in enumerate(names)]
    lines.append("Values:")
    lines.append(f" 0\t{values[0]:.15e}")
    lines += [f"\t{value:.15e}" for value in values[1:]]
    path.write_text("\n".join(lines) + "\n")


RF_SHARES = {
    "rrfp": 1e-18,
    "rrfn": 1e-18,
    "n.xdut.xcore.xmix.xm1.nsg13_lv_nmos": 2e-18,
    "n.xdut.xcore.xmix.xm2.nsg13_lv_nmos": 2e-18,
    "n.xdut.xcore.xmix.xr1.nr1": 0.5e-18,
    "n.xdut.xcore.xmix.xr2.nr1": 0.5e-18,
    "n.xdut.xcore.xmix.xm7.nsg13_lv_pmos": 0.5e-18,
    "n.xdut.xcore.xmix.xm8.nsg13_lv_pmos": 0.5e-18,
    "r.xdut.xcore.xind.r1": 1e-18,
}


MIXER_SCHEMATIC = """* lobmix_mixer
.subckt lobmix_mixer VDD VSS rfp rfn vgrf logp logn xp xn ctp ctn mp mn bleed_gate
XM7 ctp bleed_gate VDD VDD sg13_lv_pmos w=80u l=0.5u ng=16 m=1
XM8 ctn bleed_gate VDD VDD sg13_lv_pmos w=80u l=0.5u ng=16 m=1
XR3 VDD mp VSS rppd w=4e-6 l=18.2e-6 m=1 b=0
XR4 VDD mn VSS rppd w=4e-6 l=18.2e-6 m=1 b=0
XC1 mp mn cap_cmim w=17.2e-6 l=17.2e-6 m=1
XM3 mp logp xp VSS sg13_lv_nmos w=24u l=0.13u ng=6 m=1
XM4 mn logn xp VSS sg13_lv_nmos w=24u l=0.13u ng=6 m=1
XM5 mp logn xn VSS sg13_lv_nmos w=24u l=0.13u ng=6 m=1
XM6 mn logp xn VSS sg13_lv_nmos w=24u l=0.13u ng=6 m=1
XR1 rfp vgrf VSS rppd w=0.5e-6 l=19.2e-6 m=1 b=0
XR2 rfn vgrf VSS rppd w=0.5e-6 l=19.2e-6 m=1 b=0
XM1 xp rfp VSS VSS sg13_lv_nmos w=32u l=0.13u ng=8 m=1
XM2 xn rfn VSS VSS sg13_lv_nmos w=32u l=0.13u ng=8 m=1
.ends lobmix_mixer
"""

# the same cell as an extraction might write it: renumbered, split fingers, continuation lines
MIXER_RENUMBERED = """.subckt lobmix_mixer VDD VSS RFP RFN VGRF LOGP LOGN XP XN CTP CTN MP MN BLEED_GATE
X0 XP RFP VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
X1 XP RFP VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
X2 XN RFN VSS VSS
+ sg13_lv_nmos w=32u l=0.13u ng=8
X3 VDD BLEED_GATE CTP VDD sg13_lv_pmos w=80u l=0.5u ng=16
X4 CTN BLEED_GATE VDD VDD sg13_lv_pmos w=80u l=0.5u ng=16
X5 VGRF RFP VSS rppd w=0.5e-6 l=19.2e-6 b=0
X6 RFN VGRF VSS rppd w=0.5e-6 l=19.2e-6 b=0
X7 MP LOGP XP VSS sg13_lv_nmos w=24u l=0.13u ng=6
C0 XP VSS 3.1f
.ends
"""


def test_mixer_rf_devices_from_connections():
    assert post.mixer_rf_devices(MIXER_SCHEMATIC) == {"gm pair": ["xm1", "xm2"], "gate bias": ["xr1", "xr2"], "bleed": ["xm7", "xm8"]}
    assert post.mixer_rf_devices(MIXER_RENUMBERED) == {"gm pair": ["x0", "x1", "x2"], "gate bias": ["x5", "x6"], "bleed": ["x3", "x4"]}


def test_mixer_without_bleed_or_cell_fails():
    without_bleed = "\n".join(line for line in MIXER_SCHEMATIC.splitlines() if "pmos" not in line)
    with pytest.raises(MeasureError, match="bleed"):
        post.mixer_rf_devices(without_bleed)
    with pytest.raises(MeasureError, match="no complete subcircuit"):
        post.mixer_rf_devices(MIXER_SCHEMATIC.replace(".ends lobmix_mixer", ""))


def nf_run(folder, if_side=2e-15):
    (folder / "cells.spice").write_text(MIXER_SCHEMATIC)
    zero_if_run(folder, "nf_tran", gain=20.0, pin_amplitude=5e-3)
    for name, frequency in (("nf_ac_ref.txt", 1e4), ("nf_ac_if.txt", 2e6)):
        write_columns(folder / name, {"frequency": np.array([frequency]), "gain_re": np.array([3.0]), "gain_im": np.array([0.0])})
    write_columns(folder / "nf_rf_gain.txt", {"frequency": np.array([5.8e9]), "gain_re": np.array([0.0]), "gain_im": np.array([2.0])})
    switch = {"n.xdut.xcore.xmix.xm3.nsg13_lv_nmos": 5e-18}
    write_noise_raw(folder / "nf_rf_noise.raw", {**RF_SHARES, **switch}, frequency=5.8e9)
    for level in set(post.frozen_lo_levels()):
        shares = {**RF_SHARES, "n.xdut.xcore.xif.xhalfp.xm1.nsg13_lv_nmos": if_side}
        write_noise_raw(folder / f"nf_if_noise_{post.level_label(level)}.raw", shares)


def test_frozen_levels_cover_one_lo_period():
    levels = post.frozen_lo_levels()
    assert len(levels) == 16
    assert levels.count(0.6) == 6 and levels.count(1.2) == 6
    assert sorted(set(levels)) == [0.6, 0.6828, 0.8586, 0.9414, 1.1172, 1.2]


def test_noise_figure_of_known_shares(run_folder):
    nf_run(run_folder)
    figures = post.nf()

    # (20 / 2)^2 refers X to the output; the source gives 2e-16 in one sideband,
    # the RF side 2 x 9e-18 x 100 = 9 units and the IF side 2e-15 = 10 units
    assert figures["rf_side_units"] == pytest.approx(9.0, rel=1e-3)
    assert figures["if_side_units"] == pytest.approx(10.0, rel=1e-3)
    assert figures["nf_ssb_db"] == pytest.approx(10 * math.log10(19.0), abs=0.01)


def test_noiseless_channel_reads_three_db(run_folder):
    nf_run(run_folder)
    quiet = {"rrfp": 1e-18, "rrfn": 1e-18, **{device: 1e-40 for device in list(RF_SHARES)[2:]}}
    for path in run_folder.glob("nf_*noise*.raw"):
        frequency = 5.8e9 if path.name == "nf_rf_noise.raw" else 2e6
        write_noise_raw(path, {**quiet, "n.xdut.xcore.xif.xhalfp.xm1.nsg13_lv_nmos": 1e-30}, frequency=frequency)
    assert post.nf()["nf_ssb_db"] == pytest.approx(10 * math.log10(2.0), abs=0.01)


def test_renamed_rf_devices_fail(run_folder):
    nf_run(run_folder)
    shares = {device.replace("xm1", "m17").replace("xm2", "m18"): share for device, share in RF_SHARES.items()}
    write_noise_raw(run_folder / "nf_rf_noise.raw", shares, frequency=5.8e9)
    with pytest.raises(MeasureError, match="gm pair"):
        post.nf()


def test_missing_cell_netlist_fails(run_folder):
    nf_run(run_folder)
    (run_folder / "cells.spice").unlink()
    with pytest.raises(MeasureError, match="cell netlist"):
        post.nf()


def test_noise_shares_must_add_up(run_folder):
    nf_run(run_folder)
    write_noise_raw(run_folder / "nf_rf_noise.raw", RF_SHARES, extra_total=1e-17, frequency=5.8e9)
    with pytest.raises(MeasureError, match="add up"):
        post.nf()


def test_noise_at_the_wrong_frequency_fails(run_folder):
    nf_run(run_folder)
    write_noise_raw(run_folder / "nf_if_noise_1.2.raw", RF_SHARES, frequency=1e6)
    with pytest.raises(MeasureError, match="one point at 2e"):
        post.nf()


def test_missing_frozen_phase_fails(run_folder):
    nf_run(run_folder)
    (run_folder / "nf_if_noise_0.9414.raw").unlink()
    with pytest.raises(MeasureError, match="cannot read"):
        post.nf()


def test_garbled_raw_fails(tmp_path):
    path = tmp_path / "bad.raw"
    write_noise_raw(path, RF_SHARES)
    text = path.read_text().splitlines()
    path.write_text("\n".join(text[:-2]) + "\n")
    with pytest.raises(MeasureError, match="values for"):
        post.measure.read_ascii_raw(path)


@pytest.mark.parametrize("density_ratio", [1.0, 0.5, 2.0])
def test_rnoise_reports_ratio_to_4ktr(run_folder, monkeypatch, density_ratio):
    monkeypatch.setenv("SIGNOFF_TEMP", "-20")
    write_columns(run_folder / "rnoise_op.txt", {"index": np.array([0.0]), "rtest_ohm": np.array([12e3])})
    density = density_ratio * 4 * post.BOLTZMANN * 253.15 * 12e3
    write_columns(run_folder / "rnoise_noise.txt", {"frequency": np.array([2e6]), "onoise_spectrum": np.array([density])})
    assert post.rnoise()["ratio_4ktr"] == pytest.approx(density_ratio, rel=1e-6)


def test_rnoise_without_temperature_fails(run_folder, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_TEMP"):
        post.rnoise()


def lo_run(folder, rise_p, rise_n, fall=20e-12):
    time = np.linspace(0, 2e-9, 20001)
    period = 1 / post.LO_HZ

    def side(rise, delay):
        phase = np.mod(time - delay, period)
        value = np.where(phase < rise, phase / rise, 1.0)
        value = np.where(phase >= period / 2, np.maximum(0.0, 1 - (phase - period / 2) / fall), value)
        return 0.7 + 0.4 * value

    columns = {
        "time": time,
        "v(rfp)": np.full_like(time, 0.6),
        "v(rfn)": np.full_like(time, 0.6),
        "v(xdut.xcore.vgrf)": np.full_like(time, 0.6),
        "v(lop)": 0.9 + 0.3 * np.sign(np.sin(2 * math.pi * post.LO_HZ * time + 0.1)),
        "v(lon)": 0.9 - 0.3 * np.sign(np.sin(2 * math.pi * post.LO_HZ * time + 0.1)),
        "v(xdut.xcore.logp)": side(rise_p, 0.0),
        "v(xdut.xcore.logn)": side(rise_n, period / 2),
    }
    write_columns(folder / "lo_tran.txt", columns)


@pytest.mark.parametrize("rise_p, rise_n", [(50e-12, 30e-12), (30e-12, 50e-12)])
def test_lo_takes_the_slower_gate(run_folder, rise_p, rise_n):
    lo_run(run_folder, rise_p, rise_n)
    figures = post.lo()
    assert figures["rise_ps"] == pytest.approx(40.0, rel=2e-2)
    assert figures["fall_ps"] == pytest.approx(16.0, rel=2e-2)


def test_lo_missing_gate_fails(run_folder):
    lo_run(run_folder, 30e-12, 30e-12)
    text = (run_folder / "lo_tran.txt").read_text().replace("v(xdut.xcore.logn)", "v(xdut.xcore.lognx)")
    (run_folder / "lo_tran.txt").write_text(text)
    assert post.main(["lo"]) == 1


# PROBE SIZES

PROBE_DEVICES = {
    "probe_gm": ("lobmix_mixer", ("M1", "M2")),
    "probe_switch": ("lobmix_mixer", ("M3", "M4", "M5", "M6")),
    "probe_bleed": ("lobmix_mixer", ("M7", "M8")),
    "probe_servo_follower": ("lobmix_servo", ("M11", "M12")),
    "probe_servo_sink": ("lobmix_servo", ("M13", "M14")),
    "probe_servo_tail": ("lobmix_servo", ("M15",)),
    "probe_servo_pair": ("lobmix_servo", ("M16", "M17")),
    "probe_servo_mirror": ("lobmix_servo", ("M18", "M19")),
    "probe_servo_driver": ("lobmix_servo", ("M10",)),
    "probe_servo_diode": ("lobmix_servo", ("M9",)),
    "probe_if_input": ("lobmix_ifhalf", ("M1", "M2")),
    "probe_if_tail": ("lobmix_ifhalf", ("M5",)),
    "probe_range": ("lobmix_ifhalf", ("MR",)),
    "probe_cmfb_pair": ("lobmix_cmfb", ("M1", "M2")),
    "probe_cmfb_load": ("lobmix_cmfb", ("M3", "M4")),
    "probe_cmfb_tail": ("lobmix_cmfb", ("M5", "M6")),
}
ROOT = Path(__file__).resolve().parent.parent


def device_sizes(text, pattern):
    """Name, model and w, l, ng of every device that pattern finds."""
    sizes = {}
    for name, model, fields in re.findall(pattern, text, flags=re.M):
        sizes[name] = {"model": model, **{key: value for key, value in re.findall(r"(\w+)=(\S+)", fields) if key in ("w", "l", "ng")}}
    return sizes


def test_every_probe_has_the_size_of_its_devices():
    probes = device_sizes((ROOT / "benches/probes.inc").read_text(), r"^\.subckt (\w+) d g s b\n(?:\* copies .*\n)?XM d g s b (\w+) (.*)$")
    assert set(probes) == set(PROBE_DEVICES)
    for probe, (cell, devices) in PROBE_DEVICES.items():
        schematic = device_sizes((ROOT / f"cells/{cell}.sch").read_text(), r"\{name=(M\w+) (?=.*model=(\w+))(.*)\}")
        for device in devices:
            assert schematic[device] == probes[probe], f"{probe} differs from {device} of {cell}"


# RANGE STEP

def range_step_run(folder, edges=(0.2e-6, 2.0e-6, 6.0e-6), cm_tau=100e-9, stop=10.0e-6):
    """RANGE rises, falls and rises, and ready follows each change after 1.28 us.

    The tone is 150 mV peak in the high range and 20 mV in the low one, and the output CM
    jumps 50 mV at each later edge and decays back to 0.6 V with cm_tau.
    """
    time = np.linspace(0, stop, 100001)
    high = (time >= edges[0]) & ~((time >= edges[1]) & (time < edges[2]))
    amplitude = np.where(high, 0.15, 0.02)
    common = np.full_like(time, 0.60)
    for edge in edges[1:]:
        after = time >= edge
        common[after] += 0.05 * np.exp(-(time[after] - edge) / cm_tau)
    tone = amplitude * np.sin(2 * math.pi * post.RANGESTEP_TONE_HZ * time)
    ready = np.zeros_like(time)
    for start, end in zip(edges, list(edges[1:]) + [stop + 1]):
        ready[(time >= start + 1.28e-6) & (time < end)] = 1.2
    columns = {
        "time": time,
        "v(rfp)": np.full_like(time, 0.6),
        "v(rfn)": np.full_like(time, 0.6),
        "v(ifp)": common + tone / 2,
        "v(ifn)": common - tone / 2,
        "v(range)": np.where(high, 1.2, 0.0),
        "v(readya)": ready,
        "v(xdut.xcore.vgrf)": np.full_like(time, 0.6),
    }
    write_columns(folder / "rangestep_tran.txt", columns)


@pytest.mark.parametrize("cm_tau", [100e-9, 700e-9])
def test_range_step_reads_the_common_mode_settling(run_folder, cm_tau):
    # A window's CM mean is 0.6 V + 50 mV exp(-t0 / tau) (tau / T)(1 - exp(-T / tau)) for the
    # 500 ns period T, which is within 1 % (6 mV) from t0 = tau ln(that first value / 6 mV).
    first = 0.05 * cm_tau / 500e-9 * (1 - math.exp(-500e-9 / cm_tau))
    expected = cm_tau * math.log(first / 0.006)
    range_step_run(run_folder, cm_tau=cm_tau)
    figures = post.rangestep()
    assert figures["cm_high_to_low_settle_us"] == pytest.approx(expected * 1e6, abs=0.03)
    assert figures["cm_low_to_high_settle_us"] == pytest.approx(expected * 1e6, abs=0.03)
    assert figures["settle_us"] == pytest.approx(expected * 1e6, abs=0.03)
    assert figures["ready_high_to_low_us"] == pytest.approx(1.28, abs=0.001)
    assert figures["tone_after_high_to_low_mv"] == pytest.approx(20.0, rel=1e-3)
    assert figures["tone_after_low_to_high_mv"] == pytest.approx(150.0, rel=1e-3)


def test_range_step_without_its_three_edges_fails(run_folder):
    range_step_run(run_folder, edges=(0.2e-6, 2.0e-6, 12.0e-6))
    with pytest.raises(MeasureError, match="RANGE"):
        post.rangestep()


# COMMON-MODE LOOP AND IF AMPLIFIER PROBES

def test_common_mode_state_from_stab_files(run_folder):
    def one_pole(frequency):
        return 30.0 / (1 + 1j * frequency / 1e5)

    for load in post.STAB_LOADS:
        stab_files(run_folder, "cm", load, zs=300.0, zl=20e3, loop_gain_function=one_pole)
    write_columns(run_folder / "stab_cm_op.txt", {"v(ifp)": np.array([0.66]), "v(ifn)": np.array([0.64]), "v(xdut.vref_cm)": np.array([0.662])})
    state = post.common_mode_state()
    assert state["cm_gain_db"] == pytest.approx(20 * math.log10(30.0), abs=0.01)
    assert state["cm_error_mv"] == pytest.approx(12.0, abs=1e-6)


def test_output_cm_error_is_a_magnitude():
    low = {"v(ifp)": np.array([0.60]), "v(ifn)": np.array([0.62]), "v(xdut.vref_cm)": np.array([0.6])}
    high = {"v(ifp)": np.array([0.60]), "v(ifn)": np.array([0.58]), "v(xdut.vref_cm)": np.array([0.6])}
    assert post.output_cm_error(low) == pytest.approx(0.01)
    assert post.output_cm_error(high) == pytest.approx(0.01)


def test_output_cm_error_without_reference_fails():
    with pytest.raises(MeasureError, match="vref_cm"):
        post.output_cm_error({"v(ifp)": np.array([0.6]), "v(ifn)": np.array([0.6])})


def if_probe_point(shift=0.0, triode=None):
    """An operating point of the IF amplifier's nets and probes that copy them."""
    nets = {
        "vdd": 1.2, "vr": 0.80, "xcore.vbn": 0.45, "xcore.vref_cm": 0.62, "xcore.rng_b": 0.0,
        "xcore.mp": 0.90, "xcore.mn": 0.90,
    }
    for side in "pn":
        half = f"xcore.xif.xhalf{side}"
        nets.update({f"{half}.mirror": 0.62, f"{half}.vg": 0.80, f"{half}.tail": 0.40, f"{half}.stage1": 0.62, f"{half}.range_drain": 0.89})
    nets.update({
        "xcore.xif.xcmfb.mirror": 0.55, "xcore.xif.xcmfb.load": 0.70, "xcore.xif.xcmfb.sense": 0.62,
        "xcore.xif.xcmfb.reference_source": 0.28, "xcore.xif.xcmfb.sense_source": 0.28,
    })
    columns = {("v(vdd)" if net == "vdd" else f"v(xdut.{net})"): np.array([value]) for net, value in nets.items()}
    for probe, (kind, drain, gate, source) in post.IF_AMPLIFIER_PROBES.items():
        level = {None: 0.0, **nets}
        vds = level[drain] - level[source] + (shift if probe == "cm2" else 0.0)
        vgs = level[gate] - level[source]
        prefix = f"@n.xp{probe}.xm.nsg13_lv_{kind}"
        columns[f"{prefix}[vds]"] = np.array([vds])
        columns[f"{prefix}[vgs]"] = np.array([vgs])
        columns[f"{prefix}[vdss]"] = np.array([0.1 * (1 if kind == "nmos" else -1)])
    if triode:
        probe, margin = triode
        kind = post.IF_AMPLIFIER_PROBES[probe][0]
        vds = columns[f"@n.xp{probe}.xm.nsg13_lv_{kind}[vds]"][0]
        columns[f"@n.xp{probe}.xm.nsg13_lv_{kind}[vdss]"] = np.array([abs(vds) - margin]) * np.sign(vds)
    return columns


def test_if_margins_pick_the_least_device():
    columns = if_probe_point(triode=("cm3", -0.02))
    post.check_if_probes(columns, "case")
    assert post.least_if_margin(columns, post.CMFB_PROBES) == pytest.approx(-0.02)
    assert post.least_if_margin(columns, post.IF_PROBES) == pytest.approx(0.12)
    columns = if_probe_point(triode=("if5n", 0.03))
    assert post.least_if_margin(columns, post.IF_PROBES) == pytest.approx(0.03)
    assert post.least_if_margin(columns, post.CMFB_PROBES) == pytest.approx(0.17)


def test_if_probe_off_its_nets_fails():
    with pytest.raises(MeasureError, match="probe cm2 vds"):
        post.check_if_probes(if_probe_point(shift=5e-3), "case")


def test_if_probe_missing_fails():
    columns = if_probe_point()
    del columns["@n.xpcm6.xm.nsg13_lv_nmos[vdss]"]
    with pytest.raises(MeasureError, match="xpcm6"):
        post.least_if_margin(columns, post.CMFB_PROBES)


def range_columns(first, second):
    columns = {}
    for probe, (vgs, vth, gds) in zip(post.RANGE_PROBES, (first, second)):
        for quantity, value in (("vgs", vgs), ("vth", vth), ("gds", gds)):
            columns[f"@n.xp{probe}.xm.nsg13_lv_pmos[{quantity}]"] = np.array([value])
    return columns


def test_range_switch_takes_the_weaker_half_in_both_orders():
    strong, weak = (-0.90, -0.40, 1e-2), (-0.80, -0.42, 5e-3)
    for first, second in ((strong, weak), (weak, strong)):
        overdrive, resistance = post.range_switch_state(range_columns(first, second))
        assert overdrive == pytest.approx(0.38)
        assert resistance == pytest.approx(200.0)


def test_range_switch_that_conducts_nothing_fails():
    with pytest.raises(MeasureError, match="conducts nothing"):
        post.range_switch_state(range_columns((-0.9, -0.4, 1e-2), (-0.9, -0.4, 0.0)))
