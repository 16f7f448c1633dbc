import math
import re

import pytest

from conftest import CASES, printed_figures as figures
from yucan import trim
from yucan.errors import YucanError

SINGLE = ["s21_wlan_db", "s21_wimax_db", "rejection_wlan_db", "rejection_wimax_db", "nf_wlan_db", "nf_wimax_db",
          "s11_wlan_db", "s11_wimax_db", "vtune_wlan_v", "vtune_wimax_v", "code_wlan", "code_wimax", "margin_wlan_ms",
          "margin_wimax_ms"]
PER_CODE = ["kmin_wlan", "kmin_wimax"]


def notch_vtune(hz):
    # The stand-in's notch: 100 nH with C = 52 fF - 12 fF/V * VTUNE, so its zero is at VTUNE = (52 fF - C) / 12 fF/V.
    farad = 1 / ((2 * math.pi * hz) ** 2 * 100e-9)
    return (52e-15 - farad) / 12e-15


def test_trim_bench_on_a_stand_in(tmp_path, run_bench):
    done = run_bench("yucan.trim", "standin_yucan.spice")
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)

    assert sorted(found) == sorted(SINGLE + PER_CODE)
    assert all(len(found[name]) == 1 for name in SINGLE)
    assert all(len(found[name]) == 4 for name in PER_CODE)

    # WLAN notches 2.6 GHz and WiMAX 2.45 GHz; code 2 has the least notch loss.
    assert found["vtune_wlan_v"][0] == pytest.approx(notch_vtune(2.6e9), abs=0.025)
    assert found["vtune_wimax_v"][0] == pytest.approx(notch_vtune(2.45e9), abs=0.025)
    assert found["code_wlan"] == [2] and found["code_wimax"] == [2]
    assert found["s21_wlan_db"][0] > 10 and found["rejection_wlan_db"][0] > 9
    assert found["rejection_wimax_db"][0] > 9
    assert 0 < found["nf_wlan_db"][0] < 10 and found["s11_wlan_db"][0] < -10

    # Both trimmed points pass the stability check at once: the stand-in's notch node has 2 mS everywhere.
    assert found["margin_wlan_ms"][0] == pytest.approx(2.0, abs=1e-6)
    assert found["margin_wimax_ms"][0] == pytest.approx(2.0, abs=1e-6)
    decks = sorted(path.name for path in tmp_path.glob("*.sp"))
    assert decks == ["check1.sp", "check1_k.sp", "final.sp", "sweep1.sp", "sweep2.sp"]

    # Each .noise runs at its band's trimmed code.
    final = (tmp_path / "final.sp").read_text()
    for band, before in zip(("wlan", "wimax"), final.split("\nnoise ")[:2]):
        pins = {name: float(level) for name, level in re.findall(r"alter (vcode[01]pin) dc=(\S+)", before)}
        assert 2 * (pins["vcode1pin"] > 0.9) + (pins["vcode0pin"] > 0.9) == found[f"code_{band}"][0]


def test_trim_bench_passes_over_unstable_points(tmp_path, run_bench):
    # tests/cases/standin_guard.spice: code 2 has -1 mS on the notch node in WLAN and K below 1 in WiMAX, so
    # both bands fall back to code 1, which ties with code 3 on rejection.
    done = run_bench("yucan.trim", "standin_guard.spice")
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["code_wlan"] == [1] and found["code_wimax"] == [1]
    assert found["vtune_wlan_v"][0] == pytest.approx(notch_vtune(2.6e9), abs=0.025)
    assert found["vtune_wimax_v"][0] == pytest.approx(notch_vtune(2.45e9), abs=0.025)
    assert found["margin_wlan_ms"][0] == pytest.approx(2.0, abs=1e-6)
    assert found["margin_wimax_ms"][0] == pytest.approx(2.0, abs=1e-6)

    lines = done.stdout.splitlines()
    passed_over = {band: [line for line in lines if line.startswith(f"{band}: passed over code 2 ")] for band in ("wlan", "wimax")}
    assert passed_over["wlan"] and all("margin -1.0000 mS" in line and "K not run" in line for line in passed_over["wlan"])
    assert passed_over["wimax"] and all("margin 2.0000 mS" in line for line in passed_over["wimax"])
    assert all(float(line.split(", K ")[1]) < 1 for line in passed_over["wimax"])
    assert not [line for line in lines if "passed over code 1 " in line or "passed over code 3 " in line]

    # One check of each band a round, and K only where the margin held: in WLAN at its last round alone
    rounds = len(passed_over["wlan"]) + 1
    assert len(passed_over["wimax"]) + 1 == rounds
    assert sorted(path.stem for path in tmp_path.glob("check*.sp") if not path.stem.endswith("_k")) == \
        sorted(f"check{number}" for number in range(1, rounds + 1))
    for number in range(1, rounds + 1):
        k_deck = (tmp_path / f"check{number}_k.sp").read_text()
        assert k_deck.count("\nalter vbandpin dc=0\n") == (number == rounds)


