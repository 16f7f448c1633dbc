import csv
import os
import sys

from yucan import figures, model, trim
from yucan.bands import BANDS
from yucan.errors import YucanError

TABLE = "linearity.csv"
COLUMNS = ["band", "code", "vtune_v", "status", "gain_db", "p1db_dbm", "departure", "iip3_dbm", "tone_dbm"]

GRID_SHARES = tuple(share / 10 for share in range(1, 10))


def point_row(setting, osdi, band, code, vtune, cmix):
    """One row of the table; a point whose runs fail is a row that says why, and the sweep goes on."""
    row = {"band": band, "code": code, "vtune_v": vtune}
    stem = f"{band}_{round(1000 * vtune)}mv"
    try:
        gain, point, departure, iip3, level = model.large_signal(setting, osdi, band, code, vtune, cmix, stem)
    except YucanError as error:
        return row | {"status": f"failed: {error}"[:300]}
    return row | {"status": "ran", "gain_db": gain, "p1db_dbm": point, "departure": departure, "iip3_dbm": iip3,
                  "tone_dbm": level}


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
