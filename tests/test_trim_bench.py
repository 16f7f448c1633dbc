import math
import re

import pytest

from conftest import printed_figures as figures

SINGLE = ["s21_wlan_db", "s21_wimax_db", "rejection_wlan_db", "rejection_wimax_db", "nf_wlan_db", "nf_wimax_db",
          "s11_wlan_db", "s11_wimax_db", "vtune_wlan_v", "vtune_wimax_v", "code_wlan", "code_wimax"]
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

    decks = sorted(path.name for path in tmp_path.glob("*.sp"))
    assert decks == ["final.sp", "sweep1.sp", "sweep2.sp"]

    # Each .noise runs at its band's trimmed code.
    final = (tmp_path / "final.sp").read_text()
    for band, before in zip(("wlan", "wimax"), final.split("\nnoise ")[:2]):
        pins = {name: float(level) for name, level in re.findall(r"alter (vcode[01]pin) dc=(\S+)", before)}
        assert 2 * (pins["vcode1pin"] > 0.9) + (pins["vcode0pin"] > 0.9) == found[f"code_{band}"][0]


def test_trim_bench_fails_on_a_broken_circuit(run_bench):
    done = run_bench("yucan.trim", "broken_yucan.spice")
    assert done.returncode != 0
    assert "yucan.trim failed" in done.stderr
    assert not figures(done.stdout)
