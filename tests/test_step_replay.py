import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import step_replay  # noqa: E402
from spicerun import SimulationError  # noqa: E402


def test_stored_run_returns_the_log_of_a_deck(tmp_path):
    (tmp_path / "pump.log").write_text("print_up0 = 3.7e-04\n")
    run = step_replay.StoredRun(tmp_path, "tt", 1.8)
    assert run.simulate("pump", "body that is not run") == "print_up0 = 3.7e-04\n"


def test_stored_run_without_the_deck_fails(tmp_path):
    run = step_replay.StoredRun(tmp_path, "tt", 1.8)
    with pytest.raises(SimulationError):
        run.simulate("kernel", "")


def test_stored_figure_reads_the_run_and_fails_without_it():
    assert step_replay.stored_figure("x\nrestart_latency_ps = 23207.9\n", r"^restart_latency_ps = (\S+)", "latency") == 23207.9
    with pytest.raises(SimulationError):
        step_replay.stored_figure("nothing here\n", r"^restart_latency_ps = (\S+)", "latency")
