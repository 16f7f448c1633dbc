import csv
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from yucan import board, figures, margin, spice, trim
from yucan.bands import BAND_PIN, BANDS, CENTRE_HZ, CODES, other
from yucan.errors import YucanError

NOTCH_HZ = {band: CENTRE_HZ[other(band)] for band in BANDS}
SWEEP_CODE = 3
REFERENCE_STEP_UA = 5
REFERENCE_TOP_UA = 200
VTUNE_STEP_MV = 100
TABLE = "negres.csv"

COLUMNS = ["band", "sweep", "code", "reference_ua", "tail_ma", "gneg_notch_ms", "gneg_other_ms",
           "code0_ma", "code1_ma", "code2_ma", "code3_ma", "need_ms", "threshold_ms"]

# The cell with its own bias block and drivers. Its gate sits on VRN through the AC source, as L2 holds the notch
# node, and its drain returns to VRD through an ammeter. The bias block's tail reference follows temperature, not
# IREF, so it drives a resistor here and the bench feeds the cell's tail diode itself, to sweep it.
FIXTURE = [
    "vcellsupply cellvdd 0 dc {vdd}",
    "icelliref celliref 0 dc {iref}",
    "rcellreference cellreference 0 5k",
    "icelltail cellvdd cellitail dc {iref}",
    "vcellband cellband 0 dc 0",
    "vcellcode1 cellcode1 0 dc 0",
    "vcellcode0 cellcode0 0 dc 0",
    "vcellqen cellqen 0 dc {vdd}",
    "xcellbias cellvdd 0 celliref cellvg1 cellvcas cellreference cellibuf cellvrf cellvrn cellvrd bias",
    "xcelldrivers cellvdd 0 cellband cellcode1 cellcode0 cellqen cellbandt cellbandb cellcode1t cellcode0t cellqenb drivers",
    "vcellgate cellgate cellvrn dc 0 ac 1",
    "vcelldrain cellvrd celldrain dc 0",
    "xcell cellgate celldrain 0 cellitail cellbandb cellcode1t cellcode0t cellqenb negres",
]

# 1 A AC into the notch node or the tank of the whole circuit, one at a time
PROBES = ["vport1 rfsrc 0 dc 0", "iprobenotch 0 xdut.notch dc 0 ac 0", "iprobetank 0 xdut.tank dc 0 ac 0"]


@dataclass(frozen=True)
class Need:
    siemens: float
    node_siemens: float
    cell_siemens: float
    series_siemens: float
    series_ohms: float


@dataclass(frozen=True)
class Threshold:
    siemens: float
    hz: float
    vtune: float


def references_a():
    return [ua * 1e-6 for ua in range(REFERENCE_STEP_UA, REFERENCE_TOP_UA + 1, REFERENCE_STEP_UA)]


def vtune_grid(vdd):
    vdd_mv = round(vdd * 1000)
    grid = [mv / 1000 for mv in range(0, vdd_mv + 1, VTUNE_STEP_MV)]
    if vdd_mv % VTUNE_STEP_MV:
        grid.append(vdd_mv / 1000)
    return grid


# CELL RUN

def code_commands(code, vdd):
    return [f"alter vcellcode1 dc={(code // 2) * vdd:.6g}", f"alter vcellcode0 dc={(code % 2) * vdd:.6g}"]


def cell_commands(band, vdd, iref):
    references = references_a()
    step = references[1] - references[0]
    commands = [f"alter vcellband dc={BAND_PIN[band] * vdd:.6g}"]

    # Tail off
    commands += code_commands(SWEEP_CODE, vdd)
    commands += ["alter vcellqen dc=0", margin.SWEEP, f"wrdata off_{band}.txt v(cellgate) i(vcellgate)", "destroy all",
                 f"alter vcellqen dc={vdd:.6g}"]

    # Tail against reference
    commands += code_commands(SWEEP_CODE, vdd)
    commands += [f"dc icelltail {references[0]:.6g} {references[-1]:.6g} {step:.6g}", f"wrdata tail_{band}.txt i(vcelldrain)",
                 "destroy all"]
    for reference in references:
        commands += [f"alter icelltail dc={reference:.6g}", board.CENTRES, f"wrdata gneg_{band}.txt v(cellgate) i(vcellgate)",
                     "destroy all"]

    # Each code at the corner's reference
    commands.append(f"alter icelltail dc={iref:.6g}")
    for code in CODES:
        commands += code_commands(code, vdd)
        commands += [f"dc icelltail {iref:.6g} {iref:.6g} {iref:.6g}", f"wrdata codetail_{band}.txt i(vcelldrain)", "destroy all"]
        commands += [board.CENTRES, f"wrdata codegneg_{band}.txt v(cellgate) i(vcellgate)", "destroy all"]
    return commands


