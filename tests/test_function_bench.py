import numpy as np
import pytest

from yucan import function, spice
from yucan.bands import BANDS, CENTRE_HZ
from yucan.errors import YucanError
from conftest import printed_figures


class Choice:
    def __init__(self, code, vtune):
        self.code, self.vtune = code, vtune


CHOICES = {"wlan": Choice(3, 0.25), "wimax": Choice(1, 1.175)}


def test_function_bench_changes_band_through_the_logic(tmp_path, run_bench):
    done = run_bench("yucan.function", "standin_yucan.spice")
    assert done.returncode == 0, done.stderr
    figures = printed_figures(done.stdout)
    assert len(figures["selectivity_db"]) == len(BANDS)

    # BAND rises once, QEN is low across the flip, and the tail is back before the second window
    time, values = spice.read_wrdata(tmp_path / "band_change.txt", 5, complex_values=False)
    band, qen = values[1] > 0.9, values[4] > 0.9
    rise = time[np.argmax(band)]
    assert np.count_nonzero(np.diff(band.astype(int)) != 0) == 1
    assert function.REQUEST_S < rise < function.SECOND_WINDOW_S
    assert not np.any(qen[(time > rise - 70e-9) & (time < rise + 70e-9)])
    assert np.all(qen[time >= function.SECOND_WINDOW_S])
    assert time[-1] == pytest.approx(function.SECOND_STOP_S)

    # each edge of the pins follows the first clock edge after its cause, not a race with it
    fall = time[np.argmax(~qen & (time > function.REQUEST_S))]
    back = time[np.argmax(qen & (time > rise))]
    assert function.RELEASE_S < time[np.argmax(qen)] < function.RELEASE_S + 10e-9
    assert function.REQUEST_S < fall < function.REQUEST_S + 10e-9
    assert rise == pytest.approx(fall + 80e-9, abs=0.5e-9)
    assert back == pytest.approx(function.TAIL_BACK_S, abs=0.5e-9)

    # the first band's run keeps BAND low and the tail on from the first edge after the release
    time, values = spice.read_wrdata(tmp_path / "wlan_window.txt", 5, complex_values=False)
    band, qen = values[1] > 0.9, values[4] > 0.9
    assert not np.any(band)
    assert time[np.argmax(qen)] == pytest.approx(function.TAIL_ON_S, abs=0.5e-9)
    assert np.all(qen[time >= function.TAIL_ON_S + 1e-9])
    assert time[-1] == pytest.approx(function.FIRST_STOP_S)

    # the count is the two runs' own, at least one point a step
    counts = [function.read_points(tmp_path / name) for name in ("wlan_window_points.txt", "band_change_points.txt")]
    assert figures["time_points"] == [sum(counts)]
    assert counts[0] >= round(function.FIRST_STOP_S / function.STEP_S)
    assert counts[1] >= round(function.SECOND_STOP_S / function.STEP_S)
    assert sum(counts) < 1.01 * (function.FIRST_STOP_S + function.SECOND_STOP_S) / function.STEP_S


def test_function_bench_fails_on_a_broken_circuit(run_bench):
    done = run_bench("yucan.function", "broken_yucan.spice")
    assert done.returncode != 0
    assert "selectivity_db" not in done.stdout


def test_windows_hold_whole_cycles_of_both_tones():
    assert [round(function.WINDOW_S * CENTRE_HZ[band], 9) for band in BANDS] == [49, 52]
    for start in (function.FIRST_WINDOW_S, function.SECOND_WINDOW_S):
        assert (start / function.STEP_S) == pytest.approx(round(start / function.STEP_S), abs=1e-6)


def test_sequence_keeps_the_logic_timing():
    # releases and requests midway between the edges at 5 ns + k 10 ns
    for moment in (function.RELEASE_S, function.REQUEST_S):
        cycles = moment * function.CLOCK_HZ
        assert cycles == pytest.approx(round(cycles), abs=1e-9)
    assert function.TAIL_ON_S == pytest.approx(15e-9)
    assert function.TAIL_BACK_S == pytest.approx(185e-9)
    assert function.FIRST_WINDOW_S == pytest.approx(function.TAIL_ON_S + function.TAIL_SETTLE_S)
    assert function.SECOND_WINDOW_S == pytest.approx(function.TAIL_BACK_S + function.TAIL_SETTLE_S)
    assert function.REQUEST_S > function.TAIL_ON_S
    assert function.SECOND_STOP_S == pytest.approx(305e-9)


def test_vtune_holds_one_value_through_each_run():
    lines = function.logic_lines("logic.vvp", CHOICES, 1.8, "wlan", "wimax", 1.175)
    assert "vtunepin vtunepin 0 dc 1.175" in lines
    assert [line for line in lines if line.startswith("vtunepin")] == ["vtunepin vtunepin 0 dc 1.175"]

    # the request steps only what differs between the bands: BAND and CODE1 here, CODE0 stays high
    band = next(line for line in lines if line.startswith("vbandrequest"))
    assert band == "vbandrequest bandrequest 0 pwl(0 0 2e-08 0 2.01e-08 1.8)"
    assert next(line for line in lines if line.startswith("vcode1request")).startswith("vcode1request code1request 0 pwl(0 1.8 ")
    assert "vcode0request code0request 0 dc 1.8" in lines

    alone = function.logic_lines("logic.vvp", CHOICES, 1.8, "wlan", "wlan", 0.25)
    assert "vbandrequest bandrequest 0 dc 0" in alone
    assert "vtunepin vtunepin 0 dc 0.25" in alone


def test_read_points(tmp_path):
    path = tmp_path / "points.txt"
    path.write_text("points = 26017\n")
    assert function.read_points(path) == 26017

    for garbled in ("points = 26017.5\n", "points = \n", "steps = 26017\n", "points = 12\npoints = 13\n", ""):
        path.write_text(garbled)
        with pytest.raises(YucanError):
            function.read_points(path)
    with pytest.raises(YucanError, match="no count"):
        function.read_points(tmp_path / "absent.txt")
