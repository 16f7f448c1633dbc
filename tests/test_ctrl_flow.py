import os
import subprocess
import sys
from pathlib import Path

import pytest

from yucan import ctrl_flow
from yucan.errors import YucanError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


# FINAL TIMING

def test_worst_slacks_over_both_corners():
    slacks = ctrl_flow.read_slacks(CASES / "ctrl_timing.log")
    assert slacks == {"setup": 5.1355, "hold": 0.2558}


def test_worst_slacks_at_the_other_corners():
    slacks = ctrl_flow.read_slacks(CASES / "ctrl_timing_fast_setup.log")
    assert slacks == {"setup": 5.9875, "hold": 0.3120}


@pytest.mark.parametrize("name, message", [
    ("ctrl_timing_missing.log", "no timing log"),
    ("ctrl_timing_no_hold.log", "no slack for hold at fast"),
    ("ctrl_timing_twice.log", "two setup slacks at the slow corner"),
    ("ctrl_timing_garbled.log", "not a number"),
    ("ctrl_timing_unconstrained.log", "no timed path"),
    ("ctrl_timing_error.log", "reported 1 errors"),
])
def test_bad_timing_log_raises(name, message):
    with pytest.raises(YucanError, match=message):
        ctrl_flow.read_slacks(CASES / name)


# AGREEMENT WITH THE FLOW

def test_slacks_read_as_the_flow_reads():
    assert ctrl_flow.read_flow_slacks(CASES / "ctrl_timing.log") == {"setup": 5.13548, "hold": 0.25355}
    assert ctrl_flow.read_flow_slacks(CASES / "ctrl_timing_fast_setup.log") == {"setup": 5.98631, "hold": 0.31288}


@pytest.mark.parametrize("name, message", [
    ("ctrl_timing_missing.log", "no timing log"),
    ("ctrl_timing_no_hold.log", "no flow_slack line for setup, hold"),
    ("ctrl_timing_flow_garbled.log", "garbled line"),
    ("ctrl_timing_flow_twice.log", "two hold slacks"),
    ("ctrl_timing_error.log", "reported 1 errors"),
])
def test_bad_flow_slacks_raise(name, message):
    with pytest.raises(YucanError, match=message):
        ctrl_flow.read_flow_slacks(CASES / name)


def test_finish_metrics():
    assert ctrl_flow.read_finish_metrics(CASES / "ctrl_finish.json") == {"setup": 5.13548, "hold": 0.253546}


@pytest.mark.parametrize("name, message", [
    ("ctrl_finish_missing.json", "no finish metrics"),
    ("ctrl_finish_no_hold.json", "no finish__timing__hold__ws"),
    ("ctrl_finish_garbled.json", "not a number"),
    ("ctrl_finish_cut.json", "garbled metrics"),
    ("ctrl_finish_unconstrained.json", "no timed path"),
])
def test_bad_finish_metrics_raise(name, message):
    with pytest.raises(YucanError, match=message):
        ctrl_flow.read_finish_metrics(CASES / name)


def test_agreement_within_a_picosecond():
    flow = ctrl_flow.read_finish_metrics(CASES / "ctrl_finish.json")
    ctrl_flow.compare_with_flow(ctrl_flow.read_flow_slacks(CASES / "ctrl_timing.log"), flow)


@pytest.mark.parametrize("script, message", [
    ({"setup": 5.13548, "hold": 0.25580}, r"hold slack.* \+2\.25 ps"),
    ({"setup": 5.13548, "hold": 0.25130}, r"hold slack.* -2\.25 ps"),
    ({"setup": 5.13700, "hold": 0.25355}, r"setup slack.* \+1\.52 ps"),
    ({"setup": 5.13400, "hold": 0.25355}, r"setup slack.* -1\.48 ps"),
])
def test_disagreement_raises(script, message):
    with pytest.raises(YucanError, match=message):
        ctrl_flow.compare_with_flow(script, {"setup": 5.13548, "hold": 0.253546})


# ROUTING

def test_clean_route(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    assert ctrl_flow.read_route_violations(CASES / "ctrl_route.log", report) == 0


def test_route_with_violations():
    assert ctrl_flow.read_route_violations(CASES / "ctrl_route_3.log", CASES / "ctrl_route_drc_3.rpt") == 3


@pytest.mark.parametrize("log, report, message", [
    ("ctrl_route_missing.log", "ctrl_route_drc_3.rpt", "no routing log"),
    ("ctrl_route_unfinished.log", "ctrl_route_drc_3.rpt", "did not complete"),
    ("ctrl_route_garbled.log", "ctrl_route_drc_3.rpt", "garbled"),
    ("ctrl_route_3.log", "ctrl_route_drc_missing.rpt", "no DRC report"),
    ("ctrl_route.log", "ctrl_route_drc_3.rpt", "lists 3 violations"),
])
def test_bad_route_raises(log, report, message):
    with pytest.raises(YucanError, match=message):
        ctrl_flow.read_route_violations(CASES / log, CASES / report)


# RUNS

def test_missing_signoff_dir_fails():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, "-m", "yucan.ctrl_flow"], cwd=ROOT, env=environment, capture_output=True,
                          text=True, timeout=60)
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr
    assert " = " not in done.stdout


def test_missing_flow_raises(tmp_path):
    with pytest.raises(YucanError, match="FLOW_HOME"):
        ctrl_flow.run_flow(tmp_path, {"FLOW_HOME": str(tmp_path)})


def test_missing_pdk_raises(tmp_path):
    (tmp_path / "Makefile").write_text("")
    with pytest.raises(YucanError, match="PDK_ROOT"):
        ctrl_flow.run_flow(tmp_path, {"FLOW_HOME": str(tmp_path)})
