import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import ring_bench  # noqa: E402
from measure import MeasureError  # noqa: E402

PS = 1e-12
NS = 1e-9


def settled(count=11, period=20 * NS, start=100 * NS):
    return start + period * np.arange(count)


def band_table(bottom_mhz, span_mhz, step_mhz):
    """Bands in equal steps, each spanning span_mhz from code 0 to the top code."""
    table = {}
    for band in ring_bench.BANDS:
        table[band, 0] = (bottom_mhz + step_mhz * band) * 1e6
        table[band, ring_bench.TOP_CODE] = (bottom_mhz + span_mhz + step_mhz * band) * 1e6
    return table


@pytest.mark.parametrize("shift", [-1000 * PS, -30 * PS, 45 * PS])
def test_restart_error_known_answer(shift):
    edges = settled()
    edges[0] += shift
    assert ring_bench.restart_error(edges) == pytest.approx(shift, abs=0.5 * PS)


def test_restart_error_ignores_settled_period():
    edges = settled(period=19.9 * NS)
    edges[0] -= 200 * PS
    edges[1] -= 100 * PS
    assert ring_bench.restart_error(edges) == pytest.approx(-200 * PS, abs=0.5 * PS)


@pytest.mark.parametrize("edges", [settled(count=5), np.r_[settled()[:4], np.nan, settled()[5:]],
                                   settled()[::-1]])
def test_restart_error_refuses_bad_edges(edges):
    with pytest.raises(MeasureError):
        ring_bench.restart_error(edges)


def test_restart_setting_splits_the_band():
    table = band_table(500, 80, 30)
    band, code = ring_bench.restart_setting(table, 780e6)
    assert band == 8
    assert code == pytest.approx(ring_bench.TOP_CODE / 2, abs=2)


def test_divider_settings_take_both_ends_and_the_holding_bands():
    table = band_table(400, 70, 40)
    chosen = [(band, code) for band, code, _ in ring_bench.divider_settings(table, 12)]
    assert chosen == [(0, 0), (4, ring_bench.TOP_CODE), (5, ring_bench.TOP_CODE), (15, ring_bench.TOP_CODE)]


def test_divider_settings_out_of_range_keep_the_ends():
    table = band_table(400, 50, 20)
    chosen = [(band, code) for band, code, _ in ring_bench.divider_settings(table, 16)]
    assert chosen == [(0, 0), (15, ring_bench.TOP_CODE)]


def test_restart_setting_out_of_range_takes_the_nearest_end():
    table = band_table(400, 50, 20)
    assert ring_bench.restart_setting(table, 800e6) == (15, ring_bench.TOP_CODE)
