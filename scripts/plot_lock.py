#!/usr/bin/env python3
"""Lock transient and step comparison plot from a loop bench run folder (lock.npz, step_comparison.npz)."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def found_file(folder, name):
    found = sorted(Path(folder).rglob(name))
    if not found:
        sys.exit(f"plot_lock: no {name} under {folder}; did the loop bench run?")
    return np.load(found[0])


def main(folder, target):
    data = found_file(folder, "lock.npz")
    steps = found_file(folder, "step_comparison.npz")
    ref, errors, t, vp = data["ref"], data["errors"], data["t"], data["vp"]
    start = ref[0]

    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(7, 7.5))

    # late restart on transistors
    top.plot((ref - start) * 1e9, errors * 1e12, "o-", markersize=3)
    top.axhspan(-50, 50, color="tab:green", alpha=0.15, label="lock window")
    top.set_ylabel("phase error (ps)")
    top.set_xlabel("time from the first compared reference edge (ns)")
    top.set_title("restart 300 ps late", fontsize=9)
    top.legend(loc="upper right")
    top.grid(True, alpha=0.3)
    twin = top.twinx()
    keep = t >= start - 20e-9
    twin.plot((t[keep] - start) * 1e9, vp[keep], color="tab:gray", linewidth=0.6)
    twin.set_ylabel("vp (V)", color="tab:gray")

    # steps from lock, model over transistors
    for axis, name, title in ((middle, "phase", "300 ps phase step from lock"),
                              (bottom, "frequency", "0.2% reference frequency step from lock")):
        transistors = steps[f"{name}_transistors"] * 1e12
        model = steps[f"{name}_model"] * 1e12
        cycles = np.arange(transistors.size)
        axis.plot(cycles, transistors, "o-", markersize=3, label="transistors")
        axis.plot(cycles[:model.size], model, "s--", markersize=3, label="model")
        axis.set_ylabel("phase error (ps)")
        axis.set_title(title, fontsize=9)
        axis.legend(loc="upper right")
        axis.grid(True, alpha=0.3)
    bottom.set_xlabel("reference cycle after the step")

    figure.suptitle("Closed loop: loop bench, tt, N = 16, schematic")
    figure.tight_layout()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_lock.py RUN_FOLDER OUTPUT.png")
    main(sys.argv[1], sys.argv[2])
