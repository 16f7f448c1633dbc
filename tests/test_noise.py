import numpy as np
import pytest

from yucan import board, rf
from yucan.errors import YucanError

HOT_PAD = ["ports.spice", "pad_3db.spice"]
HZ = 2.45e9


def test_noise_figure_formula():
    source_noise = np.sqrt(4 * rf.BOLTZMANN * rf.REFERENCE_KELVIN * rf.PORT_OHMS)
    assert rf.noise_figure_db(0.0) == 0.0
    assert rf.noise_figure_db(source_noise) == pytest.approx(10 * np.log10(2), abs=1e-9)


def test_hot_pad_against_a_290_kelvin_source(run_network):
    # KLU is chosen first, as a header may do, and the bench's own solver line must win.
    lines = [".options klu", ".temp 85", board.PORT1_SOURCE, board.NOISE_SOLVER]
    folder = run_network(HOT_PAD, board.noise_commands(HZ, "noise.txt"), lines)
    nf = rf.noise_figure_db(board.read_input_noise(folder / "noise.txt", HZ))

    # F = 1 + (L - 1) T / 290 with L = 2; a source heated with the pad would give L, or 3.01 dB.
    kelvin = 85 + 273.15
    assert nf == pytest.approx(10 * np.log10(1 + kelvin / 290), abs=0.005)
    assert nf == pytest.approx(3.49, abs=0.01)


def test_noise_under_klu_fails_loudly(run_network):
    lines = [".options klu", ".temp 85", board.PORT1_SOURCE]
    with pytest.raises(YucanError, match="KLU"):
        run_network(HOT_PAD, board.noise_commands(HZ, "noise.txt"), lines)
