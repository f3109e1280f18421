import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import loop_bench  # noqa: E402
import loop_deck  # noqa: E402
from preset import Preset  # noqa: E402
from spicerun import SimulationError  # noqa: E402

PS = 1e-12
NS = 1e-9


def test_schedule_comes_from_the_rtl():
    assert loop_bench.tracking_schedule() == {"TRACK_STEP": 3, "PULL_IN_LSB": 1, "PULL_IN_CYCLES": 32}


@pytest.mark.parametrize("text, value", [
    ("localparam logic [3:0] TRACK_STEP = 4'd3;", 3),
    ("    parameter int PULL_IN_CYCLES = 32,\n", 32),
    ("parameter logic [12:0] BAND_STEP = 13'h44C\n", 0x44C),
    ("parameter int SIZE = 1_024)", 1024),
])
def test_rtl_parameter_reads_each_form(tmp_path, text, value):
    (tmp_path / "one.sv").write_text(f"module one #(\n{text}\n);\nendmodule\n")
    assert loop_bench.rtl_parameter(tmp_path / "one.sv", text.split("=")[0].split()[-1]) == value


@pytest.mark.parametrize("text", [
    "parameter int OTHER = 3;",
    "parameter int STEP = 3;\nlocalparam int STEP = 4;",
    "parameter int STEP = three;",
    "// STEP = 3",
])
def test_rtl_parameter_refuses_missing_or_garbled(tmp_path, text):
    (tmp_path / "one.sv").write_text(text + "\n")
    with pytest.raises(SimulationError):
        loop_bench.rtl_parameter(tmp_path / "one.sv", "STEP")


def test_reference_edges_place_the_first_compared_edge():
    latency = 21.5 * NS
    edges = loop_bench.reference_edges(latency, 300 * PS, 4)
    compared = loop_bench.RELEASE + latency - 300 * PS
    assert edges[1] == pytest.approx(compared)
    assert np.diff(edges) == pytest.approx(np.full(5, loop_bench.PERIOD))


def test_reference_edges_phase_step_makes_the_feedback_late():
    plain = loop_bench.reference_edges(21.5 * NS, 0.0, 6)
    stepped = loop_bench.reference_edges(21.5 * NS, 0.0, 6, 3, phase_step=300 * PS)
    # entries start at edge -1, so edge 3 is entry 4
    assert stepped[:4] == pytest.approx(plain[:4])
    assert stepped[4:] - plain[4:] == pytest.approx(np.full(4, -300 * PS))


def test_reference_edges_later_step_adds_to_the_first():
    plain = loop_bench.reference_edges(21.5 * NS, 0.0, 8)
    stepped = loop_bench.reference_edges(21.5 * NS, 0.0, 8, 2, phase_step=300 * PS, later=[(6, 25 * PS)])
    assert stepped[3:7] - plain[3:7] == pytest.approx(np.full(4, -300 * PS))
    assert stepped[7:] - plain[7:] == pytest.approx(np.full(3, -325 * PS))

def test_reference_edges_frequency_step_shortens_every_period_after_the_step():
    stepped = loop_bench.reference_edges(21.5 * NS, 0.0, 6, 3, frequency_step=0.002)
    periods = np.diff(stepped)
    assert periods[:4] == pytest.approx(np.full(4, loop_bench.PERIOD))
    assert periods[4:] == pytest.approx(np.full(3, loop_bench.PERIOD / 1.002))


@pytest.mark.parametrize("latency", [8 * NS, 36 * NS])
def test_reference_edges_refuse_a_compared_edge_outside_its_cycle(latency):
    with pytest.raises(SimulationError):
        loop_bench.reference_edges(latency, 0.0, 4)


def test_reference_source_holds_each_half_interval():
    text = loop_deck.reference_edges(1.8, [10 * NS, 30 * NS, 49 * NS]).splitlines()[0]
    values = [float(one) for one in text.split("pwl(")[1].rstrip(")").split()]
    times = np.array(values[0::2])
    levels = np.array(values[1::2])
    rising = times[1:][(levels[1:] > 0.9) & (levels[:-1] < 0.9)]
    falling = times[1:][(levels[1:] < 0.9) & (levels[:-1] > 0.9)]
    assert rising - 50 * PS == pytest.approx([10 * NS, 30 * NS, 49 * NS])
    assert falling - 50 * PS == pytest.approx([20 * NS, 39.5 * NS, 58.5 * NS])


