import csv

import pytest

from yucan import figures, margin, window
from yucan.errors import YucanError
from yucan.search import Choice


def corner_table(folder, corner, rows, netlist="extracted"):
    path = folder / "spec" / "window" / corner / window.OUTPUT
    environment = {"SIGNOFF_DIR": str(path.parent), "SIGNOFF_CORNER": corner, "SIGNOFF_VDD": "1.8"}
    figures.write(environment, "window", [("window_rejection_wlan_db", 9.0)], kind=netlist)
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, window.COLUMNS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)


def band_rows(wlan_db, wimax_db, wlan_ms=0.5, wimax_ms=0.7):
    return [{"band": "wlan", "code": 2, "vtune_v": 0.9, "s21_db": 16, "rejection_db": wlan_db, "trimmed_margin_ms": 1.2,
             "least_margin_ms": wlan_ms, "least_at": "code 3"},
            {"band": "wimax", "code": 3, "vtune_v": 1.1, "s21_db": 19, "rejection_db": wimax_db, "trimmed_margin_ms": 1.4,
             "least_margin_ms": wimax_ms, "least_at": "code 3"}]


def read_record(path):
    return list(csv.DictReader(line for line in open(path) if not line.startswith("#")))


# BENCH TABLE

def test_rows_take_the_least_margin_of_each_band_and_the_trimmed_point():
    choices = {"wlan": Choice(2, 0.9, 16.0, 11.0, True), "wimax": Choice(3, 1.1, 19.0, 20.0, True)}
    probes = [(("wlan", 3, 1.8, 1.2), [margin.Resonance(2.7e9, 0.4e-3)]),
              (("wlan", 2, 0.9, 1.0), [margin.Resonance(2.6e9, 2.0e-3)]),
              (("wlan", 0, 0.0, 1.2), [margin.Resonance(2.5e9, 0.9e-3)]),
              (("wimax", 3, 1.1, 1.0), [margin.Resonance(2.6e9, 1.5e-3)]),
              (("wimax", 3, 0.0, 1.2), [margin.Resonance(2.4e9, -0.2e-3)]),
              (("wimax", 0, 1.8, 1.2), [margin.Resonance(2.7e9, 0.3e-3)])]
    wlan, wimax = window.window_rows(choices, probes)
    assert wlan["least_margin_ms"] == pytest.approx(0.4) and wlan["trimmed_margin_ms"] == pytest.approx(2.0)
    assert wimax["least_margin_ms"] == pytest.approx(-0.2) and wimax["trimmed_margin_ms"] == pytest.approx(1.5)
    assert wlan["rejection_db"] == 11.0 and wimax["code"] == 3


def test_rows_need_a_probe_at_the_trimmed_point():
    choices = {"wlan": Choice(2, 0.9, 16.0, 11.0, True), "wimax": Choice(3, 1.1, 19.0, 20.0, True)}
    probes = [(("wlan", 3, 1.8, 1.2), [margin.Resonance(2.7e9, 0.4e-3)]),
              (("wimax", 3, 1.1, 1.0), [margin.Resonance(2.6e9, 1.5e-3)])]
    with pytest.raises(YucanError, match="trimmed point"):
        window.window_rows(choices, probes)


# RECORD

def test_a_step_holds_both_bands_at_every_corner(tmp_path):
    for number, corner in enumerate(window.CORNERS):
        corner_table(tmp_path, corner, band_rows(9.0 + number, 20.0 - number))
    record = tmp_path / "window.csv"
    assert window.gather(tmp_path, "1", "first", record) == 0
    rows = read_record(record)
    assert len(rows) == 8
    ff_cold = [row for row in rows if row["corner"] == "ff_cold"]
    assert [row["band"] for row in ff_cold] == ["wlan", "wimax"]
    assert float(ff_cold[0]["rejection_db"]) == 12.0 and float(ff_cold[1]["rejection_db"]) == 17.0


def test_a_missing_corner_is_a_failed_row_and_a_step_again_replaces_its_rows(tmp_path):
    for corner in window.CORNERS[:3]:
        corner_table(tmp_path, corner, band_rows(9.0, 20.0))
    record = tmp_path / "window.csv"
    assert window.gather(tmp_path, "1", "first", record) == 1
    assert window.gather(tmp_path, "2", "second", record) == 1
    assert window.gather(tmp_path, "1", "first again", record) == 1
    rows = read_record(record)
    assert [row["step"] for row in rows].count("1") == 7 and [row["step"] for row in rows].count("2") == 7
    failed = [row for row in rows if row["status"] != "ran"]
    assert {row["corner"] for row in failed} == {"ff_cold"} and failed[0]["status"] == "failed: no run of window at ff_cold"
    assert {row["change"] for row in rows if row["step"] == "1"} == {"first again"}


def test_a_garbled_table_fails_its_corner(tmp_path):
    rows = band_rows(9.0, 20.0)
    rows[1]["least_margin_ms"] = "nan-ish"
    for corner in window.CORNERS:
        corner_table(tmp_path, corner, rows if corner == "tt" else band_rows(9.0, 20.0))
    assert window.gather(tmp_path, "1", "garbled", tmp_path / "window.csv") == 1
    with pytest.raises(YucanError, match="least_margin_ms"):
        window.read_corner(tmp_path / "spec" / "window" / "tt" / window.OUTPUT)


def test_a_corner_on_the_schematic_fails(tmp_path):
    for corner in window.CORNERS:
        corner_table(tmp_path, corner, band_rows(9.0, 20.0), "schematic" if corner == "ss_hot" else "extracted")
    assert window.gather(tmp_path, "1", "schematic", tmp_path / "window.csv") == 1
    failed = [row for row in read_record(tmp_path / "window.csv") if row["status"] != "ran"]
    assert [row["corner"] for row in failed] == ["ss_hot"] and "schematic" in failed[0]["status"]
