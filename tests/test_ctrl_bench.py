import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from yucan import ctrl_bench, spice
from yucan.errors import YucanError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
PATCH = ROOT / "tests/faults/ctrl_band_before_qen.patch"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


def run_module(environment):
    return subprocess.run([sys.executable, "-m", "yucan.ctrl_bench"], cwd=ROOT, env=environment, capture_output=True,
                          text=True, timeout=120)


# TESTBENCH LOG

def test_clean_log_gives_zero():
    assert ctrl_bench.read_failures(CASES / "ctrl_bench_clean.log") == 0


def test_failed_log_gives_its_count():
    assert ctrl_bench.read_failures(CASES / "ctrl_bench_failed.log") == 2


@pytest.mark.parametrize("name, message", [
    ("ctrl_bench_missing.log", "no simulation log"),
    ("ctrl_bench_no_total.log", "no 'failures = N' line"),
    ("ctrl_bench_two_totals.log", "2 lines of failures"),
    ("ctrl_bench_garbled.log", "garbled"),
    ("ctrl_bench_count_mismatch.log", "1 failure lines for a count of 0"),
])
def test_bad_log_raises(name, message):
    with pytest.raises(YucanError, match=message):
        ctrl_bench.read_failures(CASES / name)


# RUNS

def test_missing_signoff_dir_fails():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    done = run_module(environment)
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr
    assert "failures" not in done.stdout


def test_missing_simulator_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(YucanError, match="did not start"):
        ctrl_bench.simulate(tmp_path, [ROOT / name for name in ctrl_bench.SOURCES])


def test_compile_error_raises(tmp_path):
    broken = tmp_path / "yucan_ctrl.sv"
    broken.write_text((ROOT / "rtl/yucan_ctrl.sv").read_text().replace("endmodule", ""))
    with pytest.raises(YucanError, match="iverilog exited"):
        ctrl_bench.simulate(tmp_path, [broken, ROOT / "tests/ctrl/yucan_ctrl_tb.sv"])


def test_bench_passes_on_the_rtl(tmp_path):
    done = run_module(os.environ | {"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["failures = 0"]


def test_bench_catches_the_planted_fault(tmp_path):
    (tmp_path / "rtl").mkdir()
    shutil.copy(ROOT / "rtl/yucan_ctrl.sv", tmp_path / "rtl")
    subprocess.run(["patch", "-p1", "-s", "-i", str(PATCH)], cwd=tmp_path, check=True)
    log = ctrl_bench.simulate(tmp_path, [tmp_path / "rtl/yucan_ctrl.sv", ROOT / "tests/ctrl/yucan_ctrl_tb.sv"])
    assert ctrl_bench.read_failures(log) > 0
    assert "QEN is 1 with BAND" in log.read_text()


# CO-SIMULATION

def test_cosim_deck_sequences_the_pins(tmp_path):
    subprocess.run(["iverilog", "-g2012", "-s", "yucan_ctrl_cosim", "-o", str(tmp_path / "yucan_ctrl_cosim.vvp"),
                    str(ROOT / "rtl/yucan_ctrl_cosim.sv"), str(ROOT / "rtl/yucan_ctrl.sv")], check=True)
    shutil.copy(CASES / "ctrl_cosim.sp", tmp_path)
    figures = {name: float(value) for name, value in FIGURE.findall(spice.run_ngspice(tmp_path / "ctrl_cosim.sp").read_text())}

    assert figures["band_reset_v"] == 0 and figures["qen_reset_v"] == 0
    # the pins move within one 100 ps tick of the wrapper, plus half of their 100 ps edge, after the clock
    assert 0 < figures["qen_latency_ns"] < 0.16
    assert 0 < figures["code0_latency_ns"] < 0.16
    assert figures["tail_off_before_flip_ns"] == pytest.approx(80, abs=0.1)
    assert figures["tail_off_after_flip_ns"] == pytest.approx(80, abs=0.1)
