import csv
import math
import os
import sys

import numpy as np

from yucan import board, model, spice, trim, waveform
from yucan.bands import BANDS, CENTRE_HZ
from yucan.errors import YucanError

TABLE = "linearity.csv"
COLUMNS = ["band", "code", "vtune_v", "gain_db", "p1db_dbm", "departure", "iip3_dbm"]

# One tone at the passed band's centre, stepped in available power; 20 ns holds 49 and 52 whole cycles
POWERS_DBM = tuple(range(-40, 6))
TONE_SETTLE_S = 60e-9
TONE_WINDOW_S = 20e-9
GRID_SHARES = tuple(share / 10 for share in range(1, 10))


def emf_volts(dbm):
    return math.sqrt(8 * model.board_ohms() * 1e-3 * 10 ** (dbm / 10))


def compression_commands(osdi, band, code, vtune, vdd, output):
    hz = CENTRE_HZ[band]
    stop = TONE_SETTLE_S + TONE_WINDOW_S
    commands = [f"pre_osdi {osdi}", "save rfout", "set appendwrite"]
    for dbm in POWERS_DBM:
        # reset before each power: started from the state that the last run left, a run near the model's
        # limit failed with a time step too small in its first picosecond
        commands += ["reset"] + board.pin_commands(band, code, vtune, vdd)
        commands += [f"alter @vport1[sin] = [ 0 {emf_volts(dbm):.6g} {hz:.9g} ]",
                     f"tran {model.TONE_STEP_S:.6g} {stop:.6g} {TONE_SETTLE_S:.6g} {model.TONE_STEP_S:.6g}",
                     "linearize v(rfout)", f"wrdata {output} v(rfout)", "destroy all"]
    return commands


def gains_db(time, rfout, band):
    """Transducer gain at each input power, from the output tone into the 50 ohm load."""
    points = round(TONE_WINDOW_S / model.TONE_STEP_S) + 1
    if len(time) != points * len(POWERS_DBM):
        raise YucanError(f"{len(time)} samples where {points * len(POWERS_DBM)} were expected")
    found = []
    for index, dbm in enumerate(POWERS_DBM):
        window = slice(index * points, (index + 1) * points - 1)
        amplitude = waveform.tone_amplitude(time[window], rfout[window], CENTRE_HZ[band])
        found.append(20 * math.log10(2 * amplitude / emf_volts(dbm)))
    return np.array(found)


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


def main():
    try:
        setting = trim.setting_from(os.environ)
        cmix = float(os.environ["SIGNOFF_CMIX"])
        choices, _, osdi = model.characterise(setting, cmix)

        rows = []
        for band in BANDS:
            code = choices[band].code
            for share in GRID_SHARES:
                vtune = round(share * setting.vdd, 3)
                name = f"compression_{band}_{round(1000 * vtune)}mv"
                lines = model.model_lines(cmix, setting.vdd, f"vport1 rfsrc 0 dc 0 sin(0 0 {CENTRE_HZ[band]:.9g})")
                model.run_plain(setting, name, lines + [model.PRECISE],
                                compression_commands(osdi, band, code, vtune, setting.vdd, f"{name}.txt"), [f"{name}.txt"])
                time, (rfout,) = spice.read_wrdata(setting.folder / f"{name}.txt", 1, complex_values=False)
                gains = gains_db(time, rfout, band)
                point, departure = p1db_dbm(POWERS_DBM, gains)
                iip3 = model.two_tone(setting, osdi, band, code, vtune, cmix, f"tones_{band}_{round(1000 * vtune)}mv")
                rows.append({"band": band, "code": code, "vtune_v": vtune, "gain_db": gains[0], "p1db_dbm": point,
                             "departure": departure, "iip3_dbm": iip3})
    except (YucanError, KeyError, ValueError) as error:
        print(f"yucan.linearity failed: {error}", file=sys.stderr)
        return 1

    with open(setting.folder / TABLE, "w", newline="") as stream:
        writer = csv.DictWriter(stream, COLUMNS, lineterminator="\n")
        writer.writeheader()
        writer.writerows({name: f"{value:.6g}" if isinstance(value, float) else value for name, value in row.items()}
                         for row in rows)
    for row in rows:
        print(f"{row['band']} code {row['code']} VTUNE {row['vtune_v']:.3f} V: gain {row['gain_db']:.2f} dB, "
              f"1 dB {row['departure']} at {row['p1db_dbm']:.2f} dBm, IIP3 {row['iip3_dbm']:.2f} dBm")
    for band in BANDS:
        print(f"p1db_{band}_dbm = {min(row['p1db_dbm'] for row in rows if row['band'] == band):.6g}")
        print(f"iip3_{band}_dbm = {min(row['iip3_dbm'] for row in rows if row['band'] == band):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
