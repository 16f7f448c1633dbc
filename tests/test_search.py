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


def steady(points):
    return [search.Stability(5.0, 2e-3, 2.5e9) for _ in points]


def guard(pointwise, calls=None):
    """A check from a function of one point that gives (least K, margin in siemens), recording each call."""

    def check(points):
        if calls is not None:
            calls.append(list(points))
        return [search.Stability(*pointwise(band, code, vtune), 2.5e9) for band, code, vtune in points]

    return check


# SEARCH

def test_coarse_then_fine_around_each_code():
    batches = []
    measure = batch(peaked(2, {"wlan": 1.23, "wimax": 0.81}))

    def recording(points):
        batches.append(list(points))
        return measure(points)

    choices = search.trim(recording, VDD, steady)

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
    choices = search.trim(batch(peaked(0, {"wlan": 1.8, "wimax": 0.0})), 1.7, steady)
    assert choices["wlan"].vtune == pytest.approx(1.525) and choices["wimax"].vtune == pytest.approx(0.175)


def test_gain_rules_over_rejection():
    def pointwise(band, code, vtune):
        return (9.0, 30.0) if code == 3 else (12.0, 20.0 - code)

    choice = search.trim(batch(pointwise), VDD, steady)["wlan"]
    assert (choice.code, choice.gain_met, choice.rejection_db) == (0, True, 20.0)


def test_no_point_with_gain_takes_the_highest_rejection():
    def pointwise(band, code, vtune):
        return 8.0, 10.0 + code - abs(vtune - 0.5)

    choice = search.trim(batch(pointwise), VDD, steady)["wimax"]
    assert (choice.code, choice.vtune, choice.gain_met) == (3, 0.5, False)


@pytest.mark.parametrize("best_code", [0, 3])
def test_best_code_first_or_last(best_code):
    choices = search.trim(batch(peaked(best_code, {"wlan": 0.4, "wimax": 1.4})), VDD, steady)
    assert choices["wlan"].code == best_code and choices["wimax"].code == best_code


def test_ties_go_to_the_lower_code_then_the_lower_vtune():
    flat = batch(lambda band, code, vtune: (12.0, 15.0))
    first, second = search.trim(flat, VDD, steady), search.trim(flat, VDD, steady)
    assert first == second
    assert (first["wlan"].code, first["wlan"].vtune) == (0, 0.2)

    upper_tie = batch(lambda band, code, vtune: (12.0, 15.0 if code in (1, 3) and vtune == 0.7 else 5.0))
    choice = search.trim(upper_tie, VDD, steady)["wlan"]
    assert (choice.code, choice.vtune) == (1, 0.7)


@pytest.mark.parametrize("broken", [
    lambda points: [(math.nan, 1.0)] * len(points),
    lambda points: [(12.0, 1.0)] * (len(points) - 1),
])
def test_broken_sweep_raises(broken):
    with pytest.raises(YucanError):
        search.trim(broken, VDD, steady)


# STABILITY GUARD

@pytest.mark.parametrize("unstable_band, stable_band", [("wlan", "wimax"), ("wimax", "wlan")])
def test_an_unstable_best_point_gives_way_to_the_next_stable_one(unstable_band, stable_band):
    # Code 2 holds the best rejection in both bands; in one band it has a negative margin at every VTUNE, so
    # code 1 and code 3 tie behind it and the lower code wins.
    calls = []
    check = guard(lambda band, code, vtune: (5.0, -0.5e-3 if (band, code) == (unstable_band, 2) else 1e-3), calls)
    choices = search.trim(batch(peaked(2, {"wlan": 1.2, "wimax": 0.8})), VDD, check)

    assert choices[stable_band].code == 2 and not choices[stable_band].passed_over
    unstable = choices[unstable_band]
    assert unstable.code == 1 and unstable.vtune == pytest.approx(1.2 if unstable_band == "wlan" else 0.8)
    assert unstable.stability == search.Stability(5.0, 1e-3, 2.5e9)
    assert [code for code, *_ in unstable.passed_over] == [2] * len(unstable.passed_over)
    assert all(passed.siemens == -0.5e-3 for *_, passed in unstable.passed_over)

    # Both bests in one call, then the unstable band's candidates one at a time down its ranking
    assert sorted(band for band, *_ in calls[0]) == ["wimax", "wlan"]
    assert all(len(call) == 1 and call[0][0] == unstable_band for call in calls[1:])
    assert len(calls) == len(unstable.passed_over) + 1
    rejections = [rejection for _, _, rejection, _ in unstable.passed_over]
    assert rejections == sorted(rejections, reverse=True) and rejections[-1] > unstable.rejection_db


