# ----------------------------------------------------------------------------
# rf.py  S-parameter and noise measurements
# ----------------------------------------------------------------------------

import math
import os

import numpy as np
import skrf
from scipy import constants

T0_KELVIN          = 290.0
KELVIN_OFFSET      = 273.15
NOISE_TOLERANCE    = 1e-6
TWO_PORT_COLUMNS   = 9


class MeasurementError(Exception):
    """A result file or a measured value that cannot be trusted."""


# ----------------------------------------------------------------------------
# File reading
# ----------------------------------------------------------------------------

def _read_text(path):
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")
    with open(path, encoding="ascii", errors="strict") as handle:
        try:
            return handle.read()
        except UnicodeDecodeError as error:
            raise MeasurementError(f"{path}: not a text file ({error})") from None


def _number(token, path, line_number):
    try:
        value = float(token)
    except ValueError:
        raise MeasurementError(
            f"{path}:{line_number}: '{token}' is not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{path}:{line_number}: non-finite value '{token}'")
    return value


def _data_rows(text, path):
    """Count the data rows, each a frequency and four complex pairs on one line.

    scikit-rf silently accepts a second option line, data ahead of the option
    line and rows split over several lines, so they are refused here.
    """
    option_seen = False
    rows = 0
    for line_number, line in enumerate(text.splitlines(), start=1):
        content = line.split("!", 1)[0].strip()
        if not content:
            continue
        if content.startswith("#"):
            if option_seen:
                raise MeasurementError(f"{path}:{line_number}: second option line")
            option_seen = True
            continue
        if not option_seen:
            raise MeasurementError(f"{path}:{line_number}: data before the option line")
        columns = len(content.split())
        if columns != TWO_PORT_COLUMNS:
            raise MeasurementError(
                f"{path}:{line_number}: {columns} columns where a 2-port "
                f"row has {TWO_PORT_COLUMNS}")
        rows += 1

    if not option_seen:
        raise MeasurementError(f"{path}: no option line")
    return rows


def read_touchstone(path, min_points=1):
    """Read a 2-port S-parameter Touchstone v1 file, as ngspice's wrs2p writes it.

    scikit-rf parses the file. Any line it would skip or divert, a last line
    without its end, a value that is not finite, frequencies that do not rise
    or fewer than ``min_points`` of them raise MeasurementError.
    """
    text = _read_text(path)
    if text and not text.endswith("\n"):
        raise MeasurementError(f"{path}: last line is cut short")

    try:
        touchstone = skrf.io.Touchstone(path)
    except (ValueError, IndexError, KeyError, TypeError, NameError) as error:
        raise MeasurementError(f"{path}: {error}".strip()) from None

    if touchstone.parameter != "s":
        raise MeasurementError(f"{path}: {touchstone.parameter.upper()} parameters, not S")
    if touchstone.rank != 2:
        raise MeasurementError(f"{path}: {touchstone.rank}-port data, not 2-port")

    # A falling frequency turns the rest of a 2-port v1 file into noise data
    frequency, s = touchstone.get_sparameter_arrays()
    rows = _data_rows(text, path)
    if touchstone.noise is not None or len(frequency) != rows:
        raise MeasurementError(
            f"{path}: {rows} data rows, {len(frequency)} read as S parameters")

    z0 = np.asarray(touchstone.z0)
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(s))):
        raise MeasurementError(f"{path}: non-finite value")
    if not (np.all(np.isfinite(z0)) and np.all(z0.real > 0)):
        raise MeasurementError(f"{path}: reference of {z0.real.min():g} ohm")
    if len(frequency) < max(min_points, 1):
        raise MeasurementError(
            f"{path}: {len(frequency)} frequency points, at least {max(min_points, 1)} needed")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{path}: frequencies do not rise")

    network = skrf.Network(
        frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=z0)
    network.name = os.path.splitext(os.path.basename(path))[0]
    return network


def read_columns(path, names, scale="scale", min_rows=1):
    """Read a table written by ngspice's wrdata for real vectors ``names``.

    wrdata writes the scale column ahead of every vector, so a row holds
    ``2 * len(names)`` numbers. A header line (from ``set wr_vecnames``) is
    accepted when its vector names match ``names`` in order. Returns a dict
    of arrays keyed by the names, with the common scale under ``scale``.
    Complex vectors (three columns each) and ``wr_singlescale`` tables do
    not fit this layout and raise MeasurementError, as do fewer than
    ``min_rows`` data rows.
    """
    names = list(names)
    if not names:
        raise MeasurementError("no vector names given")
    if scale in names:
        raise MeasurementError(f"scale key '{scale}' is also a vector name")
    columns = 2 * len(names)
    text = _read_text(path)

    rows = []
    header_allowed = True
    for line_number, line in enumerate(text.splitlines(), start=1):
        tokens = line.split()
        if not tokens:
            continue
        if len(tokens) != columns:
            raise MeasurementError(
                f"{path}:{line_number}: {len(tokens)} columns, expected {columns}")
        if header_allowed and not any(_is_number(token) for token in tokens):
            header = [token.lower() for token in tokens[1::2]]
            if header != [name.lower() for name in names]:
                raise MeasurementError(
                    f"{path}: header names {tokens[1::2]} do not match {names}")
            header_allowed = False
            continue
        header_allowed = False
        rows.append([_number(token, path, line_number) for token in tokens])

    if len(rows) < max(min_rows, 1):
        raise MeasurementError(
            f"{path}: {len(rows)} data rows, at least {max(min_rows, 1)} needed")

    table = np.array(rows)
    x = table[:, 0]
    for index in range(1, len(names)):
        if not np.array_equal(table[:, 2 * index], x):
            raise MeasurementError(f"{path}: scale columns differ between vectors")

    result = {scale: x}
    for index, name in enumerate(names):
        result[name] = table[:, 2 * index + 1]
    return result


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


