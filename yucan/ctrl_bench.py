import os
import re
import subprocess
import sys
from pathlib import Path

from yucan.errors import YucanError

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ("rtl/yucan_ctrl.sv", "tests/ctrl/yucan_ctrl_tb.sv")
TOP = "yucan_ctrl_tb"
FAILURES_LINE = re.compile(r"^\s*failures\b")
FAILURES = re.compile(r"failures = (\d+)")
FAILURE = re.compile(r"^failure at \d+ ns: ")


# RUNS

def work_folder(environment):
    if not environment.get("SIGNOFF_DIR"):
        raise YucanError("not set: SIGNOFF_DIR")
    folder = Path(environment["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run_logged(command, folder, log, environment=None):
    """Run a tool in folder with its output in log; a tool that is missing or fails raises.

    No time limit is set here: a run that hangs is ended by signoff's own limit on the bench, which fails it.
    """
    with open(log, "w") as stream:
        try:
            done = subprocess.run(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL, stdout=stream,
                                  stderr=subprocess.STDOUT)
        except OSError as error:
            raise YucanError(f"{command[0]} did not start: {error}") from None
    if done.returncode != 0:
        raise YucanError(f"{command[0]} exited with code {done.returncode}; see {log}")
    return log


def simulate(folder, sources):
    missing = [str(path) for path in sources if not Path(path).is_file()]
    if missing:
        raise YucanError("missing: " + ", ".join(missing))
    compiled = folder / f"{TOP}.vvp"
    compiled.unlink(missing_ok=True)
    run_logged(["iverilog", "-g2012", "-s", TOP, "-o", str(compiled), *map(str, sources)], folder,
               folder / "iverilog.log")
    return run_logged(["vvp", "-n", str(compiled)], folder, folder / "vvp.log")


# TESTBENCH LOG

def read_failures(path):
    """Return the count on the testbench's one 'failures = N' line, which must agree with its failure lines."""
    path = Path(path)
    if not path.is_file():
        raise YucanError(f"{path}: no simulation log")
    lines = path.read_text(errors="replace").splitlines()
    totals = [line.strip() for line in lines if FAILURES_LINE.match(line)]
    if not totals:
        raise YucanError(f"{path}: no 'failures = N' line")
    if len(totals) > 1:
        raise YucanError(f"{path}: {len(totals)} lines of failures where one was expected")
    match = FAILURES.fullmatch(totals[0])
    if not match:
        raise YucanError(f"{path}: garbled line {totals[0]!r}")

    count = int(match[1])
    listed = sum(1 for line in lines if FAILURE.match(line))
    if listed != count:
        raise YucanError(f"{path}: {listed} failure lines for a count of {count}")
    return count


def main():
    try:
        folder = work_folder(os.environ)
        failures = read_failures(simulate(folder, [ROOT / name for name in SOURCES]))
    except YucanError as error:
        print(f"yucan.ctrl_bench failed: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
