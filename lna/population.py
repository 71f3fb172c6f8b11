# ----------------------------------------------------------------------------
# population.py  Trimmed-gain yield of a drawn population
# ----------------------------------------------------------------------------

import csv
import math
import os
import re
import sys
import zlib

import numpy as np
from scipy import constants
from scipy.interpolate import RegularGridInterpolator

from lna import bench, model, rf, spice, trim

GRID_CODES     = (0, 4, 8, 12, 16, 20, 24, 28, 31)
OPERATING      = (-40.0, 27.0, 125.0)
CURVE_TEMPS    = np.arange(-40.0, 125.1, 5.0)
HELD_BACK      = ((10, 27.0, "nominal"), (22, 85.0, "corner"))

PARTS          = 5000
DAC_SAMPLES    = 30
SEED           = 1

# Repeatability (one sigma) of the tester's S21 reading, and the limit on
# the kept reading that passes a part, for the budget of the trim procedure
TESTER_SIGMAS  = (0.05, 0.10, 0.20)
PASS_LIMIT_DB  = 0.5

# npn13G2 area: every instance is drawn with a 10 % sigma, and a device's
# current follows the sum of its instances
AREA_SIGMA     = 0.10
Q1_INSTANCES   = 4
Q2_INSTANCES   = 4
QREP_INSTANCES = 2

DAC_DECK       = bench.ROOT / "benches" / "dac.sp"
MISMATCH_LIBS  = re.compile(r"^(\.lib\s+\S+/corner(?:MOSlv|MOShv|RES|CAP|HBT)\.lib\s+)(\w+?)(_mismatch)?\s*$",
                            re.IGNORECASE)


class PopulationError(Exception):
    """A population that cannot be drawn or trusted."""


# ----------------------------------------------------------------------------
# Gain grid from block runs
# ----------------------------------------------------------------------------

def levels(codes):
    return np.log(trim.FIXED + np.asarray(codes, dtype=float))


class GainGrid:
    """S21 over the band against each stage's bias level, at one condition.

    A stage's two-port depends on its own bias alone, since the cut between
    the stages holds at AC. Stage one from a block run at one code and stage
    two from a run at another therefore give the gain of a part whose two
    stages sit at those two bias levels, so HBT area mismatch moves each
    stage along its own axis. The axes are ln(5 + code), the DAC current in
    units, where the gain is close to linear.
    """

    def __init__(self, blocks, elements, kelvin):
        count = len(GRID_CODES)
        frequency = blocks[GRID_CODES[0]]["stage_one"].network.f
        gain = np.empty((count, count, len(frequency)))
        for first, one in enumerate(GRID_CODES):
            for second, two in enumerate(GRID_CODES):
                network = model.cascade(blocks[one]["stage_one"], blocks[two]["stage_two"], elements, kelvin)
                gain[first, second] = rf.s_db(network, 2, 1)
        self.frequency = frequency
        self.gain = gain
        axis = levels(GRID_CODES)
        self.interpolate = RegularGridInterpolator((axis, axis), gain, method="cubic",
                                                   bounds_error=False, fill_value=None)
        self.bounds = (axis[0], axis[-1])

    def s21(self, first, second):
        """S21 (dB) against frequency for stage levels ``first`` and ``second``."""
        points = np.column_stack([np.ravel(first), np.ravel(second)])
        return self.interpolate(points).reshape(np.shape(first) + (len(self.frequency),))

    def at(self, first, second, frequency=model.F_MODEL):
        index = int(np.argmin(np.abs(self.frequency - frequency)))
        return self.s21(first, second)[..., index]


def quadratic_in_temperature(values, temps=OPERATING):
    """Lagrange weights that carry values at three temperatures to CURVE_TEMPS."""
    weights = np.empty((len(CURVE_TEMPS), 3))
    for index, target in enumerate(CURVE_TEMPS):
        for node in range(3):
            others = [temps[other] for other in range(3) if other != node]
            weights[index, node] = np.prod([(target - other) / (temps[node] - other) for other in others])
    return values @ weights.T


# ----------------------------------------------------------------------------
# DAC mismatch from transistor runs
# ----------------------------------------------------------------------------

def mismatch_header(conditions, folder, seed):
    """The corner's model libraries with their mismatch sections and a seed.

    Temperature and supply lines are dropped, since the DAC deck sets its own.
    """
    lines, found = [], 0
    for line in open(conditions.header).read().splitlines():
        match = MISMATCH_LIBS.match(line.strip())
        if match:
            line = f"{match.group(1)}{match.group(2)}_mismatch"
            found += 1
        elif line.strip().lower().startswith((".temp", ".param", ".option seed")):
            continue
        lines.append(line)
    if found == 0:
        raise PopulationError(f"{conditions.header}: no model library takes a mismatch section")
    path = os.path.join(folder, f"header_mismatch_{seed}.spice")
    with open(path, "w") as handle:
        handle.write("\n".join(lines + [f".option seed={seed}", ""]))
    return path


