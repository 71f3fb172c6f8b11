# ----------------------------------------------------------------------------
# intercept.py  Two-tone third-order intercept at 27 GHz
# ----------------------------------------------------------------------------

import math
import os
import sys

import numpy as np
from scipy.interpolate import CubicSpline

from lna import bench, compression, rf

F_LOW          = 26.9e9
F_HIGH         = 27.1e9
WINDOW_NS      = 10.0
LEAD_IN_NS     = 5.0
PACE_PS        = 0.5
GRID_HZ        = 1e12
POWERS_DBM     = (-42.0, -39.0, -36.0)

# The empty bins hold about -90 dBc of the simulator's own error. A product
# 15 dB above them is read to within about 1.5 dB, and a weaker one is refused.
CLEAR_DB       = 15.0
FLOOR_BINS     = 12
TABLE_FILE     = "iip3.csv"
PROBES         = ["v(rfout)", "v(xlna.vbias)"]


class InterceptError(Exception):
    """A two-tone run whose products cannot be read with confidence."""


# ----------------------------------------------------------------------------
# Spectrum of the analysis window
# ----------------------------------------------------------------------------

def whole_cycles(frequency, window):
    cycles = frequency * window
    return abs(cycles - round(cycles)) < 1e-6 and round(cycles) > 0


def tone_bins(low, high, window):
    """Bins of the two tones and of their third-order products in a window of the given length.

    Every tone and the spacing must run a whole number of cycles in the
    window, so that no product leaks into its neighbours.
    """
    spacing = high - low
    for name, frequency in (("spacing", spacing), ("lower tone", low), ("upper tone", high)):
        if not whole_cycles(frequency, window):
            raise InterceptError(f"the {name} of {frequency / 1e9:g} GHz runs "
                                 f"{frequency * window:g} cycles in {window * 1e9:g} ns")
    low_bin, high_bin = round(low * window), round(high * window)
    return {"low": low_bin, "high": high_bin,
            "im3_low": 2 * low_bin - high_bin, "im3_high": 2 * high_bin - low_bin}


def spectrum(time, values, window, rate=GRID_HZ):
    """Amplitude of each bin over the last window, from a spline through the simulator's points."""
    time, index = np.unique(np.asarray(time, dtype=float), return_index=True)
    values = np.asarray(values, dtype=float)[index]
    if not np.all(np.isfinite(values)) or not np.all(np.isfinite(time)):
        raise InterceptError("the waveform holds values that are not finite")
    start = time[-1] - window
    if time[0] > start:
        raise InterceptError(f"the waveform covers {(time[-1] - time[0]) * 1e9:g} ns, "
                             f"less than the {window * 1e9:g} ns window")

    count = int(round(window * rate))
    grid = start + np.arange(count) / rate
    inside = time >= start - 10 / rate
    if np.count_nonzero(inside) < count / 4:
        raise InterceptError(f"{np.count_nonzero(inside)} points in the window, too few for a spline")
    samples = CubicSpline(time[inside], values[inside])(grid)
    return np.abs(np.fft.rfft(samples)) * 2 / count


def products(amplitudes, bins, clear_db=CLEAR_DB, floor_bins=FLOOR_BINS):
    """Tone and third-order amplitudes, and the floor of the empty bins around them.

    The window holds two cycles of the spacing, so every product of the two
    tones falls on an odd bin offset from the lower tone and the bins between
    them stay empty. A product less than clear_db above the highest empty bin
    is no clear tone.
    """
    if (bins["high"] - bins["low"]) % 2:
        raise InterceptError("the window holds an odd number of cycles of the spacing, so no bin is empty")
    around = range(bins["im3_low"] - floor_bins, bins["im3_high"] + floor_bins + 1)
    empty = [index for index in around if (index - bins["low"]) % 2 and 0 < index < len(amplitudes)]
    floor = float(np.max(amplitudes[empty]))
    found = {name: float(amplitudes[index]) for name, index in bins.items()}
    for name in ("im3_low", "im3_high"):
        if found[name] < floor * 10 ** (clear_db / 20):
            raise InterceptError(f"{name} stands {20 * math.log10(found[name] / floor):.1f} dB "
                                 f"above the empty bins, less than {clear_db:g} dB")
    if max(found["im3_low"], found["im3_high"]) >= min(found["low"], found["high"]):
        raise InterceptError("a third-order product is as large as a tone")
    return found, floor


# ----------------------------------------------------------------------------
# Intercept
# ----------------------------------------------------------------------------

def mean_dbm(*amplitudes):
    """Load power of the mean power of several tones into 50 ohm."""
    return compression.load_dbm(math.sqrt(sum(value ** 2 for value in amplitudes) / len(amplitudes)))


