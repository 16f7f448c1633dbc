import argparse
import csv
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from yucan import curves, records, spice
from yucan.bands import BANDS, CENTRE_HZ, CODES, PASSBAND_HZ, other
from yucan.errors import YucanError

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/yucan.limits.toml"
BENCH = "curves"
TYPICAL = "tt"
BAND_NAMES = records.BAND_NAMES
COLOURS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_cold": "tab:green"}
CODE_COLOURS = ("tab:blue", "tab:orange", "tab:green", "tab:red")
INCHES = (6, 4)
DPI = 100
BAND_CHANGE = "band_change.txt"
BAND_CHANGE_FIGURE = "datasheet_band_change.png"

# Curves with fewer points than these are taken as garbled
LEAST_POINTS = {"s21": 100, "k": 100, "rejection_vtune": 20, "nf": 20, "kick": 1000}


@dataclass(frozen=True)
class Origin:
    command: str
    said: str


@dataclass(frozen=True)
class Corner:
    name: str
    folder: Path
    tables: dict  # (kind, band): {column: values}
    trimmed: dict  # band: {column: value}


# READING THE RUNS

def read_table(path, columns, text_columns=()):
    """{column: values} of one CSV table, with numbers wherever a column is not listed as text."""
    path = Path(path)
    if not path.is_file():
        raise YucanError(f"{path}: missing")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != list(columns):
        raise YucanError(f"{path}: the header is not {','.join(columns)}")
    rows = lines[1:]
    if not rows:
        raise YucanError(f"{path}: no rows")

    found = {}
    for number, row in enumerate(rows, 2):
        if len(row) != len(columns):
            raise YucanError(f"{path}, line {number}: {len(row)} values for {len(columns)} columns")
    for index, name in enumerate(columns):
        if name in text_columns:
            found[name] = [row[index] for row in rows]
            continue
        try:
            values = np.array([float(row[index]) for row in rows])
        except ValueError:
            raise YucanError(f"{path}: not a number in column {name}") from None
        if not np.all(np.isfinite(values)):
            raise YucanError(f"{path}: NaN or infinite values in column {name}")
        found[name] = values
    return found


def read_curve(path, kind):
    table = read_table(path, curves.TABLES[kind])
    scale = table[curves.TABLES[kind][0]]
    if len(scale) < LEAST_POINTS[kind]:
        raise YucanError(f"{path}: {len(scale)} rows where at least {LEAST_POINTS[kind]} were expected")
    if np.any(np.diff(scale) <= 0):
        raise YucanError(f"{path}: the first column does not rise")
    return table


def read_trimmed(path):
    table = read_table(path, curves.TRIMMED_COLUMNS, text_columns=("band",))
    if table["band"] != list(BANDS):
        raise YucanError(f"{path}: the rows are not one for each band, in the order {', '.join(BANDS)}")
    return {band: {name: table[name][index] for name in curves.TRIMMED_COLUMNS} for index, band in enumerate(BANDS)}


def read_corner(name, folder):
    tables = {(kind, band): read_curve(folder / curves.table_name(kind, band), kind) for kind in curves.TABLES for band in BANDS}
    return Corner(name, folder, tables, read_trimmed(folder / curves.TRIMMED))


def read_runs(folder, names):
    """Where one signoff sim run of the curves bench came from, and its corners in the order given."""
    case = records.read_case(folder)
    runs, corners = [], {}
    for name, (run, reason) in records.corner_runs(case.folder, BENCH, names).items():
        if run is None or run.status != "ran":
            raise YucanError(records.plain(reason or run.status))
        runs.append(run)
        corners[name] = read_corner(name, run.folder)
    if TYPICAL not in corners:
        raise YucanError(f"{records.plain(case.folder)}: the run has no {TYPICAL} corner, which the K and kick curves need")
    return Origin(case.command, records.source(runs)), corners


def limit_rows(path=LIMITS):
    """The [[spec]] rows of the locked limits file, whose bounds the curves are drawn against."""
    if not Path(path).is_file():
        raise YucanError(f"{path}: missing")
    return tomllib.loads(Path(path).read_text()).get("spec", [])


def limit(rows, name, bound):
    for row in rows:
        if row.get("name") == name and bound in row:
            return float(row[bound])
    raise YucanError(f"the specification has no {bound} for row {name}")


# DRAWING

def new_figure(rows=1, columns=2, inches=INCHES):
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    figure = Figure(figsize=inches, dpi=DPI)
    FigureCanvasAgg(figure)
    axes = figure.subplots(rows, columns, squeeze=False)
    for item in axes.flat:
        item.tick_params(labelsize=6)
        item.grid(True, linewidth=0.3)
    return figure, axes


def label(axes, title, x, y):
    axes.set_title(title, fontsize=7)
    axes.set_xlabel(x, fontsize=6)
    axes.set_ylabel(y, fontsize=6)


