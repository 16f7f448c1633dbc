import math

import numpy as np
import pytest

from yucan import fit, model
from yucan.errors import YucanError

HZ = np.linspace(2.3e9, 2.8e9, 11)
OMEGA = 2 * np.pi * HZ


def shunt(g, c, l, r):
    return g + 1j * OMEGA * c + 1 / (r + 1j * OMEGA * l)


def series(r, l, c):
    return r + 1j * OMEGA * l + 1 / (1j * OMEGA * c)


# ELEMENTS

def test_series_branch_with_and_without_a_coil():
    assert fit.series_rlc(HZ, series(20, 15e-9, 0.5e-12)) == pytest.approx((20, 15e-9, 0.5e-12), rel=1e-6)
    r, l, c = fit.series_rlc(HZ, 3 + 1 / (1j * OMEGA * 0.8e-12))
    assert (r, c) == pytest.approx((3, 0.8e-12), rel=1e-6) and abs(l) < 1e-15


def test_series_branch_without_capacitance_fails():
    with pytest.raises(YucanError):
        fit.series_rlc(HZ, 5 + 1j * OMEGA * 10e-9 + 1j / (OMEGA * 1e-12))


def test_shunt_with_coil_recovers_each_element():
    found = fit.shunt_with_coil(HZ, shunt(2e-3, 1.5e-12, 2.5e-9, 2.0))
    assert found == pytest.approx((2e-3, 1.5e-12, 2.5e-9, 2.0), rel=1e-3)

    # a negative conductance, as at a Q-enhanced notch node
    found = fit.shunt_with_coil(HZ, shunt(-6e-3, 4e-12, 0.85e-9, 2.1))
    assert found == pytest.approx((-6e-3, 4e-12, 0.85e-9, 2.1), rel=1e-3)


def test_shunt_without_a_coil_fails():
    with pytest.raises(YucanError):
        fit.shunt_with_coil(HZ, 1e-3 + 1j * OMEGA * 1e-12)
    with pytest.raises(YucanError):
        fit.shunt_with_coil(HZ, 1e-3 + 1j * OMEGA * 1e-12 + 1j / (OMEGA * 1e-9))


def test_shunt_given_coil():
    assert fit.shunt_given_coil(HZ, shunt(3e-3, 2e-12, 1e-9, 0.5), 1e-9, 0.5) == pytest.approx((3e-3, 2e-12), rel=1e-9)


@pytest.mark.parametrize("garbled", [np.nan, np.inf])
def test_garbled_data_fails(garbled):
    values = shunt(2e-3, 1.5e-12, 2.5e-9, 2.0)
    values[4] = garbled
    with pytest.raises(YucanError):
        fit.shunt_with_coil(HZ, values)
    with pytest.raises(YucanError):
        fit.series_rlc(HZ, values)


def test_short_or_mismatched_data_fails():
    with pytest.raises(YucanError):
        fit.series_rlc(HZ[:3], series(20, 15e-9, 0.5e-12)[:3])
    with pytest.raises(YucanError):
        fit.shunt_with_coil(HZ, shunt(2e-3, 1.5e-12, 2.5e-9, 2.0)[:-1])


# TWO-PORT

def test_pi_network_keeps_tank_and_notch_apart():
    tank, branch, notch = shunt(2e-3, 1.5e-12, 2.5e-9, 2.0), 1 / series(20, 15e-9, 0.5e-12), shunt(1e-3, 3.5e-12, 0.9e-9, 0.5)
    y = np.moveaxis(np.array([[tank + branch, -branch], [-branch, notch + branch]]), -1, 0)
    z = np.linalg.inv(y)
    found = fit.pi_network(fit.admittance(z[:, 0, 0], z[:, 0, 1], z[:, 1, 0], z[:, 1, 1]))
    for value, expected in zip(found, (tank, branch, notch)):
        assert np.allclose(value, expected, rtol=1e-9)

    # the notch drive's columns in place of the tank drive's give the network mirrored
    mirrored = fit.pi_network(fit.admittance(z[:, 1, 1], z[:, 1, 0], z[:, 0, 1], z[:, 0, 0]))
    assert np.allclose(mirrored[0], notch) and np.allclose(mirrored[2], tank)


def test_singular_impedance_fails():
    ones = np.ones(len(HZ), dtype=complex)
    with pytest.raises(YucanError):
        fit.admittance(ones, ones, ones, ones)


# INPUT STAGE AND FOLLOWER

