# ----------------------------------------------------------------------------
# test_model.py  Stage cascade, its elements and raw files
# ----------------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy as np
import pytest
import skrf
from scipy import constants
from skrf.circuit import Circuit
from skrf.constants import K_BOLTZMANN

from lna import bench, model, spice

CASES  = Path(__file__).resolve().parent / "cases"
KELVIN = 300.15


def three_port(tmp_path):
    spice.run((CASES / "three_port.sp").read_text(), str(tmp_path), "three_port")
    return spice.read_raw(str(tmp_path / "three_port.raw"), min_points=3)


def matrix(vectors, form, count):
    return np.stack([np.stack([vectors[form.format(row, column)] for column in range(1, count + 1)], -1)
                     for row in range(1, count + 1)], -2)


# ----------------------------------------------------------------------------
# Raw files and noise waves
# ----------------------------------------------------------------------------

def test_raw_file_holds_every_port(tmp_path):
    vectors = three_port(tmp_path)

    assert np.allclose(vectors["frequency"].real, [1e9, 2e9, 3e9])
    assert matrix(vectors, "s_{}_{}", 3).shape == (3, 3, 3)
    assert matrix(vectors, "i(cy_{}_{})", 3).shape == (3, 3, 3)


def test_short_circuit_noise_of_a_passive_network(tmp_path):
    vectors = three_port(tmp_path)
    y = matrix(vectors, "y_{}_{}", 3)
    cy = matrix(vectors, "i(cy_{}_{})", 3)

    # ngspice's Boltzmann constant sits 3.5e-7 below the SI value
    assert np.allclose(cy, 2 * constants.k * KELVIN * (y + y.conj().swapaxes(-1, -2)), rtol=1e-6, atol=1e-30)


def test_noise_waves_follow_bosma(tmp_path):
    vectors = three_port(tmp_path)
    s = matrix(vectors, "s_{}_{}", 3)
    waves = model.noise_waves(s, matrix(vectors, "i(cy_{}_{})", 3))
    bosma = constants.k * KELVIN * (np.eye(3) - s @ s.conj().swapaxes(-1, -2))

    assert np.allclose(waves, bosma, rtol=1e-6, atol=1e-30)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("No. Points: 3", "No. Points: 4"),
    lambda text: text.rsplit("\n", 3)[0] + "\n",
    lambda text: text.replace("0.000000000000000e+00", "nan", 1),
    lambda text: text.replace("Flags: complex", "Flags: real"),
])
def test_broken_raw_file_raises(tmp_path, edit):
    three_port(tmp_path)
    path = tmp_path / "three_port.raw"
    path.write_text(edit(path.read_text()))
    with pytest.raises(spice.SimulationError):
        spice.read_raw(str(path))


