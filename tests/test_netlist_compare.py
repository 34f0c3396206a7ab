import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "tools" / "netlist_compare.py"
spec = importlib.util.spec_from_file_location("netlist_compare", SCRIPT)
netlist_compare = importlib.util.module_from_spec(spec)
spec.loader.exec_module(netlist_compare)

OLD = """\
** sch_path: cell.sch
.subckt cell VDD VSS in out
*.PININFO VDD:B VSS:B in:B out:B
XM1 mid in VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM2 mid mid VDD VDD sg13_lv_pmos w=4u l=0.5u ng=2 m=1
XM3 out mid VDD VDD sg13_lv_pmos w=4u l=0.5u ng=2 m=1
XR1 out tap VSS rppd w=1u l=12u m=1 b=0
XC1 tap VSS cap_cmim w=20u l=20u m=1
.ends
"""


def run(tmp_path, old, new, capsys):
    (tmp_path / "old.spice").write_text(old)
    (tmp_path / "new.spice").write_text(new)
    code = netlist_compare.main([str(tmp_path / "old.spice"), str(tmp_path / "new.spice")])
    return code, capsys.readouterr()


def test_renamed_internal_nets_pass(tmp_path, capsys):
    new = OLD.replace("mid", "net1").replace("tap", "net2").replace("2u", "2e-6")
    code, out = run(tmp_path, OLD, new, capsys)
    assert code == 0
    assert "equal, 5 devices" in out.out
    assert "mid -> net1" in out.out and "tap -> net2" in out.out


def test_device_order_does_not_matter(tmp_path, capsys):
    lines = OLD.splitlines()
    new = "\n".join(lines[:3] + lines[3:8][::-1] + lines[8:]) + "\n"
    code, _ = run(tmp_path, OLD, new, capsys)
    assert code == 0


def test_swapped_drain_and_source_fail(tmp_path, capsys):
    new = OLD.replace("XM1 mid in VSS VSS", "XM1 VSS in mid VSS")
    code, out = run(tmp_path, OLD, new, capsys)
    assert code == 1
    assert "XM1 terminal 1" in out.out


def test_swap_in_either_order_fails(tmp_path, capsys):
    new = OLD.replace("XM1 mid in VSS VSS", "XM1 VSS in mid VSS")
    code, _ = run(tmp_path, new, OLD, capsys)
    assert code == 1


def test_changed_width_fails(tmp_path, capsys):
    new = OLD.replace("XM3 out mid VDD VDD sg13_lv_pmos w=4u", "XM3 out mid VDD VDD sg13_lv_pmos w=4.1u")
    code, out = run(tmp_path, OLD, new, capsys)
    assert code == 1
    assert "XM3: w=4u became w=4.1u" in out.out


def test_two_nets_merged_fail(tmp_path, capsys):
    new = OLD.replace("XR1 out tap", "XR1 out mid").replace("XC1 tap", "XC1 mid")
    code, _ = run(tmp_path, OLD, new, capsys)
    assert code == 1


def test_changed_model_and_missing_device_fail(tmp_path, capsys):
    new = OLD.replace("sg13_lv_nmos", "sg13_hv_nmos").replace("XC1 tap VSS cap_cmim w=20u l=20u m=1\n", "")
    code, out = run(tmp_path, OLD, new, capsys)
    assert code == 1
    assert "XM1: model sg13_lv_nmos became sg13_hv_nmos" in out.out
    assert "XC1 is missing" in out.out


def test_port_order_fails(tmp_path, capsys):
    new = OLD.replace(".subckt cell VDD VSS in out", ".subckt cell VDD VSS out in")
    code, out = run(tmp_path, OLD, new, capsys)
    assert code == 1
    assert "ports" in out.out


def test_missing_file_fails(tmp_path, capsys):
    (tmp_path / "old.spice").write_text(OLD)
    code = netlist_compare.main([str(tmp_path / "old.spice"), str(tmp_path / "absent.spice")])
    assert code == 2
    assert "no such netlist" in capsys.readouterr().err


def test_garbled_netlist_fails(tmp_path, capsys):
    code, out = run(tmp_path, OLD, OLD.replace(".ends\n", ""), capsys)
    assert code == 2
    assert "no .ends" in out.err


def test_unknown_element_fails(tmp_path, capsys):
    code, out = run(tmp_path, OLD, OLD.replace(".ends", "V1 in VSS 0.6\n.ends"), capsys)
    assert code == 2
