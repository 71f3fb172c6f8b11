# ----------------------------------------------------------------------------
# model.py  Stage two-ports cascaded against the whole amplifier
# ----------------------------------------------------------------------------

import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf
from scipy import constants
from skrf.circuit import Circuit
from skrf.constants import K_BOLTZMANN

from lna import bench, rf, spice

ROOT           = bench.ROOT
ROUTES         = ROOT / "circuits" / "routes.spice"

MODEL_CODE     = 16
Z0             = 50.0
BAND_POINTS    = 41
F_MODEL        = bench.F_TRIM
Q_FACTOR       = 15.0
Q_FREQUENCY    = 27e9
CHOKE_HENRIES  = 10e-6
BLOCK_FARADS   = 10e-9

STAGE_ONE      = ("rfin", "feed", "base", "emit", "coll")
STAGE_TWO      = ("in", "coll3", "out")

ROUTE          = re.compile(r"^([lr])route_(\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.IGNORECASE)
LUMPED         = re.compile(r"^x(\w+)\s+(\S+)\s+(\S+)\s+ind_q15\s+l=(\S+)\s*$", re.IGNORECASE)
SUFFIX         = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


class ModelError(Exception):
    """A model that cannot be built or trusted."""


# ----------------------------------------------------------------------------
# Elements outside the blocks
# ----------------------------------------------------------------------------

@dataclass
class Series:
    """An inductance in series with its loss, as a route estimate or ind_q15."""
    henries: float
    ohms:    float

    def impedance(self, frequency):
        return self.ohms + 2j * math.pi * frequency * self.henries


def spice_number(text):
    text = text.lower()
    if text.endswith("meg"):
        return float(text[:-3]) * 1e6
    if text[-1] in SUFFIX:
        return float(text[:-1]) * SUFFIX[text[-1]]
    return float(text)


def spiral(henries):
    """ind_q15: its series resistance is fixed at the 27 GHz value of Q = 15."""
    return Series(henries, 2 * math.pi * Q_FREQUENCY * henries / Q_FACTOR)


def off_core_elements(top=bench.TOP_LEVEL, routes=ROUTES):
    """The four spirals and the route estimates of the top level, by name."""
    elements = {}
    for line in Path(top).read_text().splitlines():
        match = LUMPED.match(line.strip())
        if match:
            elements[match.group(1).lower()] = spiral(spice_number(match.group(4)))

    parts = {}
    for line in Path(routes).read_text().splitlines():
        match = ROUTE.match(line.strip())
        if match:
            kind, name, value = match.group(1).lower(), match.group(2).lower(), spice_number(match.group(5))
            parts.setdefault(name, {})[kind] = value
    for name, part in parts.items():
        if set(part) != {"l", "r"}:
            raise ModelError(f"route {name} lacks its " + ("inductance" if "l" not in part else "resistance"))
        elements["route_" + name] = Series(part["l"], part["r"])

    needed = {"lin", "ls1", "ld1", "ld2"} | {"route_" + name for name in
              ("rfin", "feed", "base", "emit", "return", "coll", "coll3", "rfout")}
    missing = needed - set(elements)
    if missing:
        raise ModelError("not in the top level: " + ", ".join(sorted(missing)))
    return elements


def dc_paths(elements):
    """Resistance of each DC path of the top level; an inductor is its loss at DC."""
    ohms = lambda *names: sum(elements[name].ohms for name in names)
    return {"input":     ohms("route_feed", "lin", "route_base"),
            "emitter":   ohms("route_emit", "ls1", "route_return"),
            "collector": ohms("route_coll", "ld1"),
            "cascode":   ohms("route_coll3", "ld2")}


# ----------------------------------------------------------------------------
# Block run
# ----------------------------------------------------------------------------

def block_deck(conditions, code, temp, vdd, vdd1, elements, raw_name, start, stop, points, gl=0):
    """Both stages at one corner, code, temperature and gain mode, each RF pin a port.

    The two stages share one run and one bias chain, so that VBIAS carries
    both base currents as in the amplifier. Every RF pin is reached at DC
    through a choke to the top level's DC path and at RF through a block to
    its port, as on a network analyser's bias tees.
    """
    paths = dc_paths(elements)
    pins = [f"s1_{name}" for name in STAGE_ONE] + [f"s2_{name}" for name in STAGE_TWO]
    lines = [f"* segura-ka stage blocks at code {code}, GL {gl}",
             f'.include "{conditions.header}"',
             f'.include "{conditions.netlist}"',
             f".temp {temp}",
             *bench.supplies(vdd, vdd1), *bench.reference(), *bench.drivers(code, vdd, gl=gl),
             "xdac    iref idac d0 d1 d2 d3 d4 0 trim_dac",
             "xbias   idac vbias vdd 0 lna_bias",
             "xs1     s1_rfin s1_feed s1_base s1_emit s1_coll vbias vdd1 0 lna_stage1",
             "xs2     s2_in s2_coll3 s2_out vbias gl vdd 0 lna_stage2",
             f"lchoke1 s1_rfin  0        {CHOKE_HENRIES}",
             f"lchoke2 s1_feed  dc_feed  {CHOKE_HENRIES}",
             f"lchoke3 s1_base  dc_base  {CHOKE_HENRIES}",
             f"rdc1    dc_feed  dc_base  {paths['input']} noisy=0",
             f"lchoke4 s1_emit  dc_emit  {CHOKE_HENRIES}",
             f"rdc2    dc_emit  0        {paths['emitter']} noisy=0",
             f"lchoke5 s1_coll  dc_coll  {CHOKE_HENRIES}",
             f"lchoke6 s2_in    dc_coll  {CHOKE_HENRIES}",
             f"rdc3    dc_coll  vdd1     {paths['collector']} noisy=0",
             f"lchoke7 s2_coll3 dc_coll3 {CHOKE_HENRIES}",
             f"rdc4    dc_coll3 vdd      {paths['cascode']} noisy=0",
             f"lchoke8 s2_out   0        {CHOKE_HENRIES}"]
    for number, pin in enumerate(pins, start=1):
        stimulus = "ac 1" if number == 1 else "ac 0"
        lines += [f"cblock{number} {pin} port{number} {BLOCK_FARADS}",
                  f"vport{number} port{number} 0 dc 0 {stimulus} portnum {number} z0 {Z0:g}"]
    lines += [".control",
              f"sp lin {points} {start} {stop} 1",
              "set filetype=ascii",
              f"write {raw_name}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def noise_waves(s, cy):
    """Noise waves leaving the ports into matched loads, from ngspice's Cy.

    Cy holds the short-circuit noise currents (A^2/Hz). Into matched z0
    loads each port's wave is b = sqrt(z0) / 2 (1 + S) i, so
    Cs = z0 / 4 (1 + S) Cy (1 + S)^H, in W/Hz, a matched load at T giving kT.
    """
    identity = np.eye(s.shape[-1])
    through = identity + s
    return Z0 / 4 * through @ cy @ through.conj().swapaxes(-1, -2)


@dataclass
class Block:
    network: skrf.Network
    noise:   np.ndarray


def run_blocks(conditions, code, temp, vdd, vdd1, elements, name, start=None, stop=None, points=BAND_POINTS,
               gl=0):
    """The stage-one 5-port and stage-two 3-port, each with its noise waves.

    Also the greatest magnitude of the S parameters that the cut drops, under
    "coupling".
    """
    start = bench.F_BAND[0] if start is None else start
    stop = bench.F_BAND[1] if stop is None else stop
    raw = f"{name}.raw"
    text = block_deck(conditions, code, temp, vdd, vdd1, elements, raw, start, stop, points, gl)
    result = spice.run(text, conditions.folder, name)
    if result.transient_op:
        raise ModelError(f"{result.log_path}: the operating point needed ngspice's transient fallback")
    vectors = spice.read_raw(os.path.join(conditions.folder, raw), min_points=points)

    count = len(STAGE_ONE) + len(STAGE_TWO)
    try:
        s = np.stack([np.stack([vectors[f"s_{row}_{column}"] for column in range(1, count + 1)], -1)
                      for row in range(1, count + 1)], -2)
        cy = np.stack([np.stack([vectors[f"i(cy_{row}_{column})"] for column in range(1, count + 1)], -1)
                       for row in range(1, count + 1)], -2)
    except KeyError as missing:
        raise ModelError(f"{raw}: no vector {missing}") from None
    frequency = skrf.Frequency.from_f(vectors["frequency"].real, unit="Hz")
    waves = noise_waves(s, cy)

    # The cut between the stages drops the terms that couple their ports.
    # They pass only through VBIAS, which the bias cell bypasses to VSS, so
    # the feed resistors carry no signal from one stage to the other.
    blocks = {"coupling": float(np.max(np.abs(s[:, :len(STAGE_ONE), len(STAGE_ONE):])))}
    for label, ports in (("stage_one", slice(0, len(STAGE_ONE))), ("stage_two", slice(len(STAGE_ONE), count))):
        network = skrf.Network(frequency=frequency, s=s[:, ports, ports], z0=Z0, name=label)
        blocks[label] = Block(network, waves[:, ports, ports])
    return blocks


# ----------------------------------------------------------------------------
# Cascade
# ----------------------------------------------------------------------------

class Cascade(Circuit):
    """A Circuit whose multiport blocks carry the noise waves of their run.

    scikit-rf gives noise to 2-ports and, by Bosma's theorem, to passive
    networks at the circuit's temperature. The stage blocks are multiports,
    so their measured noise waves are placed here. Every port is 50 ohm and
    real, where power and travelling waves agree.
    """

    def __init__(self, connections, kelvin, blocks):
        self.block_noise = {block.network.name: block.noise for block in blocks}
        super().__init__(connections, temperature=kelvin)

    @property
    def cs_external(self):
        networks = {name: network for name, network in self.networks_dict().items()
                    if not Circuit._is_port(network)}
        ports = {name: [] for name in networks}
        for index, (network, port) in self.connections_list:
            if network.name in networks:
                ports[network.name].append((port, index))

        cs = np.zeros((len(self.frequency), self.dim, self.dim), dtype=complex)
        for name, pairs in ports.items():
            network = networks[name]
            if name in self.block_noise:
                own = self.block_noise[name]
            else:
                own = K_BOLTZMANN * self.temperature * (np.eye(network.nports)
                                                        - network.s @ network.s.conj().swapaxes(-1, -2))
            inner, outer = np.array(pairs).T
            cs[:, outer[:, None], outer] = own[:, inner[:, None], inner]

        mapping = self.s[:, self.port_indexes, :]
        return mapping @ cs @ mapping.conj().swapaxes(-1, -2)


def cascade(stage_one, stage_two, elements, kelvin, circuit=Cascade):
    """The amplifier between its 50 ohm ports, as the top level joins it."""
    frequency = stage_one.network.frequency
    f = frequency.f
    series = lambda name: Circuit.SeriesImpedance(frequency, elements[name].impedance(f), name, z0=Z0)
    pad = lambda name: Circuit.ShuntAdmittance(frequency, 2j * math.pi * f * bench.PAD_FARADS, name, z0=Z0)
    ground = lambda name: Circuit.Ground(frequency, name, z0=Z0)

    one, two = stage_one.network, stage_two.network
    port_in, port_out = Circuit.Port(frequency, "port_in", z0=Z0), Circuit.Port(frequency, "port_out", z0=Z0)
    pad_in, pad_out = pad("pad_in"), pad("pad_out")
    rfin, feed, base, emit, back = (series(name) for name in
                                    ("route_rfin", "route_feed", "route_base", "route_emit", "route_return"))
    coll, coll3, rfout = (series(name) for name in ("route_coll", "route_coll3", "route_rfout"))
    l_in, l_s1, l_d1, l_d2 = (series(name) for name in ("lin", "ls1", "ld1", "ld2"))
    vss, vdd1, vdd = ground("vss"), ground("vdd1"), ground("vdd")

    pin = lambda network, names, name: (network, names.index(name))
    connections = [
        # input pad and route
        [(port_in, 0), (pad_in, 0)],
        [(pad_in, 1), (rfin, 0)],
        [(rfin, 1), pin(one, STAGE_ONE, "rfin")],

        # series input inductor between feed and base
        [pin(one, STAGE_ONE, "feed"), (feed, 0)],
        [(feed, 1), (l_in, 0)],
        [(l_in, 1), (base, 0)],
        [(base, 1), pin(one, STAGE_ONE, "base")],

        # emitter degeneration and its return
        [pin(one, STAGE_ONE, "emit"), (emit, 0)],
        [(emit, 1), (l_s1, 0)],
        [(l_s1, 1), (back, 0)],
        [(back, 1), (vss, 0)],

        # interstage node, stage-one load
        [pin(one, STAGE_ONE, "coll"), pin(two, STAGE_TWO, "in"), (coll, 0)],
        [(coll, 1), (l_d1, 0)],
        [(l_d1, 1), (vdd1, 0)],

        # cascode load
        [pin(two, STAGE_TWO, "coll3"), (coll3, 0)],
        [(coll3, 1), (l_d2, 0)],
        [(l_d2, 1), (vdd, 0)],

        # output route and pad
        [pin(two, STAGE_TWO, "out"), (rfout, 0)],
        [(rfout, 1), (pad_out, 0)],
        [(pad_out, 1), (port_out, 0)],
    ]
    return circuit(connections, kelvin, (stage_one, stage_two)).network


def noise_figure_db(network):
    """Noise figure of a noisy 2-port from a 50 ohm source at 290 K."""
    return 10 * np.log10(network.nf(Z0))


# ----------------------------------------------------------------------------
# Transistor reference
# ----------------------------------------------------------------------------

def transistor_band(amplifier, code, temp, vdd, vdd1, points=BAND_POINTS):
    """S parameters of the whole amplifier over the band, as the model's grid."""
    name = f"band_{code}_gl{amplifier.gl}.s2p"
    body = amplifier.static(code, temp, vdd, vdd1) + bench.ports("sp")
    control = [f"sp lin {points} {bench.F_BAND[0]} {bench.F_BAND[1]}", "let Rbase = 50", f"wrs2p {name}"]
    text = bench.deck(amplifier.conditions, f"band at code {code}", body, temp, vdd, vdd1, control,
                      top=amplifier.top)
    amplifier._run("band", text)
    return rf.read_touchstone(os.path.join(amplifier.conditions.folder, name), min_points=points)


def at_frequency(values, frequency, target):
    index = int(np.argmin(np.abs(frequency - target)))
    if abs(frequency[index] - target) > 1e3:
        raise ModelError(f"no point at {target / 1e9:g} GHz")
    return values[index]


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def bench_model(conditions):
    c = conditions
    elements = off_core_elements()
    kelvin = c.temp + constants.zero_Celsius

    blocks = run_blocks(c, MODEL_CODE, c.temp, c.vdd, c.vdd1, elements, "blocks")
    model = cascade(blocks["stage_one"], blocks["stage_two"], elements, kelvin)
    model_s21 = rf.s_db(model, 2, 1)
    model_nf = noise_figure_db(model)

    amplifier = bench.Amplifier(c)
    transistors = transistor_band(amplifier, MODEL_CODE, c.temp, c.vdd, c.vdd1)
    transistor_s21 = rf.s_db(transistors, 2, 1)
    if not np.allclose(transistors.f, model.f, rtol=0, atol=1e3):
        raise ModelError("the model and the amplifier were run on different frequencies")
    transistor_nf = amplifier.noise_figure(MODEL_CODE, c.temp, c.vdd, c.vdd1)

    # Low gain, GL at VDD in the blocks and in the amplifier
    low_blocks = run_blocks(c, MODEL_CODE, c.temp, c.vdd, c.vdd1, elements, "blocks_low", gl=1)
    low_model = cascade(low_blocks["stage_one"], low_blocks["stage_two"], elements, kelvin)
    low_transistors = transistor_band(bench.Amplifier(c, gl=1), MODEL_CODE, c.temp, c.vdd, c.vdd1)

    print("note: figures named model come from the cascade of the stage blocks, those named transistor "
          "from the whole amplifier, and the errors compare the two")
    s21_model = float(at_frequency(model_s21, model.f, F_MODEL))
    s21_transistor = float(at_frequency(transistor_s21, transistors.f, F_MODEL))
    s21_model_low = float(at_frequency(rf.s_db(low_model, 2, 1), low_model.f, F_MODEL))
    s21_transistor_low = float(at_frequency(rf.s_db(low_transistors, 2, 1), low_transistors.f, F_MODEL))
    bench.report(code=MODEL_CODE,
                 s21_model_db=s21_model,
                 s21_transistor_db=s21_transistor,
                 s21_error_db=abs(s21_model - s21_transistor),
                 cut_coupling_db=20 * math.log10(blocks["coupling"]),
                 s21_band_error_db=float(np.max(np.abs(model_s21 - transistor_s21))),
                 s21_band_min_model_db=float(model_s21.min()),
                 s21_band_min_transistor_db=float(transistor_s21.min()),
                 nf_model_db=float(at_frequency(model_nf, model.f, F_MODEL)),
                 nf_transistor_db=transistor_nf,
                 s11_max_model_db=float(rf.s_db(model, 1, 1).max()),
                 s11_max_transistor_db=float(rf.s_db(transistors, 1, 1).max()),
                 s21_model_low_db=s21_model_low,
                 s21_transistor_low_db=s21_transistor_low,
                 s21_error_low_db=abs(s21_model_low - s21_transistor_low),
                 step_model_db=s21_model - s21_model_low,
                 step_transistor_db=s21_transistor - s21_transistor_low)


def main(argv):
    if argv != ["model"]:
        print("usage: python -m lna.model model", file=sys.stderr)
        return 2
    bench_model(bench.Conditions.from_environment())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
