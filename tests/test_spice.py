# ----------------------------------------------------------------------------
# test_spice.py  ngspice runner and log checks
# ----------------------------------------------------------------------------

import os

import pytest

from lna import spice

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def deck(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def test_printed_value(tmp_path):
    result = spice.run(deck("print_value.sp"), str(tmp_path), "print_value",
                       require=["x"])

    assert result.values["x"] == 1.5
    assert result.transient_op is False
    assert (tmp_path / "print_value.sp").read_text() == deck("print_value.sp")
    assert "x = 1.500000e+00" in (tmp_path / "print_value.log").read_text()
    assert result.log == (tmp_path / "print_value.log").read_text()


@pytest.mark.parametrize("name", ["syntax_error.sp", "missing_vector.sp"])
def test_broken_deck_raises(tmp_path, name):
    with pytest.raises(spice.SimulationError):
        spice.run(deck(name), str(tmp_path), "broken")
    assert (tmp_path / "broken.log").is_file()


def test_exit_status_raises(tmp_path):
    with pytest.raises(spice.SimulationError, match="exit status 3"):
        spice.run(deck("exit_status.sp"), str(tmp_path), "exit_status")


def test_failed_measure_raises(tmp_path):
    with pytest.raises(spice.SimulationError, match="never"):
        spice.run(deck("meas_fail.sp"), str(tmp_path), "meas_fail", require=["vmax"])


def test_failed_measure_allowed(tmp_path):
    result = spice.run(deck("meas_fail.sp"), str(tmp_path), "meas_fail",
                       require=["vmax"], allow_fail=["never"])

    # 1 ns ramp into RC = 1 ns, then 5 ns of settling: 1 - (1 - 1/e) e^-5
    assert result.values["vmax"] == pytest.approx(0.99574, abs=1e-4)
    assert "never" not in result.values


def test_failed_measure_that_is_required_raises(tmp_path):
    with pytest.raises(spice.SimulationError, match="never"):
        spice.run(deck("meas_fail.sp"), str(tmp_path), "meas_fail",
                  require=["vmax", "never"], allow_fail=["never"])


def test_text_value(tmp_path):
    result = spice.run(deck("text_value.sp"), str(tmp_path), "text_value")
    assert "mode" not in result.values

    with pytest.raises(spice.SimulationError, match="mode"):
        spice.run(deck("text_value.sp"), str(tmp_path), "text_value", require=["mode"])


def test_transient_op_is_reported(tmp_path):
    result = spice.run(deck("transient_op_note.sp"), str(tmp_path), "note",
                       require=["v(a)"])

    assert result.transient_op is True
    assert result.values["v(a)"] == 1.0


def test_time_out_raises(tmp_path):
    with pytest.raises(spice.SimulationError, match="within"):
        spice.run(deck("long_transient.sp"), str(tmp_path), "long", timeout=0.5)


# ----------------------------------------------------------------------------
# Log parsing
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("line", [
    "Error: no such vector 9",
    "ERROR: fatal error in ngspice, exit(1)",
    "error: unknown subcircuit",
    "Error on line 4 or its substitute:",
    "Timestep too small; time = 1.2e-15, timestep = 1.25e-22",
    "doAnalyses: TRAN:  Timestep too small",
    "tran simulation(s) aborted",
    "Unable to open file pad.raw",
    "Warning from checkvalid: vector nowhere is not available or has zero length.",
    "Warning: 'r3 1' is not a valid resistor instance line, ignored!",
    "frobnicate: no such command available in ngspice",
    "Error: measure  gain  find : out of interval",
    " meas ac gain find vdb(out) at=27e9 failed!",
    " .meas tran gain when v(out)=5 rise=1 failed!",
])
def test_error_lines(line):
    assert spice.check_log("Note: No compatibility mode selected!\n" + line + "\n")


@pytest.mark.parametrize("line", [
    "Note: Transient op finished successfully",
    "Note: Starting dynamic gmin stepping",
    "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
    "Note: only 2 ports 1 and 2 are supported by wrs2p",
    "gain                =  1.234000e+01",
])
def test_clean_lines(line):
    assert spice.check_log(line + "\n") == []


def test_allowed_measure_failure_is_not_an_error():
    log = ("Error: measure  late  when(WHEN) : out of interval\n"
           " meas tran late when v(2)=7 rise=1 failed!\n")

    assert spice.check_log(log, allow_fail=["LATE"]) == []
    assert len(spice.check_log(log, allow_fail=["early"])) == 2


def test_last_value_wins():
    log = ("VMAX = 1.0\n"
           "trise               =  2.361323e-09 targ=  3.843218e-09 trig=  1.481894e-09\n"
           "vmax = 2.0\n"
           "z = 2.871725e-01,-4.52443e-01\n")
    values = spice.parse_values(log, require=["vmax", "trise"])

    assert values["vmax"] == 2.0
    assert values["trise"] == 2.361323e-09
    assert values["targ"] == 3.843218e-09
    assert values["trig"] == 1.481894e-09
    assert "z" not in values
    with pytest.raises(spice.SimulationError):
        spice.parse_values(log, require=["z"])
    with pytest.raises(spice.SimulationError):
        spice.parse_values("x = nan\n", require=["x"])
