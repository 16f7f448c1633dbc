import math
from pathlib import Path

import numpy as np
import pytest

from yucan import kick, margin
from yucan.errors import YucanError

CASES = Path(__file__).parent / "cases"
FREQUENCY = np.linspace(margin.LOW_HZ, margin.HIGH_HZ, margin.POINTS)
OMEGA = 2 * np.pi * FREQUENCY
HENRY, FARAD = 1e-9, 4e-12


def parallel_rlc(ohms):
    return 1 / ohms + 1j * OMEGA * FARAD + 1 / (1j * OMEGA * HENRY)


def resonant_hz(henry, farad):
    return 1 / (2 * math.pi * math.sqrt(henry * farad))


def write_probe(path, frequency, voltage):
    rows = [f" {hz:.8e}  {value.real:.8e}  {value.imag:.8e} " for hz, value in zip(frequency, voltage)]
    path.write_text("\n".join(rows) + "\n")
    return path


# ONE RESONANCE

@pytest.mark.parametrize("ohms", [125.0, -400.0])
def test_parallel_rlc_holds_one_over_r_at_its_resonance(ohms):
    (found,) = margin.resonances(FREQUENCY, parallel_rlc(ohms))
    assert found.hz == pytest.approx(resonant_hz(HENRY, FARAD), rel=1e-6)
    assert found.siemens == pytest.approx(1 / ohms, rel=1e-9)


def test_negative_conductance_is_the_margin():
    # A loss cancelled 20% past the point of oscillation must come out below zero, not as its magnitude.
    held = margin.least(margin.resonances(FREQUENCY, parallel_rlc(125.0)))
    lost = margin.least(margin.resonances(FREQUENCY, parallel_rlc(-500.0)))
    for pairs in ([("held", held), ("lost", lost)], [("lost", lost), ("held", held)]):
        case, found = margin.worst(pairs)
        assert case == "lost" and found.siemens == pytest.approx(-2e-3, rel=1e-9)


def test_crossing_is_interpolated_linearly():
    frequency = np.array([1, 2, 3, 4, 5, 6]) * 1e9
    susceptance = np.array([-2, 2, 1, -1, -3, 1]) * 1e-3
    conductance = np.array([1, 3, 9, 9, 4, 8]) * 1e-3
    found = margin.resonances(frequency, conductance + 1j * susceptance)
    assert [item.hz for item in found] == pytest.approx([1.5e9, 5.75e9], rel=1e-12)
    assert [item.siemens for item in found] == pytest.approx([2e-3, 7e-3], rel=1e-12)


def test_crossing_on_a_sweep_point_counts_once():
    susceptance = (FREQUENCY - FREQUENCY[400]) * 1e-12
    (found,) = margin.resonances(FREQUENCY, 3e-3 + 1j * susceptance)
    assert found.hz == FREQUENCY[400] and found.siemens == pytest.approx(3e-3)


def test_susceptance_that_touches_zero_has_no_crossing():
    susceptance = -((FREQUENCY - FREQUENCY[400]) * 1e-12) ** 2
    assert margin.resonances(FREQUENCY, 3e-3 + 1j * susceptance) == []


# TWO RESONANCES AND A SERIES ONE

def foster_admittance(below_siemens, above_siemens):
    """Parallel resonances at 2.2023 and 3.1047 GHz around a series one at 2.6031 GHz.

    The conductance steps at the series resonance and dips to -5 mS within 20 MHz of it, where a finder that
    counted downward crossings would find its least.
    """
    low, series, high = 2 * np.pi * np.array([2.2023e9, 2.6031e9, 3.1047e9])
    susceptance = 1e-12 * (OMEGA ** 2 - low ** 2) * (OMEGA ** 2 - high ** 2) / (OMEGA * (OMEGA ** 2 - series ** 2))
    conductance = np.where(OMEGA < series, below_siemens, above_siemens)
    conductance[np.abs(FREQUENCY - 2.6031e9) < 20e6] = -5e-3
    return conductance + 1j * susceptance


@pytest.mark.parametrize("below, above", [(2e-3, 5e-3), (5e-3, 2e-3)])
def test_least_of_two_resonances_in_either_order(below, above):
    found = margin.resonances(FREQUENCY, foster_admittance(below, above))
    assert [item.hz for item in found] == pytest.approx([2.2023e9, 3.1047e9], rel=1e-5)
    assert [item.siemens for item in found] == [below, above]

    least = margin.least(found)
    assert least.siemens == min(below, above)
    assert least.hz == pytest.approx(2.2023e9 if below < above else 3.1047e9, rel=1e-5)


