import numpy as np
import pytest

from yucan import board, rf
from yucan.bands import BANDS, CENTRE_HZ

NETWORK = ["ports.spice", "asymmetric.spice"]
TOLERANCE = 1e-6

# Element values of tests/cases/asymmetric.spice
PORT1_OHMS, PORT1_FARAD, PORT2_OHMS = 100.0, 1e-12, 200.0
FORWARD_SIEMENS, REVERSE_SIEMENS = 40e-3, 2e-3


# HAND ANALYSIS

def admittances(hz):
    """Y11, Y12, Y21, Y22 of the network alone."""
    hz = np.asarray(hz, float)
    y11 = 1 / PORT1_OHMS + 2j * np.pi * hz * PORT1_FARAD
    y22 = np.full_like(y11, 1 / PORT2_OHMS)
    return y11, np.full_like(y11, REVERSE_SIEMENS), np.full_like(y11, FORWARD_SIEMENS), y22


def expected_s_parameters(hz):
    # Y to S with 50 ohm at both ports
    y11, y12, y21, y22 = (rf.PORT_OHMS * y for y in admittances(hz))
    delta = (1 + y11) * (1 + y22) - y12 * y21
    s11 = ((1 - y11) * (1 + y22) + y12 * y21) / delta
    s22 = ((1 + y11) * (1 - y22) + y12 * y21) / delta
    return s11, -2 * y21 / delta, -2 * y12 / delta, s22


def expected_input_noise(hz, kelvin):
    """Noise density at the port-1 emf, V/sqrt(Hz), from the thermal noise of the two resistors alone.

    A noise current i1 at RFIN needs an emf of i1*50 ohm to match it, and one at RFOUT needs
    i2*50 ohm*(Y11 + 1/50 ohm)/Y21, because the emf reaches RFOUT only through Y21.
    """
    y11, _, y21, _ = admittances(hz)
    transfer = rf.PORT_OHMS * (y11 + 1 / rf.PORT_OHMS) / y21
    density = 4 * rf.BOLTZMANN * kelvin * (rf.PORT_OHMS ** 2 / PORT1_OHMS + abs(transfer) ** 2 / PORT2_OHMS)
    return float(np.sqrt(density))


def test_hand_analysis_is_asymmetric():
    s11, s21, s12, s22 = expected_s_parameters(2.45e9)
    assert abs(s21 - s12) > 1 and abs(s11 - s22) > 0.2
    assert s21.real < -1 and abs(s12) < 0.2


# S-PARAMETERS

def test_each_s_parameter_in_its_place(run_network):
    folder = run_network(NETWORK, board.sparameter_commands("network"))
    frequency, found = board.read_s_parameters(folder / "network")

    for name, value, wanted in zip(("S11", "S21", "S12", "S22"), found, expected_s_parameters(frequency)):
        error = float(np.max(np.abs(value - wanted)))
        assert error < TOLERANCE, f"{name} is off by {error:.3g}"


def test_rollett_k_of_a_non_reciprocal_network(run_network):
    # K is the same in any representation; from Y it is (2 Re Y11 Re Y22 - Re Y12 Y21) / |Y12 Y21|.
    folder = run_network(NETWORK, board.sparameter_commands("network"))
    _, found = board.read_s_parameters(folder / "network")

    y11, y12, y21, y22 = admittances(2.45e9)
    k = (2 * y11.real * y22.real - (y12 * y21).real) / abs(y12 * y21)
    assert k == pytest.approx(0.25, abs=1e-12)
    assert np.allclose(rf.rollett_k(*found), k, rtol=0, atol=TOLERANCE)


# NOISE

@pytest.mark.parametrize("celsius", [85, -40])
def test_noise_run_drives_port_1(run_network, celsius):
    hz = CENTRE_HZ["wlan"]
    lines = [f".temp {celsius}", board.PORT1_SOURCE, board.NOISE_SOLVER]
    folder = run_network(NETWORK, board.noise_commands(hz, "noise.txt"), lines)
    found = board.read_input_noise(folder / "noise.txt", hz)

    kelvin = celsius + 273.15
    wanted = expected_input_noise(hz, kelvin)
    assert found == pytest.approx(wanted, rel=TOLERANCE)

    factor = 1 + wanted ** 2 / (4 * rf.BOLTZMANN * rf.REFERENCE_KELVIN * rf.PORT_OHMS)
    assert rf.noise_figure_db(found) == pytest.approx(10 * np.log10(factor), abs=TOLERANCE)


def test_noise_is_referred_to_the_named_source_whatever_the_drive(run_network):
    # ngspice's .noise drives its input source with a unit of its own and ignores every AC magnitude, so the
    # port-2 drive that an S-parameter run can leave behind does not move the answer.
    hz = CENTRE_HZ["wimax"]
    lines = [".temp 27", board.PORT1_SOURCE, board.NOISE_SOLVER]
    noise = [line for line in board.noise_commands(hz, "noise.txt") if not line.startswith("alter ")]
    folder = run_network(NETWORK, board.drive_commands(2) + noise, lines)
    found = board.read_input_noise(folder / "noise.txt", hz)
    assert found == pytest.approx(expected_input_noise(hz, 27 + 273.15), rel=TOLERANCE)


# CENTRE SWEEP

def test_centre_sweep_reads_rfout(run_network):
    folder = run_network(NETWORK, board.centre_commands("centres.txt"))
    (pair,) = board.read_centres(folder / "centres.txt", 1)

    wanted = [float(rf.db(expected_s_parameters(CENTRE_HZ[band])[1])) for band in BANDS]
    assert pair == pytest.approx(wanted, abs=TOLERANCE)
    assert wanted[0] - wanted[1] > 0.1
