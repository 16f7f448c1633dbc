import argparse
import csv
import math
import re
import statistics
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path

from yucan import compression, figures, linearity, negres, roundoff
from yucan.bands import BANDS
from yucan.errors import YucanError

ROOT = Path(__file__).resolve().parent.parent
SOURCES = {"extracted": "from the extracted core, with the schematic coils and board",
           "schematic": "from the schematic of the core's leaf cells, with no wiring"}
BAND_NAMES = {"wlan": "WLAN", "wimax": "WiMAX"}
MADE = ("bench", "corner", "conditions", "seed", "netlist", "status")

# Figures of each block bench in runs/crossings.csv, and which of several printed values is kept
CROSSING_FIGURES = {
    "trim": [("s21_wlan_db", "one"), ("s21_wimax_db", "one"), ("rejection_wlan_db", "one"), ("rejection_wimax_db", "one"),
             ("nf_wlan_db", "one"), ("nf_wimax_db", "one"), ("s11_wlan_db", "one"), ("s11_wimax_db", "one"),
             ("kmin_wlan", "least"), ("kmin_wimax", "least"), ("vtune_wlan_v", "one"), ("vtune_wimax_v", "one"),
             ("code_wlan", "one"), ("code_wimax", "one")],
    "kick": [("ring_wlan_mv", "greatest"), ("ring_wimax_mv", "greatest"), ("margin_wlan_ms", "least"),
             ("margin_wimax_ms", "least")],
    "power": [("power_mw", "greatest")],
}
MISMATCH_FIGURES = {
    "trim": [("rejection_wlan_db", "one"), ("rejection_wimax_db", "one"), ("code_wlan", "one"), ("vtune_wlan_v", "one"),
             ("code_wimax", "one"), ("vtune_wimax_v", "one")],
    "kick": [("ring_wlan_mv", "greatest"), ("ring_wimax_mv", "greatest")],
}
DECK_FIGURES = {
    "qen": [("qen_settle_ns", "one"), ("qen_tail_ma", "one")],
    "startup": [("startup_fast_ua", "one"), ("startup_fast_ns", "one"), ("startup_slow_ua", "one"),
                ("startup_slow_ns", "one"), ("startup_release_mv", "one"), ("headroom_xpt_mv", "one"),
                ("headroom_xpm_mv", "one"), ("headroom_xnw_mv", "one")],
}

# An absolute path, which a record gives from build/ on or by its file name alone
ABSOLUTE = re.compile(r"(?<![\w.$~-])/(?:[\w.+@-]+/)+[\w.+@-]*")


def plain(text):
    """The text without machine paths: a path in the project from its root, any other by its last part."""
    text = str(text).replace(f"{ROOT}/", "")

    def shorter(match):
        path = match[0]
        return path[path.index("/build/") + 1:] if "/build/" in path else Path(path).name
    return ABSOLUTE.sub(shorter, text)


# READING A RUN FOLDER

@dataclass(frozen=True)
class Run:
    """What one run of a bench wrote into figures.csv in its folder."""

    folder: Path
    bench: str
    corner: str
    conditions: str
    seed: str
    netlist: str
    status: str
    values: dict  # figure: [values, as printed]

    @property
    def where(self):
        return " ".join(part for part in (self.corner, self.conditions) if part)


def read_run(folder):
    path = Path(folder) / figures.TABLE
    if not path.is_file():
        raise YucanError(f"{plain(path)}: missing, so the bench gave no figures (it failed or was stopped)")
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames != figures.COLUMNS:
            raise YucanError(f"{plain(path)}: not the table that yucan.figures writes")
        lines = list(reader)
    if not lines:
        raise YucanError(f"{plain(path)}: no lines")

    values = {}
    for number, line in enumerate(lines, 2):
        if None in line or None in line.values():
            raise YucanError(f"{plain(path)}, line {number}: not {len(figures.COLUMNS)} fields")
        if any(line[name] != lines[0][name] for name in MADE):
            raise YucanError(f"{plain(path)}, line {number}: another bench, corner, netlist or status than line 2")
        if not line["figure"]:
            if len(lines) > 1 or line["value"]:
                raise YucanError(f"{plain(path)}, line {number}: a value with no figure")
            continue
        try:
            value = float(line["value"])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise YucanError(f"{plain(path)}, line {number}: not a finite number for {line['figure']}: {line['value']!r}")
        values.setdefault(line["figure"], []).append(value)

    made = {name: lines[0][name] for name in MADE}
    if made["status"] != "ran" and not made["status"].startswith("failed: "):
        raise YucanError(f"{plain(path)}: the status is neither ran nor failed: {made['status']!r}")
    if made["status"] == "ran" and not values:
        raise YucanError(f"{plain(path)}: the run says it ran, with no figures")
    return Run(Path(folder), **made, values=values)


