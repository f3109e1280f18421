import json
import re
import sys
from concurrent.futures import ThreadPoolExecutor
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


# The whole bench at tt with the block runs given and ideal cells

TT_POINTS = ((10, 2, 2048, 5.1e-4, 0.55), (12, 5, 2048, 5.6e-4, 0.56), (14, 8, 2048, 6.0e-4, 0.57),
             (16, 11, 2048, 6.4e-4, 0.56))
FIGURE = r"^([a-z][a-z0-9_]*) = (-?\d+(?:\.\d+)?)$"


class GivenRun:
    corner, vdd, temp = "tt", 1.8, 27.0

    def __init__(self, folder):
        self.folder, self.header, self.netlist = folder, folder / "header.spice", folder / "netlist.spice"
        self.cpu_seconds = {"band_map": 43.0, "restart": 68.8}


class GivenRing:
    isf_error_pct, gamma_rms_kick, gamma_dc_kick = 134.2, np.array([0.189]), np.array([0.110])

    def phase_noise_dbc_hz(self, offsets_hz, part="total", source="tangential"):
        return -95.0 - 20 * np.log10(np.asarray(offsets_hz) / 1e6)


def given_blocks(monkeypatch, cells=None, bias_s=300 * NS):
    """The block runs of a tt bench replaced by fixed figures near those of the schematic."""
    from model import blocks
    from model.plant import planned_band_f0_hz

    f0 = planned_band_f0_hz()
    span = 0.165
    map_hz = {band: f0[band] * (1 + span / 2) for band in blocks.MAP_BANDS}
    step = span * blocks.CODE_STEP / 4096
    points = [blocks.OperatingPoint(n, band, code, n * 50e6, n * 50e6 * (1 + step), n * 50e6 * (1 + 2 * step),
                                    3e-3, 3.05e-3, 3.05e-3, 0.9, 0.95)
              for n, band, code, _, _ in TT_POINTS]
    parameters = {n: blocks.Parameters(n, n * 50e6, 0.12, alpha, 1.6e8, ip, ip / (20 * 3e-3), 2e3)
                  for n, _, _, ip, alpha in TT_POINTS}
    kernel = np.array([0.6, 0.25, 0.1, 0.05] + [0.0] * 11)

    monkeypatch.setattr(model_bench.ring_noise, "measure", lambda run: GivenRing())
    monkeypatch.setattr(blocks, "band_map", lambda run, counter=True: map_hz)
    monkeypatch.setattr(blocks, "choose_setting", lambda found, n: (11, 2048))
    monkeypatch.setattr(blocks, "operating_points", lambda run, found, dividers, name: [
        point for point in points if point.n in dividers])
    monkeypatch.setattr(blocks, "bias_start", lambda run, band, code: bias_s)
    monkeypatch.setattr(blocks, "gate_noise", lambda run, band, code: (np.logspace(3, 8, 50), np.full(50, 1e-16), 12.0))
    monkeypatch.setattr(blocks, "skew_charges", lambda run, ip: (1.6 * 20 * PS * 6.4e-4, -1.6 * 20 * PS * 6.4e-4))
    monkeypatch.setattr(blocks, "pump_currents", lambda run, found: [ip for _, _, _, ip, _ in TT_POINTS])
    monkeypatch.setattr(blocks, "filter_response", lambda run, ip: blocks.Filter(2e3, kernel))
    monkeypatch.setattr(blocks, "loop_parameters", lambda point, ip, rp: parameters[point.n])
    monkeypatch.setattr(model_bench, "restart_error", lambda run, band, code, n: (1869 * PS, 128 * PS, 20 * NS))
    monkeypatch.setattr(model_bench, "cell_runs", lambda run: cells or model_bench.ideal_cells())


def printed_figures(text):
    """Every line of the bench's output as (name, value), after checking that each one parses."""
    from spicerun import measured

    figures = {}
    for line in text.splitlines():
        if line.startswith("note: "):
            continue
        found = re.match(FIGURE, line)
        assert found, f"the bench printed a line that is no figure: {line!r}"
        name, value = found[1], float(found[2])
        assert name not in figures, f"{name} printed twice"
        assert measured(text, name) == value
        figures[name] = value
    return figures


