import csv
import math

import numpy as np
import pytest

from yucan import board, curves, datasheet, kick
from yucan.bands import BANDS, CODES
from yucan.errors import YucanError
from yucan.figures import TABLE as FIGURE_TABLE, write as write_run_figures
from yucan.search import Choice

from conftest import printed_figures as figures
HOT_PAD = ["ports.spice", "pad_3db.spice"]
COMMAND = "signoff sim records/yucan_records.toml curves --corner tt,ss_hot,ff_cold -j 3 --out x/datasheet"
CORNERS = ("tt", "ss_hot", "ff_cold")


def read_csv(path):
    with open(path, newline="") as stream:
        return list(csv.DictReader(stream))


# REJECTION AGAINST VTUNE

@pytest.mark.parametrize("vdd, count, last_mv", [(1.8, 37, 1800), (1.7, 35, 1700), (1.83, 38, 1830)])
def test_vtune_grid_runs_from_zero_to_vdd(vdd, count, last_mv):
    grid = curves.vtune_grid_mv(vdd)
    assert len(grid) == count and grid[0] == 0 and grid[-1] == last_mv
    assert all(step == 50 for step in np.diff(grid[:-1]))


def test_rejection_rows_take_each_band_its_own_centres_and_code():
    asked = []

    def measure(points):
        # (S21 at 2.45 GHz, S21 at 2.6 GHz): WLAN passes the first, WiMAX the second.
        asked.extend(points)
        return [(20.0 - vtune, 12.0 + 2 * vtune) if band == "wlan" else (8.0 + vtune, 19.0 - 3 * vtune)
                for band, _, vtune in points]

    choices = {"wlan": Choice(1, 0.9, 0, 0, True), "wimax": Choice(3, 0.6, 0, 0, True)}
    rows = curves.rejection_rows(measure, choices, 1.8)

    assert {code for band, code, _ in asked if band == "wlan"} == {1}
    assert {code for band, code, _ in asked if band == "wimax"} == {3}
    wlan = {row[0]: row for row in rows["wlan"]}
    wimax = {row[0]: row for row in rows["wimax"]}
    assert len(wlan) == len(wimax) == 37
    assert wlan[1.0] == pytest.approx((1.0, 1, 19.0, 14.0, 5.0))
    assert wimax[1.0] == pytest.approx((1.0, 3, 16.0, 9.0, 7.0))
    assert wimax[0.0][4] == pytest.approx(11.0) and wlan[0.0][4] == pytest.approx(8.0)


@pytest.mark.parametrize("answer", ["short", "nan"])
def test_rejection_rows_fail_on_a_bad_sweep(answer):
    def measure(points):
        pairs = [(15.0, 5.0)] * len(points)
        return pairs[1:] if answer == "short" else pairs[:-1] + [(math.nan, 5.0)]

    choices = {band: Choice(2, 0.9, 0, 0, True) for band in BANDS}
    with pytest.raises(YucanError):
        curves.rejection_rows(measure, choices, 1.8)


# NOISE SWEEP

def test_noise_sweep_of_a_hot_pad(run_network):
    # F = 1 + (L - 1) T / 290 with L = 2 at every point; KLU first, as a header may choose it.
    lines = [".options klu", ".temp 85", board.PORT1_SOURCE, board.NOISE_SOLVER]
    folder = run_network(HOT_PAD, curves.noise_sweep_commands("noise.txt"), lines)
    frequency, nf = curves.read_noise_sweep(folder / "noise.txt")

    assert frequency[0] == pytest.approx(2.2e9) and frequency[-1] == pytest.approx(2.9e9) and len(frequency) == 71
    assert np.allclose(nf, 10 * np.log10(1 + (85 + 273.15) / 290), atol=0.005)


@pytest.mark.parametrize("rows", [[(2.45e9, 1e-9)], [(2.2e9 + 1e7 * number, 1e-9) for number in range(70)] + [(3e9, 1e-9)]])
def test_noise_sweep_on_other_points_fails(tmp_path, rows):
    path = tmp_path / "noise.txt"
    path.write_text("".join(f" {hz:.10e}  {value:.10e} \n" for hz, value in rows))
    with pytest.raises(YucanError, match="points"):
        curves.read_noise_sweep(path)


def test_noise_sweep_that_is_missing_fails(tmp_path):
    with pytest.raises(YucanError, match="no output"):
        curves.read_noise_sweep(tmp_path / "noise.txt")