def test_missing_raw_file_raises(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_raw(str(tmp_path / "none.raw"))


# ----------------------------------------------------------------------------
# Elements outside the blocks
# ----------------------------------------------------------------------------

def test_spirals_and_routes_come_from_the_top_level():
    elements = model.off_core_elements()
    pico_henries = {match.group(1): float(match.group(2)) for match in
                   re.finditer(r"^x(\w+)\s+\S+\s+\S+\s+ind_q15\s+l=([\d.]+)p\s*$", bench.TOP_LEVEL.read_text(),
                               re.MULTILINE)}

    assert set(pico_henries) == {"lin", "ls1", "ld1", "ld2"}
    for name, value in pico_henries.items():
        assert elements[name].henries == pytest.approx(value * 1e-12)
        assert elements[name].ohms == pytest.approx(2 * math.pi * 27e9 * value * 1e-12 / 15)
    assert elements["route_base"].henries == pytest.approx(40.30e-12)
    assert elements["route_base"].ohms == pytest.approx(1.055)


def test_spiral_loss_matches_ind_q15():
    text = (bench.ROOT / "circuits" / "ind_q15.spice").read_text()
    expression = re.search(r"^rloss\s+\S+\s+\S+\s+\{(.+)\}\s*$", text, re.MULTILINE).group(1)
    henries = 250e-12

    assert eval(expression, {}, {"l": henries}) == pytest.approx(model.spiral(henries).ohms, rel=1e-9)


def test_cascade_follows_the_top_level_wiring():
    text = bench.TOP_LEVEL.read_text()
    wiring = {match.group(1): (match.group(2), match.group(3))
              for match in re.finditer(r"^x(\w+)\s+(\S+)\s+(\S+)\s+ind_q15", text, re.MULTILINE)}
    senses = {match.group(1): match.group(2)
              for match in re.finditer(r"^(vic\d)\s+(\S+)\s+\S+\s+0\s*$", text, re.MULTILINE)}

    assert wiring == {"lin": ("feed", "base"), "ls1": ("emit", "ls1"), "ld1": ("coll", "ld1"),
                      "ld2": ("coll3", "ld2")}
    assert senses == {"vic1": "vdd1", "vic2": "vdd"}


def test_missing_route_raises(tmp_path):
    routes = tmp_path / "routes.spice"
    routes.write_text("\n".join(line for line in model.ROUTES.read_text().splitlines()
                                if not line.startswith("rroute_emit")))
    with pytest.raises(model.ModelError):
        model.off_core_elements(routes=routes)


# ----------------------------------------------------------------------------
# Block deck
# ----------------------------------------------------------------------------

def block_lines(gl):
    conditions = bench.Conditions("header.spice", "cells.spice", ".", "typical", 27.0, 1.5, 1.2)
    text = model.block_deck(conditions, 16, 27.0, 1.5, 1.2, model.off_core_elements(), "blocks.raw",
                            25e9, 29e9, 5, gl=gl)
    return [line.split() for line in text.splitlines()]


@pytest.mark.parametrize("gl, volts", [(0, 0.0), (1, 1.5)])
def test_stage_two_takes_gl_from_a_driver(gl, volts):
    lines = block_lines(gl)
    stage_two = next(line for line in lines if line[-1] == "lna_stage2")
    source = next(line for line in lines if line[0] == "vgl")
    resistor = next(line for line in lines if line[0] == "rgl")

    assert stage_two[1:-1] == ["s2_in", "s2_coll3", "s2_out", "vbias", "gl", "vdd", "0"]
    assert source[1:3] == ["glsrc", "0"] and float(source[-1]) == pytest.approx(volts)
    assert resistor[1:] == ["glsrc", "gl", "1k"]


def test_block_deck_refuses_a_third_mode():
    with pytest.raises(bench.BenchError):
        block_lines(2)


# ----------------------------------------------------------------------------
# Cascade noise
# ----------------------------------------------------------------------------

def resistive_block(frequency, ports, name):
    """A passive multiport: every port through 20 ohm to one node, 200 ohm to ground."""
    z = np.full((len(frequency), ports, ports), 200.0 + 0j) + 20.0 * np.eye(ports)
    return skrf.Network(frequency=frequency, z=z, z0=50, name=name)


def test_block_noise_agrees_with_scikit_rf():
    frequency = skrf.Frequency(25, 29, 5, unit="GHz")
    one = resistive_block(frequency, 5, "stage_one")
    two = resistive_block(frequency, 3, "stage_two")
    bosma = lambda network: K_BOLTZMANN * KELVIN * (np.eye(network.nports)
                                                    - network.s @ network.s.conj().swapaxes(-1, -2))
    elements = model.off_core_elements()

    measured = model.cascade(model.Block(one, bosma(one)), model.Block(two, bosma(two)), elements, KELVIN)
    passive = model.cascade(model.Block(one, None), model.Block(two, None), elements, KELVIN,
                            circuit=lambda connections, kelvin, blocks: Circuit(connections, temperature=kelvin))

    assert np.allclose(measured.s, passive.s)
    assert np.allclose(measured.nf(50), passive.nf(50), rtol=1e-9)
