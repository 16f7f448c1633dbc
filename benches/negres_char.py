import argparse
import csv
import math
import os
import re
import shutil
import sys
import tempfile
import time
import tomllib
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from yucan import spice
from yucan.bands import BAND_PIN, BANDS, CODES
from yucan.errors import YucanError

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/yucan.limits.toml"
CIRCUIT = [ROOT / "benches/cells.spice", ROOT / "benches/board.spice", ROOT / "benches/dut.spice"]
FIGURE = ROOT / "doc/negres.png"

DEVICE = "@m.xcell.xnr.msky130_fd_pr__nfet_01v8_lvt"
FREQUENCIES_HZ = (2.45e9, 2.6e9)
NOTCH_HZ = {"wlan": 2.6e9, "wimax": 2.45e9}
REFERENCES_A = [step * 5e-6 for step in range(2, 61)]
SWEEP_CODE = 3
BOUND = 0.95

# ngspice 45 gives a single point for "ac lin 2", so the pair takes three points and drops the middle one.
PAIR_SWEEP = f"ac lin 3 {FREQUENCIES_HZ[0]:g} {FREQUENCIES_HZ[1]:g}"
PAIR_COLUMNS = (0, 2)
WIDE_SWEEP = "ac lin 501 1e9 6e9"
WIDE_POINTS = 501

COLUMNS = ["sweep", "band", "frequency_ghz", "reference_ua", "code", "vtune_v",
           "drain_ma", "gm_ms", "gneg_ms", "ceff_pf", "loss_ms"]


# CORNERS

def corners():
    if not LIMITS.is_file():
        raise YucanError(f"{LIMITS} is missing, so the corners are unknown")
    entries = tomllib.loads(LIMITS.read_text()).get("corner", [])
    if not entries:
        raise YucanError(f"{LIMITS} lists no corner")
    return {entry["name"]: entry for entry in entries}


def model_lines(process, passives):
    """The cards of one section of the kit's library, with the res and cap corner swapped in."""
    if not os.environ.get("PDK_ROOT"):
        raise YucanError("PDK_ROOT is not set")
    library = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
    if not library.is_file():
        raise YucanError(f"{library} is missing")
    section = re.search(rf"^\.lib {process}[ \t]*$(.*?)^\.endl", library.read_text(), re.S | re.M)
    if section is None:
        raise YucanError(f"{library} has no section {process}")

    lines = []
    for line in section[1].splitlines():
        if line.startswith(".include "):
            lines.append(f".include {library.parent / line.split()[1]}")
        elif line.startswith("."):
            lines.append(line)
    text = "\n".join(lines)

    # The kit pairs its passive corners with typical transistors only, so they are swapped in by name.
    if passives != "nom":
        if "res_nom" not in text or "res_typical__cap_typical" not in text:
            raise YucanError(f"section {process} of {library.name} names no passive corner to replace")
        text = text.replace("res_nom", f"res_{passives}").replace("cap_nom", f"cap_{passives}")
        text = text.replace("res_typical__cap_typical", f"res_{passives}__cap_{passives}")
    return text.splitlines()