@pytest.mark.parametrize("values", [np.array([1.0, 3.0, 2.0, 0.5]), np.array([0.5, 2.0, 3.0, 1.0])])
def test_worst_in_band_is_the_greatest_inside(values):
    frequency = np.array([2.3e9, 2.4e9, 2.5e9, 2.6e9])
    inside = values[1:3]
    assert curves.worst_in_band(frequency, values, (2.4e9, 2.5e9)) == inside.max()


# KICK

def test_full_kick_keeps_the_kick_and_the_whole_record():
    commands = curves.full_kick_commands(("wimax", 3, 0.75, kick.HIGH_TAIL), {3: 1e-3}, 1.8, "kick.txt")
    assert curves.FULL_TRANSIENT in commands and kick.TRANSIENT not in commands
    assert commands.index(curves.FULL_TRANSIENT) < commands.index("wrdata kick.txt v(rfout)")
    assert "alter itailhigh dc=0.0002" in commands
    assert commands[:4] == board.pin_commands("wimax", 3, 0.75, 1.8)


def test_ring_of_a_full_record_comes_from_200_ns_on():
    time = np.linspace(0, 220e-9, 44001)
    early = 10e-3 * np.exp(-time / 5e-9) * np.sin(2 * np.pi * 2.5e9 * time)
    late = np.where(time >= 200e-9, 0.2e-3 * np.sin(2 * np.pi * 2.5e9 * time), 0)
    assert curves.ring_of_record(time, 0.4 + early + late) == pytest.approx(0.2e-3, rel=0.02)


# BENCH ON A STAND-IN

def test_curves_bench_on_a_stand_in(tmp_path, run_bench):
    done = run_bench("yucan.curves", "standin_kick.spice")
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert all(len(values) == 1 for values in found.values())
    found = {name: values[0] for name, values in found.items()}

    # The stand-in's notch has the least loss at code 2; 100 nH with 52 fF - 12 fF/V * VTUNE.
    for band, hz in (("wlan", 2.6e9), ("wimax", 2.45e9)):
        zero_v = (52e-15 - 1 / ((2 * math.pi * hz) ** 2 * 100e-9)) / 12e-15
        assert found[f"code_{band}"] == 2 and found[f"vtune_{band}_v"] == pytest.approx(zero_v, abs=0.025)

        sweep = read_csv(tmp_path / f"rejection_vtune_{band}.csv")
        assert len(sweep) == 37 and {row["code"] for row in sweep} == {"2"}
        assert float(sweep[0]["vtune_v"]) == 0 and float(sweep[-1]["vtune_v"]) == 1.8
        peak = max(sweep, key=lambda row: float(row["rejection_db"]))
        assert found[f"rejection_peak_{band}_db"] == pytest.approx(float(peak["rejection_db"]), abs=1e-4)
        assert found[f"vtune_peak_{band}_v"] == pytest.approx(found[f"vtune_{band}_v"], abs=0.05)
        for row in sweep:
            assert float(row["s21_passed_db"]) - float(row["s21_rejected_db"]) == pytest.approx(float(row["rejection_db"]), abs=1e-6)

        k = read_csv(tmp_path / f"k_{band}.csv")
        assert len(k) == board.SWEEP_POINTS
        assert found[f"kmin_{band}"] == pytest.approx(min(float(row[f"k_code{code}"]) for row in k for code in CODES), abs=2e-5)

        nf = read_csv(tmp_path / f"nf_{band}.csv")
        assert len(nf) == curves.NOISE_POINTS and 0 < found[f"nf_{band}_db"] <= found[f"nf_passband_{band}_db"] < 10

        record = read_csv(tmp_path / f"kick_{band}.csv")
        assert float(record[0]["time_s"]) == 0 and float(record[-1]["time_s"]) == pytest.approx(220e-9)

    # The stand-in's WLAN notch node oscillates at code 3 with the tail 20% high, and its WiMAX one holds.
    assert found["ring_wlan_mv"] > 1e3 and found["ring_wimax_mv"] < 1e-3 < found["kick_peak_wimax_mv"]

    trimmed = read_csv(tmp_path / curves.TRIMMED)
    assert [row["band"] for row in trimmed] == list(BANDS)
    assert float(trimmed[1]["rejection_db"]) == pytest.approx(found["rejection_wimax_db"], abs=1e-4)
    assert sorted(path.name for path in tmp_path.glob("*.sp")) == ["check1.sp", "check1_k.sp", "final.sp", "kick_full.sp",
                                                                   "noise_sweep.sp", "sweep1.sp", "sweep2.sp", "sweep3.sp", "tail.sp"]


