import math

import numpy as np

from yucan import waveform
from yucan.bands import CENTRE_HZ
from yucan.errors import YucanError

# ONE TONE
# One tone at the passed band's centre from the 50 ohm source, each power a run of its own from the operating point:
# 60 ns at 5 ps steps, read by least squares over 30 to 60 ns. The gain at -60 dBm is the small-signal end, since
# at -50 dBm the Q-enhanced notch has already moved the gain; the power then steps up 2 dB at a time from -50 dBm
# until the gain has moved 1 dB.
SMALL_DBM = -60.0
POWERS_DBM = (SMALL_DBM,) + tuple(float(power) for power in range(-50, 12, 2))
STEP_S = 5e-12
START_S = 30e-9
STOP_S = 60e-9
SOURCE_OHMS = 50.0


def emf_volts(dbm):
    """Peak emf of a 50 ohm source that makes dbm available."""
    return math.sqrt(8 * SOURCE_OHMS * 1e-3 * 10 ** (dbm / 10))


def commands(source, band, dbm, output, delay_s=0.0):
    """One run of the tone: the source's amplitude, the transient and the output record."""
    return [f"alter @{source}[sin] = [ 0 {emf_volts(dbm):.6g} {CENTRE_HZ[band]:.9g} {delay_s:.6g} ]",
            f"tran {STEP_S:.6g} {STOP_S:.6g} {START_S:.6g} {STEP_S:.6g}",
            "linearize v(rfout)", f"wrdata {output} v(rfout)", "destroy all"]


def gain_db(time, rfout, band, dbm):
    """Transducer gain at one input power, from the output tone into the 50 ohm load."""
    points = round((STOP_S - START_S) / STEP_S) + 1
    if len(time) != points:
        raise YucanError(f"{len(time)} samples where {points} were expected")
    if abs(time[0] - START_S) > STEP_S / 2:
        raise YucanError(f"the record starts at {time[0]:g} s, not at {START_S:g} s")
    amplitude = abs(waveform.tone_phasor(time, rfout, CENTRE_HZ[band]))
    if not amplitude > 0:
        raise YucanError(f"no output tone at {dbm:g} dBm")
    return 20 * math.log10(2 * amplitude / emf_volts(dbm))


def sweep(measure, powers=POWERS_DBM):
    """Gains at rising powers, measure(dbm) each, up to the first that has moved 1 dB from the first."""
    gains = []
    for dbm in powers:
        gains.append(measure(dbm))
        if abs(gains[-1] - gains[0]) >= 1.0:
            break
    return powers[:len(gains)], np.array(gains)


def p1db_dbm(powers, gains):
    """Input power where the gain has moved 1 dB from its value at the lowest power, and whether it fell
    (compression) or rose (expansion) there, by linear interpolation between the two powers about it."""
    powers, gains = np.asarray(powers, dtype=float), np.asarray(gains, dtype=float)
    if len(powers) < 3 or len(gains) != len(powers) or not np.all(np.isfinite(gains)) or np.any(np.diff(powers) <= 0):
        raise YucanError("a compression sweep needs rising powers with a finite gain at each")
    departure = np.abs(gains - gains[0])
    beyond = np.nonzero(departure >= 1.0)[0]
    if not len(beyond):
        raise YucanError(f"the gain moves by less than 1 dB up to {powers[-1]:g} dBm")
    index = beyond[0]
    share = (1.0 - departure[index - 1]) / (departure[index] - departure[index - 1])
    kind = "compression" if gains[index] < gains[0] else "expansion"
    return float(powers[index - 1] + share * (powers[index] - powers[index - 1])), kind
