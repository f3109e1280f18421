import numpy as np
import pytest

from model.plant import LoopParameters, Plant, pfd_phase

F_REF = 50e6


def exact_parameters(n=16, **changes):
    """Every band runs at exactly N times the reference at code 0 and 27 C."""
    return LoopParameters(band_f0_hz=np.full(16, n * F_REF), **changes)


def started_plant(parameters, n=16):
    plant = Plant(parameters, n)
    plant.restart(n)
    return plant


# Proportional path

@pytest.mark.parametrize("beta", [0.17, 0.29])
def test_phase_step_decays_by_one_minus_beta(beta):
    plant = started_plant(exact_parameters(beta=beta, restart_error_s=300e-12))
    errors = [plant.cycle(0, 0, True).phase_error_s for _ in range(8)]
    assert errors[0] == pytest.approx(300e-12, abs=1e-15)
    ratios = np.array(errors[1:]) / np.array(errors[:-1])
    assert ratios == pytest.approx(1 - beta, abs=1e-6)


@pytest.mark.parametrize("start", [2.5e-9, -2.5e-9])
def test_large_error_is_corrected_at_slope_one(start):
    # far outside the skew the PFD adds only a fixed (gain - 1) skew to the error
    parameters = exact_parameters(beta=0.2, pfd_gain=1.6, pfd_skew_s=20e-12, restart_error_s=start)
    plant = started_plant(parameters)
    first = plant.cycle(0, 0, True).phase_error_s
    second = plant.cycle(0, 0, True).phase_error_s
    expected = first - 0.2 * (first + np.sign(first) * 0.6 * 20e-12)
    assert second == pytest.approx(expected, abs=1e-16)
    assert abs(second) > abs(first) * (1 - 0.2 * 1.6) * 1.15


def test_small_error_is_corrected_at_the_measured_slope():
    parameters = exact_parameters(beta=0.2, pfd_gain=1.6, pfd_skew_s=20e-12, restart_error_s=15e-12)
    plant = started_plant(parameters)
    errors = [plant.cycle(0, 0, True).phase_error_s for _ in range(4)]
    assert np.array(errors[1:]) / np.array(errors[:-1]) == pytest.approx(1 - 0.2 * 1.6, abs=1e-6)


def test_the_transfer_is_continuous_at_the_skew():
    below = pfd_phase(20e-12 - 1e-18, 1.6, 20e-12)
    above = pfd_phase(20e-12 + 1e-18, 1.6, 20e-12)
    assert above == pytest.approx(below, abs=1e-16)
    assert pfd_phase(-100e-12, 1.6, 20e-12) == pytest.approx(-112e-12)
    assert pfd_phase(3e-9, 1.0, 20e-12) == pytest.approx(3e-9)


def test_pump_off_holds_the_step():
    plant = started_plant(exact_parameters(restart_error_s=300e-12))
    errors = [plant.cycle(0, 0, False).phase_error_s for _ in range(5)]
    assert errors == pytest.approx([300e-12] * 5, abs=1e-15)


# Frequency error, count and sign

@pytest.mark.parametrize("scale, expected", [(1.05, 105), (0.95, 95)])
def test_frequency_error_gives_the_count(scale, expected):
    plant = started_plant(LoopParameters(band_f0_hz=np.full(16, 16 * F_REF * scale)))
    total = sum(plant.cycle(0, 0, False).feedback_count for _ in range(100))
    assert abs(total - expected) <= 1


def test_slow_ring_reads_late_and_positive():
    plant = started_plant(LoopParameters(band_f0_hz=np.full(16, 16 * F_REF * 0.995)))
    observation = plant.cycle(0, 0, False)
    assert observation.phase_error_s == pytest.approx(16 / (16 * F_REF * 0.995) - 1 / F_REF, rel=1e-6)
    assert observation.pulse_code > 0
    assert not observation.early


def test_code_raises_the_frequency():
    parameters = LoopParameters.typical()
    assert parameters.ring_hz(3, 4000, 27.0) / parameters.ring_hz(3, 0, 27.0) == pytest.approx(
        1 + parameters.band_span * 4000 / 4096)


def test_feedback_edges_are_the_counted_ones():
    plant = started_plant(LoopParameters(band_f0_hz=np.full(16, 16 * F_REF * 2.5)))
    for _ in range(4):
        observation = plant.cycle(0, 0, False)
        assert len(observation.feedback_edges) == observation.feedback_count
        assert all(np.diff(observation.feedback_edges) > 0)


# Sampler from fb's level

@pytest.mark.parametrize("offset, early", [(-100e-12, True), (100e-12, False), (-5e-9, False)])
def test_sampler_reads_the_feedback_level(offset, early):
    # fb stays high for two ring cycles (2.5 ns at 800 MHz), so an edge 5 ns early reads late
    plant = started_plant(exact_parameters(restart_error_s=offset))
    assert plant.cycle(0, 0, False).early is early


