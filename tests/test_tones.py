import math

import numpy as np
import pytest

from yucan import linearity, model
from yucan.errors import YucanError


def test_p1db_interpolates_the_one_db_point():
    powers = np.arange(-40, 1)
    gains = 15 - np.maximum(powers + 12, 0) * 0.5
    assert linearity.p1db_dbm(powers, gains) == (pytest.approx(-10), "compression")

    # a gain that first rises a little is measured from the small-signal value, not from its peak
    gains = 15 + 0.2 * np.exp(-((powers + 8) / 3.0) ** 2) - np.maximum(powers + 6, 0)
    found, kind = linearity.p1db_dbm(powers, gains)
    assert -5.1 < found < -4.9 and kind == "compression"

    # a gain that rises by 1 dB is an expansion point, at the same power as the fall would be
    assert linearity.p1db_dbm(powers, 30 - gains) == (pytest.approx(found), "expansion")


def test_p1db_fails_without_compression_or_with_garbled_input():
    powers = np.arange(-40, 1)
    with pytest.raises(YucanError):
        linearity.p1db_dbm(powers, np.full(len(powers), 15.0))
    gains = np.full(len(powers), 15.0)
    gains[3] = math.nan
    with pytest.raises(YucanError):
        linearity.p1db_dbm(powers, gains)
    with pytest.raises(YucanError):
        linearity.p1db_dbm(powers[::-1], np.full(len(powers), 15.0))


def test_gain_of_one_tone():
    # an output of 5 times the emf into the load's half is a gain of 20 log10(5)
    points = round(linearity.TONE_WINDOW_S / model.TONE_STEP_S) + 1
    time = linearity.TONE_SETTLE_S + np.arange(points) * model.TONE_STEP_S
    for dbm, scale in ((-40, 5.0), (-3, 2.5)):
        rfout = scale * linearity.emf_volts(dbm) / 2 * np.sin(2 * np.pi * 2.6e9 * time)
        assert linearity.gain_db(time, rfout, "wimax", dbm) == pytest.approx(20 * math.log10(scale), abs=1e-6)
    with pytest.raises(YucanError):
        linearity.gain_db(time[:-1], rfout[:-1], "wimax", -3)
