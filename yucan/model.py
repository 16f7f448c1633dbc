import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from yucan import board, fit, spice, tones, trim, waveform
from yucan.bands import BANDS, CENTRE_HZ, CODES, PASSBAND_HZ, other
from yucan.errors import YucanError

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "yucan.va"

# The core and its coils are placed here by hand, so that the benches can drive the tank and notch nodes and read
# the input pair's source current.
RIG = [
    "vport1 rfsrc 0 dc 0 ac 1",
    "xcore rfin rfout vdd vss iref vtune band code1 code0 qen lga gate source tank notch l1a l1b vrf vrn yucan_core",
    "xcoils lga gate sourcecoil tank notch l1a l1b vrf vrn vss coils",
    "vsense source sourcecoil dc 0",
    "itank 0 tank dc 0 ac 0",
    "inotch 0 notch dc 0 ac 0",
    "igate 0 gate dc 0",
]

# The notch node's swing: a tone of current into it at the passed band's centre, at the trimmed point, at levels
# that give the first amplitudes at its small-signal impedance, then the top ones at the impedance that the last
# of those found. The Q-enhanced WiMAX node compresses so far that levels by its small-signal impedance alone stop
# near 0.16 V. Each level is a transient of its own, read by least squares over 30 to 60 ns. 10 ps steps: the
# trapezoidal rule moves the node's admittance by the same amount at every level, and the law takes the change
# from its own small-signal end.
SWING_TARGETS_V = (0.005, 0.05, 0.1, 0.2)
SWING_TOP_V = (0.3, 0.45)
SWING_STEP_S = 10e-12
SWING_START_S = 30e-9
SWING_STOP_S = 60e-9
SWING_RIG = [line if not line.startswith("inotch ") else "inotch 0 notch dc 0 ac 0 sin(0 0 1e9)" for line in RIG]

# The model's gate bias resistor (rbias of model/yucan.va), which the fit does not set
GATE_BIAS_OHMS = 25e3

# IIP3 from two tones, each this far below the model's own 1 dB point of one tone, where intermodulation still
# rises 3 dB for 1 dB
IIP3_BELOW_P1DB_DB = 20.0

# Block benches over the band, on a VTUNE grid inside the trim's window at the trimmed code, and every code at
# the trimmed VTUNE
BLOCK_SWEEP = "ac lin 11 2.3e9 2.8e9"
BLOCK_POINTS = 11
BLOCK_HZ = np.linspace(2.3e9, 2.8e9, BLOCK_POINTS)
GRID_SHARES = (0.1, 0.3, 0.5, 0.7, 0.9)
DRIVES = ("rf", "tank", "notch")
BLOCK_VECTORS = ("rfin", "rfout", "tank", "notch", "gate", "source")
GATE_SWEEP_UA = (-6, 6, 1)
SECOND_LOAD_OHMS = 100.0

# The model's rejection is also compared away from the points of its fit: VTUNE this far either side of the
# trim, at the trimmed code and at the code below it (code 1 where the trim took code 0).
COMPARE_STEP_V = 0.1

# The series branch's loss is held at 10 mohm or above, as for a passive branch. A coupling that the model has
# no element for can fit a negative loss there (-1.8 ohm in WiMAX at ff_cold with Ld on VRN), and the model's
# transient then grew without bound.
BRANCH_LEAST_OHMS = 0.01

# The series branch keeps an inductance of at least its loss times 25 ps, with its capacitance moved so that its
# reactance at the middle of the block sweep is unchanged. With none, the branch current that OpenVAF keeps as an
# unknown of its own had nothing to hold its derivative, and the tone transient stopped at its first step (WiMAX
# at ss_hot and ss_cold); a few pH gave a time constant under a picosecond, which stopped it as well.
BRANCH_LEAST_SECONDS = 25e-12

# Two tones 1 MHz apart about the passed band's centre, each at the same available power from 50 ohm. Every tone
# and product is a multiple of 0.5 MHz, so a 2 us window holds whole cycles of each.
TONE_SPACING_HZ = 1e6
TONE_SETTLE_S = 200e-9
TONE_WINDOW_S = 2e-6
TONE_STEP_S = 12.5e-12

# Intermodulation 40 dB down needs tighter tolerances than the default
PRECISE = ".options reltol=1e-6 abstol=1e-15 vntol=1e-9"

