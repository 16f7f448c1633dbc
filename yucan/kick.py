import os
import sys

from yucan import board, figures, margin, spice, trim, waveform
from yucan.bands import BANDS, CODES
from yucan.errors import YucanError

TRANSIENT = "tran 10p 220n 200n 10p"
HIGH_TAIL = 1.2
MARGIN_STEP_MV = 100


def cases(choices, weakest):
    """(band, code, vtune, tail scale) for every kick.

    In each band: the top code at 20% more tail current at the trimmed VTUNE, the case of least stability margin
    (from the probes, every code at 20% more tail and VTUNE across its range), and the trimmed point itself.
    """
    found = []
    for band in BANDS:
        choice = choices[band]
        found += [(band, CODES[-1], choice.vtune, HIGH_TAIL), weakest[band], (band, choice.code, choice.vtune, 1.0)]
    return list(dict.fromkeys(found))


def kick_commands(case, tails, vdd, output):
    band, code, vtune, scale = case
    return board.pin_commands(band, code, vtune, vdd) + [tail_command(tails, code, scale), TRANSIENT,
                                                         f"wrdata {output} v(rfout)", "destroy all"]


# TAIL ABOVE ITS CODE

def tail_commands(vdd, output):
    """The NR tail of each code, as the supply current with QEN high less that with QEN low."""
    commands = ["save vsupply#branch", "set appendwrite"]
    for code in CODES:
        commands += board.pin_commands(BANDS[0], code, vdd / 2, vdd)
        commands += [f"dc vqenpin 0 {vdd:.6g} {vdd:.6g}", f"wrdata {output} i(vsupply)", "destroy all"]
    return commands


def read_tails(path, vdd):
    """{code: tail current in amperes} from the supply currents of tail_commands."""
    levels, (supply,) = spice.read_wrdata(path, 1, complex_values=False)
    if len(levels) != 2 * len(CODES) or not all(abs(levels - [0, vdd] * len(CODES)) < 1e-6):
        raise YucanError(f"{path}: expected QEN low and high for each of the {len(CODES)} codes")
    tails = {}
    for code in CODES:
        off, on = supply[2 * code:2 * code + 2]
        tails[code] = float(off - on)
        if not tails[code] > 0:
            raise YucanError(f"{path}: the tail of code {code} draws no current ({1000 * tails[code]:.4g} mA)")
    return tails


def tail_command(tails, code, scale):
    return f"alter {margin.TAIL_SINK} dc={(scale - 1) * tails[code]:.6g}"


def measure_tails(setting):
    trim.run_session(trim.rig(setting), "tail", margin.RIG, tail_commands(setting.vdd, "tail.txt"), ["tail.txt"])
    return read_tails(setting.folder / "tail.txt", setting.vdd)


# STABILITY MARGIN

def margin_cases(choices, vdd):
    """(band, code, vtune, tail scale) for every probe of the notch node.

    Every code at 20% more tail current on a 100 mV grid of VTUNE that ends at VDD, and the trimmed point itself.
    """
    vdd_mv = round(vdd * 1000)
    grid = [mv / 1000 for mv in range(0, vdd_mv + 1, MARGIN_STEP_MV)]
    if vdd_mv % MARGIN_STEP_MV:
        grid.append(vdd_mv / 1000)

    found = []
    for band in BANDS:
        found += [(band, code, vtune, HIGH_TAIL) for code in CODES for vtune in grid]
        found.append((band, choices[band].code, choices[band].vtune, 1.0))
    return list(dict.fromkeys(found))


def margin_commands(case, tails, vdd, output):
    band, code, vtune, scale = case
    return board.pin_commands(band, code, vtune, vdd) + [tail_command(tails, code, scale)] + margin.probe_commands(output)


