"""Reading of the detailed router's log and the corner timing and power reports in flow/run.py."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)

ROUTE = (CASES / "route.log").read_text()
TYPICAL = (CASES / "timing_typical.rpt").read_text()
SLOW = (CASES / "timing_slow.rpt").read_text()
FAST = (CASES / "timing_fast.rpt").read_text()
TOTAL_TYPICAL = "Total                1.2000e-03 2.0000e-04 3.4560e-06 1.4035e-03 100.0%"


def test_known_answer():
    assert run.figures(ROUTE, TYPICAL, SLOW, FAST) == {
        "route_violations": 3, "setup_slack_ns": -3.326, "hold_slack_ns": 0.056,
        "cell_area_um2": 102422.88, "cells": 7981,
        "logic_power_typical_mw": 1.4035, "logic_internal_typical_mw": 1.2,
        "logic_switching_typical_mw": 0.2, "logic_leakage_typical_uw": 3.456,
        "logic_power_slow_mw": 1.9476, "logic_internal_slow_mw": 1.5021,
        "logic_switching_slow_mw": 0.321, "logic_leakage_slow_uw": 124.5,
        "logic_power_fast_mw": 2.7797, "logic_internal_fast_mw": 2.331,
        "logic_switching_fast_mw": 0.44, "logic_leakage_fast_uw": 8.7}


def test_last_iteration_counts_in_either_order():
    assert run.route_violations(ROUTE.replace("= 3.", "= 0.")) == 0
    clean_then_dirty = ROUTE.replace("= 2482.", "= 0.")
    assert run.route_violations(clean_then_dirty) == 3


def test_count_after_completion_is_not_read():
    text = ROUTE + "[INFO DRT-0199]   Number of violations = 7.\n"
    assert run.route_violations(text) == 3


def test_setup_from_slow_and_hold_from_fast():
    swapped = run.figures(ROUTE, TYPICAL, SLOW.replace("max -3.326", "max 0.5").replace("min 0.241", "min -0.2"), FAST)
    assert swapped["setup_slack_ns"] == 0.5
    assert swapped["hold_slack_ns"] == 0.056
    fast_worse = run.figures(ROUTE, TYPICAL, SLOW, FAST.replace("max 1.631", "max -9.0").replace("min 0.056", "min -0.3"))
    assert fast_worse["setup_slack_ns"] == -3.326
    assert fast_worse["hold_slack_ns"] == -0.3


@pytest.mark.parametrize("text", [
    "",
    ROUTE.replace("[INFO DRT-0198] Complete detail routing.\n", ""),
    ROUTE.replace("Number of violations", "Number of violation"),
    ROUTE.replace("= 3.", "= three."),
])
def test_missing_or_garbled_route_log_fails(text):
    with pytest.raises(run.FlowError):
        run.route_violations(text)


@pytest.mark.parametrize("text", [
    "",
    SLOW.replace("== hold\nworst slack min 0.241\n", ""),
    SLOW.replace("== setup\n", ""),
    SLOW.replace("worst slack max -3.326", "worst slack max INF"),
    SLOW.replace("worst slack max -3.326", "worst slack max -3.326\nworst slack max 1.0"),
    SLOW.replace("worst slack min 0.241", "worst slack max 0.241"),
    SLOW.replace("corner slow", "corner fast"),
    SLOW.replace("cells 7981\n", ""),
    SLOW.replace("== checks\n", "== checks\nWarning: There are 4 unconstrained endpoints.\n"),
    SLOW.replace("== design", "Error: sta.tcl, 12 extraction failed\n== design"),
    SLOW + "== setup\nworst slack max 2.0\n",
])
def test_missing_or_garbled_timing_report_fails(text):
    with pytest.raises(run.FlowError):
        run.read_timing(text, "slow")


def test_corners_must_read_one_design():
    with pytest.raises(run.FlowError):
        run.figures(ROUTE, TYPICAL, SLOW, FAST.replace("cells 7981", "cells 7980"))
    with pytest.raises(run.FlowError):
        run.figures(ROUTE, TYPICAL.replace("cells 7981", "cells 7980"), SLOW, FAST)


def test_each_corner_reads_its_own_report():
    with pytest.raises(run.FlowError):
        run.figures(ROUTE, SLOW, TYPICAL, FAST)
    with pytest.raises(run.FlowError):
        run.figures(ROUTE, TYPICAL, FAST, SLOW)


def test_power_units():
    watts = run.read_timing(TYPICAL, "typical")["power"]
    assert watts == {"total": 1.4035e-3, "internal": 1.2e-3, "switching": 2e-4, "leakage": 3.456e-6}
    scaled = TYPICAL.replace(TOTAL_TYPICAL, "Total                1.2000e+00 2.0000e-01 3.4560e-03 1.4035e+00 100.0%")
    figures = run.figures(ROUTE, scaled, SLOW, FAST)
    assert figures["logic_power_typical_mw"] == 1403.5
    assert figures["logic_leakage_typical_uw"] == 3456.0


def test_power_total_from_total_row_not_a_group():
    changed = TYPICAL.replace("Clock                4.0000e-04", "Clock                9.0000e-04")
    assert run.figures(ROUTE, changed, SLOW, FAST)["logic_power_typical_mw"] == 1.4035


@pytest.mark.parametrize("text", [
    TYPICAL[:TYPICAL.index("== power")],
    TYPICAL.replace("Power (Watts)", "Power (mW)"),
    TYPICAL.replace("Group                  Internal", "Group                  Dynamic"),
    TYPICAL.replace(TOTAL_TYPICAL + "\n", ""),
    TYPICAL.replace(TOTAL_TYPICAL, TOTAL_TYPICAL.replace("1.4035e-03", "1.4035e-06")),
    TYPICAL.replace(TOTAL_TYPICAL, TOTAL_TYPICAL.replace("2.0000e-04", "2.0000e-01")),
    TYPICAL.replace(TOTAL_TYPICAL, TOTAL_TYPICAL.replace("3.4560e-06", "nan")),
    TYPICAL.replace(TOTAL_TYPICAL, TOTAL_TYPICAL.replace("3.4560e-06", "3.4560 uW")),
    TYPICAL.replace(TOTAL_TYPICAL, TOTAL_TYPICAL.replace(" 100.0%", "")),
    TYPICAL.replace(TOTAL_TYPICAL, "Total                0.0000e+00 0.0000e+00 0.0000e+00 0.0000e+00 100.0%"),
    TYPICAL.replace(TOTAL_TYPICAL, TOTAL_TYPICAL + "\n" + TOTAL_TYPICAL),
    TYPICAL.replace("Macro", "Memory"),
    TYPICAL.replace("Pad  ", "Warning: activity cannot be set on clock ports.\nPad  "),
    TYPICAL + "== power\n",
])
def test_missing_or_garbled_power_report_fails(text):
    with pytest.raises(run.FlowError):
        run.read_timing(text, "typical")


def test_missing_flow_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nothing"))
    with pytest.raises(run.FlowError):
        run.flow(tmp_path)
