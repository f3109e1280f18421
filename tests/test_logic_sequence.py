import numpy as np
import pytest

from model import sequence
from model.plant import LoopParameters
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


def test_last_frequency_run_has_the_pump_on_behind_a_cleared_pfd():
    loop = sequence.Loop(TT, 16)
    seen = {level: set() for level in range(sequence.MEASURE_LEVELS)}
    while loop.controller.state != sequence.TRACK:
        loop.step()
        controller, out = loop.controller, loop.controller.outputs
        if controller.state in (sequence.RESTART, sequence.MEASURE) and controller.timer >= 1:
            seen[controller.level].add((out.en_pump, out.pfd_clr))
    assert seen[0] and seen[1] and seen[2]
    assert seen[0] | seen[1] <= {(False, True), (False, False)}
    assert seen[2] == {(True, True)}
    assert out.en_pump and not out.pfd_clr
