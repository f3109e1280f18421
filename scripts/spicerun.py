"""ngspice runs for the command benches, inside a sign-off run folder."""

import contextlib
import fcntl
import os
import re
import subprocess
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Levels above the leaf cells, in the order a deck includes them
LEVELS = ["spice/strobe_load.spice", "spice/oscillator.spice", "spice/feedback_divider.spice",
          "spice/poiseclk_core.spice"]

ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                   r"unable to open|could not find a valid modelname|no such vector|"
                   r"^\s*undefined parameter|too (few|many) parameters for subcircuit|unable to open input file", re.I | re.M)


# Every command bench of one checkout draws its ngspice runs from the same slots, one for each core.
# Benches run side by side, each with a pool of its own, and without the slots a sign-off run keeps
# about twice as many runs as cores busy; sharing the caches then makes every run cost up to 1.8
# times the CPU it takes alone.
SLOTS = ROOT / "build" / "simulator_slots"
RETRY = 0.25     # seconds between looks for a free slot
YIELD = 1.0      # a thread that has just freed a slot waits this long before it takes one again
URGENT_NICE = -5  # scheduling priority of an urgent run, where the user may raise it (root in CI)


class SimulationError(RuntimeError):
    pass


def slot_count():
    found = os.environ.get("POISECLK_SIMULATORS")
    if found is None:
        return len(os.sched_getaffinity(0))
    if not found.isdigit() or int(found) < 1:
        raise SimulationError(f"POISECLK_SIMULATORS must be a whole number of at least 1, got {found!r}")
    return int(found)


_freed = threading.local()


def urgent_waiting(folder):
    """Whether an urgent run of any bench is waiting for a slot.

    Each urgent waiter holds a lock on a file of its own under folder/urgent. A file that nobody
    holds was left by a bench that died, and is removed.
    """
    waiting = False
    for marker in (folder / "urgent").glob("*.wait"):
        try:
            handle = open(marker)
        except FileNotFoundError:
            continue
        with handle:
            try:
                fcntl.flock(handle, fcntl.LOCK_SH | fcntl.LOCK_NB)
            except BlockingIOError:
                waiting = True
                continue
            marker.unlink(missing_ok=True)
    return waiting


@contextlib.contextmanager
def urgent_marker(folder):
    """Tell the other benches' runs that an urgent run waits, for as long as the block lasts."""
    (folder / "urgent").mkdir(parents=True, exist_ok=True)
    marker = folder / "urgent" / f"{os.getpid()}_{threading.get_ident()}.wait"
    # locked before it is named, so that no other bench takes it for a dead one's
    fresh = marker.with_suffix(".new")
    with open(fresh, "w") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        fresh.rename(marker)
        try:
            yield
        finally:
            marker.unlink(missing_ok=True)


@contextlib.contextmanager
def simulator_slot(folder=SLOTS, count=None, urgent=False):
    """Hold one slot for the length of a run.

    The lock goes with the process, so a bench that dies frees its slots. A thread that has just
    freed one lets the others look first, so that a bench with a queue of runs cannot keep its
    slots from a bench that waits. An urgent run, one on the longest path of the sign-off run,
    takes the next free slot before any other run that waits.
    """
    count = slot_count() if count is None else count
    try:
        folder.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise SimulationError(f"simulator slots: {error}") from None
    if urgent:
        with urgent_marker(folder):
            index, handle = _take_slot(folder, count, urgent)
    else:
        pause = getattr(_freed, "at", None)
        if pause is not None:
            time.sleep(max(0.0, pause + YIELD - time.monotonic()))
        index, handle = _take_slot(folder, count, urgent)
    try:
        yield index
    finally:
        handle.close()
        _freed.at = time.monotonic()


def _take_slot(folder, count, urgent):
    while True:
        if not urgent and urgent_waiting(folder):
            time.sleep(RETRY)
            continue
        for index in range(count):
            handle = open(folder / f"{index}.lock", "w")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            return index, handle
        time.sleep(RETRY)