def test_degeneration_and_gate_capacitance():
    assert fit.series_rl(HZ, 0.3 + 1j * OMEGA * 0.5e-9) == pytest.approx((0.3, 0.5e-9), rel=1e-9)
    assert fit.shunt_capacitance(HZ, 1j * OMEGA * 0.6e-12 + 1e-6) == pytest.approx(0.6e-12, rel=1e-9)
    with pytest.raises(YucanError):
        fit.series_rl(HZ, 0.3 + 1 / (1j * OMEGA * 1e-12))
    with pytest.raises(YucanError):
        fit.shunt_capacitance(HZ, 1 / (1j * OMEGA * 1e-9))


def test_input_drain_of_a_degenerated_pair():
    # with no gate capacitance, no gate bias current and a resistive degeneration, the drain is gm / (1 + gm rs)
    # for 1 V of emf, whatever the series path
    for gm, rs in ((40e-3, 10.0), (10e-3, 40.0)):
        drain = fit.input_drain(OMEGA, gm, 8.0, 7e-9, 3e-12, 1e-30, 0.0, rs, 1e30, 50.0)
        assert np.abs(drain) == pytest.approx(gm / (1 + gm * rs), rel=1e-9)


def stage(omega, gm):
    return fit.input_drain(omega, gm, 8.0, 7e-9, 3e-12, 0.6e-12, 0.5e-9, 0.3, 25e3, 50.0)


def test_transconductance_gives_the_drain_current():
    assert fit.transconductance(OMEGA, stage(OMEGA, 40e-3), stage) == pytest.approx(40e-3, rel=1e-6)

    # a drain current 10% up at some points and 10% down at as many others is the mean in dB
    scatter = np.where(np.arange(10) % 2, 1.1, 1 / 1.1)
    assert fit.transconductance(OMEGA[:10], stage(OMEGA[:10], 25e-3) * scatter, stage) == pytest.approx(25e-3, rel=1e-6)
    assert fit.transconductance(OMEGA, 2 * stage(OMEGA, 25e-3), stage) > 1.5 * 25e-3


def test_transconductance_out_of_reach_or_garbled_fails():
    with pytest.raises(YucanError):
        fit.transconductance(OMEGA, 1e3 * stage(OMEGA, 40e-3), stage)
    with pytest.raises(YucanError):
        fit.transconductance(OMEGA, np.zeros(len(OMEGA)), stage)
    drain = stage(OMEGA, 40e-3)
    drain[2] = np.nan
    with pytest.raises(YucanError):
        fit.transconductance(OMEGA, drain, stage)


def test_polynomial_ratios_keep_their_signs():
    x = np.linspace(-0.15, 0.15, 13)
    assert fit.polynomial_ratios(x, 1 + 2 * x + 0.5 * x ** 2 - 3 * x ** 3) == pytest.approx((0.25, -1.5), rel=1e-9)
    assert fit.polynomial_ratios(x, 2 * x - 0.5 * x ** 2 + 3 * x ** 3) == pytest.approx((-0.25, 1.5), rel=1e-9)


def test_polynomial_ratios_need_both_sides():
    x = np.linspace(0, 0.15, 7)
    with pytest.raises(YucanError):
        fit.polynomial_ratios(x, 2 * x)


def test_follower_needs_two_loads_and_recovers_gain_and_resistance():
    loads = [1 / 50 + 1j * OMEGA * 0.5e-12, 1 / 100 + 1j * OMEGA * 0.5e-12]
    runs = [(0.8 / (1 + 20 * load), load) for load in loads]
    gain, resistance = fit.follower(HZ, runs)
    assert gain == pytest.approx(0.8, rel=1e-3) and resistance == pytest.approx(20, abs=2e-3)
    with pytest.raises(YucanError):
        fit.follower(HZ, runs[:1])


def test_polynomial_from_the_constant_up():
    x = np.array([0.2, 0.5, 0.9, 1.3, 1.6])
    assert fit.polynomial(x, 3.5 - 0.4 * x + 0.1 * x ** 3, 3) == pytest.approx([3.5, -0.4, 0, 0.1], abs=1e-9)
    with pytest.raises(YucanError):
        fit.polynomial(x[:3], x[:3], 3)


# LARGE SIGNAL

@pytest.mark.parametrize("gs, cs", [((40e-3, 7e-3, 90e-3), (4.8e-12, -28e-12, 60e-12)),
                                    ((-7e-3, 90e-3, 40e-3), (-28e-12, 60e-12, 4.8e-12))])
