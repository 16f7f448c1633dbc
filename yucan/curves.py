import csv
import math
import os
import sys

import numpy as np

from yucan import board, figures, kick, margin, rf, search, spice, trim, waveform
from yucan.bands import BANDS, CENTRE_HZ, CODES, PASSBAND_HZ
from yucan.errors import YucanError

VTUNE_STEP_MV = 50

# 10 MHz steps, so that both band centres are points of the sweep
NOISE_LOW_HZ, NOISE_HIGH_HZ, NOISE_POINTS = 2.2e9, 2.9e9, 71

# The kick bench's transient with the whole record kept from 0 s
FULL_TRANSIENT = "tran 10p 220n 0 10p"
RING_FROM_S = 200e-9

# The NF at the centre from the sweep and from the trim's own .noise must agree this closely.
NF_AGREEMENT_DB = 0.01

# TABLES
TABLES = {
    "s21": ["frequency_hz", "s11_db", "s21_db", "s22_db"],
    "k": ["frequency_hz"] + [f"k_code{code}" for code in CODES],
    "rejection_vtune": ["vtune_v", "code", "s21_passed_db", "s21_rejected_db", "rejection_db"],
    "nf": ["frequency_hz", "nf_db"],
    "kick": ["time_s", "rfout_v"],
}
TRIMMED = "trimmed.csv"
TRIMMED_COLUMNS = ["band", "code", "vtune_v", "s21_db", "rejection_db", "nf_db", "kmin", "ring_mv"]


def table_name(kind, band):
    return f"{kind}_{band}.csv"


def write_table(path, columns, rows):
    staged = path.with_name(path.name + ".partial")
    with open(staged, "w", newline="") as stream:
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(columns)
        for row in rows:
            if len(row) != len(columns):
                raise YucanError(f"{path.name}: a row of {len(row)} values for {len(columns)} columns")
            writer.writerow([f"{value:.10g}" if isinstance(value, (float, np.floating)) else value for value in row])
    staged.replace(path)


# REJECTION AGAINST VTUNE

def vtune_grid_mv(vdd):
    """0 to VDD in 50 mV steps, with VDD itself as the last point."""
    vdd_mv = round(vdd * 1000)
    grid = list(range(0, vdd_mv + 1, VTUNE_STEP_MV))
    if vdd_mv % VTUNE_STEP_MV:
        grid.append(vdd_mv)
    return grid


def rejection_rows(measure, choices, vdd):
    """{band: [(vtune, code, passed S21, rejected S21, rejection)]} at each band's trimmed code."""
    points = [(band, choices[band].code, mv) for band in BANDS for mv in vtune_grid_mv(vdd)]
    scores = search.score(measure, points)
    rows = {band: [] for band in BANDS}
    for (band, code, mv), found in scores.items():
        rejected = found.s21_db - found.rejection_db
        rows[band].append((mv / 1000, code, found.s21_db, rejected, found.rejection_db))
    return rows


# NOISE SWEEP

def noise_sweep_commands(output):
    # A sweep of more than one point leaves the integrated noise as the current plot, so the spectrum is named by
    # its plot. Plots are numbered from 1 again after destroy all.
    return board.drive_commands(1) + [f"noise v(rfout) vport1 lin {NOISE_POINTS} {NOISE_LOW_HZ:.6g} {NOISE_HIGH_HZ:.6g}",
                                      f"wrdata {output} noise1.inoise_spectrum", "destroy all"]


def read_noise_sweep(path):
    """Frequency and NF in dB from one noise sweep."""
    frequency, (noise,) = spice.read_wrdata(path, 1, complex_values=False)
    wanted = np.linspace(NOISE_LOW_HZ, NOISE_HIGH_HZ, NOISE_POINTS)
    if len(frequency) != NOISE_POINTS or not np.allclose(frequency, wanted, rtol=1e-6, atol=0):
        raise YucanError(f"{path}: not the {NOISE_POINTS} points from {NOISE_LOW_HZ:g} to {NOISE_HIGH_HZ:g} Hz")
    return frequency, np.array([rf.noise_figure_db(value) for value in noise])


def worst_in_band(frequency, values, band_hz):
    low, high = band_hz
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if not np.any(inside):
        raise YucanError(f"no point from {low:g} to {high:g} Hz")
    return float(np.max(values[inside]))


# KICK

def full_kick_commands(case, tails, vdd, output):
    commands = kick.kick_commands(case, tails, vdd, output)
    if commands.count(kick.TRANSIENT) != 1:
        raise YucanError(f"the kick commands hold no single line {kick.TRANSIENT!r} to replace")
    return [FULL_TRANSIENT if line == kick.TRANSIENT else line for line in commands]


def ring_of_record(time, rfout):
    """The kick bench's ringing figure, from the part of a full record at and after 200 ns."""
    time, rfout = np.asarray(time, float), np.asarray(rfout, float)
    late = time >= RING_FROM_S * (1 - 1e-9)
    return waveform.ringing(time[late], rfout[late])


# SESSIONS

def vtune_session(setting, measure, choices):
    rows = rejection_rows(measure, choices, setting.vdd)
    for band in BANDS:
        write_table(setting.folder / table_name("rejection_vtune", band), TABLES["rejection_vtune"], rows[band])
    return rows