@pytest.mark.parametrize("offset, early", [(-30e-12, True), (10e-12, False)])
def test_sampler_offset_moves_the_decision(offset, early):
    # the sampler decides at the reference edge minus its offset
    plant = started_plant(exact_parameters(restart_error_s=20e-12, sampler_offset_s=offset))
    assert plant.cycle(0, 0, False).early is early


# Temperature and reference stop

def test_temperature_drift():
    parameters = exact_parameters(tempco_per_c=-2e-4)
    assert parameters.ring_hz(0, 0, 77.0) == pytest.approx(16 * F_REF * (1 - 0.01))


def test_stopped_reference_pulls_the_ring_only_with_the_pump_on():
    plant = started_plant(exact_parameters(proportional_range=0.10))
    plant.reference_running = False
    assert plant.cycle(0, 0, True).ring_hz == pytest.approx(16 * F_REF * 0.9)
    assert plant.cycle(0, 0, False).ring_hz == pytest.approx(16 * F_REF)


def test_corners_scale_the_bands():
    tt = LoopParameters.corner("tt")
    ss = LoopParameters.corner("ss")
    assert ss.beta == 0.17 and LoopParameters.corner("ff").beta == 0.29
    assert ss.band_f0_hz / tt.band_f0_hz == pytest.approx(np.full(16, 0.8))


# Bad arguments

def test_bad_arguments_fail():
    with pytest.raises(ValueError):
        Plant(LoopParameters(), 11)
    plant = started_plant(LoopParameters())
    with pytest.raises(ValueError):
        plant.cycle(16, 0, True)
    with pytest.raises(ValueError):
        plant.cycle(0, 4096, True)
    with pytest.raises(ValueError):
        LoopParameters.corner("nokit")
    with pytest.raises(TypeError):
        Plant()


# PFD pairing across the release of its clear

def released_plant(late_s, release_s, pump=False):
    """A plant whose first compared edge is late_s late, with the PFD let go release_s after it."""
    plant = started_plant(exact_parameters(beta=0.2, restart_error_s=late_s))
    assert plant.cycle(0, 0, False).phase_error_s == pytest.approx(late_s, abs=1e-15)
    plant.release_pfd(plant.time_ref + release_s)
    return plant


def test_a_release_after_a_late_edge_pairs_it_with_the_next_reference_edge():
    plant = released_plant(1.4e-9, 0.34e-9)
    observation = plant.cycle(0, 0, False)
    assert observation.phase_error_s == pytest.approx(1.4e-9, abs=1e-15)
    assert observation.pfd_error_s == pytest.approx(1.4e-9 - 1 / F_REF, abs=1e-15)
    assert observation.wide


@pytest.mark.parametrize("late_s", [1.4e-9, 3e-9, -1.5e-9])
def test_a_release_on_the_falling_edge_pairs_each_edge_with_its_own(late_s):
    plant = released_plant(late_s, 10.34e-9)
    observation = plant.cycle(0, 0, False)
    assert observation.pfd_error_s == pytest.approx(late_s, abs=1e-15)


def test_a_slipped_pfd_pulls_the_ring_a_whole_period_late():
    plant = released_plant(1.4e-9, 0.34e-9)
    observations = [plant.cycle(0, 0, True) for _ in range(80)]
    pfd = np.array([one.pfd_error_s for one in observations])
    counts = sum(one.feedback_count for one in observations)
    # after the cycle that still carries the late edge's own pulse, the pump slows the ring by
    # its whole proportional range, 2 ns a cycle here
    assert np.diff(pfd[1:5]) == pytest.approx(0.1 * 16 / (16 * F_REF), rel=1e-6)
    assert abs(pfd[-1]) < 1e-12 and abs(observations[-1].phase_error_s) < 1e-12
    assert counts == len(observations) - 1


def test_the_edge_before_the_release_gives_the_pump_no_pulse():
    plant = started_plant(exact_parameters(beta=0.2, restart_error_s=1e-9))
    plant.clear_pfd()
    plant.cycle(0, 0, False)
    plant.release_pfd(plant.time_ref + 10.34e-9)
    assert plant.cycle(0, 0, True).phase_error_s == pytest.approx(1e-9, abs=1e-15)
    assert plant.cycle(0, 0, True).phase_error_s == pytest.approx(0.8e-9, abs=1e-15)


@pytest.mark.parametrize("after_s", [-1e-9, 0.0, 20.5e-9])
def test_a_release_outside_the_next_cycle_is_refused(after_s):
    plant = started_plant(exact_parameters())
    plant.cycle(0, 0, False)
    with pytest.raises(ValueError):
        plant.release_pfd(plant.time_ref + after_s)


def test_a_reference_loss_drops_the_pairing():
    plant = released_plant(1.4e-9, 0.34e-9)
    assert plant.cycle(0, 0, False).pfd_error_s < -18e-9
    plant.reference_running = False
    plant.cycle(0, 0, False)
    plant.reference_running = True
    observation = plant.cycle(0, 0, False)
    assert observation.pfd_error_s == observation.phase_error_s
