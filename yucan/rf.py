import numpy as np

from yucan.errors import YucanError

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0
PORT_OHMS = 50.0


def db(ratio):
    return 20 * np.log10(np.abs(ratio))


# S-PARAMETERS

def s_parameters(port1_driven, port2_driven):
    """S11, S21, S12, S22 from (v(rfin), v(rfout)) with each port driven by 1 V behind 50 ohm."""
    rfin_1, rfout_1 = port1_driven
    rfin_2, rfout_2 = port2_driven
    s11 = 2 * rfin_1 - 1
    s21 = 2 * rfout_1
    s12 = 2 * rfin_2
    s22 = 2 * rfout_2 - 1
    return s11, s21, s12, s22


def rollett_k(s11, s21, s12, s22):
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))


def least_k(s11, s21, s12, s22):
    return float(np.min(rollett_k(s11, s21, s12, s22)))


def at_frequency(frequency, values, hz):
    index = int(np.argmin(np.abs(frequency - hz)))
    if abs(frequency[index] - hz) > 1e-6 * hz:
        raise YucanError(f"no point at {hz:g} Hz in the sweep")
    return values[index]


def worst_s11_db(frequency, s11, band_hz):
    low, high = band_hz
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if not np.any(inside):
        raise YucanError(f"no point from {low:g} to {high:g} Hz in the sweep")
    return float(np.max(db(s11[inside])))


# REJECTION AND NOISE

def rejection_db(passed_db, rejected_db):
    return passed_db - rejected_db


def noise_figure_db(input_noise):
    """NF from the input-referred noise density (V/sqrt(Hz)) at the port-1 emf, source at 290 K."""
    factor = 1 + input_noise ** 2 / (4 * BOLTZMANN * REFERENCE_KELVIN * PORT_OHMS)
    return float(10 * np.log10(factor))
