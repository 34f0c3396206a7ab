import math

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


def zero_if_run(folder, prefix, gain, pin_amplitude, theta=0.4, offset=0.03, gate_error=0.0):
    time = np.linspace(0, post.TRAN_S, 30001)
    omega = 2 * math.pi * post.LO_HZ
    for phase in post.PHASES:
        delay = (1 - phase / 360) / post.LO_HZ if phase else 0.0
        rf = np.where(time >= delay, pin_amplitude * np.sin(omega * (time - delay)), 0.0)
        output = offset + gain * pin_amplitude * math.cos(theta + math.radians(phase)) + 0.01 * np.cos(2 * omega * time)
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
    gain, pin, supply = post.zero_if_gain("cg_tran", post.LO_HZ)
    assert gain == pytest.approx(20.0, rel=1e-3)
    assert pin == pytest.approx(5e-3, rel=1e-3)
    assert supply == pytest.approx(6e-3, rel=1e-9)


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


def test_device_vectors_must_match_the_nodes():
    time = np.linspace(0, 1e-9, 11)
    mp, mn, xp = 0.85 + 0.01 * time / 1e-9, 0.95 + 0 * time, 0.55 + 0 * time
    columns = {
        "v(xdut.xcore.mp)": mp,
        "v(xdut.xcore.mn)": mn,
        "@n.xdut.xcore.xmix.xm3.nsg13_lv_nmos[vds]": mp - xp,
        "@n.xdut.xcore.xmix.xm4.nsg13_lv_nmos[vds]": mn - xp,
    }
    post.check_device_vectors(columns, "good")
    columns["@n.xdut.xcore.xmix.xm4.nsg13_lv_nmos[vds]"] = mn - xp + 0.1
    with pytest.raises(MeasureError, match="disagree"):
        post.check_device_vectors(columns, "swapped")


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
