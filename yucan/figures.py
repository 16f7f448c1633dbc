import csv
import math
import os
import sys
from pathlib import Path

from yucan.errors import YucanError

TABLE = "figures.csv"
COLUMNS = ["bench", "corner", "conditions", "seed", "netlist", "status", "figure", "value"]
DECK_TABLE = "deck_figures.csv"
DECK_COLUMNS = ["figure", "value"]
CORE = "yucan_core"

# Settings that signoff gives every corner; any other SIGNOFF_ name is a parameter of the run
SETTINGS = ("PROCESS", "VDD", "TEMP", "RES", "CAP")
NOT_PARAMETERS = {"CORNER", "SEED", "DIR", "HEADER", "NETLIST", "HBT", *SETTINGS}


# WHAT MADE THE RUN

def conditions(environment):
    """The run's process, supply, temperature, passives and parameters, as name=value."""
    names = list(SETTINGS) + sorted(key[len("SIGNOFF_"):] for key in environment
                                    if key.startswith("SIGNOFF_") and key[len("SIGNOFF_"):] not in NOT_PARAMETERS)
    return " ".join(f"{name.lower()}={environment[f'SIGNOFF_{name}']}" for name in names if environment.get(f"SIGNOFF_{name}"))


def netlist(environment):
    """extracted or schematic, from the netlist that the run simulated.

    The extraction defines the core alone, flat, and the schematic defines the core's leaf cells beside it. A stand-in
    for the circuit files (YUCAN_DUT, in the tests) is neither.
    """
    if environment.get("YUCAN_DUT"):
        return "stand-in"
    if not environment.get("SIGNOFF_NETLIST"):
        raise YucanError("not set: SIGNOFF_NETLIST")
    path = Path(environment["SIGNOFF_NETLIST"])
    if not path.is_file():
        raise YucanError(f"{path}: no netlist")
    defined = set()
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            defined.add(words[1].lower())
    if CORE not in defined:
        raise YucanError(f"{path}: defines no {CORE}")
    return "extracted" if defined == {CORE} else "schematic"


def identity(environment, bench, kind=None):
    return {"bench": bench, "corner": environment.get("SIGNOFF_CORNER", ""), "conditions": conditions(environment),
            "seed": environment.get("SIGNOFF_SEED", ""), "netlist": kind or netlist(environment)}


# WRITING

def write(environment, bench, named, status="ran", kind=None):
    """The run's figures.csv: one line for each value printed under a name, or one line with no figure."""
    if not environment.get("SIGNOFF_DIR"):
        raise YucanError("not set: SIGNOFF_DIR")
    folder = Path(environment["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    made = identity(environment, bench, kind) | {"status": " ".join(status.split())}
    lines = [made | {"figure": name, "value": f"{value:.6g}"} for name, value in named] or [made]

    # Staged, so that a run that is stopped leaves no half table
    staged = folder / (TABLE + ".partial")
    with open(staged, "w", newline="") as stream:
        writer = csv.DictWriter(stream, COLUMNS, restval="", lineterminator="\n")
        writer.writeheader()
        writer.writerows(lines)
    staged.replace(folder / TABLE)


def write_failure(environment, bench, reason):
    """figures.csv of a run that failed, where the run got far enough to say why."""
    try:
        kind = netlist(environment)
    except YucanError:
        kind = "unknown"
    try:
        write(environment, bench, [], f"failed: {reason}", kind)
    except (YucanError, OSError) as error:
        print(f"{bench}: no {TABLE} written: {error}", file=sys.stderr)


# DECKS
# A deck writes its figures into deck_figures.csv with echo, and this post script adds what made the run.

def read_deck(path):
    path = Path(path)
    if not path.is_file():
        raise YucanError(f"{path}: the deck wrote no figures")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or lines[0].split(",") != DECK_COLUMNS:
        raise YucanError(f"{path}: the header is not {','.join(DECK_COLUMNS)}")
    named = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split(",")
        try:
            value = float(fields[1]) if len(fields) == 2 and fields[0].isidentifier() else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise YucanError(f"{path}, line {number}: not a figure and a finite number: {line.strip()!r}")
        named.append((fields[0], value))
    if not named:
        raise YucanError(f"{path}: no figures")
    return named


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m yucan.figures BENCH", file=sys.stderr)
        return 2
    bench = arguments[0]
    try:
        named = read_deck(Path(os.environ.get("SIGNOFF_DIR", ".")) / DECK_TABLE)
        write(os.environ, bench, named)
    except YucanError as error:
        print(f"yucan.figures failed: {error}", file=sys.stderr)
        write_failure(os.environ, bench, str(error))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
