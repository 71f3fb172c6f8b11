# ----------------------------------------------------------------------------
# test_rf.py  S-parameter, stability and noise figure checks
# ----------------------------------------------------------------------------

import math
import os

import numpy as np
import pytest
import skrf
from scipy import constants

from lna import rf, spice
import touchstone

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")

LOSS_DB   = 7.3
LOSS      = 10 ** (LOSS_DB / 20)
BAND      = [0.1e9, 10e9, 27e9, 50e9, 100e9]


def case(name):
    if name.endswith((".s1p", ".s2p")):
        return os.path.join(touchstone.folder(), name)
    return os.path.join(CASES, name)


def deck(name):
    with open(case(name)) as handle:
        return handle.read()


# ----------------------------------------------------------------------------
# Matched attenuator
# ----------------------------------------------------------------------------

def test_attenuator_file():
    network = rf.read_touchstone(case("attenuator_7p3db.s2p"))

    assert network.nports == 2
    assert np.array_equal(network.f, BAND)
    assert np.all(network.z0 == 50)
    assert np.allclose(rf.s_db(network, 2, 1), -LOSS_DB, atol=1e-5)
    assert np.allclose(rf.s_db(network, 1, 2), -LOSS_DB, atol=1e-5)
    assert np.all(rf.s_db(network, 1, 1) == -np.inf)


def test_attenuator_stability():
    network = rf.read_touchstone(case("attenuator_7p3db.s2p"))
    result = rf.stability(network)

    assert result["k_min"] == pytest.approx((LOSS ** 2 + LOSS ** -2) / 2, rel=1e-6)
    assert result["delta_max"] == pytest.approx(LOSS ** -2, rel=1e-6)


def test_k_agrees_with_scikit_rf():
    for name in ("attenuator_7p3db.s2p", "amplifier.s2p", "worst_k_first.s2p"):
        network = rf.read_touchstone(case(name))
        k, _ = rf.rollett(network)
        assert np.allclose(k, network.stability, rtol=1e-12)


def test_reader_matches_scikit_rf():
    ours = rf.read_touchstone(case("amplifier.s2p"))
    theirs = skrf.Network(case("amplifier.s2p"))

    assert np.array_equal(ours.f, theirs.f)
    assert np.allclose(ours.s, theirs.s, rtol=0, atol=1e-15)


def test_attenuator_from_ngspice(tmp_path):
    spice.run(deck("pad_sparam.sp"), str(tmp_path), "pad_sparam")
    network = rf.read_touchstone(str(tmp_path / "pad.s2p"), min_points=5)
    result = rf.stability(network)

    assert network.f[0] == 0.1e9 and network.f[-1] == 100e9
    assert np.allclose(rf.s_db(network, 2, 1), -LOSS_DB, atol=1e-5)
    assert np.all(rf.s_db(network, 1, 1) < -100)
    assert np.all(rf.s_db(network, 2, 2) < -100)
    assert result["k_min"] == pytest.approx((LOSS ** 2 + LOSS ** -2) / 2, rel=1e-5)
    assert result["delta_max"] == pytest.approx(LOSS ** -2, rel=1e-5)


# ----------------------------------------------------------------------------
# Port order and worst points
# ----------------------------------------------------------------------------

def test_swapped_ports():
    forward = rf.read_touchstone(case("amplifier.s2p"))
    reverse = rf.read_touchstone(case("amplifier_swapped.s2p"))
    k_forward, delta_forward = rf.rollett(forward)
    k_reverse, delta_reverse = rf.rollett(reverse)

    # |S21| falls from 5 to 3 across the band, |S12| stays at 0.05
    assert np.allclose(rf.s_db(forward, 2, 1),
                       20 * np.log10(5 - 2 * forward.f / 100e9), atol=1e-5)
    assert np.allclose(rf.s_db(forward, 1, 2), 20 * math.log10(0.05), atol=1e-5)
    assert np.allclose(rf.s_db(reverse, 2, 1), rf.s_db(forward, 1, 2), atol=1e-12)
    assert np.allclose(rf.s_db(reverse, 1, 2), rf.s_db(forward, 2, 1), atol=1e-12)
    assert np.allclose(rf.s_db(reverse, 1, 1), rf.s_db(forward, 2, 2), atol=1e-12)
    assert np.allclose(k_reverse, k_forward, rtol=1e-12)
    assert np.allclose(delta_reverse, delta_forward, rtol=1e-12)
    assert rf.stability(reverse) == pytest.approx(rf.stability(forward), rel=1e-12)


# Least K 0.97459 and greatest |Delta| 0.57844 sit at opposite ends of the
# band, swapped between the two files.
K_WORST      = 0.9745874
DELTA_WORST  = 0.5784398


@pytest.mark.parametrize("name, k_hz, delta_hz", [("worst_k_first.s2p", 0.1e9, 100e9),
                                                   ("worst_k_last.s2p", 100e9, 0.1e9)])
