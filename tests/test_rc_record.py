import importlib.util
import re
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "tools" / "rc_record.py"
spec = importlib.util.spec_from_file_location("rc_record", SCRIPT)
rc_record = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rc_record)


def log(high=0.95, vx=0.45, rise=40.0, gain=25.9):
    lines = ["signoff 1.6c: lobmix_rc (analog, ihp-sg13g2)"]
    for corner in ("ss_cold", "ff_hot"):
        lines.append(f"lo_levels {corner}: rise_ps={rise}, fall_ps=27.5, dip_mv=0.5, gate_high_v={high}, "
                     f"gate_low_v=0.55, vxp_v={vx}, vxn_v={vx + 0.001}")
        lines.append(f"cg {corner} hirange=1: cg_db={gain}, idd_ma=8.6, settle_pct=0.1")
    lines.append("Not a sign-off.")
    return "\n".join(lines) + "\n"


def run(tmp_path, reference, resistive):
    paths = []
    for name, text in (("c.log", reference), ("rc.log", resistive)):
        path = tmp_path / name
        path.write_text(text)
        paths.append(str(path))
    out = tmp_path / "record.txt"
    status = rc_record.main(["--reference", paths[0], "--resistive", paths[1],
                             "--header", "# written by a test", "--out", str(out)])
    return status, out


def rows_of(out):
    rows = {}
    for line in out.read_text().splitlines()[3:]:
        fields = re.split(r"\s{2,}", line.strip())
        if len(fields) >= 5:
            rows[(fields[0], fields[1])] = line
    return rows


def test_differences_in_the_printed_units(tmp_path):
    status, out = run(tmp_path, log(), log(high=0.944, vx=0.452, rise=41.5, gain=25.85))
    assert status == 0
    text = out.read_text()
    assert text.startswith("# written by a test\n")
    rows = rows_of(out)
    high = rows[("ss_cold", "LO high level at the switch gates (mV)")]
    assert high.split()[-3:] == ["950.000", "944.000", "-6.000"]
    assert rows[("ff_hot", "V(X+) (mV)")].split()[-1] == "+2.000"
    assert rows[("ff_hot", "LO rise at the switch gates (ps)")].split()[-1] == "+1.500"
    assert rows[("ss_cold", "conversion gain, high range (dB)")].split()[-1] == "-0.050"
    assert "over the bound" not in text


@pytest.mark.parametrize("change", [{"high": 0.938}, {"high": 0.962}, {"vx": 0.461}, {"gain": 25.75}, {"gain": 26.05}])
def test_a_move_past_its_bound_is_marked_and_fails(tmp_path, change):
    status, out = run(tmp_path, log(), log(**change))
    assert status == 1
    assert "over the bound" in out.read_text()


def test_rise_has_no_bound(tmp_path):
    status, _ = run(tmp_path, log(), log(rise=60.0))
    assert status == 0


def test_missing_figure_fails(tmp_path):
    resistive = log().replace(", vxp_v=0.45", "")
    status, out = run(tmp_path, log(), resistive)
    assert status == 1
    assert not out.exists()


def test_missing_corner_fails(tmp_path):
    resistive = "\n".join(line for line in log().splitlines() if not line.startswith("cg ff_hot"))
    status, _ = run(tmp_path, log(), resistive)
    assert status == 1


def test_garbled_value_fails(tmp_path):
    status, _ = run(tmp_path, log(), log().replace("cg_db=25.9", "cg_db=nan dB"))
    assert status == 1


def test_value_printed_twice_fails(tmp_path):
    status, _ = run(tmp_path, log(), log() + "cg ff_hot hirange=1: cg_db=20.0\n")
    assert status == 1


def test_missing_log_fails(tmp_path):
    out = tmp_path / "record.txt"
    status = rc_record.main(["--reference", str(tmp_path / "none.log"), "--resistive", str(tmp_path / "none.log"),
                             "--header", "#", "--out", str(out)])
    assert status == 1