def test_series_resonance_does_not_count():
    impedance = 10 + 1j * OMEGA * HENRY + 1 / (1j * OMEGA * FARAD)
    assert margin.resonances(FREQUENCY, 1 / impedance) == []


def test_no_resonance_in_the_sweep():
    found = margin.resonances(FREQUENCY, 1e-3 + 1 / (1j * OMEGA * 0.1e-9))
    assert found == [] and margin.least(found) is None


# WORST OVER CASES

@pytest.mark.parametrize("order", [1, -1])
def test_worst_case_in_either_order(order):
    pairs = [("a", margin.Resonance(2.5e9, 5e-3)), ("b", None), ("c", margin.Resonance(2.7e9, 2e-3))][::order]
    case, found = margin.worst(pairs)
    assert case == "c" and found.siemens == 2e-3


def test_no_case_with_a_resonance_raises():
    with pytest.raises(YucanError, match="no case"):
        margin.worst([("a", None), ("b", None)])
    with pytest.raises(YucanError, match="no case"):
        margin.worst([])


# BAD INPUT

@pytest.mark.parametrize("frequency, admittance", [
    (FREQUENCY, np.where(FREQUENCY > 3e9, np.nan, 1.0) + 1j * np.sin(OMEGA)),
    (FREQUENCY, np.where(FREQUENCY > 3e9, np.inf, 1.0) + 0j),
    (FREQUENCY[:-1], parallel_rlc(125.0)),
    ([], []),
    (None, None),
    ([1e9], [1j]),
    (FREQUENCY[::-1], parallel_rlc(125.0)),
    (["1e9", "2e9x"], [1j, 2j]),
])
def test_garbled_sweep_raises(frequency, admittance):
    with pytest.raises(YucanError):
        margin.resonances(frequency, admittance)


@pytest.mark.parametrize("name, message", [
    ("probe_missing.txt", "no output"),
    ("wrdata_empty.txt", "empty"),
    ("probe_word.txt", "not a number"),
    ("probe_nan.txt", "NaN"),
    ("probe_short.txt", "points"),
])
def test_bad_probe_output_raises(name, message):
    with pytest.raises(YucanError, match=message):
        margin.read_probe(CASES / name)


def test_probe_over_the_wrong_span_raises(tmp_path):
    frequency = np.linspace(margin.LOW_HZ, 5e9, margin.POINTS)
    path = write_probe(tmp_path / "probe.txt", frequency, 1 / parallel_rlc(125.0))
    with pytest.raises(YucanError, match="points"):
        margin.read_probe(path)


def test_probe_of_a_node_that_does_not_move_raises(tmp_path):
    voltage = 1 / parallel_rlc(125.0)
    voltage[7] = 0
    with pytest.raises(YucanError, match="does not move"):
        margin.read_probe(write_probe(tmp_path / "probe.txt", FREQUENCY, voltage))


def test_probe_output_gives_the_admittance(tmp_path):
    frequency, admittance = margin.read_probe(write_probe(tmp_path / "probe.txt", FREQUENCY, 1 / parallel_rlc(125.0)))
    assert np.allclose(admittance, parallel_rlc(125.0), rtol=1e-7, atol=0)
    (found,) = margin.resonances(frequency, admittance)
    assert found.siemens == pytest.approx(8e-3, rel=1e-6)


# BENCH CASES AND LINES

class Choice:
    def __init__(self, code, vtune):
        self.code, self.vtune = code, vtune


@pytest.mark.parametrize("vdd, steps", [(1.8, 19), (1.7, 18), (1.75, 19)])
def test_margin_cases_cover_vtune_codes_and_the_trimmed_point(vdd, steps):
    chosen = kick.margin_cases({"wlan": Choice(1, 1.225), "wimax": Choice(3, 0.9)}, vdd)
    assert len(chosen) == 2 * (4 * steps + 1)
    for band in ("wlan", "wimax"):
        high = [case for case in chosen if case[0] == band and case[3] == kick.HIGH_TAIL]
        grid = sorted({vtune for _, _, vtune, _ in high})
        assert grid[0] == 0 and grid[-1] == pytest.approx(vdd) and len(grid) == steps
        assert np.allclose(np.diff(grid)[:-1], 0.1)
        assert all({code for _, code, at, _ in high if at == vtune} == {0, 1, 2, 3} for vtune in grid)
    assert ("wlan", 1, 1.225, 1.0) in chosen and ("wimax", 3, 0.9, 1.0) in chosen