def probe_margins(setting, choices, tails):
    """(case, resonances) for every case of margin_cases, from one probe session on the rig."""
    probed, probes = margin_cases(choices, setting.vdd), []
    commands = [f"save {margin.NODE}"]
    for number, case in enumerate(probed):
        probes.append(f"margin{number}.txt")
        commands += margin_commands(case, tails, setting.vdd, probes[-1])
    trim.run_session(trim.rig(setting), "probe", margin.RIG + [board.FAST_SOLVER], commands, probes)
    return read_margins(setting.folder, probed, probes)


def read_margins(folder, chosen, outputs):
    """(case, resonances) for every probe, with the resonances in rising frequency."""
    return [(case, margin.resonances(*margin.read_probe(folder / output))) for case, output in zip(chosen, outputs)]


def weakest_cases(margins):
    """The case of least margin in each band, with its resonance."""
    found = {}
    for band in BANDS:
        try:
            found[band] = margin.worst([(case, margin.least(resonances)) for case, resonances in margins
                                        if case[0] == band])
        except YucanError as error:
            raise YucanError(f"{band}: {error}") from None
    return found


def margin_lines(margins):
    """One line for each case, then the worst case and the figure of each band."""
    lines = []
    for (band, code, vtune, scale), found in margins:
        where = f"margin {band} code {code} vtune {vtune:.3f} V tail x{scale:g}"
        least = margin.least(found)
        if least is None:
            lines.append(f"{where}: no resonance from {margin.LOW_HZ / 1e9:g} to {margin.HIGH_HZ / 1e9:g} GHz")
            continue
        more = f" (least of {len(found)} resonances)" if len(found) > 1 else ""
        lines.append(f"{where}: {least.hz / 1e9:.4f} GHz, {1000 * least.siemens:.4f} mS{more}")

    printed = []
    for band, ((_, code, vtune, scale), least) in weakest_cases(margins).items():
        lines.append(f"margin {band} worst: code {code} vtune {vtune:.3f} V tail x{scale:g}, {least.hz / 1e9:.4f} GHz")
        printed.append(f"margin_{band}_ms = {1000 * least.siemens:.6g}")
    return lines + printed


def main():
    try:
        setting = trim.setting_from(os.environ)
        choices = trim.choose(setting)
        rig = trim.rig(setting)
        tails = measure_tails(setting)

        # Margin probes first, so that the kicks can go where the margin is least
        margins = probe_margins(setting, choices, tails)
        weakest = {band: case for band, (case, _) in weakest_cases(margins).items()}

        chosen = cases(choices, weakest)
        commands, outputs = ["save rfout"], []
        for number, case in enumerate(chosen):
            outputs.append(f"kick{number}.txt")
            commands += kick_commands(case, tails, setting.vdd, outputs[-1])
        trim.run_session(rig, "kick", margin.RIG + [board.FAST_SOLVER], commands, outputs)

        rings = []
        for case, output in zip(chosen, outputs):
            time, (rfout,) = spice.read_wrdata(setting.folder / output, 1, complex_values=False)
            rings.append((case, 1000 * waveform.ringing(time, rfout)))
        lines = margin_lines(margins)
        named = [(f"ring_{band}_mv", ring) for (band, *_), ring in rings]
        named += [(f"margin_{band}_ms", 1000 * least.siemens) for band, (_, least) in weakest_cases(margins).items()]
        figures.write(os.environ, "kick", named)
    except (YucanError, KeyError, ValueError) as error:
        print(f"yucan.kick failed: {error}", file=sys.stderr)
        figures.write_failure(os.environ, "kick", str(error))
        return 1

    for code, amperes in tails.items():
        print(f"tail code {code}: {1000 * amperes:.4g} mA, {1000 * (HIGH_TAIL - 1) * amperes:.4g} mA more in the high cases")
    for (band, code, vtune, scale), ring in rings:
        print(f"kick {band} code {code} vtune {vtune:.3f} V tail x{scale:g}: {ring:.3g} mV")
    for (band, *_), ring in rings:
        print(f"ring_{band}_mv = {ring:.6g}")
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
