# ============================================================================
# test_flow.py  report parsing of the search logic's flow
# ============================================================================

import os
import shutil
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import flow  # noqa: E402
from flow import FlowError  # noqa: E402

CASES = os.path.join(HERE, "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def run_folder(tmp_path, route="flow_route_repaired.log", drc="flow_drc_two.rpt",
               slow="flow_timing_slow.log", fast="flow_timing_fast.log"):
    logs = tmp_path / "logs" / flow.STAGES
    reports = tmp_path / "reports" / flow.STAGES
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(os.path.join(CASES, route), logs / "5_2_route.log")
    shutil.copy(os.path.join(CASES, drc), reports / "5_route_drc.rpt")
    shutil.copy(os.path.join(CASES, slow), tmp_path / "timing_slow.log")
    shutil.copy(os.path.join(CASES, fast), tmp_path / "timing_fast.log")
    return tmp_path


# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

def test_last_router_and_antenna_counts_are_added():
    log = case("flow_route_repaired.log")
    assert flow.router_violations(log) == 2
    assert flow.antenna_violations(log) == 1
    assert flow.drc_entries(case("flow_drc_two.rpt")) == 2
    assert flow.violations(log, case("flow_drc_two.rpt")) == 3


def test_clean_route_with_empty_report():
    assert flow.violations(case("flow_route_clean.log"), "") == 0


def test_report_and_log_must_agree():
    with pytest.raises(FlowError):
        flow.violations(case("flow_route_clean.log"), case("flow_drc_two.rpt"))
    with pytest.raises(FlowError):
        flow.violations(case("flow_route_repaired.log"), "")


def test_router_must_finish():
    log = case("flow_route_clean.log").replace("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(FlowError):
        flow.router_violations(log)


def test_missing_antenna_check_fails():
    log = case("flow_route_clean.log")
    with pytest.raises(FlowError):
        flow.antenna_violations(log.split("[INFO DRT-0198]")[0])
    kept = [line for line in log.splitlines() if "ANT-0002" not in line]
    with pytest.raises(FlowError):
        flow.antenna_violations("\n".join(kept))


def test_garbled_counts_fail():
    log = case("flow_route_clean.log")
    with pytest.raises(FlowError):
        flow.router_violations(log.replace("Number of violations = 0.", "Number of violations = O."))
    with pytest.raises(FlowError):
        flow.antenna_violations(log.replace("Found 0 net violations.", "Found -1 net violations."))


def test_garbled_drc_report_fails():
    with pytest.raises(FlowError):
        flow.drc_entries("router stopped early\n")
    with pytest.raises(FlowError):
        flow.drc_entries("\tsrcs: net:a\n")


# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------

def test_known_slacks():
    assert flow.slacks(case("flow_timing_slow.log")) == pytest.approx((48.4807, 0.3325))
    assert flow.slacks(case("flow_timing_fast.log")) == pytest.approx((-0.2150, 0.1096))


def test_worst_in_both_orders():
    assert flow.worst(48.4807, 0.3325) == pytest.approx(0.3325)
    assert flow.worst(-0.2150, 0.1096) == pytest.approx(-0.2150)


@pytest.mark.parametrize("line, replacement", [
    ("worst slack min 0.3325\n", ""),
    ("worst slack max 48.4807\n", "worst slack max 48.4807\nworst slack max 12.0\n"),
    ("worst slack min 0.3325", "worst slack min INF"),
    ("worst slack max 48.4807", "worst slack max 48.48.07"),
])
def test_missing_or_garbled_slack_fails(line, replacement):
    text = case("flow_timing_slow.log").replace(line, replacement)
    with pytest.raises(FlowError):
        flow.slacks(text)


def test_parasitics_on_every_wired_driver():
    text = case("flow_timing_slow.log")
    flow.annotation(text)
    with pytest.raises(FlowError):
        flow.annotation(text.replace("dangling output clkload2/Y\n", ""))
    with pytest.raises(FlowError):
        flow.annotation(text.replace("annotation end\n", ""))
    with pytest.raises(FlowError):
        flow.annotation(text.replace("Found 0 partially", "Found 2 partially"))


def test_size():
    assert flow.size(case("flow_timing_slow.log")) == (106, pytest.approx(1872.0))


# ----------------------------------------------------------------------------
# Whole run
# ----------------------------------------------------------------------------

def test_figures_of_a_run(tmp_path):
    result = flow.figures(run_folder(tmp_path))
    assert result["violations"] == 3
    assert result["slack_slow_ns"] == pytest.approx(0.3325)
    assert result["slack_fast_ns"] == pytest.approx(-0.2150)
    assert result["hold_fast_ns"] == pytest.approx(0.1096)
    assert result["cells"] == 106


def test_corners_are_not_swapped(tmp_path):
    result = flow.figures(run_folder(tmp_path, slow="flow_timing_fast.log", fast="flow_timing_slow.log"))
    assert result["slack_slow_ns"] == pytest.approx(-0.2150)
    assert result["slack_fast_ns"] == pytest.approx(0.3325)


def test_missing_report_fails(tmp_path, capsys):
    folder = run_folder(tmp_path)
    os.remove(folder / "timing_fast.log")
    assert flow.main(["flow.py", str(folder)]) == 1
    assert "timing_fast.log" in capsys.readouterr().err
