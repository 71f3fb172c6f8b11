# ----------------------------------------------------------------------------
# plot_population.py  Histograms of the trimmed-gain population
# ----------------------------------------------------------------------------

import argparse
import csv
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

CORNERS     = ("typical", "slow", "fast")
ERROR_BINS  = np.arange(-1.0, 1.0001, 0.05)
CODE_BINS   = np.arange(-0.5, 32.0, 1.0)
SOURCE      = "make population (records/population.toml)"


def read_parts(path):
    if not path.is_file():
        raise SystemExit(f"{path}: no population table")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"{path}: no parts")
    return {name: np.array([float(row[name]) for row in rows]) for name in rows[0]}


def histogram(ax, data, bins, label, xlabel):
    for corner, parts in data.items():
        ax.hist(parts, bins=bins, histtype="step", linewidth=1.4, label=corner)
    ax.set_xlabel(xlabel)
    ax.set_ylabel("parts")
    ax.set_title(label, fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8)


def main():
    parser = argparse.ArgumentParser(description="Draw the histograms of a population record.")
    parser.add_argument("run", help="signoff run folder of records/population.toml")
    parser.add_argument("table", help="CSV file of the histogram counts to write")
    parser.add_argument("plots", help="folder of the PNG files")
    arguments = parser.parse_args()

    folder = Path(arguments.run) / "spec" / "population"
    populations = {corner: read_parts(folder / corner / "population.csv") for corner in CORNERS}
    codes = {corner: parts["code"] for corner, parts in populations.items()}
    errors = {corner: parts["error_db"] for corner, parts in populations.items()}
    if any(np.any(np.abs(values) > 1.0) for values in errors.values()):
        print("note: parts beyond 1 dB fall outside the error histogram's bins", file=sys.stderr)

    # Counts
    with open(arguments.table, "w", newline="") as handle:
        handle.write(f"# Written by tools/plot_population.py from {SOURCE}\n")
        writer = csv.writer(handle)
        writer.writerow(["histogram", "bin_low", "bin_high"] + list(CORNERS))
        for name, data, bins in (("code", codes, CODE_BINS), ("error_db", errors, ERROR_BINS)):
            counts = {corner: np.histogram(values, bins)[0] for corner, values in data.items()}
            for index in range(len(bins) - 1):
                writer.writerow([name, f"{bins[index]:.3g}", f"{bins[index + 1]:.3g}"]
                                + [int(counts[corner][index]) for corner in CORNERS])

    # Plots
    total = sum(len(values) for values in codes.values())
    for name, data, bins, xlabel in (("trim_codes", codes, CODE_BINS, "trimmed code"),
                                     ("trim_error", errors, ERROR_BINS,
                                      "S21 at 27 GHz after trim minus G_NOM (dB)")):
        figure, ax = plt.subplots(figsize=(8, 5), dpi=100)
        histogram(ax, data, bins, f"{total} parts, model on the extracted stage blocks, {SOURCE}", xlabel)
        figure.tight_layout()
        figure.savefig(Path(arguments.plots) / f"{name}.png")
        plt.close(figure)
    return 0


if __name__ == "__main__":
    sys.exit(main())
