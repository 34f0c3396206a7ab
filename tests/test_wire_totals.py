import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "tools" / "wire_totals.py"
spec = importlib.util.spec_from_file_location("wire_totals", SCRIPT)
wire_totals = importlib.util.module_from_spec(spec)
spec.loader.exec_module(wire_totals)

EXTRACTED = """\
* other, extracted by Magic
.subckt other VSS logp
C0 logp VSS 100f
.ends other
* cell, extracted by Magic
.subckt cell VDD VSS logp logn xp
X0 logp logn xp VSS sg13_lv_nmos w=4u l=0.13u
C0 logp VSS 1.0e-14
C1 logp logn 2e-15
C2 logn xp 1.5f
C3 xp xp 5f
C4 VDD xp 0.25p
Rfloat0 net_1 0 1e15
.ends cell
"""


def run(tmp_path, text, nets="logp,logn,xp", cell="cell"):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(text)
    out = tmp_path / "wires.spice"
    status = wire_totals.main([str(netlist), cell, "--nets", nets, "--prefix", "cm",
                               "--title", "the test cell is a schematic", "--out", str(out)])
    return status, out


def test_every_capacitor_on_a_net_counts_once_to_any_other_net(tmp_path):
    status, out = run(tmp_path, EXTRACTED)
    assert status == 0
    lines = out.read_text().splitlines()
    # The capacitors of the other subcircuit and the one from xp to itself are left out.
    assert "cm_logp logp VSS 12.00f" in lines
    assert "cm_logn logn VSS 3.50f" in lines
    assert "cm_xp xp VSS 251.50f" in lines
    assert ".subckt lobmix_inner_wires VSS logp logn xp xn mp mn" in lines
    assert lines[-1] == ".ends lobmix_inner_wires"


def test_values_in_every_notation():
    assert wire_totals.parse_value("1.5f") == pytest.approx(1.5e-15)
    assert wire_totals.parse_value("2e-15") == pytest.approx(2e-15)
    assert wire_totals.parse_value("0.25p") == pytest.approx(2.5e-13)
    assert wire_totals.parse_value("3fF") == pytest.approx(3e-15)


def test_garbled_value_fails(tmp_path):
    status, out = run(tmp_path, EXTRACTED.replace("C2 logn xp 1.5f", "C2 logn xp 1.5q"))
    assert status == 1
    assert not out.exists()


def test_capacitor_without_value_fails(tmp_path):
    status, _ = run(tmp_path, EXTRACTED.replace("C2 logn xp 1.5f", "C2 logn xp"))
    assert status == 1


def test_negative_capacitor_fails(tmp_path):
    status, _ = run(tmp_path, EXTRACTED.replace("C2 logn xp 1.5f", "C2 logn xp -1.5f"))
    assert status == 1


def test_net_without_capacitor_fails(tmp_path):
    status, _ = run(tmp_path, EXTRACTED, nets="logp,mn")
    assert status == 1


def test_missing_subcircuit_fails(tmp_path):
    status, _ = run(tmp_path, EXTRACTED, cell="nocell")
    assert status == 1


def test_unterminated_subcircuit_fails(tmp_path):
    status, _ = run(tmp_path, EXTRACTED.replace(".ends cell\n", ""))
    assert status == 1


def test_missing_netlist_fails(tmp_path):
    out = tmp_path / "wires.spice"
    status = wire_totals.main([str(tmp_path / "none.spice"), "cell", "--nets", "logp", "--prefix", "cm",
                               "--title", "t", "--out", str(out)])
    assert status == 1


def test_net_outside_the_interface_fails(tmp_path):
    status, _ = run(tmp_path, EXTRACTED, nets="logp,ctp")
    assert status == 1