# ----------------------------------------------------------------------------
# S-parameter measurements
# ----------------------------------------------------------------------------

def in_band(network, f_low, f_high):
    """Return the points of ``network`` with f_low <= f <= f_high (Hz)."""
    if not (math.isfinite(f_low) and math.isfinite(f_high)) or f_low > f_high:
        raise MeasurementError(f"bad band {f_low} to {f_high} Hz")
    frequency = network.f
    mask = (frequency >= f_low) & (frequency <= f_high)
    if not np.any(mask):
        raise MeasurementError(
            f"{network.name}: no point between {f_low:g} and {f_high:g} Hz")
    return network[mask]


def s_db(network, i, j):
    """Return 20 log10 |S_ij| for 1-based port numbers i and j.

    A zero magnitude gives -inf.
    """
    ports = network.nports
    if not (1 <= i <= ports and 1 <= j <= ports):
        raise MeasurementError(f"S{i}{j} does not exist in a {ports}-port")
    with np.errstate(divide="ignore"):
        return 20.0 * np.log10(np.abs(network.s[:, i - 1, j - 1]))


def rollett(network):
    """Return the Rollett factor K and |Delta| at every point."""
    if network.nports != 2:
        raise MeasurementError(f"{network.name}: K needs a 2-port")
    return network.stability, np.abs(np.linalg.det(network.s))


def stability(network, f_low=0.1e9, f_high=100e9):
    """Return the least K and the greatest |Delta| in the band, with their frequencies."""
    band = in_band(network, f_low, f_high)
    k, delta = rollett(band)
    if not (np.all(np.isfinite(k)) and np.all(np.isfinite(delta))):
        raise MeasurementError(f"{network.name}: K or |Delta| is not finite in the band")

    k_index = int(np.argmin(k))
    delta_index = int(np.argmax(delta))
    return {
        "k_min":        float(k[k_index]),
        "k_min_hz":     float(band.f[k_index]),
        "delta_max":    float(delta[delta_index]),
        "delta_max_hz": float(band.f[delta_index]),
    }


# ----------------------------------------------------------------------------
# Noise figure
# ----------------------------------------------------------------------------

def noise_figure_db(inoise_v_per_rthz, source_ohm, temp_celsius,
                    reference_kelvin=T0_KELVIN):
    """Noise figure in dB from ngspice's input-referred noise density.

    ``inoise_v_per_rthz`` is ngspice's ``inoise_spectrum`` as written by
    ``.noise`` without ``set sqrnoise``, a voltage density in V/sqrt(Hz)
    referred to the input voltage source in series with the source resistor
    ``source_ohm``. Scalars and arrays are accepted.

    ngspice keeps the source resistor at the circuit temperature T, so the
    ratio inoise^2 / (4 k T R) is the noise factor F_T for a source at T.
    It is converted to the IEEE reference temperature (290 K by default) as
    F_ref = 1 + (F_T - 1) T / T_ref. Passing ``reference_kelvin`` equal to
    the circuit temperature returns F_T itself.
    """
    density = np.asarray(inoise_v_per_rthz, dtype=float)
    if density.size == 0:
        raise MeasurementError("no noise density given")
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise MeasurementError("noise density must be finite and positive")
    if not (math.isfinite(source_ohm) and source_ohm > 0):
        raise MeasurementError(f"source resistance of {source_ohm} ohm")
    kelvin = temp_celsius + KELVIN_OFFSET
    if not (math.isfinite(kelvin) and kelvin > 0):
        raise MeasurementError(f"temperature of {temp_celsius} C")
    if not (math.isfinite(reference_kelvin) and reference_kelvin > 0):
        raise MeasurementError(f"reference temperature of {reference_kelvin} K")

    factor = density ** 2 / (4 * constants.k * kelvin * source_ohm)

    # ngspice's Boltzmann constant (1.38064852e-23) sits 3.5e-7 below the SI
    # value, so a noiseless network reads just under F = 1.
    if np.any(factor < 1 - NOISE_TOLERANCE):
        raise MeasurementError(
            f"noise factor {float(np.min(factor)):.9f} is below 1 at {kelvin} K")
    factor = np.maximum(factor, 1.0)

    referred = 1 + (factor - 1) * kelvin / reference_kelvin
    figure = 10 * np.log10(referred)
    return float(figure) if figure.ndim == 0 else figure
