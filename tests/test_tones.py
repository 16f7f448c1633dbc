import math

import numpy as np
import pytest

from yucan import tones
from yucan.errors import YucanError


def test_p1db_interpolates_the_one_db_point():
    powers = np.arange(-40, 1)
    gains = 15 - np.maximum(powers + 12, 0) * 0.5
    assert tones.p1db_dbm(powers, gains) == (pytest.approx(-10), "compression")

    # a gain that first rises a little is measured from the small-signal value, not from its peak
    gains = 15 + 0.2 * np.exp(-((powers + 8) / 3.0) ** 2) - np.maximum(powers + 6, 0)
    found, kind = tones.p1db_dbm(powers, gains)
    assert -5.1 < found < -4.9 and kind == "compression"

    # a gain that rises by 1 dB is an expansion point, at the same power as the fall would be
    assert tones.p1db_dbm(powers, 30 - gains) == (pytest.approx(found), "expansion")


def test_p1db_of_a_cubic_on_the_sweep_grid():
    # x - a3 x^3 compresses 1 dB where its amplitude is 0.3808 / sqrt(a3); on the 2 dB grid from -50 dBm
    # the interpolation stays within 0.15 dB of it
    a3 = 0.3808 ** 2 / tones.emf_volts(-20.0) ** 2
    powers = np.array(tones.POWERS_DBM)
    amplitude = np.array([tones.emf_volts(power) for power in powers])
    gains = 20 * np.log10(np.abs(1 - 0.75 * a3 * amplitude ** 2))
    found, kind = tones.p1db_dbm(powers[powers <= -16], gains[powers <= -16])
    assert found == pytest.approx(-20.0, abs=0.15) and kind == "compression"


def test_p1db_fails_without_compression_or_with_garbled_input():
    powers = np.arange(-40, 1)
    with pytest.raises(YucanError):
        tones.p1db_dbm(powers, np.full(len(powers), 15.0))
    gains = np.full(len(powers), 15.0)
    gains[3] = math.nan
    with pytest.raises(YucanError):
        tones.p1db_dbm(powers, gains)
    with pytest.raises(YucanError):
        tones.p1db_dbm(powers[::-1], np.full(len(powers), 15.0))


def test_sweep_stops_at_the_first_power_past_one_db():
    asked = []

    def measure(dbm):
        asked.append(dbm)
        return 20.0 - (1.5 if dbm >= -40 else 0.0)

    powers, gains = tones.sweep(measure)
    assert asked == [-60.0, -50.0, -48.0, -46.0, -44.0, -42.0, -40.0] and list(powers) == asked and gains[-1] == 18.5


def test_gain_of_one_tone():
    # an output of 5 times the emf into the load's half is a gain of 20 log10(5), whatever its phase
    time = tones.START_S + np.arange(round((tones.STOP_S - tones.START_S) / tones.STEP_S) + 1) * tones.STEP_S
    for dbm, scale, band in ((-40, 5.0, "wimax"), (-3, 2.5, "wlan"), (-3, 0.4, "wimax")):
        hz = 2.45e9 if band == "wlan" else 2.6e9
        rfout = 0.01 + scale * tones.emf_volts(dbm) / 2 * np.sin(2 * np.pi * hz * time + 0.4)
        assert tones.gain_db(time, rfout, band, dbm) == pytest.approx(20 * math.log10(scale), abs=1e-6)
    with pytest.raises(YucanError):
        tones.gain_db(time[:-1], rfout[:-1], "wimax", -3)
    with pytest.raises(YucanError):
        tones.gain_db(time - 1e-9, rfout, "wimax", -3)


def test_emf_of_one_milliwatt():
    # 1 mW available from 50 ohm is 0.316 V peak across the load, twice that of emf
    assert tones.emf_volts(0.0) == pytest.approx(2 * math.sqrt(2 * 50 * 1e-3))
    assert tones.emf_volts(-20.0) == pytest.approx(tones.emf_volts(0.0) / 10)
