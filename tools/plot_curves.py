# ----------------------------------------------------------------------------
# plot_curves.py  Curve tables and plots of the curve records
# ----------------------------------------------------------------------------

import argparse
import csv
import json
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

RUNS       = Path("build/signoff")
TABLES     = Path("doc/records")
PLOTS      = Path("doc/plots")
CORNERS    = ("typical", "slow", "fast")
COLOURS    = {"typical": "tab:blue", "slow": "tab:green", "fast": "tab:red"}
BAND_GHZ   = (25.0, 29.0)
SIZE       = (8.0, 5.0)
DPI        = 100
FIGURE     = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)

CURVES = {
    "sparameters":  "sparameters.csv",
    "noise_figure": "noise_figure.csv",
    "temperature":  "temperature.csv",
}


class CurveError(Exception):
    """A record run whose curves are missing or unreadable."""


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

def verdict(record):
    path = RUNS / record / "report.json"
    if not path.is_file():
        raise CurveError(f"{path}: no report, so the record has not run")
    return json.loads(path.read_text()).get("verdict", "unknown")


def read_table(path):
    """Rows of a CSV file after its comment line, as dicts of strings."""
    if not path.is_file():
        raise CurveError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows:
        raise CurveError(f"{path}: no rows")
    return rows


def figures(folder, names):
    """The named 'name = value' figures that the bench printed in command.log."""
    log = folder / "command.log"
    found = dict(FIGURE.findall(log.read_text())) if log.is_file() else {}
    missing = [name for name in names if name not in found]
    if missing:
        raise CurveError(f"{log}: no " + ", ".join(missing))
    return {name: found[name] for name in names}