def dac_deck(header, netlist):
    """benches/dac.sp at 27 C and its own 1.5 V, printing the replica current of every code."""
    lines = DAC_DECK.read_text().splitlines()
    body, printed = [], False
    for line in lines[1:]:
        if line.strip().lower() == ".endc":
            body += ["let point = 0",
                     "while point < 32",
                     "  let amps = rep_amps[point]",
                     '  echo "rep_amps_$&point = $&amps"',
                     "  let point = point + 1",
                     "end"]
            printed = True
        body.append(line)
    if not printed:
        raise PopulationError(f"{DAC_DECK}: no .endc")
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"', ".temp 27", *body, ""])


def replica_currents(conditions, seed):
    """I_REP at every code; seed 0 is the nominal DAC."""
    header = conditions.header if seed == 0 else mismatch_header(conditions, conditions.folder, seed)
    names = [f"rep_amps_{code}" for code in range(32)]
    result = spice.run(dac_deck(header, conditions.netlist), conditions.folder, f"dac_{seed:02d}", require=names)
    return np.array([result.values[name] for name in names])


# ----------------------------------------------------------------------------
# Parts
# ----------------------------------------------------------------------------

def seed_of(corner):
    """The population's seed at a corner, short enough to print whole."""
    return 100000 + zlib.crc32(f"{SEED} {corner}".encode()) % 900000


def draw_areas(generator, parts):
    area = lambda count: generator.normal(1.0, AREA_SIGMA, (parts, count)).mean(axis=1)
    q1, q2, replica = area(Q1_INSTANCES), area(Q2_INSTANCES), area(QREP_INSTANCES)
    return q1, q2, replica


def stage_levels(ratios, q1, q2, replica):
    """Each stage's level at every code, for every part (parts x 32)."""
    dac = levels(range(32))[None, :] + np.log(ratios)
    return dac + np.log(q1 / replica)[:, None], dac + np.log(q2 / replica)[:, None]


def trim_parts(table, generator=None, sigma=0.0):
    """The production trim on every part, with its gain law from the model.

    With a generator, every reading of the tester is off by a normal error
    of ``sigma`` dB, and the error of the kept code is taken from the model.
    """
    results = []
    for row in table:
        reading = (lambda code, row=row: row[code]) if generator is None else \
                  (lambda code, row=row: row[code] + generator.normal(0.0, sigma))
        result = trim.search(reading, bench.G_NOM_DB)
        result.reading_db = result.measured[result.code] - bench.G_NOM_DB
        result.s21_db = float(row[result.code])
        result.error_db = abs(result.s21_db - bench.G_NOM_DB)
        results.append(result)
    return results


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def conditions_of(conditions):
    """Trim at 27 C and nominal supplies, then the corner's supplies at each temperature."""
    trim_point = (bench.TRIM_TEMP, bench.NOMINAL_VDD, bench.NOMINAL_VDD1)
    operating = [(temp, conditions.vdd, conditions.vdd1) for temp in OPERATING]
    return trim_point, operating


def build_grids(conditions, elements):
    trim_point, operating = conditions_of(conditions)
    grids = {}
    for point in [trim_point] + operating:
        if point in grids:
            continue
        temp, vdd, vdd1 = point
        blocks = {code: model.run_blocks(conditions, code, temp, vdd, vdd1, elements,
                                         f"blocks_{code:02d}_{temp:+04.0f}_{vdd:.3f}")
                  for code in GRID_CODES}
        grids[point] = GainGrid(blocks, elements, temp + constants.zero_Celsius)
    return grids


def held_back(conditions, grids):
    """Model against transistor runs at points that no block run used."""
    amplifier = bench.Amplifier(conditions)
    errors = {}
    for code, temp, supply in HELD_BACK:
        vdd, vdd1 = ((bench.NOMINAL_VDD, bench.NOMINAL_VDD1) if supply == "nominal"
                     else (conditions.vdd, conditions.vdd1))
        transistors = amplifier.s21_db(code, temp, vdd, vdd1)
        level = levels([code])
        if (temp, vdd, vdd1) in grids:
            predicted = float(grids[(temp, vdd, vdd1)].at(level, level)[0])
        else:
            at_temps = np.array([grids[(t, vdd, vdd1)].at(level, level)[0] for t in OPERATING])
            predicted = float(np.interp(temp, CURVE_TEMPS, quadratic_in_temperature(at_temps)))
        errors[f"code{code}_{temp:.0f}c"] = (predicted, transistors)
    return errors


