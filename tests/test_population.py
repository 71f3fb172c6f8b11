# ----------------------------------------------------------------------------
# test_population.py  Pieces of the trimmed-gain population
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from lna import bench, population, trim


def test_quadratic_in_temperature_is_exact_on_a_parabola():
    law = lambda temp: 0.3 + 2e-3 * temp - 4e-5 * temp ** 2
    values = np.array([[law(temp) for temp in population.OPERATING]])

    curve = population.quadratic_in_temperature(values)[0]

    assert np.allclose(curve, law(population.CURVE_TEMPS))


def test_mismatch_header_swaps_sections_and_drops_conditions(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("\n".join([
        "* fast",
        ".lib /kit/models/cornerMOSlv.lib mos_ff",
        ".lib /kit/models/cornerMOShv.lib mos_ff",
        ".lib /kit/models/cornerRES.lib res_bcs",
        ".lib /kit/models/cornerCAP.lib cap_bcs",
        ".lib /kit/models/cornerHBT.lib hbt_bcs",
        ".lib /kit/models/cornerDIO.lib dio_ff",
        ".temp 125",
        ".param vdd=1.575",
    ]))
    conditions = bench.Conditions(str(header), "cells.spice", str(tmp_path), "fast", 125.0, 1.575, 1.26)

    lines = open(population.mismatch_header(conditions, str(tmp_path), 7)).read().splitlines()

    assert ".lib /kit/models/cornerMOSlv.lib mos_ff_mismatch" in lines
    assert ".lib /kit/models/cornerHBT.lib hbt_bcs_mismatch" in lines
    assert ".lib /kit/models/cornerDIO.lib dio_ff" in lines
    assert ".option seed=7" in lines
    assert not any(line.startswith((".temp", ".param")) for line in lines)


def test_header_without_libraries_raises(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    conditions = bench.Conditions(str(header), "cells.spice", str(tmp_path), "typical", 27.0, 1.5, 1.2)
    with pytest.raises(population.PopulationError):
        population.mismatch_header(conditions, str(tmp_path), 1)


def test_dac_deck_prints_every_code():
    text = population.dac_deck("/h.spice", "/n.spice")
    lines = text.splitlines()

    assert lines[1:4] == ['.include "/h.spice"', '.include "/n.spice"', ".temp 27"]
    assert 'echo "rep_amps_$&point = $&amps"' in text
    assert text.index("rep_amps_$&point") < text.lower().rindex(".endc")


def test_area_draws_follow_the_instance_count():
    generator = np.random.default_rng(5)
    q1, q2, replica = population.draw_areas(generator, 200000)

    assert np.std(q1) == pytest.approx(population.AREA_SIGMA / 2, rel=0.02)
    assert np.std(replica) == pytest.approx(population.AREA_SIGMA / np.sqrt(2), rel=0.02)


def test_trim_on_a_log_law_keeps_the_nominal_code():
    codes = np.arange(32)
    table = np.array([bench.G_NOM_DB + 24 * (np.log10(5 + codes) - np.log10(21))])

    result = population.trim_parts(table)[0]

    assert result.code == 16
    assert result.error_db == pytest.approx(0.0, abs=1e-12)


def test_tester_noise_is_judged_on_the_true_gain():
    codes = np.arange(32)
    table = np.array([bench.G_NOM_DB + 24 * (np.log10(5 + codes) - np.log10(21))] * 50)

    results = population.trim_parts(table, np.random.default_rng(3), 0.2)

    for result in results:
        assert result.error_db == pytest.approx(abs(table[0][result.code] - bench.G_NOM_DB))
