import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("seq_flow", ROOT / "flow" / "seq_flow.py")
seq_flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(seq_flow)

CASES = ROOT / "tests" / "cases"

TIMING = """\
[INFO ODB-0227] LEF file: sg13g2_tech.lef
seq_timing check_setup problems 0
seq_timing slow setup 13.9588
seq_timing slow hold 0.2299
seq_timing fast setup 15.0409
seq_timing fast hold 0.0683
"""


# TIMING
def test_timing_known_answer():
    slack, problems = seq_flow.read_timing(TIMING)
    assert problems == 0
    assert slack[("slow", "setup")] == pytest.approx(13.9588)
    assert slack[("fast", "hold")] == pytest.approx(0.0683)
    assert seq_flow.worst(slack, "setup") == pytest.approx(13.9588)
    assert seq_flow.worst(slack, "hold") == pytest.approx(0.0683)


def test_timing_worst_in_both_orders():
    swapped = (TIMING.replace("slow setup 13.9588", "slow setup 16.5")
               .replace("fast setup 15.0409", "fast setup -0.25")
               .replace("slow hold 0.2299", "slow hold -0.02")
               .replace("fast hold 0.0683", "fast hold 0.4"))
    slack, _ = seq_flow.read_timing(swapped)
    assert seq_flow.worst(slack, "setup") == pytest.approx(-0.25)
    assert seq_flow.worst(slack, "hold") == pytest.approx(-0.02)


def test_timing_problems_counted():
    _, problems = seq_flow.read_timing(TIMING.replace("problems 0", "problems 1"))
    assert problems == 1


@pytest.mark.parametrize("text", [
    "",
    TIMING.replace("seq_timing fast hold 0.0683\n", ""),
    TIMING.replace("seq_timing check_setup problems 0\n", ""),
    TIMING.replace("15.0409", "15.04.09"),
    TIMING.replace("15.0409", "nan"),
    TIMING.replace("slow hold", "typ hold"),
    TIMING + "seq_timing slow setup 2.0\n",
    TIMING.replace("0.0683", "1.0e30"),
])
def test_timing_garbled_or_missing_fails(text):
    with pytest.raises(seq_flow.FlowError):
        seq_flow.read_timing(text)


# METRICS
def write_json(folder, content):
    path = folder / "metrics.json"
    path.write_text(content if isinstance(content, str) else json.dumps(content))
    return path


def test_metrics_known_answer(tmp_path):
    path = write_json(tmp_path, {
        "detailedroute__route__drc_errors__iter:0": 47,
        "detailedroute__route__drc_errors": 3,
        "detailedroute__antenna__violating__nets": 1,
    })
    counts = seq_flow.read_metrics(path, seq_flow.ROUTE_KEYS)
    assert counts == {"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 1}


@pytest.mark.parametrize("content", [
    {"detailedroute__route__drc_errors": 0},
    {"detailedroute__route__drc_errors": "0", "detailedroute__antenna__violating__nets": 0},
    {"detailedroute__route__drc_errors": 0.5, "detailedroute__antenna__violating__nets": 0},
    {"detailedroute__route__drc_errors": -1, "detailedroute__antenna__violating__nets": 0},
    '{"detailedroute__route__drc_errors": 0,',
])
def test_metrics_garbled_or_missing_fails(tmp_path, content):
    with pytest.raises(seq_flow.FlowError):
        seq_flow.read_metrics(write_json(tmp_path, content), seq_flow.ROUTE_KEYS)


def test_metrics_missing_file_fails(tmp_path):
    with pytest.raises(seq_flow.FlowError):
        seq_flow.read_metrics(tmp_path / "none.json", seq_flow.ROUTE_KEYS)


# KLAYOUT DRC
def test_drc_known_answer():
    assert seq_flow.read_drc(CASES / "seq_drc.lyrdb") == (2, 2)


def test_drc_unknown_rule_fails(tmp_path):
    path = tmp_path / "drc.lyrdb"
    path.write_text((CASES / "seq_drc.lyrdb").read_text().replace("<category>'M1.b'</category>", "<category>'M9.z'</category>", 1))
    with pytest.raises(seq_flow.FlowError):
        seq_flow.read_drc(path)


@pytest.mark.parametrize("text", ["", "<report-database><items>", "<other/>"])
def test_drc_garbled_fails(tmp_path, text):
    path = tmp_path / "drc.lyrdb"
    path.write_text(text)
    with pytest.raises(seq_flow.FlowError):
        seq_flow.read_drc(path)


def test_drc_missing_file_fails(tmp_path):
    with pytest.raises(seq_flow.FlowError):
        seq_flow.read_drc(tmp_path / "none.lyrdb")


# FIGURES
def test_figures_count_each_violation_once():
    route = {"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 5}
    finish = {key: count for key, count in zip(seq_flow.FINISH_KEYS, (7, 11, 13))}
    slack, _ = seq_flow.read_timing(TIMING)
    result = seq_flow.figures(route, finish, 17, 19, slack, 1)
    assert result["drv"] == 31
    assert result["violations"] == 3 + 5 + 31 + 17 + 1
    assert result["chip_density_markers"] == 19
    assert result["setup_slack_ns"] == "13.9588"
    assert result["hold_slack_ns"] == "0.0683"
    assert result["hold_slack_slow_ns"] == "0.2299"


def test_missing_flow_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "noflow"))
    assert seq_flow.main(["--work", "build/seq_flow_test"]) == 1
    assert "no OpenROAD-flow-scripts" in capsys.readouterr().err