def test_lines_name_each_case_and_the_least_of_each_band():
    margins = [
        (("wlan", 0, 0.0, 1.2), [margin.Resonance(2.41e9, 6e-3)]),
        (("wlan", 3, 1.8, 1.2), [margin.Resonance(2.3e9, 4e-3), margin.Resonance(2.66e9, 1.5e-3)]),
        (("wlan", 2, 1.0, 1.0), []),
        (("wimax", 1, 0.5, 1.2), [margin.Resonance(2.5e9, 3e-3)]),
    ]
    lines = kick.margin_lines(margins)
    assert lines[0] == "margin wlan code 0 vtune 0.000 V tail x1.2: 2.4100 GHz, 6.0000 mS"
    assert lines[1] == "margin wlan code 3 vtune 1.800 V tail x1.2: 2.6600 GHz, 1.5000 mS (least of 2 resonances)"
    assert lines[2] == "margin wlan code 2 vtune 1.000 V tail x1: no resonance from 1 to 6 GHz"
    assert lines[-2:] == ["margin_wlan_ms = 1.5", "margin_wimax_ms = 3"]
    assert "margin wlan worst: code 3 vtune 1.800 V tail x1.2, 2.6600 GHz" in lines


def test_band_without_any_resonance_raises():
    margins = [(("wlan", 0, 0.0, 1.2), []), (("wimax", 0, 0.0, 1.2), [margin.Resonance(2.5e9, 3e-3)])]
    with pytest.raises(YucanError, match="^wlan: no case"):
        kick.margin_lines(margins)
    with pytest.raises(YucanError, match="^wimax: no case"):
        kick.margin_lines([(("wlan", 0, 0.0, 1.2), [margin.Resonance(2.5e9, 3e-3)]), (("wimax", 0, 0.0, 1.2), [])])


# PROBE RUN IN NGSPICE

# A tail of 1 mA a code step and 50 uA more, as the stand-ins have it
TAILS = {code: 1e-3 * code + 50e-6 for code in range(4)}


def stand_in_answer(case):
    # tests/cases/probe_tank.spice: 1 nH, 4 pF + 0.5 pF in WiMAX - 1 pF * VTUNE / 1.8 V, 7 mS - 2 mS * code
    # - 2 mS for each mA that the rig draws out of the NR source, which is the tail above its code
    band, code, vtune, scale = case
    farad = 4e-12 + 0.5e-12 * (band == "wimax") - 1e-12 * vtune / 1.8
    return resonant_hz(1e-9, farad), 7e-3 - 2e-3 * code - 2 * (scale - 1) * TAILS[code]


def test_bench_commands_probe_the_notch_node(run_network):
    chosen = [("wlan", 0, 0.0, 1.2), ("wlan", 3, 1.8, 1.2), ("wlan", 3, 1.8, 1.0), ("wimax", 1, 0.3, 1.2),
              ("wimax", 2, 0.9, 1.2)]
    outputs = [f"margin{number}.txt" for number in range(len(chosen))]
    commands = ["save rfout", f"save {margin.NODE}"]
    for case, output in zip(chosen, outputs):
        commands += kick.margin_commands(case, TAILS, 1.8, output)
    folder = run_network(["probe_tank.spice"], commands, lines=())

    margins = kick.read_margins(folder, chosen, outputs)
    for case, found in margins:
        hz, siemens = stand_in_answer(case)
        (resonance,) = found
        assert resonance.hz == pytest.approx(hz, rel=1e-6), case
        assert resonance.siemens == pytest.approx(siemens, rel=0, abs=1e-9), case

    figures = dict(line.split(" = ") for line in kick.margin_lines(margins) if " = " in line)
    assert float(figures["margin_wlan_ms"]) == pytest.approx(-0.22, abs=1e-6)
    assert float(figures["margin_wimax_ms"]) == pytest.approx(2.18, abs=1e-6)


# KICK BENCH ON A STAND-IN

