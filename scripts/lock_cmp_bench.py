"""Lock comparator's threshold from benches/lock_cmp.sp, for the model bench at its own corner."""

import os
import re
import subprocess
from pathlib import Path

from spicerun import ROOT, SimulationError, simulator_slot

DECK = ROOT / "benches" / "lock_cmp.sp"
FIGURE = re.compile(r"(?m)^\s*(threshold_ref_early_ps|threshold_fb_early_ps)\s*=\s*(\S+)\s*$")
BRACKETS = re.compile(r"(?m)^lock_cmp: brackets at most (\S+) ps wide, (\d+) runs\s*$")
FAILURE = re.compile(r"(?m)^lock_cmp: (?!brackets).*$")


def deck_body(text):
    """The deck without its title line and closing .end, to go after the header and the netlist."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise SimulationError("benches/lock_cmp.sp has no title line")
    body = lines[1:]
    while body and not body[-1].strip():
        body.pop()
    if not body or body[-1].strip().lower() != ".end":
        raise SimulationError("benches/lock_cmp.sp does not close with .end")
    return "\n".join(body[:-1])


def parse(text):
    """Both signs' thresholds in seconds from the deck's log; anything short of both raises."""
    failure = FAILURE.search(text)
    if failure:
        raise SimulationError(failure.group(0))
    found = {}
    for name, value in FIGURE.findall(text):
        if name in found:
            raise SimulationError(f"lock_cmp: {name} printed twice")
        try:
            found[name] = float(value) * 1e-12
        except ValueError:
            raise SimulationError(f"lock_cmp: {name} = {value} is not a number") from None
    missing = {"threshold_ref_early_ps", "threshold_fb_early_ps"} - set(found)
    if missing:
        raise SimulationError(f"lock_cmp: {', '.join(sorted(missing))} not in the log")
    brackets = BRACKETS.search(text)
    if not brackets:
        raise SimulationError("lock_cmp: the bracket line is not in the log")
    ref_early, fb_early = found["threshold_ref_early_ps"], found["threshold_fb_early_ps"]
    if not (ref_early > 0 and fb_early > 0):
        raise SimulationError(f"lock_cmp: thresholds {ref_early:.3g} and {fb_early:.3g} s are not positive")
    # The model's comparator is symmetric, and the lower sign is the one a settled loop trips first.
    return {"threshold_s": min(ref_early, fb_early),
            "threshold_ref_early_s": ref_early,
            "threshold_fb_early_s": fb_early,
            "resolution_s": float(brackets.group(1)) * 1e-12,
            "runs": int(brackets.group(2))}


def threshold(corner_dir, header, netlist, slots):
    """Run the deck at the header's corner in corner_dir and return its thresholds and CPU time.

    slots is the number of simulator slots to look in, or None for all of them.
    """
    folder = Path(corner_dir)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "lock_cmp.sp"
    log = folder / "lock_cmp.log"
    # Sign-off runs the deck in ngspice's HSPICE compatibility mode, and without it the threshold
    # came out about 10 ps higher at tt, so the mode is set here for the same figure.
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\n")
    deck.write_text(f"* lock comparator threshold\n.include \"{header}\"\n.include \"{netlist}\"\n"
                    f"{deck_body(DECK.read_text())}\n.end\n")
    with open(log, "w") as stream, simulator_slot(count=slots):
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=stream,
                                   stderr=subprocess.STDOUT, env=os.environ | {"OMP_NUM_THREADS": "1"})
        _, status, usage = os.wait4(process.pid, 0)
    text = log.read_text(errors="replace")
    code = os.waitstatus_to_exitcode(status)
    if code != 0:
        failure = FAILURE.search(text)
        raise SimulationError(f"lock_cmp deck exited with {code}"
                              f"{': ' + failure.group(0) if failure else ''}; see {log}")
    if not re.search(r"(?m)^Note: Compatibility modes selected: hs a\s*$", text):
        raise SimulationError(f"lock_cmp: ngspice did not run in the hs a compatibility mode; see {log}")
    figures = parse(text)
    figures["cpu_s"] = usage.ru_utime
    return figures
