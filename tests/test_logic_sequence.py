from functools import partial

import numpy as np
import pytest

from model import sequence
from model.plant import LoopParameters, Observation
from model.sequence import (BIAS_CYCLES, SEARCH_SETTLE, SEARCH_WINDOW, Controller, NoLock,
                            lock_time_us, relock_after_n_change_us, relock_time_us, settle_cycles)

TT = LoopParameters.corner("tt")


def test_lock_from_reset_after_the_search():
    search_us = (BIAS_CYCLES + 4 * (SEARCH_SETTLE + SEARCH_WINDOW)) / 50
    for n in (10, 16):
        time = lock_time_us(TT, n)
        assert search_us < time < 10.0


@pytest.mark.parametrize("error", [0.01, -0.01])
@pytest.mark.parametrize("corner", ["ss", "ff"])
def test_relock_from_codes_one_percent_off(corner, error):
    time = relock_time_us(LoopParameters.corner(corner), 16, error)
    assert 0.1 < time <= 1.0


def test_relock_after_drift_at_another_n():
    assert relock_after_n_change_us(TT) <= 1.0


@pytest.mark.parametrize("error", [0.01, -0.01])
@pytest.mark.parametrize("late", [0.8e-9, 2.6e-9])
def test_relock_after_a_late_restart(late, error):
    # the model bench measures the first compared edge 0.8 to 2.5 ns late after a restart
    time = relock_time_us(TT.with_changes(restart_error_s=late), 16, error)
    assert 0.1 < time <= 1.0


def test_frequency_runs_take_the_restart_offset_off():
    # a relock from codes that are right: the runs read no frequency error, whatever the offset
    loop = sequence.Loop(TT.with_changes(restart_error_s=2.5e-9), 16)
    sequence.lock_and_settle(loop, sequence.LOCK_RUN_CYCLES)
    code = loop.controller.outputs.code
    loop.sr_req = True
    loop.run(sequence.SLEEP_CYCLES)
    loop.sr_req = False
    while loop.controller.state != sequence.TRACK:
        loop.step()
    assert abs(loop.controller.outputs.code - code) <= 4


def test_relock_reachable():
    # the ring can reach 800 MHz from either side, but no band and code put it at 500 MHz
    # once the bottom band at code 0 runs 1% above that
    assert sequence.relock_reachable(TT, 16, 0.01) and sequence.relock_reachable(TT, 16, -0.01)
    low = TT.with_changes(band_f0_hz=TT.band_f0_hz * (500e6 / TT.band_f0_hz[0]))
    assert sequence.relock_reachable(low, 10, -0.01)
    assert not sequence.relock_reachable(low, 10, 0.01)


def test_no_lock_raises():
    slow = TT.with_changes(band_f0_hz=TT.band_f0_hz * 0.5)
    with pytest.raises(NoLock):
        lock_time_us(slow, 16)


def test_settle_counts_to_the_last_excursion():
    errors = [1e-9] * 10 + [20e-12] * 200
    assert settle_cycles(errors, 0) == 10
    assert settle_cycles(errors, 5) == 5
    with pytest.raises(NoLock):
        settle_cycles(errors + [60e-12], 0)
    with pytest.raises(NoLock):
        settle_cycles([np.nan] * 200, 0)
    with pytest.raises(ValueError):
        settle_cycles(errors[:50], 0)


def test_store_follows_the_active_drift():
    controller = Controller()
    controller.store_active(0, 5, 2000)
    controller.store_active(3, 9, 3000)
    controller.store_active(3, 9, 3010)
    assert controller.stored_code[0] == 2010
    controller.store_active(3, 9, 3010 + 2100)
    assert (controller.stored_band[0], controller.stored_code[0]) == (6, 2010 + 2100 - sequence.BAND_STEP_CODES)


def test_bad_inputs_fail():
    controller = Controller()
    with pytest.raises(ValueError):
        controller.clock(4, False, False, 0, 0)
    with pytest.raises(ValueError):
        controller.clock(0, False, False, 128, 0)
    with pytest.raises(ValueError):
        lock_time_us(TT, 11)



def test_frequency_runs_have_the_pump_on_behind_a_cleared_pfd():
    loop = sequence.Loop(TT, 16)
    seen = {}
    while loop.controller.state != sequence.TRACK:
        loop.step()
        out = loop.controller.outputs
        seen.setdefault(loop.controller.state, set()).add((out.en_pump, out.pfd_clr))
    assert seen.pop(sequence.BIAS) == {(False, True)}
    assert seen.pop(sequence.TRACK) == {(True, True)}
    assert set(seen) == {sequence.SEARCH, sequence.RESTART, sequence.MEASURE}
    assert all(pairs == {(True, True)} for pairs in seen.values())

    # the clear is let go on the falling edge after the edge that starts tracking
    assert out.en_pump and out.pfd_clr and not out.pfd_clr_late
    loop.step()
    out = loop.controller.outputs
    assert loop.controller.state == sequence.TRACK and not out.pfd_clr and not out.pfd_clr_late

    loop.sr_req = True
    loop.run(sequence.SLEEP_CYCLES)
    out = loop.controller.outputs
    assert loop.controller.state == sequence.SLEEP and out.en_pump and out.pfd_clr