@pytest.mark.parametrize("rising", [[10 * NS], [30 * NS, 10 * NS], [0.0, 20 * NS]])
def test_reference_source_refuses_bad_edges(rising):
    with pytest.raises(ValueError):
        loop_deck.reference_edges(1.8, rising)


def test_loaded_code_is_the_code_accepted_with_the_pump_on():
    from preset import Preset
    preset = Preset(band=9, code=2000, ring_hz=800e6, hz_per_code=27e3, ring_hz_pump_on=801.35e6,
                    shift_fine_codes=50.0, drift_lsb=0.3)
    code, ring_hz = loop_bench.loaded_code(preset)
    assert code == 2000
    assert ring_hz == 801.35e6


class Capture:
    vdd = 1.8

    def __init__(self):
        self.decks = {}

    def simulate(self, name, body):
        self.decks[name] = body
        raise SimulationError("captured")


def operating_deck(dividers=None):
    from model import blocks
    run = Capture()
    map_hz = {0: 490e6, 5: 600e6, 10: 720e6, 15: 825e6}
    with pytest.raises(SimulationError, match="captured"):
        if dividers is None:
            blocks.operating_points(run, map_hz)
        else:
            blocks.operating_points(run, map_hz, dividers)
    return run.decks["operating"]


def tran_stop(deck):
    return float(next(one for one in deck.splitlines() if one.startswith(".tran")).split()[2])


def test_operating_points_of_one_divider_run_its_three_windows_alone():
    from model import blocks
    one = operating_deck([loop_bench.N])
    assert tran_stop(one) == pytest.approx(blocks.START + 2 * blocks.WINDOW + 1e-9)
    assert tran_stop(operating_deck()) == pytest.approx(blocks.START + 2 * blocks.WINDOW
                                                        + 3 * (blocks.WINDOW + blocks.BAND_SETTLE + 2 * blocks.WINDOW)
                                                        + 1e-9)
    assert operating_deck(blocks.DIVIDERS) == operating_deck()


def pulses(rising, stop, vdd=1.8, width=5 * NS, ramp=20 * PS):
    """A piecewise-linear wave with a pulse at each rising time, low elsewhere, up to stop."""
    t, v = [0.0], [0.0]
    for time in rising:
        t += [time - ramp / 2, time + ramp / 2, time + width - ramp / 2, time + width + ramp / 2]
        v += [0.0, vdd, vdd, 0.0]
    t.append(stop)
    v.append(0.0)
    return np.array(t), np.array(v)


class Folder:
    vdd = 1.8


def loop_waves(edges, late, stop, word=0):
    ref = edges[edges > 0]
    fb = ref[ref < stop - late - 1 * NS] + late
    low = (np.array([0.0, stop]), np.zeros(2))
    high = (np.array([0.0, stop]), np.full(2, 1.8))
    waves = {"ref": pulses(ref, stop, width=1 * NS), "fb": pulses(fb, stop, width=1 * NS), "early": low,
             "integ_stepped": low, "integ_hold": low, "wide": high}
    for index, name in enumerate(loop_bench.deck.WORD_PORTS):
        waves[name] = high if (word & 0xFF) >> (7 - index) & 1 else low
    return waves


def test_edge_record_reads_every_edge_up_to_a_short_tail():
    edges = loop_bench.reference_edges(21.5 * NS, 0.0, 6)
    stop = edges[-1] + loop_bench.TAIL * loop_bench.PERIOD
    record = loop_bench.edge_record(Folder(), loop_waves(edges, 100 * PS, stop), edges)
    assert record["errors"] == pytest.approx(np.full(7, 100 * PS), abs=1 * PS)
    # the logic's outputs of the last edge come after the run's end
    assert record["stepped"].size == 6


def test_edge_record_refuses_a_last_edge_without_its_feedback_edge():
    edges = loop_bench.reference_edges(21.5 * NS, 0.0, 6)
    stop = edges[-1] + loop_bench.TAIL * loop_bench.PERIOD
    with pytest.raises(SimulationError, match="placed"):
        loop_bench.edge_record(Folder(), loop_waves(edges, 7 * NS, stop), edges)