def test_worst_in_both_orders(name, k_hz, delta_hz):
    result = rf.stability(rf.read_touchstone(case(name)))

    assert result["k_min"] == pytest.approx(K_WORST, rel=1e-5)
    assert result["k_min_hz"] == k_hz
    assert result["delta_max"] == pytest.approx(DELTA_WORST, rel=1e-5)
    assert result["delta_max_hz"] == delta_hz


def test_band_edges_are_respected():
    first = rf.read_touchstone(case("worst_k_first.s2p"))
    last = rf.read_touchstone(case("worst_k_last.s2p"))

    upper = rf.stability(first, 1e9, 100e9)
    assert upper["k_min"] == pytest.approx(1.551652, rel=1e-5)
    assert upper["k_min_hz"] == 10e9
    assert upper["delta_max_hz"] == 100e9

    lower = rf.stability(last, 0.1e9, 99e9)
    assert lower["k_min_hz"] == 10e9
    assert lower["delta_max_hz"] == 0.1e9

    assert np.array_equal(rf.in_band(first, 10e9, 50e9).f, [10e9, 27e9, 50e9])


@pytest.mark.parametrize("low, high", [(100e9, 1e9), (60e9, 90e9), (200e9, 300e9)])
def test_empty_or_reversed_band_raises(low, high):
    network = rf.read_touchstone(case("amplifier.s2p"))
    with pytest.raises(rf.MeasurementError):
        rf.in_band(network, low, high)
    with pytest.raises(rf.MeasurementError):
        rf.stability(network, low, high)


def test_unilateral_network_raises():
    s = np.zeros((2, 2, 2), dtype=complex)
    s[:, 1, 0] = 3.0
    network = skrf.Network(frequency=skrf.Frequency.from_f([1e9, 2e9], unit="Hz"),
                           s=s, z0=50)
    with pytest.raises(rf.MeasurementError):
        rf.stability(network, 0, 10e9)


def test_port_number_out_of_range_raises():
    network = rf.read_touchstone(case("amplifier.s2p"))
    with pytest.raises(rf.MeasurementError):
        rf.s_db(network, 3, 1)
    with pytest.raises(rf.MeasurementError):
        rf.s_db(network, 0, 1)


# ----------------------------------------------------------------------------
# Damaged files
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", [
    "no_such_file.s2p",
    "truncated.s2p",
    "garbled.s2p",
    "nonfinite.s2p",
    "one_port.s1p",
    "wrdata_two.txt",
])
def test_bad_touchstone_raises(name):
    with pytest.raises(rf.MeasurementError):
        rf.read_touchstone(case(name))


# Edits of amplifier.s2p that scikit-rf reads without complaint
def falling_frequency(lines):
    return lines[:7] + [lines[8], lines[7]]


def row_on_two_lines(lines):
    tokens = lines[5].split()
    return lines[:5] + [" ".join(tokens[:5]) + "\n", " ".join(tokens[5:]) + "\n"] + lines[6:]


def second_option_line(lines):
    return lines[:6] + ["# GHz S MA R 50\n"] + lines[6:]


def data_before_options(lines):
    return lines[:2] + [lines[4], lines[2], lines[3]] + lines[5:]


def impedance_data(lines):
    return lines[:2] + ["# Hz Z RI R 50\n"] + lines[3:]


def zero_reference(lines):
    return lines[:2] + ["# Hz S RI R 0\n"] + lines[3:]


def infinite_value(lines):
    return lines[:6] + [lines[6].replace("-3.088111e-01", "-inf")] + lines[7:]


def noise_block(lines):
    return lines + [" 1.000000e+10   2.0   0.5   30.0   0.2\n"]


def last_value_cut(lines):
    return lines[:8] + [lines[8].rstrip()[:-5]]


@pytest.mark.parametrize("edit", [falling_frequency, row_on_two_lines, second_option_line,
                                  data_before_options, impedance_data, zero_reference,
                                  infinite_value, noise_block, last_value_cut])
def test_edited_touchstone_raises(tmp_path, edit):
    with open(case("amplifier.s2p")) as handle:
        lines = handle.read().splitlines(keepends=True)
    path = tmp_path / "edited.s2p"
    path.write_text("".join(edit(lines)))

    with pytest.raises(rf.MeasurementError):
        rf.read_touchstone(str(path))


def test_too_few_points_raises():
    assert len(rf.read_touchstone(case("amplifier.s2p"), min_points=5).f) == 5
    with pytest.raises(rf.MeasurementError):
        rf.read_touchstone(case("amplifier.s2p"), min_points=6)


# ----------------------------------------------------------------------------
# wrdata tables
# ----------------------------------------------------------------------------

