import math

import numpy as np
import pytest

from yucan import margin, negres
from yucan.errors import YucanError

FREQUENCY = np.linspace(margin.LOW_HZ, margin.HIGH_HZ, margin.POINTS)
OMEGA = 2 * np.pi * FREQUENCY


# NR CELL FIXTURE

def test_fixture_reads_the_sign_and_size_of_the_cell(run_network):
    folder = run_network(["negres_standin.spice"], ["save cellgate vcellgate#branch vcelldrain#branch", "set appendwrite",
                                                     *negres.cell_commands("wlan", 1.8, 100e-6)], lines=negres.FIXTURE)
    references = negres.references_a()

    # The stand-in is -500 ohm, so G_neg is +2 mS, and with QEN low its own conductance reads -2 mS.
    gneg = negres.read_gneg(folder / "gneg_wlan.txt", len(references))
    assert gneg == pytest.approx(np.full((len(references), 2), 2e-3), rel=1e-6)
    _, own = negres.read_off(folder / "off_wlan.txt")
    assert own == pytest.approx(np.full(margin.POINTS, -2e-3), rel=1e-6)

    # 1.8 V across 1 ohm and 1 kohm
    tail = negres.read_tail(folder / "tail_wlan.txt", references)
    assert tail == pytest.approx(np.full(len(references), 1.8 / 1001), rel=1e-6)
    codes = negres.read_gneg(folder / "codegneg_wlan.txt", 4)
    assert codes.shape == (4, 2)


def test_tail_at_other_references_fails(tmp_path):
    path = tmp_path / "tail.txt"
    path.write_text("".join(f" {reference:.6e} {1e-3:.6e} \n" for reference in negres.references_a()))
    assert len(negres.read_tail(path, negres.references_a())) == len(negres.references_a())
    with pytest.raises(YucanError, match="reference"):
        negres.read_tail(path, negres.references_a()[:-1])


def test_gneg_missing_or_short_fails(tmp_path):
    with pytest.raises(YucanError, match="no output"):
        negres.read_gneg(tmp_path / "absent.txt", 1)
    short = tmp_path / "short.txt"
    short.write_text(" 2.45e9 1 0 2.45e9 0.002 0 \n")
    with pytest.raises(YucanError, match="rows"):
        negres.read_gneg(short, 1)


# NEED

def network(series, shunt_notch, shunt_tank):
    """Voltages of the tank and notch nodes, with 1 A into either, for a series arm between two shunt admittances."""
    arm = 1 / series
    admittance = np.array([[shunt_tank + arm, -arm], [-arm, shunt_notch + arm]])
    impedance = np.linalg.inv(admittance)
    notch_driven = (impedance[0, 1], impedance[1, 1])
    tank_driven = (impedance[0, 0], impedance[1, 0])
    return notch_driven, tank_driven


def test_need_of_a_known_network():
    series = 30 + 150j
    notch_driven, tank_driven = network(series, 9e-3 + 4e-3j, 20e-3 - 7e-3j)
    node, mutual = negres.two_port(notch_driven, tank_driven)
    found = negres.need(node, mutual, 0.4e-3)

    assert found.series_ohms == pytest.approx(30, rel=1e-9)
    assert found.series_siemens == pytest.approx(30 / (30 ** 2 + 150 ** 2), rel=1e-9)
    assert found.node_siemens == pytest.approx(9e-3 - 0.4e-3, rel=1e-9)
    assert found.siemens == pytest.approx(9e-3 - 0.4e-3 + 30 / (30 ** 2 + 150 ** 2), rel=1e-9)


def test_need_takes_the_notch_node_not_the_tank():
    # The tank's shunt is far larger, so reading it in place of the notch node's would be plain.
    notch_driven, tank_driven = network(30 + 150j, 9e-3, 20e-3)
    found = negres.need(*negres.two_port(notch_driven, tank_driven), 0.0)
    assert found.node_siemens == pytest.approx(9e-3, rel=1e-9)
    swapped = negres.need(*negres.two_port(tank_driven[::-1], notch_driven[::-1]), 0.0)
    assert swapped.node_siemens == pytest.approx(20e-3, rel=1e-9)


@pytest.mark.parametrize("node, mutual, cell", [(math.nan, -1e-3, 0.0), (1e-3, 0.0, 0.0), (1e-3, -1e-3, math.inf)])
def test_need_of_garbled_admittances_fails(node, mutual, cell):
    with pytest.raises(YucanError):
        negres.need(node, mutual, cell)


# THRESHOLD

def parallel_voltage(ohms, henry=1e-9, farad=4e-12):
    return 1 / (1 / ohms + 1j * OMEGA * farad + 1 / (1j * OMEGA * henry))


@pytest.mark.parametrize("order", [1, -1])
def test_threshold_is_the_least_over_vtune_in_either_order(order):
    vtunes = [0.0, 0.9][::order]
    voltages = np.array([parallel_voltage(100.0), parallel_voltage(250.0)][::order])
    found = negres.threshold(FREQUENCY, vtunes, voltages, np.zeros(margin.POINTS))
    assert found.siemens == pytest.approx(4e-3, rel=1e-6)
    assert found.vtune == 0.9
    assert found.hz == pytest.approx(1 / (2 * math.pi * math.sqrt(1e-9 * 4e-12)), rel=1e-4)


def test_threshold_takes_off_the_cell_itself():
    voltages = np.array([parallel_voltage(250.0)])
    found = negres.threshold(FREQUENCY, [0.0], voltages, np.full(margin.POINTS, -0.5e-3))
    assert found.siemens == pytest.approx(4.5e-3, rel=1e-6)


def test_threshold_with_no_resonance_fails():
    voltages = np.array([1 / (1e-3 + 1 / (1j * OMEGA * 0.1e-9))])
    with pytest.raises(YucanError, match="no case"):
        negres.threshold(FREQUENCY, [0.0], voltages, np.zeros(margin.POINTS))


# VTUNE GRID

@pytest.mark.parametrize("vdd, last, count", [(1.7, 1.7, 18), (1.75, 1.75, 19)])
def test_vtune_grid_ends_at_vdd(vdd, last, count):
    grid = negres.vtune_grid(vdd)
    assert grid[0] == 0 and grid[-1] == last and len(grid) == count
