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


@contextlib.contextmanager
def simulator_slot(folder=SLOTS, count=None):
    """Hold one slot for the length of a run.

    The lock goes with the process, so a bench that dies frees its slots. A thread that has just
    freed one lets the others look first, so that a bench with a queue of runs cannot keep its
    slots from a bench that waits.
    """
    count = slot_count() if count is None else count
    try:
        folder.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise SimulationError(f"simulator slots: {error}") from None
    pause = getattr(_freed, "at", None)
    if pause is not None:
        time.sleep(max(0.0, pause + YIELD - time.monotonic()))
    while True:
        for index in range(count):
            handle = open(folder / f"{index}.lock", "w")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            try:
                yield index
            finally:
                handle.close()
                _freed.at = time.monotonic()
            return
        time.sleep(RETRY)


class Run:
    """One corner of a command bench: where to work and what to include."""

    def __init__(self):
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD")
                   if not os.environ.get(name)]
        if missing:
            raise SimulationError(f"not inside a sign-off run: {', '.join(missing)} unset "
                                  "(use 'signoff sim signoff/poiseclk.toml BENCH --corner tt')")
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.corner = os.environ["SIGNOFF_CORNER"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
        self.cpu_seconds = {}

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
        with open(log, "w") as stream, simulator_slot():
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=self.folder, stdout=stream,
                                       stderr=subprocess.STDOUT, env=os.environ | {"OMP_NUM_THREADS": "1"})
            # wait4 gives this run's own CPU time, also while other runs go on beside it
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
        self.cpu_seconds[name] = usage.ru_utime
        text = log.read_text(errors="replace")
        if process.returncode != 0 or (found := ERROR.search(text)):
            where = found.group(0).strip() if process.returncode == 0 else f"exit code {process.returncode}"
            raise SimulationError(f"ngspice run {name} failed ({where}); see {log}")
        return settled_start(text, name)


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
