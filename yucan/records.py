import argparse
import csv
import math
import re
import statistics
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

from yucan import linearity, negres, roundoff
from yucan.bands import BANDS
from yucan.errors import YucanError

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "records/yucan_records.toml"
SCHEMATIC = "from the schematic of the core's leaf cells, with no wiring"
EXTRACTED = "from the extracted core, with the schematic coils and board"


def source(command):
    return SCHEMATIC if "--schematic" in command else EXTRACTED
BAND_NAMES = {"wlan": "WLAN", "wimax": "WiMAX"}

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
VERDICT = re.compile(r"^row (\S+), (met|missed|measured|not measured)[^:]*: (.*)$")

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


# READING A RUN OF SIGNOFF SIM

@dataclass(frozen=True)
class Case:
    """One signoff sim run of the record configuration: its --out folder, and its log beside it."""

    name: str
    folder: Path
    log: Path
    command: str
    text: str

    @property
    def corners(self):
        found = re.search(r"--corner (\S+)", self.command)
        if not found:
            raise YucanError(f"{self.log}: the command names no corner")
        return found[1].split(",")

    @property
    def conditions(self):
        changes = re.findall(r"--at (\S+)", self.command)
        return " ".join([",".join(self.corners), *changes])

    @property
    def schematic(self):
        return "Schematic of" in self.text

    @property
    def netlist(self):
        """The netlist that signoff sim says it ran, checked against the command, so that a record says it right."""
        said_schematic, said_configured = "Schematic of" in self.text, "Configured netlists" in self.text
        asked_schematic = "--schematic" in self.command
        if said_schematic == said_configured or said_schematic != asked_schematic:
            raise YucanError(f"{self.log}: the run does not say which netlist it simulated, or not the one asked for")
        return "schematic" if said_schematic else "configured"


def read_case(folder, name=None):
    folder = Path(folder)
    log = folder.with_name(folder.name + ".log")
    if not log.is_file():
        raise YucanError(f"{log}: no log of signoff sim")
    text = log.read_text(errors="replace")
    command = text.split("\n", 1)[0].strip()
    if not command.startswith("signoff sim "):
        raise YucanError(f"{log}: its first line is not the signoff sim command")
    return Case(name or folder.name, folder, log, command, text)


def config_rows(path=CONFIG):
    """The [[spec]] rows of a configuration and of the files that it includes."""
    path = Path(path)
    if not path.is_file():
        raise YucanError(f"{path}: no such configuration")
    table = tomllib.loads(path.read_text())
    included = table.get("include", [])
    rows = []
    for name in [included] if isinstance(included, str) else included:
        rows += config_rows(ROOT / name)
    return rows + table.get("spec", [])


def printed(path):
    """{name: [values]} of the lines 'name = number' in a bench's log."""
    path = Path(path)
    if not path.is_file():
        raise YucanError(f"{path}: no log")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise YucanError(f"{path}: not a number in {line.strip()!r}") from None
        if not math.isfinite(value):
            raise YucanError(f"{path}: not a finite number in {line.strip()!r}")
        found.setdefault(match[1], []).append(value)
    return found


def table_values(case):
    """{row: [values]} of the case's spec/values.csv."""
    path = case.folder / "spec" / "values.csv"
    if not path.is_file():
        return {}
    found = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise YucanError(f"{path}: not the table that signoff sim writes")
        for line in reader:
            if line["netlist"] != case.netlist:
                raise YucanError(f"{path}: row {line['row']} ran on the {line['netlist']} netlist, which the records do not say")
            try:
                value = float(line["value"])
            except ValueError:
                raise YucanError(f"{path}: not a number for row {line['row']}: {line['value']!r}") from None
            found.setdefault(line["row"], []).append(value)
    return found


def verdicts(case):
    """{row: (status, detail)} from signoff sim's own lines 'row NAME, STATUS: DETAIL'."""
    found = {}
    for line in case.text.splitlines():
        match = VERDICT.match(line.strip())
        if match:
            found[match[1]] = (match[2], match[3])
    return found


def run_folders(case, bench):
    base = case.folder / "spec" / bench
    return {path.name: path for path in sorted(base.iterdir()) if path.is_dir()} if base.is_dir() else {}


def failure(case, bench, folder=None):
    """Why a run gave no figures: the bench's own complaint, else signoff's line for it."""
    for log in [folder / "command.log", folder / "run.log"] if folder is not None else []:
        if log.is_file():
            said = [line.strip() for line in log.read_text(errors="replace").splitlines()
                    if " failed: " in line or line.strip().lower().startswith("error")]
            if said:
                return said[-1][:300]
    said = [line.strip() for line in case.text.splitlines() if line.startswith(f"{bench} ") and ": " in line]
    if said:
        return said[0][:300]
    return f"signoff sim printed nothing for {bench}; see {case.log}"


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