def read_tail(path, references):
    scale, (current,) = spice.read_wrdata(path, 1, complex_values=False)
    if len(scale) != len(references) or not np.allclose(scale, references, rtol=1e-6, atol=0):
        raise YucanError(f"{path}: expected the tail at {len(references)} reference currents")
    return current


def read_gneg(path, count):
    """-Re(Yin) of the cell at 2.45 and 2.6 GHz, one row for each of count runs."""
    frequency, (gate, current) = spice.read_wrdata(path, 2)
    if len(frequency) != 3 * count:
        raise YucanError(f"{path}: {len(frequency)} rows where {3 * count} were expected")
    frequency = frequency.reshape(count, 3)[:, board.CENTRE_COLUMNS]
    if not np.allclose(frequency, [CENTRE_HZ[band] for band in BANDS], rtol=1e-6, atol=0):
        raise YucanError(f"{path}: the rows are not at the band centres")
    gate = gate.reshape(count, 3)[:, board.CENTRE_COLUMNS]
    current = current.reshape(count, 3)[:, board.CENTRE_COLUMNS]
    if np.any(gate == 0):
        raise YucanError(f"{path}: the gate of the cell does not move")

    # The source's current flows into its positive node, the gate, so the cell draws -i.
    return (current / gate).real


def read_off(path):
    """Frequency and Re(Yin) of the cell with QEN low, from 1 to 6 GHz."""
    frequency, (gate, current) = spice.read_wrdata(path, 2)
    if len(frequency) != margin.POINTS or not np.allclose(frequency[[0, -1]], [margin.LOW_HZ, margin.HIGH_HZ], rtol=1e-9, atol=0):
        raise YucanError(f"{path}: expected {margin.POINTS} points from {margin.LOW_HZ:g} to {margin.HIGH_HZ:g} Hz")
    if np.any(gate == 0):
        raise YucanError(f"{path}: the gate of the cell does not move")
    return frequency, (-current / gate).real


# NOTCH NODE RUN

def probe_commands(band, vtune, vdd):
    commands = board.pin_commands(band, SWEEP_CODE, vtune, vdd)
    for probe in ("notch", "tank"):
        commands += [f"alter iprobenotch acmag={int(probe == 'notch')}", f"alter iprobetank acmag={int(probe == 'tank')}",
                     margin.SWEEP, f"wrdata {probe}_{band}.txt v(xdut.tank) v(xdut.notch)", "destroy all"]
    return commands


def read_probe(path, count):
    """Frequency, and v(tank) and v(notch) with one row for each of count VTUNE values."""
    frequency, (tank, notch) = spice.read_wrdata(path, 2)
    if len(frequency) != margin.POINTS * count:
        raise YucanError(f"{path}: {len(frequency)} rows where {margin.POINTS * count} were expected")
    frequency = frequency.reshape(count, margin.POINTS)
    if not np.all(frequency == frequency[0]) or not np.allclose(frequency[0, [0, -1]], [margin.LOW_HZ, margin.HIGH_HZ], rtol=1e-9, atol=0):
        raise YucanError(f"{path}: the sweeps do not each run from {margin.LOW_HZ:g} to {margin.HIGH_HZ:g} Hz")
    return frequency[0], tank.reshape(count, margin.POINTS), notch.reshape(count, margin.POINTS)


def two_port(notch_driven, tank_driven):
    """Admittances (Ynn, Ymutual) of the tank and notch nodes from the voltages of each probe run.

    notch_driven and tank_driven are (v(tank), v(notch)) with 1 A into that node. Ymutual is the mean of Ytn and Ynt.
    """
    z_tn, z_nn = notch_driven
    z_tt, z_nt = tank_driven
    determinant = z_tt * z_nn - z_tn * z_nt
    if np.any(determinant == 0):
        raise YucanError("the probe runs give a singular impedance matrix")
    return z_tt / determinant, -(z_tn + z_nt) / (2 * determinant)


def need(node, mutual, cell):
    """The conductance that the NR cell must cancel for the deepest notch, at one frequency and VTUNE.

    node and mutual are Ynn and Ymutual of the notch node and the tank with QEN low, and cell is Re(Yin) of the NR cell
    with QEN low. With the tank shorted, as the zero shorts it, Re(Ynn) is the node's own loss plus the series loss of
    the branch referred to the node, R/(R^2 + X^2). The cell's own conductance comes off, since G_neg is the whole cell's.
    """
    values = np.array([node, mutual, cell], complex)
    if not np.all(np.isfinite(values)) or mutual == 0:
        raise YucanError("the need was given a NaN, infinite or zero admittance")
    own = float((node + mutual).real - cell)
    series = float(-mutual.real)
    return Need(own + series, own, float(cell), series, float((-1 / mutual).real))


