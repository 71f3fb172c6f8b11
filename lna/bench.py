# ----------------------------------------------------------------------------
# bench.py  Command benches of the whole amplifier
# ----------------------------------------------------------------------------

import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lna import rf, spice, trim

ROOT = Path(__file__).resolve().parents[1]
TOP_LEVEL = ROOT / "circuits" / "lna.spice"

# S21 at 27 GHz, typical corner, 27 C, nominal supplies, code 16. The trim
# bench prints it as s21_code16_db; renew it whenever the circuit changes.
G_NOM_DB       = 20.624

F_TRIM         = 27e9
F_BAND         = (25e9, 29e9)
F_STABILITY    = (0.1e9, 100e9)
SWEEP_POINTS   = 1000
NOMINAL_VDD    = 1.5
NOMINAL_VDD1   = 1.2
TRIM_TEMP      = 27.0
DRIFT_TEMPS    = (-40.0, 27.0, 125.0)
STABILITY_CODES = (0, 8, 24, 31)
LOW_STABILITY_CODES = (0, 31)
IREF_AMPS      = 20e-6
TONE_VOLTS     = 0.02
SETTLE_NS      = 300.0
TONE_NS        = 1.2
FIT_CYCLES     = 16
RAMP_NS        = 1.0
STEP_PS        = 0.5
MAX_STEP_NS    = 1
PACE_PS        = 1
SETTLE_BAND    = 0.01
COLLECTOR_PROBES = ["i(v.xlna.vic1)", "i(v.xlna.vic2)"]


TOP_PORTS      = ["rfin", "rfout", "iref", "d0", "d1", "d2", "d3", "d4", "gl", "vdd1", "vdd", "vss"]
STEP_AMPS      = 5e-6
STEP_CODES     = (0, 16, 31)
STEP_AT_NS     = 1.0
STEP_STOP_NS   = 8.0
STEP_MAX_PS    = 20
PAD_FARADS     = 40e-15

# GL toggles
EDGE_NS          = 0.1
MODE_SEGMENTS_NS = (2.0, 6.0, 6.0)
MODE_BAND_DB     = 0.2
ENVELOPE_CYCLES  = 2
SETTLED_SHARE    = 0.5


class BenchError(Exception):
    """A bench that cannot give a trustworthy figure."""


# ----------------------------------------------------------------------------
# Conditions from the sign-off tool
# ----------------------------------------------------------------------------

@dataclass
class Conditions:
    header:  str
    netlist: str
    folder:  str
    corner:  str
    temp:    float
    vdd:     float
    vdd1:    float

    @classmethod
    def from_environment(cls):
        names = ("HEADER", "NETLIST", "DIR", "CORNER", "TEMP", "VDD", "VDD1")
        missing = [name for name in names if not os.environ.get("SIGNOFF_" + name)]
        if missing:
            raise BenchError("not set: " + ", ".join("SIGNOFF_" + name for name in missing))
        value = lambda name: os.environ["SIGNOFF_" + name]
        return cls(value("HEADER"), value("NETLIST"), value("DIR"), value("CORNER"),
                   float(value("TEMP")), float(value("VDD")), float(value("VDD1")))


# ----------------------------------------------------------------------------
# Deck assembly
# ----------------------------------------------------------------------------

def code_bits(code):
    if not 0 <= code <= 31:
        raise BenchError(f"code {code} is outside 0..31")
    return [(code >> bit) & 1 for bit in range(5)]


def drivers(code, vdd, start_ns=None, gl=0, toggles_ns=()):
    """Trim and mode pins at 0 or VDD through 1 kohm, stepping up 100 ps after start_ns.

    GL changes level at each time of toggles_ns, with a 100 ps edge.
    """
    if gl not in (0, 1):
        raise BenchError(f"GL must be 0 or 1, not {gl}")
    pins = [(f"d{bit}", level) for bit, level in enumerate(code_bits(code))] + [("gl", gl)]
    lines = []
    for pin, level in pins:
        if pin == "gl" and toggles_ns:
            source = toggled(vdd, start_ns, gl, toggles_ns)
        elif start_ns is None or not level:
            source = f"dc {vdd * level}"
        else:
            source = f"pwl(0 0 {start_ns}n 0 {start_ns + EDGE_NS}n {vdd})"
        lines += [f"v{pin} {pin}src 0 {source}", f"r{pin} {pin}src {pin} 1k"]
    return lines