@pytest.mark.parametrize("k_first, k_second", [(0.8, 3.0), (3.0, 0.8)])
def test_k_below_one_fails_a_point_with_a_positive_margin(k_first, k_second):
    # Code 0 is best, code 1 next; whichever has K below 1 is passed over.
    check = guard(lambda band, code, vtune: ({0: k_first, 1: k_second}.get(code, 3.0), 1e-3))
    choice = search.trim(batch(peaked(0, {"wlan": 1.0, "wimax": 1.0})), VDD, check)["wlan"]
    if k_first < 1:
        assert choice.code != 0 and choice.stability.k == 3.0
        assert {code for code, *_ in choice.passed_over} == {0}
    else:
        assert choice.code == 0 and choice.vtune == pytest.approx(1.0) and not choice.passed_over


@pytest.mark.parametrize("k, siemens", [(1.0, 1e-3), (2.0, 0.0), (0.5, -1e-3)])
def test_k_of_exactly_one_or_no_margin_is_not_stable(k, siemens):
    check = guard(lambda band, code, vtune: (k, siemens) if code == 3 else (2.0, 1e-3))
    choice = search.trim(batch(peaked(3, {"wlan": 0.5, "wimax": 0.5})), VDD, check)["wimax"]
    assert choice.code == 2 and len(choice.passed_over) > 0


def test_a_unilateral_point_with_infinite_k_is_stable():
    check = guard(lambda band, code, vtune: (math.inf, 1e-3))
    choice = search.trim(batch(peaked(1, {"wlan": 0.5, "wimax": 0.5})), VDD, check)["wlan"]
    assert choice.code == 1 and not choice.passed_over


def test_no_stable_point_within_the_bound_raises():
    calls = []
    check = guard(lambda band, code, vtune: (5.0, -1e-3 if band == "wimax" else 1e-3), calls)
    with pytest.raises(YucanError, match=f"^wimax: none of the {search.CHECK_LIMIT} points"):
        search.trim(batch(peaked(1, {"wlan": 0.5, "wimax": 0.5})), VDD, check)
    assert sum(point[0] == "wimax" for call in calls for point in call) == search.CHECK_LIMIT


@pytest.mark.parametrize("result", [
    search.Stability(5.0, math.nan, 2.5e9),
    search.Stability(5.0, 1e-3, math.nan),
    search.Stability(math.nan, 1e-3, 2.5e9),
    search.Stability(None, 1e-3, 2.5e9),
    search.Stability(5.0, None, 2.5e9),
    None,
])
def test_a_check_that_cannot_decide_raises(result):
    def check(points):
        return [result] + steady(points)[1:]

    with pytest.raises(YucanError, match="^the stability check gave no "):
        search.trim(batch(peaked(1, {"wlan": 0.5, "wimax": 0.5})), VDD, check)


@pytest.mark.parametrize("short", [0, 1])
def test_a_check_with_too_few_results_raises(short):
    def check(points):
        return steady(points)[:short]

    with pytest.raises(YucanError, match="results for 2 points"):
        search.trim(batch(peaked(1, {"wlan": 0.5, "wimax": 0.5})), VDD, check)


def test_a_failed_margin_needs_no_k():
    check = guard(lambda band, code, vtune: (None, -1e-3) if code == 1 else (2.0, 1e-3))
    choice = search.trim(batch(peaked(1, {"wlan": 0.5, "wimax": 0.5})), VDD, check)["wlan"]
    assert choice.code == 0 and choice.passed_over[0][3] == search.Stability(None, -1e-3, 2.5e9)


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