# FIGURES OF ONE BENCH IN ONE RUN

def bench_figures(case, bench, wanted, rows, folder=None):
    """({figure: value}, status) of one bench at one point of a case. A run that fails gives no figures and says why."""
    if folder is None:
        folders = run_folders(case, bench)
        if len(folders) != 1:
            return {}, "failed: " + (failure(case, bench) if not folders else f"{len(folders)} runs where one was expected")
        folder = next(iter(folders.values()))

    try:
        if is_deck(bench):
            found = table_values(case)
            values = {}
            for figure, _ in wanted:
                names = [row["name"] for row in rows if row.get("figure") == f"{bench}.{figure}" and not row.get("samples")]
                if not names:
                    raise YucanError(f"no row of {CONFIG.name} carries {bench}.{figure}")
                values[figure] = found.get(names[0], [])
        else:
            values = printed(folder / "command.log")
        if any(not values.get(figure) for figure, _ in wanted):
            return {}, f"failed: {failure(case, bench, folder)}"
        figures = {figure: pick(values[figure], rule, figure) for figure, rule in wanted}
    except YucanError as error:
        return {}, f"failed: {error}"

    case.netlist
    return figures, "ran"


def is_deck(bench):
    for entry in tomllib.loads(CONFIG.read_text()).get("bench", []):
        if entry.get("name") == bench:
            return "deck" in entry
    raise YucanError(f"{CONFIG} has no bench {bench}")


def missed(case, bench, rows):
    """The rows of the specification on this bench that signoff sim reported missed, stretch rows left out."""
    said = verdicts(case)
    found = []
    for row in rows:
        if row.get("stretch") or not row.get("figure", "").startswith(f"{bench}."):
            continue
        status, detail = said.get(row["name"], ("", ""))
        if status == "missed":
            limited = row.get("corners")
            note = f" (limited at {', '.join(limited)} only)" if limited and not set(case.corners) <= set(limited) else ""
            found.append(f"{row['name']}{note}: {detail}")
    return "; ".join(found)


# WRITING RECORDS

def generator_line(target, command):
    return f"# Written by make {target} ({command}), {source(command)}."


def number(value):
    if isinstance(value, float):
        return f"{value:.6g}"
    return value


def write_csv(path, comments, columns, rows):
    path = Path(path)
    staged = path.with_suffix(".partial")
    with open(staged, "w", newline="") as stream:
        stream.write("".join(f"{line}\n" for line in comments))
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
    rows_of_config = config_rows()
    cases = read_cases(folder, names)
    columns = ["case", "conditions", "bench", "status"] + [figure for wanted in CROSSING_FIGURES.values() for figure, _ in wanted] + ["missed"]
    table, failed = [], 0
    for name, case in zip(names, cases):
        for bench, wanted in CROSSING_FIGURES.items():
            if isinstance(case, YucanError):
                table.append({"case": name, "bench": bench, "status": f"failed: {case}"})
                failed += 1
                continue
            values, status = bench_figures(case, bench, wanted, rows_of_config)
            failed += status != "ran"
            table.append({"case": name, "conditions": case.conditions, "bench": bench, "status": status}
                         | values | {"missed": missed(case, bench, rows_of_config)})

    comments = [generator_line("crossings", "signoff sim records/yucan_records.toml trim kick power, once for each case below")]
    comments += [f"# {case.name}: {case.command}" for case in cases if isinstance(case, Case)]
    comments += [
        "# One row for each case and bench. status is ran, or failed with the reason. Figures are those that the benches print:",
        "# kmin is the least over the four codes, ring the greatest over the kick's cases, margin the least, power the greater band.",
        "# missed lists the rows of the specification that signoff sim reported missed at the case; stretch rows are left out,",
        "# and the power row is limited at tt only.",
    ]
    write_csv(record, comments, columns, table)

    print(f"{'case':18s} {'bench':6s} {'rejection dB':>14s} {'S21 dB':>12s} {'NF dB':>11s} {'S11 dB':>13s} {'Kmin':>11s} "
          f"{'ring mV':>19s} {'margin mS':>13s} {'power mW':>9s}")
    for row in table:
        if not row["status"].startswith("ran"):
            print(f"{row['case']:18s} {row['bench']:6s} {row['status']}")
            continue
        if row["bench"] == "trim":
            shown = (f"{pair(row, 'rejection_{}_db'):>14s} {pair(row, 's21_{}_db'):>12s} {pair(row, 'nf_{}_db'):>11s} "
                     f"{pair(row, 's11_{}_db'):>13s} {pair(row, 'kmin_{}'):>11s}")
        elif row["bench"] == "kick":
            shown = f"{'':66s} {pair(row, 'ring_{}_mv', '.2g'):>19s} {pair(row, 'margin_{}_ms'):>13s}"
        else:
            shown = f"{'':100s} {row['power_mw']:9.2f}"
        print(f"{row['case']:18s} {row['bench']:6s} {shown}")
        if row["missed"]:
            print(f"{'':25s} missed: {row['missed']}")
    return failed


