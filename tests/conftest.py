import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from yucan import board, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def printed_figures(stdout):
    """{name: [values]} of the "name = number" lines that a bench printed."""
    found = {}
    for line in stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            found.setdefault(match[1], []).append(float(match[2]))
    return found


@pytest.fixture
def run_network(tmp_path):
    """Run control commands on networks from tests/cases between ports like the board's; return the run's folder."""

    def run(files, commands, lines=(board.PORT1_SOURCE,)):
        deck = tmp_path / "network.sp"
        deck.write_text(spice.deck_text("network", [CASES / name for name in files], list(lines), commands))
        spice.run_ngspice(deck)
        return tmp_path

    return run


@pytest.fixture
def run_bench(tmp_path):
    """Run a command bench at tt on a stand-in for the circuit files in cells/, as signoff would run it."""

    def run(module, stand_in, seconds=300):
        environment = os.environ | {
            "SIGNOFF_HEADER": str(CASES / "standin_header.spice"),
            "SIGNOFF_NETLIST": str(CASES / "standin_leaves.spice"),
            "SIGNOFF_DIR": str(tmp_path),
            "SIGNOFF_VDD": "1.8",
            "SIGNOFF_TEMP": "27",
            "SIGNOFF_CORNER": "tt",
            "SIGNOFF_CMIX": "5e-13",
            "SIGNOFF_IREF": "1e-4",
            "YUCAN_DUT": str(CASES / stand_in),
            "OPENBLAS_NUM_THREADS": "1",
        }
        return subprocess.run([sys.executable, "-m", module], cwd=ROOT, env=environment, capture_output=True, text=True,
                              timeout=seconds)

    return run
