import csv
import shutil
import statistics
from pathlib import Path

import pytest

from yucan import compression, figures, negres, records, roundoff
from yucan.errors import YucanError
from yucan.search import Choice

CROSSINGS = Path(__file__).parent / "cases" / "records" / "crossings"
COMMAND = "signoff sim records/yucan_records.toml {} --out build/records/{}"


def write_run(out, bench, corner, named, status="ran", netlist="extracted", seed="", **parameters):
    """One run folder under a --out folder, with the figures.csv that the bench itself writes."""
    folder = out / "spec" / bench / (corner + (f"_sample_{seed}" if seed else ""))
    environment = {"SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": corner, "SIGNOFF_PROCESS": corner[:2], "SIGNOFF_VDD": "1.8",
                   "SIGNOFF_TEMP": "27", "SIGNOFF_SEED": seed} | {f"SIGNOFF_{name.upper()}": value for name, value in parameters.items()}
    figures.write(environment, bench, named, status, netlist)
    return folder


def write_case(folder, name, arguments):
    out = folder / name
    out.mkdir(parents=True)
    (folder / f"{name}.command").write_text(COMMAND.format(arguments, name) + "\n")
    return out


def read_record(path):
    lines = path.read_text().splitlines()
    return lines, list(csv.DictReader(line for line in lines if not line.startswith("#")))


# READING ONE RUN

def test_run_reads_what_the_bench_wrote(tmp_path):
    folder = write_run(tmp_path, "power", "tt", [("power_mw", 22.9), ("power_mw", 23.5)], lvss="2e-10")
    run = records.read_run(folder)
    assert run.values == {"power_mw": [22.9, 23.5]} and run.status == "ran" and run.netlist == "extracted"
    assert run.where == "tt process=tt vdd=1.8 temp=27 lvss=2e-10"


@pytest.mark.parametrize("garbled, message", [
    ("power,tt,,,extracted,ran,power_mw,23.5dB", "not a finite number"),
    ("power,tt,,,extracted,ran,power_mw,nan", "not a finite number"),
    ("power,tt,,,extracted,ran,power_mw", "fields"),
    ("power,ss_hot,,,extracted,ran,power_mw,23.5", "another bench, corner"),
    ("power,tt,,,extracted,ran,,", "a value with no figure"),
])
def test_garbled_line_fails(tmp_path, garbled, message):
    (tmp_path / figures.TABLE).write_text(f"{','.join(figures.COLUMNS)}\npower,tt,,,extracted,ran,power_mw,22.9\n{garbled}\n")
    with pytest.raises(YucanError, match=message):
        records.read_run(tmp_path)


@pytest.mark.parametrize("text, message", [(None, "missing"), ("", "not the table"), ("bench,corner\npower,tt\n", "not the table"),
                                           (",".join(figures.COLUMNS) + "\n", "no lines"),
                                           (",".join(figures.COLUMNS) + "\npower,tt,,,extracted,done,x,1\n", "neither ran nor failed"),
                                           (",".join(figures.COLUMNS) + "\npower,tt,,,extracted,ran,,\n", "no figures")])
def test_missing_or_foreign_table_fails(tmp_path, text, message):
    if text is not None:
        (tmp_path / figures.TABLE).write_text(text)
    with pytest.raises(YucanError, match=message):
        records.read_run(tmp_path)


def test_machine_paths_leave_the_text():
    text = (f"error in {records.ROOT}/build/records/x/run.log, in /work/main/build/records/y/a.log and /tmp/w/deck.sp "
            "at $PDK_ROOT, 2/3")
    assert records.plain(text) == "error in build/records/x/run.log, in build/records/y/a.log and deck.sp at $PDK_ROOT, 2/3"


# CROSSINGS

def test_crossing_keeps_the_worst_of_each_figure_in_either_order(tmp_path):
    record = tmp_path / "crossings.csv"
    assert records.crossings(CROSSINGS, ["rising", "falling"], record) == 0

    lines, rows = read_record(record)
    assert lines[0].startswith("# Written by make crossings (") and records.SOURCES["extracted"] in lines[0]
    assert "# rising: signoff sim records/yucan_records.toml trim kick power --corner ff_cold" in lines[1]
    assert [row["bench"] for row in rows] == ["trim", "kick", "power"] * 2 and all(row["status"] == "ran" for row in rows)
    for trim, kick, power in (rows[:3], rows[3:]):
        assert float(trim["kmin_wlan"]) == 1.5 and float(trim["kmin_wimax"]) == 11.5
        assert float(kick["ring_wlan_mv"]) == 5e-9 and float(kick["margin_wimax_ms"]) == 1.25
        assert float(power["power_mw"]) == 23.5
        assert trim["conditions"] == "ff_cold process=ff vdd=1.7 temp=-40 res=low cap=low cmix=5e-13 iref=0.0001"


