from pathlib import Path

import pytest

from yucan import board, spice

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def run_network(tmp_path):
    """Run control commands on networks from tests/cases between ports like the board's; return the run's folder."""

    def run(files, commands, lines=(board.PORT1_SOURCE,)):
        deck = tmp_path / "network.sp"
        deck.write_text(spice.deck_text("network", [CASES / name for name in files], list(lines), commands))
        spice.run_ngspice(deck)
        return tmp_path

    return run