# A tone into the model starts 100 ps into the run. From t = 0 the model's transient stopped at its first step at
# some amplitudes (time step too small at 50 fs, WLAN at -53 dBm at tt), whatever the tolerances.
TONE_DELAY_S = 100e-12


# TRANSISTOR BENCHES

def block_points(choice, band, vdd):
    grid = [round(share * vdd, 3) for share in GRID_SHARES]
    points = [(band, choice.code, vtune) for vtune in grid if abs(vtune - choice.vtune) > 1e-6]
    points += [(band, code, choice.vtune) for code in CODES]
    return points


def compare_points(choice, band, vdd):
    """The trimmed point, then the points off the fit's own set at which the model's rejection is compared."""
    fitted = block_points(choice, band, vdd)
    neighbour = choice.code - 1 if choice.code > CODES[0] else choice.code + 1
    points = [(band, choice.code, choice.vtune)]
    for code in (choice.code, neighbour):
        for step in (-COMPARE_STEP_V, COMPARE_STEP_V):
            vtune = round(choice.vtune + step, 6)
            if 0 <= vtune <= vdd and not any(point[1] == code and abs(point[2] - vtune) < 1e-6 for point in fitted):
                points.append((band, code, vtune))
    return points


def worst_errors(rows):
    """The row of largest error in each band, from (band, code, vtune, transistors dB, model dB) rows."""
    worst = {}
    for row in rows:
        band = row[0]
        if band not in worst or abs(row[4] - row[3]) > abs(worst[band][4] - worst[band][3]):
            worst[band] = row
    missing = [band for band in BANDS if band not in worst]
    if missing:
        raise YucanError("no compared point in " + ", ".join(missing))
    return worst


def drive_commands(drive):
    return [f"alter vport1 acmag={int(drive == 'rf')}", f"alter itank acmag={int(drive == 'tank')}",
            f"alter inotch acmag={int(drive == 'notch')}"]


def block_commands(points, vdd):
    commands = ["save rfin rfout tank notch gate source vsense#branch", "set appendwrite"]
    for band, code, vtune in points:
        commands += board.pin_commands(band, code, vtune, vdd)
        for drive in DRIVES:
            commands += drive_commands(drive) + [BLOCK_SWEEP, "wrdata blocks.txt v(rfin) v(rfout) v(tank) v(notch) v(gate) v(source)",
                                                 "destroy all"]
    commands += drive_commands("rf")
    return commands


def bias_commands(choices, vdd):
    """DC sweep of the input pair's gate, and the follower into a second load, at each trim."""
    low, high, step = GATE_SWEEP_UA
    commands = []
    for band in BANDS:
        choice = choices[band]
        commands += board.pin_commands(band, choice.code, choice.vtune, vdd)
        commands += [f"dc igate {low}u {high}u {step}u", f"wrdata gate_{band}.txt v(gate) v(source) i(vsense)", "destroy all"]
        commands += [f"alter rload r={SECOND_LOAD_OHMS:g}", BLOCK_SWEEP,
                     f"wrdata load_{band}.txt v(tank) v(rfout)", "destroy all", f"alter rload r={board_ohms():g}"]
    return ["set appendwrite"] + commands


def swing_levels(records, choices):
    """{band: (hz, [amperes])}: the drive levels of each band, from the notch node's small-signal impedance."""
    levels = {}
    for band in BANDS:
        choice = choices[band]
        index = int(np.argmin(np.abs(BLOCK_HZ - CENTRE_HZ[band])))
        impedance = abs(records[(band, choice.code, choice.vtune)]["notch"][3][index])
        if not impedance > 0:
            raise YucanError(f"{band}: the notch node has no impedance at {BLOCK_HZ[index]:g} Hz")
        levels[band] = (float(BLOCK_HZ[index]), [target / impedance for target in SWING_TARGETS_V])
    return levels


def top_levels(levels, reached):
    """{band: (hz, [amperes])} of the top amplitudes, at the impedance of each band's last level; reached holds
    each band's amplitudes at its levels."""
    top = {}
    for band, (hz, amperes) in levels.items():
        amplitude = reached[band][-1]
        if not amplitude > 0:
            raise YucanError(f"{band}: the notch node did not swing at {amperes[-1]:g} A")
        top[band] = (hz, [target * amperes[-1] / amplitude for target in SWING_TOP_V])
    return top