def toggled(vdd, start_ns, level, toggles_ns):
    if start_ns is None or not level:
        points, ready = [(0.0, vdd * level)], 0.0
    else:
        points, ready = [(0.0, 0.0), (start_ns, 0.0), (start_ns + EDGE_NS, vdd)], start_ns + EDGE_NS
    for at in toggles_ns:
        if at < ready:
            raise BenchError(f"GL toggles at {at} ns, before its last edge ends at {ready} ns")
        points += [(at, vdd * level), (at + EDGE_NS, vdd * (1 - level))]
        level, ready = 1 - level, at + EDGE_NS
    return "pwl(" + " ".join(f"{at:.4f}n {volts:g}" for at, volts in points) + ")"


def reference(ramp_ns=None):
    """IREF, PTAT through 20 uA at 27 C, with 1 Mohm of output resistance."""
    scale = f"*min(time/{ramp_ns}n,1)" if ramp_ns else ""
    return [f"biref 0 iref i={{{IREF_AMPS}*(temper+273.15)/300.15{scale}}}",
            "rirefout iref 0 1meg"]


def ports(kind, volts=TONE_VOLTS):
    pads = [f"cpadin rfin 0 {PAD_FARADS}", f"cpadout rfout 0 {PAD_FARADS}"]
    if kind == "sp":
        return pads + ["vin rfin 0 dc 0 ac 1 portnum 1 z0 50",
                       "vout rfout 0 dc 0 ac 0 portnum 2 z0 50"]
    if kind == "noise":
        # The load is noiseless so that .noise counts the amplifier alone.
        return pads + ["vin src 0 dc 0 ac 1", "rsource src rfin 50",
                       "rload rfout 0 50 noisy=0"]
    if kind in ("tone", "quiet"):
        volts = volts if kind == "tone" else 0
        return pads + [f"vin src 0 dc 0 sin(0 {volts} {F_TRIM} {SETTLE_NS}n)",
                       "rsource src rfin 50", "rload rfout 0 50"]
    raise BenchError(f"unknown port kind {kind}")


def pacing(start_ns, length_ns, pace_ps=PACE_PS):
    """A dummy source whose corners cap the time step at pace_ps while the tone runs.

    With long steps the trapezoidal rule detunes the 27 GHz networks (about 5 %
    at 8 points a cycle), and a global step limit would make the start-up slow.
    """
    count = int(round(length_ns * 1000 / pace_ps))
    corners = " ".join(f"{start_ns + index * pace_ps / 1000:.5f}n {index % 2}" for index in range(count + 1))
    return [f"vpace pace 0 pwl(0 0 {corners})", "rpace pace 0 1k"]


def deck(conditions, title, body, temp, vdd, vdd1, control, flat=False, top=TOP_LEVEL, cell="lna", after=()):
    """A whole deck around the amplifier, placed as xlna.

    top is the file that defines cell, or None where the sign-off netlist
    does. Lines of after follow the amplifier, at the top level, where
    coupling elements can name the inductors inside it.
    """
    if flat:
        amplifier = top_level(top)
    else:
        amplifier = ([f'.include "{top}"'] if top else []) + [
            f"xlna rfin rfout iref d0 d1 d2 d3 d4 gl vdd1 vdd 0 {cell}", *after]
    lines = [f"* segura-ka {title}",
             f'.include "{conditions.header}"',
             f'.include "{conditions.netlist}"',
             f'.include "{ROOT}/circuits/ind_q15.spice"',
             f".temp {temp}",
             *amplifier,
             *body,
             ".control",
             *control,
             ".endc",
             ".end", ""]
    return "\n".join(lines)


def supplies(vdd, vdd1, ramp_ns=None):
    if ramp_ns:
        return [f"vsupply vdd 0 pwl(0 0 {ramp_ns}n {vdd})",
                f"vsupply1 vdd1 0 pwl(0 0 {ramp_ns}n {vdd1})"]
    return [f"vsupply vdd 0 dc {vdd}", f"vsupply1 vdd1 0 dc {vdd1}"]


INCLUDE = re.compile(r'^(\s*\.include\s+)"?([^"\s]+)"?\s*$', re.IGNORECASE)