def write_table(path, comment, rows):
    with open(path, "w", newline="") as handle:
        handle.write(f"# {comment}\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def column(rows, name):
    return [float(row[name]) for row in rows]


def caption(axes_or_figure, record, verdict_text, bench):
    axes_or_figure.text(0.01, 0.01, f"signoff run records/{record}.toml ({bench}), verdict {verdict_text}, "
                        "figures from the extracted core with the inductors and route estimates put back",
                        fontsize=7, color="0.35", ha="left", va="bottom")


# ----------------------------------------------------------------------------
# Curves record
# ----------------------------------------------------------------------------

def curves(record):
    result = verdict(record)
    bench = RUNS / record / "spec" / "curves"
    folders = {corner: bench / corner for corner in CORNERS}
    printed = {corner: figures(folder, ("code", "temp_c")) for corner, folder in folders.items()}
    codes = {corner: int(printed[corner]["code"]) for corner in CORNERS}
    tables = {name: {corner: read_table(folder / file) for corner, folder in folders.items()}
              for name, file in CURVES.items()}

    # Tables with a corner column
    comment = (f"Written by tools/plot_curves.py from signoff run records/{record}.toml "
               f"(lna/curves.py) on the extracted core; verdict {result}")
    for name, by_corner in tables.items():
        rows = [{"corner": corner, "code": codes[corner], **row}
                for corner in CORNERS for row in by_corner[corner]]
        write_table(TABLES / f"{record}_{name}.csv", comment, rows)

    labels = {corner: f"{corner} ({printed[corner]['temp_c']} C, code {codes[corner]})" for corner in CORNERS}
    sparameter_plot(record, result, tables["sparameters"], labels)
    noise_plot(record, result, tables["noise_figure"], labels)
    temperature_plot(record, result, tables["temperature"], codes)


def sparameter_plot(record, result, by_corner, labels):
    figure, grid = plt.subplots(2, 2, figsize=SIZE, dpi=DPI, sharex=True)
    for axes, name in zip(grid.flat, ("s11_db", "s21_db", "s22_db", "s12_db")):
        lowest = []
        for corner in CORNERS:
            rows = by_corner[corner]
            frequency = column(rows, "frequency_ghz")
            values = column(rows, name)
            axes.plot(frequency, values, color=COLOURS[corner], lw=1.1, label=labels[corner])
            lowest.append(min(value for f, value in zip(frequency, values) if f >= 10))
        axes.axvspan(*BAND_GHZ, color="0.9", zorder=0)
        axes.set_ylim(bottom=min(lowest) - 5)
        axes.set_ylabel(f"|S{name[1:3]}| (dB)")
        axes.grid(True, alpha=0.3)
    for axes in grid[1]:
        axes.set_xlabel("frequency (GHz)")
    grid[0, 0].legend(fontsize=7, loc="lower left")
    figure.suptitle("S parameters at the trimmed code, extracted core, three corners", fontsize=10)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    caption(figure, record, result, "lna/curves.py")
    figure.savefig(PLOTS / f"{record}_sparameters.png")
    plt.close(figure)


def noise_plot(record, result, by_corner, labels):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner in CORNERS:
        rows = by_corner[corner]
        axes.plot(column(rows, "frequency_ghz"), column(rows, "nf_db"), "o-", ms=3, color=COLOURS[corner],
                  label=labels[corner])
    axes.axvspan(*BAND_GHZ, color="0.9", zorder=0)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("noise figure, 290 K source (dB)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    axes.set_title("Noise figure from .noise at the corner temperature, extracted core", fontsize=10)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    caption(figure, record, result, "lna/curves.py")
    figure.savefig(PLOTS / f"{record}_noise_figure.png")
    plt.close(figure)


def temperature_plot(record, result, by_corner, codes):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner in CORNERS:
        rows = by_corner[corner]
        axes.plot(column(rows, "temp_c"), column(rows, "s21_db"), "o-", ms=4, color=COLOURS[corner],
                  label=f"{corner} (code {codes[corner]})")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("|S21| at 27 GHz (dB)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    axes.set_title("S21 at 27 GHz against temperature at the code trimmed at 27 C, extracted core", fontsize=10)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    caption(figure, record, result, "lna/curves.py")
    figure.savefig(PLOTS / f"{record}_temperature.png")
    plt.close(figure)


# ----------------------------------------------------------------------------
# Compression record
# ----------------------------------------------------------------------------

def compression(record):
    result = verdict(record)
    folder = RUNS / record / "spec" / "compression" / "typical"
    rows = read_table(folder / "p1db.csv")
    log = folder / "command.log"
    printed = dict(FIGURE.findall(log.read_text())) if log.is_file() else {}

    write_table(TABLES / "p1db.csv",
                f"Written by tools/plot_curves.py from signoff run records/{record}.toml "
                f"(lna/compression.py) on the extracted core, typical corner, 27 GHz; verdict {result}", rows)

    steady = [row for row in rows if row["status"] == "steady"]
    others = [row for row in rows if row["status"] != "steady"]
    figure, power = plt.subplots(figsize=SIZE, dpi=DPI)
    power.plot(column(steady, "pin_dbm"), column(steady, "pout_dbm"), "o-", ms=4, color="tab:blue",
               label="output power")
    power.set_xlabel("available input power (dBm)")
    power.set_ylabel("output power into 50 ohm (dBm)", color="tab:blue")
    power.grid(True, alpha=0.3)
    gain = power.twinx()
    gain.plot(column(steady, "pin_dbm"), column(steady, "gain_db"), "s--", ms=4, color="tab:red", label="gain")
    gain.set_ylabel("transducer gain (dB)", color="tab:red")
    for row in others:
        power.axvline(float(row["pin_dbm"]), color="0.6", lw=0.8, ls=":")
    if "p1db_in_dbm" in printed:
        pin, small = float(printed["p1db_in_dbm"]), float(printed["gain_small_db"])
        gain.axhline(small - 1, color="tab:red", lw=0.8, alpha=0.6)
        power.axvline(pin, color="k", lw=0.8)
        power.annotate(f"input P1dB {pin:.1f} dBm\noutput {float(printed['p1db_out_dbm']):.1f} dBm",
                       (pin, float(printed["p1db_out_dbm"])), xytext=(8, -30), textcoords="offset points", fontsize=8)
    title = "Gain compression at 27 GHz, typical corner, extracted core, transient after power-up"
    if others:
        title += f"\n{len(others)} powers without a steady result are dotted lines"
    power.set_title(title, fontsize=10)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    caption(figure, record, result, "lna/compression.py")
    figure.savefig(PLOTS / "p1db.png")
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Tabulate and plot the curves of a record run.")
    parser.add_argument("record", choices=("curves", "compression"))
    arguments = parser.parse_args()
    try:
        {"curves": curves, "compression": compression}[arguments.record](arguments.record)
    except CurveError as error:
        print(f"plot_curves.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