def test_trim_bench_fails_without_a_core_to_probe(tmp_path, run_bench):
    # The signal path alone, with no core or coils for the rig, so the check cannot run
    stand_in = tmp_path / "signal_path_only.spice"
    text = (CASES / "standin_yucan.spice").read_text()
    stand_in.write_text(text[:text.index(".subckt yucan_core")])
    done = run_bench("yucan.trim", stand_in)
    assert done.returncode != 0
    assert "yucan.trim failed" in done.stderr and "check1" in done.stderr
    assert not figures(done.stdout)


# STABILITY CHECK

def setting_of(folder, stand_in):
    return trim.setting_from({
        "SIGNOFF_HEADER": str(CASES / "standin_header.spice"),
        "SIGNOFF_NETLIST": str(CASES / "standin_leaves.spice"),
        "SIGNOFF_DIR": str(folder),
        "SIGNOFF_VDD": "1.8",
        "YUCAN_DUT": str(stand_in),
    })


def test_check_reads_the_margin_and_k_of_each_point(tmp_path):
    # tests/cases/standin_guard.spice: 1 nH and 4 pF, 2 mS but -1 mS at WLAN code 2, K below 1 at WiMAX code 2
    check = trim.stability_check(setting_of(tmp_path, CASES / "standin_guard.spice"))
    points = [("wlan", 2, 0.9), ("wimax", 2, 0.9), ("wimax", 1, 0.9), ("wlan", 3, 1.5)]
    found = check(points)

    hz = 1 / (2 * math.pi * math.sqrt(1e-9 * 4e-12))
    assert [stability.siemens for stability in found] == pytest.approx([-1e-3, 2e-3, 2e-3, 2e-3], abs=1e-9)
    assert [stability.hz for stability in found] == pytest.approx([hz] * 4, rel=1e-4)
    assert found[0].k is None and found[1].k < 1 < found[2].k and found[3].k > 1

    # No K run for the point that the margin already failed
    assert sorted(path.name for path in tmp_path.glob("check1_k*_port1.txt")) == [f"check1_k{number}_port1.txt" for number in (1, 2, 3)]


def test_check_without_a_resonance_in_the_sweep_raises(tmp_path):
    # 100 pF on 1 nH rings at 0.5 GHz, below the probe's sweep, so the margin is unknown
    stand_in = tmp_path / "low_notch.spice"
    stand_in.write_text((CASES / "standin_yucan.spice").read_text().replace("cnotch NOTCH VSS 4p", "cnotch NOTCH VSS 100p"))
    check = trim.stability_check(setting_of(tmp_path, stand_in))
    with pytest.raises(YucanError, match="no resonance of the notch node"):
        check([("wlan", 2, 0.9)])


def test_check_with_a_garbled_probe_raises(tmp_path, monkeypatch):
    # ngspice runs, and the probe's output is then cut short as if the run had stopped part way
    setting = setting_of(tmp_path, CASES / "standin_yucan.spice")
    run_session = trim.run_session

    def cut_short(setting, name, lines, commands, outputs):
        run_session(setting, name, lines, commands, outputs)
        for output in outputs:
            if "margin" in output:
                path = setting.folder / output
                path.write_text("\n".join(path.read_text().splitlines()[:500]) + "\n")

    monkeypatch.setattr(trim, "run_session", cut_short)
    with pytest.raises(YucanError, match="expected 1001 points"):
        trim.stability_check(setting)([("wlan", 2, 0.9)])


def test_trim_bench_fails_on_a_broken_circuit(run_bench):
    done = run_bench("yucan.trim", "broken_yucan.spice")
    assert done.returncode != 0
    assert "yucan.trim failed" in done.stderr
    assert not figures(done.stdout)