def noise_session(setting, choices):
    commands, outputs = [], []
    for band in BANDS:
        outputs.append(f"noise_sweep_{band}.txt")
        commands += board.pin_commands(band, choices[band].code, choices[band].vtune, setting.vdd)
        commands += noise_sweep_commands(outputs[-1])
    trim.run_session(setting, "noise_sweep", [board.PORT1_SOURCE, board.NOISE_SOLVER], commands, outputs)

    found = {}
    for band, output in zip(BANDS, outputs):
        frequency, nf = read_noise_sweep(setting.folder / output)
        write_table(setting.folder / table_name("nf", band), TABLES["nf"], zip(frequency, nf))
        found[band] = (frequency, nf)
    return found


def kick_session(setting, choices):
    rig = trim.rig(setting)
    tails = kick.measure_tails(setting)
    commands, outputs = ["save rfout"], []
    for band in BANDS:
        outputs.append(f"kick_full_{band}.txt")
        case = (band, CODES[-1], choices[band].vtune, kick.HIGH_TAIL)
        commands += full_kick_commands(case, tails, setting.vdd, outputs[-1])
    trim.run_session(rig, "kick_full", margin.RIG + [board.FAST_SOLVER], commands, outputs)

    found = {}
    for band, output in zip(BANDS, outputs):
        time, (rfout,) = spice.read_wrdata(setting.folder / output, 1, complex_values=False)
        if time[0] != 0 or time[-1] < 220e-9 * (1 - 1e-6):
            raise YucanError(f"{output}: the record runs from {time[0]:g} to {time[-1]:g} s, not 0 to 220 ns")
        write_table(setting.folder / table_name("kick", band), TABLES["kick"], zip(time, rfout))
        found[band] = (time, rfout)
    return found


# FINAL RUNS

def final_tables(setting, choices):
    """The S-parameters at the trimmed code, and K at every code with its least, from the runs of trim.final_runs."""
    found = {}
    for band in BANDS:
        columns, least = [], []
        for code in CODES:
            frequency, parameters = board.read_s_parameters(setting.folder / f"final_{band}_code{code}")
            columns.append(rf.rollett_k(*parameters))
            least.append(float(np.min(columns[-1])))
            if code == choices[band].code:
                s11, s21, _, s22 = parameters
                trimmed = (frequency, rf.db(s11), rf.db(s21), rf.db(s22))
        write_table(setting.folder / table_name("s21", band), TABLES["s21"], zip(*trimmed))
        write_table(setting.folder / table_name("k", band), TABLES["k"], zip(frequency, *columns))
        found[band] = (trimmed, min(least))
    return found


def main():
    try:
        setting = trim.setting_from(os.environ)

        # Trim and its final runs, as the trim bench makes them
        measure = trim.centre_sweep(setting)
        choices = trim.choose(setting, measure)
        trim.final_runs(setting, choices)
        finals = final_tables(setting, choices)

        rejections = vtune_session(setting, measure, choices)
        noises = noise_session(setting, choices)
        kicks = kick_session(setting, choices)

        named, trimmed = [], []
        for band in BANDS:
            choice = choices[band]
            (frequency, _, s21, _), kmin = finals[band]
            nf_frequency, nf = noises[band]
            nf_centre = float(rf.at_frequency(nf_frequency, nf, CENTRE_HZ[band]))
            nf_trim = rf.noise_figure_db(board.read_input_noise(setting.folder / f"noise_{band}.txt", CENTRE_HZ[band]))
            if abs(nf_centre - nf_trim) > NF_AGREEMENT_DB:
                raise YucanError(f"{band}: NF at the centre is {nf_centre:.4f} dB in the sweep and {nf_trim:.4f} dB in the final run")
            peak = max(rejections[band], key=lambda row: row[4])
            time, rfout = kicks[band]
            ring = 1000 * ring_of_record(time, rfout)

            named += [(f"code_{band}", choice.code), (f"vtune_{band}_v", choice.vtune),
                      (f"s21_{band}_db", choice.s21_db), (f"rejection_{band}_db", choice.rejection_db),
                      (f"rejection_peak_{band}_db", peak[4]), (f"vtune_peak_{band}_v", peak[0]),
                      (f"s21_peak_{band}_db", float(np.max(s21))), (f"s21_peak_{band}_hz", float(frequency[np.argmax(s21)])),
                      (f"nf_{band}_db", nf_centre), (f"nf_passband_{band}_db", worst_in_band(nf_frequency, nf, PASSBAND_HZ[band])),
                      (f"kmin_{band}", kmin), (f"ring_{band}_mv", ring),
                      (f"kick_peak_{band}_mv", 1000 * float(np.max(np.abs(rfout))))]
            trimmed.append((band, choice.code, choice.vtune, choice.s21_db, choice.rejection_db, nf_centre, kmin, ring))

        garbled = [name for name, value in named if not math.isfinite(value)]
        if garbled:
            raise YucanError("not a finite number: " + ", ".join(garbled))
        write_table(setting.folder / TRIMMED, TRIMMED_COLUMNS, trimmed)
        figures.write(os.environ, "curves", named)
    except YucanError as error:
        print(f"yucan.curves failed: {error}", file=sys.stderr)
        figures.write_failure(os.environ, "curves", str(error))
        return 1

    for name, value in named:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