@pytest.mark.parametrize("word", [1, -2, 127, -127])
def test_edge_record_reads_the_signed_word_before_the_next_edge(word):
    edges = loop_bench.reference_edges(21.5 * NS, 0.0, 6)
    stop = edges[-1] + loop_bench.TAIL * loop_bench.PERIOD
    record = loop_bench.edge_record(Folder(), loop_waves(edges, 100 * PS, stop, word), edges)
    # the last edge's word comes after the run's end
    assert list(record["words"]) == [word] * 6
    assert record["wide"].all()


def test_cell_figures_compare_words_with_the_measured_errors():
    errors = np.array([310, 190, 120, 40, -20, 10, 0, 5, -5, 0, 10, 0] * 2) * PS
    words = np.round(errors / loop_bench.WORD_LSB).astype(int)
    words[0] = 2
    record = {"errors": errors, "words": words, "wide": np.zeros(errors.size, dtype=bool)}
    figures = loop_bench.cell_figures(record)
    assert figures["word_deviation_lsb"] == pytest.approx(1.1)
    assert figures["settled_word_max"] == 1
    assert figures["settled_wide_cycles"] == 0
    assert figures["settled_error_max_ps"] == pytest.approx(120)


def test_cell_figures_refuse_words_all_out_of_range():
    record = {"errors": np.zeros(12), "words": np.full(12, 127), "wide": np.zeros(12, dtype=bool)}
    with pytest.raises(SimulationError, match="range"):
        loop_bench.cell_figures(record)


def test_behavioural_plant_holds_the_cells_at_the_trim():
    fit = {"f0": 8e8, "per_code": 1e4, "code0": 2000, "per_volt": 1e8, "vp0": 0.9, "ipump": 1e-5}
    text = loop_bench.behavioural_plant(Folder(), fit, 25)
    assert "Xcmp up dn wide vdd 0 lock_cmp" in text
    assert any(line.startswith("Xtdc ref fb cal ") and line.endswith(" tdc") for line in text.splitlines())
    assert "Vtrim4 trim4 0 1.8" in text and "Vtrim5 trim5 0 0" in text
    assert ".ic v(xtdc.rstb)=0" in text.splitlines()


# The late restart started ahead of the preset's end

class Stoppable:
    def __init__(self):
        self.calls = []

    def stop(self, names):
        self.calls.append(("stop", tuple(names)))

    def resume(self, names):
        self.calls.append(("resume", tuple(names)))


class Done:
    def __init__(self, value=None, error=None):
        self.value, self.error, self.waited = value, error, False

    def result(self):
        self.waited = True
        if self.error:
            raise self.error
        return self.value


def late_path():
    run, made = Stoppable(), []

    def restart(band, code):
        made.append(("restart", band, code))
        return Done(error=SimulationError("ngspice run loop_first_edge failed (exit code -9)"))

    def late(first, band, code):
        made.append(("late", code))
        return {"loop_late": Done(("waves", code))}

    return run, made, loop_bench.LatePath(run, restart, late)


def test_the_late_restart_starts_once_for_a_code():
    run, made, path = late_path()
    path.start(12, 1081)
    path.start(12, 1081)
    assert made == [("restart", 12, 1081), ("late", 1081)]
    assert not run.calls
    assert path.started[12, 1081][1]["loop_late"].result() == ("waves", 1081)


def test_a_code_read_on_from_stops_its_late_restart(capsys):
    run, made, path = late_path()
    path.start(12, 1083)
    restart, jobs = path.started[12, 1083]
    path.start(12, 1081)
    assert run.calls == [("stop", loop_bench.AHEAD), ("resume", loop_bench.AHEAD)]
    assert restart.waited and all(job.waited for job in jobs.values())
    assert list(path.started) == [(12, 1081)]
    assert made[-2:] == [("restart", 12, 1081), ("late", 1081)]
    assert "code 1083 were stopped" in capsys.readouterr().out


def test_the_longest_path_is_urgent_and_the_other_loops_are_not():
    urgent = loop_bench.urgent_runs("transistor")
    for name in ["cal_25", "preset_map", "preset_12_1081", "preset_off_12_1081", "loop_first_edge", "loop_late"]:
        assert name.startswith(urgent)
    for name in ["loop_on_time", "loop_frequency_step", "operating", "pump", "kernel", "skew", "reference_buffer"]:
        assert not name.startswith(urgent)


