import multiprocessing
import os
import sys
import threading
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


def wait_then_hold(folder, delay, urgent, name, queue):
    time.sleep(delay)
    with spicerun.simulator_slot(folder, 1, urgent=urgent):
        queue.put((name, time.monotonic()))
        time.sleep(0.3)


def test_an_urgent_run_takes_the_next_slot_before_earlier_waiters(tmp_path):
    queue = multiprocessing.Queue()
    holder = multiprocessing.Process(target=hold, args=(tmp_path, 1, 1.5, queue))
    holder.start()
    assert queue.get(timeout=10)[0] == "in"
    waiters = [multiprocessing.Process(target=wait_then_hold, args=(tmp_path, 0.1, False, "plain", queue)),
               multiprocessing.Process(target=wait_then_hold, args=(tmp_path, 0.6, True, "urgent", queue))]
    for waiter in waiters:
        waiter.start()
    for worker in [holder, *waiters]:
        worker.join(30)
        assert worker.exitcode == 0
    entered = sorted((queue.get(timeout=5) for _ in range(3)), key=lambda one: one[-1])
    assert [one[0] for one in entered] == ["out", "urgent", "plain"]


def test_a_dead_urgent_waiter_holds_back_no_run(tmp_path):
    (tmp_path / "urgent").mkdir()
    left = tmp_path / "urgent" / "1_1.wait"
    left.write_text("")
    started = time.monotonic()
    with spicerun.simulator_slot(tmp_path, 1):
        pass
    assert time.monotonic() - started < 2
    assert not left.exists()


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


class Folder(spicerun.Simulator):
    includes = staticmethod(lambda: "")

    def __init__(self, folder):
        super().__init__(folder, folder / "header.spice", folder / "cells.spice", 1.8)
        self.slots = folder / "slots"


def fake_ngspice(tmp_path, monkeypatch, script, simulators):
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\n" + script)
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}:{os.environ['PATH']}")
    monkeypatch.setenv("POISECLK_SIMULATORS", str(simulators))


def test_every_run_from_the_pseudo_transient_start_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'Note: Transient op started'\necho 'x = 1'\n", 1)
    with pytest.raises(spicerun.SimulationError, match="no operating point"):
        Folder(tmp_path).simulate("preset_off_12_1081", "")


def test_a_stopped_run_ends_at_once_and_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "exec sleep 30\n", 4)
    folder = Folder(tmp_path)
    stopper = threading.Timer(1.0, folder.stop, [["loop_late"]])
    stopper.start()
    started = time.monotonic()
    with pytest.raises(spicerun.SimulationError, match="loop_late failed"):
        folder.simulate("loop_late", "")
    assert time.monotonic() - started < 10
    assert not folder.running


def test_a_stopped_name_starts_no_run_until_resumed(tmp_path, monkeypatch):
    monkeypatch.setenv("POISECLK_SIMULATORS", "4")
    folder = Folder(tmp_path)
    folder.stop(["loop_late"])
    with pytest.raises(spicerun.SimulationError, match="stopped before it started"):
        folder.simulate("loop_late", "")
    assert not (tmp_path / "loop_late.log").read_text()
    folder.resume(["loop_late"])
    assert not folder.stopped