def test_failed_missing_and_garbled_runs_are_rows_that_say_why(tmp_path):
    record = tmp_path / "crossings.csv"
    assert records.crossings(CROSSINGS, ["broken"], record) == 3
    text = record.read_text()
    trim, kick, power = read_record(record)[1]
    assert trim["status"].startswith("failed: wimax: none of the 16 points") and trim["s21_wlan_db"] == ""
    assert "(see build/records/crossings/broken/spec/trim/ff_cold_vdd_1.7/check3.log)" in trim["status"]
    assert "/work/" not in text and str(records.ROOT) not in text
    assert kick["status"].startswith("failed: ") and "figures.csv: missing" in kick["status"]
    assert "not a finite number for power_mw" in power["status"] and power["power_mw"] == ""


def test_missing_case_fails_every_bench(tmp_path):
    record = tmp_path / "crossings.csv"
    assert records.crossings(CROSSINGS, ["rising", "absent"], record) == 3
    rows = read_record(record)[1]
    assert [row["case"] for row in rows] == ["rising"] * 3 + ["absent"] * 3
    assert all("absent.command: missing" in row["status"] for row in rows[3:])


def test_runs_on_two_netlists_stop_the_record(tmp_path):
    shutil.copytree(CROSSINGS / "rising", tmp_path / "rising")
    shutil.copy(CROSSINGS / "rising.command", tmp_path)
    power = next((tmp_path / "rising" / "spec" / "power").iterdir())
    power.joinpath(figures.TABLE).write_text(power.joinpath(figures.TABLE).read_text().replace(",extracted,", ",schematic,"))
    with pytest.raises(YucanError, match="extracted, schematic"):
        records.crossings(tmp_path, ["rising"], tmp_path / "crossings.csv")


# MISMATCH

def trim_figures(rejection=9.5):
    return [("rejection_wlan_db", rejection), ("rejection_wimax_db", 12.0), ("code_wlan", 2), ("vtune_wlan_v", 1.1),
            ("code_wimax", 3), ("vtune_wimax_v", 0.8), ("kmin_wlan", 2.0)]


def kick_figures(rings=(2e-9, 5e-9, 1e-9)):
    return [("ring_wlan_mv", ring) for ring in rings] + [("ring_wimax_mv", ring / 10) for ring in rings]


def mismatch_case(folder, rejections, failed_kick=(), stopped_kick=()):
    out = write_case(folder, "mismatch", "trim kick --corner tt --samples 3 -j 2")
    for seed, rejection in enumerate(rejections, 1):
        write_run(out, "trim", "tt", trim_figures(rejection), seed=str(seed))
        if seed in stopped_kick:
            (out / "spec" / "kick" / f"tt_sample_{seed}").mkdir(parents=True)
        elif seed in failed_kick:
            write_run(out, "kick", "tt", [], "failed: no convergence", seed=str(seed))
        else:
            write_run(out, "kick", "tt", kick_figures(), seed=str(seed))
    write_run(out, "trim", "tt", trim_figures())
    write_run(out, "kick", "tt", kick_figures())
    return out


@pytest.mark.parametrize("rejections", [(10.0, 12.0, 14.0), (14.0, 10.0, 12.0)])
def test_mismatch_statistics_in_either_order(tmp_path, rejections):
    out = mismatch_case(tmp_path, rejections)
    record = tmp_path / "mismatch.csv"
    assert records.mismatch(out, 3, record) == 0
    lines, rows = read_record(record)
    assert lines[0].startswith("# Written by make mismatch (signoff sim") and records.SOURCES["extracted"] in lines[0]
    assert [row["sample"] for row in rows] == ["1", "2", "3", "nominal", "least", "greatest", "mean", "std"]
    assert [float(row["rejection_wlan_db"]) for row in rows[:3]] == list(rejections)
    summary = {row["sample"]: float(row["rejection_wlan_db"]) for row in rows[4:]}
    assert summary == {"least": 10.0, "greatest": 14.0, "mean": 12.0, "std": pytest.approx(statistics.stdev(rejections))}
    assert float(rows[0]["ring_wlan_mv"]) == 5e-9 and float(rows[3]["rejection_wlan_db"]) == 9.5