def absolute_includes(text, folder):
    """The text with every relative .include made absolute against folder.

    ngspice reads a relative include against the including file's folder,
    which a copied or inlined top level no longer shares.
    """
    lines = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if match and not Path(match.group(2)).is_absolute():
            line = f'{match.group(1)}"{(Path(folder) / match.group(2)).resolve()}"'
        lines.append(line)
    return "\n".join(lines) + "\n"


def top_level(path=TOP_LEVEL):
    """The body of the lna subcircuit, with its ports as plain nodes and vss as ground.

    The bias step must reach vbias, which is no port of the macro, so this one
    bench places the top level's lines directly.
    """
    text = absolute_includes(Path(path).read_text(), Path(path).parent)
    inside, lines = False, []
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "lna"]:
            if words[2:] != TOP_PORTS:
                raise BenchError(f"lna ports are {words[2:]}, expected {TOP_PORTS}")
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside:
            lines.append(line)
    if not lines:
        raise BenchError(f"no lna subcircuit in {path}")
    return lines + ["vground vss 0 0"]


# ----------------------------------------------------------------------------
# Analyses
# ----------------------------------------------------------------------------

class Amplifier:
    """The whole amplifier in one mode: gl = 0 is high gain, 1 is low gain."""

    def __init__(self, conditions, top=TOP_LEVEL, gl=0, cell="lna", after=()):
        if gl not in (0, 1):
            raise BenchError(f"GL must be 0 or 1, not {gl}")
        self.conditions = conditions
        self.top = top
        self.cell = cell
        self.after = tuple(after)
        self.gl = gl
        self.runs = 0
        self.gains = {}

    @property
    def placement(self):
        return {"top": self.top, "cell": self.cell, "after": self.after}

    def mode(self, gl):
        """The same amplifier in the other mode."""
        return Amplifier(self.conditions, top=self.top, gl=gl, cell=self.cell, after=self.after)

    @property
    def tag(self):
        """File name prefix, so that both modes can share one run folder."""
        return "low_" if self.gl else ""

    def _run(self, name, text, require=(), from_operating_point=True):
        self.runs += 1
        result = spice.run(text, self.conditions.folder, f"{self.tag}{name}_{self.runs:02d}", require=require)
        if from_operating_point and result.transient_op:
            raise BenchError(f"{result.log_path}: the operating point needed ngspice's transient fallback")
        return result

    def static(self, code, temp, vdd, vdd1):
        return supplies(vdd, vdd1) + reference() + drivers(code, vdd, gl=self.gl)

    def s21_db(self, code, temp, vdd, vdd1):
        key = (code, temp, vdd, vdd1)
        if key not in self.gains:
            self.gains[key] = self._s21_db(code, temp, vdd, vdd1)
        return self.gains[key]

    def _s21_db(self, code, temp, vdd, vdd1):
        body = self.static(code, temp, vdd, vdd1) + ports("sp")
        control = [f"sp lin 1 {F_TRIM} {F_TRIM}", "let s21_27 = db(s_2_1)", "print s21_27"]
        text = deck(self.conditions, f"S21 at code {code}", body, temp, vdd, vdd1, control, **self.placement)
        return self._run("s21", text, require=["s21_27"]).values["s21_27"]

    def sweep(self, code, temp, vdd, vdd1):
        name = f"{self.tag}sweep_{code}_{self.runs + 1:02d}.s2p"
        body = self.static(code, temp, vdd, vdd1) + ports("sp")
        control = [f"sp lin {SWEEP_POINTS} {F_STABILITY[0]} {F_STABILITY[1]}",
                   "let Rbase = 50", f"wrs2p {name}"]
        text = deck(self.conditions, f"S parameters at code {code}", body, temp, vdd, vdd1, control, **self.placement)
        self._run("sweep", text)
        return rf.read_touchstone(os.path.join(self.conditions.folder, name), min_points=SWEEP_POINTS)

    def noise_figure(self, code, temp, vdd, vdd1):
        body = self.static(code, temp, vdd, vdd1) + ports("noise")
        control = [f"noise v(rfout) vin lin 1 {F_TRIM} {F_TRIM}", "setplot noise1",
                   "let inoise_27 = inoise_spectrum", "print inoise_27"]
        text = deck(self.conditions, f"noise at code {code}", body, temp, vdd, vdd1, control, **self.placement)
        density = self._run("noise", text, require=["inoise_27"]).values["inoise_27"]
        return rf.noise_figure_db(density, 50.0, temp)

    def powerup(self, code, temp, vdd, vdd1, tone, tone_ns=TONE_NS, toggles_ns=()):
        """Transient from zero supplies; the tone starts once the bias has settled."""
        stop = SETTLE_NS + (tone_ns if tone else 0.0)
        name = f"{self.tag}powerup_{self.runs + 1:02d}.txt"
        body = (supplies(vdd, vdd1, RAMP_NS) + reference(RAMP_NS)
                + drivers(code, vdd, RAMP_NS, gl=self.gl, toggles_ns=toggles_ns)
                + ports("tone" if tone else "quiet"))
        probes = ["v(rfout)", "v(xlna.vbias)", "i(vsupply)", "i(vsupply1)", *COLLECTOR_PROBES]
        if tone:
            body += pacing(SETTLE_NS, tone_ns)
        control = ["save " + " ".join(probes),
                   f"tran {STEP_PS}p {stop}n 0 {MAX_STEP_NS}n",
                   f"wrdata {name} " + " ".join(probes)]
        text = deck(self.conditions, f"power-up at code {code}", body, temp, vdd, vdd1, control, **self.placement)
        self._run("powerup", text, from_operating_point=False)
        columns = rf.read_columns(os.path.join(self.conditions.folder, name), probes, min_rows=100)
        return columns

    def bias_step(self, code, temp, vdd, vdd1):
        """VBIAS after a small current step with a 50 ps edge, from the operating point."""
        name = f"step_{self.runs + 1:02d}.txt"
        edge = 0.05
        body = (self.static(code, temp, vdd, vdd1) + ports("quiet")
                + [f"istep 0 vbias pwl(0 0 {STEP_AT_NS}n 0 {STEP_AT_NS + edge}n {STEP_AMPS})"])
        control = ["save v(vbias)", f"tran 1p {STEP_STOP_NS}n 0 {STEP_MAX_PS}p", f"wrdata {name} v(vbias)"]
        text = deck(self.conditions, f"bias step at code {code}", body, temp, vdd, vdd1, control,
                    flat=True, top=self.top)
        self._run("step", text)
        columns = rf.read_columns(os.path.join(self.conditions.folder, name), ["v(vbias)"], min_rows=100)
        return columns["scale"], columns["v(vbias)"]

    def trim(self):
        # The code is always found in high gain, and low gain takes it from there.
        if self.gl:
            raise BenchError("a low-gain amplifier must take its code from a high-gain trim")
        measure = lambda code: self.s21_db(code, TRIM_TEMP, NOMINAL_VDD, NOMINAL_VDD1)
        return trim.search(measure, G_NOM_DB)


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def report(**figures):
    for name, value in figures.items():
        if isinstance(value, float) and not math.isfinite(value):
            raise BenchError(f"{name} is {value}")
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def bench_trim(amplifier):
    result = amplifier.trim()
    nominal = amplifier.s21_db(trim.NOMINAL_CODE, TRIM_TEMP, NOMINAL_VDD, NOMINAL_VDD1)
    report(code=result.code, s21_db=result.s21_db, error_db=result.error_db,
           clamped=result.clamped, codes_measured=len(result.measured), s21_code16_db=nominal)
    return result


