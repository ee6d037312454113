# ==============================================================================
# test_flow.py    Known answers for the flow bench's report parsing
# ==============================================================================

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import flow  # noqa: E402

CASES      = ROOT / "tests" / "cases"
ROUTE_JSON = CASES / "flow_route.json"
ROUTE_LOG  = CASES / "flow_route.log"
STA_LOG    = CASES / "flow_sta.log"
FINAL_SDC  = CASES / "flow_final.sdc"
POWER_JSON = CASES / "flow_power.json"
POWER_LOG  = CASES / "flow_power.log"
POWER_RUN  = CASES / "flow_power_tb.log"

SLACKS = {"slow": (0.8, 0.3), "fast": (1.5, -0.05)}


def variant(tmp_path, case, old, new):
    text = case.read_text()
    assert old in text
    path = tmp_path / case.name
    path.write_text(text.replace(old, new))
    return path


def printed(lines):
    return dict(line.split(" = ") for line in lines)


# ------------------------------------------------------------------------------
# Route violations
# ------------------------------------------------------------------------------

def test_route_json_counts():
    assert flow.route_counts(ROUTE_JSON.read_text()) == (3, 2)


def test_route_log_counts_take_the_last_report():
    assert flow.route_log_counts(ROUTE_LOG.read_text()) == (3, 2)


def test_route_violations_sum():
    drc_errors, antenna_nets = flow.route_counts(ROUTE_JSON.read_text())
    figures = printed(flow.figures(SLACKS, drc_errors, antenna_nets))
    assert figures["route_drc_errors"] == "3"
    assert figures["antenna_violations"] == "2"
    assert figures["route_violations"] == "5"


@pytest.mark.parametrize("key", flow.ROUTE_KEYS)
def test_route_json_missing_key_fails(key):
    metrics = json.loads(ROUTE_JSON.read_text())
    del metrics[key]
    with pytest.raises(flow.FlowError, match=key):
        flow.route_counts(json.dumps(metrics))


@pytest.mark.parametrize("value", ["3x", None, True, -1, 2.5, [3]])
def test_route_json_garbled_count_fails(value):
    metrics = json.loads(ROUTE_JSON.read_text())
    metrics["detailedroute__route__drc_errors"] = value
    with pytest.raises(flow.FlowError):
        flow.route_counts(json.dumps(metrics))


@pytest.mark.parametrize("text", ['{"detailedroute__route__drc_errors": 3,', "[3, 2]", "N/A"])
def test_route_json_not_metrics_fails(text):
    with pytest.raises(flow.FlowError):
        flow.route_counts(text)


@pytest.mark.parametrize("old,new", [
    ("Number of violations", "Violations"),
    ("net violations", "nets"),
    ("Number of violations = 3.", "Number of violations = three."),
])
def test_route_log_without_counts_fails(tmp_path, old, new):
    with pytest.raises(flow.FlowError):
        flow.route_log_counts(variant(tmp_path, ROUTE_LOG, old, new).read_text())


# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

def test_corner_slacks():
    assert flow.corner_slacks(STA_LOG.read_text()) == (2.7570999597100054, -0.0421)


@pytest.mark.parametrize("values", [(-0.2, 0.1), (0.1, -0.2)])
def test_worst_of_two_in_either_order(values):
    assert flow.worst(*values) == -0.2


def test_figures_take_the_worst_corner():
    figures = printed(flow.figures(SLACKS, 0, 0))
    assert list(figures) == [
        "setup_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_slow_ns", "hold_slack_fast_ns",
        "setup_slack_ns", "hold_slack_ns", "route_drc_errors", "antenna_violations", "route_violations"]
    assert float(figures["setup_slack_ns"]) == 0.8
    assert float(figures["hold_slack_ns"]) == -0.05
    assert figures["route_violations"] == "0"


def test_small_negative_slack_keeps_its_sign():
    figures = printed(flow.figures({"slow": (-4e-5, 0.1), "fast": (0.2, 0.1)}, 0, 0))
    assert float(figures["setup_slack_ns"]) < 0


@pytest.mark.parametrize("old,new", [
    ("worst_hold_slack_ns = -0.0421\n", ""),
    ("worst_setup_slack_ns = 2.7570999597100054", "worst_setup_slack_ns = 2.75.7"),
    ("worst_setup_slack_ns = 2.7570999597100054", "worst_setup_slack_ns = "),
    ("worst_hold_slack_ns = -0.0421", "worst_hold_slack_ns = nan"),
    ("worst_hold_slack_ns = -0.0421", "worst_hold_slack_ns = 1.0000000433293989e+39"),
    ("worst_hold_slack_ns = -0.0421", "worst_hold_slack_ns = -0.0421\nworst_hold_slack_ns = 0.1"),
])
def test_bad_slack_report_fails(tmp_path, old, new):
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(variant(tmp_path, STA_LOG, old, new).read_text())


# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------

def test_derates():
    assert flow.derates(FINAL_SDC.read_text()) == (0.95, 1.05)


@pytest.mark.parametrize("old,new", [
    ("set_timing_derate -late 1.0500\n", ""),
    ("-early 0.9500", "-early O.95"),
])
def test_bad_derate_fails(tmp_path, old, new):
    with pytest.raises(flow.FlowError):
        flow.derates(variant(tmp_path, FINAL_SDC, old, new).read_text())


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

def test_power_total_in_microwatts():
    assert flow.power_total_uw(POWER_JSON.read_text()) == pytest.approx(5.334533, abs=1e-6)


def test_power_total_is_not_a_group():
    report = json.loads(POWER_JSON.read_text())
    report["Total"]["total"] = 2 * report["Total"]["total"]
    report["Clock"]["total"] = 1.0
    assert flow.power_total_uw(json.dumps(report)) == pytest.approx(10.669066, abs=1e-6)


@pytest.mark.parametrize("value", ["5.3e-06", "5.3e-06x", None, True, -5.3e-06, 0.0, [5.3e-06]])
def test_garbled_power_total_fails(value):
    report = json.loads(POWER_JSON.read_text())
    report["Total"]["total"] = value
    with pytest.raises(flow.FlowError):
        flow.power_total_uw(json.dumps(report))


@pytest.mark.parametrize("change", ["no Total", "no total", "not json", "list"])
def test_power_report_without_total_fails(change):
    report = json.loads(POWER_JSON.read_text())
    if change == "no Total":
        del report["Total"]
    elif change == "no total":
        del report["Total"]["total"]
    text = json.dumps(report)
    if change == "not json":
        text = text[:-2]
    elif change == "list":
        text = "[5.3e-06]"
    with pytest.raises(flow.FlowError):
        flow.power_total_uw(text)


def test_annotated_pins():
    assert flow.annotated_pins(POWER_LOG.read_text()) == 711


@pytest.mark.parametrize("old,new", [
    ("unannotated     0", "unannotated     3"),
    ("vcd           711", "vcd           0"),
    ("vcd           711\n", ""),
    ("unannotated     0\n", ""),
    ("vcd           711", "vcd           7l1"),
    ("unannotated     0", "unannotated     0\nunannotated     0"),
])
def test_incomplete_annotation_fails(tmp_path, old, new):
    with pytest.raises(flow.FlowError):
        flow.annotated_pins(variant(tmp_path, POWER_LOG, old, new).read_text())


def test_stream_figures():
    stream = flow.stream_figures(POWER_RUN.read_text())
    assert stream == {"power_done_cycles": 4229, "power_code": 63, "power_stream_cycles": 2000,
                      "power_raw_bit_toggles": 971}


@pytest.mark.parametrize("old,new", [
    ("power_raw_bit_toggles = 971\n", ""),
    ("power_stream_cycles = 2000", "power_stream_cycles = 2k"),
    ("power_stream_cycles = 2000", "power_stream_cycles = 0"),
    ("power_raw_bit_toggles = 971", "power_raw_bit_toggles = 2001"),
    ("power_code = 63", "power_code = -1"),
])
def test_bad_power_run_fails(tmp_path, old, new):
    with pytest.raises(flow.FlowError):
        flow.stream_figures(variant(tmp_path, POWER_RUN, old, new).read_text())


def test_power_figures_follow_the_slack():
    stream = flow.stream_figures(POWER_RUN.read_text())
    figures = printed(flow.figures(SLACKS, 0, 0, (5.334533, stream)))
    assert list(figures)[-3:] == ["logic_power_uw", "logic_power_stream_cycles",
                                  "logic_power_raw_bit_activity"]
    assert float(figures["logic_power_uw"]) == pytest.approx(5.334533, rel=1e-5)
    assert figures["logic_power_stream_cycles"] == "2000"
    assert float(figures["logic_power_raw_bit_activity"]) == pytest.approx(0.4855)


# ------------------------------------------------------------------------------
# Files and exit
# ------------------------------------------------------------------------------

def test_empty_report_fails(tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text("\n")
    with pytest.raises(flow.FlowError, match="empty"):
        flow.read_text(path)


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="cannot read"):
        flow.read_text(tmp_path / "6_report.json")


def test_failure_prints_no_figure():
    environment = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    done = subprocess.run([sys.executable, str(ROOT / "flow" / "flow.py")], env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""
    assert len(done.stderr.strip().splitlines()) == 1
