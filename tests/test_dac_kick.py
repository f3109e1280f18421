import math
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


@pytest.mark.parametrize("period", [1.23e-9, 1.43e-9, 1.66e-9, 2.0e-9])
def test_period_before_ends_ahead_of_the_update(period):
    # edges moved by the kick must never reach the period before
    for lag in (0.05e-9, period / 2, period - 0.05e-9):
        before, after = dac_kick.periods(clock(period, period, 200 * PS, lag=lag), UPDATE)
        assert before == pytest.approx(period, rel=1e-9)
        assert after == pytest.approx(period, rel=1e-9)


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
        dac_kick.kick(edges[edges > UPDATE - dac_kick.BEFORE / 2], UPDATE)


@pytest.mark.parametrize("edges", [[], [1e-9, 2e-9], [1e-9, 3e-9, 2e-9, 4e-9, 5e-9], [1e-9, float("nan"), 3e-9, 4e-9]])
def test_garbled_edges_fail(edges):
    with pytest.raises(MeasureError):
        dac_kick.kick(edges, UPDATE)


# Decks

def deck_lines(steps, update=80.3e-9):
    return dac_kick.batch_deck(1.8, steps, update, update + dac_kick.STOP).splitlines()


def test_deck_steps_each_bit_once_through_the_inverters():
    lines = deck_lines([(2031, 2032, "kick_bit0")])
    # 2031 is main 126 with fine 15, 2032 main 127 with fine 0; the sources are inverted
    line = next(one for one in lines if one.startswith("Vcode4 "))
    assert line.startswith("Vcode4 code4_in 0 pwl(0 1.8 8.03e-08 1.8 ") and line.endswith(" 0)")
    line = next(one for one in lines if one.startswith("Vcode0 "))
    assert line.startswith("Vcode0 code0_in 0 pwl(0 0 ") and line.endswith(" 1.8)")
    line = next(one for one in lines if one.startswith("Vcode11 "))
    assert line.startswith("Vcode11 code11_in 0 pwl(0 1.8 ") and line.endswith(" 1.8)")


def test_deck_alters_every_code_source_before_each_transient():
    steps = [(1023, 1024, "kick_bit6"), (2048, 2047, "kick_bit7")]
    lines = deck_lines(steps)
    runs = [index for index, line in enumerate(lines) if line.startswith("tran ")]
    assert len(runs) == 2
    for (before, after, name), start, run in zip(steps, [0] + runs, runs):
        alters = [line for line in lines[start:run] if line.startswith("alter @vcode")]
        assert len(alters) == 12
        # bit 11 is high in 2048 and low in every other code here, and the source inverts it
        bit11 = next(line for line in alters if line.startswith("alter @vcode11[pwl]"))
        levels = bit11.split("[ ")[1].split()[1::2]
        assert levels == ["0" if before >> 11 else "1.8"] * 2 + ["0" if after >> 11 else "1.8"]
        assert lines[run + 2] == f"wrdata {name}.txt v(ph0)" and lines[run + 3] == "destroy all"


def test_deck_starts_the_ring_held_and_enabled():
    lines = deck_lines([(1023, 1024, "kick_bit6")])
    assert "Ven_ring en_ring 0 1.8" in lines
    assert dac_kick.deck.HELD_START in lines
    assert not any(line.startswith(".tran") or line == "run" for line in lines)


def test_deck_loads_clk_with_the_divider_input_and_solves_with_klu():
    lines = deck_lines([(1023, 1024, "kick_bit6")])
    assert ".subckt divider_input clk vdd vss" in lines and "Xdivider clk vdd 0 divider_input" in lines
    assert not any("feedback_divider" in line or line.startswith("Vrstb") for line in lines)
    assert [line for line in lines if line.startswith(".option")] == [".option method=trap xtrtol=7 klu"]


def test_reference_rises_just_ahead_of_the_update():
    line = next(one for one in deck_lines([(1023, 1024, "kick_bit6")], 80.3e-9) if one.startswith("Vref_in "))
    delay = float(line.split("pulse(")[1].split()[2])
    assert delay == pytest.approx(math.fmod(80e-9, 20e-9), abs=1e-15)


# Batches

@pytest.mark.parametrize("jobs", [1, 2, 3, 8, 12])
def test_batches_hold_every_carry_once(jobs):
    groups = dac_kick.batches(dac_kick.CARRIES, jobs)
    assert len(groups) == min(jobs, len(dac_kick.CARRIES))
    assert sorted(carry for group in groups for carry in group) == sorted(dac_kick.CARRIES)
    assert max(map(len, groups)) - min(map(len, groups)) <= 1


def test_batches_of_no_jobs_fail():
    with pytest.raises(MeasureError):
        dac_kick.batches(dac_kick.CARRIES, 0)


# Zero check

def test_drift_reads_the_period_change():
    assert dac_kick.drift(clock(1.4300e-9, 1.4300e-9, 0.0), UPDATE) == pytest.approx(0.0, abs=1e-9)
    assert dac_kick.drift(clock(1.4300e-9, 1.4303e-9, 0.0), UPDATE) == pytest.approx(0.0003 / 1.43, rel=1e-3)


def test_zero_updates_fit_the_record():
    updates = dac_kick.zero_updates()
    assert updates[0] == pytest.approx(dac_kick.ZERO_FIRST + dac_kick.UPDATE)
    assert updates[-1] + dac_kick.STOP <= dac_kick.ZERO_STOP + 1e-15
    assert np.allclose(np.diff(updates), dac_kick.ZERO_STEP)
