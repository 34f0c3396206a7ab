import numpy as np
import pytest

from lobmix import measure, post
from lobmix.measure import MeasureError


# LEVEL LOOP ERRORS

def test_level_error_from_the_higher_gate():
    level, x_node = measure.lo_level_errors(0.980, 0.586, 0.9815, 0.411, 0.411, 0.4364)
    assert level == pytest.approx(0.0015, abs=1e-9)
    assert x_node == pytest.approx(-0.0254, abs=1e-9)


def test_level_error_sign_follows_the_gate():
    level, _ = measure.lo_level_errors(0.95, 0.90, 0.55, 0.45, 0.45, 0.45)
    assert level == pytest.approx(-0.05, abs=1e-9)


@pytest.mark.parametrize("x_p, x_n, expected", [(0.47, 0.43, 0.03), (0.43, 0.47, 0.03), (0.455, 0.41, -0.03)])
def test_x_node_error_is_the_larger_by_magnitude(x_p, x_n, expected):
    _, x_node = measure.lo_level_errors(1.0, 1.0, 0.6, x_p, x_n, 0.44)
    assert x_node == pytest.approx(expected, abs=1e-9)


def test_running_lo_fails():
    with pytest.raises(MeasureError):
        measure.lo_level_errors(0.98, 0.80, 0.78, 0.41, 0.41, 0.43)


@pytest.mark.parametrize("replica", [np.array([0.9, 0.91]), np.array([]), float("nan")])
def test_not_one_operating_point_fails(replica):
    with pytest.raises(MeasureError):
        measure.lo_level_errors(replica, 0.98, 0.6, 0.41, 0.41, 0.43)


def test_stab_figures_from_a_written_file(tmp_path, monkeypatch):
    names = " ".join(f"v({net})" for net in post.LOBUF_LEVEL_NETS)
    (tmp_path / "stab_lobuf_op.txt").write_text(f"{names}\n0.9775 0.9815 0.586 0.4109 0.4109 0.4364\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    figures = post.lobuf_levels()
    assert figures["lo_level_error_mv"] == pytest.approx(4.0, abs=1e-6)
    assert figures["x_node_error_mv"] == pytest.approx(25.5, abs=1e-6)
    assert figures["x_node_error_signed_mv"] == pytest.approx(-25.5, abs=1e-6)


def test_missing_net_in_the_file_fails(tmp_path, monkeypatch):
    names = " ".join(f"v({net})" for net in post.LOBUF_LEVEL_NETS[:-1])
    (tmp_path / "stab_lobuf_op.txt").write_text(f"{names}\n0.9775 0.9815 0.586 0.4109 0.4109\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        post.lobuf_levels()


def test_garbled_file_fails(tmp_path, monkeypatch):
    (tmp_path / "stab_lobuf_op.txt").write_text("0.9775 0.9815\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        post.lobuf_levels()


# REGION CHECK

def test_both_in_triode_match():
    differ, distance = measure.region_mismatch(-0.22, -0.35, -0.23, -0.34)
    assert not differ.any()
    assert distance == pytest.approx(0.11, abs=1e-9)


@pytest.mark.parametrize("load, replica", [((-0.30, -0.25), (-0.30, -0.35)), ((-0.30, -0.35), (-0.30, -0.25))])
def test_different_regions_in_either_order(load, replica):
    differ, distance = measure.region_mismatch(*load, *replica)
    assert differ.all()
    assert distance == pytest.approx(0.05, abs=1e-9)


def test_region_counted_per_sample():
    differ, _ = measure.region_mismatch([0.2, 0.3, 0.2], [0.3, 0.25, 0.3], [0.2, 0.2, 0.2], [0.3, 0.3, 0.1])
    assert list(differ) == [False, True, True]


def test_region_vectors_of_unequal_length_fail():
    with pytest.raises(MeasureError):
        measure.region_mismatch([0.2, 0.3], [0.3, 0.25], [0.2], [0.3])