def swing_commands(choices, levels, vdd, stem):
    commands = ["save notch tank rfout", "set appendwrite"]
    for band in BANDS:
        hz, amperes = levels[band]
        commands += board.pin_commands(band, choices[band].code, choices[band].vtune, vdd)
        for current in amperes:
            commands += [f"alter @inotch[sin] = [ 0 {current:.6g} {hz:.9g} ]",
                         f"tran {SWING_STEP_S:.6g} {SWING_STOP_S:.6g} {SWING_START_S:.6g} {SWING_STEP_S:.6g}",
                         "linearize v(notch) v(tank) v(rfout)", f"wrdata {stem}_{band}.txt v(notch) v(tank) v(rfout)",
                         "destroy all"]
    return commands


def swing_admittances(time, notch, tank, hz, amperes, branch):
    """Amplitudes of the notch node and its shunt admittance at each level: the drive and the branch current
    from the tank, over the node's voltage. inotch's I sin(w t) is the phasor -j I."""
    amplitudes, admittances = [], []
    for index, current in enumerate(amperes):
        node = waveform.tone_phasor(time[index], notch[index], hz)
        other = waveform.tone_phasor(time[index], tank[index], hz)
        amplitudes.append(abs(node))
        admittances.append((-1j * current + branch * (other - node)) / node)
    return np.array(amplitudes), np.array(admittances)


def follower_gains(time, tank, rfout, hz):
    """Amplitudes of the tank at each level, and the follower's gain from the tank to RFOUT there."""
    amplitudes, gains = [], []
    for index in range(len(time)):
        drive = waveform.tone_phasor(time[index], tank[index], hz)
        amplitudes.append(abs(drive))
        gains.append(abs(waveform.tone_phasor(time[index], rfout[index], hz) / drive))
    return np.array(amplitudes), np.array(gains)


def swing_session(rig, choices, levels, records, stem):
    """{band: (notch amplitudes, admittances, tank amplitudes, follower gains)} at each level, from one session of
    transients."""
    trim.run_session(rig, stem, SWING_RIG + [board.FAST_SOLVER], swing_commands(choices, levels, rig.vdd, stem),
                     [f"{stem}_{band}.txt" for band in BANDS])
    found = {}
    for band in BANDS:
        hz, amperes = levels[band]
        branch = node_admittances(records[(band, choices[band].code, choices[band].vtune)])[1]
        time, notch, tank, rfout = read_swing(rig.folder / f"{stem}_{band}.txt", len(amperes))
        found[band] = (*swing_admittances(time, notch, tank, hz, amperes, branch[int(np.argmin(np.abs(BLOCK_HZ - hz)))]),
                       *follower_gains(time, tank, rfout, hz))
    return found


def read_swing(path, count):
    """time, notch, tank and rfout of each of count transients that wrdata appended to one file."""
    time, (notch, tank, rfout) = spice.read_wrdata(path, 3, complex_values=False)
    points = round((SWING_STOP_S - SWING_START_S) / SWING_STEP_S) + 1
    if len(time) != count * points:
        raise YucanError(f"{path}: {len(time)} rows where {count * points} were expected")
    shaped = [values.reshape(count, points) for values in (time, notch, tank, rfout)]
    if np.any(np.abs(shaped[0][:, 0] - SWING_START_S) > SWING_STEP_S / 2):
        raise YucanError(f"{path}: a transient does not start at {SWING_START_S:g} s")
    return shaped


def read_blocks(path, points):
    frequency, values = spice.read_wrdata(path, len(BLOCK_VECTORS))
    expected = len(points) * len(DRIVES) * BLOCK_POINTS
    if len(frequency) != expected:
        raise YucanError(f"{path}: {len(frequency)} rows where {expected} were expected")
    shaped = values.reshape(len(BLOCK_VECTORS), len(points), len(DRIVES), BLOCK_POINTS)
    if not np.allclose(frequency.reshape(len(points), len(DRIVES), BLOCK_POINTS), BLOCK_HZ, rtol=1e-9, atol=0):
        raise YucanError(f"{path}: the rows are not at the block frequencies")
    found = {}
    for index, point in enumerate(points):
        found[point] = {drive: shaped[:, index, number, :] for number, drive in enumerate(DRIVES)}
    return found


# FIT

