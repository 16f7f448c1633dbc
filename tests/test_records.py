import csv
import statistics

import pytest

from yucan import negres, records, roundoff
from yucan.errors import YucanError
from yucan.search import Choice

SCHEMATIC = "Not a sign-off. Schematic of bias, lna, notch, negres, buffer and 1 more; runs in build/spec"
CONFIGURED = "Not a sign-off. Configured netlists; runs in build/spec"


def write_case(folder, name, command, lines=(), runs=None, values=None, schematic=True):
    """A signoff sim run as make leaves it: FOLDER/NAME.log and FOLDER/NAME/spec/BENCH/POINT/command.log.

    The log names the netlist that the command asks for (the extracted core unless --schematic), or none.
    """
    out = folder / name
    said = SCHEMATIC if "--schematic" in command else CONFIGURED
    (folder / f"{name}.log").write_text("\n".join([command, *lines, *[said] * schematic]) + "\n")
    for (bench, point), text in (runs or {}).items():
        run = out / "spec" / bench / point
        run.mkdir(parents=True)
        (run / "command.log").write_text(text)
    if values is not None:
        (out / "spec").mkdir(parents=True, exist_ok=True)
        with open(out / "spec" / "values.csv", "w", newline="") as stream:
            table = csv.writer(stream)
            table.writerow(["row", "where", "value", "unit", "netlist"])
            table.writerows(values)
    return out


def trim_log(kmin=(3.0, 1.5, 2.0, 4.0), s21="18.5"):
    figures = {"s21_wlan_db": s21, "s21_wimax_db": "19", "rejection_wlan_db": "9.5", "rejection_wimax_db": "12",
               "nf_wlan_db": "2.5", "nf_wimax_db": "2.8", "s11_wlan_db": "-15", "s11_wimax_db": "-14", "vtune_wlan_v": "1.1",
               "vtune_wimax_v": "0.8", "code_wlan": "2", "code_wimax": "3"}
    lines = [f"{name} = {value}" for name, value in figures.items()]
    lines += [f"kmin_wlan = {value}" for value in kmin] + [f"kmin_wimax = {value + 10}" for value in kmin]
    return "\n".join(lines) + "\n"


def kick_log(rings=(2e-9, 5e-9, 1e-9)):
    lines = ["kick wlan code 0 vtune 0.000 V tail x1.2: 2e-09 mV"]
    lines += [f"ring_wlan_mv = {ring}" for ring in rings] + [f"ring_wimax_mv = {ring / 10}" for ring in rings]
    lines += ["margin_wlan_ms = 2.5", "margin_wimax_ms = 1.25"]
    return "\n".join(lines) + "\n"


def crossing_case(folder, name="hot", kick=None, power=(22.9, 23.5), netlist="configured", **options):
    command = f"signoff sim records/yucan_records.toml trim kick power --corner ff_cold --at vdd=1.7 --samples 0 --out x/{name}"
    verdicts = ["row rejection_wlan, missed: 9.5 dB (at least 10) at ff_cold vdd=1.7",
                "row rejection_wlan_stretch, missed: 9.5 dB (at least 15) at ff_cold vdd=1.7",
                "row s21_wlan, met: 18.5 dB (at least 10) at ff_cold vdd=1.7",
                "row power, missed: 29 mW (at most 28) at ff_cold vdd=1.7"]
    point = "ff_cold_vdd_1.7"
    runs = {("trim", point): options.pop("trim", trim_log()), ("kick", point): kick or kick_log(), ("power", point): ""}
    values = [["power", "ff_cold vdd=1.7", value, "mW", netlist] for value in power]
    return write_case(folder, name, command, verdicts, runs, values, **options)


def read_record(path):
    lines = path.read_text().splitlines()
    return lines, list(csv.DictReader(line for line in lines if not line.startswith("#")))


# CROSSINGS

