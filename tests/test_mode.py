# ----------------------------------------------------------------------------
# test_mode.py  Gain-step benches and the mode-change measurement
# ----------------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy as np
import pytest

from lna import bench, rf
import touchstone

CASES = Path(__file__).parent / "cases"

TONE_HZ      = 27e9
HIGH_VOLTS   = 0.2
LOW_VOLTS    = 0.1
SEGMENTS_NS  = (3.0, 4.0, 4.0)
UPPER        = 10 ** (0.2 / 20) - 1
LOWER        = 1 - 10 ** (-0.2 / 20)


def stepped_tone(tau_down_ns, tau_up_ns, lengths_ns=SEGMENTS_NS, step_ps=0.5):
    """A 27 GHz tone from 300 ns that drops to half at the first edge and recovers at the second."""
    time = np.arange(299e-9, (300 + sum(lengths_ns)) * 1e-9 + 1e-15, step_ps * 1e-12)
    down, up = (300 + np.cumsum(lengths_ns[:2])) * 1e-9
    amplitude = np.full_like(time, HIGH_VOLTS)
    falling = (time >= down) & (time < up)
    amplitude[falling] = LOW_VOLTS + (HIGH_VOLTS - LOW_VOLTS) * np.exp(-(time[falling] - down) / (tau_down_ns * 1e-9))
    rising = time >= up
    start = amplitude[falling][-1]
    amplitude[rising] = HIGH_VOLTS - (HIGH_VOLTS - start) * np.exp(-(time[rising] - up) / (tau_up_ns * 1e-9))
    amplitude[time < 300e-9] = 0.0
    return time, 0.05 + amplitude * np.sin(2 * math.pi * TONE_HZ * time + 0.7)


def expected_down_ns(tau_ns):
    return tau_ns * math.log((HIGH_VOLTS - LOW_VOLTS) / LOW_VOLTS / UPPER)


def expected_up_ns(tau_ns):
    return tau_ns * math.log((HIGH_VOLTS - LOW_VOLTS) / HIGH_VOLTS / LOWER)


# ----------------------------------------------------------------------------
# Settling after GL edges
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("tau_down, tau_up", [(0.3, 0.15), (0.15, 0.3)])
def test_settling_after_each_edge_has_a_known_time(tau_down, tau_up):
    time, wave = stepped_tone(tau_down, tau_up)
    amplitudes, settles = bench.mode_segments(time, wave, 300.0, SEGMENTS_NS)

    assert amplitudes == pytest.approx([HIGH_VOLTS, LOW_VOLTS, HIGH_VOLTS], rel=1e-3)
    assert settles[0] == pytest.approx(expected_down_ns(tau_down), abs=0.03)
    assert settles[1] == pytest.approx(expected_up_ns(tau_up), abs=0.03)


@pytest.mark.parametrize("tau_down, tau_up, worst", [(0.3, 0.1, "settle_low_ns"), (0.1, 0.3, "settle_high_ns")])
def test_mode_figures_take_the_slower_edge(tau_down, tau_up, worst):
    time, wave = stepped_tone(tau_down, tau_up)
    figures = bench.mode_figures(time, wave, 300.0, SEGMENTS_NS)

    assert figures["settle_max_ns"] == figures[worst]
    assert figures["settle_low_ns"] == pytest.approx(expected_down_ns(tau_down), abs=0.03)
    assert figures["settle_high_ns"] == pytest.approx(expected_up_ns(tau_up), abs=0.03)
    assert figures["gain_high_db"] == pytest.approx(bench.gain_db(HIGH_VOLTS), abs=0.01)
    assert figures["gain_low_db"] == pytest.approx(bench.gain_db(LOW_VOLTS), abs=0.01)
    assert figures["gain_high_again_db"] == pytest.approx(bench.gain_db(HIGH_VOLTS), abs=0.01)


def test_instant_step_settles_within_a_window():
    time, wave = stepped_tone(1e-4, 1e-4)
    _, settles = bench.mode_segments(time, wave, 300.0, SEGMENTS_NS)

    assert max(settles) < 2 * bench.ENVELOPE_CYCLES / TONE_HZ * 1e9


def test_slow_mode_change_fails_rather_than_settles_late():
    # About 7.5 ns to 0.2 dB, in a 4 ns segment
    time, wave = stepped_tone(2.0, 0.15)

    with pytest.raises(bench.BenchError):
        bench.mode_segments(time, wave, 300.0, SEGMENTS_NS)