def threshold(frequency, vtunes, notch_voltage, cell):
    """The G_neg at which the whole network oscillates: the least conductance of the notch node at a parallel resonance.

    notch_voltage holds one row for each VTUNE, with 1 A into the node and QEN low. The cell's own conductance with QEN
    low (cell, over frequency) comes off, as in the need.
    """
    if np.any(notch_voltage == 0):
        raise YucanError("the notch node does not move, so it has no admittance")
    pairs = [(vtune, margin.least(margin.resonances(frequency, 1 / voltage - cell))) for vtune, voltage in zip(vtunes, notch_voltage)]
    vtune, found = margin.worst(pairs)
    return Threshold(found.siemens, found.hz, vtune)


# RECORD

def table_rows(band, references, tail, gneg, code_tail, band_need, band_threshold):
    notch, other_centre = BANDS.index(other(band)), BANDS.index(band)
    beside = {f"code{code}_ma": 1e3 * code_tail[code] for code in CODES}
    beside |= {"need_ms": 1e3 * band_need.siemens, "threshold_ms": 1e3 * band_threshold.siemens}
    rows = []
    for reference, current, pair in zip(references, tail, gneg):
        rows.append({"band": band, "sweep": "tail", "code": SWEEP_CODE, "reference_ua": 1e6 * reference, "tail_ma": 1e3 * current,
                     "gneg_notch_ms": 1e3 * pair[notch], "gneg_other_ms": 1e3 * pair[other_centre]} | beside)
    return rows


def code_rows(band, iref, code_tail, code_gneg, band_need, band_threshold):
    notch, other_centre = BANDS.index(other(band)), BANDS.index(band)
    beside = {f"code{code}_ma": 1e3 * code_tail[code] for code in CODES}
    beside |= {"need_ms": 1e3 * band_need.siemens, "threshold_ms": 1e3 * band_threshold.siemens}
    return [{"band": band, "sweep": "code", "code": code, "reference_ua": 1e6 * iref, "tail_ma": 1e3 * code_tail[code],
             "gneg_notch_ms": 1e3 * code_gneg[code][notch], "gneg_other_ms": 1e3 * code_gneg[code][other_centre]} | beside
            for code in CODES]


def description(environment, trimmed, needs, thresholds):
    conditions = ", ".join(f"{name} {environment.get(key, '?')}" for name, key in (
        ("process", "SIGNOFF_PROCESS"), ("vdd (V)", "SIGNOFF_VDD"), ("temp (C)", "SIGNOFF_TEMP"), ("res", "SIGNOFF_RES"),
        ("cap", "SIGNOFF_CAP"), ("iref (A)", "SIGNOFF_IREF")))
    lines = [
        f"Corner {environment.get('SIGNOFF_CORNER', 'unnamed')}: {conditions}.",
        "The NR cell runs with its own bias block and drivers, its gate on VRN through the AC source and its drain on VRD.",
        "band: wlan or wimax. sweep: tail (code 3, the tail diode's reference swept by the bench) or code (each code with a reference of iref into the tail diode).",
        "reference_ua: reference current that the bench feeds into the tail diode. tail_ma: DC drain current of the NR device.",
        "gneg_notch_ms: -Re(Yin) of the NR cell at the band's notch frequency. gneg_other_ms: the same at the other band's centre.",
        "code0_ma to code3_ma: tail current of each code with a reference of iref into the tail diode.",
        "need_ms: what the cell must cancel for the deepest notch at the trimmed VTUNE and the notch frequency. It is Re(Y) of "
        "the notch node with the tank shorted and QEN = 0 (whole circuit), less the cell's own Re(Yin) with QEN = 0, since "
        "G_neg is the whole cell's. That is the node's own loss plus the branch's series loss referred to the node, "
        "R/(R^2 + X^2), or R*B^2 with B = 1/X, where R + jX is the series arm of the two-port between the tank and the node.",
        "threshold_ms: the G_neg at which the whole network oscillates, the least Re(Y) of the notch node (QEN = 0, whole "
        "circuit, less the cell's own Re(Yin) with QEN = 0) where Im(Y) crosses zero upward, from 1 to 6 GHz over VTUNE "
        "0 to VDD. The cell's own susceptance with QEN = 1 is not in it, and its frequency can differ from the notch "
        "frequency. It binds at the cap-high corners.",
    ]
    for band in BANDS:
        found, held = needs[band], thresholds[band]
        lines.append(f"{band}: notch {NOTCH_HZ[band] / 1e9:g} GHz. Need {1e3 * found.siemens:.3f} mS at the trimmed VTUNE "
                     f"{trimmed[band]:.3f} V: node {1e3 * found.node_siemens:.3f} mS (after {1e3 * found.cell_siemens:.3f} mS "
                     f"of the cell itself came off) + series {1e3 * found.series_siemens:.3f} mS (series arm "
                     f"{found.series_ohms:.1f} ohm). Threshold {1e3 * held.siemens:.3f} mS at {held.hz / 1e9:.4f} GHz, "
                     f"VTUNE {held.vtune:.3f} V.")
    return [f"# {line}" for line in lines]