def test_curves_bench_fails_on_a_broken_circuit(run_bench):
    done = run_bench("yucan.curves", "broken_yucan.spice")
    assert done.returncode != 0
    assert "yucan.curves failed" in done.stderr
    assert not figures(done.stdout)


# DATASHEET

def write_corner(folder, vtune=(0.9, 1.2)):
    folder.mkdir(parents=True)
    frequency = np.linspace(1e9, 6e9, 501)
    for band, trimmed_v in zip(BANDS, vtune):
        gain = 15 - ((frequency - 2.5e9) / 1e9) ** 2
        curves.write_table(folder / f"s21_{band}.csv", curves.TABLES["s21"], zip(frequency, gain - 30, gain, gain - 25))
        curves.write_table(folder / f"k_{band}.csv", curves.TABLES["k"],
                           zip(frequency, *[20 + code + frequency / 1e9 for code in CODES]))
        grid = np.arange(0, 1.85, 0.05)
        rejection = 12 - 10 * (grid - trimmed_v) ** 2
        curves.write_table(folder / f"rejection_vtune_{band}.csv", curves.TABLES["rejection_vtune"],
                           zip(grid, [2] * len(grid), 18 + 0 * grid, 18 - rejection, rejection))
        noise = np.linspace(2.2e9, 2.9e9, 71)
        curves.write_table(folder / f"nf_{band}.csv", curves.TABLES["nf"], zip(noise, 2 + (noise - 2.5e9) / 1e9))
        time = np.linspace(0, 220e-9, 4401)
        curves.write_table(folder / f"kick_{band}.csv", curves.TABLES["kick"],
                           zip(time, 5e-3 * np.exp(-time / 5e-9) * np.sin(2 * np.pi * 2.5e9 * time)))
    curves.write_table(folder / curves.TRIMMED, curves.TRIMMED_COLUMNS,
                       [(band, 2, trimmed_v, 18.0, 12.0, 2.5, 21.0, 1e-6) for band, trimmed_v in zip(BANDS, vtune)])


def write_figures(folder, bench, corner, netlist="extracted"):
    environment = {"SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": corner, "SIGNOFF_VDD": "1.8"}
    write_run_figures(environment, bench, [("code_wlan", 2)], kind=netlist)


def write_run(folder, command=COMMAND, corners=CORNERS, netlist="extracted"):
    out = folder / "datasheet"
    (folder / "datasheet.command").write_text(command + "\n")
    for corner in corners:
        write_corner(out / "spec" / "curves" / corner)
        write_figures(out / "spec" / "curves" / corner, "curves", corner, netlist)
    return out


def test_datasheet_draws_every_curve(tmp_path):
    run = write_run(tmp_path)
    assert datasheet.main([str(run), "--corners", ",".join(CORNERS), "--out", str(tmp_path / "doc")]) == 0
    for name in datasheet.FIGURES:
        path = tmp_path / "doc" / name
        assert path.is_file() and 5e3 < path.stat().st_size < 100e3
    assert not (tmp_path / "doc" / datasheet.BAND_CHANGE_FIGURE).exists()


def test_datasheet_names_the_run_and_the_netlist(tmp_path):
    case, corners = datasheet.read_runs(write_run(tmp_path), CORNERS)
    assert list(corners) == list(CORNERS)
    assert COMMAND in datasheet.provenance(case) and "extracted core" in datasheet.provenance(case)
    assert corners["ss_hot"].trimmed["wimax"]["vtune_v"] == 1.2 and corners["ss_hot"].trimmed["wlan"]["vtune_v"] == 0.9


def test_datasheet_says_so_for_the_schematic(tmp_path):
    command = COMMAND.replace(" -j 3", " --schematic -j 3")
    run = write_run(tmp_path, command, netlist="schematic")
    case, _ = datasheet.read_runs(run, CORNERS)
    assert "schematic" in datasheet.provenance(case) and "extracted" not in datasheet.provenance(case)


def garble(path, how):
    lines = path.read_text().splitlines()
    if how == "missing":
        path.unlink()
    elif how == "word":
        lines[5] = lines[5].replace(lines[5].split(",")[1], "nan?", 1)
    elif how == "short row":
        lines[5] = lines[5].rsplit(",", 1)[0]
    elif how == "header":
        lines[0] = lines[0].replace("nf_db", "noise_db")
    elif how == "empty":
        lines = lines[:1]
    elif how == "infinite":
        lines[5] = lines[5].split(",")[0] + ",inf"
    if how != "missing":
        path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("how", ["missing", "word", "short row", "header", "empty", "infinite"])
