"""Reading of the detailed router's log and the corner timing reports in flow/run.py."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)

ROUTE = (CASES / "route.log").read_text()
SLOW = (CASES / "timing_slow.rpt").read_text()
FAST = (CASES / "timing_fast.rpt").read_text()


def test_known_answer():
    assert run.figures(ROUTE, SLOW, FAST) == {
        "route_violations": 3, "setup_slack_ns": -3.326, "hold_slack_ns": 0.056,
        "cell_area_um2": 102422.88, "cells": 7981}


def test_last_iteration_counts_in_either_order():
    assert run.route_violations(ROUTE.replace("= 3.", "= 0.")) == 0
    clean_then_dirty = ROUTE.replace("= 2482.", "= 0.")
    assert run.route_violations(clean_then_dirty) == 3


def test_count_after_completion_is_not_read():
    text = ROUTE + "[INFO DRT-0199]   Number of violations = 7.\n"
    assert run.route_violations(text) == 3


def test_setup_from_slow_and_hold_from_fast():
    swapped = run.figures(ROUTE, SLOW.replace("max -3.326", "max 0.5").replace("min 0.241", "min -0.2"), FAST)
    assert swapped["setup_slack_ns"] == 0.5
    assert swapped["hold_slack_ns"] == 0.056
    fast_worse = run.figures(ROUTE, SLOW, FAST.replace("max 1.631", "max -9.0").replace("min 0.056", "min -0.3"))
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
        run.figures(ROUTE, SLOW, FAST.replace("cells 7981", "cells 7980"))


def test_missing_flow_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nothing"))
    with pytest.raises(run.FlowError):
        run.flow(tmp_path)
