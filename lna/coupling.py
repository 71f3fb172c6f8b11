# ----------------------------------------------------------------------------
# coupling.py  Least K with pairs of off-core inductors coupled
# ----------------------------------------------------------------------------

import math
import re
import sys
from pathlib import Path

from lna import bench, rf

INDUCTORS       = ("lin", "ls1", "ld1", "ld2")
STAGE_ONE_PAIRS = (("lin", "ls1"), ("lin", "ld1"), ("ls1", "ld1"))
STAGE_ONE_K     = (0.01, -0.01)
LOAD_PAIRS      = (("lin", "ld2"), ("ls1", "ld2"), ("ld1", "ld2"))
SMALL           = (0.0005, 0.001, 0.002, 0.003, 0.005)
SIGNS           = {"p": 1, "m": -1}
MODES           = {"high": 0, "low": 1}
Q_FREQUENCY     = 27e9
Q_FACTOR        = 15.0
CODE_HIGH       = 31

LUMPED = re.compile(r"^x(\w+)\s+(\S+)\s+(\S+)\s+ind_q15\s+l=(\S+)\s*$")


class CouplingError(Exception):
    """A top level whose inductors cannot be coupled."""


def henries(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
    if text[-1].lower() in scale:
        return float(text[:-1]) * scale[text[-1].lower()]
    return float(text)


def coupled_top_level(text, coupling, pairs):
    """The top level with every ind_q15 opened into L and R, and K on the pairs.

    ngspice couples only inductors of one scope, so the Q = 15 model is
    written out here rather than coupled inside its subcircuit.
    """
    lines, found = [], set()
    for line in text.splitlines():
        match = LUMPED.match(line.strip())
        if match and match.group(1) in INDUCTORS:
            name, first, second, value = match.groups()
            loss = 2 * math.pi * Q_FREQUENCY * henries(value) / Q_FACTOR
            lines += [f"l{name} {first} {name}_mid {value}", f"r{name} {name}_mid {second} {loss:.6g}"]
            found.add(name)
            continue
        if line.strip().lower().startswith(".ends"):
            lines += [f"k{one}_{other} l{one} l{other} {coupling}" for one, other in pairs]
        lines.append(line)
    missing = set(INDUCTORS) - found
    if missing:
        raise CouplingError("no ind_q15 instance for " + ", ".join(sorted(missing)))
    return "\n".join(lines) + "\n"


def dotted_ends(text):
    """The node that ngspice takes as the dotted end of each spiral: its first-named one."""
    ends = {}
    for line in text.splitlines():
        match = LUMPED.match(line.strip())
        if match and match.group(1) in INDUCTORS:
            ends[match.group(1)] = match.group(2)
    missing = set(INDUCTORS) - set(ends)
    if missing:
        raise CouplingError("no ind_q15 instance for " + ", ".join(sorted(missing)))
    return ends


def label(pair, coupling):
    sign = "p" if coupling > 0 else "m"
    return f"{pair[0]}_{pair[1]}_{sign}{abs(coupling) * 1e4:04.0f}"


def least_k(conditions, source, pair, coupling, codes, name):
    """Least K over codes in each mode, with one pair coupled in a copy of the top level."""
    top = Path(conditions.folder) / f"lna_{name}.spice"
    top.write_text(coupled_top_level(source, coupling, (pair,)))
    least = {}
    for mode, gl in MODES.items():
        amplifier = bench.Amplifier(conditions, top=top, gl=gl)
        least[mode] = min(rf.stability(amplifier.sweep(code, conditions.temp, conditions.vdd, conditions.vdd1),
                                       *bench.F_STABILITY)["k_min"] for code in codes)
    return least


def threshold(points):
    """The coupling at which the least K reaches 1, from (|k|, K) in rising |k|.

    Interpolated between the two couplings around the crossing. None when K
    stays above 1 over every point, and 0 when it is below 1 at the first.
    """
    previous = None
    for size, least in points:
        if least <= 1:
            if previous is None:
                return 0.0
            low, above = previous
            return low + (above - 1) / (above - least) * (size - low)
        previous = (size, least)
    return None


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def bench_pairs(conditions, source, codes):
    """The three spirals around stage one, each pair coupled alone at 0.01 of either sign."""
    worst = None
    for pair in STAGE_ONE_PAIRS:
        for coupling in STAGE_ONE_K:
            least = least_k(conditions, source, pair, coupling, codes, label(pair, coupling))
            bench.report(**{f"k_min_{label(pair, coupling)}_{mode}": value for mode, value in least.items()})
            worst = min(least.values()) if worst is None else min(worst, *least.values())
    bench.report(k_min=worst)


def bench_threshold(conditions, source, codes):
    """The coupling of each pair with L_D2 and each sign at which the least K reaches 1.

    The magnitudes rise until K falls below 1 in either mode. Larger ones
    cannot move the crossing, here or over the corners, so they are not run.
    """
    thresholds = []
    for pair in LOAD_PAIRS:
        for sign_name, sign in SIGNS.items():
            points = []
            for size in SMALL:
                coupling = sign * size
                least = least_k(conditions, source, pair, coupling, codes, label(pair, coupling))
                bench.report(**{f"k_min_{label(pair, coupling)}_{mode}": value for mode, value in least.items()})
                points.append((size, min(least.values())))
                if points[-1][1] <= 1:
                    break
            found = threshold(points)
            name = f"{pair[0]}_{pair[1]}_{sign_name}"
            if found is None:
                print(f"note: {name}: K stays above 1 up to a k of {SMALL[-1]:g}, so its threshold is beyond it")
                found = SMALL[-1]
            bench.report(**{f"threshold_{name}": sign * found})
            thresholds.append(found)
    bench.report(threshold_min_abs=min(thresholds))


BENCHES = {"pairs": bench_pairs, "threshold": bench_threshold}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print("usage: python -m lna.coupling " + "|".join(BENCHES), file=sys.stderr)
        return 2
    conditions = bench.Conditions.from_environment()
    source = bench.absolute_includes(bench.TOP_LEVEL.read_text(), bench.TOP_LEVEL.parent)
    trimmed = bench.Amplifier(conditions).trim().code
    bench.report(code=trimmed)
    BENCHES[argv[0]](conditions, source, sorted({trimmed, CODE_HIGH}))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
