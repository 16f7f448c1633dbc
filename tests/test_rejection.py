import numpy as np
import pytest

from yucan import board, rf, search
from yucan.bands import BANDS, CENTRE_HZ

NOTCH_OHMS, NOTCH_HENRY, NOTCH_FARAD = 5.0, 10e-9, 0.3747085e-12


def analytic_s21_db(hz):
    # A shunt Z across a 50 ohm line: S21 = 2Z / (2Z + 50).
    omega = 2 * np.pi * hz
    z = NOTCH_OHMS + 1j * omega * NOTCH_HENRY + 1 / (1j * omega * NOTCH_FARAD)
    return float(rf.db(2 * z / (2 * z + rf.PORT_OHMS)))


def test_notch_across_the_line(run_network):
    folder = run_network(["ports.spice", "notch.spice"], board.centre_commands("centres.txt"))
    (pair,) = board.read_centres(folder / "centres.txt", 1)

    expected = [analytic_s21_db(CENTRE_HZ[band]) for band in BANDS]
    assert pair == pytest.approx(expected, abs=1e-4)
    assert expected[1] == pytest.approx(rf.db(2 * 5 / (2 * 5 + 50)), abs=0.01)

    scores = search.score(lambda points: [pair] * len(points), [("wlan", 0, 0), ("wimax", 0, 0)])
    assert scores[("wlan", 0, 0)].rejection_db == pytest.approx(expected[0] - expected[1], abs=1e-4)
    assert scores[("wimax", 0, 0)].rejection_db == pytest.approx(expected[1] - expected[0], abs=1e-4)
    assert scores[("wlan", 0, 0)].rejection_db > 10