def test_datasheet_fails_on_a_bad_table(tmp_path, capsys, how):
    run = write_run(tmp_path)
    garble(run / "spec" / "curves" / "ss_hot" / "nf_wimax.csv", how)
    assert datasheet.main([str(run), "--corners", ",".join(CORNERS), "--out", str(tmp_path / "doc")]) == 1
    assert "nf_wimax.csv" in capsys.readouterr().err
    assert not list((tmp_path / "doc").glob("*.png"))


def test_datasheet_fails_on_swapped_bands(tmp_path):
    run = write_run(tmp_path)
    path = run / "spec" / "curves" / "tt" / curves.TRIMMED
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0], lines[2], lines[1]]) + "\n")
    with pytest.raises(YucanError, match="one for each band"):
        datasheet.read_runs(run, CORNERS)


@pytest.mark.parametrize("missing", ["corner", "command", "figures"])
def test_datasheet_fails_without_a_corner_its_command_or_its_figures(tmp_path, missing):
    run = write_run(tmp_path, corners=("tt", "ss_hot") if missing == "corner" else CORNERS)
    if missing == "command":
        (tmp_path / "datasheet.command").unlink()
    if missing == "figures":
        (run / "spec" / "curves" / "ff_cold" / FIGURE_TABLE).unlink()
    with pytest.raises(YucanError, match={"corner": "ff_cold", "command": "command", "figures": "figures.csv"}[missing]):
        datasheet.read_runs(run, CORNERS)


def test_datasheet_needs_the_typical_corner(tmp_path):
    run = write_run(tmp_path, COMMAND.replace("tt,ss_hot,ff_cold", "ss_hot,ff_cold"), corners=("ss_hot", "ff_cold"))
    with pytest.raises(YucanError, match="no tt corner"):
        datasheet.read_runs(run, ("ss_hot", "ff_cold"))


# BAND CHANGE

def test_band_change_that_is_absent_fails(tmp_path, capsys):
    run = write_run(tmp_path)
    (tmp_path / "band_change.command").write_text(COMMAND.replace("curves", "function") + "\n")
    write_figures(tmp_path / "band_change" / "spec" / "function" / "tt", "function", "tt")
    arguments = [str(run), "--corners", ",".join(CORNERS), "--out", str(tmp_path / "doc"), "--band-change", str(tmp_path / "band_change")]
    assert datasheet.main(arguments) == 1
    assert datasheet.BAND_CHANGE in capsys.readouterr().err
    assert not list((tmp_path / "doc").glob("*.png"))


def test_band_change_is_drawn_from_its_record(tmp_path):
    (tmp_path / "band_change.command").write_text(COMMAND + "\n")
    folder = tmp_path / "band_change" / "spec" / "function" / "tt"
    write_figures(folder, "function", "tt")
    time = np.linspace(0, 100e-9, 2001)
    band = np.where(time > 40e-9, 1.8, 0.0)
    qen = np.where((time > 30e-9) & (time < 60e-9), 0.0, 1.8)
    rfout = 1e-3 * np.sin(2 * np.pi * 2.5e9 * time) * (qen > 0)
    code = np.full(len(time), 1.8)
    (folder / datasheet.BAND_CHANGE).write_text("".join(
        f" {t:.10e} {a:.10e} {t:.10e} {b:.10e} {t:.10e} {d:.10e} {t:.10e} {d:.10e} {t:.10e} {c:.10e}\n"
        for t, a, b, c, d in zip(time, rfout, band, qen, code)))
    case, run_folder, waves = datasheet.read_band_change(tmp_path / "band_change")
    assert case.command == COMMAND and run_folder == folder and "extracted core" in datasheet.provenance(case)
    assert np.array_equal(waves[2], band) and np.array_equal(waves[3], qen)

    path = tmp_path / "band_change.png"
    datasheet.band_change_figure(case, run_folder, waves, path)
    assert 5e3 < path.stat().st_size < 100e3


def test_spec_limits_come_from_the_locked_limits():
    rows = datasheet.limit_rows()
    assert datasheet.limit(rows, "rejection_wimax", "min") == 10
    assert datasheet.limit(rows, "nf_wlan", "max") == 5.5
    with pytest.raises(YucanError):
        datasheet.limit(rows, "nf_wlan", "min")
