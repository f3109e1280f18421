import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import ring_bench  # noqa: E402
from measure import MeasureError  # noqa: E402

PS = 1e-12
NS = 1e-9


def settled(count=11, period=20 * NS, start=100 * NS):
    return start + period * np.arange(count)


def band_table(bottom_mhz, span_mhz, step_mhz):
    """Bands in equal steps, each spanning span_mhz from code 0 to the top code."""
    table = {}
    for band in ring_bench.BANDS:
        table[band, 0] = (bottom_mhz + step_mhz * band) * 1e6
        table[band, ring_bench.TOP_CODE] = (bottom_mhz + span_mhz + step_mhz * band) * 1e6
    return table


@pytest.mark.parametrize("shift", [-1000 * PS, -30 * PS, 45 * PS])
def test_restart_error_known_answer(shift):
    edges = settled()
    edges[0] += shift
    assert ring_bench.restart_error(edges) == pytest.approx(shift, abs=0.5 * PS)


def test_restart_error_ignores_settled_period():
    edges = settled(period=19.9 * NS)
    edges[0] -= 200 * PS
    edges[1] -= 100 * PS
    assert ring_bench.restart_error(edges) == pytest.approx(-200 * PS, abs=0.5 * PS)


@pytest.mark.parametrize("edges", [settled(count=5), np.r_[settled()[:4], np.nan, settled()[5:]],
                                   settled()[::-1]])
def test_restart_error_refuses_bad_edges(edges):
    with pytest.raises(MeasureError):
        ring_bench.restart_error(edges)


def test_divider_ends_take_the_ends_alone():
    table = band_table(400, 70, 40)
    assert ring_bench.divider_ends(table) == [(0, 0), (15, ring_bench.TOP_CODE)]


def test_divider_ends_run_a_single_setting_once():
    table = {(band, code): 600e6 for band in ring_bench.BANDS for code in (0, ring_bench.TOP_CODE)}
    assert len(ring_bench.divider_ends(table)) == 1


@pytest.mark.parametrize("order", [1, -1])
def test_range_ends_find_the_slowest_and_fastest_anywhere(order):
    table = band_table(400, 50, 20)
    table[3, 0], table[12, ring_bench.TOP_CODE] = (300e6, 1200e6)[::order]
    slow, fast = ((3, 0), (12, ring_bench.TOP_CODE))[::order]
    assert ring_bench.range_ends(table) == (slow, fast)


def ring_edges(frequency_mhz, start=1 * NS, stop=60 * NS):
    return np.arange(start, stop, 1e-6 / frequency_mhz)


@pytest.mark.parametrize("frequency_mhz", [442.3, 891.4])
def test_window_frequency_known_answer(frequency_mhz):
    frequency = ring_bench.window_frequency(ring_edges(frequency_mhz), 40 * NS, 52 * NS)
    assert frequency == pytest.approx(frequency_mhz * 1e6, rel=1e-9)


def test_window_frequency_ignores_edges_outside_the_window():
    edges = np.r_[ring_edges(600, stop=40 * NS), ring_edges(500, start=40.5 * NS)]
    assert ring_bench.window_frequency(edges, 40.2 * NS, 52 * NS) == pytest.approx(500e6, rel=1e-9)


@pytest.mark.parametrize("edges", [ring_edges(300, stop=48 * NS), np.r_[ring_edges(500)[:90], np.nan, ring_edges(500)[91:]],
                                   ring_edges(500)[::-1], np.array([])])
def test_window_frequency_refuses_few_or_bad_edges(edges):
    with pytest.raises(MeasureError):
        ring_bench.window_frequency(edges, 40 * NS, 52 * NS)


def drifting_edges(final_mhz, share, tau=7 * NS, stop=80 * NS):
    """Edges of a ring that starts share fast and settles to final_mhz with time constant tau."""
    edges, time = [], 1 * NS
    while time < stop:
        edges.append(time)
        time += 1e-6 / final_mhz / (1 + share * np.exp(-(time - 1 * NS) / tau))
    return np.array(edges)


@pytest.mark.parametrize("tau", [2 * NS, 3 * NS])
def test_settled_frequency_takes_a_settled_ring(tau):
    edges = drifting_edges(385.2, -0.02, tau=tau)
    frequency, before = ring_bench.settled_frequency(edges)
    assert frequency == pytest.approx(385.2e6, rel=5e-4)
    start = ring_bench.SETTLED - ring_bench.WINDOW
    assert before == ring_bench.window_frequency(edges, start, ring_bench.SETTLED)


@pytest.mark.parametrize("tau", [10.5 * NS, 30 * NS, 60 * NS])
def test_settled_frequency_refuses_a_drifting_ring(tau):
    with pytest.raises(MeasureError, match="drifting"):
        ring_bench.settled_frequency(drifting_edges(442.3, 0.10, tau=tau))


