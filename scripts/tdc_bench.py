#!/usr/bin/env python3
"""tdc bench: calibration of the pulse quantiser's trim, then its transfer at that trim."""

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from model import tdc  # noqa: E402
from spicerun import Run, SimulationError, Simulator, measured  # noqa: E402

T_REF = tdc.T_REF
EDGE = 50e-12
FIRST_RISE = 11e-9       # the pre-pulse's fall at 1 ns resets the cell, so the first window opens there
SAMPLE_AHEAD = 20e-12    # raw bits are read this long before each reference fall
# fb stays high for half a period, as the divider's output does, so that after a late edge it is
# still high through the next reset. Short pulses hid a race in which that reset set first.
FB_HIGH = T_REF / 2
MAX_STEP = 200e-12
CAL_EARLY = 2e-9         # cal rises after the pre-pulse's reset, before the first window's rise
CAL_FEEDBACK = 1e-9      # feedback edges go on in calibration, and the cell must ignore them
LOGIC_DELAY = 0.3e-9     # clock to output of the logic's flops
WARM_UP = 1e-9

RAW = ["seen", "first"] + [f"lapn{bit}" for bit in reversed(range(tdc.LAP_BITS))] \
    + [f"tap{stage}" for stage in reversed(range(tdc.TAPS))]
PORTS = "ref fb cal trim5 trim4 trim3 trim2 trim1 trim0 " + " ".join(RAW) + " vdd 0"

# Delays in LSB of the fine sweep (over half a lap either side of zero), and in ns of the range points
FINE_SPAN = 6.5
FINE_STEP = 0.25
RANGE_POINTS_NS = (-8.0, -6.0, -4.0, -2.0, 2.0, 4.0, 6.0, 8.0)


class BenchError(SimulationError):
    pass


def pwl(edges, vdd, start_high=False):
    """A PWL source through (rise, fall) pairs."""
    points = [(0.0, vdd if start_high else 0.0)]
    for rise, fall in edges:
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    return "pwl(" + " ".join(f"{time:.6g} {level:.4g}" for time, level in points) + ")"


def step(at, before, after, vdd):
    """A level that moves from before to after (0 or 1) at a time, or stays at before."""
    if at is None or before == after:
        return f"{vdd * before:.4g}"
    return f"pwl(0 {vdd * before:.4g} {at:.6g} {vdd * before:.4g} {at + EDGE:.6g} {vdd * after:.4g})"


def trim_sources(trim, changes, vdd):
    lines = []
    for bit in range(tdc.TRIM_BITS):
        level = (trim >> bit) & 1
        points = [(0.0, level)]
        for at, code in changes:
            new = (code >> bit) & 1
            if new != points[-1][1]:
                points += [(at, points[-1][1]), (at + EDGE, new)]
        text = " ".join(f"{time:.6g} {vdd * value:.4g}" for time, value in points)
        lines.append(f"Vtrim{bit} trim{bit} 0 pwl({text})" if len(points) > 1 else f"Vtrim{bit} trim{bit} 0 {vdd * level:.4g}")
    return lines


def deck(run, windows, trim, cal_at=None, trim_changes=()):
    """Reference windows each with a feedback delay (None: no feedback edge), raw bits measured at
    each window's close. cal rises at cal_at, and trim_changes holds (time, trim) pairs."""
    rises = [FIRST_RISE + index * T_REF for index in range(len(windows))]
    ref = [(0.5e-9, 1e-9)] + [(rise, rise + T_REF / 2) for rise in rises]
    fb = [(rise + delay, rise + delay + FB_HIGH) for rise, delay in zip(rises, windows) if delay is not None]
    for (_, fall), (rise, _) in zip(fb, fb[1:]):
        if rise <= fall + EDGE:
            raise BenchError(f"feedback pulses overlap: a rise at {rise * 1e9:.3f} ns before the fall at {fall * 1e9:.3f} ns")
    stop = rises[-1] + T_REF / 2 + 0.3e-9
    lines = [f"Vdd vdd 0 {run.vdd}",
             f"Vref ref 0 {pwl(ref, run.vdd)}",
             f"Vfb fb 0 {pwl(fb, run.vdd)}" if fb else "Vfb fb 0 0",
             f"Vcal cal 0 {step(cal_at, 0, 1, run.vdd)}"]
    lines += trim_sources(trim, trim_changes, run.vdd)
    lines.append(f"Xtdc {PORTS} tdc")
    for index, rise in enumerate(rises):
        at = rise + T_REF / 2 - SAMPLE_AHEAD
        lines += [f".meas tran w{index}_{name} find v({name}) at={at:.6g}" for name in RAW]
    # In batch mode ngspice runs a deck with .meas lines once more after the control block, so the
    # block quits after its own run.
    # trtol=1 makes the step follow the ring's edges: at the default the ring ran on a 100 ps
    # ceiling and its period moved in whole steps, so the count stood still over several trims.
    lines += [".option method=trap trtol=1", f".tran 5p {stop:.6g} 0 {MAX_STEP:.3g}",
              ".control", "set num_threads=1", "run", "quit", ".endc"]
    return "\n".join(lines)