def rc_response(frequency):
    # 50 ohm and 1 pF low-pass in wrdata_two.txt
    omega_rc = 2 * math.pi * frequency * 50 * 1e-12
    return 1 / np.sqrt(1 + omega_rc ** 2), -np.arctan(omega_rc)


@pytest.mark.parametrize("name", ["wrdata_two.txt", "wrdata_header.txt"])
def test_wrdata_columns(name):
    table = rf.read_columns(case(name), ["gain", "phase"])
    gain, phase = rc_response(table["scale"])

    assert np.array_equal(table["scale"], [1e9, 2e9, 3e9, 4e9])
    assert np.allclose(table["gain"], gain, rtol=1e-7)
    assert np.allclose(table["phase"], phase, rtol=1e-7)


@pytest.mark.parametrize("name, names", [
    ("no_such_file.txt", ["gain"]),
    ("wrdata_empty.txt", ["gain"]),
    ("wrdata_truncated.txt", ["gain", "phase"]),
    ("wrdata_garbled.txt", ["gain", "phase"]),
    ("wrdata_two.txt", ["gain"]),
    ("wrdata_two.txt", ["gain", "phase", "delay"]),
    ("wrdata_header.txt", ["phase", "gain"]),
    ("wrdata_complex.txt", ["v(2)"]),
])
def test_bad_wrdata_raises(name, names):
    with pytest.raises(rf.MeasurementError):
        rf.read_columns(case(name), names)


# ----------------------------------------------------------------------------
# Noise figure
# ----------------------------------------------------------------------------

def pad_noise(tmp_path, deck_name):
    result = spice.run(deck(deck_name), str(tmp_path), "pad_noise")
    assert result.values["temp"] == 124.85
    densities = {}
    for kelvin, file_name in ((290.0, "pad_290.txt"), (398.0, "pad_398.txt")):
        table = rf.read_columns(str(tmp_path / file_name), ["inoise_spectrum"],
                                min_rows=5)
        density = table["inoise_spectrum"]
        assert np.allclose(density, density[0], rtol=1e-7)
        densities[kelvin] = density
    return densities


def test_pad_noise_figure(tmp_path):
    densities = pad_noise(tmp_path, "pad_noise_quiet_load.sp")

    cold = rf.noise_figure_db(densities[290.0], 50, 16.85)
    assert np.allclose(cold, LOSS_DB, atol=0.01)

    # A hot pad is noisier than its loss against a 290 K source
    hot = rf.noise_figure_db(densities[398.0], 50, 124.85)
    expected = 10 * math.log10(1 + (LOSS ** 2 - 1) * 398.0 / 290.0)
    assert np.allclose(hot, expected, atol=0.01)
    assert np.all(hot > LOSS_DB + 1.0)

    own = rf.noise_figure_db(densities[398.0], 50, 124.85, reference_kelvin=398.0)
    assert np.allclose(own, LOSS_DB, atol=0.01)


def test_noisy_load_raises_the_figure(tmp_path):
    quiet = pad_noise(tmp_path / "quiet", "pad_noise_quiet_load.sp")
    noisy = pad_noise(tmp_path / "noisy", "pad_noise_noisy_load.sp")

    # A matched noisy load adds as much noise as the source did through the pad
    figure = rf.noise_figure_db(noisy[290.0], 50, 16.85)
    assert np.allclose(figure, 10 * math.log10(2 * LOSS ** 2), atol=0.01)
    assert np.all(figure - rf.noise_figure_db(quiet[290.0], 50, 16.85) > 2.9)


def test_noiseless_network_reads_0_db():
    density = math.sqrt(4 * constants.k * 300.0 * 50)

    assert rf.noise_figure_db(density, 50, 300.0 - 273.15) == pytest.approx(0, abs=1e-9)
    assert rf.noise_figure_db(density * (1 - 2e-7), 50, 300.0 - 273.15) == 0
    with pytest.raises(rf.MeasurementError):
        rf.noise_figure_db(density * (1 - 1e-5), 50, 300.0 - 273.15)


def test_noise_density_is_in_volts_per_root_hertz():
    density = math.sqrt(4 * constants.k * 290.0 * 50)

    assert rf.noise_figure_db(2 * density, 50, 16.85) == pytest.approx(
        10 * math.log10(4), abs=1e-9)
    assert rf.noise_figure_db(2 * density, 100, 16.85) == pytest.approx(
        10 * math.log10(2), abs=1e-9)


@pytest.mark.parametrize("density, ohm, celsius", [
    (0.0, 50, 27),
    (-1e-9, 50, 27),
    (math.nan, 50, 27),
    (math.inf, 50, 27),
    (1e-9, 0, 27),
    (1e-9, 50, -300),
    ([1e-9, math.nan], 50, 27),
])
def test_bad_noise_input_raises(density, ohm, celsius):
    with pytest.raises(rf.MeasurementError):
        rf.noise_figure_db(density, ohm, celsius)