@pytest.mark.parametrize("order", [1, -1])
def test_crossing_keeps_the_worst_of_each_figure_in_either_order(tmp_path, order):
    crossing_case(tmp_path, trim=trim_log((3.0, 1.5, 2.0, 4.0)[::order]), kick=kick_log((2e-9, 5e-9, 1e-9)[::order]),
                  power=(22.9, 23.5)[::order])
    record = tmp_path / "crossings.csv"
    assert records.crossings(tmp_path, ["hot"], record) == 0

    lines, rows = read_record(record)
    assert lines[0].startswith("# Written by make crossings (") and records.source(lines[0]) in lines[0]
    trim, kick, power = rows
    assert [row["bench"] for row in rows] == ["trim", "kick", "power"] and all(row["status"] == "ran" for row in rows)
    assert float(trim["kmin_wlan"]) == 1.5 and float(trim["kmin_wimax"]) == 11.5
    assert float(kick["ring_wlan_mv"]) == 5e-9 and float(kick["margin_wimax_ms"]) == 1.25
    assert float(power["power_mw"]) == 23.5
    assert trim["conditions"] == "ff_cold vdd=1.7"


def test_crossing_lists_missed_rows_but_not_stretch_rows(tmp_path):
    crossing_case(tmp_path)
    record = tmp_path / "crossings.csv"
    records.crossings(tmp_path, ["hot"], record)
    trim, kick, power = read_record(record)[1]
    assert trim["missed"].startswith("rejection_wlan: 9.5 dB") and "stretch" not in trim["missed"]
    assert kick["missed"] == ""
    assert power["missed"].startswith("power (limited at tt only): 29 mW")


def test_failed_bench_is_a_row_that_says_why(tmp_path):
    crossing_case(tmp_path, kick="yucan.kick failed: ngspice reported an error in kick.log: singular matrix\n")
    record = tmp_path / "crossings.csv"
    assert records.crossings(tmp_path, ["hot"], record) == 1
    trim, kick, power = read_record(record)[1]
    assert trim["status"] == "ran" and power["status"] == "ran"
    assert kick["status"] == "failed: yucan.kick failed: ngspice reported an error in kick.log: singular matrix"
    assert kick["ring_wlan_mv"] == ""


def test_garbled_figure_fails_its_bench(tmp_path):
    crossing_case(tmp_path, trim=trim_log(s21="18.5dB"))
    record = tmp_path / "crossings.csv"
    assert records.crossings(tmp_path, ["hot"], record) == 1
    assert "not a number" in read_record(record)[1][0]["status"]


def test_missing_case_fails_every_bench(tmp_path):
    crossing_case(tmp_path)
    record = tmp_path / "crossings.csv"
    assert records.crossings(tmp_path, ["hot", "cold"], record) == 3
    rows = read_record(record)[1]
    assert [row["case"] for row in rows] == ["hot"] * 3 + ["cold"] * 3
    assert all("no log of signoff sim" in row["status"] for row in rows[3:])


def test_other_netlist_than_the_one_run_fails(tmp_path):
    crossing_case(tmp_path, netlist="schematic")
    record = tmp_path / "crossings.csv"
    assert records.crossings(tmp_path, ["hot"], record) == 1
    assert "schematic netlist" in read_record(record)[1][2]["status"]


def test_run_that_names_no_netlist_stops_the_record(tmp_path):
    crossing_case(tmp_path, schematic=False)
    with pytest.raises(YucanError, match="netlist"):
        records.crossings(tmp_path, ["hot"], tmp_path / "crossings.csv")


# MISMATCH

def mismatch_case(folder, rejections, failed_kick=()):
    runs = {}
    for seed, rejection in enumerate(rejections, 1):
        runs[("trim", f"tt_sample_{seed}")] = trim_log().replace("rejection_wlan_db = 9.5", f"rejection_wlan_db = {rejection}")
        runs[("kick", f"tt_sample_{seed}")] = "yucan.kick failed: no convergence\n" if seed in failed_kick else kick_log()
    runs[("trim", "tt")], runs[("kick", "tt")] = trim_log(), kick_log()
    command = "signoff sim records/yucan_records.toml trim kick --corner tt --samples 3 -j 2 --out x/mismatch"
    return write_case(folder, "mismatch", command, ["row rejection_wlan_mismatch, met: 10 dB"], runs)


