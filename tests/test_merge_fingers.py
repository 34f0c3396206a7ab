import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "tools" / "merge_fingers.py"
spec = importlib.util.spec_from_file_location("merge_fingers", SCRIPT)
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

EXTRACTED = """\
* cell, extracted by Magic
.subckt cell VDD VSS a b g
X0 a g b VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=4u l=0.13u pre_layout=0
X1 b g a VSS sg13_lv_nmos ad=3p pd=8u as=5p ps=9u w=4u l=0.13u pre_layout=0
X2 VSS VSS VSS VSS sg13_lv_nmos ad=1p pd=4u as=0 ps=0 w=4u l=0.13u pre_layout=0
X3 a g b VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u pre_layout=0
X4 VDD b a VSS rppd l=6u w=2u
C0 a VSS 1.5e-15
.ends cell
"""


def devices(lines):
    return [merge_fingers.parse_device(line) for line in lines
            if line.startswith("X") and merge_fingers.parse_device(line)]


def test_parallel_fingers_merge_with_areas_on_their_own_side():
    merged, dropped = merge_fingers.merge(EXTRACTED.splitlines())
    assert dropped == 1
    wide = [d for d in devices(merged) if d["params"]["w"] == "8e-06"]
    assert len(wide) == 1
    params = wide[0]["params"]
    assert (wide[0]["d"], wide[0]["s"]) == ("a", "b")
    assert params["ng"] == "2"
    # X1 has its drain on b, so its source area joins a's side
    assert float(params["ad"]) == pytest.approx(1e-12 + 5e-12)
    assert float(params["as"]) == pytest.approx(2e-12 + 3e-12)
    assert float(params["pd"]) == pytest.approx(4e-6 + 9e-6)


def test_other_finger_width_and_other_lines_are_kept():
    merged, _ = merge_fingers.merge(EXTRACTED.splitlines())
    assert len(devices(merged)) == 2
    assert "X4 VDD b a VSS rppd l=6u w=2u" in merged
    assert "C0 a VSS 1.5e-15" in merged
    assert merged[-1] == ".ends cell"


def test_unknown_parameter_fails():
    lines = ["X0 a g b VSS sg13_lv_nmos w=4u l=0.13u nrd=1"]
    with pytest.raises(ValueError):
        merge_fingers.merge(lines)


def test_unreadable_number_fails():
    with pytest.raises(ValueError):
        merge_fingers.value("4uu")
