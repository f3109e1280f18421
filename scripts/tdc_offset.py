#!/usr/bin/env python3
"""Pulse quantiser's LSB and offset under the kit's mismatch at tt, each sample at its own trim."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import tdc_bench  # noqa: E402
from model import tdc  # noqa: E402
from spicerun import Run, SimulationError  # noqa: E402

BENCH = "tdc_offset"

# Ten delays a side from 2 ns, 6.3 LSB apart, so that their fractions of an LSB fall on every tenth
# and the whole words still place the line to about a tenth of an LSB. The dead zone around zero
# is left out, as in the tdc bench's range points.
POINTS_NS = [2.0 + 0.63 * index for index in range(10)]
DELAYS = [-point * 1e-9 for point in reversed(POINTS_NS)] + [point * 1e-9 for point in POINTS_NS]

# Figures of one sample, each printed once as "name = number"
FIGURES = ["trim", "cal_count", "lsb_ps", "offset_ps", "residual_lsb", "cpu_s"]
WHOLE = ("trim", "cal_count")


def fit_line(delays, words):
    """LSB and offset of the line word = (delay - offset) / lsb through the words."""
    if len(delays) != len(words) or len(delays) < 4:
        raise SimulationError(f"{len(words)} words for {len(delays)} delays")
    order = np.argsort(delays)
    delays = np.asarray(delays, dtype=float)[order]
    words = np.asarray(words, dtype=int)[order]
    if np.any(np.abs(words) >= tdc.WORD_LIMIT):
        raise SimulationError("a word of the sweep is saturated")
    if np.any(np.diff(words) < 0):
        raise SimulationError("the words of the sweep fall as the delay rises")
    slope, intercept = np.polyfit(delays, words, 1)
    if slope <= 0:
        raise SimulationError(f"the fitted slope is {slope:.4g} words per second")
    lsb, offset = 1 / slope, -intercept / slope
    residual = float(np.max(np.abs(words - (delays - offset) / lsb)))
    return {"lsb_s": float(lsb), "offset_s": float(offset), "residual_lsb": residual}


def measure():
    """One sample inside a sign-off run: the logic's trim search, then the sweep at that trim."""
    run = Run()
    if run.corner != "tt":
        raise SimulationError(f"the mismatch samples are drawn at tt, not at {run.corner}")
    trim, counts = tdc_bench.calibrate(run)
    for code in sorted(counts):
        print(f"cal_count at trim {code}: {counts[code]}")

    # Words go out before the fit, so that a sample that cannot be fitted still shows them.
    words = tdc_bench.measure_words(run, "sweep", DELAYS, trim)
    print(f"delays_ns: {' '.join(f'{delay * 1e9:.2f}' for delay in DELAYS)}")
    print(f"words: {' '.join(str(word) for word in words)}")
    line = fit_line(DELAYS, words)

    print(f"trim = {trim}")
    print(f"cal_count = {counts[trim]}")
    print(f"lsb_ps = {line['lsb_s'] * 1e12:.3f}")
    print(f"offset_ps = {line['offset_s'] * 1e12:.3f}")
    print(f"residual_lsb = {line['residual_lsb']:.3f}")
    print(f"cpu_s = {sum(run.cpu_seconds.values()):.1f}")


def sample_figures(text, source):
    """The figures of one sample's log. Each must be printed exactly once, as a finite number."""
    if re.search(r"(?m)^tdc offset: ", text):
        raise SimulationError(f"{source}: the sample failed")
    found = {}
    for name in FIGURES:
        values = re.findall(rf"(?m)^{name} = (\S+)\s*$", text)
        if len(values) != 1:
            raise SimulationError(f"{source}: {name} printed {len(values)} times, once expected")
        try:
            value = float(values[0])
        except ValueError:
            raise SimulationError(f"{source}: {name} reads {values[0]!r}") from None
        if not math.isfinite(value) or (name in WHOLE and value != int(value)):
            raise SimulationError(f"{source}: {name} reads {values[0]!r}")
        found[name] = int(value) if name in WHOLE else value
    return found


def sample_log(folder, sample):
    return Path(folder) / "spec" / BENCH / f"tt_sample_{sample}" / "command.log"


def collect(folder, count):
    """Figures of samples 1 to count of a sign-off run folder, and the reasons of those missing."""
    found, failed = {}, []
    for sample in range(1, count + 1):
        log = sample_log(folder, sample)
        try:
            found[sample] = sample_figures(log.read_text(errors="replace"), log)
        except OSError as error:
            failed.append(f"sample {sample}: {error.strerror}: {log}")
        except SimulationError as error:
            failed.append(str(error))
    return found, failed


def spread(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise SimulationError(f"{values.size} samples, too few for a sigma")
    return {"mean": float(values.mean()), "sigma": float(values.std(ddof=1)),
            "min": float(values.min()), "max": float(values.max())}


def summary(folder, count):
    found, failed = collect(folder, count)
    print(f"{'sample':>6s} {'trim':>4s} {'cal_count':>9s} {'lsb_ps':>8s} {'offset_ps':>9s} "
          f"{'residual_lsb':>12s} {'cpu_s':>6s}")
    for sample, figures in found.items():
        print(f"{sample:6d} {figures['trim']:4d} {figures['cal_count']:9d} {figures['lsb_ps']:8.2f} "
              f"{figures['offset_ps']:9.2f} {figures['residual_lsb']:12.2f} {figures['cpu_s']:6.1f}")
    for reason in failed:
        print(f"failed: {reason}")
    if failed:
        raise SimulationError(f"{len(failed)} of {count} samples gave no figures")

    samples = list(found.values())
    print(f"samples = {len(samples)}")
    for name in ("offset_ps", "lsb_ps"):
        stem, unit = name.rsplit("_", 1)
        for key, value in spread([figures[name] for figures in samples]).items():
            print(f"{stem}_{key}_{unit} = {value:.2f}")
    print(f"trim_min = {min(figures['trim'] for figures in samples)}")
    print(f"trim_max = {max(figures['trim'] for figures in samples)}")
    print(f"residual_max_lsb = {max(figures['residual_lsb'] for figures in samples):.2f}")
    print(f"cpu_s = {sum(figures['cpu_s'] for figures in samples):.1f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("measure", help="one sample, as the command of a sign-off bench")
    reading = commands.add_parser("summary", help="figures of every sample of a sign-off run folder")
    reading.add_argument("folder", type=Path, help="the --out folder of signoff sim")
    reading.add_argument("--samples", type=int, default=30, help="samples 1 to this count")
    arguments = parser.parse_args()
    if arguments.command == "measure":
        measure()
    else:
        summary(arguments.folder, arguments.samples)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as error:
        print(f"tdc offset: {error}", file=sys.stderr)
        sys.exit(1)