def test_failed_sample_stays_a_row_and_leaves_the_statistics(tmp_path):
    out = mismatch_case(tmp_path, (10.0, 12.0, 20.0), failed_kick=(3,))
    record = tmp_path / "mismatch.csv"
    assert records.mismatch(out, 3, record) == 1
    rows = read_record(record)[1]
    assert rows[2]["status"] == "failed: no convergence" and float(rows[2]["rejection_wlan_db"]) == 20.0
    assert float(next(row for row in rows if row["sample"] == "greatest")["rejection_wlan_db"]) == 12.0


def test_stopped_sample_is_a_lost_row(tmp_path):
    out = mismatch_case(tmp_path, (10.0, 12.0, 14.0), stopped_kick=(2,))
    record = tmp_path / "mismatch.csv"
    assert records.mismatch(out, 3, record) == 2
    rows = read_record(record)[1]
    assert rows[1]["status"] == "failed: no kick run for this seed"
    assert rows[3]["sample"] == "lost" and "figures.csv: missing" in rows[3]["status"]


def test_fewer_samples_than_asked_fails(tmp_path):
    out = mismatch_case(tmp_path, (10.0, 12.0))
    assert records.mismatch(out, 3, tmp_path / "mismatch.csv") == 1


# QEN AND START-UP

def test_qen_records_each_case_and_a_failed_one(tmp_path):
    write_run(write_case(tmp_path, "tt", "qen --corner tt -j 1"), "qen", "tt", [("qen_tail_ma", 4.42), ("qen_settle_ns", 22.9)])
    out = write_case(tmp_path, "ss_hot", "qen --corner ss_hot -j 1")
    write_run(out, "qen", "ss_hot", [], "failed: build/records/qen/ss_hot/spec/qen/ss_hot/deck_figures.csv: the deck wrote no figures")
    record = tmp_path / "qen.csv"
    assert records.qen(tmp_path, ["tt", "ss_hot"], record) == 1
    lines, rows = read_record(record)
    assert records.SOURCES["extracted"] in lines[0] and lines[1] == f"# tt: {COMMAND.format('qen --corner tt -j 1', 'tt')}"
    assert float(rows[0]["qen_settle_ns"]) == 22.9 and float(rows[0]["qen_tail_ma"]) == 4.42
    assert rows[0]["conditions"] == "tt process=tt vdd=1.8 temp=27"
    assert rows[1]["status"].startswith("failed: ") and "the deck wrote no figures" in rows[1]["status"]


def test_startup_record_says_it_is_from_the_schematic(tmp_path):
    named = [("startup_fast_ua", 65.0), ("startup_fast_ns", 108.2), ("startup_slow_ua", 65.1), ("startup_slow_ns", 1017.0),
             ("startup_release_mv", 27.1), ("headroom_xpt_mv", 440.0), ("headroom_xpm_mv", 820.0), ("headroom_xnw_mv", 330.0)]
    write_run(write_case(tmp_path, "ss_cold", "startup --corner ss_cold --schematic"), "startup", "ss_cold", named, netlist="schematic")
    write_case(tmp_path, "tt", "startup --corner tt --schematic")
    record = tmp_path / "startup.csv"
    assert records.startup(tmp_path, ["ss_cold", "tt"], record) == 1
    lines, rows = read_record(record)
    assert records.SOURCES["schematic"] in lines[0]
    assert [float(rows[0][f"headroom_{name}_mv"]) for name in ("xpt", "xpm", "xnw")] == [440, 820, 330]
    assert rows[1]["status"] == "failed: 0 runs of startup in tt where one was expected"


# ROUND-OFF AND NR CELL TABLES

def test_roundoff_record_holds_both_corners_and_a_failed_one(tmp_path):
    out = write_case(tmp_path, "roundoff", "roundoff --corner tt,ff_cold")
    folder = write_run(out, "roundoff", "tt", [("rejection_change_db", -0.2)])
    table = roundoff.rows(Choice(3, 1.1, 18.0, 15.0, True), {"none": (18.0, 3.0), "plus": (18.0, 3.1), "minus": (18.0, 2.9)})
    roundoff.write_table(folder / roundoff.TABLE, table)
    write_run(out, "roundoff", "ff_cold", [], "failed: no output")
    record = tmp_path / "roundoff.csv"
    assert records.roundoff_record(out, ["tt", "ff_cold", "ss_hot"], record) == 2
    rows = read_record(record)[1]
    assert [row["probe"] for row in rows[:4]] == ["none", "plus", "minus", "plus less minus"]
    assert float(rows[3]["rejection_db"]) == pytest.approx(-0.2)
    assert rows[4]["corner"] == "ff_cold" and rows[4]["status"] == "failed: no output"
    assert rows[5]["corner"] == "ss_hot" and rows[5]["status"] == "failed: no run of roundoff at ss_hot"