def header_text(corner):
    passives = corner.get("res", "nom")
    if corner.get("cap", "nom") != passives:
        raise YucanError(f"corner {corner['name']}: res and cap must move together in this kit")
    lines = model_lines(corner["process"], passives)
    lines += [f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {name}={value}" for name, value in corner.get("params", {}).items()]
    return "\n".join(lines) + "\n"


# DECK

def cell_lines():
    return [
        "vcellsupply cellvdd 0 dc {vdd}",
        "vcellgate cellnotch cellvdd dc 0 ac 1",
        "icellreference cellvdd cellitail dc {iref}",
        "vcellbandb cellbandb 0 dc {vdd}",
        "vcellcode1 cellcode1 0 dc 0",
        "vcellcode0 cellcode0 0 dc 0",
        "vcellqent cellqent 0 dc {vdd}",
        "vcellqenb cellqenb 0 dc 0",
        "xcell cellnotch cellvdd 0 cellitail cellbandb cellcode1 cellcode0 cellqent cellqenb negres",
        "",
        "vport1 rfsrc 0 dc 0",
        "iloss 0 xdut.notch dc 0 ac 1",
    ]


def cell_commands(output):
    return [
        PAIR_SWEEP,
        "let admittance = -i(vcellgate)",
        "let conductance = real(admittance)",
        "let susceptance = imag(admittance)",
        f"let drain = unitvec(3) * {DEVICE}[id]",
        f"let gm = unitvec(3) * {DEVICE}[gm]",
        f"wrdata {output} conductance susceptance drain gm",
        "destroy all",
    ]


def code_commands(code, vdd):
    return [f"alter vcellcode1 dc={(code // 2) * vdd:g}", f"alter vcellcode0 dc={(code % 2) * vdd:g}"]


def vtunes(vdd):
    return [round(0.1 * step, 1) for step in range(round(vdd / 0.1) + 1)]


def commands(vdd, iref):
    lines = ["save vcellgate#branch xdut.notch", "set appendwrite"]

    # NR CELL AGAINST TAIL CURRENT
    lines += code_commands(SWEEP_CODE, vdd)
    for band in BANDS:
        lines.append(f"alter vcellbandb dc={(1 - BAND_PIN[band]) * vdd:g}")
        lines.append("foreach reference " + " ".join(f"{reference:g}" for reference in REFERENCES_A))
        lines.append("alter icellreference dc=$reference")
        lines += cell_commands("tail.txt")
        lines.append("end")

    # NR CELL AT EACH CODE
    lines.append(f"alter icellreference dc={iref:g}")
    for band in BANDS:
        lines.append(f"alter vcellbandb dc={(1 - BAND_PIN[band]) * vdd:g}")
        for code in CODES:
            lines += code_commands(code, vdd) + cell_commands("codes.txt")

    # NOTCH NODE LOSS, TAIL OFF
    lines.append("alter vqenpin dc=0")
    for band in BANDS:
        lines.append(f"alter vbandpin dc={BAND_PIN[band] * vdd:g}")
        lines.append("foreach vtune " + " ".join(f"{vtune:g}" for vtune in vtunes(vdd)))
        lines += ["alter vtunepin dc=$vtune", WIDE_SWEEP, "let conductance = real(1/v(xdut.notch))",
                  "wrdata loss.txt conductance", "destroy all", "end"]
    return lines


# READING

def read_cell(path, count):
    frequency, (conductance, susceptance, drain, gm) = spice.read_wrdata(path, 4, complex_values=False)
    if len(frequency) != 3 * count:
        raise YucanError(f"{path}: {len(frequency)} rows where {3 * count} were expected")

    frequency = frequency.reshape(count, 3)[:, PAIR_COLUMNS]
    if not np.allclose(frequency, FREQUENCIES_HZ, rtol=1e-6, atol=0):
        raise YucanError(f"{path}: the rows are not at {FREQUENCIES_HZ[0]:g} and {FREQUENCIES_HZ[1]:g} Hz")

    def pair(values):
        return values.reshape(count, 3)[:, PAIR_COLUMNS]

    return {
        "gneg": -pair(conductance),
        "ceff": pair(susceptance) / (2 * math.pi * frequency),
        "drain": pair(drain)[:, 0],
        "gm": pair(gm)[:, 0],
    }


def read_loss(path, count):
    frequency, (conductance,) = spice.read_wrdata(path, 1, complex_values=False)
    if len(frequency) != WIDE_POINTS * count:
        raise YucanError(f"{path}: {len(frequency)} rows where {WIDE_POINTS * count} were expected")

    frequency = frequency.reshape(count, WIDE_POINTS)
    if not np.allclose(frequency, frequency[0]) or not math.isclose(frequency[0, 0], 1e9) or not math.isclose(frequency[0, -1], 6e9):
        raise YucanError(f"{path}: the sweeps do not each run from 1 to 6 GHz")
    frequency = frequency[0]
    columns = [int(np.argmin(abs(frequency - hz))) for hz in FREQUENCIES_HZ]
    if not np.allclose(frequency[columns], FREQUENCIES_HZ, rtol=1e-6, atol=0):
        raise YucanError(f"{path}: the sweep misses {FREQUENCIES_HZ[0]:g} or {FREQUENCIES_HZ[1]:g} Hz")
    return frequency, conductance.reshape(count, WIDE_POINTS), columns


# RUN

def characterise(corner):
    vdd = float(corner["vdd"])
    params = corner.get("params", {})
    if "iref" not in params:
        raise YucanError(f"corner {corner['name']} sets no iref")
    iref = float(params["iref"])
    for path in [*CIRCUIT, ROOT / "cells/negres.spice"]:
        if not path.is_file():
            raise YucanError(f"{path} is missing")

    header = header_text(corner)
    folder = Path(tempfile.mkdtemp(prefix=f"negres_{corner['name']}_"))
    (folder / "header.spice").write_text(header)
    deck = folder / "negres.sp"
    includes = [folder / "header.spice", *CIRCUIT]
    deck.write_text(spice.deck_text(f"negres characterisation, corner {corner['name']}", includes, cell_lines(), commands(vdd, iref)))

    try:
        spice.run_ngspice(deck, minutes=5)
        tail = read_cell(folder / "tail.txt", len(BANDS) * len(REFERENCES_A))
        codes = read_cell(folder / "codes.txt", len(BANDS) * len(CODES))
        frequency, loss, columns = read_loss(folder / "loss.txt", len(BANDS) * len(vtunes(vdd)))
    except YucanError as error:
        raise YucanError(f"{error} (the run is kept in {folder})") from None
    shutil.rmtree(folder)
    return {"tail": tail, "codes": codes, "iref": iref, "frequency": frequency, "loss": loss, "columns": columns, "vtunes": vtunes(vdd)}


# TABLE

def table_rows(result):
    rows = []
    tail, codes = result["tail"], result["codes"]
    for b, band in enumerate(BANDS):
        for r, reference in enumerate(REFERENCES_A):
            k = b * len(REFERENCES_A) + r
            for f, hz in enumerate(FREQUENCIES_HZ):
                rows.append({"sweep": "tail", "band": band, "frequency_ghz": hz / 1e9, "reference_ua": reference * 1e6, "code": SWEEP_CODE,
                             "drain_ma": tail["drain"][k] * 1e3, "gm_ms": tail["gm"][k] * 1e3,
                             "gneg_ms": tail["gneg"][k, f] * 1e3, "ceff_pf": tail["ceff"][k, f] * 1e12})

    for b, band in enumerate(BANDS):
        for code in CODES:
            k = b * len(CODES) + code
            for f, hz in enumerate(FREQUENCIES_HZ):
                rows.append({"sweep": "code", "band": band, "frequency_ghz": hz / 1e9, "reference_ua": result["iref"] * 1e6, "code": code,
                             "drain_ma": codes["drain"][k] * 1e3, "gm_ms": codes["gm"][k] * 1e3,
                             "gneg_ms": codes["gneg"][k, f] * 1e3, "ceff_pf": codes["ceff"][k, f] * 1e12})

    frequency, loss = result["frequency"], result["loss"]
    for b, band in enumerate(BANDS):
        for v, vtune in enumerate(result["vtunes"]):
            k = b * len(result["vtunes"]) + v
            for column in result["columns"]:
                rows.append({"sweep": "loss", "band": band, "frequency_ghz": frequency[column] / 1e9, "vtune_v": vtune,
                             "loss_ms": loss[k, column] * 1e3})
            least = int(np.argmin(loss[k]))
            rows.append({"sweep": "loss_1_6ghz", "band": band, "frequency_ghz": frequency[least] / 1e9, "vtune_v": vtune,
                         "loss_ms": loss[k, least] * 1e3})
    return rows


def write_table(path, corner, rows):
    staged = path.with_suffix(".partial")
    with open(staged, "w", newline="") as stream:
        stream.write(f"# written by benches/negres_char.py (make negres); negres, corner {corner['name']} ({corner['process']}, {corner['vdd']} V, {corner['temp']} C, "
                     f"res and cap {corner.get('res', 'nominal')}), gneg_ms = -Re(Yin) of the cell, ceff_pf = Im(Yin)/w, "
                     f"loss_ms = Re(Y) of the notch node with QEN = 0\n")
        writer = csv.DictWriter(stream, COLUMNS, restval="", lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({name: format_value(value) for name, value in row.items()})
    staged.replace(path)


def format_value(value):
    if isinstance(value, float):
        return f"{value:.5g}"
    return value


# FIGURES

def band_figures(result):
    figures = {}
    tail, frequency, loss = result["tail"], result["frequency"], result["loss"]
    count = len(REFERENCES_A)
    for b, band in enumerate(BANDS):
        f = FREQUENCIES_HZ.index(NOTCH_HZ[band])
        gneg = tail["gneg"][b * count:(b + 1) * count, f]
        peak = int(np.argmax(gneg))
        band_loss = loss[b * len(result["vtunes"]):(b + 1) * len(result["vtunes"])]
        at_notch = band_loss[:, result["columns"][f]]
        least = int(np.argmin(at_notch))
        wide = np.unravel_index(np.argmin(band_loss), band_loss.shape)
        figures[band] = {
            "peak": gneg[peak], "reference": REFERENCES_A[peak], "drain": tail["drain"][b * count + peak],
            "loss": at_notch[least], "vtune": result["vtunes"][least],
            "wide_loss": band_loss[wide], "wide_hz": frequency[wide[1]], "wide_vtune": result["vtunes"][wide[0]],
            "at_end": peak in (0, count - 1),
        }
    return figures


def summary(corner, figures):
    lines = [f"negres at {corner['name']}"]
    for band in BANDS:
        entry = figures[band]
        ratio = entry["peak"] / entry["loss"]
        lines.append(f"  {band:5s} at {NOTCH_HZ[band] / 1e9:.2f} GHz: peak G_neg {entry['peak'] * 1e3:.2f} mS at a tail of "
                     f"{entry['drain'] * 1e3:.2f} mA ({entry['reference'] * 1e6:.0f} uA reference), least loss "
                     f"{entry['loss'] * 1e3:.2f} mS (VTUNE {entry['vtune']:.1f} V), ratio {ratio:.3f} "
                     f"({'within' if ratio <= BOUND else 'over'} the {BOUND:g} bound)")
        lines.append(f"  {'':5s} least loss over 1 to 6 GHz {entry['wide_loss'] * 1e3:.2f} mS at {entry['wide_hz'] / 1e9:.2f} GHz "
                     f"(VTUNE {entry['wide_vtune']:.1f} V)")
        if entry["at_end"]:
            lines.append(f"  {'':5s} note: the peak lies at the end of the tail sweep, so the true peak may be higher")
    return "\n".join(lines)


# PLOT

def plot(path, corner, result, figures):
    tail, codes = result["tail"], result["codes"]
    count = len(REFERENCES_A)
    colours = {"wlan": "tab:blue", "wimax": "tab:red"}
    figure = Figure(figsize=(8, 5), dpi=100)
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()

    for b, band in enumerate(BANDS):
        drain = tail["drain"][b * count:(b + 1) * count] * 1e3
        for f, hz in enumerate(FREQUENCIES_HZ):
            style = "-" if hz == NOTCH_HZ[band] else ":"
            axes.plot(drain, tail["gneg"][b * count:(b + 1) * count, f] * 1e3, style, color=colours[band],
                      label=f"{band.upper()} G_neg at {hz / 1e9:.2f} GHz")
        loss = figures[band]["loss"] * 1e3
        axes.axhline(loss, color=colours[band], linestyle="-.", linewidth=1,
                     label=f"{band.upper()} least loss at {NOTCH_HZ[band] / 1e9:.2f} GHz")
        axes.axhline(BOUND * loss, color=colours[band], linestyle="--", linewidth=1, label=f"{band.upper()} bound, {BOUND:g} of loss")

    top = axes.get_ylim()[1]
    for code in CODES:
        drain = codes["drain"][code] * 1e3
        axes.axvline(drain, color="grey", linewidth=0.8)
        axes.text(drain, top, f" code {code}", rotation=90, va="top", ha="right", fontsize=8, color="dimgrey")

    axes.set_xlabel("NR tail current (mA)")
    axes.set_ylabel("conductance (mS)")
    axes.set_title(f"NR cell: -Re(Yin) against tail current, code {SWEEP_CODE}, corner {corner['name']}")
    axes.set_xlim(left=0)
    axes.set_ylim(bottom=0)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="lower right", ncol=2)
    figure.tight_layout()

    staged = path.with_name(path.stem + ".partial.png")
    figure.savefig(staged, dpi=100)
    staged.replace(path)


# MAIN

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corner", nargs="?", default="tt", help="a second corner after tt: ss_hot, ss_cold or ff_cold")
    arguments = parser.parse_args()

    try:
        known = corners()
        names = list(dict.fromkeys(["tt", arguments.corner]))
        unknown = [name for name in names if name not in known]
        if unknown:
            raise YucanError(f"unknown corner {', '.join(unknown)}; the corners are {', '.join(known)}")

        for name in names:
            corner = known[name]
            table = ROOT / f"runs/negres_{name}.csv"
            table.unlink(missing_ok=True)
            started = time.monotonic()

            result = characterise(corner)
            rows = table_rows(result)
            figures = band_figures(result)
            write_table(table, corner, rows)
            if name == "tt":
                plot(FIGURE, corner, result, figures)

            print(summary(corner, figures))
            print(f"  wrote {table.relative_to(ROOT)} in {time.monotonic() - started:.1f} s")
    except YucanError as error:
        print(f"negres characterisation failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
