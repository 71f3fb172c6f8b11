# ----------------------------------------------------------------------------
# test_trim.py  Trim code search against known gain laws
# ----------------------------------------------------------------------------

import math

import pytest

from lna import trim


class GainLaw:
    """S21 = offset + slope x + curvature (x - x8)(x - x24), x = 20 log10(fixed + code)."""

    def __init__(self, offset=-10.0, slope=1.2, curvature=0.0, fixed=trim.FIXED):
        self.offset = offset
        self.slope = slope
        self.curvature = curvature
        self.fixed = fixed
        self.calls = []

    def gain(self, code):
        level = 20 * math.log10(self.fixed + code)
        low = 20 * math.log10(self.fixed + trim.PROBE_LOW)
        high = 20 * math.log10(self.fixed + trim.PROBE_HIGH)
        return (self.offset + self.slope * level
                + self.curvature * (level - low) * (level - high))

    def __call__(self, code):
        assert isinstance(code, int)
        assert trim.CODE_MIN <= code <= trim.CODE_MAX
        assert code not in self.calls, f"code {code} measured twice"
        self.calls.append(code)
        return self.gain(code)


# ----------------------------------------------------------------------------
# Exact log law
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("slope", [1.2, 0.45, 2.7])
@pytest.mark.parametrize("code", [3, 16, 17, 29])
def test_exact_law_returns_the_target_code(slope, code):
    law = GainLaw(slope=slope)
    result = trim.search(law, law.gain(code))

    assert result.code == code
    assert result.error_db < 1e-9
    assert result.s21_db == pytest.approx(law.gain(code), abs=1e-12)
    assert result.clamped == 0
    assert list(result.measured) == [8, 24, code]
    assert law.calls == [8, 24, code]


def test_probe_code_is_not_measured_again():
    law = GainLaw()
    result = trim.search(law, law.gain(24))

    assert result.code == 24
    assert law.calls == [8, 24]
    assert result.measured == {8: law.gain(8), 24: law.gain(24)}


def test_other_fixed_current():
    law = GainLaw(slope=0.9, fixed=20)
    result = trim.search(law, law.gain(11), fixed=20)

    assert result.code == 11
    assert result.error_db < 1e-9


# ----------------------------------------------------------------------------
# Range limits
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("end, beyond", [(31, 1.0), (0, -1.0)])
def test_target_beyond_range_clamps(end, beyond):
    law = GainLaw()
    result = trim.search(law, law.gain(end) + beyond)

    assert result.code == end
    assert result.clamped == 1
    assert result.error_db == pytest.approx(1.0, abs=1e-9)
    assert law.calls == [8, 24, end]


def test_target_just_inside_range_is_not_clamped():
    law = GainLaw()
    result = trim.search(law, law.gain(30) + 0.05)

    assert result.code == 30
    assert result.clamped == 0


# ----------------------------------------------------------------------------
# Neighbour step
# ----------------------------------------------------------------------------

def test_curved_law_moves_to_the_neighbour():
    # The bow between the probes is -0.39 dB at code 15, so the two-point
    # line lands on 15 for a target at code 16.
    law = GainLaw(curvature=0.05)
    target = law.gain(16)
    result = trim.search(law, target)

    assert law.calls == [8, 24, 15, 16]
    assert result.measured[15] - target < -trim.HALF_STEP_DB
    assert result.code == 16
    assert result.error_db < 1e-9
    assert result.clamped == 0


def test_closer_first_code_is_kept():
    # 0.16 dB above code 16 misses by more than half a step, and code 17
    # lies 0.37 - 0.16 = 0.21 dB away on the other side.
    law = GainLaw()
    target = law.gain(16) + 0.16
    result = trim.search(law, target)

    assert law.calls == [8, 24, 16, 17]
    assert result.code == 16
    assert result.error_db == pytest.approx(0.16, abs=1e-9)


def test_gain_too_high_steps_down():
    law = GainLaw()
    target = law.gain(16) - 0.16
    result = trim.search(law, target)

    assert law.calls == [8, 24, 16, 15]
    assert result.code == 16


def test_neighbour_reuses_the_probe():
    law = GainLaw(curvature=0.05)
    target = law.gain(23) + 0.6 * (law.gain(24) - law.gain(23))
    result = trim.search(law, target)

    assert law.calls == [8, 24, 23]
    assert result.code == 24
    assert result.error_db == pytest.approx(law.gain(24) - target, abs=1e-12)


# ----------------------------------------------------------------------------
# Rejected laws and values
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("slope", [0.0, -1.2])
def test_flat_or_inverted_law_raises(slope):
    with pytest.raises(trim.TrimError):
        trim.search(GainLaw(slope=slope), 20.0)


def test_non_finite_probe_raises():
    def measure(code):
        return math.nan if code == 24 else 20.0

    with pytest.raises(trim.TrimError):
        trim.search(measure, 20.0)


def test_non_finite_trim_code_raises():
    law = GainLaw()

    def measure(code):
        return law(code) if code in (8, 24) else math.inf

    with pytest.raises(trim.TrimError):
        trim.search(measure, law.gain(16))


def test_nominal_gain_is_code_16():
    law = GainLaw(slope=1.7)
    assert trim.nominal_gain(law) == law.gain(16)
    assert law.calls == [16]
