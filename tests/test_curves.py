# ----------------------------------------------------------------------------
# test_curves.py  Compression point and curve grid of the curve records
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from lna import bench, compression, curves


def rows(gains, statuses=None):
    statuses = statuses or ["steady"] * len(gains)
    return [{"pin_dbm": -40.0 + 2 * index, "gain_db": gain, "status": status}
            for index, (gain, status) in enumerate(zip(gains, statuses))]


def test_source_of_minus_30_dbm_is_the_tone_bench_amplitude():
    assert compression.source_volts(-30) == pytest.approx(bench.TONE_VOLTS)


def test_load_power_of_a_known_amplitude():
    assert compression.load_dbm(1.0) == pytest.approx(10.0)


def test_compression_point_is_interpolated():
    small, pin, pout = compression.compression_point(rows([20.0, 20.0, 19.5, 18.5]))
    assert (small, pin, pout) == pytest.approx((20.0, -35.0, -16.0))


def test_compression_point_stops_at_an_unsteady_power():
    sweep = rows([20.0, 20.0, 19.8, 18.0], ["steady", "steady", "unsteady", "steady"])
    with pytest.raises(bench.BenchError, match="unsteady"):
        compression.compression_point(sweep)


def test_compression_point_beyond_the_sweep_fails():
    with pytest.raises(bench.BenchError, match="sweep ends"):
        compression.compression_point(rows([20.0, 19.9, 19.8]))


def test_grid_keeps_the_first_point_and_whole_steps():
    frequency = 0.1e9 + 0.1e9 * np.arange(1000)
    kept = frequency[curves.on_grid(frequency, 0.5e9)]
    assert kept[0] == pytest.approx(0.1e9)
    assert len(kept) == 201
    assert kept[-1] == pytest.approx(100e9)