def population(conditions, grids, ratios):
    trim_point, operating = conditions_of(conditions)
    generator = np.random.default_rng(seed_of(conditions.corner))
    q1, q2, replica = draw_areas(generator, PARTS)
    dac = np.arange(PARTS) % len(ratios)
    first, second = stage_levels(ratios[dac], q1, q2, replica)

    table = grids[trim_point].at(first, second)
    results = trim_parts(table)
    codes = np.array([result.code for result in results])
    chosen = np.arange(PARTS)
    one, two = first[chosen, codes], second[chosen, codes]

    band = np.stack([grids[point].s21(one, two) for point in operating])
    center = np.stack([grids[point].at(one, two) for point in operating], axis=-1)
    curve = quadratic_in_temperature(center)
    outside = ((first < grids[trim_point].bounds[0]) | (first > grids[trim_point].bounds[1])
               | (second < grids[trim_point].bounds[0]) | (second > grids[trim_point].bounds[1]))
    tester = {}
    for sigma in TESTER_SIGMAS:
        noisy = trim_parts(table, generator, sigma)
        tester[sigma] = (np.array([result.error_db for result in noisy]),
                         np.abs([result.reading_db for result in noisy]))

    return tester, {
        "dac_sample": dac + 1,
        "area_q1": q1, "area_q2": q2, "area_qrep": replica,
        "code": codes,
        "clamped": np.array([result.clamped for result in results]),
        "s21_trim_db": np.array([result.s21_db for result in results]),
        "error_db": np.array([result.s21_db for result in results]) - bench.G_NOM_DB,
        "s21_band_min_db": band.min(axis=(0, 2)),
        "drift_db": curve.max(axis=1) - curve.min(axis=1),
        "outside_grid": outside[chosen, codes].astype(int),
    }


def write_parts(path, parts):
    names = list(parts)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["part"] + names)
        for index in range(PARTS):
            writer.writerow([index + 1] + [f"{parts[name][index]:.6g}" for name in names])


def bench_population(conditions):
    elements = model.off_core_elements()
    grids = build_grids(conditions, elements)

    nominal = replica_currents(conditions, 0)
    ratios = np.array([replica_currents(conditions, seed) / nominal for seed in range(1, DAC_SAMPLES + 1)])
    if not np.all(np.isfinite(ratios)) or np.any(ratios <= 0):
        raise PopulationError("a DAC sample gave no usable replica current")

    checks = held_back(conditions, grids)
    trim_point, _ = conditions_of(conditions)
    nominal_law = grids[trim_point].at(levels(range(32)), levels(range(32)))
    tester, parts = population(conditions, grids, ratios)
    write_parts(os.path.join(conditions.folder, "population.csv"), parts)

    print("note: every figure below comes from the model, except those named transistor, which come from "
          "the whole amplifier at the held-back points")
    error = np.abs(parts["error_db"])
    figures = {"parts": PARTS, "dac_samples": DAC_SAMPLES, "seed": seed_of(conditions.corner)}
    for label, (predicted, transistors) in checks.items():
        figures[f"heldback_{label}_model_db"] = predicted
        figures[f"heldback_{label}_transistor_db"] = transistors
        figures[f"heldback_{label}_error_db"] = abs(predicted - transistors)
    figures["heldback_error_db"] = max(abs(p - t) for p, t in checks.values())
    probes = (trim.PROBE_LOW, trim.PROBE_HIGH)
    figures["slope_db_per_db"] = float((nominal_law[probes[1]] - nominal_law[probes[0]])
                                       / (trim.level_db(probes[1]) - trim.level_db(probes[0])))
    for code in (8, 16, 24):
        figures[f"step_db_code{code}"] = float(nominal_law[code + 1] - nominal_law[code])
    figures.update({
        "error_max_db":        float(error.max()),
        "error_mean_db":       float(parts["error_db"].mean()),
        "error_sigma_db":      float(parts["error_db"].std()),
        "code_mean":           float(parts["code"].mean()),
        "code_min":            int(parts["code"].min()),
        "code_max":            int(parts["code"].max()),
        "clamped_parts":       int(parts["clamped"].sum()),
        "outside_grid_parts":  int(parts["outside_grid"].sum()),
        "s21_band_min_db":     float(parts["s21_band_min_db"].min()),
        "drift_max_db":        float(parts["drift_db"].max()),
        "drift_mean_db":       float(parts["drift_db"].mean()),
        "yield_trim_pct":      100.0 * float(np.mean(error <= 1.0)),
        "yield_band_pct":      100.0 * float(np.mean(parts["s21_band_min_db"] >= 12.0)),
        "yield_drift_pct":     100.0 * float(np.mean(parts["drift_db"] <= 3.0)),
        "yield_drift_stretch_pct": 100.0 * float(np.mean(parts["drift_db"] <= 1.5)),
    })
    for sigma, (errors, readings) in tester.items():
        passed = readings <= PASS_LIMIT_DB
        prefix = f"tester_{sigma * 100:03.0f}"
        figures[f"{prefix}_error_max_db"] = float(errors.max())
        figures[f"{prefix}_yield_trim_pct"] = 100.0 * float(np.mean(errors <= 1.0))
        figures[f"{prefix}_passed_pct"] = 100.0 * float(np.mean(passed))
        figures[f"{prefix}_passed_error_max_db"] = float(errors[passed].max()) if passed.any() else math.nan
    figures["yield_pct"] = 100.0 * float(np.mean((error <= 1.0) & (parts["s21_band_min_db"] >= 12.0)
                                                 & (parts["drift_db"] <= 3.0)))
    bench.report(**{name: (float(value) if isinstance(value, (float, np.floating)) else value)
                    for name, value in figures.items()})


def main(argv):
    if argv != ["population"]:
        print("usage: python -m lna.population population", file=sys.stderr)
        return 2
    bench_population(bench.Conditions.from_environment())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