def save(figure, path, note):
    figure.text(0.01, 0.005, "\n".join(textwrap.wrap(note, 150)), fontsize=4.5, va="bottom", color="dimgrey")
    rows, columns = figure.axes[0].get_subplotspec().get_gridspec().get_geometry()
    figure.subplots_adjust(left=0.09, right=0.98, bottom=0.16 if rows == 1 else 0.14, top=0.93 if rows == 1 else 0.95,
                           wspace=0.28, hspace=0.6)
    path = Path(path)
    staged = path.with_name(path.stem + ".partial.png")
    figure.savefig(staged, dpi=DPI)
    staged.replace(path)
    print(f"wrote {path} ({path.stat().st_size // 1024} kB)")


def provenance(case):
    return f"Generated by make datasheet from the run '{case.command}', {case.said}."


def trimmed_label(corner, band):
    point = corner.trimmed[band]
    return f"{corner.name}, code {point['code']:.0f}, {point['vtune_v']:.3f} V"


def s21_figure(case, corners, rows, path):
    figure, axes = new_figure()
    for item, band in zip(axes[0], BANDS):
        low, high = PASSBAND_HZ[band]
        item.axvspan(low / 1e9, high / 1e9, color="tab:green", alpha=0.12, linewidth=0)
        item.axvline(CENTRE_HZ[other(band)] / 1e9, color="tab:red", linestyle=":", linewidth=0.8)
        item.axhline(limit(rows, f"s21_{band}", "min"), color="grey", linestyle="--", linewidth=0.8)
        for corner in corners.values():
            table = corner.tables[("s21", band)]
            item.plot(table["frequency_hz"] / 1e9, table["s21_db"], color=COLOURS.get(corner.name, "grey"), linewidth=0.9,
                      label=trimmed_label(corner, band))
        label(item, f"{BAND_NAMES[band]}: S21 at the trimmed point", "frequency (GHz)", "S21 (dB)")
        item.legend(fontsize=5, loc="lower left")
    note = (f"{provenance(case)} Green: passed band. Dotted: rejected band centre. Dashed: least S21 at the passed centre in the specification.")
    save(figure, path, note)


def rejection_figure(case, corners, rows, path):
    figure, axes = new_figure()
    for item, band in zip(axes[0], BANDS):
        item.axhline(limit(rows, f"rejection_{band}", "min"), color="grey", linestyle="--", linewidth=0.8)
        for corner in corners.values():
            colour = COLOURS.get(corner.name, "grey")
            table = corner.tables[("rejection_vtune", band)]
            point = corner.trimmed[band]
            item.plot(table["vtune_v"], table["rejection_db"], color=colour, linewidth=0.9, label=trimmed_label(corner, band))
            item.plot([point["vtune_v"]], [point["rejection_db"]], "o", color=colour, markersize=4)
        passed, rejected = CENTRE_HZ[band] / 1e9, CENTRE_HZ[other(band)] / 1e9
        label(item, f"{BAND_NAMES[band]}: S21 at {passed:g} GHz less S21 at {rejected:g} GHz", "VTUNE (V)", "rejection (dB)")
        item.legend(fontsize=5, loc="best")
    note = f"{provenance(case)} Each corner at its trimmed code. Dots: trimmed point. Dashed: least rejection in the specification."
    save(figure, path, note)


def nf_figure(case, corners, rows, path):
    figure, axes = new_figure()
    for item, band in zip(axes[0], BANDS):
        low, high = PASSBAND_HZ[band]
        item.axvspan(low / 1e9, high / 1e9, color="tab:green", alpha=0.12, linewidth=0)
        item.axhline(limit(rows, f"nf_{band}", "max"), color="grey", linestyle="--", linewidth=0.8)
        for corner in corners.values():
            table = corner.tables[("nf", band)]
            item.plot(table["frequency_hz"] / 1e9, table["nf_db"], color=COLOURS.get(corner.name, "grey"), linewidth=0.9,
                      label=trimmed_label(corner, band))
        label(item, f"{BAND_NAMES[band]}: noise figure at the trimmed point", "frequency (GHz)", "NF (dB)")
        item.set_ylim(bottom=0)
        item.legend(fontsize=5, loc="lower left")
    note = (f"{provenance(case)} From .noise with a noiseless 50 ohm source and load, referred to 290 K. Green: passed band. "
            "Dashed: greatest NF at the band centre in the specification.")
    save(figure, path, note)


def k_figure(case, corners, rows, path):
    corner = corners[TYPICAL]
    figure, axes = new_figure()
    for item, band in zip(axes[0], BANDS):
        table = corner.tables[("k", band)]
        item.axhline(limit(rows, f"kmin_{band}", "min"), color="grey", linestyle="--", linewidth=0.8)
        for code, colour in zip(CODES, CODE_COLOURS):
            trimmed = " (trimmed)" if code == round(corner.trimmed[band]["code"]) else ""
            item.plot(table["frequency_hz"] / 1e9, table[f"k_code{code}"], color=colour, linewidth=0.9, label=f"code {code}{trimmed}")
        item.set_yscale("log")
        item.set_ylim(bottom=0.5)
        label(item, f"{BAND_NAMES[band]}: Rollett K at {TYPICAL}, VTUNE {corner.trimmed[band]['vtune_v']:.3f} V",
              "frequency (GHz)", "K")
        item.legend(fontsize=5, loc="lower right")
    note = f"{provenance(case)} Dashed: K = 1, above which the amplifier is unconditionally stable."
    save(figure, path, note)