def pair(row, pattern, style=".2f"):
    return "/".join(format(row[pattern.format(band)], style) for band in BANDS)


# MISMATCH

def mismatch(folder, samples, record):
    case = read_case(folder)
    runs = {bench: run_folders(case, bench) for bench in MISMATCH_FIGURES}
    seeds = {bench: sorted(int(name.rpartition("_")[2]) for name in found if re.fullmatch(r"\w+_sample_\d+", name))
             for bench, found in runs.items()}
    columns = ["sample", "seed", "status"] + [figure for wanted in MISMATCH_FIGURES.values() for figure, _ in wanted]

    table, failed = [], 0
    every = sorted(set(seeds["trim"]) | set(seeds["kick"]))
    for sample, seed in enumerate(every, 1):
        row = {"sample": sample, "seed": seed, "status": "ran"}
        for bench, wanted in MISMATCH_FIGURES.items():
            name = next((name for name in runs[bench] if name.endswith(f"_sample_{seed}")), None)
            if name is None:
                row["status"] = f"failed: no {bench} run for this seed"
                continue
            values, status = bench_figures(case, bench, wanted, [], runs[bench][name])
            row |= values
            if status != "ran":
                row["status"] = status
        failed += row["status"] != "ran"
        table.append(row)
    if len(every) != samples:
        failed += 1
        print(f"mismatch: {len(every)} samples ran where {samples} were asked for", file=sys.stderr)

    nominal = {"sample": "nominal", "seed": "", "status": "ran"}
    for bench, wanted in MISMATCH_FIGURES.items():
        plain = [name for name in runs[bench] if "_sample_" not in name]
        values, status = bench_figures(case, bench, wanted, [], runs[bench][plain[0]]) if len(plain) == 1 else ({}, "failed: no plain run")
        nominal |= values
        if status != "ran":
            nominal["status"] = status

    figures = [figure for figure in columns[3:]]
    ran = [row for row in table if row["status"] == "ran"]
    summary = []
    for label, rule in (("least", min), ("greatest", max), ("mean", statistics.fmean), ("std", statistics.stdev)):
        entry = {"sample": label, "status": f"over {len(ran)} samples"}
        if len(ran) >= 2:
            entry |= {figure: rule([row[figure] for row in ran]) for figure in figures}
        summary.append(entry)

    comments = [generator_line("mismatch", case.command),
                "# One row for each fixed-seed mismatch sample at tt (the kit's mismatch models, .option seed = the seed), then the",
                "# run without mismatch, then the least, greatest, mean and standard deviation (n - 1) over the samples that ran.",
                "# The trim and the kick each trim VTUNE and the code on their own; ring is the greatest over the kick's cases.",
                *(f"# signoff sim: row {name}, {status}: {detail}" for name, (status, detail) in verdicts(case).items()
                  if name.endswith("_mismatch"))]
    write_csv(record, comments, columns, table + [nominal] + summary)

    print(f"{len(ran)} of {len(every)} samples ran")
    for entry in summary:
        print(f"{entry['sample']:9s}" + "".join(f" {figure} {entry[figure]:.4g}" for figure in figures if figure in entry))
    return failed


# QEN SETTLING AND START-UP

def deck_cases(folder, names, bench):
    """The cases of one deck bench, each a row: its figures, or why it gave none."""
    rows_of_config = config_rows()
    cases = read_cases(folder, names)
    table, failed = [], 0
    for name, case in zip(names, cases):
        if isinstance(case, YucanError):
            table.append({"case": name, "status": f"failed: {case}"})
            failed += 1
            continue
        values, status = bench_figures(case, bench, DECK_FIGURES[bench], rows_of_config)
        failed += status != "ran"
        table.append({"case": name, "conditions": case.conditions, "status": status} | values)
    return cases, table, failed


