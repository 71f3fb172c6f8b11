# ----------------------------------------------------------------------------
# record.py  Tabulates the figures of a record run
# ----------------------------------------------------------------------------

import argparse
import csv
import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from lna import bench as lna_bench, coupling

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
LOGS   = ("command.log", "run.log")


def figures(log):
    """Every 'name = number' line of a bench log, the last one of a name winning."""
    values = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return values


def collect(run):
    """Rows of (bench, corner, figure, value) from every bench folder of a run."""
    rows = []
    for bench in sorted(path for path in (run / "spec").iterdir() if path.is_dir()):
        for corner in sorted(path for path in bench.iterdir() if path.is_dir()):
            logs = [corner / name for name in LOGS if (corner / name).is_file()]
            if not logs:
                raise SystemExit(f"{corner}: no bench log")
            for log in logs:
                for name, value in figures(log).items():
                    rows.append((bench.name, corner.name, name, value))
    if not rows:
        raise SystemExit(f"{run}: no figures")
    return rows


# ----------------------------------------------------------------------------
# Coupling thresholds over the corners
# ----------------------------------------------------------------------------

def thresholds(rows, ends):
    """For each pair with L_D2 and each sign, the k at which the least K over every corner and mode reaches 1.

    Each corner stops at its first K at or below 1, so past the crossing of
    the least K some corners have no figure, and none is needed.
    """
    least = {}
    for bench, corner, name, value in rows:
        if bench == "threshold" and name.startswith("k_min_"):
            least[(name[len("k_min_"):], corner)] = value
    corners = sorted({corner for bench, corner, _, _ in rows if bench == "threshold"})
    if not corners:
        raise SystemExit("no threshold bench in the run")

    table = []
    for pair in coupling.LOAD_PAIRS:
        for sign_name, sign in coupling.SIGNS.items():
            points, worst = [], None
            for size in coupling.SMALL:
                key = coupling.label(pair, sign * size)
                values = [(least[(f"{key}_{mode}", corner)], corner, mode)
                          for corner in corners for mode in coupling.MODES
                          if (f"{key}_{mode}", corner) in least]
                if len(values) != len(corners) * len(coupling.MODES):
                    raise SystemExit(f"{key}: K is missing at some corner or mode ahead of the crossing")
                worst = min(values)
                points.append((size, worst[0]))
                if worst[0] <= 1:
                    break
            found = coupling.threshold(points)
            if found is None:
                status, figure = "beyond", coupling.SMALL[-1]
            elif found == 0:
                status, figure = "below", coupling.SMALL[0]
            else:
                status, figure = "crossed", found
            table.append({"pair": f"{pair[0]}_{pair[1]}", "sign": "+" if sign > 0 else "-",
                          "dotted_end_first": ends[pair[0]], "dotted_end_second": ends[pair[1]],
                          "threshold_k": f"{sign * figure:.5g}", "status": status,
                          "least_k_last": f"{worst[0]:.4g}", "corner": worst[1], "mode": worst[2]})
    return table


def write_thresholds(path, name, verdict, table):
    with open(path, "w", newline="") as handle:
        handle.write(f"# Written by tools/record.py from signoff run records/{name}.toml on the extracted core; "
                     f"verdict {verdict}. The dotted end of each spiral is its first-named node in "
                     f"circuits/lna.spice. status beyond: K stays above 1 up to the k given; below: K is under "
                     f"1 at the k given. least_k_last, corner and mode: the least K at the last k run.\n")
        writer = csv.DictWriter(handle, fieldnames=list(table[0]))
        writer.writeheader()
        writer.writerows(table)


def main():
    parser = argparse.ArgumentParser(description="Tabulate the figures of a signoff record run.")
    parser.add_argument("name", help="the record's configuration name, as in records/NAME.toml")
    parser.add_argument("output", help="CSV file to write")
    arguments = parser.parse_args()

    run = Path("build/signoff") / arguments.name
    report = json.loads((run / "report.json").read_text())
    verdict = report.get("verdict", "unknown")
    rows = collect(run)
    with open(arguments.output, "w", newline="") as handle:
        handle.write(f"# Written by tools/record.py from signoff run records/{arguments.name}.toml "
                     f"on the extracted core; verdict {verdict}\n")
        writer = csv.writer(handle)
        writer.writerow(["bench", "corner", "figure", "value"])
        for bench, corner, name, value in rows:
            writer.writerow([bench, corner, name, f"{value:.6g}"])
    print(f"{arguments.output}: {len(rows)} figures, verdict {verdict}")

    if any(bench == "threshold" for bench, _, _, _ in rows):
        ends = coupling.dotted_ends(lna_bench.TOP_LEVEL.read_text())
        path = Path(arguments.output).with_name(f"{arguments.name}_thresholds.csv")
        write_thresholds(path, arguments.name, verdict, thresholds(rows, ends))
        print(f"{path}: thresholds of {len(coupling.LOAD_PAIRS)} pairs at both signs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