def test_kick_bench_prints_the_margin_beside_the_rings(tmp_path, run_bench):
    # tests/cases/standin_kick.spice: 7 mS + 1 mS in WiMAX - 2 mS * (code + 0.05) * scale + 0.1 mS - 0.5 mS * VTUNE
    # / 1.8 V, so the least is at code 3, VTUNE = VDD and the tail 20% high, with 3.5 pF in WiMAX and 3 pF in WLAN.
    done = run_bench("yucan.kick", "standin_kick.spice")
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()

    rings = [line.split(" = ")[0] for line in lines if line.startswith("ring_")]
    assert 2 <= rings.count("ring_wlan_mv") <= 3 and 2 <= rings.count("ring_wimax_mv") <= 3
    assert any(line.startswith("kick wlan code 3 vtune 1.800 V tail x1.2: ") for line in lines)
    assert any(line.startswith("kick wimax code 3 vtune 1.800 V tail x1.2: ") for line in lines)
    assert sum(line.startswith("margin wlan code ") for line in lines) == 4 * 19 + 1
    assert sum(line.startswith("margin wimax code ") for line in lines) == 4 * 19 + 1

    figures = dict(line.split(" = ") for line in lines if line.startswith("margin_"))
    assert float(figures["margin_wlan_ms"]) == pytest.approx(-0.72, abs=1e-5)
    assert float(figures["margin_wimax_ms"]) == pytest.approx(0.28, abs=1e-5)
    tails = [line for line in lines if line.startswith("tail code ")]
    assert tails[0].startswith("tail code 0: 0.05 mA") and tails[3].startswith("tail code 3: 3.05 mA, 0.61 mA more")
    assert f"margin wlan worst: code 3 vtune 1.800 V tail x1.2, {resonant_hz(1e-9, 3e-12) / 1e9:.4f} GHz" in lines
    assert f"margin wimax worst: code 3 vtune 1.800 V tail x1.2, {resonant_hz(1e-9, 3.5e-12) / 1e9:.4f} GHz" in lines

    # The probes run in a session of their own ahead of the kicks.
    assert sorted(path.name for path in tmp_path.glob("*.sp") if path.stem in ("probe", "kick")) == ["kick.sp", "probe.sp"]
    assert (tmp_path / "probe.sp").read_text().count("\nac lin ") == 2 * (4 * 19 + 1)
    assert (tmp_path / "kick.sp").read_text().count("\ntran ") == len(rings)


# TAIL ABOVE ITS CODE

def write_supply(path, rows):
    path.write_text("".join(f" {level:.6e}  {current:.6e}\n" for level, current in rows))


def test_tails_are_the_supply_current_that_qen_turns_on(tmp_path):
    # supply current is negative out of the source; QEN low first, then high, for codes 0 to 3
    rows = []
    for code, tail in enumerate((1.4e-3, 2.6e-3, 3.2e-3, 4.4e-3)):
        rows += [(0.0, -8e-3), (1.8, -8e-3 - tail)]
    write_supply(tmp_path / "tail.txt", rows)
    tails = kick.read_tails(tmp_path / "tail.txt", 1.8)
    assert [tails[code] for code in range(4)] == pytest.approx([1.4e-3, 2.6e-3, 3.2e-3, 4.4e-3], rel=1e-6)
    assert kick.tail_command(tails, 3, 1.2) == "alter itailhigh dc=0.00088"
    assert kick.tail_command(tails, 1, 1.0) == "alter itailhigh dc=0"


def test_tails_refuse_a_code_that_draws_nothing_or_a_short_record(tmp_path):
    rows = [(0.0, -8e-3), (1.8, -9e-3)] * 4
    rows[5] = (1.8, -7e-3)
    write_supply(tmp_path / "tail.txt", rows)
    with pytest.raises(YucanError, match="code 2 draws no current"):
        kick.read_tails(tmp_path / "tail.txt", 1.8)
    write_supply(tmp_path / "short.txt", rows[:6])
    with pytest.raises(YucanError, match="QEN low and high"):
        kick.read_tails(tmp_path / "short.txt", 1.8)
    write_supply(tmp_path / "levels.txt", [(1.8, -9e-3), (0.0, -8e-3)] * 4)
    with pytest.raises(YucanError, match="QEN low and high"):
        kick.read_tails(tmp_path / "levels.txt", 1.8)
