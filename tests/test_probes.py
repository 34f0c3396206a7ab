"""Every headroom probe must have the W, L and ng of the device that it copies."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SIZES = ("w", "l", "ng")


class ProbeError(Exception):
    pass


def device_line(text, name):
    """The instance line of one device in a netlist, with its model and sizes."""
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == name.lower():
            model = next((field for field in fields[1:] if field.startswith("sg13_")), None)
            sizes = dict(re.findall(r"\b(w|l|ng)=(\S+)", line.lower()))
            if model is None or any(size not in sizes for size in SIZES):
                raise ProbeError(f"{name}: no model or no {', '.join(SIZES)} on its line")
            return model, tuple(sizes[size] for size in SIZES)
    raise ProbeError(f"device {name} not found")


def probes(text):
    """Each probe subcircuit's name, the cell and device that it copies, and its one device."""
    found = []
    lines = text.splitlines()
    for index, line in enumerate(lines):
        fields = line.split()
        if not fields or fields[0].lower() != ".subckt":
            continue
        name = fields[1]
        copies = re.fullmatch(r"\*\s*copies\s+(\S+)\s+(\S+)\s*", lines[index + 1]) if index + 1 < len(lines) else None
        if copies is None:
            raise ProbeError(f"{name}: no '* copies CELL XMn' line after its .subckt line")
        end = next((k for k in range(index + 1, len(lines)) if lines[k].lower().startswith(".ends")), None)
        if end is None:
            raise ProbeError(f"{name}: no .ends")
        body = "\n".join(lines[index + 2 : end])
        devices = [row for row in body.splitlines() if row.strip() and not row.startswith("*")]
        if len(devices) != 1:
            raise ProbeError(f"{name}: {len(devices)} devices, expected one")
        found.append((name, copies.group(1), copies.group(2), device_line(body, devices[0].split()[0])))
    if not found:
        raise ProbeError("no probe subcircuit")
    return found


def check_probe_file(path, netlists):
    """Raise on a probe whose model or size differs from its device in netlists/CELL.spice."""
    for name, cell, device, (model, sizes) in probes(Path(path).read_text()):
        netlist = Path(netlists) / f"{cell}.spice"
        if not netlist.is_file():
            raise ProbeError(f"{name}: {netlist} does not exist")
        copied_model, copied_sizes = device_line(netlist.read_text(), device)
        if (model, sizes) != (copied_model, copied_sizes):
            raise ProbeError(f"{name}: {model} {sizes} against {cell} {device} {copied_model} {copied_sizes}")


PROBE_FILES = sorted((ROOT / "benches").glob("probes*.inc"))


@pytest.mark.parametrize("path", PROBE_FILES, ids=lambda path: path.name)
def test_probes_copy_the_netlist(path):
    check_probe_file(path, ROOT / "build" / "xschem")


def test_probe_files_are_found():
    assert any(path.name == "probes.inc" for path in PROBE_FILES)


# THE CHECK ITSELF
NETLIST = """.subckt cellx VDD VSS a b
XM1 a b VSS VSS sg13_lv_nmos w=40u l=1u ng=8 m=1
XM2 b a VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2 m=1
.ends
"""
GOOD = """.subckt probe_one d g s b
* copies cellx XM1
XM d g s b sg13_lv_nmos w=40u l=1u ng=8 m=1
.ends

.subckt probe_two d g s b
* copies cellx XM2
XM d g s b sg13_lv_pmos w=8u l=0.5u ng=2 m=1
.ends
"""


@pytest.fixture
def netlists(tmp_path):
    (tmp_path / "cellx.spice").write_text(NETLIST)
    return tmp_path


def write(tmp_path, text):
    path = tmp_path / "probes_case.inc"
    path.write_text(text)
    return path


def test_matching_probes_pass(tmp_path, netlists):
    check_probe_file(write(tmp_path, GOOD), netlists)


@pytest.mark.parametrize("old, new", [
    ("w=40u l=1u ng=8", "w=20u l=1u ng=8"),
    ("w=40u l=1u ng=8", "w=40u l=2u ng=8"),
    ("w=40u l=1u ng=8", "w=40u l=1u ng=4"),
    ("XM d g s b sg13_lv_pmos", "XM d g s b sg13_lv_nmos"),
])
def test_a_size_or_kind_off_fails(tmp_path, netlists, old, new):
    with pytest.raises(ProbeError):
        check_probe_file(write(tmp_path, GOOD.replace(old, new, 1)), netlists)


def test_missing_copies_line_fails(tmp_path, netlists):
    with pytest.raises(ProbeError, match="no '\\* copies"):
        check_probe_file(write(tmp_path, GOOD.replace("* copies cellx XM2\n", "")), netlists)


def test_unknown_device_fails(tmp_path, netlists):
    with pytest.raises(ProbeError, match="XM9 not found"):
        check_probe_file(write(tmp_path, GOOD.replace("cellx XM2", "cellx XM9")), netlists)


def test_unknown_cell_fails(tmp_path, netlists):
    with pytest.raises(ProbeError, match="does not exist"):
        check_probe_file(write(tmp_path, GOOD.replace("cellx XM2", "celly XM2")), netlists)


def test_garbled_or_empty_file_fails(tmp_path, netlists):
    with pytest.raises(ProbeError):
        check_probe_file(write(tmp_path, "XM d g s b sg13_lv_nmos\n"), netlists)
    with pytest.raises(ProbeError):
        check_probe_file(write(tmp_path, GOOD.replace(" ng=2 m=1", " m=1")), netlists)