def worst_stability(by_code):
    """Least K and greatest delta over codes, each as (value, code, frequency in Hz)."""
    if not by_code:
        raise BenchError("no code was measured")
    k_code = min(by_code, key=lambda code: by_code[code]["k_min"])
    delta_code = max(by_code, key=lambda code: by_code[code]["delta_max"])
    return ((by_code[k_code]["k_min"], k_code, by_code[k_code]["k_min_hz"]),
            (by_code[delta_code]["delta_max"], delta_code, by_code[delta_code]["delta_max_hz"]))


def band_figures(amplifier, code, codes):
    """Match and gain over the band and noise at one code, and the worst stability over codes."""
    c = amplifier.conditions
    network = amplifier.sweep(code, c.temp, c.vdd, c.vdd1)
    band = rf.in_band(network, *F_BAND)
    trimmed = rf.stability(network, *F_STABILITY)

    # Stability over the codes that production trim and users can set
    by_code = {code: trimmed}
    for other in codes:
        if other not in by_code:
            by_code[other] = rf.stability(amplifier.sweep(other, c.temp, c.vdd, c.vdd1), *F_STABILITY)
    worst_k, worst_delta = worst_stability(by_code)

    return {"s21_min_db": float(rf.s_db(band, 2, 1).min()),
            "s11_max_db": float(rf.s_db(band, 1, 1).max()),
            "s22_max_db": float(rf.s_db(band, 2, 2).max()),
            "k_min": worst_k[0], "k_min_code": worst_k[1], "k_min_ghz": worst_k[2] / 1e9,
            "k_min_trimmed": trimmed["k_min"],
            "delta_max": worst_delta[0], "delta_max_code": worst_delta[1],
            "delta_max_ghz": worst_delta[2] / 1e9, "delta_max_trimmed": trimmed["delta_max"],
            "nf_db": amplifier.noise_figure(code, c.temp, c.vdd, c.vdd1)}


