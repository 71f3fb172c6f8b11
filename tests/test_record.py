# ----------------------------------------------------------------------------
# test_record.py  Tabulation of record runs
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

TOOL = Path(__file__).resolve().parents[1] / "tools" / "record.py"
SPEC = importlib.util.spec_from_file_location("record", TOOL)
record = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(record)


def test_figures_take_the_last_number_of_a_name(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("k_min = 2.5\nnote: k_min is printed again\nk_min = 1.25\ncode = 16\n")
    assert record.figures(log) == {"k_min": 1.25, "code": 16.0}


def test_text_values_and_prose_are_no_figures(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("verdict = PASS\nthe amplifier, k = 3 here\ngain_db = 25.1\n")
    assert record.figures(log) == {"gain_db": 25.1}


def test_a_corner_without_a_log_fails(tmp_path):
    (tmp_path / "spec" / "coupling" / "typical").mkdir(parents=True)
    with pytest.raises(SystemExit):
        record.collect(tmp_path)


def test_a_run_without_figures_fails(tmp_path):
    corner = tmp_path / "spec" / "coupling" / "typical"
    corner.mkdir(parents=True)
    (corner / "command.log").write_text("nothing printed\n")
    with pytest.raises(SystemExit):
        record.collect(tmp_path)


def test_rows_carry_bench_and_corner(tmp_path):
    for corner, value in (("fast_cold", "0.4"), ("typical", "2.7")):
        folder = tmp_path / "spec" / "coupling" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"k_min = {value}\n")
    assert record.collect(tmp_path) == [("coupling", "fast_cold", "k_min", 0.4),
                                        ("coupling", "typical", "k_min", 2.7)]


# ----------------------------------------------------------------------------
# Coupling thresholds
# ----------------------------------------------------------------------------

ENDS = {"lin": "feed", "ls1": "emit", "ld1": "coll", "ld2": "coll3"}


def threshold_rows(least):
    """Rows of two corners, K of 5 everywhere except where least(corner, key, mode) says otherwise."""
    rows = []
    for corner in ("fast_cold", "typical"):
        for pair in record.coupling.LOAD_PAIRS:
            for sign in (1, -1):
                for size in record.coupling.SMALL:
                    key = record.coupling.label(pair, sign * size)
                    values = {mode: least(corner, key, mode) for mode in record.coupling.MODES}
                    rows += [("threshold", corner, f"k_min_{key}_{mode}", value) for mode, value in values.items()]
                    if min(values.values()) <= 1:
                        break
    return rows


def test_threshold_takes_the_least_k_over_corners_and_modes():
    def least(corner, key, mode):
        table = {("fast_cold", "lin_ld2_m0005", "high"): 2.0,
                 ("fast_cold", "lin_ld2_m0010", "high"): 1.5,
                 ("typical", "lin_ld2_m0010", "low"): 1.2,
                 ("fast_cold", "lin_ld2_m0020", "high"): 0.5}
        return table.get((corner, key, mode), 5.0)

    table = {(row["pair"], row["sign"]): row for row in record.thresholds(threshold_rows(least), ENDS)}

    crossed = table[("lin_ld2", "-")]
    assert float(crossed["threshold_k"]) == pytest.approx(-(0.001 + 0.2 / 0.7 * 0.001), rel=1e-4)
    assert (crossed["status"], crossed["corner"], crossed["mode"]) == ("crossed", "fast_cold", "high")
    assert (crossed["dotted_end_first"], crossed["dotted_end_second"]) == ("feed", "coll3")
    assert table[("lin_ld2", "+")]["status"] == "beyond"
    assert float(table[("ld1_ld2", "+")]["threshold_k"]) == pytest.approx(0.005)
    assert len(table) == 6


def test_threshold_with_a_corner_missing_ahead_of_the_crossing_fails():
    rows = [row for row in threshold_rows(lambda corner, key, mode: 5.0)
            if not (row[1] == "typical" and row[2] == "k_min_ls1_ld2_p0020_low")]
    with pytest.raises(SystemExit):
        record.thresholds(rows, ENDS)
