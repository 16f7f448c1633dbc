import argparse
import csv
import math
import os
import sys
from pathlib import Path

from yucan import figures, kick, margin, records, trim
from yucan.bands import BANDS
from yucan.errors import YucanError

OUTPUT = "window.csv"
COLUMNS = ["band", "code", "vtune_v", "s21_db", "rejection_db", "trimmed_margin_ms", "least_margin_ms", "least_at"]
RECORD_COLUMNS = ["step", "change", "corner", "status"] + COLUMNS[:-1]
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")


# BENCH
# The trim's search and the kick's margin probes, without the kicks: each step of a redesign shows its depth and
# its stability margin in a few minutes a corner.

def window_rows(choices, margins):
    rows = []
    weakest = kick.weakest_cases(margins)
    for band in BANDS:
        choice = choices[band]
        trimmed = [found for case, found in margins if case == (band, choice.code, choice.vtune, 1.0)]
        if len(trimmed) != 1:
            raise YucanError(f"{band}: no probe at the trimmed point")
        at_trim = margin.least(trimmed[0])
        (_, code, vtune, scale), least = weakest[band]
        rows.append({
            "band": band, "code": choice.code, "vtune_v": choice.vtune, "s21_db": choice.s21_db,
            "rejection_db": choice.rejection_db,
            "trimmed_margin_ms": "" if at_trim is None else 1000 * at_trim.siemens,
            "least_margin_ms": 1000 * least.siemens,
            "least_at": f"code {code} vtune {vtune:.3f} V tail x{scale:g} {least.hz / 1e9:.4f} GHz",
        })
    return rows


def bench():
    setting = trim.setting_from(os.environ)
    choices = trim.choose(setting)
    tails = kick.measure_tails(setting)
    rows = window_rows(choices, kick.probe_margins(setting, choices, tails))

    with open(setting.folder / OUTPUT, "w", newline="") as stream:
        writer = csv.DictWriter(stream, COLUMNS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)
    named = []
    for row in rows:
        named += [(f"window_rejection_{row['band']}_db", row["rejection_db"]), (f"window_margin_{row['band']}_ms", row["least_margin_ms"])]
    figures.write(os.environ, "window", named)

    for code, amperes in tails.items():
        print(f"tail code {code}: {1000 * amperes:.4g} mA")
    for name, value in named:
        print(f"{name} = {value:.6g}")


# RECORD

def read_corner(path):
    path = Path(path)
    if not path.is_file():
        raise YucanError(f"{path}: the bench wrote no window table")
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    if [row.get("band") for row in rows] != list(BANDS):
        raise YucanError(f"{path}: expected one row for each band, {', '.join(BANDS)}")
    for row in rows:
        for name in ("rejection_db", "least_margin_ms"):
            try:
                value = float(row[name])
            except (KeyError, TypeError, ValueError):
                value = math.nan
            if not math.isfinite(value):
                raise YucanError(f"{path}: {row.get('band')} has no number for {name}")
    return rows


def short(text):
    try:
        return f"{float(text):.6g}"
    except ValueError:
        return text


def gather(folder, step, change, record):
    """Add one step to the record: both bands at each locked corner, or the reason that a corner has no figures."""
    new, failed = [], 0
    for corner, (run, reason) in records.corner_runs(folder, "window", CORNERS).items():
        try:
            if run is None or run.status != "ran":
                raise YucanError(records.plain(reason or run.status).removeprefix("failed: "))
            if run.netlist != "extracted":
                raise YucanError(f"the run simulated the {run.netlist} netlist, where the record holds the extracted core")
            rows = read_corner(run.folder / OUTPUT)
        except YucanError as error:
            new.append({"step": step, "change": change, "corner": corner, "status": f"failed: {records.plain(error)}"})
            failed += 1
            continue
        new += [{"step": step, "change": change, "corner": corner, "status": "ran"}
                | {name: short(row[name]) for name in COLUMNS[:-1]} for row in rows]

    record = Path(record)
    comments, kept = [], []
    if record.is_file():
        lines = record.read_text().splitlines(keepends=True)
        comments = [line for line in lines if line.startswith("#")]
        kept = [row for row in csv.DictReader(line for line in lines if not line.startswith("#"))
                if row["step"] != str(step)]
    if not comments:
        comments = ["# Written by make window (signoff sim records/yucan_records.toml window at the four locked corners),\n",
                    "# from the extracted core, with the schematic coils and board. One row for each step, corner and band:\n",
                    "# the trim's choice, its rejection, the margin at the trimmed point and the least margin over every code\n",
                    "# with the tail 20% high and VTUNE from 0 to VDD (mS).\n"]
    with open(record, "w", newline="") as stream:
        stream.writelines(comments)
        writer = csv.DictWriter(stream, RECORD_COLUMNS, restval="", extrasaction="ignore", lineterminator="\n")
        writer.writeheader()
        writer.writerows(kept + new)
    return failed


def main(arguments=None):
    if arguments is None and len(sys.argv) == 1:
        try:
            bench()
        except (YucanError, KeyError, ValueError) as error:
            print(f"yucan.window failed: {error}", file=sys.stderr)
            figures.write_failure(os.environ, "window", str(error))
            return 1
        return 0

    parser = argparse.ArgumentParser(prog="python3 -m yucan.window")
    parser.add_argument("folder", help="the --out folder of one signoff sim run of the window bench")
    parser.add_argument("--step", required=True)
    parser.add_argument("--change", required=True)
    parser.add_argument("--record", required=True)
    given = parser.parse_args(arguments)
    failed = gather(given.folder, given.step, given.change, given.record)
    if failed:
        print(f"make window: {failed} corner(s) failed; each is a row of the record", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