def bench_amp(amplifier):
    c = amplifier.conditions
    result = amplifier.trim()
    figures = band_figures(amplifier, result.code, STABILITY_CODES)
    columns = amplifier.powerup(result.code, c.temp, c.vdd, c.vdd1, tone=False)
    report(code=result.code, **figures, **power_figures(columns, c.vdd, c.vdd1, SETTLE_NS))


def bench_low(amplifier):
    c = amplifier.conditions
    result = amplifier.trim()
    low = amplifier.mode(1)
    figures = band_figures(low, result.code, LOW_STABILITY_CODES)
    high_db = amplifier.s21_db(result.code, c.temp, c.vdd, c.vdd1)
    low_db = low.s21_db(result.code, c.temp, c.vdd, c.vdd1)
    report(code=result.code, s21_db=low_db, s21_high_db=high_db, step_db=high_db - low_db, **figures)


def bench_drift(amplifier):
    c = amplifier.conditions
    result = amplifier.trim()
    gains = [amplifier.s21_db(result.code, temp, c.vdd, c.vdd1) for temp in DRIFT_TEMPS]
    report(code=result.code, s21_cold_db=gains[0], s21_room_db=gains[1], s21_hot_db=gains[2],
           drift_db=max(gains) - min(gains))


def settled(time, values, before_ns):
    """Final value, overshoot above it in percent, and the time after which it stays within 1 %."""
    window = (time > (before_ns - 5.0) * 1e-9) & (time <= before_ns * 1e-9)
    if window.sum() < 3:
        raise BenchError("too few points before the tone to find the settled bias")
    final = float(values[window].mean())
    if final <= 0:
        raise BenchError(f"VBIAS settles at {final} V")
    early = time <= before_ns * 1e-9
    overshoot = max(0.0, float(values[early].max()) - final) / final * 100.0
    outside = np.nonzero(np.abs(values[early] - final) > SETTLE_BAND * final)[0]
    settle = float(time[early][outside[-1]]) * 1e9 if len(outside) else 0.0
    return final, overshoot, settle


def tone_amplitude(time, values, frequency, cycles, end=None):
    """Amplitude of the tone over whole cycles up to end (default the last sample), offset and slope removed."""
    end = time[-1] if end is None else end
    start = end - cycles / frequency
    slack = 1e-3 / frequency
    if start < time[0] - slack or end > time[-1] + slack:
        raise BenchError(f"{cycles} cycles up to {end * 1e9:.4f} ns are not all in the record")
    if np.count_nonzero((time >= start) & (time <= end)) < 8 * cycles:
        raise BenchError(f"fewer than 8 samples a cycle over the {cycles} cycles up to {end * 1e9:.4f} ns")
    grid = np.linspace(start, end, cycles * 64, endpoint=False)
    samples = np.interp(grid, time, values)
    if not np.all(np.isfinite(samples)):
        raise BenchError(f"the tone up to {end * 1e9:.4f} ns is not finite")
    phase = 2 * np.pi * frequency * grid
    basis = np.column_stack([np.ones_like(grid), grid - start, np.cos(phase), np.sin(phase)])
    fit, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return float(np.hypot(fit[2], fit[3]))


def power_figures(columns, vdd, vdd1, before_ns):
    time = columns["scale"]
    window = (time > (before_ns - 5.0) * 1e-9) & (time <= before_ns * 1e-9)
    supply = -columns["i(vsupply)"][window].mean()
    supply1 = -columns["i(vsupply1)"][window].mean()
    collector1, collector2 = (float(columns[probe][window].mean()) for probe in COLLECTOR_PROBES)
    return {"power_mw": (supply * vdd + supply1 * vdd1) * 1e3,
            "ic1_ma": collector1 * 1e3, "ic2_ma": collector2 * 1e3}