def test_swing_law_recovers_each_term(gs, cs):
    omega = 2 * np.pi * 2.45e9
    amplitudes = np.array([0.004, 0.05, 0.1, 0.2, 0.28, 0.4])
    admittances = (1.07e-3 - 2.9e-3j) + sum((g + 1j * omega * c) * amplitudes ** (2 * power)
                                            for power, (g, c) in enumerate(zip(gs, cs), 1))
    expected = {f"{kind}{power}": value for kind, values in (("gs", gs), ("cs", cs))
                for power, value in enumerate(values, 1)}
    assert fit.swing_law(amplitudes, admittances, omega) == pytest.approx(expected, rel=1e-6)


def test_swing_law_needs_five_distinct_amplitudes_and_clean_data():
    omega = 2 * np.pi * 2.6e9
    amplitudes = np.array([0.01, 0.05, 0.1, 0.2, 0.3])
    admittances = 1e-3 + 0.04 * amplitudes ** 2
    assert fit.swing_law(amplitudes, admittances, omega)["gs1"] == pytest.approx(0.04, rel=1e-6)
    with pytest.raises(YucanError):
        fit.swing_law(amplitudes[:4], admittances[:4], omega)
    with pytest.raises(YucanError):
        fit.swing_law(np.array([0.01, 0.05, 0.05, 0.2, 0.3]), admittances, omega)
    with pytest.raises(YucanError):
        fit.swing_law(amplitudes, np.append(admittances[:4], np.nan), omega)
    with pytest.raises(YucanError):
        fit.swing_law(amplitudes, admittances, 0.0)


@pytest.mark.parametrize("first, second", [(-0.4, -1.2), (0.375, 0.0)])
def test_gain_law_against_the_input_amplitude(first, second):
    amplitudes = np.array([0.002, 0.05, 0.1, 0.2, 0.3, 0.45])
    gains = 0.44 * (1 + first * amplitudes ** 2 + second * amplitudes ** 4)
    assert fit.gain_law(amplitudes, gains) == pytest.approx({"fs1": first, "fs2": second}, abs=1e-9)


def test_gain_law_needs_four_amplitudes_and_a_gain():
    amplitudes = np.array([0.002, 0.05, 0.1, 0.2])
    with pytest.raises(YucanError):
        fit.gain_law(amplitudes[:3], np.full(3, 0.44))
    with pytest.raises(YucanError):
        fit.gain_law(amplitudes, np.zeros(4))
    with pytest.raises(YucanError):
        fit.gain_law(amplitudes, np.array([0.44, 0.44, np.nan, 0.43]))


# TWO TONES

def test_iip3_from_tone_amplitudes():
    assert fit.iip3_dbm(-30, 1.0, 0.01) == pytest.approx(-10)
    assert fit.iip3_dbm(-30, 0.5, 0.01) == pytest.approx(-30 + (20 * math.log10(50)) / 2)
    with pytest.raises(YucanError):
        fit.iip3_dbm(-30, 1.0, 0.0)


@pytest.mark.parametrize("dbm", [-30.0, -45.0])
def test_two_tone_iip3_of_a_cubic(dbm):
    # y = x - k x^3 on an emf of two tones: the intercept is at amplitude sqrt(4 / (3 k)) of the emf, whatever
    # the tones' level
    k = 5.0
    step = model.TONE_STEP_S
    time = np.arange(round(model.TONE_WINDOW_S / step)) * step + model.TONE_SETTLE_S
    volts = math.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10))
    low, high = model.tone_pair("wlan")
    x = volts * (np.sin(2 * np.pi * low * time) + np.sin(2 * np.pi * high * time))
    expected = 10 * math.log10((4 / (3 * k)) / (8 * 50) / 1e-3)
    assert model.two_tone_iip3(time, x - k * x ** 3, "wlan", dbm) == pytest.approx(expected, abs=0.1)
    assert model.two_tone_iip3(time, x - 2 * k * x ** 3, "wlan", dbm) == pytest.approx(expected - 3.01, abs=0.1)


def test_two_tone_iip3_without_distortion_fails():
    step = model.TONE_STEP_S
    time = np.arange(round(model.TONE_WINDOW_S / step)) * step
    low, high = model.tone_pair("wimax")
    x = np.sin(2 * np.pi * low * time) + np.sin(2 * np.pi * high * time)
    with pytest.raises(YucanError):
        model.two_tone_iip3(time, 0 * x, "wimax", -30.0)
