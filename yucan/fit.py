import math

import numpy as np

from yucan.errors import YucanError


def omega_of(frequency):
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or len(frequency) < 4 or np.any(frequency <= 0) or not np.all(np.isfinite(frequency)):
        raise YucanError("a fit needs at least four positive frequencies")
    return 2 * np.pi * frequency


def finite(name, values, length=None):
    values = np.asarray(values)
    if not np.all(np.isfinite(values)):
        raise YucanError(f"{name}: not a finite number in the data")
    if length is not None and len(values) != length:
        raise YucanError(f"{name}: {len(values)} values where {length} were expected")
    return values


# TWO-PORT

def admittance(z11, z12, z21, z22):
    """Y of the tank and notch nodes from their impedance matrix, one 2x2 matrix for each frequency."""
    z = np.moveaxis(np.array([z11, z12, z21, z22], dtype=complex).reshape(2, 2, -1), -1, 0)
    finite("impedance matrix", z)
    if np.any(np.abs(np.linalg.det(z)) < 1e-30):
        raise YucanError("the impedance matrix is singular")
    return np.linalg.inv(z)


def pi_network(y):
    """Tank shunt, series branch and notch shunt admittances of a pi network from its Y matrix."""
    branch = -0.5 * (y[:, 0, 1] + y[:, 1, 0])
    return y[:, 0, 0] - branch, branch, y[:, 1, 1] - branch


# ELEMENTS

def solve(columns, target):
    """Least squares with each column scaled to unit norm first, since w^2 and 1 differ by 1e20."""
    basis = np.column_stack(columns)
    norms = np.linalg.norm(basis, axis=0)
    if np.any(norms == 0):
        raise YucanError("a fit has an empty column")
    scaled, *_ = np.linalg.lstsq(basis / norms, target, rcond=None)
    return scaled / norms


def series_rlc(frequency, impedance):
    """R, L and C of a series branch: Re Z = R and w Im Z = L w^2 - 1/C.

    An L whose reactance is under 2% of the C's at the middle frequency is taken as none. Left in, a few pH
    with an ohm or two gave a time constant under a picosecond that stopped the model's transient runs.
    """
    omega = omega_of(frequency)
    impedance = finite("series impedance", np.asarray(impedance, dtype=complex), len(omega))
    inductance, elastance = solve([omega ** 2, -np.ones_like(omega)], omega * impedance.imag)
    if elastance <= 0:
        raise YucanError("the series branch has no capacitance")
    middle = np.mean(omega)
    if inductance * middle < 0.02 * elastance / middle:
        inductance = 0.0
    return float(np.mean(impedance.real)), float(inductance), float(1 / elastance)


def shunt_with_coil(frequency, values):
    """G, C, L and R of G + jwC in parallel with a coil L in series with its loss R.

    G and R are told apart only by their frequency dependence (a constant against R/(w L)^2), so R is held at
    zero where the data would make it negative.
    """
    omega = omega_of(frequency)
    values = finite("shunt admittance", np.asarray(values, dtype=complex), len(omega))

    def linear_part(inductance, resistance):
        return shunt_given_coil(frequency, values, inductance, resistance)

    def residual(parameters):
        inductance, resistance = parameters
        conductance, capacitance = linear_part(inductance, resistance)
        error = conductance + 1j * omega * capacitance + 1 / (resistance + 1j * omega * inductance) - values
        return np.concatenate([error.real, error.imag]) / np.max(np.abs(values))

    # w Im Y = C w^2 - 1/L, for a start with R = 0
    capacitance, reciprocal = solve([omega ** 2, -np.ones_like(omega)], omega * values.imag)
    middle = np.mean(omega)
    if reciprocal <= 0 or reciprocal / middle < 0.01 * abs(capacitance) * middle:
        raise YucanError("the shunt admittance has no coil resonating near the band")
    start = np.array([1 / reciprocal, 0.1 * omega.mean() / reciprocal])

    inductance, resistance = gauss_newton(residual, start)
    if resistance < 0:
        inductance, = gauss_newton(lambda parameters: residual([parameters[0], 0.0]), start[:1])
        resistance = 0.0
    if inductance <= 0:
        raise YucanError("the shunt coil came out negative")
    conductance, capacitance = linear_part(inductance, resistance)
    return conductance, capacitance, float(inductance), float(resistance)


