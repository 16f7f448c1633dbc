from dataclasses import dataclass

import numpy as np

from yucan import spice
from yucan.errors import YucanError

PROBE = "ikick"
NODE = "notch"

# The core and its coils are placed here by hand, so that the kick and the probe can reach the notch node.
# The tail reference follows temperature and not IREF, so a tail above its code is made by drawing more current
# out of the NR source. The net keeps the name that the layout gives it in the extracted core.
TAIL_SINK = "itailhigh"
TAIL_NODE = "xcore.xnegres_src"

RIG = [
    "vport1 rfsrc 0 dc 0",
    "xcore rfin rfout vdd vss iref vtune band code1 code0 qen lga gate source tank notch l1a l1b vrf vrn yucan_core",
    "xcoils lga gate source tank notch l1a l1b vrf vrn vss coils",
    f"{PROBE} 0 {NODE} dc 0 pulse(0 1m 2n 10p 10p 100p 1)",
    f"{TAIL_SINK} {TAIL_NODE} 0 dc 0",
]
LOW_HZ, HIGH_HZ = 1e9, 6e9
POINTS = 1001
SWEEP = f"ac lin {POINTS} {LOW_HZ:g} {HIGH_HZ:g}"


@dataclass(frozen=True)
class Resonance:
    hz: float
    siemens: float


# PROBE RUN

def probe_commands(output):
    """1 A AC into the notch node from the kick's own source, so that Y = 1 / v(notch)."""
    return [f"alter {PROBE} acmag=1", SWEEP, f"wrdata {output} v({NODE})", "destroy all"]


def read_probe(path):
    """Frequency and admittance of the notch node from one probe run."""
    frequency, (voltage,) = spice.read_wrdata(path, 1)
    if len(frequency) != POINTS or not np.allclose(frequency[[0, -1]], [LOW_HZ, HIGH_HZ], rtol=1e-9, atol=0):
        raise YucanError(f"{path}: expected {POINTS} points from {LOW_HZ:g} to {HIGH_HZ:g} Hz")
    if np.any(voltage == 0):
        raise YucanError(f"{path}: the notch node does not move, so it has no admittance")
    return frequency, 1 / voltage


# RESONANCES

def resonances(frequency, admittance):
    """Every zero crossing of the susceptance from negative to positive with rising frequency.

    Each crossing and its conductance are interpolated linearly between the two points around it.
    """
    try:
        frequency = np.asarray(frequency, float)
        admittance = np.asarray(admittance, complex)
    except (TypeError, ValueError):
        raise YucanError("an admittance sweep holds something that is not a number") from None
    if frequency.ndim != 1 or frequency.shape != admittance.shape or len(frequency) < 2:
        raise YucanError("an admittance sweep needs at least two points of frequency and admittance")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(admittance))):
        raise YucanError("an admittance sweep holds NaN or infinite values")
    if np.any(np.diff(frequency) <= 0):
        raise YucanError("the frequencies of an admittance sweep do not rise")

    susceptance, conductance = admittance.imag, admittance.real

    # Points of exactly zero susceptance are stepped over, so that a sweep that touches zero and turns back
    # has no crossing, and one that passes through a zero point crosses there.
    signed = np.flatnonzero(susceptance)
    found = []
    for below, above in zip(signed[:-1], signed[1:]):
        if not susceptance[below] < 0 < susceptance[above]:
            continue
        if above > below + 1:
            found.append(Resonance(float(frequency[below + 1]), float(conductance[below + 1])))
            continue
        share = -susceptance[below] / (susceptance[above] - susceptance[below])
        hz = frequency[below] + share * (frequency[above] - frequency[below])
        siemens = conductance[below] + share * (conductance[above] - conductance[below])
        found.append(Resonance(float(hz), float(siemens)))
    return found


def least(found):
    """The resonance of least conductance, or None where there is no resonance."""
    return min(found, key=lambda resonance: resonance.siemens, default=None)


def worst(margins):
    """The (case, resonance) of least conductance among (case, resonance or None) pairs.

    A case with no resonance has none to hold and is passed over. If no case has one, the sweep shows nothing.
    """
    held = [(case, resonance) for case, resonance in margins if resonance is not None]
    if not held:
        raise YucanError(f"no case has a parallel resonance of the notch node from {LOW_HZ:g} to {HIGH_HZ:g} Hz")
    return min(held, key=lambda pair: pair[1].siemens)