@pytest.mark.parametrize("rejections", [(10.0, 12.0, 14.0), (14.0, 10.0, 12.0)])
def test_mismatch_statistics_in_either_order(tmp_path, rejections):
    out = mismatch_case(tmp_path, rejections)
    record = tmp_path / "mismatch.csv"
    assert records.mismatch(out, 3, record) == 0
    lines, rows = read_record(record)
    assert lines[0].startswith("# Written by make mismatch (signoff sim") and records.source(lines[0]) in lines[0]
    assert [row["sample"] for row in rows] == ["1", "2", "3", "nominal", "least", "greatest", "mean", "std"]
    assert [float(row["rejection_wlan_db"]) for row in rows[:3]] == list(rejections)
    summary = {row["sample"]: float(row["rejection_wlan_db"]) for row in rows[4:]}
    assert summary == {"least": 10.0, "greatest": 14.0, "mean": 12.0, "std": pytest.approx(statistics.stdev(rejections))}
    assert summary["std"] == pytest.approx(2.0)
    assert float(rows[0]["ring_wlan_mv"]) == 5e-9


def test_failed_sample_stays_a_row_and_leaves_the_statistics(tmp_path):
    out = mismatch_case(tmp_path, (10.0, 12.0, 20.0), failed_kick=(3,))
    record = tmp_path / "mismatch.csv"
    assert records.mismatch(out, 3, record) == 1
    rows = read_record(record)[1]
    assert rows[2]["status"] == "failed: yucan.kick failed: no convergence"
    assert float(rows[2]["rejection_wlan_db"]) == 20.0
    assert float(next(row for row in rows if row["sample"] == "greatest")["rejection_wlan_db"]) == 12.0


def test_fewer_samples_than_asked_fails(tmp_path):
    out = mismatch_case(tmp_path, (10.0, 12.0))
    assert records.mismatch(out, 3, tmp_path / "mismatch.csv") == 1


# QEN

def test_qen_records_each_case_and_a_failed_one(tmp_path):
    write_case(tmp_path, "tt", "signoff sim records/yucan_records.toml qen --corner tt -j 1 --out x/tt", runs={("qen", "tt"): ""},
               values=[["record_qen_settle", "tt", "22.9", "ns", "configured"], ["record_qen_tail", "tt", "4.42", "mA", "configured"]])
    write_case(tmp_path, "ss_hot", "signoff sim records/yucan_records.toml qen --corner ss_hot -j 1 --out x/ss_hot",
               ["qen ss_hot: ngspice: timestep too small; see x/run.log"], {("qen", "ss_hot"): ""}, values=[])
    record = tmp_path / "qen.csv"
    assert records.qen(tmp_path, ["tt", "ss_hot"], record) == 1
    rows = read_record(record)[1]
    assert float(rows[0]["qen_settle_ns"]) == 22.9 and float(rows[0]["qen_tail_ma"]) == 4.42
    assert rows[1]["status"] == "failed: qen ss_hot: ngspice: timestep too small; see x/run.log"


def startup_values(where, fast_ua, slow_ua):
    return [["record_startup_fast", where, fast_ua, "uA", "schematic"], ["record_startup_fast_settle", where, "108.2", "ns", "schematic"],
            ["record_startup_slow", where, slow_ua, "uA", "schematic"], ["record_startup_slow_settle", where, "1017", "ns", "schematic"],
            ["record_startup_release", where, "27.1", "mV", "schematic"], ["record_headroom_xpt", where, "440", "mV", "schematic"],
            ["record_headroom_xpm", where, "820", "mV", "schematic"], ["record_headroom_xnw", where, "330", "mV", "schematic"]]


def test_startup_records_each_case_and_a_failed_one(tmp_path):
    write_case(tmp_path, "ss_cold", "signoff sim records/yucan_records.toml startup --corner ss_cold --schematic -j 1 --out x/ss_cold",
               runs={("startup", "ss_cold"): ""}, values=startup_values("ss_cold", "65.0", "65.1"))
    write_case(tmp_path, "tt", "signoff sim records/yucan_records.toml startup --corner tt --schematic -j 1 --out x/tt",
               ["startup tt: ngspice: Error: the tail reference has not started 1 us after the 10 ns ramp"],
               {("startup", "tt"): ""}, values=[])
    record = tmp_path / "startup.csv"
    assert records.startup(tmp_path, ["ss_cold", "tt"], record) == 1
    lines, rows = read_record(record)
    assert float(rows[0]["startup_fast_ua"]) == 65.0 and float(rows[0]["startup_slow_ua"]) == 65.1
    assert float(rows[0]["startup_slow_ns"]) == 1017 and float(rows[0]["startup_release_mv"]) == 27.1
    assert [float(rows[0][f"headroom_{name}_mv"]) for name in ("xpt", "xpm", "xnw")] == [440, 820, 330]
    assert rows[1]["status"].startswith("failed: startup tt: ngspice: Error: the tail reference has not started")
    assert any("from the schematic" in line for line in lines)


