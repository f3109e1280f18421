#!/usr/bin/env python3
"""Generates plots/phase_noise.png (phase noise by source at 800 MHz) from a model bench run folder."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import noise  # noqa: E402

LABELS = {"ring": "ring (ISF)", "reference": "reference x N^2", "rp": "Rp", "rs": "Rs and leg",
          "bias": "bias, mirror, header, DAC"}


def main(folder, target):
    found = sorted(Path(folder).rglob("phase_noise.npz"))
    if not found:
        sys.exit(f"plot_phase_noise: no phase_noise.npz under {folder}; did the model bench run at tt?")
    data = np.load(found[0])
    offsets = data["offsets_hz"]
    figure, axis = plt.subplots(figsize=(7, 4.5))
    total = np.zeros_like(offsets)
    for name, label in LABELS.items():
        key = f"l_{name}"
        if key in data:
            jitter = noise.integrated_jitter_s(offsets, data[key]) * 1e12
            axis.semilogx(offsets, data[key], label=f"{label}, {jitter:.2f} ps")
            total += 10 ** (data[key] / 10)
    axis.semilogx(offsets, 10 * np.log10(total), "k--", linewidth=1, label="sum of the sources shown")
    limit_cycle = noise.band_rms_s(data["errors_s"]) * 1e12
    missing = "" if "l_ring" in data else ", ring not included yet"
    axis.set_title(f"Model at tt, N = 16: closed-loop phase noise by source{missing}\n"
                   f"integral path's limit cycle {limit_cycle:.2f} ps rms (cycle run, not shown)", fontsize=9)
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    figure.text(0.01, 0.01, "Estimate from simulated sensitivities and device noise; the tangential ISF neglects "
                "amplitude-to-phase coupling.", fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=120)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_phase_noise.py RUN_FOLDER plots/phase_noise.png")
    main(sys.argv[1], sys.argv[2])
