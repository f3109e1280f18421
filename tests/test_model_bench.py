import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import model_bench  # noqa: E402
import ring_bench  # noqa: E402
from spicerun import SimulationError  # noqa: E402

PS = 1e-12
NS = 1e-9


class RestartRun:
    """Writes fb crossing mid-supply upward at the given times, with 100 ps ramps, and keeps the deck."""

    def __init__(self, folder, edges):
        self.folder, self.vdd, self.edges, self.decks = folder, 1.8, np.asarray(edges), {}

    def simulate(self, name, body):
        self.decks[name] = body
        stop = float(next(line for line in body.splitlines() if line.startswith(".tran")).split()[2])
        t = np.arange(0, stop, 10 * PS)
        level = np.zeros(t.size)
        for edge in self.edges[self.edges < stop]:
            level += np.clip((t - edge) / (100 * PS) + 0.5, 0, 1) - np.clip((t - edge - 5 * NS) / (100 * PS) + 0.5, 0, 1)
        np.savetxt(self.folder / "restart.txt", np.c_[t, self.vdd * level])


def test_restart_runs_six_periods_and_reads_the_compared_edge(tmp_path):
    period = 19.3 * NS
    edges = ring_bench.RESTART + 2 * NS + period * np.arange(12)
    edges[1] += 50 * PS
    edges[0] += 120 * PS
    run = RestartRun(tmp_path, edges)
    first, transient, measured_period = model_bench.restart_error(run, 12, 2048, 16)
    stop = float(next(line for line in run.decks["restart"].splitlines() if line.startswith(".tran")).split()[2])
    assert stop == pytest.approx(ring_bench.RESTART + (model_bench.RESTART_PERIODS + 0.5) * 20 * NS)
    assert measured_period == pytest.approx(period, rel=1e-5)
    assert first == pytest.approx(2 * NS + 50 * PS, abs=1 * PS)
    assert transient == pytest.approx(120 * PS, abs=1 * PS)


def test_restart_whose_first_edge_comes_late_fails(tmp_path):
    period = 19.3 * NS
    run = RestartRun(tmp_path, ring_bench.RESTART + 12 * NS + period * np.arange(12))
    with pytest.raises(SimulationError, match="first edge"):
        model_bench.restart_error(run, 12, 2048, 16)
