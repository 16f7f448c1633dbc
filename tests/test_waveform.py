import numpy as np
import pytest

from yucan import function, kick, waveform
from yucan.bands import CENTRE_HZ
from yucan.errors import YucanError

STEP = 5e-12


def window(start=60e-9, length=20e-9):
    return start + STEP * np.arange(round(length / STEP))


# RINGING

def test_ringing_of_a_decaying_tone_on_an_offset():
    time = np.linspace(200e-9, 220e-9, 4001)
    values = 0.9 + 3e-3 * np.exp(-(time - 200e-9) / 5e-9) * np.sin(2 * np.pi * 2.6e9 * time)
    assert waveform.ringing(time, values) == pytest.approx(3e-3, rel=0.05)


def test_ringing_uses_the_time_weighted_mean():
    # Dense points on the low half would pull a plain average down and double the reading.
    time = np.concatenate([np.linspace(0, 1, 1001)[:-1], np.linspace(1, 2, 11)])
    values = np.where(time < 1, -1e-3, 1e-3)
    assert waveform.ringing(time, values) == pytest.approx(1e-3, rel=0.02)


@pytest.mark.parametrize("sign", [1, -1])
def test_ringing_reads_the_larger_swing_on_either_side(sign):
    # Half-waves of 1 mV on one side and 3 mV on the other pull the mean 2/pi mV towards the larger side, so
    # the larger swing reads 3 - 2/pi mV and the smaller 1 + 2/pi mV.
    time = np.linspace(0, 10 / 2.5e9, 10001)
    tone = np.sin(2 * np.pi * 2.5e9 * time)
    values = 0.9 + sign * np.where(tone > 0, 1e-3, 3e-3) * tone
    assert waveform.ringing(time, values) == pytest.approx(3e-3 - 2e-3 / np.pi, rel=1e-3)


def test_ringing_of_a_quiet_output_is_zero():
    time = np.linspace(0, 1e-9, 100)
    assert waveform.ringing(time, np.full(100, 0.9)) == pytest.approx(0, abs=1e-15)


@pytest.mark.parametrize("time, values", [
    (np.linspace(0, 1, 4), np.zeros(4)),
    (np.linspace(0, 1, 50), np.append(np.zeros(49), np.nan)),
    (np.linspace(1, 0, 50), np.zeros(50)),
    (np.linspace(0, 1, 50), np.zeros(49)),
])
def test_garbled_waveforms_raise(time, values):
    with pytest.raises(YucanError):
        waveform.ringing(time, values)


# TONES

def test_two_tones_are_told_apart():
    time = window()
    values = 0.3 * np.sin(2 * np.pi * CENTRE_HZ["wlan"] * time) + 0.03 * np.cos(2 * np.pi * CENTRE_HZ["wimax"] * time + 1)
    assert waveform.tone_amplitude(time, values, CENTRE_HZ["wlan"]) == pytest.approx(0.3, rel=1e-6)
    assert waveform.tone_amplitude(time, values, CENTRE_HZ["wimax"]) == pytest.approx(0.03, rel=1e-6)


@pytest.mark.parametrize("band, passed, rejected", [("wlan", 0.3, 0.03), ("wimax", 0.03, 0.3)])
def test_selectivity_is_passed_over_rejected(band, passed, rejected):
    time = window()
    values = passed * np.sin(2 * np.pi * CENTRE_HZ[band] * time)
    other = "wimax" if band == "wlan" else "wlan"
    values += rejected * np.sin(2 * np.pi * CENTRE_HZ[other] * time)
    assert function.selectivity_db(time, values, band) == pytest.approx(20 * np.log10(passed / rejected), abs=1e-6)


def test_selectivity_reads_only_its_window():
    # A longer record keeps WINDOW_S from the start given; the rest holds a loud rejected tone that must not count.
    time = 60e-9 + function.STEP_S * np.arange(round(60e-9 / function.STEP_S))
    start = time[0] + 20e-9
    values = 0.1 * np.sin(2 * np.pi * CENTRE_HZ["wlan"] * time) + 0.01 * np.sin(2 * np.pi * CENTRE_HZ["wimax"] * time)
    outside = (time < start) | (time >= start + function.WINDOW_S)
    values[outside] += np.sin(2 * np.pi * CENTRE_HZ["wimax"] * time[outside])
    assert function.selectivity_db(*function.window(time, values, start), "wlan") == pytest.approx(20.0, abs=1e-6)
    with pytest.raises(YucanError):
        function.window(time, values, time[-1] - function.WINDOW_S / 2)


def test_a_record_of_broken_cycles_raises():
    time = window(length=19.9e-9)
    with pytest.raises(YucanError):
        waveform.tone_amplitude(time, np.sin(2 * np.pi * 2.45e9 * time), 2.45e9)


def test_an_uneven_grid_raises():
    time = window()
    time[5] += STEP / 3
    with pytest.raises(YucanError):
        waveform.tone_amplitude(time, np.zeros_like(time), 2.45e9)


# KICK CASES

def test_kick_cases_hold_the_weakest_the_top_code_and_the_trimmed_point():
    class Choice:
        def __init__(self, code, vtune):
            self.code, self.vtune = code, vtune

    weakest = {"wlan": ("wlan", 2, 1.8, kick.HIGH_TAIL), "wimax": ("wimax", 3, 0.9, kick.HIGH_TAIL)}
    chosen = kick.cases({"wlan": Choice(1, 1.2), "wimax": Choice(3, 0.9)}, weakest)

    assert chosen == [("wlan", 3, 1.2, kick.HIGH_TAIL), ("wlan", 2, 1.8, kick.HIGH_TAIL), ("wlan", 1, 1.2, 1.0),
                      ("wimax", 3, 0.9, kick.HIGH_TAIL), ("wimax", 3, 0.9, 1.0)]


# PHASORS

@pytest.mark.parametrize("amplitude, phase", [(0.3, 0.7), (0.02, -2.1)])
def test_phasor_of_a_tone_on_an_offset_over_broken_cycles(amplitude, phase):
    # 30 ns holds 73.5 cycles of 2.45 GHz; a neighbouring tone 30 dB down moves the reading by little
    time = 30e-9 + STEP * np.arange(round(30e-9 / STEP))
    values = 0.9 + amplitude * np.cos(2 * np.pi * 2.45e9 * time + phase)
    found = waveform.tone_phasor(time, values, 2.45e9)
    assert abs(found) == pytest.approx(amplitude, rel=1e-9) and np.angle(found) == pytest.approx(phase, abs=1e-9)
    values += amplitude * 0.03 * np.sin(2 * np.pi * 2.6e9 * time)
    assert abs(waveform.tone_phasor(time, values, 2.45e9)) == pytest.approx(amplitude, rel=2e-3)


def test_phasor_of_a_sine_lags_its_cosine():
    time = STEP * np.arange(2000)
    assert waveform.tone_phasor(time, np.sin(2 * np.pi * 2.6e9 * time), 2.6e9) == pytest.approx(-1j, abs=1e-9)


def test_phasor_needs_a_cycle_and_clean_data():
    time = STEP * np.arange(50)
    with pytest.raises(YucanError):
        waveform.tone_phasor(time, np.sin(2 * np.pi * 2.45e9 * time), 2.45e9)
    time = STEP * np.arange(2000)
    values = np.sin(2 * np.pi * 2.45e9 * time)
    values[7] = np.nan
    with pytest.raises(YucanError):
        waveform.tone_phasor(time, values, 2.45e9)
