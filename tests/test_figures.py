import csv
import subprocess
import sys
from pathlib import Path

import pytest

from yucan import figures, records
from yucan.errors import YucanError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "records"


def environment(folder, netlist="netlist_extracted.spice", **more):
    return {"SIGNOFF_DIR": str(folder), "SIGNOFF_NETLIST": str(CASES / netlist), "SIGNOFF_CORNER": "ss_cold",
            "SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "1.9", "SIGNOFF_TEMP": "-40", "SIGNOFF_RES": "high", "SIGNOFF_CAP": "high",
            "SIGNOFF_HBT": "typ", "SIGNOFF_SEED": "", "SIGNOFF_HEADER": "header.spice", "SIGNOFF_IREF": "0.0001",
            "SIGNOFF_LVSS": "2e-10"} | more


@pytest.mark.parametrize("netlist, kind", [("netlist_extracted.spice", "extracted"), ("netlist_schematic.spice", "schematic")])
def test_netlist_kind_from_what_the_netlist_defines(netlist, kind):
    assert figures.netlist(environment(".", netlist)) == kind


@pytest.mark.parametrize("netlist", ["deck_figures_garbled.csv", "absent.spice"])
def test_netlist_without_the_core_fails(netlist):
    with pytest.raises(YucanError):
        figures.netlist(environment(".", netlist))


def test_conditions_hold_the_settings_and_every_parameter():
    assert figures.conditions(environment(".")) == "process=ss vdd=1.9 temp=-40 res=high cap=high iref=0.0001 lvss=2e-10"


def test_bench_table_reads_back(tmp_path):
    figures.write(environment(tmp_path, SIGNOFF_SEED="4"), "kick", [("ring_wlan_mv", 1.5e-9), ("ring_wlan_mv", 2e-9)])
    run = records.read_run(tmp_path)
    assert (run.bench, run.corner, run.seed, run.netlist, run.status) == ("kick", "ss_cold", "4", "extracted", "ran")
    assert run.values == {"ring_wlan_mv": [1.5e-9, 2e-9]}


def test_failure_without_a_netlist_is_still_written(tmp_path):
    figures.write_failure(environment(tmp_path, "absent.spice"), "trim", "ngspice: singular\nmatrix")
    run = records.read_run(tmp_path)
    assert run.status == "failed: ngspice: singular matrix" and run.netlist == "unknown" and run.values == {}


def post(folder, deck_table):
    if deck_table is not None:
        (folder / figures.DECK_TABLE).write_text(deck_table)
    return subprocess.run([sys.executable, "-m", "yucan.figures", "qen"], cwd=ROOT, env=environment(folder), capture_output=True,
                          text=True, timeout=60)


def test_post_script_adds_what_made_the_run(tmp_path):
    assert post(tmp_path, "figure,value\nqen_tail_ma,4.42314\nqen_settle_ns,68.2191\n").returncode == 0
    with open(tmp_path / figures.TABLE, newline="") as stream:
        rows = list(csv.DictReader(stream))
    assert [(row["figure"], float(row["value"])) for row in rows] == [("qen_tail_ma", 4.42314), ("qen_settle_ns", 68.2191)]
    assert rows[0]["conditions"].startswith("process=ss vdd=1.9") and rows[0]["netlist"] == "extracted"


@pytest.mark.parametrize("deck_table", [None, (CASES / "deck_figures_garbled.csv").read_text(), "figure,value\n"])
def test_post_script_fails_on_a_missing_or_garbled_deck_table(tmp_path, deck_table):
    done = post(tmp_path, deck_table)
    assert done.returncode == 1 and "yucan.figures failed" in done.stderr
    assert records.read_run(tmp_path).status.startswith("failed: ")
