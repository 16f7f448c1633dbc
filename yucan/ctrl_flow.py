import json
import math
import os
import re
import resource
import shutil
import sys
import time
from pathlib import Path

from yucan.ctrl_bench import run_logged, work_folder
from yucan.errors import YucanError

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow/ctrl/config.mk"
TIMING_SCRIPT = ROOT / "flow/ctrl/final_timing.tcl"
STAGE = "sky130hd/yucan_ctrl/base"
FLOW_FOLDERS = ("logs", "objects", "reports", "results")
CORNERS = ("slow", "fast")
KINDS = ("setup", "hold")
THREADS = 1
FINISH_METRICS = {"setup": "finish__timing__setup__ws", "hold": "finish__timing__hold__ws"}
AGREEMENT_NS = 0.0005

CORNER_SLACK = re.compile(r"^corner_slack\b.*$", re.M)
CORNER_SLACK_FIELDS = re.compile(r"corner_slack (\w+) (\w+) (\S+)")
FLOW_SLACK = re.compile(r"^flow_slack\b.*$", re.M)
FLOW_SLACK_FIELDS = re.compile(r"flow_slack (\w+) (\S+)")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", re.M)
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
VIOLATION = re.compile(r"^violation type: ", re.M)
TOOL_ERROR = re.compile(r"^(Error: |\[ERROR )", re.M)


# FLOW

def make_command(flow_home, work, *goals):
    return ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
            f"NUM_CORES={THREADS}", *goals]


def run_flow(folder, environment):
    flow_home = Path(environment.get("FLOW_HOME", ""))
    if not environment.get("FLOW_HOME") or not (flow_home / "Makefile").is_file():
        raise YucanError(f"FLOW_HOME does not hold the flow's Makefile: {environment.get('FLOW_HOME')!r}")
    if not environment.get("PDK_ROOT"):
        raise YucanError("not set: PDK_ROOT")

    # Earlier results would let make skip steps, so every run starts from an empty tree.
    for name in FLOW_FOLDERS:
        shutil.rmtree(folder / name, ignore_errors=True)

    run_logged(make_command(flow_home, folder, "finish"), folder, folder / "flow.log")

    # The stock 'run' target pipes openroad through tee and loses its exit code, so the log is read for errors.
    timing = make_command(flow_home, folder, "run", f"RUN_SCRIPT={TIMING_SCRIPT}", "RUN_LOG_NAME_STEM=timing")
    run_logged(timing, folder, folder / "timing_make.log")
    return folder / "logs" / STAGE


# REPORTS

