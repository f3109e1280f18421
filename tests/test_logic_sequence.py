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
        controller.clock(0, False, False, 8, 0)
    with pytest.raises(ValueError):
        lock_time_us(TT, 11)
