# ------------------------------------------------------------------------------
# test_flow_report.py  tests of the flow bench's report reading
# ------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)

ReportError = flow_run.ReportError


# ------------------------------------------------------------------------------
# Timing log of one corner
# ------------------------------------------------------------------------------

def test_known_timing_log():
    slacks = flow_run.parse_slacks(flow_run.read_report(CASES / "flow_timing_slow.log"))
    assert slacks == {"setup_slack_ns": 4.1873, "hold_slack_ns": 0.0962}


def test_negative_slack_keeps_its_sign():
    text = "setup_slack_ns = -0.2500\nhold_slack_ns = -0.0125\n"
    assert flow_run.parse_slacks(text) == {"setup_slack_ns": -0.25, "hold_slack_ns": -0.0125}


def test_missing_timing_log_fails(tmp_path):
    with pytest.raises(ReportError):
        flow_run.read_report(tmp_path / "timing_slow.log")


@pytest.mark.parametrize("text", [
    "",
    "setup_slack_ns = 4.1873\n",
    "hold_slack_ns = 0.0962\n",
    "setup_slack_ns = 4.18.73\nhold_slack_ns = 0.0962\n",
    "setup_slack_ns = nan\nhold_slack_ns = 0.0962\n",
    "setup_slack_ns = 4.1873\nhold_slack_ns = \n",
    "setup_slack_ns = 4.1873\nsetup_slack_ns = 3.0\nhold_slack_ns = 0.0962\n",
    "Error: sar_ctrl.sdc, 96 strobe_enable drives 2 pins\n",
])
def test_garbled_timing_log_fails(text):
    with pytest.raises(ReportError):
        flow_run.parse_slacks(text)


def test_untimed_design_fails():
    # OpenSTA's worst slack with no constrained path
    text = "setup_slack_ns = 1000000015047466219876688855040.0000\nhold_slack_ns = 0.0962\n"
    with pytest.raises(ReportError):
        flow_run.parse_slacks(text)


# ------------------------------------------------------------------------------
# Worst of the corners
# ------------------------------------------------------------------------------

SLOW = {"setup_slack_ns": 4.1873, "hold_slack_ns": 0.3310}
FAST = {"setup_slack_ns": 9.5020, "hold_slack_ns": 0.0962}


@pytest.mark.parametrize("corners", [
    {"slow": SLOW, "fast": FAST},
    {"fast": FAST, "slow": SLOW},
])
def test_worst_of_two_corners(corners):
    # setup binds at the slow corner and hold at the fast one
    assert flow_run.worst_slacks(corners) == {"setup_slack_ns": 4.1873, "hold_slack_ns": 0.0962}


@pytest.mark.parametrize("corners", [
    {"slow": FAST, "fast": SLOW},
    {"fast": SLOW, "slow": FAST},
])
def test_worst_of_two_corners_swapped(corners):
    assert flow_run.worst_slacks(corners) == {"setup_slack_ns": 4.1873, "hold_slack_ns": 0.0962}


def test_no_corner_fails():
    with pytest.raises(ReportError):
        flow_run.worst_slacks({})


# ------------------------------------------------------------------------------
# Detailed router log
# ------------------------------------------------------------------------------

def test_known_router_log():
    # the count after the last iteration, not the first or the largest
    assert flow_run.parse_violations(flow_run.read_report(CASES / "flow_route.log")) == 0


def test_router_ends_with_violations():
    text = ("[INFO DRT-0199]   Number of violations = 40.\n"
            "[INFO DRT-0199]   Number of violations = 3.\n")
    assert flow_run.parse_violations(text) == 3


def test_missing_router_log_fails(tmp_path):
    with pytest.raises(ReportError):
        flow_run.read_report(tmp_path / "5_2_route.log")


@pytest.mark.parametrize("text", [
    "",
    "[INFO DRT-0198] Complete detail routing.\n",
    "[INFO DRT-0199]   Number of violations = many.\n",
    "[INFO DRT-0199]   Number of violations = 0.\n[INFO DRT-0199]   Number of violations = -1.\n",
    "[INFO DRT-0199]   Number of violations = 2\x00\n",
])
def test_garbled_router_log_fails(text):
    with pytest.raises(ReportError):
        flow_run.parse_violations(text)
