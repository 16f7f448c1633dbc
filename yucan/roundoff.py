import csv
import dataclasses
import math
import os
import sys

from yucan import board, figures, rf, trim
from yucan.errors import YucanError

BAND = "wlan"
NODE = "xdut.l1a"
PROBES_PA = {"none": 0.0, "plus": 1.0, "minus": -1.0}
TABLE = "roundoff.csv"
COLUMNS = ["probe", "probe_pa", "code", "vtune_v", "s21_2g45_db", "s21_2g6_db", "rejection_db"]


def probe_line(picoamps):
    """A DC current into the L1 branch; the source pushes its current into its second node."""
    return f"iroundoff 0 {NODE} dc {picoamps * 1e-12:.6g}"


def centres(setting, name, picoamps, choice):
    """S21 in dB at 2.45 and 2.6 GHz, WLAN mode, at the trimmed point, with one probe current."""
    probe = setting.folder / f"{name}.spice"
    probe.write_text(probe_line(picoamps) + "\n")
    probed = dataclasses.replace(setting, includes=setting.includes + (probe,))
    output = f"{name}.txt"
    commands = ["save rfout"] + board.pin_commands(BAND, choice.code, choice.vtune, setting.vdd) + board.centre_commands(output)
    trim.run_session(probed, name, [board.PORT1_SOURCE], commands, [output])
    (passed, rejected), = board.read_centres(setting.folder / output, 1)
    return float(passed), float(rejected)


def rows(choice, found):
    """One row for each probe, then the plus run less the minus run."""
    table = []
    for name, picoamps in PROBES_PA.items():
        passed, rejected = found[name]
        table.append({"probe": name, "probe_pa": picoamps, "code": choice.code, "vtune_v": choice.vtune, "s21_2g45_db": passed,
                      "s21_2g6_db": rejected, "rejection_db": rf.rejection_db(passed, rejected)})
    plus, minus = table[list(PROBES_PA).index("plus")], table[list(PROBES_PA).index("minus")]
    table.append({"probe": "plus less minus", "probe_pa": "", "code": choice.code, "vtune_v": choice.vtune}
                 | {name: plus[name] - minus[name] for name in ("s21_2g45_db", "s21_2g6_db", "rejection_db")})
    return table


def write_table(path, table):
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, COLUMNS, lineterminator="\n")
        writer.writeheader()
        for row in table:
            writer.writerow({name: f"{value:.6g}" if isinstance(value, float) else value for name, value in row.items()})


def main():
    try:
        setting = trim.setting_from(os.environ)
        choice = trim.choose(setting)[BAND]
        found = {name: centres(setting, f"roundoff_{name}", picoamps, choice) for name, picoamps in PROBES_PA.items()}
        table = rows(choice, found)
        if not all(math.isfinite(row[name]) for row in table for name in ("s21_2g45_db", "s21_2g6_db", "rejection_db")):
            raise YucanError("a figure of the round-off runs is not a finite number")
        write_table(setting.folder / TABLE, table)
        named = [(f"rejection_{name}_db", table[list(PROBES_PA).index(name)]["rejection_db"]) for name in ("plus", "minus")]
        named.append(("rejection_change_db", table[-1]["rejection_db"]))
        figures.write(os.environ, "roundoff", named)
    except YucanError as error:
        print(f"yucan.roundoff failed: {error}", file=sys.stderr)
        figures.write_failure(os.environ, "roundoff", str(error))
        return 1

    print(f"trimmed point: code {choice.code}, VTUNE {choice.vtune:.3f} V")
    for row in table:
        print(f"{row['probe']}: S21 {row['s21_2g45_db']:.4f} dB at 2.45 GHz, {row['s21_2g6_db']:.4f} dB at 2.6 GHz, "
              f"rejection {row['rejection_db']:.4f} dB")
    for name, value in named:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
