import numpy as np
import pytest

from yucan import function, spice
from yucan.bands import BANDS


def test_function_bench_changes_band_through_the_logic(tmp_path, run_bench):
    done = run_bench("yucan.function", "standin_yucan.spice")
    assert done.returncode == 0, done.stderr
    figures = [float(line.split(" = ")[1]) for line in done.stdout.splitlines() if line.startswith("selectivity_db = ")]
    assert len(figures) == len(BANDS)

    # BAND rises once, QEN is low across the flip, and the tail is back before the second window
    time, values = spice.read_wrdata(tmp_path / "band_change.txt", 5, complex_values=False)
    band, qen = values[1] > 0.9, values[4] > 0.9
    rise = time[np.argmax(band)]
    assert np.count_nonzero(np.diff(band.astype(int)) != 0) == 1
    assert function.REQUEST_S < rise < function.SECOND_WINDOW_S
    assert not np.any(qen[(time > rise - 70e-9) & (time < rise + 70e-9)])
    assert np.all(qen[time >= function.SECOND_WINDOW_S])

    # each edge of the pins follows the first clock edge after its cause, not a race with it
    fall = time[np.argmax(~qen & (time > function.REQUEST_S))]
    assert function.RELEASE_S < time[np.argmax(qen)] < function.RELEASE_S + 10e-9
    assert function.REQUEST_S < fall < function.REQUEST_S + 10e-9
    assert rise == pytest.approx(fall + 80e-9, abs=0.5e-9)


def test_function_bench_fails_on_a_broken_circuit(run_bench):
    done = run_bench("yucan.function", "broken_yucan.spice")
    assert done.returncode != 0
    assert "selectivity_db" not in done.stdout