def test_the_fallback_path_is_urgent_and_the_other_loops_are_not():
    urgent = loop_bench.urgent_runs("fallback")
    for name in ["cal_25", "preset_12_1081", "loop_first_edge", "loop_on_time", "loop_frequency_step", "loop_in_lock",
                 "fit_oscillator", "loop_settling_first_edge", "loop_settling"]:
        assert name.startswith(urgent)
    for name in ["loop_late", "operating", "pump", "kernel", "skew", "reference_buffer"]:
        assert not name.startswith(urgent)


@pytest.mark.parametrize("settling, in_lock, size, correction, expected", [
    (52, 11, 11, 0.15, 52),   # transistors confirm the settling run
    (52, 7, 11, 0.15, 7),     # the transistors lost lock in the run
    (5, 11, 11, 0.15, 5),     # the settling run locked late
    (52, 11, 11, -0.15, 0),   # a correction of the wrong sign shows no lock
    (52, 11, 11, 0.0, 0),
])
def test_fallback_lock_stands_only_where_the_transistors_confirm(settling, in_lock, size, correction, expected):
    assert loop_bench.fallback_lock(settling, in_lock, size, correction) == expected


class Reached(Exception):
    pass


def stub_bench(monkeypatch, read_preset, loop_run):
    """The bench's runs replaced, up to its first edge record, which ends the bench."""
    def stop_here(*_):
        raise Reached

    monkeypatch.setattr(loop_bench, "calibrated_trim", lambda run: (25, {}))
    monkeypatch.setattr(loop_bench, "reference_delay_of", lambda run: 0.1 * NS)
    monkeypatch.setattr(loop_bench, "read_preset", read_preset)
    monkeypatch.setattr(loop_bench, "transistor_plant", lambda run, band, trim: "plant")
    monkeypatch.setattr(loop_bench, "compile_logic", lambda run, code, schedule: "logic.vvp")
    monkeypatch.setattr(loop_bench, "restart_latency", lambda run, plant, vvp, code: (3 * NS, 23 * NS))
    monkeypatch.setattr(loop_bench, "loop_run", loop_run)
    monkeypatch.setattr(loop_bench, "edge_record", stop_here)


def test_the_other_closed_loops_start_before_the_late_restart_ends(monkeypatch):
    started, on_time = [], threading.Event()

    def read_preset(run, n, pool, on_final, pump_off):
        assert pump_off
        started.append("preset")
        on_final(12, 1081)
        return Preset(12, 1081, 799e6, 4e4, 800e6, -25.0, 0.1)

    def loop_run(run, name, plant, vvp, code, edges, buffer):
        started.append(name)
        if name == "loop_late":
            assert on_time.wait(10), "the on-time restart waited for the late one"
        else:
            on_time.set()
        return {}

    stub_bench(monkeypatch, read_preset, loop_run)
    monkeypatch.setattr(loop_bench, "model_loop", lambda run, band, code: {})
    with ThreadPoolExecutor(8) as pool, pytest.raises(Reached):
        loop_bench.bench(Stoppable(), "transistor", pool)
    assert started[:2] == ["preset", "loop_late"]
    assert {"loop_on_time", "loop_frequency_step"} <= set(started)


def test_the_fallback_starts_its_runs_with_the_accepting_read(monkeypatch):
    started, ahead = [], threading.Semaphore(0)

    def read_preset(run, n, pool, on_final, pump_off):
        assert not pump_off
        on_final(12, 1081)
        for _ in range(5):
            assert ahead.acquire(timeout=10), f"only {started} started before the preset's end"
        started.append("preset")
        return Preset(12, 1081, 799e6, 4e4, 800e6, -25.0, 0.1)

    def settling_run(run, calibration, schedule, band, code, buffer_job):
        started.append(("loop_settling", band, code))
        ahead.release()
        return {}, np.zeros(3), {}

    def model_loop(run, band, code):
        started.append(("model", band, code))
        ahead.release()
        return {}

    def loop_run(run, name, plant, vvp, code, edges, buffer):
        started.append(name)
        ahead.release()
        return {}

    stub_bench(monkeypatch, read_preset, loop_run)
    monkeypatch.setattr(loop_bench, "settling_run", settling_run)
    monkeypatch.setattr(loop_bench, "model_loop", model_loop)
    with ThreadPoolExecutor(8) as pool, pytest.raises(Reached):
        loop_bench.bench(Stoppable(), "fallback", pool)
    assert set(started[:5]) == {("loop_settling", 12, 1081), ("model", 12, 1081), "loop_on_time",
                                "loop_frequency_step", "loop_in_lock"}
    assert started[5:] == ["preset"]