def write_table(path, comments, rows):
    staged = path.with_suffix(".partial")
    with open(staged, "w", newline="") as stream:
        stream.write("\n".join(comments) + "\n")
        writer = csv.DictWriter(stream, COLUMNS, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({name: f"{value:.5g}" if isinstance(value, float) else value for name, value in row.items()})
    staged.replace(path)


# MAIN

def characterise(setting, environment):
    iref = float(environment["SIGNOFF_IREF"])
    references = references_a()
    folder = setting.folder

    # Trimmed VTUNE of each band, where the need is taken
    choices = trim.choose(setting)
    trimmed = {band: choices[band].vtune for band in BANDS}
    vtunes = {band: sorted({*vtune_grid(setting.vdd), trimmed[band]}) for band in BANDS}

    fixture = trim.Setting(folder, tuple(Path(environment[name]).resolve() for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")),
                           setting.vdd, setting.corner)
    commands, outputs = ["save cellgate vcellgate#branch vcelldrain#branch", "set appendwrite"], []
    for band in BANDS:
        commands += cell_commands(band, setting.vdd, iref)
        outputs += [f"{stem}_{band}.txt" for stem in ("off", "tail", "gneg", "codetail", "codegneg")]
    trim.run_session(fixture, "cell", FIXTURE, commands, outputs)

    commands, outputs = ["save xdut.tank xdut.notch", "set appendwrite", "alter vqenpin dc=0"], []
    for band in BANDS:
        for vtune in vtunes[band]:
            commands += probe_commands(band, vtune, setting.vdd)
        outputs += [f"notch_{band}.txt", f"tank_{band}.txt"]
    trim.run_session(setting, "probe", PROBES, commands, outputs)

    rows, needs, thresholds, named = [], {}, {}, []
    for band in BANDS:
        tail = read_tail(folder / f"tail_{band}.txt", references)
        gneg = read_gneg(folder / f"gneg_{band}.txt", len(references))
        code_tail = [float(value) for value in read_tail(folder / f"codetail_{band}.txt", [iref] * len(CODES))]
        code_gneg = read_gneg(folder / f"codegneg_{band}.txt", len(CODES))
        off_frequency, cell = read_off(folder / f"off_{band}.txt")

        frequency, tank_by_notch, notch_by_notch = read_probe(folder / f"notch_{band}.txt", len(vtunes[band]))
        _, tank_by_tank, notch_by_tank = read_probe(folder / f"tank_{band}.txt", len(vtunes[band]))
        if not np.array_equal(frequency, off_frequency):
            raise YucanError("the probe runs and the cell's QEN-low run have other frequencies")
        column = int(np.argmin(np.abs(frequency - NOTCH_HZ[band])))
        if abs(frequency[column] - NOTCH_HZ[band]) > 1e-6 * NOTCH_HZ[band]:
            raise YucanError(f"the probe sweep has no point at {NOTCH_HZ[band]:g} Hz")
        row = vtunes[band].index(trimmed[band])
        node, mutual = two_port((tank_by_notch[row, column], notch_by_notch[row, column]),
                                (tank_by_tank[row, column], notch_by_tank[row, column]))
        needs[band] = need(node, mutual, cell[column])
        thresholds[band] = threshold(frequency, vtunes[band], notch_by_notch, cell)

        rows += table_rows(band, references, tail, gneg, code_tail, needs[band], thresholds[band])
        rows += code_rows(band, iref, code_tail, code_gneg, needs[band], thresholds[band])
        notch = BANDS.index(other(band))
        named.append((f"gneg_peak_{band}_ms", 1e3 * float(np.max(gneg[:, notch]))))
        named += [(f"gneg_code{code}_{band}_ms", 1e3 * float(code_gneg[code][notch])) for code in CODES]
        named += [(f"need_{band}_ms", 1e3 * needs[band].siemens), (f"threshold_{band}_ms", 1e3 * thresholds[band].siemens)]
        if band == BANDS[0]:
            named += [(f"tail_code{code}_ma", 1e3 * code_tail[code]) for code in CODES]

    write_table(folder / TABLE, description(environment, trimmed, needs, thresholds), rows)
    return named


def main():
    try:
        setting = trim.setting_from(os.environ)
        named = characterise(setting, os.environ)
        garbled = [name for name, value in named if not np.isfinite(value)]
        if garbled:
            raise YucanError("not a finite number: " + ", ".join(garbled))
        figures.write(os.environ, "negres", named)
    except (YucanError, KeyError, ValueError) as error:
        print(f"yucan.negres failed: {error}", file=sys.stderr)
        figures.write_failure(os.environ, "negres", str(error))
        return 1

    for name, value in named:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
