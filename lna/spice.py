# ----------------------------------------------------------------------------
# spice.py  ngspice batch runner and log checks
# ----------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass

import numpy as np

NGSPICE = "ngspice"

ERROR_PATTERNS = [
    re.compile(r"^\s*(Error|ERROR)\b"),
    re.compile(r"^\s*error:"),
    re.compile(r"Timestep too small"),
    re.compile(r"simulation\(s\) aborted"),
    re.compile(r"no such vector"),
    re.compile(r"no such command"),
    re.compile(r"is not available or has zero length"),
    re.compile(r"is not a valid .* line, ignored"),
    re.compile(r"Unable to open"),
]

MEASURE_ERROR   = re.compile(r"^\s*Error: measure\s+(\S+)")
MEASURE_FAILED  = re.compile(r"^\s*\.?meas(?:ure)?\s+\S+\s+(\S+)\s.*\bfailed\b", re.IGNORECASE)
TRANSIENT_OP    = re.compile(r"Transient op finished")
ASSIGNMENT      = re.compile(r"(?<![\w.()\[\]#])([A-Za-z_][\w.()\[\]#]*)\s*=\s*(\S+)")


class SimulationError(Exception):
    """An ngspice run that failed or whose log cannot be trusted."""


@dataclass
class RunResult:
    values:        dict
    log:           str
    transient_op:  bool
    log_path:      str


def run(deck_text, folder, name, require=(), allow_fail=(), timeout=None):
    """Run ``deck_text`` as ``folder/name.sp`` in ngspice batch mode.

    The combined output goes to ``folder/name.log``. Every ``name = number``
    in the log is returned in ``values`` (names lower-cased, the last
    occurrence wins). Names in ``require`` must be present with a numeric
    value. A measure may fail only when its name is in ``allow_fail``.
    ``transient_op`` is set when ngspice had to fall back to a transient
    operating point.
    """
    os.makedirs(folder, exist_ok=True)
    deck_path = os.path.join(folder, name + ".sp")
    log_path = os.path.join(folder, name + ".log")
    with open(deck_path, "w") as handle:
        handle.write(deck_text)

    if shutil.which(NGSPICE) is None:
        raise SimulationError(f"{NGSPICE} is not on PATH")

    # Line-buffer stdout so that stderr messages land between whole lines
    # and not inside a printed value.
    command = [NGSPICE, "-b", name + ".sp"]
    if shutil.which("stdbuf"):
        command = ["stdbuf", "-oL"] + command

    with open(log_path, "w") as log_file:
        try:
            process = subprocess.run(
                command, cwd=folder, stdin=subprocess.DEVNULL,
                stdout=log_file, stderr=subprocess.STDOUT, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise SimulationError(
                f"{deck_path}: no result within {timeout} s") from None

    with open(log_path, errors="replace") as handle:
        log = handle.read()

    if process.returncode != 0:
        raise SimulationError(
            f"{deck_path}: ngspice exit status {process.returncode}, see {log_path}")

    problems = check_log(log, allow_fail)
    if problems:
        raise SimulationError(
            f"{deck_path}: " + "; ".join(problems[:5]) + f" (see {log_path})")

    values = parse_values(log, require)
    return RunResult(values=values, log=log,
                     transient_op=bool(TRANSIENT_OP.search(log)),
                     log_path=log_path)


# ----------------------------------------------------------------------------
# Log parsing
# ----------------------------------------------------------------------------

def check_log(log, allow_fail=()):
    """Return the log lines that mark a failed run."""
    allowed = {measure.lower() for measure in allow_fail}
    problems = []
    for line in log.splitlines():
        measure = MEASURE_ERROR.match(line) or MEASURE_FAILED.match(line)
        if measure:
            if measure.group(1).lower() not in allowed:
                problems.append(line.strip())
            continue
        if any(pattern.search(line) for pattern in ERROR_PATTERNS):
            problems.append(line.strip())
    return problems


def parse_values(log, require=()):
    """Return every ``name = number`` in the log, checking the required names."""
    values = {}
    text_values = {}
    for line in log.splitlines():
        for match in ASSIGNMENT.finditer(line):
            key = match.group(1).lower()
            token = match.group(2)
            try:
                number = float(token)
            except ValueError:
                values.pop(key, None)
                text_values[key] = token
                continue
            values[key] = number
            text_values.pop(key, None)

    for key in (name.lower() for name in require):
        if key in text_values:
            raise SimulationError(f"{key} = {text_values[key]} is not a number")
        if key not in values:
            raise SimulationError(f"{key} was not printed")
        if not math.isfinite(values[key]):
            raise SimulationError(f"{key} = {values[key]}")
    return values


# ----------------------------------------------------------------------------
# ASCII raw files
# ----------------------------------------------------------------------------

def read_raw(path, min_points=1):
    """Every vector of one complex plot in an ASCII raw file, as numpy arrays.

    ngspice writes this file after ``set filetype=ascii`` and ``write``.
    Names are lower-cased, and ``i(cy_1_2)`` is kept as ngspice writes it.
    A header that disagrees with the data, a short or extra row, or a value
    that is not a finite number raises SimulationError.
    """
    if not os.path.isfile(path):
        raise SimulationError(f"{path}: no such file")
    with open(path, errors="replace") as handle:
        lines = handle.read().splitlines()

    header = {}
    index = 0
    while index < len(lines) and lines[index].strip() not in ("Variables:", "Values:"):
        key, _, value = lines[index].partition(":")
        header[key.strip().lower()] = value.strip()
        index += 1
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise SimulationError(f"{path}: no variable or point count") from None
    if "complex" not in header.get("flags", ""):
        raise SimulationError(f"{path}: not a complex plot")
    if index >= len(lines) or lines[index].strip() != "Variables:":
        raise SimulationError(f"{path}: no variable list")

    names = []
    for line in lines[index + 1:index + 1 + count]:
        words = line.split()
        if len(words) < 2:
            raise SimulationError(f"{path}: bad variable line '{line}'")
        names.append(words[1].lower())
    index += 1 + count
    if len(names) != count or index >= len(lines) or lines[index].strip() != "Values:":
        raise SimulationError(f"{path}: {len(names)} of {count} variables before the values")

    tokens = " ".join(lines[index + 1:]).split()
    if len(tokens) != points * (count + 1):
        raise SimulationError(
            f"{path}: {len(tokens)} values where {points} points of {count} variables need "
            f"{points * (count + 1)}")
    if points < max(min_points, 1):
        raise SimulationError(f"{path}: {points} points, at least {max(min_points, 1)} needed")

    data = np.empty((points, count), dtype=complex)
    for point in range(points):
        row = tokens[point * (count + 1):(point + 1) * (count + 1)]
        if row[0] != str(point):
            raise SimulationError(f"{path}: point {point} is numbered '{row[0]}'")
        for column, token in enumerate(row[1:]):
            data[point, column] = _complex(token, path)
    return {name: data[:, column] for column, name in enumerate(names)}


def _complex(token, path):
    parts = token.split(",")
    try:
        value = complex(float(parts[0]), float(parts[1])) if len(parts) == 2 else None
    except ValueError:
        value = None
    if value is None or not (math.isfinite(value.real) and math.isfinite(value.imag)):
        raise SimulationError(f"{path}: '{token}' is not a finite complex number")
    return value