def test_settling_past_half_the_segment_fails():
    # About 2.3 ns to 0.2 dB, within the 4 ns segment but past its middle
    time, wave = stepped_tone(0.15, 0.75)

    with pytest.raises(bench.BenchError):
        bench.mode_segments(time, wave, 300.0, SEGMENTS_NS)


def test_gain_that_never_settles_fails():
    time = np.arange(299e-9, 311e-9, 0.5e-12)
    amplitude = np.where(time < 300e-9, 0.0, 0.1 + 0.02 * (time - 300e-9) / 1e-9)
    wave = amplitude * np.sin(2 * math.pi * TONE_HZ * time)

    with pytest.raises(bench.BenchError):
        bench.mode_segments(time, wave, 300.0, SEGMENTS_NS)


def test_segment_shorter_than_the_fit_fails():
    time, wave = stepped_tone(0.1, 0.1, lengths_ns=(3.0, 1.0, 4.0))

    with pytest.raises(bench.BenchError):
        bench.mode_segments(time, wave, 300.0, (3.0, 1.0, 4.0))


def test_record_that_ends_early_fails():
    time, wave = stepped_tone(0.1, 0.1)
    keep = time < 309e-9

    with pytest.raises(bench.BenchError):
        bench.mode_segments(time[keep], wave[keep], 300.0, SEGMENTS_NS)


def test_record_a_rounding_error_short_still_reads():
    time, wave = stepped_tone(0.3, 0.15)
    keep = time < 311e-9
    time, wave = np.append(time[keep], 311e-9 * (1 - 1e-15)), np.append(wave[keep], wave[keep][-1])
    _, settles = bench.mode_segments(time, wave, 300.0, SEGMENTS_NS)

    assert settles[0] == pytest.approx(expected_down_ns(0.3), abs=0.03)


def test_no_tone_fails():
    time = np.arange(299e-9, 311e-9, 0.5e-12)

    with pytest.raises(bench.BenchError):
        bench.mode_segments(time, np.zeros_like(time), 300.0, SEGMENTS_NS)


def test_garbled_samples_fail():
    time, wave = stepped_tone(0.1, 0.1)
    wave[(time > 305e-9) & (time < 305.01e-9)] = np.nan

    with pytest.raises(bench.BenchError):
        bench.mode_segments(time, wave, 300.0, SEGMENTS_NS)


# ----------------------------------------------------------------------------
# GL driver
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("level", [2, -1, 0.5, "1"])
def test_drivers_refuse_another_gl(level):
    with pytest.raises(bench.BenchError):
        bench.drivers(16, 1.5, gl=level)


def gl_points(lines):
    source = next(line for line in lines if line.startswith("vgl "))
    pairs = re.findall(r"([-\d.e+]+)n\s+([-\d.e+]+)", source)
    return [(float(at), float(volts)) for at, volts in pairs]


def test_gl_toggles_from_low():
    points = gl_points(bench.drivers(16, 1.5, 1.0, gl=0, toggles_ns=(303.0, 307.0)))

    assert points == [(0.0, 0.0), (303.0, 0.0), (303.1, 1.5), (307.0, 1.5), (307.1, 0.0)]


def test_gl_toggles_from_high_after_the_supply_edge():
    points = gl_points(bench.drivers(16, 1.5, 1.0, gl=1, toggles_ns=(303.0,)))

    assert points == [(0.0, 0.0), (1.0, 0.0), (1.1, 1.5), (303.0, 1.5), (303.1, 0.0)]


def test_gl_toggle_inside_the_supply_edge_fails():
    with pytest.raises(bench.BenchError):
        bench.drivers(16, 1.5, 1.0, gl=1, toggles_ns=(1.05,))


def test_static_gl_without_toggles():
    lines = bench.drivers(16, 1.5, gl=1)

    assert "vgl glsrc 0 dc 1.5" in lines
    assert "rgl glsrc gl 1k" in lines


# ----------------------------------------------------------------------------
# Trim in high gain only
# ----------------------------------------------------------------------------

def conditions(tmp_path):
    return bench.Conditions("header.lib", "netlist.spice", str(tmp_path), "typical", 27.0, 1.5, 1.2)


def test_low_gain_amplifier_does_not_trim(tmp_path):
    amplifier = bench.Amplifier(conditions(tmp_path), gl=1)

    with pytest.raises(bench.BenchError):
        amplifier.trim()
    assert amplifier.runs == 0


