import csv
import os
import sys

from yucan import board, figures, model, spice, tones, trim
from yucan.bands import BANDS, CENTRE_HZ
from yucan.errors import YucanError

TABLE = "compression.csv"
COLUMNS = ["band", "code", "vtune_v", "status", "transistors_gain_db", "transistors_p1db_dbm", "transistors_departure",
           "model_gain_db", "model_p1db_dbm", "model_departure", "difference_db", "model_iip3_dbm",
           "model_tone_dbm"]


def transistors(setting, band, code, vtune):
    """Powers and gains of one tone through the whole chip at the trimmed point, up to 1 dB of compression."""
    lines = [f"vport1 rfsrc 0 dc 0 sin(0 0 {CENTRE_HZ[band]:.9g})", board.FAST_SOLVER]

    def measure(dbm):
        name = f"chip_{band}_{dbm:+.0f}dbm"
        commands = ["save rfout"] + board.pin_commands(band, code, vtune, setting.vdd)
        commands += tones.commands("vport1", band, dbm, f"{name}.txt")
        trim.run_session(setting, name, lines, commands, [f"{name}.txt"])
        time, (rfout,) = spice.read_wrdata(setting.folder / f"{name}.txt", 1, complex_values=False)
        return tones.gain_db(time, rfout, band, dbm)

    return tones.sweep(measure)


def band_row(setting, osdi, band, choice, cmix):
    """One row of the table; a band whose runs fail is a row that says why."""
    row = {"band": band, "code": choice.code, "vtune_v": choice.vtune}
    try:
        powers, gains = transistors(setting, band, choice.code, choice.vtune)
        found, found_kind = tones.p1db_dbm(powers, gains)
        gain, modelled, modelled_kind, iip3, level = model.large_signal(setting, osdi, band, choice.code, choice.vtune, cmix,
                                                                        f"model_{band}")
    except YucanError as error:
        return row | {"status": f"failed: {error}"[:300]}
    return row | {"status": "ran", "transistors_gain_db": gains[0], "transistors_p1db_dbm": found,
                  "transistors_departure": found_kind, "model_gain_db": gain, "model_p1db_dbm": modelled,
                  "model_departure": modelled_kind, "difference_db": modelled - found, "model_iip3_dbm": iip3,
                  "model_tone_dbm": level}


def write_table(path, rows):
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, COLUMNS, restval="", lineterminator="\n")
        writer.writeheader()
        writer.writerows({name: f"{value:.6g}" if isinstance(value, float) else value for name, value in row.items()}
                         for row in rows)


def main():
    try:
        setting = trim.setting_from(os.environ)
        cmix = float(os.environ["SIGNOFF_CMIX"])
        choices, _, osdi = model.characterise(setting, cmix)
    except (YucanError, KeyError, ValueError) as error:
        print(f"yucan.compression failed: {error}", file=sys.stderr)
        figures.write_failure(os.environ, "compression", str(error))
        return 1

    rows = [band_row(setting, osdi, band, choices[band], cmix) for band in BANDS]
    write_table(setting.folder / TABLE, rows)

    named = []
    for row in rows:
        band = row["band"]
        if row["status"] != "ran":
            print(f"{band}: {row['status']}", file=sys.stderr)
            continue
        print(f"{band} code {row['code']} VTUNE {row['vtune_v']:.3f} V: 1 dB point {row['transistors_p1db_dbm']:.2f} dBm on "
              f"transistors ({row['transistors_departure']}), {row['model_p1db_dbm']:.2f} dBm on the model "
              f"({row['model_departure']}); small-signal gain {row['transistors_gain_db']:.2f} and {row['model_gain_db']:.2f} dB")
        named += [(f"p1db_transistors_{band}_dbm", row["transistors_p1db_dbm"]), (f"p1db_model_{band}_dbm", row["model_p1db_dbm"]),
                  (f"p1db_difference_{band}_db", row["difference_db"]), (f"iip3_model_{band}_dbm", row["model_iip3_dbm"])]
    for name, value in named:
        print(f"{name} = {value:.6g}")

    ran = sum(row["status"] == "ran" for row in rows)
    status = "ran" if ran == len(rows) else f"failed: {len(rows) - ran} of {len(rows)} bands did not run"
    try:
        figures.write(os.environ, "compression", named, status)
    except YucanError as error:
        print(f"yucan.compression failed: {error}", file=sys.stderr)
        return 1
    return 0 if status == "ran" else 1


if __name__ == "__main__":
    sys.exit(main())
