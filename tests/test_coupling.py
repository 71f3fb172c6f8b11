# ----------------------------------------------------------------------------
# test_coupling.py  Coupled copy of the top level
# ----------------------------------------------------------------------------

import math

import pytest

from lna import bench, coupling

TOP = """.subckt lna a b
xcore a b c d core
xlin   feed  base   ind_q15 l=400p
xls1   emit  ls1    ind_q15 l=90p
xld1   coll  ld1    ind_q15 l=150p
xld2   coll3 ld2    ind_q15 l=410p
.ends lna
"""


def lines_of(text):
    return [line.split() for line in text.splitlines()]


def test_inductors_open_into_their_q15_model():
    words = lines_of(coupling.coupled_top_level(TOP, 0.01, ()))
    inductor = next(line for line in words if line[0] == "lld2")
    loss = next(line for line in words if line[0] == "rld2")
    assert inductor[1:] == ["coll3", "ld2_mid", "410p"]
    assert loss[1:3] == ["ld2_mid", "ld2"]
    assert float(loss[3]) == pytest.approx(2 * math.pi * 27e9 * 410e-12 / 15, rel=1e-5)


def test_only_the_pairs_asked_for_are_coupled():
    words = lines_of(coupling.coupled_top_level(TOP, -0.03, (("lin", "ld2"),)))
    couplings = [line for line in words if line[0].startswith("k")]
    assert couplings == [["klin_ld2", "llin", "lld2", "-0.03"]]
    assert words[-1] == [".ends", "lna"]


def test_a_missing_inductor_fails():
    with pytest.raises(coupling.CouplingError):
        coupling.coupled_top_level(TOP.replace("xld2", "* xld2"), 0.01, ())


@pytest.mark.parametrize("text, value", [("330p", 330e-12), ("1.2n", 1.2e-9), ("5e-10", 5e-10)])
def test_inductance_values(text, value):
    assert coupling.henries(text) == pytest.approx(value)


def test_relative_includes_become_absolute(tmp_path):
    text = '.include "routes.spice"\n.include /abs/ind.spice\nx1 a b c\n'
    lines = bench.absolute_includes(text, tmp_path).splitlines()
    assert lines[0] == f'.include "{(tmp_path / "routes.spice").resolve()}"'
    assert lines[1] == ".include /abs/ind.spice"
    assert lines[2] == "x1 a b c"


def test_product_top_level_couples():
    text = bench.absolute_includes(bench.TOP_LEVEL.read_text(), bench.TOP_LEVEL.parent)
    pairs = coupling.STAGE_ONE_PAIRS + coupling.LOAD_PAIRS
    coupled = coupling.coupled_top_level(text, 0.01, pairs)
    assert sum(line.startswith("k") for line in coupled.splitlines()) == len(set(pairs)) == 6


def test_dotted_ends_are_the_first_named_nodes():
    assert coupling.dotted_ends(TOP) == {"lin": "feed", "ls1": "emit", "ld1": "coll", "ld2": "coll3"}
    assert coupling.dotted_ends(bench.TOP_LEVEL.read_text())["lin"] == "feed"


@pytest.mark.parametrize("points, expected", [
    ([(0.0005, 3.0), (0.001, 2.0), (0.002, 0.5)], 0.001 + 1 / 1.5 * 0.001),
    ([(0.0005, 1.5), (0.001, 1.0)], 0.001),
    ([(0.0005, 0.8)], 0.0),
    ([(0.0005, 3.0), (0.005, 1.2)], None),
])
def test_threshold_is_interpolated_at_the_crossing(points, expected):
    assert coupling.threshold(points) == (None if expected is None else pytest.approx(expected))
