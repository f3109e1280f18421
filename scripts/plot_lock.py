#!/usr/bin/env python3
"""Lock transient plot from a loop bench run folder (lock.npz)."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main(folder, target):
    found = sorted(Path(folder).rglob("lock.npz"))
    if not found:
        sys.exit(f"plot_lock: no lock.npz under {folder}; did the loop bench run?")
    data = np.load(found[0])
    ref, errors, t, vp = data["ref"], data["errors"], data["t"], data["vp"]
    start = ref[0]

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    top.plot((ref - start) * 1e9, errors * 1e12, "o-", markersize=3)
    top.axhspan(-50, 50, color="tab:green", alpha=0.15, label="lock window")
    top.set_ylabel("phase error (ps)")
    top.legend(loc="upper right")
    top.grid(True, alpha=0.3)
    keep = t >= start - 20e-9
    bottom.plot((t[keep] - start) * 1e9, vp[keep], linewidth=0.8)
    bottom.set_ylabel("vp (V)")
    bottom.set_xlabel("time from the first compared reference edge (ns)")
    bottom.grid(True, alpha=0.3)
    figure.suptitle("Closed loop on transistors from a restart 300 ps late: loop bench, tt, N = 16, schematic")
    figure.tight_layout()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_lock.py RUN_FOLDER OUTPUT.png")
    main(sys.argv[1], sys.argv[2])
