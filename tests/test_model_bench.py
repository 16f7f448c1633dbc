import numpy as np
import pytest

from yucan import model
from yucan.bands import BANDS
from yucan.errors import YucanError
from yucan.search import Choice


def figures_of(stdout):
    return {name: float(value) for name, value in (line.split(" = ") for line in stdout.splitlines() if " = " in line)}


def parameters_of(folder):
    rows = (folder / "parameters.csv").read_text().splitlines()
    assert rows[0] == "name,value"
    return {name: float(value) for name, value in (row.split(",") for row in rows[1:])}


def test_model_bench_recovers_a_network_of_its_own_form(tmp_path, run_bench):
    # tests/cases/standin_model.spice holds the model's own form with known elements
    done = run_bench("yucan.model", "standin_model.spice")
    assert done.returncode == 0, done.stderr
    figures = figures_of(done.stdout)
    for band in BANDS:
        assert figures[f"rejection_error_{band}_db"] < 0.05
        compared = [line for line in done.stdout.splitlines() if line.startswith(f"{band} code ")]
        assert len(compared) == 5 and sum("(outside the fit)" in line for line in compared) == 4
    parameters = parameters_of(tmp_path)

    expected = {"rin": 8, "lin": 7e-9, "cin": 3e-12, "cgs": 0.6e-12, "ls": 0.5e-9, "rs": 0.3, "gm": 40e-3, "a2": 1.5,
                "c3": 2, "gt": 2e-3, "ct0": 1.5e-12,
                "ct1": 0.2e-12, "lt": 2.5e-9, "rt": 2, "lb": 15e-9, "cn0": 3.5e-12, "cn1": -0.4e-12, "l2": 0.9e-9,
                "ab": 0.8, "b3": 0.5, "rout": 20}
    for name, value in expected.items():
        for band in BANDS:
            assert parameters[f"{name}_{band}"] == pytest.approx(value, rel=0.02), f"{name}_{band}"

    # unequal in the two bands, so that a swap of BAND shows
    assert parameters["rb_wlan"] == pytest.approx(20, rel=0.02) and parameters["rb_wimax"] == pytest.approx(5, rel=0.02)
    assert parameters["cb_wlan"] == pytest.approx(0.5e-12, rel=0.02)
    assert parameters["cb_wimax"] == pytest.approx(0.8e-12, rel=0.02)

    # the notch node's net conductance steps down 1 mS a code, with its coil's loss apart
    for band in BANDS:
        steps = [parameters[f"gn{code}_{band}"] - parameters[f"gn{code + 1}_{band}"] for code in range(3)]
        assert steps == pytest.approx([1e-3] * 3, rel=0.05)


def test_model_bench_fails_on_a_broken_circuit(run_bench):
    done = run_bench("yucan.model", "broken_yucan.spice")
    assert done.returncode != 0
    assert "yucan.model failed" in done.stderr
    assert "rejection_error" not in done.stdout


# COMPARED POINTS

@pytest.mark.parametrize("code, vtune, expected", [
    (3, 1.175, [(3, 1.175), (3, 1.075), (3, 1.275), (2, 1.075), (2, 1.275)]),
    (0, 0.5, [(0, 0.5), (0, 0.4), (0, 0.6), (1, 0.4), (1, 0.6)]),
    # 0.9 V is on the fit's VTUNE grid at the trimmed code, so that point is dropped, and not at the code below
    (2, 1.0, [(2, 1.0), (2, 1.1), (1, 0.9), (1, 1.1)]),
])
def test_compared_points_lie_outside_the_fit(code, vtune, expected):
    choice = Choice(code, vtune, 15.0, 10.0, True)
    points = model.compare_points(choice, "wlan", 1.8)
    assert [(found, at) for _, found, at in points] == [(found, pytest.approx(at)) for found, at in expected]
    fitted = model.block_points(choice, "wlan", 1.8)
    assert not [point for point in points[1:] if any(point[1] == code and abs(point[2] - at) < 1e-6 for _, code, at in fitted)]


@pytest.mark.parametrize("errors", [(0.2, -0.9), (-0.9, 0.2)])
def test_worst_error_of_each_band_in_either_order(errors):
    rows = [("wlan", 3, 1.0 + number / 10, 10.0, 10.0 + error) for number, error in enumerate(errors)]
    rows += [("wimax", 2, 0.5, 20.0, 20.4), ("wimax", 2, 0.6, 20.0, 19.7)]
    worst = model.worst_errors(rows)
    assert worst["wlan"][4] - worst["wlan"][3] == pytest.approx(-0.9)
    assert worst["wimax"][4] - worst["wimax"][3] == pytest.approx(0.4)


def test_worst_error_needs_both_bands():
    with pytest.raises(YucanError, match="no compared point in wimax"):
        model.worst_errors([("wlan", 3, 1.0, 10.0, 10.1)])


def test_series_branch_keeps_its_reactance_when_its_inductance_is_held():
    omega = 2 * np.pi * np.mean(model.BLOCK_HZ)
    rb, lb, cb = model.held_branch(7.0, 0.0, 0.8e-12)
    assert rb == 7.0 and lb == pytest.approx(7.0 * 25e-12)
    assert omega * lb - 1 / (omega * cb) == pytest.approx(-1 / (omega * 0.8e-12), rel=1e-9)
    assert cb < 0.8e-12
    # a branch with enough inductance, and a loss under the floor
    assert model.held_branch(30.0, 12e-9, 4e-12) == (30.0, 12e-9, 4e-12)
    rb, lb, _ = model.held_branch(-2.0, 1e-9, 4e-12)
    assert rb == model.BRANCH_LEAST_OHMS and lb == 1e-9