def raw_words(run, log, count):
    """The raw bits of each window as tdc.Raw."""
    half = run.vdd / 2
    found = []
    for index in range(count):
        level = {name: int(measured(log, f"w{index}_{name}") > half) for name in RAW}
        lapn = sum(level[f"lapn{bit}"] << bit for bit in range(tdc.LAP_BITS))
        tap = sum(level[f"tap{stage}"] << stage for stage in range(tdc.TAPS))
        found.append(tdc.Raw(level["seen"], level["first"], lapn, tap))
    return found


def measure_words(run, name, delays, trim):
    """Words of the delays given. A first window is thrown away, because the stages' inner nodes
    start from the operating point there and not from a previous stop, and it once read one high."""
    log = run.simulate(name, deck(run, [WARM_UP] + list(delays), trim), title=f"tdc windows at trim {trim}")
    return [tdc.decode(raw) for raw in raw_words(run, log, len(delays) + 1)[1:]]


def cal_count(run, name, trim):
    """One calibration period at a steady trim: cal high before the first reference rise, the
    count closed by the second and read before the fall after it."""
    log = run.simulate(name, deck(run, [CAL_FEEDBACK] * 2, trim, cal_at=CAL_EARLY),
                       title=f"tdc calibration at trim {trim}")
    raws = raw_words(run, log, 2)
    if raws[0].first:
        raise BenchError(f"{name}: calibration closed after half a period")
    if not raws[1].first:
        raise BenchError(f"{name}: calibration did not close")
    return tdc.decode_cal(raws[1])


def cal_latency(run, first_trim, second_trim):
    """The logic's sequence: cal and first_trim set just after one reference rise, with a feedback
    edge between that rise and cal and the later ones just before each rise, and second_trim on the
    rise that reads the first count. Returns the counts that the logic reads at that rise and
    CAL_LATENCY_CYCLES rises later."""
    first_read = tdc.CAL_START_CYCLES + tdc.CAL_LATENCY_CYCLES
    second_read = first_read + tdc.CAL_LATENCY_CYCLES
    rises = [FIRST_RISE + index * T_REF for index in range(second_read)]
    change = rises[first_read] + LOGIC_DELAY
    feedback = [LOGIC_DELAY / 3] + [-LOGIC_DELAY / 3] * (second_read - 1)
    log = run.simulate("cal_latency", deck(run, feedback, first_trim, cal_at=rises[0] + LOGIC_DELAY,
                                            trim_changes=[(change, second_trim)]),
                       title=f"tdc calibration from trim {first_trim} to {second_trim}")
    raws = raw_words(run, log, second_read)
    return [tdc.decode_cal(raws[index - 1]) for index in (first_read, second_read)]


def calibrate(run):
    """The logic's successive approximation: each bit from the top is kept while cal_count stays
    at or below 200 (a higher code gives more current, a shorter LSB and a higher count)."""
    trim = 0
    counts = {}
    for bit in reversed(range(tdc.TRIM_BITS)):
        trial = trim | (1 << bit)
        counts[trial] = cal_count(run, f"cal_{trial}", trial)
        if counts[trial] <= tdc.CAL_TARGET:
            trim = trial
    if trim not in counts:
        counts[trim] = cal_count(run, f"cal_{trim}", trim)
    return trim, counts


def fine_delays(lsb):
    steps = int(round(FINE_SPAN / FINE_STEP))
    return [(index * FINE_STEP + FINE_STEP / 2) * lsb for index in range(-steps, steps)]


def split(items, parts):
    return [items[index::parts] for index in range(parts)]


def side_by_side(calls, slots):
    with ThreadPoolExecutor(max(1, slots)) as pool:
        futures = [pool.submit(function, *arguments) for function, *arguments in calls]
        return [future.result() for future in futures]


def code_edges(delays, words):
    """Delays where the word steps up, midway between sweep points. A jump of more than one gives
    every word it skips the same edge, so those words get no width."""
    edges = {}
    for before, word_before, after, word_after in zip(delays, words, delays[1:], words[1:]):
        for word in range(word_before + 1, word_after + 1):
            edges[word] = (before + after) / 2
    return edges


def analyse(delays, words, lsb=None):
    """LSB, offset, worst DNL and missing codes of a sweep in steps well under one LSB. A given
    LSB sets the code widths' scale in place of the fitted one."""
    order = np.argsort(delays)
    delays = [float(delays[index]) for index in order]
    words = [int(words[index]) for index in order]
    edges = code_edges(delays, words)
    keys = sorted(edges)
    if len(keys) < 3:
        raise BenchError(f"the fine sweep gave only {len(keys)} code edges")

    # edge(word) = offset + (word - 1/2) * lsb
    x = np.array(keys, dtype=float) - 0.5
    y = np.array([edges[key] for key in keys])
    fitted, offset = np.polyfit(x, y, 1)
    widths = np.diff(y) / (fitted if lsb is None else lsb)
    missing = sorted(set(range(min(words), max(words) + 1)) - set(words))
    return {"lsb_s": float(fitted), "offset_s": float(offset), "dnl_lsb": float(np.max(np.abs(widths - 1))),
            "missing": missing, "monotonic": int(all(after >= before for before, after in zip(words, words[1:])))}


