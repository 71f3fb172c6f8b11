# ----------------------------------------------------------------------------
# test_intercept.py  Two-tone products and intercept fit
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from lna import intercept

WINDOW  = intercept.WINDOW_NS * 1e-9
LENGTH  = 13e-9
GAIN    = 10.0
IIP3    = -12.0


def matched_amplitude(dbm):
    return math.sqrt(2 * 50 * 1e-3 * 10 ** (dbm / 10))


def cubic_output(dbm, low=intercept.F_LOW, high=intercept.F_HIGH, seed=1):
    """Two tones of dbm each through y = a x + b x^3, on an uneven time grid.

    For this cubic the input intercept amplitude is sqrt(4 a / (3 |b|)).
    """
    a = GAIN
    b = -4 * a / (3 * matched_amplitude(IIP3) ** 2)
    steps = np.random.default_rng(seed).uniform(0.3e-12, 0.6e-12, int(LENGTH / 0.4e-12))
    time = np.cumsum(steps)
    time = time[time <= LENGTH]
    amplitude = matched_amplitude(dbm)
    x = amplitude * (np.cos(2 * np.pi * low * time) + np.cos(2 * np.pi * high * time + 0.7))
    return time, a * x + b * x ** 3


def sweep(powers=(-46.0, -42.0, -38.0), **options):
    return [intercept.measure(*cubic_output(dbm, **options), dbm, WINDOW) for dbm in powers]


def test_cubic_gives_its_closed_form_intercept():
    result = intercept.intercept(sweep())

    assert result["im3_slope"] == pytest.approx(3.0, abs=0.02)
    assert result["tone_slope"] == pytest.approx(1.0, abs=0.02)
    assert result["gain_db"] == pytest.approx(20 * math.log10(GAIN), abs=0.05)
    assert result["iip3_dbm"] == pytest.approx(IIP3, abs=0.1)
    assert result["oip3_dbm"] == pytest.approx(IIP3 + 20 * math.log10(GAIN), abs=0.15)


def test_products_sit_on_their_bins():
    bins = intercept.tone_bins(intercept.F_LOW, intercept.F_HIGH, WINDOW)

    assert bins == {"low": 269, "high": 271, "im3_low": 267, "im3_high": 273}


def test_linear_output_has_no_clear_product():
    time, _ = cubic_output(-40.0)
    amplitude = matched_amplitude(-40.0)
    linear = GAIN * amplitude * (np.cos(2 * np.pi * intercept.F_LOW * time)
                                 + np.cos(2 * np.pi * intercept.F_HIGH * time + 0.7))
    with pytest.raises(intercept.InterceptError, match="empty bins"):
        intercept.measure(time, linear, -40.0, WINDOW)


@pytest.mark.parametrize("low, high", [(26.95e9, 27.05e9), (26.9e9, 27.0e9), (26.9e9, 27.15e9)])
def test_tones_off_the_window_fail(low, high):
    time, output = cubic_output(-40.0, low=low, high=high)
    with pytest.raises(intercept.InterceptError):
        intercept.measure(time, output, -40.0, WINDOW, low=low, high=high)


def test_garbled_waveform_fails():
    time, output = cubic_output(-40.0)
    output[len(output) // 2] = np.nan
    with pytest.raises(intercept.InterceptError, match="not finite"):
        intercept.measure(time, output, -40.0, WINDOW)


def test_noise_that_buries_the_products_fails():
    time, output = cubic_output(-46.0)
    output = output + np.random.default_rng(2).normal(0, 2e-3, len(output))
    with pytest.raises(intercept.InterceptError, match="empty bins"):
        intercept.measure(time, output, -46.0, WINDOW)


def test_short_waveform_fails():
    time, output = cubic_output(-40.0)
    keep = time < 8e-9
    with pytest.raises(intercept.InterceptError, match="window"):
        intercept.measure(time[keep], output[keep], -40.0, WINDOW)


def test_one_power_is_no_fit():
    with pytest.raises(intercept.InterceptError):
        intercept.intercept(sweep(powers=(-40.0,)))
