import numpy as np
import pytest

from yucan import board, rf

TOLERANCE = 1e-6


def s_parameters(run_network, network):
    folder = run_network(["ports.spice", network], board.sparameter_commands("network"))
    return board.read_s_parameters(folder / "network")


# LOSSLESS NETWORKS

def series_inductor(frequency):
    z = 1j * 2 * np.pi * frequency * 3e-9 / rf.PORT_OHMS
    s21 = 2 / (2 + z)
    return z / (2 + z), s21, s21, z / (2 + z)


def shunt_capacitor(frequency):
    y = 1j * 2 * np.pi * frequency * 1e-12 * rf.PORT_OHMS
    s21 = 2 / (2 + y)
    return -y / (2 + y), s21, s21, -y / (2 + y)


@pytest.mark.parametrize("network, expected", [("series_inductor.spice", series_inductor), ("shunt_capacitor.spice", shunt_capacitor)])
def test_lossless_network(run_network, network, expected):
    frequency, parameters = s_parameters(run_network, network)

    assert frequency[0] == pytest.approx(1e9) and frequency[-1] == pytest.approx(6e9)
    for found, wanted in zip(parameters, expected(frequency)):
        assert np.allclose(found, wanted, rtol=0, atol=TOLERANCE)
    assert np.allclose(rf.rollett_k(*parameters), 1, rtol=0, atol=1e-5)


# MATCHED ATTENUATOR

def test_matched_attenuator(run_network):
    # Power loss L: |S21| = |S12| = L^-1/2, S11 = S22 = 0, |delta| = 1/L, so K = (1 + L^-2) / (2/L) = (L + 1/L) / 2.
    loss = 10.0
    _, (s11, s21, s12, s22) = s_parameters(run_network, "pad_10db.spice")

    assert np.allclose(s11, 0, atol=TOLERANCE) and np.allclose(s22, 0, atol=TOLERANCE)
    assert np.allclose(s21, loss ** -0.5, rtol=0, atol=TOLERANCE)
    assert np.allclose(s12, loss ** -0.5, rtol=0, atol=TOLERANCE)
    assert rf.least_k(s11, s21, s12, s22) == pytest.approx((loss + 1 / loss) / 2, abs=1e-5)