def shunt_given_coil(frequency, values, inductance, resistance):
    """G and C of G + jwC in parallel with a known coil."""
    omega = omega_of(frequency)
    rest = finite("shunt admittance", np.asarray(values, dtype=complex), len(omega)) - 1 / (resistance + 1j * omega * inductance)
    return float(np.mean(rest.real)), float(np.dot(rest.imag, omega) / np.dot(omega, omega))


def gauss_newton(residual, start, iterations=50):
    """Damped Gauss-Newton on a real residual vector, with relative steps for the derivatives."""
    parameters = np.array(start, dtype=float)
    damping = 1e-3
    cost = np.sum(residual(parameters) ** 2)
    for _ in range(iterations):
        steps = 1e-6 * np.maximum(np.abs(parameters), 1e-15)
        base = residual(parameters)
        jacobian = np.column_stack([(residual(parameters + step * unit) - base) / step
                                    for step, unit in zip(steps, np.eye(len(parameters)))])
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ base
        while True:
            change = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-300), -gradient)
            trial = parameters + change
            trial_cost = np.sum(residual(trial) ** 2)
            if trial_cost <= cost or damping > 1e12:
                break
            damping *= 10
        if trial_cost > cost:
            break
        converged = np.all(np.abs(change) <= 1e-10 * np.maximum(np.abs(parameters), 1e-300))
        parameters, cost, damping = trial, trial_cost, max(damping / 10, 1e-9)
        if converged:
            break
    return parameters


# INPUT STAGE

def series_rl(frequency, impedance):
    """R and L of a coil with its loss: Re Z and Im Z / w, averaged."""
    omega = omega_of(frequency)
    impedance = finite("coil impedance", np.asarray(impedance, dtype=complex), len(omega))
    inductance = float(np.mean(impedance.imag / omega))
    if inductance <= 0:
        raise YucanError("the degeneration is not inductive")
    return float(np.mean(impedance.real)), inductance


def shunt_capacitance(frequency, admittance_values):
    """C of an admittance that is mostly jwC: Im Y / w, averaged."""
    omega = omega_of(frequency)
    values = finite("admittance", np.asarray(admittance_values, dtype=complex), len(omega))
    capacitance = float(np.mean(values.imag / omega))
    if capacitance <= 0:
        raise YucanError("the admittance is not capacitive")
    return capacitance


def input_drain(omega, gm, rin, lin, cin, cgs, ls, rs, rbias, source_ohms):
    """Drain current for 1 V of source emf through the model's input stage: the source and the gate path in series
    to the gate, rbias from the gate, Cgs to the source and the degeneration from there, with gm of vgs."""
    path = source_ohms + rin + 1j * omega * lin + 1 / (1j * omega * cin)
    degeneration = rs + 1j * omega * ls
    ygs = 1j * omega * cgs
    vgs = 1 / (path * ((1 + degeneration * (ygs + gm)) * (1 / path + 1 / rbias) + ygs))
    return gm * vgs


def transconductance(omega, drain, stage):
    """gm for which the input stage gives the drain current's magnitude, in the mean of dB over the points given.

    stage(omega, gm) is the stage's drain current for 1 V of emf, which rises with gm. On transistors the tuned load
    feeds back into the input through Cgd, so drain over the pair's own vgs scatters by about 10% over the band and
    does not give the gain from RFIN.
    """
    omega = np.asarray(omega, dtype=float)
    drain = finite("drain current", np.asarray(drain, dtype=complex), len(omega))
    if len(omega) == 0 or np.any(drain == 0):
        raise YucanError("no drain current to fit")

    def excess(gm):
        return float(np.mean(20 * np.log10(np.abs(stage(omega, gm)) / np.abs(drain))))

    low, high = 1e-5, 10.0
    if excess(low) > 0 or excess(high) < 0:
        raise YucanError("no transconductance from 10 uS to 10 S gives the drain current")
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if excess(middle) < 0 else (low, middle)
    return math.sqrt(low * high)


def polynomial_ratios(x, y):
    """a2/a1 and a3/a1 of y = a0 + a1 x + a2 x^2 + a3 x^3 about x = 0, from a sweep that spans both signs of x."""
    x = finite("sweep", np.asarray(x, dtype=float))
    y = finite("sweep response", np.asarray(y, dtype=float), len(x))
    if len(x) < 5 or x.min() >= 0 or x.max() <= 0:
        raise YucanError("a cubic fit needs at least five points on both sides of the bias")
    a3, a2, a1, _ = np.polyfit(x, y, 3)
    if a1 == 0:
        raise YucanError("the sweep has no slope at the bias")
    return float(a2 / a1), float(a3 / a1)


