# ----------------------------------------------------------------------------
# macro.py  Benches of the drawn macro with its spirals
# ----------------------------------------------------------------------------

import csv
import os
import re
import sys
from pathlib import Path

from lna import bench, spirals

ROOT     = Path(__file__).resolve().parents[1]
CELL     = "lna_macro"
COUPLING = ROOT / "build" / "circuits" / "coupling.spice"
SPIRALS  = ROOT / "build" / "circuits" / "spirals.csv"


def amplifier(conditions, gl=0):
    """The extracted macro from the sign-off netlist, its spirals coupled at the top level.

    The coupling file names the inductors inside the macro placed as xlna,
    so it follows the macro's instance rather than sitting in a subcircuit.
    """
    if not COUPLING.is_file():
        raise bench.BenchError(f"no {COUPLING}: run make spirals")
    return bench.Amplifier(conditions, top=None, gl=gl, cell=CELL, after=[f'.include "{COUPLING}"'])


def bench_high(macro):
    result = macro.trim()
    figures = bench.band_figures(macro, result.code, bench.STABILITY_CODES)
    c = macro.conditions
    bench.report(code=result.code, s21_db=macro.s21_db(result.code, c.temp, c.vdd, c.vdd1), **figures)


def bench_low(macro):
    result = macro.trim()
    low = macro.mode(1)
    figures = bench.band_figures(low, result.code, bench.LOW_STABILITY_CODES)
    c = macro.conditions
    bench.report(code=result.code, s21_db=low.s21_db(result.code, c.temp, c.vdd, c.vdd1), **figures)


def spiral_figures(path=SPIRALS):
    """Inductance error of each drawn spiral and k of each pair, with the worst of each."""
    if not Path(path).is_file():
        raise bench.BenchError(f"no {path}: run make spirals")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    spirals = [row for row in rows if row["kind"] == "spiral"]
    pairs = [row for row in rows if row["kind"] == "pair"]
    if len(spirals) != 4 or len(pairs) != 6:
        raise bench.BenchError(f"{path}: {len(spirals)} spirals and {len(pairs)} pairs, not 4 and 6")
    figures = {}
    try:
        for row in spirals:
            figures[f"l_{row['name']}_ph"] = float(row["total_l_ph"])
            figures[f"l_error_{row['name']}_pct"] = float(row["l_error_pct"])
        for row in pairs:
            figures[f"k_{row['name']}"] = float(row["k_record"])
            figures[f"ratio_{row['name']}"] = float(row["ratio"])
    except (ValueError, TypeError) as error:
        raise bench.BenchError(f"{path}: {error}") from None
    figures["l_error_max_pct"] = max(abs(float(row["l_error_pct"])) for row in spirals)
    figures["ratio_max"] = max(float(row["ratio"]) for row in pairs)
    return figures


WRAPPER = re.compile(r"^\.subckt\s+spiral_(\w+)\s+la\s+lb\s+sub\s*\n\s*xind\s+la\s+lb\s+sub\s+inductor2\s+(.*)$",
                     re.IGNORECASE | re.MULTILINE)
MICRONS = {"w": "w_um", "s": "s_um", "d": "d_um"}


def netlist_spirals(text):
    """Parameters of each spiral's wrapper in a netlist, by inductor name."""
    found = {}
    for name, words in WRAPPER.findall(text):
        values = dict(word.split("=", 1) for word in words.split() if "=" in word)
        found[name.lower()] = values
    return found


def same_spirals(text, path=SPIRALS):
    """Refuse a netlist whose spirals are not the ones of the record at path.

    The figures of the spirals bench come from build/circuits/spirals.csv,
    which must describe the spirals that the simulated netlist holds.
    """
    if not Path(path).is_file():
        raise bench.BenchError(f"no {path}: run make spirals")
    with open(path, newline="") as handle:
        rows = {row["name"]: row for row in csv.DictReader(line for line in handle if not line.startswith("#"))
                if row["kind"] == "spiral"}
    found = netlist_spirals(text)
    if set(found) != set(rows):
        raise bench.BenchError(f"the netlist has spirals {sorted(found)}, the record {sorted(rows)}")
    for name, values in found.items():
        row = rows[name]
        try:
            expected = {key: float(row[column]) * 1e-6 for key, column in MICRONS.items()}
            expected["nr_r"] = float(row["turns"])
            expected["lead"] = (float(row["lead_l_ph"]) + float(row["route_l_ph"])) * 1e-12
        except (ValueError, TypeError) as error:
            raise bench.BenchError(f"{path}: spiral {name}: {error}") from None
        for key, value in expected.items():
            if key not in values:
                raise bench.BenchError(f"spiral_{name} in the netlist has no {key}")
            if abs(number(values[key]) - value) > 1e-3 * abs(value):
                raise bench.BenchError(f"spiral_{name}: {key}={values[key]} in the netlist, {value:g} in {path}")


def number(text):
    """A SPICE value with its scale letter, as lna.spirals reads them."""
    try:
        return spirals.henries(text)
    except spirals.SpiralError:
        raise bench.BenchError(f"{text} is no number") from None


def bench_spirals():
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise bench.BenchError("SIGNOFF_NETLIST is not set")
    figures = spiral_figures()
    same_spirals(Path(netlist).read_text())
    bench.report(**figures)


BENCHES = {"high": bench_high, "low": bench_low}


def main(argv):
    if len(argv) == 1 and argv[0] == "spirals":
        bench_spirals()
        return 0
    if len(argv) != 1 or argv[0] not in BENCHES:
        print("usage: python -m lna.macro spirals|" + "|".join(BENCHES), file=sys.stderr)
        return 2
    BENCHES[argv[0]](amplifier(bench.Conditions.from_environment()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