def bench_folders(out, bench):
    """The run folders of one bench under a signoff sim --out folder, whether or not each wrote its figures."""
    return sorted(path for path in (Path(out) / "spec" / bench).glob("*") if path.is_dir())


def pick(values, rule, name):
    if not values:
        raise YucanError(f"no value of {name}")
    if rule == "least":
        return min(values)
    if rule == "greatest":
        return max(values)
    if len(set(values)) != 1:
        raise YucanError(f"{name} was printed {len(values)} times with different values")
    return values[0]


def chosen(run, wanted):
    """({figure: value}, status) of a run: its figures by the rule of each, or none and why."""
    if run.status != "ran":
        return {}, run.status
    try:
        return {figure: pick(run.values.get(figure, []), rule, figure) for figure, rule in wanted}, "ran"
    except YucanError as error:
        return {}, f"failed: {error}"


# READING A CASE: ONE SIGNOFF SIM RUN OF THE RECORDS

@dataclass(frozen=True)
class Case:
    name: str
    folder: Path
    command: str


def read_case(folder, name=None):
    """The --out folder of one signoff sim run, and the command that make wrote beside it."""
    folder = Path(folder)
    path = folder.with_name(folder.name + ".command")
    if not path.is_file():
        raise YucanError(f"{plain(path)}: missing, so the run is unknown")
    command = path.read_text().strip()
    if not command.startswith("signoff sim ") or "\n" in command:
        raise YucanError(f"{plain(path)}: not one signoff sim command")
    return Case(name or folder.name, folder, command)


def only_run(case, bench):
    """The one run of a bench in a case, or why there is none."""
    folders = bench_folders(case.folder, bench)
    if len(folders) != 1:
        return None, f"failed: {len(folders)} runs of {bench} in {plain(case.folder)} where one was expected"
    try:
        return read_run(folders[0]), ""
    except YucanError as error:
        return None, f"failed: {error}"


def corner_runs(out, bench, corners):
    """{corner: (run, reason)} with each corner's one run of a bench under an --out folder, or None and why."""
    found, lost = {}, []
    for folder in bench_folders(out, bench):
        try:
            run = read_run(folder)
        except YucanError as error:
            lost.append(str(error))
            continue
        found.setdefault(run.corner, []).append(run)

    result = {}
    for corner in corners:
        runs = found.get(corner, [])
        if len(runs) == 1:
            result[corner] = runs[0], ""
        elif runs:
            result[corner] = None, f"failed: {len(runs)} runs of {bench} at {corner} where one was expected"
        else:
            result[corner] = None, f"failed: no run of {bench} at {corner}" + "".join(f"; {reason}" for reason in lost)
    return result


def source(runs):
    """What the runs simulated, the same for all of them: the extracted core or the schematic."""
    kinds = {run.netlist for run in runs if run is not None and run.netlist != "unknown"}
    if not kinds:
        return "with no run that gave figures"
    if len(kinds) > 1 or not kinds <= set(SOURCES):
        raise YucanError(f"the runs simulated {', '.join(sorted(kinds))}, where a record holds one of {', '.join(SOURCES)}")
    return SOURCES[kinds.pop()]


# WRITING RECORDS

def generator_line(target, command, said):
    return f"# Written by make {target} ({command}), {said}."


def number(value):
    if isinstance(value, float):
        return f"{value:.6g}"
    return plain(value) if isinstance(value, str) else value