def slack_value(path, text, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise YucanError(f"{path}: not a number in {text!r}") from None
    # OpenSTA gives an unconstrained check a slack of 1e30.
    if not math.isfinite(number) or abs(number) >= 1e20:
        raise YucanError(f"{path}: no timed path behind {text!r}")
    return number


def read_timing_log(path):
    path = Path(path)
    if not path.is_file():
        raise YucanError(f"{path}: no timing log")
    text = path.read_text(errors="replace")
    errors = TOOL_ERROR.findall(text)
    if errors:
        raise YucanError(f"{path}: the timing run reported {len(errors)} errors")
    return path, text


def read_slacks(path):
    """Worst setup and hold slack in ns over the slow and fast corners, from the final timing log."""
    path, text = read_timing_log(path)
    slacks = {}
    for line in CORNER_SLACK.findall(text):
        match = CORNER_SLACK_FIELDS.fullmatch(line.strip())
        if not match or match[1] not in CORNERS or match[2] not in KINDS:
            raise YucanError(f"{path}: garbled line {line.strip()!r}")
        key = (match[1], match[2])
        if key in slacks:
            raise YucanError(f"{path}: two {match[2]} slacks at the {match[1]} corner")
        slacks[key] = slack_value(path, line.strip(), match[3])

    missing = [f"{kind} at {corner}" for corner in CORNERS for kind in KINDS if (corner, kind) not in slacks]
    if missing:
        raise YucanError(f"{path}: no slack for " + ", ".join(missing))
    return {kind: min(slacks[corner, kind] for corner in CORNERS) for kind in KINDS}


def read_flow_slacks(path):
    """Worst setup and hold slack in ns that the timing script finds with the SPEF read as the finish step reads it."""
    path, text = read_timing_log(path)
    slacks = {}
    for line in FLOW_SLACK.findall(text):
        match = FLOW_SLACK_FIELDS.fullmatch(line.strip())
        if not match or match[1] not in KINDS:
            raise YucanError(f"{path}: garbled line {line.strip()!r}")
        if match[1] in slacks:
            raise YucanError(f"{path}: two {match[1]} slacks read as the flow reads them")
        slacks[match[1]] = slack_value(path, line.strip(), match[2])

    missing = [kind for kind in KINDS if kind not in slacks]
    if missing:
        raise YucanError(f"{path}: no flow_slack line for " + ", ".join(missing))
    return slacks


def read_finish_metrics(path):
    """Worst setup and hold slack in ns over both corners, from the metrics of the flow's finish step."""
    path = Path(path)
    if not path.is_file():
        raise YucanError(f"{path}: no finish metrics")
    try:
        metrics = json.loads(path.read_text(errors="replace"))
    except json.JSONDecodeError as error:
        raise YucanError(f"{path}: garbled metrics ({error})") from None
    if not isinstance(metrics, dict):
        raise YucanError(f"{path}: garbled metrics (no object at the top)")

    slacks = {}
    for kind, key in FINISH_METRICS.items():
        if key not in metrics:
            raise YucanError(f"{path}: no {key}")
        if isinstance(metrics[key], bool):
            raise YucanError(f"{path}: not a number in {key}")
        slacks[kind] = slack_value(path, f"{key}: {metrics[key]!r}", metrics[key])
    return slacks


def compare_with_flow(script, flow):
    """Raise unless the timing script, read as the flow reads, gives the flow's own slacks to the picosecond."""
    for kind in KINDS:
        difference = script[kind] - flow[kind]
        if abs(difference) > AGREEMENT_NS:
            raise YucanError(f"the timing script's {kind} slack, {script[kind]:.5f} ns with the SPEF read as the flow "
                             f"reads it, is {difference * 1000:+.2f} ps from the flow's own {flow[kind]:.5f} ns")


def read_route_violations(log, report):
    """The detailed router's final violation count, which must agree with its DRC report."""
    log, report = Path(log), Path(report)
    if not log.is_file():
        raise YucanError(f"{log}: no routing log")
    text = log.read_text(errors="replace")
    if ROUTE_DONE not in text:
        raise YucanError(f"{log}: detailed routing did not complete")
    counts = ROUTE_COUNT.findall(text)
    if not counts:
        raise YucanError(f"{log}: no violation count")
    if not counts[-1].isdigit():
        raise YucanError(f"{log}: garbled violation count {counts[-1]!r}")

    count = int(counts[-1])
    if not report.is_file():
        raise YucanError(f"{report}: no DRC report")
    listed = len(VIOLATION.findall(report.read_text(errors="replace")))
    if listed != count:
        raise YucanError(f"{report} lists {listed} violations where {log} counts {count}")
    return count


def main():
    started = time.monotonic()
    try:
        folder = work_folder(os.environ)
        logs = run_flow(folder, os.environ)
        slacks = read_slacks(logs / "timing.log")
        flow = read_finish_metrics(logs / "6_report.json")
        compare_with_flow(read_flow_slacks(logs / "timing.log"), flow)
        violations = read_route_violations(logs / "5_2_route.log", folder / "reports" / STAGE / "5_route_drc.rpt")
    except YucanError as error:
        print(f"yucan.ctrl_flow failed: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: {time.monotonic() - started:.0f} s wall, {usage.ru_utime + usage.ru_stime:.0f} s CPU", file=sys.stderr)
    offsets = {kind: (flow[kind] - slacks[kind]) * 1000 for kind in KINDS}
    print(f"flow's finish metrics, one SPEF read for both corners: setup {flow['setup']:.5f} ns "
          f"({offsets['setup']:+.2f} ps), hold {flow['hold']:.5f} ns ({offsets['hold']:+.2f} ps)", file=sys.stderr)

    # the rows hold the lower of the two, so the flow's shared SPEF read never makes a figure better
    worst = {kind: min(slacks[kind], flow[kind]) for kind in KINDS}
    print(f"setup_slack_ns = {worst['setup']:.4f}")
    print(f"hold_slack_ns = {worst['hold']:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