def raise_priority(pid):
    """Give an urgent run the CPU ahead of the sign-off's own deck runs, which take no slot.

    Only root may raise a priority, so elsewhere the run keeps the normal one and merely takes
    its slot first.
    """
    try:
        os.setpriority(os.PRIO_PROCESS, pid, URGENT_NICE)
    except (PermissionError, ProcessLookupError):
        pass


class Simulator:
    """ngspice runs in one folder: their CPU time, which of them are urgent, and stopping them."""

    def __init__(self, folder, header, netlist, vdd):
        self.folder, self.header, self.netlist, self.vdd = Path(folder), Path(header), Path(netlist), vdd
        self.cpu_seconds = {}
        self.urgent_runs = ()   # name prefixes of the runs on the sign-off run's longest path
        self.stopped = set()    # names of runs to end now and refuse to start
        self.running = {}
        self.guard = threading.Lock()
        self.slots = SLOTS

    def stop(self, names):
        """End the runs of these names that go on now, and refuse them until resume()."""
        with self.guard:
            self.stopped |= set(names)
            for name in names:
                if name in self.running:
                    self.running[name].kill()

    def resume(self, names):
        with self.guard:
            self.stopped -= set(names)

    def includes(self, levels=True):
        lines = [f'.include "{self.header}"', f'.include "{self.netlist}"']
        if levels:
            lines += [f'.include "{ROOT / level}"' for level in LEVELS]
        return "\n".join(lines)

    def simulate(self, name, body, title=None):
        """Write NAME.sp, run ngspice on it in batch mode and return the log. Any error, or a transient
        started without an operating point, raises."""
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        deck.write_text(f"* {title or name}\n{self.includes()}\n{body}\n.end\n")
        urgent = name.startswith(self.urgent_runs)
        with open(log, "w") as stream, simulator_slot(self.slots, urgent=urgent):
            with self.guard:
                if name in self.stopped:
                    raise SimulationError(f"ngspice run {name} was stopped before it started")
                process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=self.folder, stdout=stream,
                                           stderr=subprocess.STDOUT, env=os.environ | {"OMP_NUM_THREADS": "1"})
                self.running[name] = process
            if urgent:
                raise_priority(process.pid)
            # wait4 gives this run's own CPU time, also while other runs go on beside it
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
            with self.guard:
                del self.running[name]
        self.cpu_seconds[name] = usage.ru_utime
        text = log.read_text(errors="replace")
        if process.returncode != 0 or (found := ERROR.search(text)):
            where = found.group(0).strip() if process.returncode == 0 else f"exit code {process.returncode}"
            raise SimulationError(f"ngspice run {name} failed ({where}); see {log}")
        return settled_start(text, name)


class Run(Simulator):
    """One corner of a command bench: where to work and what to include."""

    def __init__(self):
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD")
                   if not os.environ.get(name)]
        if missing:
            raise SimulationError(f"not inside a sign-off run: {', '.join(missing)} unset "
                                  "(use 'signoff sim signoff/poiseclk.toml BENCH --corner tt')")
        super().__init__(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                         float(os.environ["SIGNOFF_VDD"]))
        self.corner = os.environ["SIGNOFF_CORNER"]
        self.temp = float(os.environ.get("SIGNOFF_TEMP", "27"))


# ngspice notes this fallback and carries on from wherever it stopped
PSEUDO_START = re.compile(r"^\s*Note: Transient op started", re.M)


def settled_start(text, name):
    """Refuse a run whose transient did not start from an operating point.

    Once gmin and source stepping fail, ngspice starts from a pseudo-transient, which can stop long
    before a slow node settles.
    """
    if PSEUDO_START.search(text):
        raise SimulationError(f"ngspice run {name} found no operating point and started from its "
                              "pseudo-transient fallback")
    return text


def measured(text, name):
    """The value of a .meas or print line NAME = number in a log; a failed or absent measure raises."""
    found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text)
    if not found:
        raise SimulationError(f"the measure {name} found nothing")
    return float(found[-1])