@pytest.mark.parametrize("share", [0.10, -0.10])
def test_settled_frequency_drift_in_both_directions(share):
    with pytest.raises(MeasureError, match="drifting"):
        ring_bench.settled_frequency(drifting_edges(600, share, tau=10 * NS))


def divided(n, counts, start=6 * NS, period=1.2 * NS):
    """Ring edges and feedback edges that enclose the given ring counts."""
    ring = start + period * np.arange(n * (len(counts) + 3))
    places = np.r_[n // 2, n // 2 + np.cumsum(counts)]
    return ring, ring[places] + 0.3 * NS


@pytest.mark.parametrize("n", [10, 16])
def test_divider_misses_none_when_every_period_holds_n(n):
    ring, feedback = divided(n, [n, n, n])
    assert ring_bench.divider_misses(ring, feedback, n) == 0


@pytest.mark.parametrize("counts", [[16, 17, 16], [16, 16, 15], [16, 8, 16]])
def test_divider_misses_counts_each_wrong_period(counts):
    ring, feedback = divided(16, counts)
    assert ring_bench.divider_misses(ring, feedback, 16) == 1


def test_divider_misses_a_double_count_is_one_period():
    ring, feedback = divided(10, [10, 20, 10])
    assert ring_bench.divider_misses(ring, feedback, 10) == 1


def test_divider_misses_leave_out_the_first_period_after_the_release():
    ring, feedback = divided(16, [15, 16, 16])
    assert ring_bench.divider_misses(ring, feedback, 16) == 0


def test_divider_misses_ignore_edges_before_the_release():
    ring, feedback = divided(12, [11, 12, 12], start=1 * NS)
    early = np.r_[ring[1] + 0.3 * NS, feedback]
    assert ring_bench.divider_misses(ring, early, 12, release=ring[3]) == 0


@pytest.mark.parametrize("feedback", [np.array([20 * NS, 30 * NS, 40 * NS]), np.array([20 * NS, 30 * NS, np.nan, 50 * NS, 60 * NS]),
                                      np.array([40 * NS, 30 * NS, 20 * NS]), np.array([])])
def test_divider_misses_refuse_few_or_bad_edges(feedback):
    ring = 6 * NS + 1.2 * NS * np.arange(100)
    with pytest.raises(MeasureError):
        ring_bench.divider_misses(ring, feedback, 16)


def test_divider_misses_end_at_the_reset():
    ring, feedback = divided(12, [12, 12, 12, 11])
    assert ring_bench.divider_misses(ring, feedback, 12, reset=feedback[-1] - 0.1 * NS) == 0
    assert ring_bench.divider_misses(ring, feedback, 12, reset=feedback[-1] + 0.1 * NS) == 1


def test_divider_misses_refuse_a_reset_before_the_counted_periods():
    ring, feedback = divided(12, [12, 12, 12])
    with pytest.raises(MeasureError):
        ring_bench.divider_misses(ring, feedback, 12, reset=feedback[2] + 0.1 * NS)


@pytest.mark.parametrize("frequency", [385.3e6, 1051.3e6])
def test_divider_schedule_holds_the_counted_periods(frequency):
    schedule = ring_bench.divider_schedule(frequency)
    assert [n for n, _, _ in schedule] == list(ring_bench.DIVIDERS)
    assert schedule[0][1] == ring_bench.RELEASE
    for (n, release, reset), following in zip(schedule, schedule[1:] + [None]):
        # the first edge up to two ring clocks after the release, then PERIODS + 1 periods
        assert reset - release >= ((ring_bench.PERIODS + 1) * n + 2.5) / frequency
        if following:
            assert following[1] - reset == pytest.approx(ring_bench.RESET_HOLD)


def pwl_level(line, time):
    """Level of a deck PWL source line at the given time."""
    values = [float(value) for value in line[line.index("pwl(") + 4:-1].split()]
    return float(np.interp(time, values[0::2], values[1::2]))


def test_divider_controls_release_and_select_each_n():
    vdd = 1.8
    schedule = ring_bench.divider_schedule(600e6)
    rstb, sel1, sel0 = ring_bench.divider_controls(schedule, vdd)
    assert rstb.startswith("Vrstb rstb 0 pwl(") and sel1.startswith("Vsel1 sel1 0 ")
    for n, release, reset in schedule:
        middle = (release + reset) / 2
        assert pwl_level(rstb, middle) == vdd
        assert pwl_level(rstb, release - 0.2 * NS) == 0
        level = [pwl_level(line, middle) if "pwl(" in line else float(line.split()[-1]) for line in (sel1, sel0)]
        assert "".join("1" if volts == vdd else "0" for volts in level) == ring_bench.deck.SEL[n]
    for (_, _, reset), (_, release, _) in zip(schedule, schedule[1:]):
        assert pwl_level(rstb, (reset + release) / 2) == 0


class FakeRun:
    """Writes what a deck asks for, a ring of one frequency per band and code, and keeps the deck."""

    def __init__(self, folder):
        self.folder, self.vdd, self.decks = folder, 1.8, {}

    def simulate(self, name, body):
        self.decks[name] = body
        stop = None
        for line in body.splitlines():
            if line.startswith("tran "):
                stop = float(line.split()[2])
            if line.startswith("wrdata "):
                _, file, *_ = line.split()
                band, code = (int(part) for part in file[:-4].split("_")[-2:])
                self.write(file, self.frequency(band, code), stop)

    def frequency(self, band, code):
        return (400 + 30 * band + code / 100) * 1e6

    def write(self, file, frequency, stop=ring_bench.SETTLED + ring_bench.WINDOW):
        t = np.arange(0, stop, 10e-12)
        v = 0.9 + 0.9 * np.sin(2 * np.pi * frequency * t)
        np.savetxt(self.folder / file, np.c_[t, v])


def test_range_batch_runs_each_setting_from_its_own_operating_point(tmp_path):
    run = FakeRun(tmp_path)
    settings = [(0, 0), (7, ring_bench.TOP_CODE), (15, 0)]
    edges = ring_bench.range_batch(run, "range_0", settings)
    body = run.decks["range_0"]
    assert body.count("\ntran ") == 3 and "\n.tran" not in body
    assert ring_bench.deck.HELD_START in body and "Ven_ring en_ring 0 1.8" in body
    # every band and code source altered before each transient
    assert body.count("alter vband0 dc") == 3 and body.count("alter vcode11 dc") == 3
    written = [line.split()[1] for line in body.splitlines() if line.startswith("wrdata ")]
    assert written == [f"range_0_{band}_{code}.txt" for band, code in settings]
    for band, code in settings:
        frequency = ring_bench.window_frequency(edges[band, code], ring_bench.SETTLED, ring_bench.SETTLED + ring_bench.WINDOW)
        assert frequency == pytest.approx((400 + 30 * band + code / 100) * 1e6, rel=1e-6)


def test_range_batch_sets_the_bits_of_each_setting(tmp_path):
    run = FakeRun(tmp_path)
    ring_bench.range_batch(run, "range_1", [(5, 0x0A5)])
    body = run.decks["range_1"]
    alters = {line.split()[1]: line.split()[-1] for line in body.splitlines() if line.startswith("alter ")}
    assert [alters[f"vband{bit}"] for bit in (3, 2, 1, 0)] == ["0", "1.8", "0", "1.8"]
    assert "".join("1" if alters[f"vcode{bit}"] == "1.8" else "0" for bit in range(11, -1, -1)) == "000010100101"


def test_side_by_side_keeps_the_order(monkeypatch):
    monkeypatch.setenv("RING_BENCH_JOBS", "2")
    assert ring_bench.side_by_side([(pow, 2, power) for power in range(6)]) == [1, 2, 4, 8, 16, 32]


def test_side_by_side_fails_when_one_run_fails(monkeypatch):
    monkeypatch.setenv("RING_BENCH_JOBS", "2")

    def run(index):
        if index == 3:
            raise ring_bench.SimulationError("ngspice run range_1_4095 failed")
        return index

    with pytest.raises(ring_bench.SimulationError, match="range_1_4095"):
        ring_bench.side_by_side([(run, index) for index in range(8)])


def test_range_batch_takes_the_divider_input_for_the_divider(tmp_path):
    run = FakeRun(tmp_path)
    ring_bench.range_batch(run, "range_0", [(0, 0)])
    body = run.decks["range_0"]
    assert ".subckt divider_input clk vdd vss" in body and "Xdivider clk vdd 0 divider_input" in body
    assert "feedback_divider" not in body and "Vrstb" not in body
    assert [line for line in body.splitlines() if line.startswith(".option")] == [".option method=trap xtrtol=7 klu"]


class DeckOnly(FakeRun):
    def simulate(self, name, body):
        self.decks[name] = body
        raise ring_bench.SimulationError("deck only")


def divider_deck(tmp_path, frequency, slow):
    run = DeckOnly(tmp_path)
    with pytest.raises(ring_bench.SimulationError):
        ring_bench.divider_run(run, 0, 0, frequency, slow)
    lines = run.decks["divider_0_0"].splitlines()
    option = next(line for line in lines if line.startswith(".option"))
    step = float(next(line for line in lines if line.startswith(".tran")).split()[1])
    return lines, option, step


@pytest.mark.parametrize("frequency", [861.6e6, 1247.2e6])
def test_divider_run_at_the_fast_end_keeps_the_decks_tolerance(tmp_path, frequency):
    lines, option, step = divider_deck(tmp_path, frequency, slow=False)
    assert "Xfeedback clk sel1 sel0 rstb fb fbb vdd 0 feedback_divider" in lines
    assert not any("divider_input" in line for line in lines)
    assert option == ".option method=trap xtrtol=7 klu" and step == pytest.approx(24e-12)


def test_divider_run_at_the_slow_end_takes_a_looser_tolerance(tmp_path):
    lines, option, step = divider_deck(tmp_path, 296.1e6, slow=True)
    assert "Xfeedback clk sel1 sel0 rstb fb fbb vdd 0 feedback_divider" in lines
    assert option == ".option method=trap xtrtol=7 klu trtol=20" and step == pytest.approx(24e-12)


@pytest.mark.parametrize("frequency_mhz", [296.1, 342.1, 1247.2])
def test_window_stretch_leaves_the_corners_alone(frequency_mhz):
    assert ring_bench.window_stretch(ring_edges(frequency_mhz, stop=34 * NS)) == 1.0


@pytest.mark.parametrize("frequency_mhz", [164.0, 200.0, 280.0])
def test_window_stretch_holds_four_periods_of_a_slow_ring(frequency_mhz):
    stretch = ring_bench.window_stretch(ring_edges(frequency_mhz, stop=34 * NS))
    assert stretch > 1
    period = 1e-6 / frequency_mhz
    assert ring_bench.WINDOW * stretch == pytest.approx(ring_bench.RANGE_EDGES * period * ring_bench.STRETCH_MARGIN)
    # four edges at any phase, in the window and in the one before
    for phase in np.linspace(0, period, 7, endpoint=False):
        edges = ring_edges(frequency_mhz, start=phase, stop=(ring_bench.SETTLED + ring_bench.WINDOW) * stretch)
        frequency, before = ring_bench.settled_frequency(edges, ring_bench.SETTLED * stretch, ring_bench.WINDOW * stretch)
        assert frequency == pytest.approx(frequency_mhz * 1e6, rel=1e-9)
        assert before == pytest.approx(frequency_mhz * 1e6, rel=1e-9)


def test_window_stretch_takes_the_last_periods_of_the_first_run():
    edges = np.r_[ring_edges(500, stop=10 * NS), ring_edges(200, start=10.5 * NS, stop=34 * NS)]
    period = 1e-6 / 200
    assert ring_bench.WINDOW * ring_bench.window_stretch(edges) == pytest.approx(
        ring_bench.RANGE_EDGES * period * ring_bench.STRETCH_MARGIN)


@pytest.mark.parametrize("edges", [np.array([12 * NS]), np.array([]), np.array([20 * NS, np.nan, 30 * NS]),
                                   np.array([30 * NS, 20 * NS, 10 * NS]), ring_edges(60, stop=34 * NS)])
def test_window_stretch_refuses_few_bad_or_too_slow_edges(edges):
    with pytest.raises(MeasureError):
        ring_bench.window_stretch(edges)


class SlowCold(FakeRun):
    """Bands 0 to 3 at code 0 below the corners' slowest setting, as at the slow-cold crossing."""

    def frequency(self, band, code):
        if band < 4 and code == 0:
            return (164 + 30 * band) * 1e6
        return super().frequency(band, code)


def test_range_table_runs_only_the_slow_settings_again(tmp_path, monkeypatch):
    monkeypatch.setenv("RING_BENCH_JOBS", "2")
    run = SlowCold(tmp_path)
    table, before, stretches = ring_bench.range_table(run)
    assert sorted(stretches) == [(band, 0) for band in range(4)]
    assert sorted(run.decks) == ["range_0", "range_1", "stretched_0", "stretched_1"]
    rerun = run.decks["stretched_0"] + run.decks["stretched_1"]
    assert rerun.count("\ntran ") == 4
    for band in range(4):
        assert f"range run of band {band}, code 0" in rerun
        stop = (ring_bench.SETTLED + ring_bench.WINDOW) * stretches[band, 0]
        assert f"tran 1.2e-11 {stop:.6g} " in rerun
    for (band, code), frequency in table.items():
        assert frequency == pytest.approx(run.frequency(band, code), rel=1e-6)
        assert before[band, code] == pytest.approx(run.frequency(band, code), rel=1e-6)


def test_range_table_at_the_corners_runs_each_setting_once(tmp_path, monkeypatch):
    monkeypatch.setenv("RING_BENCH_JOBS", "2")
    run = FakeRun(tmp_path)
    table, _, stretches = ring_bench.range_table(run)
    assert stretches == {} and sorted(run.decks) == ["range_0", "range_1"]
    assert len(table) == 2 * len(ring_bench.BANDS)