def kick_figure(case, corners, rows, path):
    corner = corners[TYPICAL]
    figure, axes = new_figure(2, 2, (6, 4.4))
    for column, band in enumerate(BANDS):
        table = corner.tables[("kick", band)]
        time, rfout = table["time_s"], table["rfout_v"]
        full, zoom = axes[0][column], axes[1][column]

        full.plot(time * 1e9, rfout * 1e3, color="black", linewidth=0.5)
        full.set_xlim(0, time[-1] * 1e9)
        label(full, f"{BAND_NAMES[band]}: kick at code {CODES[-1]}, VTUNE {corner.trimmed[band]['vtune_v']:.3f} V",
              "time (ns)", "RFOUT (mV)")

        late = time >= curves.RING_FROM_S * (1 - 1e-9)
        ring = 1000 * curves.ring_of_record(time, rfout)
        mean = np.trapezoid(rfout[late], time[late]) / (time[late][-1] - time[late][0])
        zoom.plot(time[late] * 1e9, (rfout[late] - mean) * 1e3, color="black", linewidth=0.5)
        zoom.set_xlim(time[late][0] * 1e9, time[late][-1] * 1e9)
        label(zoom, "", "time (ns)", "RFOUT less its mean (mV)")
        zoom.set_title(f"ring {ring:.3g} mV (limit {limit(rows, f'ring_{band}', 'max'):g} mV)", fontsize=7, loc="right")
        zoom.yaxis.get_offset_text().set_fontsize(6)
    note = (f"{provenance(case)} 1 mA for 100 ps into the notch node at 2 ns, no RF input, reference current 20% high, at "
            f"{TYPICAL}. The ring is the peak deviation from the mean from 200 to 220 ns.")
    save(figure, path, note)


FIGURES = {
    "datasheet_s21.png": s21_figure,
    "datasheet_rejection_vtune.png": rejection_figure,
    "datasheet_nf.png": nf_figure,
    "datasheet_k.png": k_figure,
    "datasheet_kick.png": kick_figure,
}


# BAND CHANGE

def read_band_change(folder):
    """Where the function bench's run came from, its folder, and time, RFOUT, BAND and QEN from its band_change.txt
    (RFOUT, BAND, CODE1, CODE0, QEN)."""
    case = records.read_case(folder)
    run, reason = records.only_run(case, "function")
    if run is None:
        raise YucanError(records.plain(reason))
    run_folder = run.folder
    source = run_folder / BAND_CHANGE
    if not source.is_file():
        raise YucanError(f"{source}: missing, so the band-change curve cannot be drawn")
    time, (rfout, band, _, _, qen) = spice.read_wrdata(source, 5, complex_values=False)
    if len(time) < LEAST_POINTS["kick"] or np.any(np.diff(time) <= 0):
        raise YucanError(f"{source}: {len(time)} points, or times that do not rise")
    return Origin(case.command, records.source([run])), run_folder, (time, rfout, band, qen)


def band_change_figure(case, run_folder, waves, path):
    time, rfout, band, qen = waves
    figure, axes = new_figure(2, 1)
    output, pins = axes[0][0], axes[1][0]
    output.plot(time * 1e9, rfout * 1e3, color="black", linewidth=0.5)
    label(output, f"RFOUT through a change of band ({Path(run_folder).name})", "time (ns)", "RFOUT (mV)")
    pins.plot(time * 1e9, band, color="tab:blue", linewidth=0.9, label="BAND")
    pins.plot(time * 1e9, qen, color="tab:orange", linewidth=0.9, label="QEN")
    label(pins, "control pins", "time (ns)", "pin (V)")
    pins.legend(fontsize=5, loc="best")
    for item in (output, pins):
        item.set_xlim(time[0] * 1e9, time[-1] * 1e9)
    save(figure, path, f"{provenance(case)} Run folder {records.plain(run_folder)}.")


# MAIN

def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m yucan.datasheet")
    parser.add_argument("folder", help="the --out folder of signoff sim ... curves, with its .command file beside it")
    parser.add_argument("--corners", required=True, help="the corners of that run, with commas between them")
    parser.add_argument("--out", required=True, help="the folder for the PNG files")
    parser.add_argument("--band-change", metavar="FOLDER", help=f"also draw {BAND_CHANGE} of the function bench's run in this --out folder")
    given = parser.parse_args(arguments)

    # Every input is read before the first figure is written, so that a bad one stops the run with none written.
    try:
        case, corners = read_runs(given.folder, given.corners.split(","))
        rows = limit_rows()
        band_change = read_band_change(given.band_change) if given.band_change else None
        out = Path(given.out)
        out.mkdir(parents=True, exist_ok=True)
        for name, draw in FIGURES.items():
            draw(case, corners, rows, out / name)
        if band_change:
            band_change_figure(*band_change, out / BAND_CHANGE_FIGURE)
    except YucanError as error:
        print(f"make datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