def write_csv(path, comments, columns, rows):
    path = Path(path)
    staged = path.with_suffix(".partial")
    with open(staged, "w", newline="") as stream:
        stream.write("".join(f"{plain(line)}\n" for line in comments))
        writer = csv.DictWriter(stream, columns, restval="", lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({name: number(value) for name, value in row.items()})
    staged.replace(path)


def read_cases(folder, names):
    cases = []
    for name in names:
        try:
            cases.append(read_case(Path(folder) / name, name))
        except YucanError as error:
            cases.append(error)
    return cases


# CROSSINGS

def crossings(folder, names, record):
    cases = read_cases(folder, names)
    columns = ["case", "conditions", "bench", "status"] + [figure for wanted in CROSSING_FIGURES.values() for figure, _ in wanted]
    table, runs, failed = [], [], 0
    for name, case in zip(names, cases):
        for bench, wanted in CROSSING_FIGURES.items():
            if isinstance(case, YucanError):
                table.append({"case": name, "bench": bench, "status": f"failed: {case}"})
                failed += 1
                continue
            run, reason = only_run(case, bench)
            values, status = chosen(run, wanted) if run is not None else ({}, reason)
            failed += status != "ran"
            runs.append(run)
            table.append({"case": name, "conditions": run.where if run else "", "bench": bench, "status": status} | values)

    comments = [generator_line("crossings", "signoff sim records/yucan_records.toml trim kick power, once for each case below",
                               source(runs))]
    comments += [f"# {case.name}: {case.command}" for case in cases if isinstance(case, Case)]
    comments += [
        "# One row for each case and bench. conditions are the corner and the settings and parameters that the run",
        "# simulated, from its own figures.csv. status is ran, or failed with the reason. Figures are those that the",
        "# benches print: kmin is the least over the four codes, ring the greatest over the kick's cases, margin the least,",
        "# power the greater band. Which rows of the specification each case meets is in signoff's own table of the run.",
    ]
    write_csv(record, comments, columns, table)

    print(f"{'case':18s} {'bench':6s} {'rejection dB':>14s} {'S21 dB':>12s} {'NF dB':>11s} {'S11 dB':>13s} {'Kmin':>11s} "
          f"{'ring mV':>19s} {'margin mS':>13s} {'power mW':>9s}")
    for row in table:
        if not row["status"].startswith("ran"):
            print(f"{row['case']:18s} {row['bench']:6s} {plain(row['status'])}")
            continue
        if row["bench"] == "trim":
            shown = (f"{pair(row, 'rejection_{}_db'):>14s} {pair(row, 's21_{}_db'):>12s} {pair(row, 'nf_{}_db'):>11s} "
                     f"{pair(row, 's11_{}_db'):>13s} {pair(row, 'kmin_{}'):>11s}")
        elif row["bench"] == "kick":
            shown = f"{'':66s} {pair(row, 'ring_{}_mv', '.2g'):>19s} {pair(row, 'margin_{}_ms'):>13s}"
        else:
            shown = f"{'':100s} {row['power_mw']:9.2f}"
        print(f"{row['case']:18s} {row['bench']:6s} {shown}")
    return failed


def pair(row, pattern, style=".2f"):
    return "/".join(format(row[pattern.format(band)], style) for band in BANDS)


# MISMATCH

def seed_order(seed):
    return (0, int(seed), "") if seed.isdigit() else (1, 0, seed)


def mismatch(folder, samples, record):
    case = read_case(folder)
    found, lost = {bench: {} for bench in MISMATCH_FIGURES}, []
    for bench in MISMATCH_FIGURES:
        for run_folder in bench_folders(case.folder, bench):
            try:
                run = read_run(run_folder)
            except YucanError as error:
                lost.append({"sample": "lost", "status": f"failed: {bench}: {error}"})
                continue
            if run.seed in found[bench]:
                raise YucanError(f"{plain(run_folder)}: a second run of {bench} with seed {run.seed or 'none'}")
            found[bench][run.seed] = run
    columns = ["sample", "seed", "status"] + [figure for wanted in MISMATCH_FIGURES.values() for figure, _ in wanted]

    def row_of(label, seed):
        row = {"sample": label, "seed": seed, "status": "ran"}
        for bench, wanted in MISMATCH_FIGURES.items():
            run = found[bench].get(seed)
            values, status = chosen(run, wanted) if run is not None else ({}, f"failed: no {bench} run for this seed")
            row |= values
            if status != "ran":
                row["status"] = status
        return row

    seeds = sorted({seed for runs in found.values() for seed in runs if seed}, key=seed_order)
    table = [row_of(sample, seed) for sample, seed in enumerate(seeds, 1)] + lost
    failed = sum(row["status"] != "ran" for row in table)
    if len(seeds) != samples:
        failed += 1
        print(f"mismatch: {len(seeds)} samples ran where {samples} were asked for", file=sys.stderr)
    nominal = row_of("nominal", "")

    figures_shown = columns[3:]
    ran = [row for row in table if row["status"] == "ran"]
    summary = []
    for label, rule in (("least", min), ("greatest", max), ("mean", statistics.fmean), ("std", statistics.stdev)):
        entry = {"sample": label, "status": f"over {len(ran)} samples"}
        if len(ran) >= 2:
            entry |= {figure: rule([row[figure] for row in ran]) for figure in figures_shown}
        summary.append(entry)

    runs = [run for runs in found.values() for run in runs.values()]
    comments = [generator_line("mismatch", case.command, source(runs)),
                "# One row for each fixed-seed mismatch sample at tt (the kit's mismatch models, .option seed = the seed), then the",
                "# run without mismatch, then the least, greatest, mean and standard deviation (n - 1) over the samples that ran.",
                "# The trim and the kick each trim VTUNE and the code on their own; ring is the greatest over the kick's cases.",
                "# A run that wrote no figures.csv has no seed to show, and is a row of its own (sample lost)."]
    write_csv(record, comments, columns, table + [nominal] + summary)

    print(f"{len(ran)} of {len(seeds)} samples ran")
    for entry in summary:
        print(f"{entry['sample']:9s}" + "".join(f" {figure} {entry[figure]:.4g}" for figure in figures_shown if figure in entry))
    return failed


# QEN SETTLING AND START-UP

def deck_cases(folder, names, bench):
    """The cases of one deck bench, each a row: its figures, or why it gave none."""
    cases = read_cases(folder, names)
    table, runs, failed = [], [], 0
    for name, case in zip(names, cases):
        if isinstance(case, YucanError):
            table.append({"case": name, "status": f"failed: {case}"})
            failed += 1
            continue
        run, reason = only_run(case, bench)
        values, status = chosen(run, DECK_FIGURES[bench]) if run is not None else ({}, reason)
        failed += status != "ran"
        runs.append(run)
        table.append({"case": name, "conditions": run.where if run else "", "status": status} | values)
    return cases, table, source(runs), failed


def qen(folder, names, record):
    cases, table, said, failed = deck_cases(folder, names, "qen")
    comments = [generator_line("qen", "signoff sim records/yucan_records.toml qen, once for each case below", said)]
    comments += [f"# {case.name}: {case.command}" for case in cases if isinstance(case, Case)]
    comments += ["# QEN steps from 0 to VDD at 20 ns through the board's 1 kohm pin resistor with a 100 ps edge, at code 3.",
                 "# qen_settle_ns: from the step until the supply current stays within 1% of the step from its QEN-low value to its mean over 1.8 to 2 us.",
                 "# qen_tail_ma: that step, the NR tail at code 3. conditions: the corner, settings and parameters of the run."]
    write_csv(record, comments, ["case", "conditions", "status", "qen_settle_ns", "qen_tail_ma"], table)
    for row in table:
        shown = f"{row['qen_settle_ns']:.3g} ns, tail {row['qen_tail_ma']:.3g} mA" if row["status"] == "ran" else plain(row["status"])
        print(f"{row['case']:14s} {shown}")
    return failed


def startup(folder, names, record):
    cases, table, said, failed = deck_cases(folder, names, "startup")
    columns = [figure for figure, _ in DECK_FIGURES["startup"]]
    comments = [generator_line("startup", "signoff sim records/yucan_records.toml startup --schematic, once for each case below", said)]
    comments += [f"# {case.name}: {case.command}" for case in cases if isinstance(case, Case)]
    comments += ["# VDD and IREF ramp together from zero, in 10 ns (fast) and in 1 us (slow), at code 3 with QEN high.",
                 "# startup_*_ua: the tail diode's drain current (ITAIL), mean over the last 100 ns of the run.",
                 "# startup_*_ns: from the start of the ramp until that current stays within 1% of its final value.",
                 "# startup_release_mv: the start-up node at the end of the slow run.",
                 "# headroom_*_mv: drain-source voltage beyond saturation of xpt, xpm and xnw at the end of the slow run.",
                 "# conditions: the corner, settings and parameters of the run."]
    write_csv(record, comments, ["case", "conditions", "status", *columns], table)
    for row in table:
        shown = (f"{row['startup_fast_ua']:.4g} uA, {row['startup_fast_ns']:.3g} ns and {row['startup_slow_ns']:.4g} ns"
                 if row["status"] == "ran" else plain(row["status"]))
        print(f"{row['case']:14s} {shown}")
    return failed


# TABLES OF THE ROUND-OFF AND LINEARITY BENCHES

def read_table(path, columns):
    path = Path(path)
    if not path.is_file():
        raise YucanError(f"{plain(path)}: missing")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    reader = csv.DictReader(lines)
    if reader.fieldnames != columns:
        raise YucanError(f"{plain(path)}: not the table that the bench writes")
    rows = list(reader)
    if not rows or any(None in row or None in row.values() for row in rows):
        raise YucanError(f"{plain(path)}: no rows, or a row of other length than the header")
    return rows


def corner_tables(folder, bench, corners, name, columns):
    """{corner: (rows, reason)} of each corner's own table, and the runs that the tables came from."""
    found, runs = {}, []
    for corner, (run, reason) in corner_runs(folder, bench, corners).items():
        runs.append(run)
        try:
            found[corner] = (read_table(run.folder / name, columns), "") if run is not None else ([], reason)
        except YucanError as error:
            found[corner] = [], run.status if run.status != "ran" else f"failed: {error}"
    return found, runs


def roundoff_record(folder, corners, record):
    case = read_case(folder)
    tables, runs = corner_tables(case.folder, "roundoff", corners, roundoff.TABLE, roundoff.COLUMNS)
    columns = ["corner", "status"] + roundoff.COLUMNS
    table, failed = [], 0
    for corner, (rows, reason) in tables.items():
        if not rows:
            table.append({"corner": corner, "status": reason})
            failed += 1
            continue
        table += [{"corner": corner, "status": "ran"} | row for row in rows]

    comments = [generator_line("roundoff", case.command, source(runs)),
                "# WLAN mode at the trimmed code and VTUNE, S21 at 2.45 and 2.6 GHz from the trim's centre sweep, with a DC probe",
                "# current of 0 or +-1 pA into the L1 branch (node l1a of the core), one ngspice run each. The last row of each",
                "# corner is the +1 pA run less the -1 pA run."]
    write_csv(record, comments, columns, table)
    for row in table:
        if not row["status"].startswith("ran"):
            print(f"{row['corner']:8s} {plain(row['status'])}")
        elif row["probe"] == "plus less minus":
            print(f"{row['corner']:8s} rejection +1 pA less -1 pA: {float(row['rejection_db']):.3g} dB")
    return failed


def linearity_record(folder, corners, record):
    case = read_case(folder)
    tables, runs = corner_tables(case.folder, "linearity", corners, linearity.TABLE, linearity.COLUMNS)
    columns = ["corner"] + linearity.COLUMNS
    table, failed = [], 0
    for corner, (rows, reason) in tables.items():
        if not rows:
            table.append({"corner": corner, "status": reason})
            failed += 1
            continue
        failed += sum(row["status"] != "ran" for row in rows)
        table += [{"corner": corner} | row for row in rows]

    comments = [generator_line("linearity", case.command, "on the Verilog-A model fitted at each corner to block benches "
                               + source(runs)),
                "# One row for each band and VTUNE at the band's trimmed code; status is ran, or failed with the reason.",
                "# One tone at the band centre as in make compression: gain_db is the transducer gain at -60 dBm, p1db_dbm",
                "# the available power where it has moved 1 dB (-50 dBm upward in 2 dB steps), and departure says whether",
                "# it fell (compression) or rose (expansion) there. iip3_dbm is from two tones 1 MHz apart about the band",
                "# centre, each at tone_dbm, 20 dB under the 1 dB point. The model's large-signal law of the notch node is",
                "# fitted at the trimmed VTUNE and used at every VTUNE."]
    write_csv(record, comments, columns, table)
    for row in table:
        if not row["status"].startswith("ran"):
            print(f"{row['corner']:8s} {plain(row['status'])}")
        else:
            print(f"{row['corner']:8s} {row['band']:6s} VTUNE {float(row['vtune_v']):.2f} V: 1 dB {row['departure']} at "
                  f"{float(row['p1db_dbm']):6.2f} dBm, IIP3 {float(row['iip3_dbm']):6.2f} dBm")
    return failed


def compression_record(folder, corners, record):
    case = read_case(folder)
    tables, runs = corner_tables(case.folder, "compression", corners, compression.TABLE, compression.COLUMNS)
    columns = ["corner"] + compression.COLUMNS
    table, failed = [], 0
    for corner, (rows, reason) in tables.items():
        if not rows:
            table.append({"corner": corner, "status": reason})
            failed += 1
            continue
        failed += sum(row["status"] != "ran" for row in rows)
        table += [{"corner": corner} | row for row in rows]

    comments = [generator_line("compression", case.command, "the transistors " + source(runs)
                               + ", and the Verilog-A model fitted to them at the same corner"),
                "# One row for each band at its trimmed code and VTUNE; status is ran, or failed with the reason. One tone at",
                "# the passed band's centre, each power a transient of its own (60 ns at 5 ps, the tone by least squares over",
                "# 30 to 60 ns), -60 dBm and then -50 dBm upward in 2 dB steps. gain_db is the transducer gain at -60 dBm;",
                "# p1db_dbm is the available power where the gain has moved 1 dB from it, and departure says whether it fell",
                "# (compression) or rose (expansion) there. difference_db is the model's 1 dB point less the transistors'.",
                "# model_iip3_dbm is the model bench's own IIP3 at the same point, from two tones 1 MHz apart of",
                "# model_tone_dbm each, 20 dB under the model's 1 dB point."]
    write_csv(record, comments, columns, table)
    for row in table:
        if not row["status"].startswith("ran"):
            print(f"{row['corner']:8s} {plain(row['status'])}")
        else:
            print(f"{row['corner']:8s} {row['band']:6s} 1 dB point {float(row['transistors_p1db_dbm']):7.2f} dBm on transistors, "
                  f"{float(row['model_p1db_dbm']):7.2f} dBm on the model ({float(row['difference_db']):+.2f} dB)")
    return failed


# NR CELL

def negres_record(folder, corners, records, figure):
    case = read_case(folder)
    tables, failed = {}, 0
    for corner, (run, reason) in corner_runs(case.folder, "negres", corners).items():
        target = Path(records) / f"negres_{corner}.csv"
        path = run.folder / negres.TABLE if run is not None else None
        if run is not None and run.netlist != "schematic":
            raise YucanError(f"{plain(run.folder)}: the NR cell ran on the {run.netlist} netlist, where its fixture needs the schematic")
        if path is None or not path.is_file():
            reason = reason or (run.status if run.status != "ran" else f"failed: {plain(path)} is missing")
            write_csv(target, [generator_line("negres", case.command, SOURCES["schematic"]), f"# The run at {corner} {reason}"],
                      negres.COLUMNS, [{"sweep": "failed"}])
            failed += 1
            continue
        tables[corner] = read_negres(path)
        staged = target.with_suffix(".partial")
        staged.write_text(plain(generator_line("negres", case.command, SOURCES["schematic"])) + "\n" + path.read_text())
        staged.replace(target)
        print(f"wrote {target}")

    if tables:
        plot_negres(figure, case, tables, [corner for corner in corners if corner not in tables])
        print(f"wrote {figure}")
    return failed


def read_negres(path):
    """The rows of one corner's table, with numbers where the columns hold them."""
    lines = [line for line in Path(path).read_text().splitlines() if not line.startswith("#")]
    reader = csv.DictReader(lines)
    if reader.fieldnames != negres.COLUMNS:
        raise YucanError(f"{plain(path)}: not the table that yucan.negres writes")
    rows = []
    for line in reader:
        try:
            rows.append({name: value if name in ("band", "sweep") else float(value) for name, value in line.items()})
        except (TypeError, ValueError):
            raise YucanError(f"{plain(path)}: not a number in {line}") from None
    if not rows:
        raise YucanError(f"{plain(path)}: no rows")
    return rows


def plot_negres(path, case, tables, failed):
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    colours = dict(zip(["tt", "ss_hot", "ss_cold", "ff_cold"], ["black", "tab:red", "tab:blue", "tab:green"]))
    figure = Figure(figsize=(10, 4.8), dpi=90)
    FigureCanvasAgg(figure)
    for place, band in enumerate(BANDS, 1):
        axes = figure.add_subplot(1, 2, place)
        for corner, rows in tables.items():
            colour = colours.get(corner, "grey")
            tail = [row for row in rows if row["band"] == band and row["sweep"] == "tail"]
            codes = [row for row in rows if row["band"] == band and row["sweep"] == "code"]
            axes.plot([row["tail_ma"] for row in tail], [row["gneg_notch_ms"] for row in tail], color=colour, label=corner)
            axes.plot([row["tail_ma"] for row in codes], [row["gneg_notch_ms"] for row in codes], "o", color=colour, markersize=4)
            for row in codes:
                axes.annotate(f"{row['code']:.0f}", (row["tail_ma"], row["gneg_notch_ms"]), textcoords="offset points",
                              xytext=(2, -9), fontsize=6, color=colour)
            axes.axhline(tail[0]["need_ms"], color=colour, linestyle="--", linewidth=0.9)
            axes.axhline(tail[0]["threshold_ms"], color=colour, linestyle=":", linewidth=0.9)
        axes.set_title(f"{BAND_NAMES[band]}, G_neg at {negres.NOTCH_HZ[band] / 1e9:g} GHz", fontsize=9)
        axes.set_xlabel("NR tail current (mA)", fontsize=8)
        axes.set_ylabel("G_neg = -Re(Yin) (mS)", fontsize=8)
        axes.tick_params(labelsize=7)
        axes.set_xlim(left=0)
        axes.set_ylim(bottom=0)
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=7, loc="lower right", title="code 3, reference swept; dots: codes 0 to 3", title_fontsize=6)
    note = (f"Generated by make negres ({case.command}), {SOURCES['schematic']}. Dashed lines: need. Dotted lines: threshold."
            + (f" Failed: {', '.join(failed)}." if failed else ""))
    figure.text(0.01, 0.01, "\n".join(textwrap.wrap(plain(note), 190)), fontsize=6, va="bottom")
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    staged = Path(path).with_name(Path(path).stem + ".partial.png")
    figure.savefig(staged, dpi=90)
    staged.replace(path)


