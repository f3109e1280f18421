#!/usr/bin/env python3
"""Relock time against the quantiser's LSB, with the logic's steps set for 100 ps."""

import dataclasses
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import sequence  # noqa: E402
from model.plant import LoopParameters  # noqa: E402

LSB_PS = (70, 80, 90, 95, 100, 105, 110, 120, 130)


def worst_relock_us(parameters, n=16):
    return max(sequence.relock_time_us(parameters, n, error) for error in (0.01, -0.01))


def main():
    for corner in ("tt", "ss", "ff"):
        base = LoopParameters.corner(corner)
        row = []
        for lsb in LSB_PS:
            try:
                row.append(f"{lsb}:{worst_relock_us(dataclasses.replace(base, pulse_lsb_s=lsb * 1e-12)):.2f}")
            except sequence.NoLock:
                row.append(f"{lsb}:none")
        print(corner, " ".join(row))


if __name__ == "__main__":
    main()
