import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import tdc_offset  # noqa: E402
from spicerun import SimulationError  # noqa: E402

# Two samples of a sign-off run folder, as signoff sim left them
CASE = HERE / "cases" / "tdc_offset"
SCRIPT = ROOT / "scripts" / "tdc_offset.py"


def sample_text(sample):
    return tdc_offset.sample_log(CASE, sample).read_text()


def case_copy(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASE, folder)
    return folder


def summary(folder, samples):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    return subprocess.run([sys.executable, str(SCRIPT), "summary", str(folder), "--samples", str(samples)],
                          cwd=ROOT, capture_output=True, text=True, env=environment)


def printed(text):
    return {name: float(value) for name, _, value in
            (line.partition(" = ") for line in text.splitlines() if " = " in line)}


# one sample's log
def test_figures_of_a_sample():
    found = tdc_offset.sample_figures(sample_text(1), "sample 1")
    assert found == {"trim": 20, "cal_count": 200, "lsb_ps": 99.445, "offset_ps": 19.889,
                     "residual_lsb": 0.748, "cpu_s": 101.0}
    assert isinstance(found["trim"], int)


def test_other_lines_are_not_figures():
    # "cal_count at trim 16: 191" and the words must not be read as figures
    found = tdc_offset.sample_figures(sample_text(2), "sample 2")
    assert found["cal_count"] == 200 and found["trim"] == 25


@pytest.mark.parametrize("old, new", [
    ("offset_ps = 14.897\n", ""),
    ("offset_ps = 14.897\n", "offset_ps = 14.897\noffset_ps = 15.1\n"),
    ("offset_ps = 14.897", "offset_ps = nan"),
    ("offset_ps = 14.897", "offset_ps = 14.8.97"),
    ("offset_ps = 14.897", "offset_ps = 14.897ps"),
    ("trim = 25", "trim = 25.5"),
    ("cpu_s = 90.8", "cpu_s = inf"),
])
def test_garbled_sample_fails(old, new):
    text = sample_text(2)
    assert old in text
    with pytest.raises(SimulationError):
        tdc_offset.sample_figures(text.replace(old, new), "sample 2")


def test_failed_sample_fails():
    text = sample_text(2) + "tdc offset: ngspice run sweep failed (exit code 1)\n"
    with pytest.raises(SimulationError, match="failed"):
        tdc_offset.sample_figures(text, "sample 2")


def test_cut_log_fails():
    text = sample_text(2)
    with pytest.raises(SimulationError):
        tdc_offset.sample_figures(text[:text.index("offset_ps")], "sample 2")


# every sample of a run folder
def test_summary_of_the_case():
    result = summary(CASE, 2)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = printed(result.stdout)
    assert figures["samples"] == 2
    assert figures["offset_mean_ps"] == pytest.approx(17.39, abs=0.01)
    assert figures["offset_sigma_ps"] == pytest.approx(3.53, abs=0.01)
    assert figures["offset_min_ps"] == pytest.approx(14.90, abs=0.01)
    assert figures["offset_max_ps"] == pytest.approx(19.89, abs=0.01)
    assert figures["lsb_mean_ps"] == pytest.approx(99.38, abs=0.01)
    assert figures["trim_min"] == 20 and figures["trim_max"] == 25
    assert figures["cpu_s"] == pytest.approx(191.8)


def test_missing_sample_fails():
    result = summary(CASE, 3)
    assert result.returncode == 1
    assert "sample 3" in result.stdout
    assert "offset_mean_ps" not in result.stdout


def test_one_garbled_sample_fails_the_summary(tmp_path):
    folder = case_copy(tmp_path)
    log = tdc_offset.sample_log(folder, 1)
    log.write_text(log.read_text().replace("lsb_ps = 99.445", "lsb_ps = -"))
    result = summary(folder, 2)
    assert result.returncode == 1
    assert "lsb_ps" in result.stdout
    assert "offset_mean_ps" not in result.stdout


def test_one_sample_gives_no_sigma():
    with pytest.raises(SimulationError):
        tdc_offset.spread([1.0])


def test_measure_outside_signoff_fails():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(SCRIPT), "measure"], cwd=ROOT, capture_output=True,
                            text=True, env=environment)
    assert result.returncode == 1
    assert "not inside a sign-off run" in result.stderr


# line through the sweep's words
def test_line_of_ideal_words():
    lsb, offset = 98e-12, 17e-12
    delays = np.array(tdc_offset.DELAYS)
    words = np.round((delays - offset) / lsb).astype(int)
    line = tdc_offset.fit_line(list(delays), list(words))
    assert line["lsb_s"] == pytest.approx(lsb, rel=2e-3)
    assert line["offset_s"] == pytest.approx(offset, abs=3e-12)
    assert line["residual_lsb"] <= 0.5 + 1e-9


def test_delays_cover_every_tenth_of_an_lsb():
    fractions = sorted(round(point * 10, 6) % 1 for point in tdc_offset.POINTS_NS)
    assert fractions == pytest.approx([index / 10 for index in range(10)], abs=1e-6)


@pytest.mark.parametrize("change", ["saturated", "falling", "short"])
def test_bad_words_fail(change):
    delays = list(tdc_offset.DELAYS)
    words = [int(round(delay / 100e-12)) for delay in delays]
    if change == "saturated":
        words[-1] = 127
    elif change == "falling":
        words[5], words[6] = words[6], words[5]
    else:
        words = words[:-1]
    with pytest.raises(SimulationError):
        tdc_offset.fit_line(delays, words)