# MAIN

def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m yucan.records")
    commands = parser.add_subparsers(dest="target", required=True)
    for name in ("crossings", "qen", "startup"):
        command = commands.add_parser(name)
        command.add_argument("folder", help="the folder that holds one --out folder and its .command file for each case")
        command.add_argument("cases", nargs="+")
        command.add_argument("--record", required=True)
    command = commands.add_parser("mismatch")
    command.add_argument("folder")
    command.add_argument("--samples", type=int, required=True)
    command.add_argument("--record", required=True)
    for name in ("roundoff", "linearity", "compression"):
        command = commands.add_parser(name)
        command.add_argument("folder")
        command.add_argument("--corners", required=True, help="the corners of the run, with commas between them")
        command.add_argument("--record", required=True)
    command = commands.add_parser("negres")
    command.add_argument("folder")
    command.add_argument("--corners", required=True)
    command.add_argument("--records", required=True)
    command.add_argument("--figure", required=True)
    given = parser.parse_args(arguments)
    corners = given.corners.split(",") if getattr(given, "corners", None) else []

    try:
        failed = {
            "crossings": lambda: crossings(given.folder, given.cases, given.record),
            "qen": lambda: qen(given.folder, given.cases, given.record),
            "startup": lambda: startup(given.folder, given.cases, given.record),
            "mismatch": lambda: mismatch(given.folder, given.samples, given.record),
            "roundoff": lambda: roundoff_record(given.folder, corners, given.record),
            "linearity": lambda: linearity_record(given.folder, corners, given.record),
            "compression": lambda: compression_record(given.folder, corners, given.record),
            "negres": lambda: negres_record(given.folder, corners, given.records, given.figure),
        }[given.target]()
    except YucanError as error:
        print(f"make {given.target}: {plain(error)}", file=sys.stderr)
        return 1
    if failed:
        print(f"make {given.target}: {failed} run(s) failed; each is a row of the record", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