def held_branch(rb, lb, cb):
    """The series branch's R, L and C with R and the time constant L/R held at their least."""
    rb = max(rb, BRANCH_LEAST_OHMS)
    least = rb * BRANCH_LEAST_SECONDS
    if lb < least:
        middle = 2 * np.pi * np.mean(BLOCK_HZ)
        cb = 1 / (1 / cb + middle ** 2 * (least - lb))
        lb = least
    return rb, lb, cb


def node_admittances(record):
    """Tank shunt, series branch and notch shunt admittances of one point, from its tank and notch drives."""
    tank_drive, notch_drive = record["tank"], record["notch"]
    y = fit.admittance(tank_drive[2], notch_drive[2], tank_drive[3], notch_drive[3])
    return fit.pi_network(y)


def fit_band(band, choice, records, gate, second_load, cmix):
    """Model parameters of one band, from the block benches at its trimmed point."""
    trimmed = (band, choice.code, choice.vtune)
    rf = records[trimmed]["rf"]
    rfin, rfout, tank_rf = rf[0], rf[1], rf[2]
    tank_shunt, branch, notch_shunt = node_admittances(records[trimmed])
    omega = 2 * np.pi * BLOCK_HZ
    parameters = {}

    # Input match: the gate path, Cgs and the degeneration, from the RF drive. The drain current is the tank's
    # Norton current turned round, and the degeneration carries it with the gate current.
    gate_in = (1 - rfin) / board_ohms()
    drain = -tank_rf * (tank_shunt + branch * notch_shunt / (branch + notch_shunt))
    vgs = rf[4] - rf[5]
    rin, lin, cin = fit.series_rlc(BLOCK_HZ, (rfin - rf[4]) / gate_in)
    rs, ls = fit.series_rl(BLOCK_HZ, rf[5] / (drain + gate_in))
    cgs = fit.shunt_capacitance(BLOCK_HZ, gate_in / vgs)
    parameters |= {"rin": rin, "lin": lin, "cin": cin, "rs": rs, "ls": ls, "cgs": cgs}

    # gm from the drain current for each volt of source emf over the passed band, through the model's own input stage
    low, high = PASSBAND_HZ[band]
    passed = (BLOCK_HZ >= low - 1) & (BLOCK_HZ <= high + 1)

    def stage(omega, gm):
        return fit.input_drain(omega, gm, rin, lin, cin, cgs, ls, rs, GATE_BIAS_OHMS, board_ohms())

    parameters["gm"] = fit.transconductance(omega[passed], drain[passed], stage)
    sweep_vgs = gate[0] - gate[1]
    parameters["a2"], parameters["c3"] = fit.polynomial_ratios(sweep_vgs - np.interp(0.0, gate[3], sweep_vgs), gate[2])

    # Tank, its coil from the trimmed point, its capacitance against VTUNE
    gt, _, lt, rt = fit.shunt_with_coil(BLOCK_HZ, tank_shunt)
    parameters |= {"gt": gt, "lt": lt, "rt": rt}
    grid = sorted(point for point in records if point[1] == choice.code)
    tank_c = [fit.shunt_given_coil(BLOCK_HZ, node_admittances(records[point])[0], lt, rt)[1] for point in grid]
    vtunes = [point[2] for point in grid]
    for power, value in enumerate(fit.polynomial(vtunes, tank_c, 3)):
        parameters[f"ct{power}"] = value

    # Series branch
    parameters |= dict(zip(("rb", "lb", "cb"), held_branch(*fit.series_rlc(BLOCK_HZ, 1 / branch))))

    # Notch node: coil from the trimmed point, C and G against VTUNE at the trimmed code
    _, _, l2, r2 = fit.shunt_with_coil(BLOCK_HZ, notch_shunt)
    parameters |= {"l2": l2, "r2": r2}
    notch = [fit.shunt_given_coil(BLOCK_HZ, node_admittances(records[point])[2], l2, r2) for point in grid]
    capacitance = fit.polynomial(vtunes, [c for _, c in notch], 3)
    conductance = fit.polynomial(vtunes, [g for g, _ in notch], 2)
    for power, value in enumerate(capacitance):
        parameters[f"cn{power}"] = value
    parameters |= {"gv1": conductance[1], "gv2": conductance[2]}

    # Each code at the trimmed VTUNE, as offsets from those curves
    v = choice.vtune
    for code in CODES:
        g, c = fit.shunt_given_coil(BLOCK_HZ, node_admittances(records[(band, code, v)])[2], l2, r2)
        parameters[f"gn{code}"] = g - conductance[1] * v - conductance[2] * v * v
        parameters[f"dc{code}"] = c - np.polyval(capacitance[::-1], v)

    # Follower
    loads = [(rfout / tank_rf, 1 / board_ohms() + 1j * omega * cmix),
             (second_load[1] / second_load[0], 1 / SECOND_LOAD_OHMS + 1j * omega * cmix)]
    ab, rout = fit.follower(BLOCK_HZ, loads)
    parameters |= {"ab": ab, "rout": rout}

    # Is the input stage unilateral? The notch's own response to the RF drive should follow from the Norton current
    predicted = -drain * notch_of_tank(tank_shunt, branch, notch_shunt)
    spread = float(np.max(np.abs(rf[3] - predicted) / np.abs(rf[3])))
    return {f"{name}_{band}": float(value) for name, value in parameters.items()}, spread


