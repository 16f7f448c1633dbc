from pathlib import Path

import pytest

from yucan import board, spice
from yucan.errors import YucanError

CASES = Path(__file__).parent / "cases"


# READING WRDATA

def test_complex_columns():
    frequency, (first, second) = spice.read_wrdata(CASES / "wrdata_complex.txt", 2)
    assert list(frequency) == [1e9, 2e9]
    assert list(first) == [0.25 - 0.5j, 1.0]
    assert list(second) == [0.125 + 0.75j, -0.3 + 0.2j]


def test_real_columns():
    frequency, (noise,) = spice.read_wrdata(CASES / "wrdata_real.txt", 1, complex_values=False)
    assert list(frequency) == [2.45e9] and list(noise) == [9.944639e-10]


@pytest.mark.parametrize("name, message", [
    ("wrdata_missing.txt", "no output"),
    ("wrdata_empty.txt", "empty"),
    ("wrdata_short_row.txt", "columns"),
    ("wrdata_word.txt", "not a number"),
    ("wrdata_nan.txt", "NaN"),
])
def test_bad_output_raises(name, message):
    with pytest.raises(YucanError, match=message):
        spice.read_wrdata(CASES / name, 2)


def test_wrong_vector_count_raises():
    with pytest.raises(YucanError, match="columns"):
        spice.read_wrdata(CASES / "wrdata_complex.txt", 1)


def test_single_point_for_two_centres_raises():
    # What "ac lin 2" leaves in ngspice 45: one row, at the first frequency only.
    with pytest.raises(YucanError, match="rows"):
        board.read_centres(CASES / "centres_lin2.txt", 1)


# NGSPICE LOGS

def test_log_with_an_error_raises():
    with pytest.raises(YucanError, match="Noise simulation is not"):
        spice.check_log(CASES / "ngspice_error.log")


def test_clean_log_passes():
    spice.check_log(CASES / "ngspice_clean.log")


def test_missing_log_raises():
    with pytest.raises(YucanError):
        spice.check_log(CASES / "ngspice_missing.log")


def test_failed_command_in_a_run_raises(run_network):
    with pytest.raises(YucanError, match="no such device"):
        run_network(["ports.spice", "series_inductor.spice"], ["alter vnothing dc=1", "op"])

