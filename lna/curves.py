# ----------------------------------------------------------------------------
# curves.py  Datasheet curves of the extracted amplifier
# ----------------------------------------------------------------------------

import csv
import math
import os
import sys

import numpy as np

from lna import bench, rf

NOISE_BAND     = (20e9, 34e9)
NOISE_POINTS   = 29
TABLE_STEP_HZ  = 0.5e9
CURVE_TEMPS    = (-40.0, -15.0, 10.0, 27.0, 50.0, 75.0, 100.0, 125.0)

SPARAMETER_FILE = "sparameters.csv"
NOISE_FILE      = "noise_figure.csv"
TEMPERATURE_FILE = "temperature.csv"


class CurveAmplifier(bench.Amplifier):
    def noise_sweep(self, code, temp, vdd, vdd1, start, stop, points):
        """Input-referred noise density against frequency, as (hertz, V/sqrt(Hz))."""
        name = f"noise_sweep_{self.runs + 1:02d}.txt"
        body = self.static(code, temp, vdd, vdd1) + bench.ports("noise")
        control = [f"noise v(rfout) vin lin {points} {start} {stop}", "setplot noise1",
                   f"wrdata {name} inoise_spectrum"]
        text = bench.deck(self.conditions, f"noise sweep at code {code}", body, temp, vdd, vdd1, control,
                          top=self.top)
        self._run("noise_sweep", text)
        columns = rf.read_columns(os.path.join(self.conditions.folder, name), ["inoise_spectrum"],
                                  min_rows=points)
        return columns["scale"], columns["inoise_spectrum"]


# ----------------------------------------------------------------------------
# Curve files
# ----------------------------------------------------------------------------

def write_table(path, comment, header, rows):
    with open(path, "w", newline="") as handle:
        handle.write(f"# {comment}\n")
        writer = csv.writer(handle)
        writer.writerow(header)
        for row in rows:
            writer.writerow([value if isinstance(value, str) else f"{value:.5g}" for value in row])


def on_grid(frequency, step):
    """Points at the first frequency and at whole multiples of step."""
    multiple = np.abs(frequency / step - np.round(frequency / step)) < 1e-6
    multiple[0] = True
    return multiple


def nearest(frequency, target):
    index = int(np.argmin(np.abs(frequency - target)))
    if abs(frequency[index] - target) > 1e6:
        raise bench.BenchError(f"no point at {target / 1e9:g} GHz")
    return index


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def bench_curves(amplifier):
    c = amplifier.conditions
    result = amplifier.trim()
    code = result.code
    where = f"extracted core, corner {c.corner}, code {code} trimmed at 27 C"

    # S parameters at the corner
    network = amplifier.sweep(code, c.temp, c.vdd, c.vdd1)
    band = rf.in_band(network, *bench.F_BAND)
    keep = on_grid(network.f, TABLE_STEP_HZ)
    sweep = np.column_stack([network.f / 1e9] + [rf.s_db(network, i, j) for i, j in ((1, 1), (2, 1), (1, 2), (2, 2))])
    write_table(os.path.join(c.folder, SPARAMETER_FILE),
                f"Written by lna/curves.py: S parameters at {c.temp:g} C, {where}",
                ["frequency_ghz", "s11_db", "s21_db", "s12_db", "s22_db"], sweep[keep])

    # Noise figure against a 290 K source
    frequency, density = amplifier.noise_sweep(code, c.temp, c.vdd, c.vdd1, *NOISE_BAND, NOISE_POINTS)
    figure = rf.noise_figure_db(density, 50.0, c.temp)
    write_table(os.path.join(c.folder, NOISE_FILE),
                f"Written by lna/curves.py: noise figure from .noise at {c.temp:g} C, 290 K source, {where}",
                ["frequency_ghz", "nf_db"], zip(frequency / 1e9, figure))
    at_trim = nearest(frequency, bench.F_TRIM)
    in_band = (frequency >= bench.F_BAND[0]) & (frequency <= bench.F_BAND[1])

    # S21 at 27 GHz against temperature
    gains = [amplifier.s21_db(code, temp, c.vdd, c.vdd1) for temp in CURVE_TEMPS]
    write_table(os.path.join(c.folder, TEMPERATURE_FILE),
                f"Written by lna/curves.py: S21 at 27 GHz against temperature, {where}",
                ["temp_c", "s21_db"], zip(CURVE_TEMPS, gains))

    bench.report(code=code, temp_c=c.temp,
                 s21_min_db=float(rf.s_db(band, 2, 1).min()),
                 s21_27_db=float(rf.s_db(network, 2, 1)[nearest(network.f, bench.F_TRIM)]),
                 s11_max_db=float(rf.s_db(band, 1, 1).max()),
                 s22_max_db=float(rf.s_db(band, 2, 2).max()),
                 s12_max_db=float(rf.s_db(band, 1, 2).max()),
                 nf_27_db=float(figure[at_trim]),
                 nf_band_max_db=float(figure[in_band].max()),
                 s21_cold_db=gains[0], s21_hot_db=gains[-1],
                 drift_db=max(gains) - min(gains))


def main(argv):
    if argv:
        print("usage: python -m lna.curves", file=sys.stderr)
        return 2
    bench_curves(CurveAmplifier(bench.Conditions.from_environment()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
