import csv
import math
import os
import sys

import numpy as np

from yucan import board, figures, model, spice, trim, waveform
from yucan.bands import BANDS, CENTRE_HZ
from yucan.errors import YucanError

TABLE = "linearity.csv"
COLUMNS = ["band", "code", "vtune_v", "status", "gain_db", "p1db_dbm", "departure", "iip3_dbm"]

# One tone at the passed band's centre, stepped in available power; 20 ns holds 49 and 52 whole cycles
POWERS_DBM = tuple(range(-40, 6))
TONE_SETTLE_S = 60e-9
TONE_WINDOW_S = 20e-9
GRID_SHARES = tuple(share / 10 for share in range(1, 10))


def emf_volts(dbm):
    return math.sqrt(8 * model.board_ohms() * 1e-3 * 10 ** (dbm / 10))


def compression_commands(osdi, band, code, vtune, vdd, dbm, output):
    hz = CENTRE_HZ[band]
    stop = TONE_SETTLE_S + TONE_WINDOW_S
    return [f"pre_osdi {osdi}", "save rfout"] + board.pin_commands(band, code, vtune, vdd) + [
        f"alter @vport1[sin] = [ 0 {emf_volts(dbm):.6g} {hz:.9g} ]",
        f"tran {model.TONE_STEP_S:.6g} {stop:.6g} {TONE_SETTLE_S:.6g} {model.TONE_STEP_S:.6g}",
        "linearize v(rfout)", f"wrdata {output} v(rfout)", "destroy all"]


def gain_db(time, rfout, band, dbm):
    """Transducer gain at one input power, from the output tone into the 50 ohm load."""
    points = round(TONE_WINDOW_S / model.TONE_STEP_S)
    if len(time) != points + 1:
        raise YucanError(f"{len(time)} samples where {points + 1} were expected")
    amplitude = waveform.tone_amplitude(time[:points], rfout[:points], CENTRE_HZ[band])
    return 20 * math.log10(2 * amplitude / emf_volts(dbm))


def compression_sweep(setting, osdi, band, code, vtune, cmix, name):
    """Gain at rising input powers, one run each, up to the first that is 1 dB from the first.

    The sweep stops there because at higher powers the model's polynomial can stop converging (at +5 dBm in
    WiMAX at tt), and a run that fails before that point fails the sweep.
    """
    lines = model.model_lines(cmix, setting.vdd, f"vport1 rfsrc 0 dc 0 sin(0 0 {CENTRE_HZ[band]:.9g})") + [model.PRECISE]
    gains = []
    for dbm in POWERS_DBM:
        stem = f"{name}_{dbm}dbm"
        model.run_plain(setting, stem, lines, compression_commands(osdi, band, code, vtune, setting.vdd, dbm,
                                                                   f"{stem}.txt"), [f"{stem}.txt"])
        time, (rfout,) = spice.read_wrdata(setting.folder / f"{stem}.txt", 1, complex_values=False)
        gains.append(gain_db(time, rfout, band, dbm))
        if abs(gains[-1] - gains[0]) >= 1.0:
            break
    return POWERS_DBM[:len(gains)], np.array(gains)


def p1db_dbm(powers, gains):
    """Input power where the gain has moved 1 dB from its small-signal value (the lowest power's), and whether
    it fell (compression) or rose (expansion) there."""
    powers, gains = np.asarray(powers, dtype=float), np.asarray(gains, dtype=float)
    if len(powers) < 3 or len(gains) != len(powers) or not np.all(np.isfinite(gains)) or np.any(np.diff(powers) <= 0):
        raise YucanError("a compression sweep needs rising powers with a finite gain at each")
    departure = np.abs(gains - gains[0])
    beyond = np.nonzero(departure >= 1.0)[0]
    if not len(beyond):
        raise YucanError(f"the gain moves by less than 1 dB up to {powers[-1]:g} dBm")
    index = beyond[0]
    if index == 0:
        raise YucanError("the gain has already moved at the lowest power")
    share = (1.0 - departure[index - 1]) / (departure[index] - departure[index - 1])
    kind = "compression" if gains[index] < gains[0] else "expansion"
    return float(powers[index - 1] + share * (powers[index] - powers[index - 1])), kind


def point_row(setting, osdi, band, code, vtune, cmix):
    """One row of the table; a point whose runs fail is a row that says why, and the sweep goes on."""
    row = {"band": band, "code": code, "vtune_v": vtune}
    stem = f"{band}_{round(1000 * vtune)}mv"
    try:
        powers, gains = compression_sweep(setting, osdi, band, code, vtune, cmix, f"compression_{stem}")
        point, departure = p1db_dbm(powers, gains)
        iip3 = model.two_tone(setting, osdi, band, code, vtune, cmix, f"tones_{stem}")
    except YucanError as error:
        return row | {"status": f"failed: {error}"[:300]}
    return row | {"status": "ran", "gain_db": gains[0], "p1db_dbm": point, "departure": departure, "iip3_dbm": iip3}


def main():
    try:
        setting = trim.setting_from(os.environ)
        cmix = float(os.environ["SIGNOFF_CMIX"])
        choices, _, osdi = model.characterise(setting, cmix)
    except (YucanError, KeyError, ValueError) as error:
        print(f"yucan.linearity failed: {error}", file=sys.stderr)
        figures.write_failure(os.environ, "linearity", str(error))
        return 1

    rows = [point_row(setting, osdi, band, choices[band].code, round(share * setting.vdd, 3), cmix)
            for band in BANDS for share in GRID_SHARES]
    with open(setting.folder / TABLE, "w", newline="") as stream:
        writer = csv.DictWriter(stream, COLUMNS, restval="", lineterminator="\n")
        writer.writeheader()
        writer.writerows({name: f"{value:.6g}" if isinstance(value, float) else value for name, value in row.items()}
                         for row in rows)

    ran = [row for row in rows if row["status"] == "ran"]
    for row in rows:
        where = f"{row['band']} code {row['code']} VTUNE {row['vtune_v']:.3f} V"
        if row["status"] != "ran":
            print(f"{where}: {row['status']}", file=sys.stderr)
            continue
        print(f"{where}: gain {row['gain_db']:.2f} dB, 1 dB {row['departure']} at {row['p1db_dbm']:.2f} dBm, "
              f"IIP3 {row['iip3_dbm']:.2f} dBm")
    named = []
    for band in BANDS:
        found = [row for row in ran if row["band"] == band]
        if found:
            named += [(f"p1db_{band}_dbm", min(row["p1db_dbm"] for row in found)),
                      (f"iip3_{band}_dbm", min(row["iip3_dbm"] for row in found))]
    for name, value in named:
        print(f"{name} = {value:.6g}")

    status = "ran" if len(ran) == len(rows) else f"failed: {len(rows) - len(ran)} of {len(rows)} points did not run"
    try:
        figures.write(os.environ, "linearity", named, status)
    except YucanError as error:
        print(f"yucan.linearity failed: {error}", file=sys.stderr)
        return 1
    if status != "ran":
        print(f"yucan.linearity {status}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