def test_bench_runs_at_tt_with_ideal_cells_and_every_figure_parses(tmp_path, monkeypatch, capsys):
    tdc, comparator = model_bench.ideal_cells()
    given_blocks(monkeypatch, cells=(dict(tdc, trim=25), comparator))
    with ThreadPoolExecutor(1) as pool:
        model_bench.bench(GivenRun(tmp_path), pool)
    figures = printed_figures(capsys.readouterr().out)

    judged = {"bw_min_mhz", "bw_max_mhz", "jitter_ps", "isf_error_pct", "lock_us", "relock_us"}
    assert judged <= set(figures)
    for name in ("restart_first_edge_ps", "restart_transient_ps", "restart_period_ns", "bias_start_ns",
                 "tdc_lsb_ps", "tdc_offset_ps", "lock_cmp_threshold_ps", "pfd_gain", "dac_span",
                 "lock_unreachable", "relock_unreachable", "relock_n_change_us", "block_cpu_s"):
        assert name in figures
    for n in (10, 12, 14, 16):
        for name in ("beta_n{}", "loop_gain_n{}", "bw_n{}_mhz", "lock_n{}_us", "relock_n{}_us"):
            assert name.format(n) in figures
    assert figures["restart_first_edge_ps"] == 1869.0
    assert figures["tdc_trim"] == 25 and figures["tdc_lsb_ps"] == 100.0 and figures["lock_cmp_threshold_ps"] == 40.0
    assert figures["pfd_gain"] == pytest.approx(1.6, abs=1e-4)
    assert figures["lock_unreachable"] == 0 and figures["relock_unreachable"] == 0
    assert figures["relock_us"] == max(figures[name] for name in figures
                                       if name.startswith("relock_n") and name.endswith("_us"))
    assert 0 < figures["relock_us"] < 3 and 0 < figures["lock_us"] < 10
    assert np.isfinite(figures["jitter_ps"]) and figures["jitter_ps"] > 0
    assert json.loads((tmp_path / "sequence_inputs.json").read_text())["restart_error_s"] == pytest.approx(1869 * PS)
    assert (tmp_path / "runs.csv").read_text().splitlines()[0] == "run,cpu_s"


def test_bench_reads_each_divider_in_a_deck_of_its_own(tmp_path, monkeypatch, capsys):
    from model import blocks
    given_blocks(monkeypatch)
    given = blocks.operating_points
    calls = []

    def recorded(run, found, dividers, name):
        calls.append((tuple(dividers), name))
        return given(run, found, dividers, name)

    monkeypatch.setattr(blocks, "operating_points", recorded)
    with ThreadPoolExecutor(2) as pool:
        model_bench.bench(GivenRun(tmp_path), pool)
    assert sorted(calls) == [((n,), f"operating_n{n}") for n in (10, 12, 14, 16)]
    assert printed_figures(capsys.readouterr().out)["bw_n16_mhz"] > 0


def test_bench_whose_cells_are_missing_prints_no_lock_figure_and_fails(tmp_path, monkeypatch, capsys):
    given_blocks(monkeypatch)

    def missing(run):
        raise model_bench.CellError("the tdc or lock comparator bench is missing")

    monkeypatch.setattr(model_bench, "cell_runs", missing)
    with ThreadPoolExecutor(1) as pool, pytest.raises(model_bench.CellError):
        model_bench.bench(GivenRun(tmp_path), pool)
    figures = printed_figures(capsys.readouterr().out)
    assert "bw_min_mhz" in figures and "jitter_ps" in figures
    assert not any(name.startswith(("lock", "relock", "tdc_")) for name in figures)


def test_bench_whose_bias_is_slow_prints_no_lock_figure(tmp_path, monkeypatch, capsys):
    from model import sequence

    given_blocks(monkeypatch, bias_s=(sequence.BIAS_CYCLES + 1) * 20 * NS)
    with ThreadPoolExecutor(1) as pool:
        model_bench.bench(GivenRun(tmp_path), pool)
    output = capsys.readouterr()
    figures = printed_figures(output.out)
    assert "tdc_lsb_ps" in figures and "lock_us" not in figures and "relock_us" not in figures
    assert "does not lock" in output.err


def test_cells_run_in_their_own_folders(tmp_path, monkeypatch):
    import types

    seen = []

    def transfer(folder, header, netlist, slots):
        seen.append(folder)
        assert folder.is_dir() and slots == 1
        return model_bench.ideal_cells()[0]

    def threshold(folder, header, netlist, slots):
        seen.append(folder)
        assert folder.is_dir()
        return {"threshold_s": 41e-12}

    monkeypatch.setitem(sys.modules, "tdc_bench", types.SimpleNamespace(transfer=transfer))
    monkeypatch.setitem(sys.modules, "lock_cmp_bench", types.SimpleNamespace(threshold=threshold))
    tdc, comparator = model_bench.cell_runs(GivenRun(tmp_path))
    assert seen == [tmp_path / "tdc", tmp_path / "lock_cmp"]
    assert tdc["lsb_s"] == 100e-12 and comparator["threshold_s"] == 41e-12


def test_measured_quantiser_takes_the_line_between_range_points():
    fine = [(index * 25 * PS, round(index / 4)) for index in range(-20, 21)]
    sparse = [(delay * NS, round(delay * 10)) for delay in (-8, -6, -4, -2, 2, 4, 6, 8)]
    tdc, _ = model_bench.ideal_cells()
    quantise = model_bench.quantiser(dict(tdc, codes=fine + sparse))
    assert quantise(2.411 * NS) == 24 and quantise(3.041 * NS) == 30
    assert quantise(2.05 * NS) == 20 and quantise(250 * PS) == 2


def test_measured_quantiser_keeps_a_word_out_of_order():
    codes = [(index * 25 * PS, round(index / 4)) for index in range(-20, 21)]
    codes[30] = (codes[30][0], 15)
    tdc, _ = model_bench.ideal_cells()
    quantise = model_bench.quantiser(dict(tdc, codes=codes))
    assert quantise(codes[30][0]) == 15 and quantise(codes[31][0]) == 3
