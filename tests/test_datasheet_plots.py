import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
SCRIPT = ROOT / "tools" / "datasheet_plots.py"
spec = importlib.util.spec_from_file_location("datasheet_plots", SCRIPT)
datasheet_plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet_plots)

from lobmix import measure  # noqa: E402

CELLS = """\
* The cells of bench ifbw
* lobmix_mixer, extracted by the project
* lobmix_mixer
.subckt lobmix_mixer VDD VSS rfp rfn
.ends
* lobmix_bias
.subckt lobmix_bias VDD VSS vbn
.ends
"""
IF_CORNERS = {"0": (5.0, 20e6), "1": (30.0, 10e6)}  # gain and pole of each range
LADDER_MV = (10, 120, 160, 220)
LO_HZ = 5.8e9


def bench_folder(root, bench, name):
    folder = root / "spec" / bench / name
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("Circuit: lobmix\n")
    (folder / "cells.spice").write_text(CELLS)
    return folder


def one_pole(gain, pole):
    frequency = np.logspace(4, 9, 201)
    return frequency, gain / (1 + 1j * frequency / pole)


def write_values(root, rows):
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value:.6g},unit,schematic" for row, where, value in rows]
    (root / "spec" / "values.csv").write_text("\n".join(lines) + "\n")


def compressed_gain_db(amplitude_mv):
    return 20.0 - (amplitude_mv / 150.0) ** 2


def write_p1db(root):
    folder = bench_folder(root, "p1db", "tt_hirange_0")
    time = np.concatenate(([0.0], np.arange(50e-9, 60e-9 + 1e-15, 5e-12)))
    bias = 0.7
    for step in LADDER_MV:
        amplitude = step * 1e-3
        gain = 10 ** (compressed_gain_db(step) / 20)
        for phase in (0, 120, 240):
            pins = amplitude * np.sin(2 * math.pi * LO_HZ * time + math.radians(phase))
            pins[0] = 0.0
            output = np.full_like(time, gain * amplitude * math.cos(math.radians(phase + 30)))
            columns = [time, bias + pins / 2, bias - pins / 2, 0.6 + output / 2, 0.6 - output / 2,
                       np.full_like(time, -8e-3), np.full_like(time, bias)]
            header = "time v(rfp) v(rfn) v(ifp) v(ifn) i(vdd) v(xdut.xcore.vgrf)"
            np.savetxt(folder / f"p1db_{step}_{phase}.txt", np.column_stack(columns), header=header, comments=" ")
    return folder


@pytest.fixture
def run(tmp_path):
    root = tmp_path / "run"
    rows = []
    for hirange, (gain, pole) in IF_CORNERS.items():
        folder = bench_folder(root, "ifbw", f"tt_hirange_{hirange}")
        frequency, response = one_pole(gain, pole)
        data = np.column_stack((frequency, response.real, response.imag))
        np.savetxt(folder / "ifbw_ac.txt", data, header="frequency gain_re gain_im", comments=" ")
        rows.append(("if_bandwidth", f"tt hirange={hirange}", measure.bandwidth_3db(frequency, response) / 1e6))
    write_p1db(root)
    gains = [compressed_gain_db(step) for step in LADDER_MV]
    rows.append(("compression_low", "tt hirange=0", measure.compression_point(LADDER_MV, gains)))
    write_values(root, rows)
    return root


def draw(root, out, *plots):
    return datasheet_plots.main([str(root), "--out", str(out), "--only", *plots])


def test_folder_names():
    assert datasheet_plots.parse_folder("ss_cold_hirange_1") == ("ss_cold", {"hirange": "1"})
    assert datasheet_plots.parse_folder("tt_ramp_us_100") == ("tt", {"ramp_us": "100"})
    assert datasheet_plots.parse_folder("ff_hot") == ("ff_hot", {})


def test_if_response_has_each_range_with_its_bandwidth(run):
    curves = {curve["hirange"]: curve for curve in datasheet_plots.read_if_response(datasheet_plots.Run([run]))}
    assert set(curves) == {"0", "1"}
    for hirange, (gain, pole) in IF_CORNERS.items():
        assert curves[hirange]["bandwidth_hz"] == pytest.approx(pole, rel=0.01)
        assert curves[hirange]["gain_db"][0] == pytest.approx(20 * math.log10(gain), abs=0.01)


def test_compression_point_is_marked_where_the_gain_fell_1_db(run):
    curves = datasheet_plots.read_compression(datasheet_plots.Run([run]))
    assert len(curves) == 1
    assert curves[0]["amplitude_mv"] == pytest.approx(LADDER_MV, rel=1e-3)
    assert curves[0]["gain_db"][0] == pytest.approx(compressed_gain_db(10), abs=0.01)
    assert curves[0]["p1db_mv"] == pytest.approx(147.7, rel=0.01)


def test_plots_are_written_small(run, tmp_path, capsys):
    assert draw(run, tmp_path, "if_response", "compression") == 0
    for name in ("lobmix_if_response.png", "lobmix_compression.png"):
        assert 0 < (tmp_path / name).stat().st_size < 60_000


def test_netlist_note_names_the_extracted_cells(run):
    folder = run / "spec" / "ifbw" / "tt_hirange_0"
    assert datasheet_plots.netlist_note([folder]).startswith("lobmix_mixer extracted")
    (folder / "cells.spice").write_text("* no cells here\n")
    with pytest.raises(datasheet_plots.PlotError, match="no cell"):
        datasheet_plots.netlist_note([folder])


def test_missing_data_file_fails(run, tmp_path, capsys):
    (run / "spec" / "ifbw" / "tt_hirange_1" / "ifbw_ac.txt").unlink()
    assert draw(run, tmp_path, "if_response") == 1
    assert "ifbw_ac.txt" in capsys.readouterr().err
    assert not (tmp_path / "lobmix_if_response.png").exists()


def test_missing_values_csv_fails(run, tmp_path, capsys):
    (run / "spec" / "values.csv").unlink()
    assert draw(run, tmp_path, "if_response") == 1
    assert "values.csv" in capsys.readouterr().err


def test_missing_bench_fails(run, tmp_path, capsys):
    assert draw(run, tmp_path, "noise") == 1
    assert "no run folders of bench nf" in capsys.readouterr().err


def test_figure_unlike_values_csv_fails(run, tmp_path, capsys):
    text = (run / "spec" / "values.csv").read_text()
    doubled = [line.replace(line.split(",")[2], f"{2 * float(line.split(',')[2]):.6g}") if line.startswith("if_bandwidth,tt hirange=1") else line
               for line in text.splitlines()]
    (run / "spec" / "values.csv").write_text("\n".join(doubled) + "\n")
    assert draw(run, tmp_path, "if_response") == 1
    assert "values.csv holds" in capsys.readouterr().err


def test_garbled_data_fails(run, tmp_path, capsys):
    path = run / "spec" / "ifbw" / "tt_hirange_0" / "ifbw_ac.txt"
    path.write_text(path.read_text().replace("e+04", "e+04 x", 1))
    assert draw(run, tmp_path, "if_response") == 1


def test_failed_operating_point_fails(run, tmp_path, capsys):
    (run / "spec" / "p1db" / "tt_hirange_0" / "run.log").write_text("Transient op started\n")
    assert draw(run, tmp_path, "compression") == 1
    assert "operating point" in capsys.readouterr().err


def test_startup_needs_both_ramps(run, tmp_path, capsys):
    bench_folder(run, "startup", "tt_ramp_us_1")
    assert draw(run, tmp_path, "startup") == 1
    assert "two supply ramps" in capsys.readouterr().err
