import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("flow_run", Path(__file__).parent.parent / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)

ROUTE_LOG = """\
[INFO DRT-0199]   Number of violations = 89.
[INFO DRT-0199]   Number of violations = 17.
[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0198] Complete detail routing.
"""

DRC_REPORT = """\
violation type: Short
	srcs: net12 net40
	bbox = ( 10.1, 20.2 ) - ( 10.3, 20.4 ) on Layer met1
violation type: Metal Spacing
	srcs: net7
	bbox = ( 1.0, 2.0 ) - ( 1.1, 2.1 ) on Layer met2
violation type: Short
	srcs: net3 net4
	bbox = ( 5.0, 6.0 ) - ( 5.2, 6.2 ) on Layer met1
"""


# FIGURES
def test_figures_known_values():
    text = "setup_slow_ns = 7.8586\nhold_slow_ns = -0.0420\nantenna = 2\n"
    values = flow_run.figures(text, ["setup_slow_ns", "hold_slow_ns", "antenna"])
    assert values == {"setup_slow_ns": 7.8586, "hold_slow_ns": -0.042, "antenna": 2.0}


def test_figures_missing_line_fails():
    with pytest.raises(flow_run.FlowError):
        flow_run.figures("setup_slow_ns = 7.8\n", ["setup_slow_ns", "hold_slow_ns"])


def test_figures_garbled_value_fails():
    with pytest.raises(flow_run.FlowError):
        flow_run.figures("hold_fast_ns = -nan\n", ["hold_fast_ns"])


def test_figures_infinite_slack_fails():
    with pytest.raises(flow_run.FlowError):
        flow_run.figures("setup_fast_ns = 1e+30\n", ["setup_fast_ns"])


def test_figures_repeated_line_fails():
    with pytest.raises(flow_run.FlowError):
        flow_run.figures("cells = 268\ncells = 270\n", ["cells"])


# ROUTER VIOLATIONS
def test_route_drc_takes_last_count():
    assert flow_run.route_drc(ROUTE_LOG, DRC_REPORT) == 3


def test_route_drc_larger_report_wins():
    assert flow_run.route_drc("Number of violations = 1.\n", DRC_REPORT) == 3
    assert flow_run.route_drc("Number of violations = 5.\n", DRC_REPORT) == 5


def test_route_drc_clean():
    assert flow_run.route_drc("Number of violations = 0.\n", "") == 0


def test_route_drc_log_without_count_fails():
    with pytest.raises(flow_run.FlowError):
        flow_run.route_drc("[INFO DRT-0198] Complete detail routing.\n", "")


# WORST SLACK
def test_worst_slack_either_order():
    assert flow_run.worst_slack({"setup_slow_ns": 7.86, "hold_fast_ns": -0.12}) == -0.12
    assert flow_run.worst_slack({"hold_fast_ns": -0.12, "setup_slow_ns": 7.86}) == -0.12
    assert flow_run.worst_slack({"hold_fast_ns": 0.25, "setup_slow_ns": 0.5}) == 0.25


def test_worst_slack_empty_fails():
    with pytest.raises(flow_run.FlowError):
        flow_run.worst_slack({})


# FLOW VARIABLES
def test_make_variables():
    text = "SLOW_LIB_FILES: /kit/ss.lib\nRCX_RULES: /kit/rcx.rules\nmake: Nothing to be done.\n"
    assert flow_run.make_variables(text, ["SLOW_LIB_FILES", "RCX_RULES"]) == {
        "SLOW_LIB_FILES": "/kit/ss.lib", "RCX_RULES": "/kit/rcx.rules"}


def test_make_variables_empty_fails():
    with pytest.raises(flow_run.FlowError):
        flow_run.make_variables("FAST_LIB_FILES: \n", ["FAST_LIB_FILES"])