def measured_words(run, parts, trim, slots):
    calls = [(measure_words, run, f"transfer_{index}", part, trim) for index, part in enumerate(parts)]
    found = {}
    for part, words in zip(parts, side_by_side(calls, slots)):
        found.update(zip(part, words))
    return found


def transfer_at(run, trim, slots, lsb_guess=tdc.LSB_NOMINAL):
    fine = fine_delays(lsb_guess)
    points = [value * 1e-9 for value in RANGE_POINTS_NS]
    parts = split(fine, max(1, slots))
    parts[-1] = parts[-1] + points + [None]
    found = measured_words(run, parts, trim, slots)
    # The fine sweep's edges carry its dead zone, so the line comes from the range points:
    # word = (delay - offset) / lsb, fitted by least squares.
    slope, intercept = np.polyfit(points, [found[delay] for delay in points], 1)
    result = analyse(fine, [found[delay] for delay in fine], lsb=1 / slope)
    result["lsb_s"] = float(1 / slope)
    result["offset_s"] = float(-intercept / slope)
    result["trim"] = trim
    result["no_feedback_word"] = found[None]

    # every point, fine and coarse, in order of delay
    delays = sorted(delay for delay in found if delay is not None)
    words = [found[delay] for delay in delays]
    result["codes"] = [(delay, word) for delay, word in zip(delays, words)]
    result["monotonic"] = int(result["monotonic"] and all(after >= before for before, after in zip(words, words[1:])))

    line = [(delay - result["offset_s"]) / result["lsb_s"] for delay in delays]
    result["inl_lsb"] = float(max(abs(word - at) for word, at in zip(words, line)))

    # range: the farthest points of each sign whose word lies within one LSB of the fitted line
    good = [delay for delay, word in zip(delays, words)
            if abs(word - (delay - result["offset_s"]) / result["lsb_s"]) <= 1.0 and abs(word) < tdc.WORD_LIMIT]
    result["range_low_s"] = min(good)
    result["range_high_s"] = max(good)
    return result


def transfer(corner_dir, header, netlist, slots):
    """The model bench's entry: calibrate at the corner, then measure the transfer there."""
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    run = Simulator(corner_dir, header, netlist, vdd)
    trim, _ = calibrate(run)
    return transfer_at(run, trim, slots)


def device_count(netlist):
    text = Path(netlist).read_text()
    inside = False
    count = 0
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() in (".subckt", "**.subckt") and len(words) > 1 and words[1] == "tdc":
            inside = True
        elif words[0].lower() in (".ends", "**.ends"):
            inside = False
        elif inside and words[0][:1].upper() == "X":
            count += 1
    return count


def main():
    run = Run()
    slots = int(os.environ.get("POISECLK_SIMULATORS", "2"))
    trim, counts = calibrate(run)
    for code in sorted(counts):
        print(f"cal_count at trim {code}: {counts[code]}")

    # The latency run goes beside the transfer's runs: from the SAR's first trial to its result.
    first = 1 << (tdc.TRIM_BITS - 1)
    calls = [(cal_latency, run, first, trim), (transfer_at, run, trim, max(1, slots - 1))]
    read, result = side_by_side(calls, slots)
    expected = [counts[first], counts[trim]]
    latency_error = max(abs(found - want) for found, want in zip(read, expected))

    print(f"trim = {trim}")
    print(f"cal_error_counts = {counts[trim] - tdc.CAL_TARGET}")
    print(f"cal_latency_error_counts = {latency_error}")
    print(f"lsb_ps = {result['lsb_s'] * 1e12:.2f}")
    print(f"offset_ps = {result['offset_s'] * 1e12:.2f}")
    print(f"range_ns = {min(-result['range_low_s'], result['range_high_s']) * 1e9:.2f}")
    print(f"dnl_lsb = {result['dnl_lsb']:.3f}")
    print(f"inl_lsb = {result['inl_lsb']:.3f}")
    print(f"monotonic = {result['monotonic']}")
    print(f"missing_codes = {len(result['missing'])}")
    print(f"no_feedback_word = {result['no_feedback_word']}")
    print(f"devices = {device_count(run.netlist)}")
    print(f"cpu_s = {sum(run.cpu_seconds.values()):.1f}")
    print(f"missing words: {' '.join(str(word) for word in result['missing']) or 'none'}")
    print(f"latency run read {read[0]} and {read[1]} against {expected[0]} and {expected[1]}")
    for name, seconds in sorted(run.cpu_seconds.items()):
        print(f"cpu of {name}: {seconds:.1f} s")
    for delay, word in result["codes"]:
        print(f"code {delay * 1e12:9.1f} ps {word:5d}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as error:
        print(f"tdc bench: {error}", file=sys.stderr)
        sys.exit(1)