def test_amplifier_refuses_another_gl(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.Amplifier(conditions(tmp_path), gl=2)


STEP_DB = 7.25


def fake_s21_db(self, code, temp, vdd, vdd1):
    self.calls.append(code)
    return bench.G_NOM_DB + 0.4 * (code - 20) - STEP_DB * self.gl


def test_low_bench_trims_in_high_gain_and_steps_down(tmp_path, monkeypatch, capsys):
    made = []
    original = bench.Amplifier.__init__

    def init(self, *args, **kwargs):
        original(self, *args, **kwargs)
        self.calls = []
        made.append(self)

    monkeypatch.setattr(bench.Amplifier, "__init__", init)
    monkeypatch.setattr(bench.Amplifier, "s21_db", fake_s21_db)
    monkeypatch.setattr(bench, "band_figures", lambda amplifier, code, codes: {"mode_gl": amplifier.gl})
    bench.bench_low(bench.Amplifier(conditions(tmp_path)))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())

    high, low = made
    assert (high.gl, low.gl) == (0, 1)
    assert printed["code"] == "20"
    assert low.calls == [20]
    assert float(printed["step_db"]) == pytest.approx(STEP_DB)
    assert float(printed["s21_db"]) == pytest.approx(bench.G_NOM_DB - STEP_DB)
    assert float(printed["s21_high_db"]) == pytest.approx(bench.G_NOM_DB)
    assert printed["mode_gl"] == "1"


# ----------------------------------------------------------------------------
# Output match
# ----------------------------------------------------------------------------

class SweptAmplifier:
    def __init__(self, tmp_path, path):
        self.conditions = conditions(tmp_path)
        self.path = path

    def sweep(self, code, temp, vdd, vdd1):
        return rf.read_touchstone(self.path)

    def noise_figure(self, code, temp, vdd, vdd1):
        return 3.25


def test_band_figures_read_s22_in_the_band(tmp_path):
    figures = bench.band_figures(SweptAmplifier(tmp_path, touchstone.folder() / "output_match.s2p"), 16, (0, 31))

    assert figures["s22_max_db"] == pytest.approx(-9.5, abs=1e-4)
    assert figures["s11_max_db"] == pytest.approx(-15.0, abs=1e-4)
    assert figures["s21_min_db"] == pytest.approx(20 * math.log10(8.0), abs=1e-4)
    assert figures["nf_db"] == 3.25


def test_band_figures_with_a_garbled_sweep_fail(tmp_path):
    with pytest.raises((bench.BenchError, rf.MeasurementError)):
        bench.band_figures(SweptAmplifier(tmp_path, touchstone.folder() / "garbled.s2p"), 16, (0, 31))


# ----------------------------------------------------------------------------
# Settling against the steady gain of each mode
# ----------------------------------------------------------------------------

def test_reference_gives_the_same_time_when_the_segment_has_settled():
    time, wave = stepped_tone(0.3, 0.15)
    figures = bench.mode_figures(time, wave, 300.0, SEGMENTS_NS, low_steady=LOW_VOLTS)
    assert figures["settle_low_ns"] == pytest.approx(expected_down_ns(0.3), abs=0.03)
    assert figures["settle_high_ns"] == pytest.approx(expected_up_ns(0.15), abs=0.03)


def test_slow_tail_off_the_steady_gain_fails():
    # Settles on itself within the segment, but 0.35 dB above the steady low gain
    time, wave = stepped_tone(0.3, 0.15)
    down, up = (300 + np.cumsum(SEGMENTS_NS[:2])) * 1e-9
    inside = (time >= down) & (time < up)
    wave[inside] = 0.05 + (wave[inside] - 0.05) * 10 ** (0.35 / 20)
    bench.mode_figures(time, wave, 300.0, SEGMENTS_NS)
    with pytest.raises(bench.BenchError):
        bench.mode_figures(time, wave, 300.0, SEGMENTS_NS, low_steady=LOW_VOLTS)


def test_reference_moves_the_settling_time_both_ways():
    time, wave = stepped_tone(0.3, 0.15)
    nearer = bench.mode_figures(time, wave, 300.0, SEGMENTS_NS, low_steady=LOW_VOLTS * 10 ** (0.15 / 20))
    farther = bench.mode_figures(time, wave, 300.0, SEGMENTS_NS, low_steady=LOW_VOLTS * 10 ** (-0.15 / 20))
    assert nearer["settle_low_ns"] < expected_down_ns(0.3) < farther["settle_low_ns"]


@pytest.mark.parametrize("reference", [0.0, -0.1, float("nan")])
def test_garbled_reference_fails(reference):
    time, wave = stepped_tone(0.3, 0.15)
    with pytest.raises(bench.BenchError):
        bench.mode_figures(time, wave, 300.0, SEGMENTS_NS, low_steady=reference)