def settled_bias(columns):
    final, overshoot, settle = settled(columns["scale"], columns["v(xlna.vbias)"], SETTLE_NS)
    if settle > SETTLE_NS - 5.0:
        raise BenchError(f"VBIAS is still moving at {settle:.1f} ns, so the tone starts too early")
    return final, overshoot, settle


def gain_db(amplitude):
    return 20 * math.log10(amplitude / (TONE_VOLTS / 2))


def bench_tone(amplifier):
    c = amplifier.conditions
    result = amplifier.trim()
    columns = amplifier.powerup(result.code, c.temp, c.vdd, c.vdd1, tone=True)
    final, overshoot, settle = settled_bias(columns)
    amplitude = tone_amplitude(columns["scale"], columns["v(rfout)"], F_TRIM, FIT_CYCLES)
    report(code=result.code, gain_db=gain_db(amplitude),
           vbias_v=final, vbias_overshoot_pct=overshoot, vbias_settle_ns=settle)


def mode_settling(time, values, edge_ns, end_ns, frequency=F_TRIM, reference=None):
    """Settled tone amplitude before end_ns, and the time from edge_ns to within MODE_BAND_DB of it.

    With a reference (the mode's steady amplitude from a run of its own) the
    band is taken about the reference, so a slow tail that is still moving
    at the segment's end cannot read as settled. The envelope must stay in
    the band over at least SETTLED_SHARE of the segment, so a segment too
    short for the mode change fails rather than reading as settled.
    """
    edge, end = edge_ns * 1e-9, end_ns * 1e-9
    period = 1.0 / frequency
    if end - edge < 2 * FIT_CYCLES * period:
        raise BenchError(f"the segment from {edge_ns} to {end_ns} ns is shorter than {2 * FIT_CYCLES} cycles")
    final = tone_amplitude(time, values, frequency, FIT_CYCLES, end=end)
    if not final > 0:
        raise BenchError(f"no tone before {end_ns} ns")
    if reference is not None:
        if not reference > 0:
            raise BenchError(f"steady amplitude of {reference} V")
        final = reference

    ends = edge + period * np.arange(ENVELOPE_CYCLES, math.floor((end - edge) / period + 1e-6) + 1)
    envelope = np.array([tone_amplitude(time, values, frequency, ENVELOPE_CYCLES, end=stop) for stop in ends])
    error = 20 * np.log10(envelope / final)
    outside = np.nonzero(~(np.abs(error) <= MODE_BAND_DB))[0]

    # Each window stands for its centre, and the crossing is put half a hop after the last one outside.
    if len(outside):
        settle = ends[outside[-1]] - ENVELOPE_CYCLES * period / 2 + period / 2 - edge
    else:
        settle = 0.0
    if settle > (1 - SETTLED_SHARE) * (end - edge):
        raise BenchError(f"the tone is within {MODE_BAND_DB} dB only from {(edge + settle) * 1e9:.3f} ns, "
                         f"too late in the segment that ends at {end_ns} ns")
    return final, settle * 1e9


def mode_segments(time, values, start_ns, lengths_ns, references=None):
    """Settled amplitude of each segment, and the settling time after each edge between them.

    references gives each segment's steady amplitude, or None to settle on
    the segment's own end.
    """
    bounds = start_ns + np.cumsum((0.0,) + tuple(lengths_ns))
    if time[-1] < bounds[-1] * 1e-9 - 1e-15:
        raise BenchError(f"the record ends at {time[-1] * 1e9:.3f} ns, before {bounds[-1]:.3f} ns")
    references = [None] * len(lengths_ns) if references is None else list(references)
    if len(references) != len(lengths_ns):
        raise BenchError(f"{len(references)} references for {len(lengths_ns)} segments")
    amplitudes, settles = [], []
    for index in range(len(lengths_ns)):
        final, settle = mode_settling(time, values, bounds[index], bounds[index + 1],
                                      reference=references[index])
        amplitudes.append(final)
        if index:
            settles.append(settle)
    return amplitudes, settles


