import re
import subprocess
from pathlib import Path

import numpy as np

from yucan.errors import YucanError

ERROR_LINE = re.compile(
    r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|singular matrix|no such "
    r"|is not a valid|undefined parameter|unable to open|could not find|too (few|many) parameters for subcircuit",
    re.IGNORECASE,
)


# DECKS

def deck_text(title, includes, lines, commands):
    return "\n".join([
        f"* {title}",
        *(f'.include "{path}"' for path in includes),
        *lines,
        ".control",
        "set num_threads=1",
        *commands,
        ".endc",
        ".end",
        "",
    ])


def run_ngspice(deck):
    """Run one deck in batch mode in its folder, with its output in a log beside it.

    No time limit is set here, because a limit in seconds fails a sound run on a loaded machine; a run that
    hangs is ended by signoff's own limit on the bench, which fails it.
    """
    deck = Path(deck)
    log = deck.with_suffix(".log")

    # Line buffering keeps a message from stderr out of the middle of another line.
    with open(log, "w") as stream:
        try:
            done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=deck.parent, stdin=subprocess.DEVNULL,
                                  stdout=stream, stderr=subprocess.STDOUT)
        except OSError as error:
            raise YucanError(f"ngspice did not start: {error}") from None

    check_log(log)
    if done.returncode != 0:
        raise YucanError(f"ngspice exited with code {done.returncode} on {deck}; see {log}")
    return log


def check_log(path):
    path = Path(path)
    if not path.is_file():
        raise YucanError(f"{path}: no ngspice log")
    errors = [line.strip() for line in path.read_text(errors="replace").splitlines() if ERROR_LINE.search(line)]
    if errors:
        raise YucanError(f"ngspice reported an error in {path}: " + " | ".join(errors[:3]))


# OUTPUT OF WRDATA

def read_wrdata(path, vectors, complex_values=True):
    """Return the scale and one row of values for each vector written by wrdata."""
    path = Path(path)
    if not path.is_file():
        raise YucanError(f"{path}: ngspice wrote no output")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise YucanError(f"{path}: the output is empty")

    per_vector = 3 if complex_values else 2
    width = vectors * per_vector
    rows = []
    for number, line in enumerate(lines, 1):
        tokens = line.split()
        if len(tokens) != width:
            raise YucanError(f"{path}, line {number}: {len(tokens)} columns where {width} were expected")
        try:
            rows.append([float(token) for token in tokens])
        except ValueError:
            raise YucanError(f"{path}, line {number}: not a number in {line.strip()!r}") from None

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise YucanError(f"{path}: NaN or infinite values")
    scales = table[:, ::per_vector]
    if np.any(scales != scales[:, :1]):
        raise YucanError(f"{path}: the vectors do not share one scale")

    if complex_values:
        values = table[:, 1::3] + 1j * table[:, 2::3]
    else:
        values = table[:, 1::2]
    return scales[:, 0], values.T
