import pytest
from conftest import printed_figures

from yucan.bands import BANDS


def test_model_follows_a_circuit_of_its_own_form(run_bench):
    # tests/cases/standin_model.spice has the model's own form, with cubes in its input pair and follower, so the
    # fitted model must reach its 1 dB point at the same power
    done = run_bench("yucan.compression", "standin_model.spice")
    assert done.returncode == 0, done.stderr
    figures = printed_figures(done.stdout)
    for band in BANDS:
        assert -30 < figures[f"p1db_transistors_{band}_dbm"][0] < -10
        assert abs(figures[f"p1db_difference_{band}_db"][0]) < 0.3
        difference = figures[f"p1db_model_{band}_dbm"][0] - figures[f"p1db_transistors_{band}_dbm"][0]
        assert figures[f"p1db_difference_{band}_db"][0] == pytest.approx(difference, abs=1e-4)


def test_compression_bench_fails_on_a_broken_circuit(run_bench):
    done = run_bench("yucan.compression", "broken_yucan.spice")
    assert done.returncode != 0 and "yucan.compression failed" in done.stderr
    assert "p1db_" not in done.stdout
