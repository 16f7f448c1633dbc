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

    # its cube of 40 mS/V^2 is 30 mS/V^2 of conductance against the square of the amplitude, with no capacitance
    for band in BANDS:
        assert parameters[f"gs1_{band}"] == pytest.approx(30e-3, rel=0.05)
        assert abs(parameters[f"cs1_{band}"]) < 0.1e-12 and 0.1 < parameters[f"amax_{band}"] < 1
        assert figures[f"iip3_{band}_dbm"] < figures[f"p1db_{band}_dbm"] + 15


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


# NOTCH NODE UNDER LARGE SIGNAL

def test_swing_admittances_take_the_branch_current_from_the_tank():
    # for each drive level, notch and tank waveforms of a node whose shunt admittance is known
    hz, branch = 2.45e9, 1.2e-3 - 6.1e-3j
    shunts = [1.07e-3 - 2.94e-3j, 1.9e-3 - 1.7e-3j]
    amperes = [1e-4, 1.5e-3]
    ratio = 1.4 * np.exp(0.3j)
    time = model.SWING_START_S + model.SWING_STEP_S * np.arange(3001)
    rows = []
    for current, shunt in zip(amperes, shunts):
        node = -1j * current / (shunt - branch * (ratio - 1))
        wave = np.exp(2j * np.pi * hz * time)
        rows.append((time, 1.8 + (node * wave).real, 0.9 + (ratio * node * wave).real))
    found = model.swing_admittances(*(np.array(column) for column in zip(*rows)), hz, amperes, branch)
    expected = [abs(-1j * current / (shunt - branch * (ratio - 1))) for current, shunt in zip(amperes, shunts)]
    assert found[0] == pytest.approx(expected, rel=1e-9) and found[1] == pytest.approx(shunts, rel=1e-9)


def test_follower_gain_of_each_level():
    hz = 2.6e9
    time = model.SWING_START_S + model.SWING_STEP_S * np.arange(3001)
    wave = np.cos(2 * np.pi * hz * time)
    tank = np.array([0.9 + 0.1 * wave, 0.9 + 0.4 * wave])
    rfout = np.array([0.044 * np.cos(2 * np.pi * hz * time - 0.3), 0.16 * np.cos(2 * np.pi * hz * time - 0.35)])
    amplitudes, gains = model.follower_gains(np.array([time, time]), tank, rfout, hz)
    assert amplitudes == pytest.approx([0.1, 0.4], rel=1e-9) and gains == pytest.approx([0.44, 0.4], rel=1e-9)


def test_swing_levels_follow_the_node_impedance():
    impedance = {"wlan": 90.0, "wimax": 640.0}
    records, choices = {}, {}
    for band in BANDS:
        choices[band] = Choice(3, 0.7, 20.0, 16.0, True)
        notch = np.zeros((len(model.BLOCK_VECTORS), model.BLOCK_POINTS), dtype=complex)
        notch[3] = impedance[band]
        records[(band, 3, 0.7)] = {"notch": notch}
    levels = model.swing_levels(records, choices)
    for band in BANDS:
        hz, amperes = levels[band]
        assert hz == pytest.approx(2.45e9 if band == "wlan" else 2.6e9)
        assert amperes == pytest.approx([target / impedance[band] for target in model.SWING_TARGETS_V])

    # the top levels take the impedance of the last level, which compression has lowered
    top = model.top_levels(levels, {"wlan": [0.005, 0.05, 0.1, 0.19], "wimax": [0.005, 0.05, 0.09, 0.125]})
    for band, reached in (("wlan", 0.19), ("wimax", 0.125)):
        last = levels[band][1][-1]
        assert top[band][1] == pytest.approx([target * last / reached for target in model.SWING_TOP_V])
    with pytest.raises(YucanError):
        model.top_levels(levels, {"wlan": [0.005, 0.0], "wimax": [0.005, 0.1]})


def test_swing_record_of_the_wrong_length_fails(tmp_path):
    points = round((model.SWING_STOP_S - model.SWING_START_S) / model.SWING_STEP_S) + 1
    time = model.SWING_START_S + model.SWING_STEP_S * np.arange(points)
    lines = [f"{t:.9e} {0.1:.6e} {t:.9e} {0.2:.6e} {t:.9e} {0.3:.6e}" for t in time]
    (tmp_path / "swing.txt").write_text("\n".join(lines * 2) + "\n")
    shaped = model.read_swing(tmp_path / "swing.txt", 2)
    assert shaped[0].shape == (2, points) and shaped[2][1, 5] == pytest.approx(0.2) and shaped[3][0, 7] == pytest.approx(0.3)
    with pytest.raises(YucanError):
        model.read_swing(tmp_path / "swing.txt", 3)
    (tmp_path / "late.txt").write_text("\n".join(f"{t + 1e-9:.9e} 0.1 {t + 1e-9:.9e} 0.2 {t + 1e-9:.9e} 0.3" for t in time)
                                       + "\n")
    with pytest.raises(YucanError):
        model.read_swing(tmp_path / "late.txt", 1)
