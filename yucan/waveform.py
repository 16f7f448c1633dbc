import numpy as np

from yucan.errors import YucanError


def _checked(time, values, least_points=8):
    time, values = np.asarray(time, float), np.asarray(values, float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < least_points:
        raise YucanError(f"a waveform needs at least {least_points} points of time and value")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise YucanError("a waveform holds NaN or infinite values")
    if np.any(np.diff(time) <= 0):
        raise YucanError("the time points of a waveform do not rise")
    return time, values


def ringing(time, values):
    """Peak deviation from the time-weighted mean over the whole record."""
    time, values = _checked(time, values)
    mean = np.trapezoid(values, time) / (time[-1] - time[0])
    return float(np.max(np.abs(values - mean)))


def tone_amplitude(time, values, hz):
    """Amplitude of one tone, from a record on a uniform grid that holds whole cycles of it."""
    time, values = _checked(time, values)
    step = np.diff(time)
    if np.ptp(step) > 1e-6 * step[0]:
        raise YucanError("tone amplitudes need a uniform time grid (linearize the transient first)")
    span = time[-1] - time[0] + step[0]
    cycles = span * hz
    if abs(cycles - round(cycles)) > 1e-3:
        raise YucanError(f"the record holds {cycles:.4f} cycles of {hz:g} Hz, not a whole number")
    phasor = np.exp(-2j * np.pi * hz * time)
    return float(2 * abs(np.sum(values * phasor)) / len(values))


def tone_phasor(time, values, hz):
    """Complex amplitude P of one tone, v = Re(P exp(j w t)) + offset, by least squares over the record.

    The record need not hold whole cycles, so a window can start and end where the bench settles and stops.
    """
    time, values = _checked(time, values)
    if not hz > 0 or (time[-1] - time[0]) * hz < 1:
        raise YucanError(f"a record of {time[-1] - time[0]:g} s holds less than one cycle of {hz:g} Hz")
    angle = 2 * np.pi * hz * time
    basis = np.column_stack([np.cos(angle), np.sin(angle), np.ones_like(time)])
    (cosine, sine, _), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return complex(cosine, -sine)