def qen(folder, names, record):
    cases, table, failed = deck_cases(folder, names, "qen")
    comments = [generator_line("qen", "signoff sim records/yucan_records.toml qen, once for each case below")]
    comments += [f"# {case.name}: {case.command}" for case in cases if isinstance(case, Case)]
    comments += ["# QEN steps from 0 to VDD at 20 ns through the board's 1 kohm pin resistor with a 100 ps edge, at code 3.",
                 "# qen_settle_ns: from the step until the supply current stays within 1% of the step from its QEN-low value to its mean over 1.8 to 2 us.",
                 "# qen_tail_ma: that step, the NR tail at code 3."]
    write_csv(record, comments, ["case", "conditions", "status", "qen_settle_ns", "qen_tail_ma"], table)
    for row in table:
        shown = f"{row['qen_settle_ns']:.3g} ns, tail {row['qen_tail_ma']:.3g} mA" if row["status"] == "ran" else row["status"]
        print(f"{row['case']:14s} {shown}")
    return failed


def startup(folder, names, record):
    cases, table, failed = deck_cases(folder, names, "startup")
    figures = [figure for figure, _ in DECK_FIGURES["startup"]]
    comments = [generator_line("startup", "signoff sim records/yucan_records.toml startup --schematic, once for each case below")]
    comments += [f"# {case.name}: {case.command}" for case in cases if isinstance(case, Case)]
    comments += ["# VDD and IREF ramp together from zero, in 10 ns (fast) and in 1 us (slow), at code 3 with QEN high.",
                 "# startup_*_ua: the tail diode's drain current (ITAIL), mean over the last 100 ns of the run.",
                 "# startup_*_ns: from the start of the ramp until that current stays within 1% of its final value.",
                 "# startup_release_mv: the start-up node at the end of the slow run.",
                 "# headroom_*_mv: drain-source voltage beyond saturation of xpt, xpm and xnw at the end of the slow run."]
    write_csv(record, comments, ["case", "conditions", "status", *figures], table)
    for row in table:
        shown = (f"{row['startup_fast_ua']:.4g} uA, {row['startup_fast_ns']:.3g} ns and {row['startup_slow_ns']:.4g} ns"
                 if row["status"] == "ran" else row["status"])
        print(f"{row['case']:14s} {shown}")
    return failed


# ROUND-OFF PROBE

def roundoff_record(folder, record):
    case = read_case(folder)
    runs = run_folders(case, "roundoff")
    columns = ["corner", "status"] + roundoff.COLUMNS
    table, failed = [], 0
    for corner in case.corners:
        run = runs.get(corner)
        path = run / roundoff.TABLE if run is not None else None
        if path is None or not path.is_file():
            table.append({"corner": corner, "status": f"failed: {failure(case, 'roundoff', run)}"})
            failed += 1
            continue
        case.netlist
        with open(path, newline="") as stream:
            reader = csv.DictReader(stream)
            if reader.fieldnames != roundoff.COLUMNS:
                raise YucanError(f"{path}: not the table that yucan.roundoff writes")
            table += [{"corner": corner, "status": "ran"} | line for line in reader]

    comments = [generator_line("roundoff", case.command),
                "# WLAN mode at the trimmed code and VTUNE, S21 at 2.45 and 2.6 GHz from the trim's centre sweep, with a DC probe",
                "# current of 0 or +-1 pA into the L1 branch (node l1a of the core), one ngspice run each. The last row of each",
                "# corner is the +1 pA run less the -1 pA run."]
    write_csv(record, comments, columns, table)
    for row in table:
        if not row["status"].startswith("ran"):
            print(f"{row['corner']:8s} {row['status']}")
        elif row["probe"] == "plus less minus":
            print(f"{row['corner']:8s} rejection +1 pA less -1 pA: {float(row['rejection_db']):.3g} dB")
    return failed


# LINEARITY

