import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import measure  # noqa: E402
import pfd_handover as bench  # noqa: E402
from spicerun import ROOT, SimulationError  # noqa: E402

VDD = 1.8
STEP = 10e-12


def square(t, rises, width):
    """A 0/VDD trace high for width after each rise, with 20 ps ramps."""
    v = np.zeros_like(t)
    for rise in rises:
        v = np.maximum(v, VDD * np.clip(np.minimum((t - rise) / 20e-12, (rise + width - t) / 20e-12 + 1), 0, 1))
    return v


def waves_for(pairing):
    """Traces of a whole run, each skew's PFD pulsing as pairing (late, slipped) gives."""
    t = np.arange(0, bench.rising(bench.READ_CYCLES[-1] + 2), STEP)
    edges = [bench.rising(index) for index in range(bench.READ_CYCLES[-1] + 2)]
    release = bench.rising(bench.TRACK_EDGE) + 10.3e-9
    waves = {"ref": (t, square(t, edges, bench.PERIOD / 2)),
             "pfd_clr": (t, np.where(t < release, VDD, 0.0))}
    reset = 150e-12
    for name, skew in bench.SKEWS.items():
        if pairing == "slipped" and skew > 0:
            up_width, dn_width = reset, bench.PERIOD - skew + reset
        else:
            up_width, dn_width = max(skew, 0) + reset, max(-skew, 0) + reset
        on = [edge for edge in edges if edge > release]
        waves[f"up_{name}"] = (t, square(t, on, up_width))
        waves[f"dn_{name}"] = (t, square(t, [edge - max(-skew, 0) for edge in on], dn_width))
    return waves


def test_correct_pairing_gives_the_skew_share():
    result = bench.shares(waves_for("paired"), VDD)
    assert result["release_ns"] == pytest.approx(10.3, abs=0.02)
    for name, skew in bench.SKEWS.items():
        assert result[name]["error_pct"] == pytest.approx(0, abs=0.05)
    assert result["late_3"]["up_pct"] == pytest.approx(15.75, abs=0.05)


def test_a_slipped_pfd_reads_as_a_standing_dn():
    result = bench.shares(waves_for("slipped"), VDD)
    assert result["late_1p5"]["dn_pct"] == pytest.approx(93.25, abs=0.05)
    assert abs(result["late_1p5"]["error_pct"]) > 90


def test_the_clear_must_fall_once():
    waves = waves_for("paired")
    t, _ = waves["pfd_clr"]
    waves["pfd_clr"] = (t, np.full_like(t, VDD))
    with pytest.raises(measure.MeasureError):
        bench.shares(waves, VDD)
    waves["pfd_clr"] = (t, np.where((t < 30e-9) | ((t > 40e-9) & (t < 50e-9)), VDD, 0.0))
    with pytest.raises(SimulationError, match="fell 2 times"):
        bench.shares(waves, VDD)


def test_high_time_interpolates_the_crossings():
    t = np.array([0.0, 1e-9, 2e-9, 3e-9])
    v = np.array([0.0, VDD, VDD, 0.0])
    assert bench.high_time(t, v, VDD / 2, 0.0, 3e-9) == pytest.approx(2e-9)
    assert bench.high_time(t, v, VDD / 2, 1.5e-9, 3e-9) == pytest.approx(1e-9)


def test_the_container_compiles_around_the_product_logic(tmp_path):
    image = tmp_path / "handover.vvp"
    sources = [ROOT / "tb/handover_cosim.sv", *sorted((ROOT / "rtl").glob("*.sv"))]
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)], check=True, capture_output=True)
    assert image.stat().st_size > 0
