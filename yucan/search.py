import math
from dataclasses import dataclass

from yucan.bands import BANDS, CODES, other
from yucan.errors import YucanError
from yucan.rf import rejection_db

MIN_S21_DB = 10.0
MIN_K = 1.0
COARSE_STEP_MV = 100
FINE_STEP_MV = 25
FINE_SPAN_MV = 100

# The trim keeps VTUNE inside 10% to 90% of the supply, so that the notch keeps tuning range for drift.
WINDOW = (0.1, 0.9)

# Candidates of each band that the stability check may pass over before the trim gives up
CHECK_LIMIT = 16


@dataclass(frozen=True)
class Score:
    s21_db: float
    rejection_db: float

    @property
    def gain_met(self):
        return self.s21_db >= MIN_S21_DB


@dataclass(frozen=True)
class Stability:
    k: float | None  # least Rollett K of the sweep; None where the margin alone failed the point
    siemens: float   # net conductance of the notch node at its resonance
    hz: float


@dataclass(frozen=True)
class Choice:
    code: int
    vtune: float
    s21_db: float
    rejection_db: float
    gain_met: bool
    stability: Stability | None = None
    passed_over: tuple = ()  # (code, vtune, rejection_db, Stability) of better candidates that were not stable


def trim(measure, vdd, check):
    """Choose CODE and VTUNE for each band.

    measure takes a list of points (band, code, vtune in volts) and returns, for each, the pair
    (S21 at 2.45 GHz, S21 at 2.6 GHz) in dB. check takes a list of points and returns a Stability for each.
    """
    low_mv, high_mv = (round(share * vdd * 1000) for share in WINDOW)
    first_mv = -(-low_mv // COARSE_STEP_MV) * COARSE_STEP_MV

    # Coarse grid
    coarse = [(band, code, mv) for band in BANDS for code in CODES for mv in range(first_mv, high_mv + 1, COARSE_STEP_MV)]
    scores = score(measure, coarse)

    # Fine grid around each code's best
    fine = []
    for band in BANDS:
        for code in CODES:
            _, _, centre = best(scores, band, code)
            for mv in range(centre - FINE_SPAN_MV, centre + FINE_SPAN_MV + 1, FINE_STEP_MV):
                if low_mv <= mv <= high_mv and (band, code, mv) not in scores:
                    fine.append((band, code, mv))
    scores |= score(measure, fine)

    return guarded(scores, check)


def guarded(scores, check):
    """The best stable candidate of each band. Each round checks the next candidate of every band still open."""
    ranked = {band: ranking(scores, band)[:CHECK_LIMIT] for band in BANDS}
    accepted, passed_over = {}, {band: [] for band in BANDS}
    while len(accepted) < len(BANDS):
        pending = [band for band in BANDS if band not in accepted]
        for band in pending:
            if len(passed_over[band]) == len(ranked[band]):
                raise YucanError(unstable_message(band, passed_over[band]))
        keys = [ranked[band][len(passed_over[band])] for band in pending]

        found = list(check([(band, code, mv / 1000) for band, code, mv in keys]))
        if len(found) != len(keys):
            raise YucanError(f"the stability check returned {len(found)} results for {len(keys)} points")
        for key, stability in zip(keys, found):
            if is_stable(key, stability):
                accepted[key[0]] = (key, stability)
            else:
                passed_over[key[0]].append((key, stability))

    choices = {}
    for band in BANDS:
        (_, code, mv), stability = accepted[band]
        found = scores[(band, code, mv)]
        over = tuple((key[1], key[2] / 1000, scores[key].rejection_db, passed) for key, passed in passed_over[band])
        choices[band] = Choice(code, mv / 1000, found.s21_db, found.rejection_db, found.gain_met, stability, over)
    return choices


def is_stable(key, stability):
    """K above MIN_K and a positive margin. A check that gives no number for either cannot decide, and fails."""
    band, code, mv = key
    where = f"{band}, code {code}, VTUNE {mv} mV"
    if not isinstance(stability, Stability):
        raise YucanError(f"the stability check gave no result at {where}")
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in (stability.siemens, stability.hz)):
        raise YucanError(f"the stability check gave no notch-node margin at {where}")
    if stability.siemens <= 0:
        return False
    if not isinstance(stability.k, (int, float)) or math.isnan(stability.k):
        raise YucanError(f"the stability check gave no Rollett K at {where}")
    return stability.k > MIN_K


def unstable_message(band, passed_over):
    (_, code, mv), stability = passed_over[0]
    k = "not run" if stability.k is None else f"{stability.k:.3g}"
    return (f"{band}: none of the {len(passed_over)} points of highest rejection is stable (K above {MIN_K:g} and a "
            f"positive notch-node margin); the best, code {code} at VTUNE {mv} mV, has a margin of "
            f"{1000 * stability.siemens:.3g} mS at {stability.hz / 1e9:.4g} GHz and K {k}")


def score(measure, points):
    if not points:
        return {}
    pairs = list(measure([(band, code, mv / 1000) for band, code, mv in points]))
    if len(pairs) != len(points):
        raise YucanError(f"the sweep returned {len(pairs)} results for {len(points)} points")

    scores = {}
    for (band, code, mv), pair in zip(points, pairs):
        passed, rejected = pair[BANDS.index(band)], pair[BANDS.index(other(band))]
        if not (math.isfinite(passed) and math.isfinite(rejected)):
            raise YucanError(f"S21 is not a number at {band}, code {code}, VTUNE {mv} mV")
        scores[(band, code, mv)] = Score(passed, rejection_db(passed, rejected))
    return scores


def ranking(scores, band, code=None):
    """Points of highest rejection first, those with enough S21 ahead of the rest.

    Ties go to the lower code, then the lower VTUNE.
    """
    keys = sorted(key for key in scores if key[0] == band and code in (None, key[1]))
    return sorted(keys, key=lambda key: (scores[key].gain_met, scores[key].rejection_db), reverse=True)


def best(scores, band, code=None):
    return ranking(scores, band, code)[0]