def intercept(rows):
    """IM3 slope and the input and output intercepts from rows of per-tone powers.

    The intercept is where lines of slope 1 and 3, each fitted to the
    measured powers, cross.
    """
    if len(rows) < 2:
        raise InterceptError(f"{len(rows)} powers, at least two are needed")
    pin = np.array([row["pin_dbm"] for row in rows])
    tone = np.array([row["pout_dbm"] for row in rows])
    im3 = np.array([row["im3_dbm"] for row in rows])
    if np.ptp(pin) < 3:
        raise InterceptError("the powers span less than 3 dB")
    slope = float(np.polyfit(pin, im3, 1)[0])
    gain = float(np.mean(tone - pin))
    offset = float(np.mean(im3 - 3 * pin))
    iip3 = (gain - offset) / 2
    return {"im3_slope": slope, "tone_slope": float(np.polyfit(pin, tone, 1)[0]),
            "gain_db": gain, "iip3_dbm": iip3, "oip3_dbm": iip3 + gain}


def measure(time, output, dbm, window, low=F_LOW, high=F_HIGH):
    bins = tone_bins(low, high, window)
    found, floor = products(spectrum(time, output, window), bins)
    return {"pin_dbm": float(dbm),
            "pout_dbm": mean_dbm(found["low"], found["high"]),
            "im3_dbm": mean_dbm(found["im3_low"], found["im3_high"]),
            "im3_low_dbm": compression.load_dbm(found["im3_low"]),
            "im3_high_dbm": compression.load_dbm(found["im3_high"]),
            "floor_dbm": compression.load_dbm(floor)}


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

class TwoToneAmplifier(bench.Amplifier):
    def two_tone(self, code, temp, vdd, vdd1, dbm):
        """Power-up transient with two tones of dbm each from SETTLE_NS."""
        length = LEAD_IN_NS + WINDOW_NS
        stop = bench.SETTLE_NS + length
        name = f"{self.tag}two_tone_{self.runs + 1:02d}.txt"
        volts = compression.source_volts(dbm)
        ports = [f"cpadin rfin 0 {bench.PAD_FARADS}", f"cpadout rfout 0 {bench.PAD_FARADS}",
                 f"vin src tone2 dc 0 sin(0 {volts} {F_LOW} {bench.SETTLE_NS}n)",
                 f"vin2 tone2 0 dc 0 sin(0 {volts} {F_HIGH} {bench.SETTLE_NS}n)",
                 "rsource src rfin 50", "rload rfout 0 50"]
        body = (bench.supplies(vdd, vdd1, bench.RAMP_NS) + bench.reference(bench.RAMP_NS)
                + bench.drivers(code, vdd, bench.RAMP_NS, gl=self.gl) + ports
                + bench.pacing(bench.SETTLE_NS, length, PACE_PS))
        control = ["save " + " ".join(PROBES),
                   f"tran {bench.STEP_PS}p {stop}n {bench.SETTLE_NS - compression.LEAD_NS}n {bench.MAX_STEP_NS}n",
                   f"wrdata {name} " + " ".join(PROBES)]
        text = bench.deck(self.conditions, f"two tones of {dbm} dBm at code {code}", body, temp, vdd, vdd1,
                          control, top=self.top)
        self._run("two_tone", text, from_operating_point=False)
        return rf.read_columns(os.path.join(self.conditions.folder, name), PROBES, min_rows=100)


def bench_iip3(amplifier):
    c = amplifier.conditions
    code = bench.Amplifier(c, top=amplifier.top).trim().code
    window = WINDOW_NS * 1e-9
    tone_bins(F_LOW, F_HIGH, window)

    rows = []
    for dbm in POWERS_DBM:
        columns = amplifier.two_tone(code, c.temp, c.vdd, c.vdd1, dbm)
        time, output = columns["scale"], columns["v(rfout)"]
        _, _, settle = bench.settled(time, columns["v(xlna.vbias)"], bench.SETTLE_NS)
        if settle > 0:
            raise bench.BenchError(f"VBIAS still moves at {settle:.1f} ns, within "
                                   f"{compression.LEAD_NS:g} ns of the tones")
        rows.append(measure(time, output, dbm, window))

    fields = ["pin_dbm", "pout_dbm", "im3_dbm", "im3_low_dbm", "im3_high_dbm", "floor_dbm"]
    compression.write_table(os.path.join(c.folder, TABLE_FILE),
                            f"Generated by lna/intercept.py: tones of {F_LOW / 1e9:g} and {F_HIGH / 1e9:g} GHz, "
                            f"power per tone, {WINDOW_NS:g} ns window after {LEAD_IN_NS:g} ns of tones and "
                            f"{bench.SETTLE_NS:g} ns of power-up, corner {c.corner}, {c.temp:g} C, code {code}, "
                            f"high gain", fields, rows)

    result = intercept(rows)
    pin = [row["pin_dbm"] for row in rows]
    sideband_slope = lambda name: float(np.polyfit(pin, [row[name] for row in rows], 1)[0])
    bench.report(code=code, powers=len(rows), pin_max_dbm=max(POWERS_DBM), **result,
                 im3_low_slope=sideband_slope("im3_low_dbm"), im3_high_slope=sideband_slope("im3_high_dbm"),
                 im3_margin_db=min(row["im3_dbm"] - row["floor_dbm"] for row in rows))
    return 0


def main(argv):
    if argv:
        print("usage: python -m lna.intercept", file=sys.stderr)
        return 2
    return bench_iip3(TwoToneAmplifier(bench.Conditions.from_environment()))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