def test_startup_record_of_the_extracted_netlist_fails(tmp_path):
    # the run says it simulated the configured netlist, but its table says schematic
    write_case(tmp_path, "tt", "signoff sim records/yucan_records.toml startup --corner tt -j 1 --out x/tt",
               runs={("startup", "tt"): ""}, values=startup_values("tt", "100.3", "100.3"))
    assert records.startup(tmp_path, ["tt"], tmp_path / "startup.csv") == 1


# ROUND-OFF AND NR CELL TABLES

def test_roundoff_record_holds_both_corners_and_a_failed_one(tmp_path):
    out = write_case(tmp_path, "roundoff", "signoff sim records/yucan_records.toml roundoff --corner tt,ff_cold --out x/roundoff",
                     runs={("roundoff", "tt"): "", ("roundoff", "ff_cold"): "yucan.roundoff failed: no output\n"})
    table = roundoff.rows(Choice(3, 1.1, 18.0, 15.0, True), {"none": (18.0, 3.0), "plus": (18.0, 3.1), "minus": (18.0, 2.9)})
    roundoff.write_table(out / "spec/roundoff/tt" / roundoff.TABLE, table)
    record = tmp_path / "roundoff.csv"
    assert records.roundoff_record(out, record) == 1
    rows = read_record(record)[1]
    assert [row["probe"] for row in rows[:4]] == ["none", "plus", "minus", "plus less minus"]
    assert float(rows[3]["rejection_db"]) == pytest.approx(-0.2)
    assert rows[4]["corner"] == "ff_cold" and rows[4]["status"] == "failed: yucan.roundoff failed: no output"


def test_negres_record_and_figure(tmp_path):
    out = write_case(tmp_path, "negres", "signoff sim records/yucan_records.toml negres --corner tt,ss_cold --schematic --out x/negres",
                     runs={("negres", "tt"): "", ("negres", "ss_cold"): "yucan.negres failed: no output\n"})
    need = negres.Need(10e-3, 9e-3, 0.3e-3, 1e-3, 36.0)
    held = negres.Threshold(14e-3, 2.51e9, 1.8)
    rows = []
    for band in ("wlan", "wimax"):
        rows += negres.table_rows(band, [50e-6, 100e-6], [2.5e-3, 5e-3], [[8e-3, 8.5e-3], [9e-3, 9.5e-3]], [1.4e-3, 2.6e-3, 3.7e-3, 4.9e-3],
                                  need, held)
        rows += negres.code_rows(band, 100e-6, [1.4e-3, 2.6e-3, 3.7e-3, 4.9e-3], [[6e-3, 6e-3]] * 4, need, held)
    negres.write_table(out / "spec/negres/tt" / negres.TABLE, ["# Corner tt"], rows)

    assert records.negres_record(out, tmp_path, tmp_path / "negres.png") == 1
    lines, table = read_record(tmp_path / "negres_tt.csv")
    assert lines[0].startswith("# Written by make negres (") and lines[1] == "# Corner tt"
    assert len(table) == 12 and float(table[1]["gneg_notch_ms"]) == pytest.approx(9.5)
    assert float(table[1]["gneg_other_ms"]) == pytest.approx(9.0)
    failed_lines, failed_rows = read_record(tmp_path / "negres_ss_cold.csv")
    assert "failed" in failed_lines[1] and failed_rows[0]["sweep"] == "failed"
    assert (tmp_path / "negres.png").stat().st_size > 1000


def test_negres_table_of_other_columns_fails(tmp_path):
    path = tmp_path / "negres.csv"
    path.write_text("# Corner tt\nband,sweep,tail_ma\nwlan,tail,1.0\n")
    with pytest.raises(YucanError, match="not the table"):
        records.read_negres(path)