def test_compression_record_keeps_failed_bands_and_corners(tmp_path):
    out = write_case(tmp_path, "compression", "compression --corner tt,ff_cold,ss_hot")
    folder = write_run(out, "compression", "tt", [("p1db_transistors_wlan_dbm", -27.7)], "failed: 1 of 2 bands did not run")
    compression.write_table(folder / compression.TABLE, [
        {"band": "wlan", "code": 3, "vtune_v": 0.7, "status": "ran", "transistors_gain_db": 16.8, "transistors_p1db_dbm": -27.7,
         "transistors_departure": "compression", "model_gain_db": 16.1, "model_p1db_dbm": 0.4, "model_departure": "compression",
         "difference_db": 28.1, "model_iip3_dbm": 1.0},
        {"band": "wimax", "code": 3, "vtune_v": 1.35, "status": "failed: timestep too small"}])
    write_run(out, "compression", "ff_cold", [], "failed: the trim found no stable point")
    record = tmp_path / "compression.csv"
    assert records.compression_record(out, ["tt", "ff_cold", "ss_hot"], record) == 3
    lines, rows = read_record(record)
    assert records.SOURCES["extracted"] in lines[0] and "Verilog-A model" in lines[0]
    assert float(rows[0]["difference_db"]) == pytest.approx(28.1) and rows[0]["transistors_departure"] == "compression"
    assert rows[1]["band"] == "wimax" and rows[1]["status"] == "failed: timestep too small"
    assert rows[2]["corner"] == "ff_cold" and rows[2]["status"] == "failed: the trim found no stable point"
    assert rows[3]["corner"] == "ss_hot" and rows[3]["status"].startswith("failed: no run of compression at ss_hot")


def test_negres_record_and_figure(tmp_path):
    out = write_case(tmp_path, "negres", "negres --corner tt,ss_cold --schematic")
    folder = write_run(out, "negres", "tt", [("need_wlan_ms", 10.0)], netlist="schematic")
    write_run(out, "negres", "ss_cold", [], "failed: no output", netlist="schematic")
    need = negres.Need(10e-3, 9e-3, 0.3e-3, 1e-3, 36.0)
    held = negres.Threshold(14e-3, 2.51e9, 1.8)
    rows = []
    for band in ("wlan", "wimax"):
        rows += negres.table_rows(band, [50e-6, 100e-6], [2.5e-3, 5e-3], [[8e-3, 8.5e-3], [9e-3, 9.5e-3]], [1.4e-3, 2.6e-3, 3.7e-3, 4.9e-3],
                                  need, held)
        rows += negres.code_rows(band, 100e-6, [1.4e-3, 2.6e-3, 3.7e-3, 4.9e-3], [[6e-3, 6e-3]] * 4, need, held)
    negres.write_table(folder / negres.TABLE, ["# Corner tt"], rows)

    assert records.negres_record(out, ["tt", "ss_cold"], tmp_path, tmp_path / "negres.png") == 1
    lines, table = read_record(tmp_path / "negres_tt.csv")
    assert lines[0].startswith("# Written by make negres (") and lines[1] == "# Corner tt"
    assert len(table) == 12 and float(table[1]["gneg_notch_ms"]) == pytest.approx(9.5)
    failed_lines, failed_rows = read_record(tmp_path / "negres_ss_cold.csv")
    assert failed_lines[1] == "# The run at ss_cold failed: no output" and failed_rows[0]["sweep"] == "failed"
    assert (tmp_path / "negres.png").stat().st_size > 1000


def test_negres_on_the_extracted_core_fails(tmp_path):
    out = write_case(tmp_path, "negres", "negres --corner tt")
    write_run(out, "negres", "tt", [("need_wlan_ms", 10.0)])
    with pytest.raises(YucanError, match="needs the schematic"):
        records.negres_record(out, ["tt"], tmp_path, tmp_path / "negres.png")


def test_negres_table_of_other_columns_fails(tmp_path):
    path = tmp_path / "negres.csv"
    path.write_text("# Corner tt\nband,sweep,tail_ma\nwlan,tail,1.0\n")
    with pytest.raises(YucanError, match="not the table"):
        records.read_negres(path)
