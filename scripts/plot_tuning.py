#!/usr/bin/env python3
"""Tuning curves from a ring bench run folder (tuning.csv): each band at both ends of the DAC."""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def main(folder, target):
    found = sorted(Path(folder).rglob("tuning.csv"))
    if not found:
        sys.exit(f"plot_tuning: no tuning.csv under {folder}; did the ring bench run?")
    figure, axes = plt.subplots(figsize=(7, 4))
    for path in found:
        corner = path.parent.name
        rows = list(csv.DictReader(open(path)))
        bands = sorted({int(row["band"]) for row in rows})
        for band in bands:
            points = sorted((int(row["code"]), float(row["f_mhz"])) for row in rows if int(row["band"]) == band)
            low, high = points[0][1], points[-1][1]
            axes.plot([band - 0.3, band + 0.3], [low, high], color={"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}.get(corner, "k"),
                      label=corner if band == bands[0] else None)
    axes.axhspan(500, 800, color="0.9", label="500 to 800 MHz")
    axes.set_xlabel("band (each bar: DAC code 0 to full scale)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title("Ring tuning: ring bench, schematic with wire loads")
    axes.legend()
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_tuning.py RUN_FOLDER OUTPUT.png")
    main(sys.argv[1], sys.argv[2])