def test_trim_search_runs_once_after_the_bias_wait():
    count_of_trim = partial(sequence.stand_in_cal_count, lsb_at_mid_s=120e-12)
    loop = sequence.Loop(TT, 16, count_of_trim=count_of_trim)
    cal = []
    for _ in range(200):
        loop.step()
        cal.append(loop.controller.outputs.tdc_cal)
    # the outputs after call k are those of edge k, and the search starts at the bias wait's last edge
    first = BIAS_CYCLES - 1
    width = sequence.TRIM_BITS * sequence.CAL_LATENCY_CYCLES + sequence.CAL_START_CYCLES
    assert cal == [False] * first + [True] * width + [False] * (200 - first - width)
    trim = loop.controller.outputs.tdc_trim
    assert count_of_trim(trim) <= sequence.CAL_TARGET < count_of_trim(trim + 1)
    assert trim == 45


def test_trim_search_reaches_either_end():
    for delay, end in ((40e-12, 0), (200e-12, 63)):
        loop = sequence.Loop(TT, 16, count_of_trim=partial(sequence.stand_in_cal_count, lsb_at_mid_s=delay))
        loop.run(60)
        assert loop.controller.outputs.tdc_trim == end and loop.controller.cal_done


def test_trim_holds_through_self_refresh():
    loop = sequence.Loop(TT, 16, count_of_trim=partial(sequence.stand_in_cal_count, lsb_at_mid_s=85e-12))
    sequence.lock_and_settle(loop, sequence.LOCK_RUN_CYCLES)
    trim = loop.controller.outputs.tdc_trim
    loop.sr_req = True
    loop.run(sequence.SLEEP_CYCLES)
    loop.sr_req = False
    for _ in range(sequence.RELOCK_RUN_CYCLES):
        loop.step()
        assert loop.controller.outputs.tdc_trim == trim and not loop.controller.outputs.tdc_cal


def test_no_frequency_run_before_the_trim_is_found():
    # self-refresh held through the bias wait, left at once: the restart waits for the search
    loop = sequence.Loop(TT, 16)
    loop.sr_req = True
    loop.run(BIAS_CYCLES + 1)
    assert loop.controller.state == sequence.SLEEP
    loop.controller.stored_valid[3], loop.controller.stored_band[3], loop.controller.stored_code[3] = True, 10, 2500
    loop.sr_req = False
    while loop.controller.state != sequence.MEASURE:
        assert loop.controller.state in (sequence.SLEEP, sequence.RESTART)
        loop.step()
    assert loop.controller.cal_done and loop.controller.band == 10


def test_lock_flag_waits_for_the_comparator():
    # a threshold no loop meets keeps the flag low, whatever the word says
    with pytest.raises(NoLock, match="lock flag"):
        sequence.lock_and_settle(sequence.Loop(TT, 16, lock_threshold_s=1e-12), sequence.LOCK_RUN_CYCLES)
    controller = Controller()
    controller.state = sequence.TRACK
    for _ in range(sequence.LOCK_CYCLES + 5):
        controller.clock(3, False, False, 0, (controller.count_q + 1) & 0xFF, lock_wide=True)
    assert not controller.outputs.locked


def test_comparator_holds_while_the_pfd_is_cleared():
    comparator = sequence.LockComparator(40e-12)
    small = Observation(False, 0, 1, 30e-12, 8e8)
    wide = Observation(False, 0, 1, -45e-12, 8e8)
    stopped = Observation(False, 0, 0, float("nan"), 8e8)
    assert comparator.wide
    assert comparator.update(small, True) is False
    assert comparator.update(wide, False) is False
    assert comparator.update(wide, True) is True
    assert comparator.update(stopped, True) is True
    assert comparator.update(small, True) is False


def test_store_load_port_writes_one_entry():
    controller = Controller()
    controller.store_active(0, 5, 2000)
    controller.store_active(3, 9, 3000)
    controller.clock(3, False, False, 0, 0, store_write=(1, 7, 1234))
    assert controller.view(1) == (True, 7, 1234)
    assert controller.view(0) == (True, 5, 2000) and controller.view(2) == (False, 0, sequence.CODE_MID)
    with pytest.raises(ValueError):
        controller.clock(3, False, False, 0, 0, store_write=(1, 16, 0))


def test_store_load_wins_over_the_locked_write():
    controller = Controller()
    controller.store_active(3, 9, 3000)
    controller.locked_q = True
    controller.active_select = 3
    controller.band = 9
    controller.clock(3, False, False, 0, 0, store_write=(3, 8, 100))
    assert controller.view(3) == (True, 8, 100)


def relock_with_release(release_s, late_s=2.7e-9):
    parameters = TT.with_changes(restart_error_s=late_s)
    loop = sequence.Loop(parameters, 16)
    loop.pfd_release_s = release_s
    sequence.lock_and_settle(loop, sequence.LOCK_RUN_CYCLES)

    def drift():
        loop.plant.temperature_c += 0.01 / parameters.tempco_per_c

    return sequence.relock(loop, drift)


def test_a_clear_let_go_on_the_rising_edge_slips_the_relock_a_period():
    # a restart 2.7 ns late leaves fb about 1.3 ns late at the hand-over at tt
    falling = relock_with_release(sequence.PFD_RELEASE_S)
    rising = relock_with_release(0.34e-9)
    assert falling <= 1.0
    assert rising > falling + 0.3
