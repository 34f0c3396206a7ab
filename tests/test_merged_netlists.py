from pathlib import Path

import pytest

from tests.test_merge_fingers import merge_fingers

ROOT = Path(__file__).resolve().parents[1]
DRAWN = ("lobmix_mixer", "lobmix_lobuf")


def devices(path):
    """Model, L, total W and finger count of every transistor in a netlist, sorted."""
    found = []
    for line in path.read_text().splitlines():
        if not line[:1] in "Xx":
            continue
        device = merge_fingers.parse_device(line)
        if device is None:
            continue
        params = device["params"]
        found.append((device["model"], round(merge_fingers.value(params["l"]) * 1e9),
                      round(merge_fingers.value(params["w"]) * 1e9), int(merge_fingers.value(params.get("ng", "1")))))
    return sorted(found)


# built by make before the tests run; a missing file fails
@pytest.mark.parametrize("cell", DRAWN)
def test_merged_netlist_has_the_schematic_devices(cell):
    merged = ROOT / "build" / "merged" / f"{cell}.spice"
    schematic = ROOT / "build" / "xschem" / f"{cell}.spice"
    assert merged.is_file(), f"{merged} is missing: run make extracted"
    assert devices(merged) == devices(schematic)
