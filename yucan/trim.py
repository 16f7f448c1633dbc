import dataclasses
import itertools
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from yucan import board, margin, rf, search, spice
from yucan.bands import BANDS, CENTRE_HZ, CODES, PASSBAND_HZ, other
from yucan.errors import YucanError
from yucan.figures import write as write_figures, write_failure

ROOT = Path(__file__).resolve().parent.parent

# Levels above the drawn core, in the order that the decks include them after its netlist
STRAPS = "build/layout/straps.spice"  # written by make layout
UPPER_LEVELS = (STRAPS, "cells/yucan.spice", "benches/board.spice", "benches/pins.spice", "benches/dut.spice")


# SETTING

PARAMETERS = "parameters.spice"


@dataclass(frozen=True)
class Setting:
    folder: Path
    includes: tuple
    vdd: float
    corner: str


def setting_from(environment):
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD") if not environment.get(name)]
    if missing:
        raise YucanError("not set: " + ", ".join(missing))
    try:
        vdd = float(environment["SIGNOFF_VDD"])
    except ValueError:
        raise YucanError(f"SIGNOFF_VDD is not a number: {environment['SIGNOFF_VDD']!r}") from None

    folder = Path(environment["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    includes = [Path(environment["SIGNOFF_HEADER"]).resolve(), Path(environment["SIGNOFF_NETLIST"]).resolve()]
    includes += upper_levels(environment.get("YUCAN_DUT"))
    absent = [str(path) for path in includes if not path.is_file()]
    if absent:
        raise YucanError("missing: " + ", ".join(absent))

    # The header comes ahead of the board and the coils, and in ngspice the last .param of a name wins, so the
    # run's own values of the parameters that they default are written again after them.
    repeated = folder / PARAMETERS
    repeated.write_text("\n".join(["* parameters of this run that the upper levels default",
                                    *parameter_lines(environment, defaults(includes[2:]))]) + "\n")
    return Setting(folder, tuple(includes) + (repeated,), vdd, environment.get("SIGNOFF_CORNER", "unnamed"))


def defaults(paths):
    """Names of the parameters that these files set at the top level, outside any subcircuit."""
    names, depth = [], 0
    for path in paths:
        for line in Path(path).read_text().splitlines():
            words = line.split()
            keyword = words[0].lower() if words else ""
            if keyword == ".subckt":
                depth += 1
            elif keyword == ".ends":
                depth -= 1
            elif keyword == ".param" and depth == 0:
                names += [word.split("=", 1)[0].lower() for word in words[1:] if "=" in word]
    return list(dict.fromkeys(names))


def parameter_lines(environment, names):
    lines = []
    for name in names:
        text = environment.get(f"SIGNOFF_{name.upper()}")
        if text is None:
            continue
        try:
            value = float(text)
        except ValueError:
            raise YucanError(f"SIGNOFF_{name.upper()} is not a plain number: {text!r}") from None
        if not math.isfinite(value):
            raise YucanError(f"SIGNOFF_{name.upper()} is not a finite number: {text!r}")
        lines.append(f".param {name}={value:.12g}")
    return lines


def upper_levels(stand_in):
    files = [ROOT / name for name in UPPER_LEVELS]
    if not stand_in:
        return files

    # A stand-in takes the place of the circuit files in cells/ and of the straps, and the test board stays.
    circuit = [ROOT / "cells", ROOT / STRAPS]
    return [Path(stand_in).resolve()] + [path for path in files if not any(path.is_relative_to(c) for c in circuit)]


def rig(setting):
    """The setting of a rig, which places the core and its coils itself in place of benches/dut.spice."""
    return dataclasses.replace(setting, includes=tuple(path for path in setting.includes if path.name != "dut.spice"))


# SESSIONS

def run_session(setting, name, lines, commands, outputs):
    for output in outputs:
        (setting.folder / output).unlink(missing_ok=True)
    deck = setting.folder / f"{name}.sp"
    deck.write_text(spice.deck_text(f"yucan trim, {name}, corner {setting.corner}", setting.includes, lines, commands))
    spice.run_ngspice(deck)


def centre_sweep(setting, stem="sweep"):
    count = itertools.count(1)

    def measure(points):
        name = f"{stem}{next(count)}"
        output = f"{name}.txt"
        commands = ["save rfout", "set appendwrite"]
        for band, code, vtune in points:
            commands += board.pin_commands(band, code, vtune, setting.vdd) + board.centre_commands(output)
        run_session(setting, name, [board.PORT1_SOURCE, board.FAST_SOLVER], commands, [output])
        return board.read_centres(setting.folder / output, len(points))

    return measure


def stability_check(setting):
    """The trim's check of a list of points: the notch-node margin on the kick's rig, then K where it is positive.

    The tail is left at the board's own reference current, as the trimmed point runs.
    """
    count = itertools.count(1)

    def check(points):
        name = f"check{next(count)}"
        probes = [f"{name}_margin{number}.txt" for number in range(len(points))]
        commands = [f"save {margin.NODE}"]
        for (band, code, vtune), output in zip(points, probes):
            commands += board.pin_commands(band, code, vtune, setting.vdd) + margin.probe_commands(output)
        run_session(rig(setting), name, margin.RIG + [board.FAST_SOLVER], commands, probes)

        resonances = []
        for point, output in zip(points, probes):
            least = margin.least(margin.resonances(*margin.read_probe(setting.folder / output)))
            if least is None:
                band, code, vtune = point
                raise YucanError(f"no resonance of the notch node from {margin.LOW_HZ:g} to {margin.HIGH_HZ:g} Hz at "
                                 f"{band}, code {code}, VTUNE {vtune:.3f} V, so its margin is unknown")
            resonances.append(least)

        held = [number for number, least in enumerate(resonances) if least.siemens > 0]
        least_k = {}
        if held:
            commands, outputs = ["save rfin rfout"], []
            for number in held:
                commands += board.pin_commands(*points[number], setting.vdd) + board.sparameter_commands(f"{name}_k{number}")
                outputs += [f"{name}_k{number}_port1.txt", f"{name}_k{number}_port2.txt"]
            run_session(setting, f"{name}_k", [board.PORT1_SOURCE, board.FAST_SOLVER], commands, outputs)
            for number in held:
                _, parameters = board.read_s_parameters(setting.folder / f"{name}_k{number}")
                least_k[number] = rf.least_k(*parameters)

        return [search.Stability(least_k.get(number), least.siemens, least.hz) for number, least in enumerate(resonances)]

    return check


def choose(setting, measure=None):
    """CODE and VTUNE of each band, the stable point of highest rejection, as every bench takes them."""
    measure = centre_sweep(setting) if measure is None else measure
    return search.trim(measure, setting.vdd, stability_check(setting))


def final_runs(setting, choices):
    # No save list here: with one, ngspice keeps no noise data and skips .noise.
    commands, outputs = [], []
    for band in BANDS:
        choice = choices[band]
        for code in CODES:
            stem = f"final_{band}_code{code}"
            commands += board.pin_commands(band, code, choice.vtune, setting.vdd) + board.sparameter_commands(stem)
            outputs += [f"{stem}_port1.txt", f"{stem}_port2.txt"]
        commands += board.pin_commands(band, choice.code, choice.vtune, setting.vdd)
        commands += board.noise_commands(CENTRE_HZ[band], f"noise_{band}.txt")
        outputs.append(f"noise_{band}.txt")
    run_session(setting, "final", [board.PORT1_SOURCE, board.NOISE_SOLVER], commands, outputs)


# FIGURES

def figures(setting, choices):
    s21, rejection, s11, nf, kmin = {}, {}, {}, {}, {}
    for band in BANDS:
        choice = choices[band]
        kmin[band] = []
        for code in CODES:
            frequency, parameters = board.read_s_parameters(setting.folder / f"final_{band}_code{code}")
            kmin[band].append(rf.least_k(*parameters))
            if code == choice.code:
                band_s11, band_s21 = parameters[0], parameters[1]
                passed = float(rf.db(rf.at_frequency(frequency, band_s21, CENTRE_HZ[band])))
                rejected = float(rf.db(rf.at_frequency(frequency, band_s21, CENTRE_HZ[other(band)])))
                s21[band] = passed
                rejection[band] = rf.rejection_db(passed, rejected)
                s11[band] = rf.worst_s11_db(frequency, band_s11, PASSBAND_HZ[band])
        nf[band] = rf.noise_figure_db(board.read_input_noise(setting.folder / f"noise_{band}.txt", CENTRE_HZ[band]))

    named = [(f"s21_{band}_db", s21[band]) for band in BANDS]
    named += [(f"rejection_{band}_db", rejection[band]) for band in BANDS]
    named += [(f"nf_{band}_db", nf[band]) for band in BANDS]
    named += [(f"s11_{band}_db", s11[band]) for band in BANDS]
    named += [(f"kmin_{band}", k) for band in BANDS for k in kmin[band]]
    named += [(f"vtune_{band}_v", choices[band].vtune) for band in BANDS]
    named += [(f"code_{band}", choices[band].code) for band in BANDS]
    named += [(f"margin_{band}_ms", 1000 * choices[band].stability.siemens) for band in BANDS]
    return named


def check_lines(choices):
    lines = []
    for band in BANDS:
        choice = choices[band]
        for code, vtune, rejection, stability in choice.passed_over:
            lines.append(f"{band}: passed over code {code} vtune {vtune:.3f} V ({rejection:.2f} dB): {stability_text(stability)}")
        lines.append(f"{band}: chose code {choice.code} vtune {choice.vtune:.3f} V ({choice.rejection_db:.2f} dB): "
                     f"{stability_text(choice.stability)}")
    return lines


def stability_text(stability):
    k = "K not run" if stability.k is None else f"K {stability.k:.4g}"
    return f"margin {1000 * stability.siemens:.4f} mS at {stability.hz / 1e9:.4f} GHz, {k}"


def main():
    try:
        setting = setting_from(os.environ)
        choices = choose(setting)
        final_runs(setting, choices)
        named = figures(setting, choices)
        garbled = [name for name, value in named if not math.isfinite(value)]
        if garbled:
            raise YucanError("not a finite number: " + ", ".join(garbled))
        write_figures(os.environ, "trim", named)
    except YucanError as error:
        print(f"yucan.trim failed: {error}", file=sys.stderr)
        write_failure(os.environ, "trim", str(error))
        return 1

    for band in BANDS:
        if not choices[band].gain_met:
            print(f"note: in {band} mode no point reaches {search.MIN_S21_DB:g} dB of S21; the trim took the highest rejection", file=sys.stderr)
    for line in check_lines(choices):
        print(line)
    for name, value in named:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
