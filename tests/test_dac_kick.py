import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import dac_kick  # noqa: E402
from measure import MeasureError  # noqa: E402

PS = 1e-12
UPDATE = 241.3e-9


def clock(before, after, shift, update=UPDATE, lag=0.3e-9):
    """Rising edges with one period up to update and another after it, and every edge after update
    moved earlier by shift."""
    early = update - lag - before * np.arange(40)[::-1]
    late = update + (before - lag) * after / before + after * np.arange(60) - shift
    return np.concatenate([early, late])


# Known kicks

@pytest.mark.parametrize("shift", [10 * PS, -10 * PS, 0.0])
def test_kick_is_the_landed_shift(shift):
    edges = clock(1.4300e-9, 1.4290e-9, shift)
    assert dac_kick.kick(edges, UPDATE) == pytest.approx(shift, abs=0.05 * PS)


def test_period_change_alone_is_no_kick():
    # Taking either period for the other would read about 7 ps here.
    for before, after in ((1.4300e-9, 1.4295e-9), (1.4295e-9, 1.4300e-9)):
        assert abs(dac_kick.kick(clock(before, after, 0.0), UPDATE)) < 0.05 * PS


def test_kick_grows_with_the_shift():
    small = dac_kick.kick(clock(1.43e-9, 1.43e-9, 20 * PS), UPDATE)
    large = dac_kick.kick(clock(1.43e-9, 1.43e-9, 40 * PS), UPDATE)
    assert large == pytest.approx(2 * small, rel=0.01)


# Worst of the carries

def test_worst_keeps_sign_in_both_orders():
    assert dac_kick.worst([5 * PS, -8 * PS]) == pytest.approx(-8 * PS)
    assert dac_kick.worst([-8 * PS, 5 * PS]) == pytest.approx(-8 * PS)
    assert dac_kick.worst([8 * PS, -5 * PS]) == pytest.approx(8 * PS)
    assert dac_kick.worst([-5 * PS, 8 * PS]) == pytest.approx(8 * PS)


def test_worst_of_nothing_or_nan_fails():
    with pytest.raises(MeasureError):
        dac_kick.worst([])
    with pytest.raises(MeasureError):
        dac_kick.worst([5 * PS, float("nan")])


# Missing or garbled edges

def test_record_ending_early_fails():
    edges = clock(1.43e-9, 1.43e-9, 0.0)
    with pytest.raises(MeasureError):
        dac_kick.kick(edges[edges < UPDATE + 30e-9], UPDATE)


def test_record_starting_late_fails():
    edges = clock(1.43e-9, 1.43e-9, 0.0)
    with pytest.raises(MeasureError):
        dac_kick.kick(edges[edges > UPDATE - 10e-9], UPDATE)


@pytest.mark.parametrize("edges", [[], [1e-9, 2e-9], [1e-9, 3e-9, 2e-9, 4e-9, 5e-9], [1e-9, float("nan"), 3e-9, 4e-9]])
def test_garbled_edges_fail(edges):
    with pytest.raises(MeasureError):
        dac_kick.kick(edges, UPDATE)


def test_deck_steps_each_bit_once_through_the_inverters():
    text, update = dac_kick.kick_deck(1.8, 2031, 2032, "kick_bit0")
    assert update == pytest.approx(dac_kick.START + dac_kick.WAIT + dac_kick.UPDATE)
    # 2031 is main 126 with fine 15, 2032 main 127 with fine 0; the sources are inverted
    line = next(one for one in text.splitlines() if one.startswith("Vcode4 "))
    assert line.startswith("Vcode4 code4_in 0 pwl(0 1.8 ") and line.endswith(" 0)")
    line = next(one for one in text.splitlines() if one.startswith("Vcode0 "))
    assert line.startswith("Vcode0 code0_in 0 pwl(0 0 ") and line.endswith(" 1.8)")
    line = next(one for one in text.splitlines() if one.startswith("Vcode11 "))
    assert line.startswith("Vcode11 code11_in 0 pwl(0 1.8 ") and line.endswith(" 1.8)")