def mode_figures(time, values, start_ns, lengths_ns, low_steady=None):
    """Tone gains in high, low and high gain again, and the settling after the two GL edges.

    The first segment follows power-up in high gain, so its settled tone is
    the high-gain reference of the third. low_steady is the low-gain tone
    amplitude after a power-up in low gain, the reference of the second.
    """
    if len(lengths_ns) != 3:
        raise BenchError(f"the mode change needs three segments, not {len(lengths_ns)}")
    first_end = (start_ns + lengths_ns[0]) * 1e-9
    high_steady = tone_amplitude(time, values, F_TRIM, FIT_CYCLES, end=first_end)
    amplitudes, settles = mode_segments(time, values, start_ns, lengths_ns,
                                        references=(None, low_steady, high_steady))
    before = gain_db(high_steady)
    during = gain_db(tone_amplitude(time, values, F_TRIM, FIT_CYCLES, end=first_end + lengths_ns[1] * 1e-9))
    after = gain_db(tone_amplitude(time, values, F_TRIM, FIT_CYCLES,
                                   end=first_end + (lengths_ns[1] + lengths_ns[2]) * 1e-9))
    return {"gain_high_db": before, "gain_low_db": during, "gain_high_again_db": after,
            "settle_low_ns": settles[0], "settle_high_ns": settles[1], "settle_max_ns": max(settles)}


def bench_mode(amplifier):
    c = amplifier.conditions
    result = amplifier.trim()
    code = result.code
    low = amplifier.mode(1)

    # Power-up in low gain, the steady low-gain tone
    columns = low.powerup(code, c.temp, c.vdd, c.vdd1, tone=True)
    settled_bias(columns)
    low_steady = tone_amplitude(columns["scale"], columns["v(rfout)"], F_TRIM, FIT_CYCLES)
    powerup_low = gain_db(low_steady)

    # GL toggled during the tone
    toggles = SETTLE_NS + np.cumsum(MODE_SEGMENTS_NS[:-1])
    columns = amplifier.powerup(code, c.temp, c.vdd, c.vdd1, tone=True, tone_ns=sum(MODE_SEGMENTS_NS),
                                toggles_ns=tuple(float(at) for at in toggles))
    settled_bias(columns)
    figures = mode_figures(columns["scale"], columns["v(rfout)"], SETTLE_NS, MODE_SEGMENTS_NS,
                           low_steady=low_steady)
    before = figures["gain_high_db"]

    s21_high = amplifier.s21_db(code, c.temp, c.vdd, c.vdd1)
    s21_low = low.s21_db(code, c.temp, c.vdd, c.vdd1)
    report(code=code, **figures,
           powerup_high_db=before, s21_high_db=s21_high, powerup_high_error_db=before - s21_high,
           powerup_low_db=powerup_low, s21_low_db=s21_low, powerup_low_error_db=powerup_low - s21_low)


def step_response(time, values, at_ns):
    """Overshoot (percent of the final change) and 2 % settling time after a step at at_ns."""
    before = values[time < at_ns * 1e-9]
    if len(before) < 2:
        raise BenchError("no samples before the step")
    change = values - before[-1]
    tail = time > time[-1] - 1e-9
    final = float(change[tail].mean())
    if final <= 0:
        raise BenchError(f"VBIAS moved by {final} V after a rising current step")
    after = time >= at_ns * 1e-9
    overshoot = max(0.0, float(change[after].max()) - final) / final * 100.0
    outside = np.nonzero(np.abs(change[after] - final) > 0.02 * final)[0]
    settle = (float(time[after][outside[-1]]) * 1e9 - at_ns) if len(outside) else 0.0
    return overshoot, settle, final


def worst_step(by_code):
    """The code with the greatest overshoot, and its (overshoot, settle, final) response."""
    if not by_code:
        raise BenchError("no code was stepped")
    code = max(by_code, key=lambda key: by_code[key][0])
    return code, by_code[code]


def bench_bias_step(amplifier):
    c = amplifier.conditions
    by_code = {code: step_response(*amplifier.bias_step(code, c.temp, c.vdd, c.vdd1), STEP_AT_NS)
               for code in STEP_CODES}
    code, (overshoot, settle, final) = worst_step(by_code)
    report(overshoot_pct=overshoot, overshoot_code=code, settle_ns=settle, step_mv=final * 1e3)


BENCHES = {"amp": bench_amp, "trim": bench_trim, "drift": bench_drift, "tone": bench_tone,
           "bias_step": bench_bias_step, "low": bench_low, "mode": bench_mode}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print("usage: python -m lna.bench " + "|".join(BENCHES), file=sys.stderr)
        return 2
    amplifier = Amplifier(Conditions.from_environment())
    BENCHES[argv[0]](amplifier)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
