# ----------------------------------------------------------------------------
# coupling.py  Least K with pairs of off-core inductors coupled
# ----------------------------------------------------------------------------

import dataclasses
import itertools
import math
import re
import sys
from pathlib import Path

from lna import bench, rf, trim

INDUCTORS      = ("lin", "ls1", "ld1", "ld2")
PAIRS          = tuple(itertools.combinations(INDUCTORS, 2))
COUPLINGS      = (0.01, -0.01, 0.03, -0.03)
LOAD_PAIRS     = (("lin", "ld2"), ("ls1", "ld2"), ("ld1", "ld2"))
SMALL          = (0.0005, -0.0005, 0.001, -0.001, 0.002, -0.002)
Q_FREQUENCY    = 27e9
Q_FACTOR       = 15.0
CODE_HIGH      = 31

# Middle of each spiral's pin pair on the edge of lna_core (um), from
# layout/lna_core.tcl, for the distances that the record prints
PIN_CENTRES    = {"lin": (0.0, 8.6), "ls1": (68.2, 0.0), "ld1": (68.7, 43.0), "ld2": (182.3, 17.8)}

# Attempts to hold K above 1 with a k of 0.01 on the pairs with L_D2, each an
# edit of a copy of the top level or of the extracted core. The shunt
# resistors are ideal, since they stand for rppd resistors not yet drawn.
ATTEMPTS = {
    "ld2_shunt_1k":   {"top": ["rshunt2 coll3 ld2 1k"]},
    "ld2_shunt_500":  {"top": ["rshunt2 coll3 ld2 500"]},
    "ld1_shunt_400":  {"top": ["rshunt1 coll ld1 400"]},
    "damper_88f":     {"core": ("xs2_damp vss cap_cmim l=5u w=5u", "xs2_damp vss cap_cmim l=7.66u w=7.66u")},
    "damper_216f":    {"core": ("xs2_damp vss cap_cmim l=5u w=5u", "xs2_damp vss cap_cmim l=12u w=12u")},
}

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


def label(pair, coupling):
    sign = "p" if coupling > 0 else "m"
    return f"{pair[0]}_{pair[1]}_{sign}{abs(coupling) * 1e4:04.0f}"


def least_k(conditions, source, pair, coupling, codes, name, netlist=None):
    """Least K over codes with one pair coupled in a copy of the top level."""
    top = Path(conditions.folder) / f"lna_{name}.spice"
    top.write_text(coupled_top_level(source, coupling, (pair,)))
    if netlist:
        conditions = dataclasses.replace(conditions, netlist=netlist)
    amplifier = bench.Amplifier(conditions, top=top)
    return min(rf.stability(amplifier.sweep(code, conditions.temp, conditions.vdd, conditions.vdd1),
                            *bench.F_STABILITY)["k_min"] for code in codes)


def edited(text, lines=(), swap=None):
    if swap:
        if swap[0] not in text:
            raise CouplingError(f"the extracted core has no '{swap[0]}'")
        text = text.replace(swap[0], swap[1])
    if lines:
        text = text.replace(".ends lna", "\n".join(lines) + "\n.ends lna")
    return text


def bench_pairs(conditions, source, codes):
    worst = None
    for pair in PAIRS:
        (x0, y0), (x1, y1) = PIN_CENTRES[pair[0]], PIN_CENTRES[pair[1]]
        bench.report(**{f"pins_{pair[0]}_{pair[1]}_um": math.hypot(x1 - x0, y1 - y0)})
        for coupling in COUPLINGS:
            least = least_k(conditions, source, pair, coupling, codes, label(pair, coupling))
            bench.report(**{f"k_min_{label(pair, coupling)}": least})
            worst = least if worst is None else min(worst, least)
    bench.report(k_min=worst)


def bench_threshold(conditions, source, codes):
    """Least K against small couplings of the pairs with L_D2."""
    worst = {}
    for pair in LOAD_PAIRS:
        for coupling in SMALL:
            least = least_k(conditions, source, pair, coupling, codes, label(pair, coupling))
            bench.report(**{f"k_min_{label(pair, coupling)}": least})
            worst[abs(coupling)] = min(worst.get(abs(coupling), least), least)
    for size, least in sorted(worst.items()):
        bench.report(**{f"k_min_at_{size * 1e4:04.0f}": least})
    bench.report(k_min=worst[min(worst)])


def bench_attempts(conditions, source, codes):
    """Each attempt with a k of 0.01 of either sign on the pairs with L_D2."""
    core = Path(conditions.netlist).read_text()
    best = None
    for name, attempt in ATTEMPTS.items():
        top = edited(source, lines=attempt.get("top", ()))
        netlist = None
        if "core" in attempt:
            netlist = Path(conditions.folder) / f"cells_{name}.spice"
            netlist.write_text(edited(core, swap=attempt["core"]))
        plain = Path(conditions.folder) / f"lna_{name}.spice"
        plain.write_text(top)
        variant = dataclasses.replace(conditions, netlist=str(netlist)) if netlist else conditions
        bench.report(**{f"s21_db_{name}": bench.Amplifier(variant, top=plain).s21_db(
            trim.NOMINAL_CODE, conditions.temp, conditions.vdd, conditions.vdd1)})
        least = min(least_k(conditions, top, pair, coupling, codes, f"{name}_{label(pair, coupling)}",
                            netlist=str(netlist) if netlist else None)
                    for pair in LOAD_PAIRS for coupling in (0.01, -0.01))
        bench.report(**{f"k_min_{name}": least})
        best = least if best is None else max(best, least)
    bench.report(k_min_best=best)


BENCHES = {"pairs": bench_pairs, "threshold": bench_threshold, "attempts": bench_attempts}


def main(argv):
    if len(argv) > 1 or (argv and argv[0] not in BENCHES):
        print("usage: python -m lna.coupling [" + "|".join(BENCHES) + "]", file=sys.stderr)
        return 2
    conditions = bench.Conditions.from_environment()
    source = bench.absolute_includes(bench.TOP_LEVEL.read_text(), bench.TOP_LEVEL.parent)
    trimmed = bench.Amplifier(conditions).trim().code
    bench.report(code=trimmed)
    BENCHES[argv[0] if argv else "pairs"](conditions, source, sorted({trimmed, CODE_HIGH}))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
