import math

import numpy as np
import pytest

from yucan import rf, search
from yucan.errors import YucanError

VDD = 1.8


def batch(pointwise):
    """A measure from a function of one point that gives (passed S21, rejection) in dB."""

    def measure(points):
        pairs = []
        for band, code, vtune in points:
            passed, rejection = pointwise(band, code, vtune)
            pair = (passed, passed - rejection)
            pairs.append(pair if band == "wlan" else pair[::-1])
        return pairs

    return measure


def peaked(best_code, peaks, gain_db=15.0):
    def pointwise(band, code, vtune):
        return gain_db, 20 - 3 * abs(code - best_code) - 100 * (vtune - peaks[band]) ** 2

    return pointwise


# SEARCH

def test_coarse_then_fine_around_each_code():
    batches = []
    measure = batch(peaked(2, {"wlan": 1.23, "wimax": 0.81}))

    def recording(points):
        batches.append(list(points))
        return measure(points)

    choices = search.trim(recording, VDD)

    assert choices["wlan"].code == 2 and choices["wlan"].vtune == pytest.approx(1.225, abs=1e-9)
    assert choices["wimax"].code == 2 and choices["wimax"].vtune == pytest.approx(0.8, abs=1e-9)
    assert choices["wlan"].gain_met and choices["wlan"].s21_db == 15.0

    coarse, fine = batches
    assert len(coarse) == 2 * 4 * 15
    assert min(vtune for *_, vtune in coarse) == pytest.approx(0.2) and max(vtune for *_, vtune in coarse) == pytest.approx(1.6)
    assert all(round(vtune * 1000) % 100 == 0 for _, _, vtune in coarse)
    assert all(round(vtune * 1000) % 25 == 0 for _, _, vtune in fine)
    assert not set(coarse) & set(fine)
    assert sorted(vtune for band, code, vtune in fine if (band, code) == ("wlan", 0)) == pytest.approx([1.125, 1.15, 1.175, 1.225, 1.25, 1.275])


def test_fine_grid_stays_inside_the_window():
    # 10% and 90% of 1.7 V are 0.17 V and 1.53 V
    choices = search.trim(batch(peaked(0, {"wlan": 1.8, "wimax": 0.0})), 1.7)
    assert choices["wlan"].vtune == pytest.approx(1.525) and choices["wimax"].vtune == pytest.approx(0.175)


def test_gain_rules_over_rejection():
    def pointwise(band, code, vtune):
        return (9.0, 30.0) if code == 3 else (12.0, 20.0 - code)

    choice = search.trim(batch(pointwise), VDD)["wlan"]
    assert (choice.code, choice.gain_met, choice.rejection_db) == (0, True, 20.0)


def test_no_point_with_gain_takes_the_highest_rejection():
    def pointwise(band, code, vtune):
        return 8.0, 10.0 + code - abs(vtune - 0.5)

    choice = search.trim(batch(pointwise), VDD)["wimax"]
    assert (choice.code, choice.vtune, choice.gain_met) == (3, 0.5, False)


@pytest.mark.parametrize("best_code", [0, 3])
def test_best_code_first_or_last(best_code):
    choices = search.trim(batch(peaked(best_code, {"wlan": 0.4, "wimax": 1.4})), VDD)
    assert choices["wlan"].code == best_code and choices["wimax"].code == best_code


def test_ties_go_to_the_lower_code_then_the_lower_vtune():
    flat = batch(lambda band, code, vtune: (12.0, 15.0))
    first, second = search.trim(flat, VDD), search.trim(flat, VDD)
    assert first == second
    assert (first["wlan"].code, first["wlan"].vtune) == (0, 0.2)

    upper_tie = batch(lambda band, code, vtune: (12.0, 15.0 if code in (1, 3) and vtune == 0.7 else 5.0))
    choice = search.trim(upper_tie, VDD)["wlan"]
    assert (choice.code, choice.vtune) == (1, 0.7)


@pytest.mark.parametrize("broken", [
    lambda points: [(math.nan, 1.0)] * len(points),
    lambda points: [(12.0, 1.0)] * (len(points) - 1),
])
def test_broken_sweep_raises(broken):
    with pytest.raises(YucanError):
        search.trim(broken, VDD)


# WORST OVER A SWEEP

@pytest.mark.parametrize("losses", [(2.0, 10.0), (10.0, 2.0)])
def test_least_k_in_either_order(losses):
    through = np.array(losses) ** -0.5
    zero = np.zeros(2)
    assert rf.least_k(zero, through, through, zero) == pytest.approx(1.25)


@pytest.mark.parametrize("reflections", [(0.5, 0.1, 0.2, 0.9), (0.9, 0.2, 0.1, 0.5)])
def test_worst_s11_in_either_order(reflections):
    # The outer points lie outside the band and must be ignored.
    frequency = np.array([2.39e9, 2.4e9, 2.5e9, 2.51e9])
    s11 = np.array(reflections)
    inside = s11[1:3]
    assert rf.worst_s11_db(frequency, s11, (2.4e9, 2.5e9)) == pytest.approx(20 * np.log10(inside.max()))