def linearity_record(folder, record):
    case = read_case(folder)
    runs = run_folders(case, "linearity")
    columns = ["corner"] + linearity.COLUMNS
    table, failed = [], 0
    for corner in case.corners:
        run = runs.get(corner)
        path = run / linearity.TABLE if run is not None else None
        if path is None or not path.is_file():
            table.append({"corner": corner, "status": f"failed: {failure(case, 'linearity', run)}"})
            failed += 1
            continue
        with open(path, newline="") as stream:
            reader = csv.DictReader(stream)
            if reader.fieldnames != linearity.COLUMNS:
                raise YucanError(f"{path}: not the table that yucan.linearity writes")
            lines = list(reader)
            failed += sum(line["status"] != "ran" for line in lines)
            table += [{"corner": corner} | line for line in lines]

    comments = [generator_line("linearity", case.command).replace(source(case.command), "on the Verilog-A model "
                "fitted at each corner to block benches " + source(case.command)),
                "# One row for each band and VTUNE at the band's trimmed code; status is ran, or failed with the reason.",
                "# gain_db is the transducer gain at -40 dBm;",
                "# p1db_dbm is the available input power where it has moved by 1 dB (one tone at the band centre, 1 dB",
                "# steps), and departure says whether it fell (compression) or rose (expansion) there; iip3_dbm is from",
                "# two -30 dBm tones 1 MHz apart about the band centre."]
    write_csv(record, comments, columns, table)
    for row in table:
        if not row["status"].startswith("ran"):
            print(f"{row['corner']:8s} {row['status']}")
        else:
            print(f"{row['corner']:8s} {row['band']:6s} VTUNE {float(row['vtune_v']):.2f} V: 1 dB {row['departure']} at "
                  f"{float(row['p1db_dbm']):6.2f} dBm, IIP3 {float(row['iip3_dbm']):6.2f} dBm")
    return failed


# NR CELL

def negres_record(folder, records, figure):
    case = read_case(folder)
    runs = run_folders(case, "negres")
    tables, failed = {}, 0
    for corner in case.corners:
        run = runs.get(corner)
        path = run / negres.TABLE if run is not None else None
        target = Path(records) / f"negres_{corner}.csv"
        if path is None or not path.is_file():
            reason = failure(case, "negres", run)
            write_csv(target, [generator_line("negres", case.command), f"# The run at {corner} failed: {reason}"], negres.COLUMNS,
                      [{"sweep": "failed"}])
            failed += 1
            continue
        if not case.schematic:
            raise YucanError(f"{case.log}: the run does not say that it simulated the schematic")
        tables[corner] = read_negres(path)
        staged = target.with_suffix(".partial")
        staged.write_text(generator_line("negres", case.command) + "\n" + path.read_text())
        staged.replace(target)
        print(f"wrote {target}")

    if tables:
        plot_negres(figure, case, tables, [corner for corner in case.corners if corner not in tables])
        print(f"wrote {figure}")
    return failed


def read_negres(path):
    """The rows of one corner's table, with numbers where the columns hold them."""
    lines = [line for line in Path(path).read_text().splitlines() if not line.startswith("#")]
    reader = csv.DictReader(lines)
    if reader.fieldnames != negres.COLUMNS:
        raise YucanError(f"{path}: not the table that yucan.negres writes")
    rows = []
    for line in reader:
        try:
            rows.append({name: value if name in ("band", "sweep") else float(value) for name, value in line.items()})
        except ValueError:
            raise YucanError(f"{path}: not a number in {line}") from None
    if not rows:
        raise YucanError(f"{path}: no rows")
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
    note = (f"Generated by make negres ({case.command}), {source(case.command)}. Dashed lines: need. Dotted lines: threshold."
            + (f" Failed: {', '.join(failed)}." if failed else ""))
    figure.text(0.01, 0.01, "\n".join(textwrap.wrap(note, 190)), fontsize=6, va="bottom")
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
        command.add_argument("folder", help="the folder that holds one --out folder and one log for each case")
        command.add_argument("cases", nargs="+")
        command.add_argument("--record", required=True)
    command = commands.add_parser("mismatch")
    command.add_argument("folder")
    command.add_argument("--samples", type=int, required=True)
    command.add_argument("--record", required=True)
    for name in ("roundoff", "linearity"):
        command = commands.add_parser(name)
        command.add_argument("folder")
        command.add_argument("--record", required=True)
    command = commands.add_parser("negres")
    command.add_argument("folder")
    command.add_argument("--records", required=True)
    command.add_argument("--figure", required=True)
    given = parser.parse_args(arguments)

    try:
        failed = {
            "crossings": lambda: crossings(given.folder, given.cases, given.record),
            "qen": lambda: qen(given.folder, given.cases, given.record),
            "startup": lambda: startup(given.folder, given.cases, given.record),
            "mismatch": lambda: mismatch(given.folder, given.samples, given.record),
            "roundoff": lambda: roundoff_record(given.folder, given.record),
            "linearity": lambda: linearity_record(given.folder, given.record),
            "negres": lambda: negres_record(given.folder, given.records, given.figure),
        }[given.target]()
    except YucanError as error:
        print(f"make {given.target}: {error}", file=sys.stderr)
        return 1
    if failed:
        print(f"make {given.target}: {failed} run(s) failed; each is a row of the record", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