# OUTPUT

def follower(frequency, runs):
    """Open-circuit gain A and output resistance R of the follower, from v(out)/v(tank) = A / (1 + R Y_load).

    runs holds (ratio, load admittance) for two loads or more, since one load cannot tell A from R. R comes
    from a search, and A then in closed form.
    """
    omega_of(frequency)
    if len(runs) < 2:
        raise YucanError("the follower needs runs into two loads")
    targets, loads = [], []
    for ratio, load in runs:
        targets.append(np.abs(finite("follower ratio", np.asarray(ratio, dtype=complex), len(frequency))))
        loads.append(finite("load admittance", np.asarray(load, dtype=complex), len(frequency)))
    target, load = np.concatenate(targets), np.concatenate(loads)

    def gain_for(resistance):
        shape = 1 / np.abs(1 + resistance * load)
        return float(np.dot(shape, target) / np.dot(shape, shape)), shape

    def cost(resistance):
        gain, shape = gain_for(resistance)
        return float(np.sum((gain * shape - target) ** 2))

    coarse = np.linspace(0, 500, 1001)
    best = coarse[int(np.argmin([cost(resistance) for resistance in coarse]))]
    fine = np.linspace(max(best - 0.5, 0), best + 0.5, 1001)
    best = fine[int(np.argmin([cost(resistance) for resistance in fine]))]
    return gain_for(best)[0], float(best)


def polynomial(x, y, degree):
    """Coefficients from the constant term up."""
    x = finite("abscissa", np.asarray(x, dtype=float))
    y = finite("ordinate", np.asarray(y, dtype=float), len(x))
    if len(x) <= degree:
        raise YucanError(f"a polynomial of degree {degree} needs more than {degree} points")
    return [float(value) for value in np.polyfit(x, y, degree)[::-1]]


# LARGE SIGNAL

SWING_TERMS = 3


def swing_law(amplitudes, admittances, omega):
    """gs1 to gs3 and cs1 to cs3 of Y(A) = Y0 + sum over n of (gsn + j w csn) A^(2n), by least squares over the
    amplitudes of one node's swing, with Y0 the law's own small-signal end."""
    amplitudes = finite("amplitudes", np.asarray(amplitudes, dtype=float))
    admittances = finite("admittances", np.asarray(admittances, dtype=complex), len(amplitudes))
    if len(amplitudes) < 5 or np.any(amplitudes <= 0) or len(np.unique(amplitudes)) != len(amplitudes):
        raise YucanError("a swing law needs five or more distinct positive amplitudes")
    if not omega > 0:
        raise YucanError("a swing law needs its angular frequency")
    square = amplitudes ** 2
    basis = np.column_stack([square ** power for power in range(SWING_TERMS + 1)]).astype(complex)
    terms, *_ = np.linalg.lstsq(basis, admittances, rcond=None)
    law = {}
    for power, term in enumerate(terms[1:], 1):
        law |= {f"gs{power}": float(term.real), f"cs{power}": float(term.imag / omega)}
    return law


def gain_law(amplitudes, gains):
    """fs1 and fs2 of a gain a (1 + fs1 A^2 + fs2 A^4) against the amplitude at its input, by least squares."""
    amplitudes = finite("amplitudes", np.asarray(amplitudes, dtype=float))
    gains = finite("gains", np.asarray(gains, dtype=float), len(amplitudes))
    if len(amplitudes) < 4 or np.any(amplitudes <= 0) or len(np.unique(amplitudes)) != len(amplitudes):
        raise YucanError("a gain law needs four or more distinct positive amplitudes")
    square = amplitudes ** 2
    (small, first, second), *_ = np.linalg.lstsq(np.column_stack([np.ones_like(square), square, square ** 2]), gains,
                                                 rcond=None)
    if not small > 0:
        raise YucanError("a gain law needs a gain at small amplitude")
    return {"fs1": float(first / small), "fs2": float(second / small)}


# TWO TONES

def iip3_dbm(input_dbm, fundamental, intermod):
    """Input IP3 from the output tone amplitudes at one input level: Pin + (P1 - P3)/2."""
    if not (fundamental > 0 and intermod > 0):
        raise YucanError("a two-tone run needs both a fundamental and an intermodulation tone")
    return float(input_dbm + (20 * np.log10(fundamental) - 20 * np.log10(intermod)) / 2)