def notch_of_tank(tank_shunt, branch, notch_shunt):
    """v(notch) for 1 A into the tank."""
    z11 = 1 / (tank_shunt + branch * notch_shunt / (branch + notch_shunt))
    return z11 * branch / (branch + notch_shunt)


def board_ohms():
    return 50.0


def read_bias(folder, band):
    sweep, gate_values = spice.read_wrdata(folder / f"gate_{band}.txt", 3, complex_values=False)
    low, high, step = GATE_SWEEP_UA
    if len(sweep) != (high - low) // step + 1:
        raise YucanError(f"gate_{band}.txt: {len(sweep)} points of the gate sweep")
    # i(vsense) is the current out of the pair's source, so its sign is kept as the drain current's
    gate = [gate_values[0], gate_values[1], gate_values[2], sweep]
    frequency, load_values = spice.read_wrdata(folder / f"load_{band}.txt", 2)
    if len(frequency) != BLOCK_POINTS or not np.allclose(frequency, BLOCK_HZ, rtol=1e-9, atol=0):
        raise YucanError(f"load_{band}.txt: the rows are not at the block frequencies")
    return gate, load_values


# MODEL RUNS

def card_text(parameters, vdd):
    names = sorted(parameters)
    fields = " ".join(f"{name}={parameters[name]:.9g}" for name in names)
    return f".model yucan_fitted yucan vlogic={vdd / 2:.6g} {fields}"


def compile_model(folder):
    target = folder / "yucan.osdi"
    try:
        done = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    except OSError as error:
        raise YucanError(f"openvaf did not start: {error}") from None
    if done.returncode != 0 or not target.is_file():
        raise YucanError(f"openvaf could not compile {SOURCE}: {done.stdout[-500:]} {done.stderr[-500:]}")
    return target


def model_lines(cmix, vdd, tones=None):
    """The model between a 50 ohm source and the board's load, with its pins from DC sources."""
    source = "vport1 rfsrc 0 dc 0 ac 1" if tones is None else tones
    return [
        source,
        "rsource rfsrc rfin 50 noisy=0",
        "rload rfout 0 50 noisy=0",
        f"cload rfout 0 {cmix:.6g}",
        "nmodel rfin rfout vtune band code1 code0 yucan_fitted",
        "vtunepin vtune 0 dc 0",
        "vbandpin band 0 dc 0",
        "vcode1pin code1 0 dc 0",
        "vcode0pin code0 0 dc 0",
        ".include model_card.spice",
    ]


def tone_lines(band, dbm):
    volts = tones.emf_volts(dbm)
    low, high = tone_pair(band)
    return (f"vport1 rfsrc tonemid dc 0 sin(0 {volts:.6g} {low:.9g} {TONE_DELAY_S:.6g})\n"
            f"vtone2 tonemid 0 dc 0 sin(0 {volts:.6g} {high:.9g} {TONE_DELAY_S:.6g})")


def tone_pair(band):
    return CENTRE_HZ[band] - TONE_SPACING_HZ / 2, CENTRE_HZ[band] + TONE_SPACING_HZ / 2


def run_model(setting, osdi, points, cmix):
    """Rejection of the model at each point (band, code, vtune)."""
    commands = [f"pre_osdi {osdi}", "save rfout", "set appendwrite"]
    for point in points:
        commands += board.pin_commands(*point, setting.vdd) + board.centre_commands("model_centres.txt")
    run_plain(setting, "model_ac", model_lines(cmix, setting.vdd), commands, ["model_centres.txt"])
    return rejections(points, board.read_centres(setting.folder / "model_centres.txt", len(points)))


