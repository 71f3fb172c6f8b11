# ----------------------------------------------------------------------------
# compression.py  Input 1 dB compression point at 27 GHz
# ----------------------------------------------------------------------------

import csv
import math
import os
import sys

from lna import bench, rf, spice

# Wide steps on the flat part and two-decibel steps through each mode's
# knee, which the schematic puts near -15 dBm in high gain and -6 dBm in low
POWERS_DBM     = {"high": (-40, -32, -26, -22, -20, -18, -16, -14, -12),
                  "low":  (-40, -32, -26, -20, -16, -12, -10, -8, -6, -4, -2)}
MODES          = {"high": 0, "low": 1}
SOURCE_OHM     = 50.0
TONE_LENGTH_NS = 4.0
LEAD_NS        = 20.0
STEADY_DB      = 0.05

# With the tone testbench's 1 ps pace the time step collapsed in the
# saturating cascode from -24 dBm up, and at 0.25 ps every power converges.
PACE_PS        = 0.25
TABLE_FILE     = "p1db.csv"
PROBES         = ["v(rfout)", "v(xlna.vbias)"]


def source_volts(dbm):
    """Open-circuit amplitude of a 50 ohm source that has dbm available."""
    return math.sqrt(8 * SOURCE_OHM * 1e-3 * 10 ** (dbm / 10))


def load_dbm(amplitude):
    return 10 * math.log10(amplitude ** 2 / (2 * SOURCE_OHM) / 1e-3)


class ToneAmplifier(bench.Amplifier):
    def tone(self, code, temp, vdd, vdd1, dbm):
        """Power-up transient with a tone of dbm from SETTLE_NS, recorded from LEAD_NS before it."""
        stop = bench.SETTLE_NS + TONE_LENGTH_NS
        name = f"{self.tag}tone_{self.runs + 1:02d}.txt"
        body = (bench.supplies(vdd, vdd1, bench.RAMP_NS) + bench.reference(bench.RAMP_NS)
                + bench.drivers(code, vdd, bench.RAMP_NS, gl=self.gl) + bench.ports("tone", source_volts(dbm))
                + bench.pacing(bench.SETTLE_NS, TONE_LENGTH_NS, PACE_PS))
        control = ["save " + " ".join(PROBES),
                   f"tran {bench.STEP_PS}p {stop}n {bench.SETTLE_NS - LEAD_NS}n {bench.MAX_STEP_NS}n",
                   f"wrdata {name} " + " ".join(PROBES)]
        text = bench.deck(self.conditions, f"{dbm} dBm tone at code {code}", body, temp, vdd, vdd1, control,
                          top=self.top)
        self._run("tone", text, from_operating_point=False)
        return rf.read_columns(os.path.join(self.conditions.folder, name), PROBES, min_rows=100)


def write_table(path, comment, fields, rows):
    """A CSV table behind one comment line, floats to four decimals."""
    with open(path, "w", newline="") as handle:
        handle.write(f"# {comment}\n")
        writer = csv.DictWriter(handle, fieldnames=fields)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{row[key]:.4f}" if isinstance(row.get(key), float) else row.get(key, ""))
                             for key in fields})


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def measure(columns, dbm):
    """Output power over the last cycles, its change from the cycles before, and the VBIAS shift."""
    time, output, bias = columns["scale"], columns["v(rfout)"], columns["v(xlna.vbias)"]
    final, _, settle = bench.settled(time, bias, bench.SETTLE_NS)
    if settle > 0:
        raise bench.BenchError(f"VBIAS still moves at {settle:.1f} ns, within {LEAD_NS:g} ns of the tone")

    window = bench.FIT_CYCLES / bench.F_TRIM
    last = bench.tone_amplitude(time, output, bench.F_TRIM, bench.FIT_CYCLES)
    early = time <= time[-1] - window
    before = bench.tone_amplitude(time[early], output[early], bench.F_TRIM, bench.FIT_CYCLES)
    tail = time > time[-1] - window
    return {"pin_dbm": float(dbm), "pout_dbm": load_dbm(last), "gain_db": load_dbm(last) - dbm,
            "change_db": 20 * math.log10(last / before),
            "vbias_shift_mv": (float(bias[tail].mean()) - final) * 1e3}


