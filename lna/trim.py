# ----------------------------------------------------------------------------
# trim.py  Gain trim code search
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass, field

FIXED          = 5
CODE_MIN       = 0
CODE_MAX       = 31
PROBE_LOW      = 8
PROBE_HIGH     = 24
NOMINAL_CODE   = 16
HALF_STEP_DB   = 0.15


class TrimError(Exception):
    """The trim search cannot give a trustworthy code."""


@dataclass
class TrimResult:
    code:      int
    s21_db:    float
    error_db:  float
    clamped:   int
    measured:  dict = field(default_factory=dict)


def level_db(code, fixed=FIXED):
    """Return 20 log10 of the DAC current in units, (fixed + code)."""
    return 20.0 * math.log10(fixed + code)


def nominal_gain(measure):
    """Return S21 (dB) at the nominal code, the target for the trim."""
    value = float(measure(NOMINAL_CODE))
    if not math.isfinite(value):
        raise TrimError(f"S21 at code {NOMINAL_CODE} is {value}")
    return value


def search(measure, target_db, fixed=FIXED):
    """Find the code whose S21 (dB at 27 GHz) is closest to ``target_db``.

    ``measure(code)`` returns S21 in dB. The gain is taken as linear in
    20 log10(fixed + code) between two probe codes, the code for the target
    is interpolated, measured, and if it misses by more than half a step the
    neighbour on the side of the error is measured as well. No code is
    measured twice.

    ``clamped`` is 1 when the interpolated code fell outside 0..31 and the
    kept code is the end of the range it was limited to.
    """
    if not math.isfinite(target_db):
        raise TrimError(f"target of {target_db} dB")
    measured = {}

    def take(code):
        if code not in measured:
            value = float(measure(code))
            if not math.isfinite(value):
                raise TrimError(f"S21 at code {code} is {value}")
            measured[code] = value
        return measured[code]

    # Probe both ends
    low = take(PROBE_LOW)
    high = take(PROBE_HIGH)
    slope = (high - low) / (level_db(PROBE_HIGH, fixed) - level_db(PROBE_LOW, fixed))
    if not (math.isfinite(slope) and slope > 0):
        raise TrimError(
            f"gain does not rise with code: {low:.4f} dB at {PROBE_LOW}, "
            f"{high:.4f} dB at {PROBE_HIGH}")

    # Interpolate in DAC level
    level = level_db(PROBE_LOW, fixed) + (target_db - low) / slope
    if level > level_db(CODE_MAX, fixed):
        code, limit = CODE_MAX, CODE_MAX
    elif level < level_db(CODE_MIN, fixed):
        code, limit = CODE_MIN, CODE_MIN
    else:
        exact = 10.0 ** (level / 20.0) - fixed
        code = min(max(math.floor(exact + 0.5), CODE_MIN), CODE_MAX)
        limit = None

    # Measure, then try the neighbour
    gain = take(code)
    error = gain - target_db
    if abs(error) > HALF_STEP_DB:
        neighbour = code - 1 if error > 0 else code + 1
        if CODE_MIN <= neighbour <= CODE_MAX:
            other = take(neighbour)
            if abs(other - target_db) < abs(error):
                code, gain, error = neighbour, other, other - target_db

    return TrimResult(
        code=code,
        s21_db=gain,
        error_db=abs(error),
        clamped=int(code == limit),
        measured=measured,
    )
