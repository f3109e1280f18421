import numpy as np
import pytest

from model import step

PERIOD = 20e-9
RING = 800e6


def settings(**changes):
    chosen = dict(beta=0.2, kernel=[1.0], ring_hz=RING, n=16, hz_per_code=0.0, preset_code=0x800,
                  load_step=5, initial_error_s=300e-12, reference_period_s=PERIOD, cycles=12)
    chosen.update(changes)
    return chosen


def run(**changes):
    return step.response(**settings(**changes))


def test_phase_step_decays_by_beta_each_cycle():
    errors = run()
    assert errors == pytest.approx(300e-12 * 0.8 ** np.arange(13), rel=1e-9)


def test_frequency_step_settles_at_ramp_over_beta():
    faster = PERIOD / 1.002
    errors = run(initial_error_s=0.0, reference_period_s=faster, cycles=200)
    assert errors[-1] == pytest.approx((PERIOD - faster) / 0.2, rel=1e-6)


def test_integral_path_reaches_the_ring_two_edges_after_a_decision():
    # a start within one LSB ends the pull-in at once
    plain = run(initial_error_s=30e-12)
    integral = run(initial_error_s=30e-12, hz_per_code=30e3)
    # the load's own step lands at edge 1, the first measured decision at edge 2
    assert integral[1] == pytest.approx(plain[1], rel=1e-12)
    assert integral[2] < plain[2]


def test_pull_in_holds_the_path_until_the_word_is_within_one_lsb():
    record = step.simulate(**settings(hz_per_code=30e3, cycles=20))
    words = [step.pulse_word(one) for one in record.errors]
    first = int(np.argmax(record.stepped))
    # edge k reads the word of edge k - 1
    assert abs(words[first - 1]) <= 1
    assert all(abs(word) > 1 for word in words[:first - 1])
    assert np.all(record.codes[:first] == 0x800)


def test_pull_in_ends_after_its_cycle_limit():
    # a ring 0.2% slow keeps the word far from zero
    record = step.simulate(**settings(ring_hz=RING * 0.998, cycles=40, pull_in_cycles=8))
    assert not record.stepped[:8].any()
    assert record.stepped[8:].all()


def test_history_replay_continues_the_same_run():
    whole = step.simulate(**settings(hz_per_code=30e3, cycles=30, initial_error_s=-120e-12))
    start = 17
    history = step.History(errors=whole.errors[:start], early=whole.early[:start + 1],
                           stepped=whole.stepped[:start + 1])
    rest = step.simulate(**settings(hz_per_code=30e3, cycles=13, initial_error_s=whole.errors[start],
                                    history=history))
    assert rest.errors == pytest.approx(whole.errors[start:], rel=1e-12, abs=1e-18)
    assert np.array_equal(rest.codes, whole.codes[start:])


def test_ring_frequency_of_a_history_is_the_one_that_made_it():
    ring = RING * 1.0002
    whole = step.simulate(**settings(ring_hz=ring, kernel=[0.7, 0.2, 0.1], hz_per_code=30e3, cycles=12,
                                     initial_error_s=-40e-12, pfd_gain=1.6))
    history = step.History(errors=whole.errors[:7], early=whole.early[:7], stepped=whole.stepped[:7])
    read = step.ring_frequency(0.2, [0.7, 0.2, 0.1], 16, 30e3, 0x800, 5, PERIOD, history, pfd_gain=1.6)
    assert read == pytest.approx(ring, rel=1e-9)


def test_ring_frequency_needs_a_whole_cycle():
    history = step.History(errors=[1e-12], early=[False], stepped=[False])
    with pytest.raises(step.StepError):
        step.ring_frequency(0.2, [1.0], 16, 0.0, 0x800, 5, PERIOD, history)


def test_history_of_mismatched_lengths_fails():
    history = step.History(errors=[1e-12, 2e-12], early=[False, True], stepped=[False, True, True])
    with pytest.raises(step.StepError):
        run(history=history)


@pytest.mark.parametrize("error, word", [(0.0, 0), (19e-12, 0), (21e-12, 1), (-21e-12, -1), (60e-12, 2),
                                         (-100e-12, -3), (1e-6, 127), (-1e-6, -127)])
def test_pulse_word_rounds_to_the_nearest_lsb_and_saturates(error, word):
    assert step.pulse_word(error) == word


def test_kernel_spreads_the_correction():
    errors = run(kernel=[0.5, 0.5], cycles=2)
    assert errors[1] == pytest.approx(300e-12 - 0.2 * 0.5 * 300e-12)
    assert errors[2] == pytest.approx(errors[1] - 0.2 * 0.5 * (errors[1] + 300e-12))


def test_pfd_slope_near_zero_joins_the_large_signal_line():
    inside = step.pfd_phase(20e-12, 1.6, 20e-12)
    outside = step.pfd_phase(20e-12 + 1e-15, 1.6, 20e-12)
    assert inside == pytest.approx(32e-12)
    assert outside == pytest.approx(inside, rel=1e-3)
    assert step.pfd_phase(-100e-12, 1.6, 20e-12) == pytest.approx(-112e-12)


def test_identical_sequences_differ_by_nothing():
    errors = run()
    assert step.error_pct(errors, errors) == 0.0


def test_error_pct_is_relative_to_the_transistors():
    transistors = np.array([300e-12, 100e-12, -100e-12])
    model = np.array([300e-12, 110e-12, -90e-12])
    assert step.error_pct(model, transistors) == pytest.approx(10.0)


@pytest.mark.parametrize("model, transistors", [
    ([1e-12, 2e-12], [1e-12, 2e-12, 3e-12]),
    ([1e-12, float("nan")], [1e-12, 2e-12]),
    ([1e-12, 1e-12], [1e-12, 0.0]),
])
def test_bad_sequences_fail(model, transistors):
    with pytest.raises(step.StepError):
        step.error_pct(model, transistors)


@pytest.mark.parametrize("changes", [{"beta": 0.0}, {"kernel": []}, {"kernel": [float("nan")]},
                                     {"cycles": 0}, {"ring_hz": -1.0}])
def test_bad_parameters_fail(changes):
    with pytest.raises(step.StepError):
        run(**changes)
