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


# Cells' transfers in the sequence model

def test_bench_without_the_cells_benches_fails(tmp_path, monkeypatch):
    monkeypatch.setitem(sys.modules, "tdc_bench", None)

    class Folder:
        folder, header, netlist = tmp_path, tmp_path / "header.spice", tmp_path / "netlist.spice"

    with pytest.raises(model_bench.CellError, match="missing"):
        model_bench.cell_runs(Folder())


def test_measured_quantiser_follows_the_transfer_and_saturates():
    codes = [(-300 * PS + index * 100 * PS, index - 3) for index in range(7)]
    tdc, _ = model_bench.ideal_cells()
    tdc = dict(tdc, offset_s=20 * PS, codes=codes)
    quantise = model_bench.quantiser(tdc)
    assert quantise(0.0) == 0
    assert quantise(140 * PS) == 1 and quantise(160 * PS) == 2
    # beyond the measured delays the fitted line takes over
    assert quantise(1 * NS) == 10
    assert quantise(20 * NS) == 127 and quantise(-20 * NS) == -127


def test_lock_figures_with_ideal_cells_give_every_n():
    from model import blocks
    from model.plant import planned_band_f0_hz

    f0 = planned_band_f0_hz()
    map_hz = {band: f0[band] * (1 + 0.165 / 2) for band in (0, 5, 10, 15)}
    parameters = [blocks.Parameters(n, n * 50e6, beta, 0.55, 1e9, 4e-4, 0.2, 2e3)
                  for n, beta in zip((10, 12, 14, 16), (0.21, 0.20, 0.19, 0.19))]
    figures = {}
    model_bench.lock_figures(map_hz, 0.165, parameters, 300 * PS, figures, model_bench.ideal_cells(), 1.6)
    for n in (10, 12, 14, 16):
        assert 0 < figures[f"lock_n{n}_us"] < 6
        assert 0 < figures[f"relock_n{n}_us"] < 3
    assert figures["relock_us"] == max(figures[f"relock_n{n}_us"] for n in (10, 12, 14, 16)) or \
        figures["relock_us"] == figures["relock_n_change_us"]
