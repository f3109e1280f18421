import sys
from pathlib import Path

import numpy as np
import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "scripts"))

import ring_noise  # noqa: E402
from spicerun import SimulationError  # noqa: E402

PERIOD = 1.25e-9
FIRST = 20e-9


def kicked_clock(steps):
    """A sine clock whose phase jumps by steps[k] at the centre of kick k."""
    spacing = (ring_noise.KICK_SPACING + 1 / ring_noise.KICKS) * PERIOD
    centres = FIRST + np.arange(ring_noise.KICKS) * spacing + ring_noise.KICK_RISE + ring_noise.KICK_WIDTH / 2
    time = np.arange(0, centres[-1] + 12 * PERIOD, 2e-12)
    phase = 2 * np.pi * time / PERIOD + 0.3
    for centre, step in zip(centres, steps):
        phase += step * (time > centre)
    return time, 0.5 + 0.5 * np.sin(phase), spacing, centres


# Kick phases and shifts

def test_kick_shifts_and_phases():
    steps = 0.02 * np.cos(np.arange(ring_noise.KICKS))
    time, wave, spacing, centres = kicked_clock(steps)
    phases, shifts = ring_noise.kick_response(time, wave, 0.5, FIRST, spacing, PERIOD)
    assert shifts == pytest.approx(steps, abs=2e-4)

    # phase of the first kick from the rising crossing before it
    crossing = (np.ceil((FIRST - 0.3 / (2 * np.pi) * PERIOD) / PERIOD) - 1) * PERIOD - 0.3 / (2 * np.pi) * PERIOD
    expected_phase = 2 * np.pi * (centres[0] - crossing) / PERIOD
    assert phases[0] == pytest.approx(expected_phase % (2 * np.pi), abs=0.01)
    assert np.diff(phases[:5]) == pytest.approx(2 * np.pi / ring_noise.KICKS, abs=0.02)


def test_kick_sign():
    steps = np.full(ring_noise.KICKS, 0.01)
    time, wave, spacing, _ = kicked_clock(steps)
    _, shifts = ring_noise.kick_response(time, wave, 0.5, FIRST, spacing, PERIOD)
    assert np.all(shifts > 0.009)
    _, shifts = ring_noise.kick_response(time, wave, 0.5, FIRST, spacing, PERIOD * 1.001)
    assert np.all(shifts > 0.009)


def test_record_too_short_raises():
    time, wave, spacing, _ = kicked_clock(np.zeros(ring_noise.KICKS))
    keep = time < time[-1] - 10 * PERIOD
    with pytest.raises(SimulationError, match="crossings"):
        ring_noise.kick_response(time[keep], wave[keep], 0.5, FIRST, spacing, PERIOD)


# Noise spectra

def write_noise(folder, frequency, density, name="noise_0_r0.txt"):
    lines = [f"{f:.8e} {np.sqrt(d):.8e}" for f, d in zip(frequency, density)]
    (folder / name).write_text("\n".join(lines) + "\n")


def test_white_and_flicker_split(tmp_path):
    frequency = 10 ** np.arange(3, 9.6, 0.2)
    density = 2e-22 + 1e-16 / frequency ** 1.2
    write_noise(tmp_path, frequency, density)
    white, excess, kept = ring_noise.split_noise(*ring_noise.noise_spectrum(tmp_path, 0, "r0"), "test")
    assert white == pytest.approx(2e-22, rel=1e-3)
    assert kept[-1] <= ring_noise.FLICKER_TO
    assert excess[0] == pytest.approx(1e-16 / 1e3 ** 1.2, rel=1e-3)


def test_noise_without_plateau_raises(tmp_path):
    frequency = 10 ** np.arange(3, 9.6, 0.2)
    write_noise(tmp_path, frequency, 1e-10 / frequency)
    with pytest.raises(SimulationError, match="plateau"):
        ring_noise.split_noise(*ring_noise.noise_spectrum(tmp_path, 0, "r0"), "test")


def test_garbled_noise_file_raises(tmp_path):
    with pytest.raises(SimulationError, match="not written"):
        ring_noise.noise_spectrum(tmp_path, 0, "r0")
    (tmp_path / "noise_0_r0.txt").write_text("1e3 1e-11\n1e4 nan\n")
    with pytest.raises(SimulationError):
        ring_noise.noise_spectrum(tmp_path, 0, "r0")
    (tmp_path / "noise_0_r0.txt").write_text("1e3 garbled\n")
    with pytest.raises(SimulationError):
        ring_noise.noise_spectrum(tmp_path, 0, "r0")


# Capacitance matrix from the .ac source currents

def test_capacitance_matrix(tmp_path):
    names = ["a", "b", "c"]
    matrix = np.array([[200e-15, -30e-15, 0], [-40e-15, 300e-15, -10e-15], [0, -10e-15, 900e-15]])
    omega = 2 * np.pi * ring_noise.TARGET_HZ
    for column, name in enumerate(names):
        currents = -1j * omega * matrix[:, column] + 1e-3 * (column + 1)
        fields = [f"{ring_noise.TARGET_HZ:.8e}"] + [f"{value:.10e}" for c in currents for value in (c.real, c.imag)]
        (tmp_path / f"ac_0_{name}.txt").write_text(" ".join(fields) + "\n")
    found = ring_noise.capacitance_matrix(tmp_path, 0, names)
    assert found == pytest.approx(matrix, abs=1e-18)
    assert found[0, 1] == pytest.approx(-30e-15) and found[1, 0] == pytest.approx(-40e-15)

    (tmp_path / "ac_0_b.txt").write_text("8e8 1 2 3\n")
    with pytest.raises(SimulationError):
        ring_noise.capacitance_matrix(tmp_path, 0, names)


# Decks

class DeckRun:
    """Keeps each deck and answers the tuning run with a setting."""
    vdd = 1.8

    def __init__(self, folder):
        self.folder, self.decks = folder, {}

    def simulate(self, name, body, title=None):
        self.decks[name] = body
        return "tuned_band = 11\ntuned_code = 2560\ntuned_error_mhz = 0.5\ntuned_period = 1.25e-9\n"


def test_tuning_and_kicks_start_from_the_held_ring(tmp_path):
    run = DeckRun(tmp_path)
    assert ring_noise.tuning(run) == (11, 2560, 1.25e-9)
    # the deck is written, and its waveform file is missing
    with pytest.raises(ring_noise.MeasureError, match="no such file"):
        ring_noise.injection_run(run, 11, 2560, 1.25e-9)
    for name in ("tuning", "injection"):
        lines = run.decks[name].splitlines()
        assert ring_noise.HELD_START in lines
        assert "Ven_ring en_ring 0 1.8" in lines
    assert f".tran {ring_noise.STEP:g} " in run.decks["injection"]
    first = ring_noise.SETTLE + ring_noise.RECORD
    assert f"pulse(0 {ring_noise.KICK_AMPS:g} {first:.6g} " in run.decks["injection"]
