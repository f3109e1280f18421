import numpy as np
import pytest

from model import sequence
from model.plant import MEASURED_DRIFT, LoopParameters


def test_drift_table_replaces_the_straight_line():
    parameters = LoopParameters.typical().with_changes(drift=MEASURED_DRIFT)
    ratio = parameters.ring_hz(8, 2048, -40.0) / parameters.ring_hz(8, 2048, 27.0)
    assert ratio == pytest.approx(0.9224)
    halfway = parameters.ring_hz(8, 2048, 85.0) / parameters.ring_hz(8, 2048, 27.0)
    assert halfway == pytest.approx((1.0126 + 1.0130) / 2)


BEYOND_REACH = pytest.mark.xfail(strict=True, reason="the ring drifts 9.1% at fixed codes from -40 to "
                                                    "105 C, beyond the DAC's reach from the code accepted at 105 C")


# The sweep takes 30000 reference cycles (0.6 ms), slow enough for the integral path to follow,
# so that only the DAC's reach is tested.
@pytest.mark.parametrize("first, last", [(-40.0, 105.0), pytest.param(105.0, -40.0, marks=BEYOND_REACH)])
def test_tracking_holds_the_measured_drift(first, last):
    parameters = LoopParameters.typical().with_changes(drift=MEASURED_DRIFT)
    loop = sequence.Loop(parameters, 16, temperature_c=first)
    sequence.lock_and_settle(loop, sequence.LOCK_RUN_CYCLES)
    start = loop.cycle_index
    for temperature in np.linspace(first, last, 30000):
        loop.plant.temperature_c = float(temperature)
        loop.step()
    errors = np.abs(np.asarray(loop.phase_errors[start:]))
    assert np.nanmax(errors) <= sequence.LOCK_WINDOW_S
