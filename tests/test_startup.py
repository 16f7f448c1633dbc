import math
from pathlib import Path

import pytest

from yucan import spice
from yucan.errors import YucanError

from conftest import printed_figures

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


def run_control(tmp_path, network):
    """The start-up deck's own control section on a stand-in network."""
    text = (ROOT / "benches/startup.sp").read_text()
    control = text[text.index(".control"):text.index(".endc") + len(".endc")]
    deck = tmp_path / "startup.sp"
    deck.write_text(f"* start-up stand-in\n.include \"{network}\"\n{control}\n.end\n")
    return printed_figures(spice.run_ngspice(deck).read_text())


def settle_ns(ramp_ns):
    tau, supply, overdrive = 10.0, 1.8, 1.3
    return tau * math.log(supply * (tau / ramp_ns) * math.expm1(ramp_ns / tau) / ((1 - math.sqrt(0.99)) * overdrive))


def test_startup_deck_measures_known_ramps(tmp_path):
    figures = run_control(tmp_path, CASES / "startup_standin.spice")

    assert figures["startup_fast_ua"] == [pytest.approx(845.0, rel=1e-3)]
    assert figures["startup_slow_ua"] == [pytest.approx(845.0, rel=1e-3)]
    assert figures["startup_fast_ns"] == [pytest.approx(settle_ns(10.0), rel=0.01)]
    assert figures["startup_slow_ns"] == [pytest.approx(settle_ns(1000.0), rel=0.002)]
    assert figures["startup_release_mv"] == [pytest.approx(30.0, rel=1e-3)]
    assert figures["headroom_xpt_mv"] == [pytest.approx(700.0, rel=1e-3)]
    assert figures["headroom_xpm_mv"] == [pytest.approx(900.0, rel=1e-3)]
    assert figures["headroom_xnw_mv"] == [pytest.approx(400.0, rel=1e-3)]


def test_reference_that_never_starts_fails_the_run(tmp_path):
    # the gate of the tail diode held at VSS: no current, so no settling time can be read
    stuck = tmp_path / "stuck.spice"
    stuck.write_text((CASES / "startup_standin.spice").read_text().replace("rgate vdd gate 10k", "rgate 0 gate 10k"))
    with pytest.raises(YucanError, match="has not started"):
        run_control(tmp_path, stuck)


def test_missing_network_fails(tmp_path):
    with pytest.raises(YucanError):
        run_control(tmp_path, tmp_path / "absent.spice")