def compression_point(rows):
    """Input and output power where the gain has fallen 1 dB below that of the least power.

    Only steady rows up to the first unsteady or failed one are used, so a
    crossing beyond them is not given.
    """
    usable = []
    for row in rows:
        if row["status"] != "steady":
            break
        usable.append(row)
    if len(usable) < 2:
        raise bench.BenchError("fewer than two steady powers at the low end")
    small = usable[0]["gain_db"]
    for low, high in zip(usable, usable[1:]):
        if high["gain_db"] <= small - 1 < low["gain_db"]:
            share = (low["gain_db"] - (small - 1)) / (low["gain_db"] - high["gain_db"])
            pin = low["pin_dbm"] + share * (high["pin_dbm"] - low["pin_dbm"])
            return small, pin, pin + small - 1
    last = usable[-1]["pin_dbm"]
    reason = "the sweep ends" if len(usable) == len(rows) else f"the next power is {rows[len(usable)]['status']}"
    raise bench.BenchError(f"gain is within 1 dB of {small:.2f} dB up to {last:g} dBm, where {reason}")


def cause(log_path):
    """The first line of an ngspice log that marks the run as failed."""
    if not os.path.isfile(log_path):
        return ""
    with open(log_path, errors="replace") as handle:
        problems = spice.check_log(handle.read())
    return problems[0] if problems else ""


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def bench_compression(amplifier, mode):
    c = amplifier.conditions
    code = bench.Amplifier(c, top=amplifier.top).trim().code

    rows = []
    for dbm in POWERS_DBM[mode]:
        try:
            row = measure(amplifier.tone(code, c.temp, c.vdd, c.vdd1, dbm), dbm)
        except (spice.SimulationError, rf.MeasurementError) as error:
            reason = cause(os.path.join(c.folder, f"{amplifier.tag}tone_{amplifier.runs:02d}.log")) or str(error)
            print(f"note: the {dbm} dBm run failed: {reason}")
            rows.append({"mode": mode, "pin_dbm": float(dbm), "status": "failed", "note": reason})
            continue
        row["mode"] = mode
        row["status"] = "steady" if abs(row["change_db"]) <= STEADY_DB else "unsteady"
        if row["status"] == "unsteady":
            print(f"note: at {dbm} dBm the output changes by {row['change_db']:.3f} dB between the last "
                  f"two windows of {bench.FIT_CYCLES} cycles, so no steady state is reached")
        rows.append(row)

    fields = ["mode", "pin_dbm", "pout_dbm", "gain_db", "change_db", "vbias_shift_mv", "status", "note"]
    write_table(os.path.join(c.folder, TABLE_FILE),
                f"Generated by lna/compression.py: 27 GHz tone for {TONE_LENGTH_NS:g} ns after "
                f"{bench.SETTLE_NS:g} ns of power-up, "
                f"extracted core, corner {c.corner}, {c.temp:g} C, code {code}, {mode} gain", fields, rows)

    failed = sum(row["status"] == "failed" for row in rows)
    unsteady = sum(row["status"] == "unsteady" for row in rows)
    bench.report(code=code, powers=len(rows), failed_runs=failed, unsteady_runs=unsteady)
    small, pin, pout = compression_point(rows)
    bench.report(gain_small_db=small, p1db_in_dbm=pin, p1db_out_dbm=pout)
    if failed:
        first = min(row["pin_dbm"] for row in rows if row["status"] == "failed")
        print(f"note: {failed} of {len(rows)} runs failed, the first at {first:g} dBm. "
              "The compression point comes from the steady runs below it.")
        return 1
    return 0


def main(argv):
    if len(argv) != 1 or argv[0] not in MODES:
        print("usage: python -m lna.compression high|low", file=sys.stderr)
        return 2
    mode = argv[0]
    return bench_compression(ToneAmplifier(bench.Conditions.from_environment(), gl=MODES[mode]), mode)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