def rejections(points, centres):
    """Rejection in dB at each point, from its row of S21 at the two band centres."""
    found = []
    for (band, *_), row in zip(points, centres, strict=True):
        found.append(float(row[BANDS.index(band)] - row[BANDS.index(other(band))]))
    return found


def compare(setting, osdi, choices, cmix):
    """(band, code, vtune, transistors dB, model dB) at every compared point of both bands."""
    points = [point for band in BANDS for point in compare_points(choices[band], band, setting.vdd)]
    transistors = rejections(points, trim.centre_sweep(setting, "compare")(points))
    model = run_model(setting, osdi, points, cmix)
    return [(*point, found, modelled) for point, found, modelled in zip(points, transistors, model)]


def two_tone(setting, osdi, band, code, vtune, cmix, name, dbm):
    """IIP3 of the model from one run of two tones of dbm each at the passed band's centre."""
    output = f"{name}.txt"
    stop = TONE_SETTLE_S + TONE_WINDOW_S
    commands = [f"pre_osdi {osdi}", "save rfout"] + board.pin_commands(band, code, vtune, setting.vdd)
    commands += [f"tran {TONE_STEP_S:.6g} {stop:.6g} {TONE_SETTLE_S:.6g} {TONE_STEP_S:.6g}",
                 "linearize v(rfout)", f"wrdata {output} v(rfout)", "destroy all"]
    lines = model_lines(cmix, setting.vdd, tone_lines(band, dbm)) + [PRECISE]
    run_plain(setting, name, lines, commands, [output])
    time, (rfout,) = spice.read_wrdata(setting.folder / output, 1, complex_values=False)
    return two_tone_iip3(time, rfout, band, dbm)


def one_tone(setting, osdi, band, code, vtune, cmix, stem):
    """The model's powers and gains of one tone at the passed band's centre, up to 1 dB of compression."""
    lines = model_lines(cmix, setting.vdd, f"vport1 rfsrc 0 dc 0 sin(0 0 {CENTRE_HZ[band]:.9g})") + [PRECISE]

    def measure(dbm):
        name = f"{stem}_{dbm:+.0f}dbm"
        commands = [f"pre_osdi {osdi}", "save rfout"] + board.pin_commands(band, code, vtune, setting.vdd)
        commands += tones.commands("vport1", band, dbm, f"{name}.txt", TONE_DELAY_S)
        run_plain(setting, name, lines, commands, [f"{name}.txt"])
        time, (rfout,) = spice.read_wrdata(setting.folder / f"{name}.txt", 1, complex_values=False)
        return tones.gain_db(time, rfout, band, dbm)

    return tones.sweep(measure)


def large_signal(setting, osdi, band, code, vtune, cmix, stem):
    """The model's small-signal gain, 1 dB point of one tone and its kind, IIP3, and the two tones' level."""
    powers, gains = one_tone(setting, osdi, band, code, vtune, cmix, f"{stem}_one")
    point, kind = tones.p1db_dbm(powers, gains)
    level = round(point - IIP3_BELOW_P1DB_DB)
    return gains[0], point, kind, two_tone(setting, osdi, band, code, vtune, cmix, f"{stem}_two", level), level


def two_tone_iip3(time, rfout, band, dbm):
    keep = time < time[0] + TONE_WINDOW_S - TONE_STEP_S / 2
    low, high = tone_pair(band)
    fundamental = min(waveform.tone_amplitude(time[keep], rfout[keep], hz) for hz in (low, high))
    intermod = max(waveform.tone_amplitude(time[keep], rfout[keep], hz) for hz in (2 * low - high, 2 * high - low))
    return fit.iip3_dbm(dbm, fundamental, intermod)


def run_plain(setting, name, lines, commands, outputs):
    """A deck of the model alone: no PDK header and no transistor netlist."""
    for output in outputs:
        (setting.folder / output).unlink(missing_ok=True)
    deck = setting.folder / f"{name}.sp"
    deck.write_text(spice.deck_text(f"yucan model, {name}, corner {setting.corner}", [], lines, commands))
    spice.run_ngspice(deck)


# BENCH

