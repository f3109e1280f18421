import multiprocessing
import os
import sys
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import spicerun  # noqa: E402


def hold(folder, count, seconds, queue):
    with spicerun.simulator_slot(folder, count) as index:
        queue.put(("in", index, time.monotonic()))
        time.sleep(seconds)
        queue.put(("out", index, time.monotonic()))


def test_slots_never_exceed_count(tmp_path):
    queue = multiprocessing.Queue()
    workers = [multiprocessing.Process(target=hold, args=(tmp_path, 2, 0.6, queue)) for _ in range(5)]
    for worker in workers:
        worker.start()
    for worker in workers:
        worker.join(30)
        assert worker.exitcode == 0
    events = sorted((queue.get(timeout=5) for _ in range(10)), key=lambda one: one[2])
    busy, most = 0, 0
    for kind, _, _ in events:
        busy += 1 if kind == "in" else -1
        most = max(most, busy)
    assert most == 2


def test_a_dead_holder_frees_its_slot(tmp_path):
    queue = multiprocessing.Queue()
    holder = multiprocessing.Process(target=hold, args=(tmp_path, 1, 60, queue))
    holder.start()
    assert queue.get(timeout=10)[0] == "in"
    holder.kill()
    holder.join(10)
    started = time.monotonic()
    with spicerun.simulator_slot(tmp_path, 1) as index:
        assert index == 0
    assert time.monotonic() - started < 5


def test_a_thread_that_freed_a_slot_lets_others_look_first(tmp_path):
    with spicerun.simulator_slot(tmp_path, 1):
        pass
    started = time.monotonic()
    with spicerun.simulator_slot(tmp_path, 1):
        pass
    assert time.monotonic() - started >= spicerun.YIELD * 0.9


@pytest.mark.parametrize("value", ["0", "-2", "two", ""])
def test_a_garbled_slot_count_fails(monkeypatch, value):
    monkeypatch.setenv("POISECLK_SIMULATORS", value)
    with pytest.raises(spicerun.SimulationError):
        spicerun.slot_count()


def test_the_slot_count_defaults_to_the_cores(monkeypatch):
    monkeypatch.delenv("POISECLK_SIMULATORS", raising=False)
    assert spicerun.slot_count() >= 1
    monkeypatch.setenv("POISECLK_SIMULATORS", "3")
    assert spicerun.slot_count() == 3


def test_a_run_from_the_pseudo_transient_start_fails():
    log = ("Warning: source stepping failed\nNote: Transient op started\n"
           "Note: Transient op finished successfully\n")
    with pytest.raises(spicerun.SimulationError, match="no operating point"):
        spicerun.settled_start(log, "preset_off_12_1083")
    settled = "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n"
    assert spicerun.settled_start(settled, "preset_12_1083") == settled


class Folder:
    includes = staticmethod(lambda: "")
    simulate = spicerun.Run.simulate

    def __init__(self, folder):
        self.folder = folder
        self.cpu_seconds = {}


def test_every_run_from_the_pseudo_transient_start_fails(tmp_path, monkeypatch):
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\necho 'Note: Transient op started'\necho 'x = 1'\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}:{os.environ['PATH']}")
    monkeypatch.setenv("POISECLK_SIMULATORS", "1")
    with pytest.raises(spicerun.SimulationError, match="no operating point"):
        Folder(tmp_path).simulate("preset_off_12_1081", "")
