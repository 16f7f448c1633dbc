import math
from dataclasses import dataclass

from yucan.bands import BANDS, CODES, other
from yucan.errors import YucanError
from yucan.rf import rejection_db

MIN_S21_DB = 10.0
COARSE_STEP_MV = 100
FINE_STEP_MV = 25
FINE_SPAN_MV = 100

# The trim keeps VTUNE inside 10% to 90% of the supply, so that the notch keeps tuning range for drift.
WINDOW = (0.1, 0.9)


@dataclass(frozen=True)
class Score:
    s21_db: float
    rejection_db: float

    @property
    def gain_met(self):
        return self.s21_db >= MIN_S21_DB


@dataclass(frozen=True)
class Choice:
    code: int
    vtune: float
    s21_db: float
    rejection_db: float
    gain_met: bool


def trim(measure, vdd):
    """Choose CODE and VTUNE for each band.

    measure takes a list of points (band, code, vtune in volts) and returns, for each, the pair
    (S21 at 2.45 GHz, S21 at 2.6 GHz) in dB.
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

    # Choice
    choices = {}
    for band in BANDS:
        key = best(scores, band)
        _, code, mv = key
        found = scores[key]
        choices[band] = Choice(code, mv / 1000, found.s21_db, found.rejection_db, found.gain_met)
    return choices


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


def best(scores, band, code=None):
    """The point of highest rejection among those with enough S21, or among all when none has it.

    Ties go to the lower code, then the lower VTUNE.
    """
    keys = sorted(key for key in scores if key[0] == band and code in (None, key[1]))
    return max(keys, key=lambda key: (scores[key].gain_met, scores[key].rejection_db))