def characterise(setting, cmix):
    """Trim the transistors, run the block benches at each band's trimmed point, fit, and compile the model."""
    choices = trim.choose(setting)
    rig = trim.rig(setting)
    points = [point for band in BANDS for point in block_points(choices[band], band, setting.vdd)]
    trim.run_session(rig, "blocks", RIG + [board.FAST_SOLVER], block_commands(points, setting.vdd), ["blocks.txt"])
    trim.run_session(rig, "bias", RIG + [board.FAST_SOLVER], bias_commands(choices, setting.vdd),
                     [f"{stem}_{band}.txt" for stem in ("gate", "load") for band in BANDS])
    records = read_blocks(setting.folder / "blocks.txt", points)

    parameters, spreads = {}, {}
    for band in BANDS:
        band_records = {point: record for point, record in records.items() if point[0] == band}
        gate, second_load = read_bias(setting.folder, band)
        found, spreads[band] = fit_band(band, choices[band], band_records, gate, second_load, cmix)
        parameters |= found

    # Notch node under large signal, once the small-signal fit has stood
    levels = swing_levels(records, choices)
    first = swing_session(rig, choices, levels, records, "swing")
    top = top_levels(levels, {band: found[0] for band, found in first.items()})
    second = swing_session(rig, choices, top, records, "swing_top")
    for band in BANDS:
        amplitudes, admittances, tank, gains = (np.concatenate([one, two]) for one, two in zip(first[band], second[band]))
        law = fit.swing_law(amplitudes, admittances, 2 * np.pi * levels[band][0]) | {"amax": float(np.max(amplitudes))}
        parameters |= {f"{name}_{band}": value for name, value in law.items()}

        # The follower's cube: its gain at RF falls as 1 + 3/4 b3 At^2 with the tank's swing At, because its sink
        # holds the mean current. The A^4 term of the law takes the curvature above about 0.3 V.
        parameters[f"b3_{band}"] = 4 / 3 * fit.gain_law(tank, gains)["fs1"]
    (setting.folder / "model_card.spice").write_text(card_text(parameters, setting.vdd) + "\n")
    (setting.folder / "parameters.csv").write_text(
        "name,value\n" + "".join(f"{name},{value:.9g}\n" for name, value in sorted(parameters.items())))
    return choices, spreads, compile_model(setting.folder)


def main():
    try:
        setting = trim.setting_from(os.environ)
        cmix = float(os.environ["SIGNOFF_CMIX"])
        choices, spreads, osdi = characterise(setting, cmix)
        rows = compare(setting, osdi, choices, cmix)
        worst = worst_errors(rows)
        large = {band: large_signal(setting, osdi, band, choices[band].code, choices[band].vtune, cmix, f"model_{band}")
                 for band in BANDS}
        shown = [value for band in BANDS for value in (large[band][1], large[band][3])]
        if not all(math.isfinite(value) for value in [*(row[3] for row in rows), *(row[4] for row in rows), *shown]):
            raise YucanError("a model figure is not a finite number")
    except (YucanError, KeyError, ValueError) as error:
        print(f"yucan.model failed: {error}", file=sys.stderr)
        return 1

    for band in BANDS:
        print(f"{band}: the notch's response to RF follows the tank's within {100 * spreads[band]:.1f}%")
    for band, code, vtune, found, modelled in rows:
        choice = choices[band]
        where = "trimmed" if (code, vtune) == (choice.code, choice.vtune) else "outside the fit"
        print(f"{band} code {code} vtune {vtune:.3f} V ({where}): rejection {found:.2f} dB on transistors, "
              f"{modelled:.2f} dB on the model, {modelled - found:+.2f} dB")
    for band in BANDS:
        print(f"rejection_error_{band}_db = {abs(worst[band][4] - worst[band][3]):.6g}")
    for band in BANDS:
        trimmed = next(row for row in rows if row[:3] == (band, choices[band].code, choices[band].vtune))
        print(f"model_rejection_{band}_db = {trimmed[4]:.6g}")
    for band in BANDS:
        gain, point, kind, iip3, level = large[band]
        print(f"{band}: gain {gain:.2f} dB at {tones.SMALL_DBM:g} dBm, 1 dB {kind} at {point:.2f} dBm; two tones of "
              f"{level:g} dBm each give IIP3 {iip3:.2f} dBm")
    for band in BANDS:
        print(f"p1db_{band}_dbm = {large[band][1]:.6g}")
    for band in BANDS:
        print(f"iip3_{band}_dbm = {large[band][3]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
