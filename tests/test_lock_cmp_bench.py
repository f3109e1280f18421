import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import lock_cmp_bench  # noqa: E402
from spicerun import SimulationError  # noqa: E402

PS = 1e-12

# Tail of a passing log at tt (signoff sim lock_cmp, tt)
PASSING = """\
No. of Data Rows : 1173
lock_cmp: brackets at most 0.891 ps wide, 6 runs
threshold_ref_early_ps = 4.1970350000e+01
threshold_fb_early_ps = 4.2584500000e+01
threshold_ps = 4.1970350000e+01
threshold_ps = 4.2584500000e+01
ngspice-45 done
"""


def test_both_signs_and_the_lower_for_the_model():
    figures = lock_cmp_bench.parse(PASSING)
    assert figures["threshold_ref_early_s"] == pytest.approx(41.97035 * PS)
    assert figures["threshold_fb_early_s"] == pytest.approx(42.5845 * PS)
    assert figures["threshold_s"] == figures["threshold_ref_early_s"]
    assert figures["resolution_s"] == pytest.approx(0.891 * PS)
    assert figures["runs"] == 6


def test_lower_sign_is_taken_either_way():
    text = PASSING.replace("4.1970350000e+01", "4.4000000000e+01")
    assert lock_cmp_bench.parse(text)["threshold_s"] == pytest.approx(42.5845 * PS)


@pytest.mark.parametrize("line", [
    "lock_cmp: wide not settled at ref's falling edge, skews 4.1E-11 and 3.4E-11 s",
    "lock_cmp: wide does not change between 20 and 76 ps at the source",
    "lock_cmp: an edge was not found at skews 4.1E-11 and 3.4E-11 s",
])
def test_a_failure_line_raises_even_with_figures(line):
    with pytest.raises(SimulationError, match="lock_cmp: "):
        lock_cmp_bench.parse(line + "\n" + PASSING)


@pytest.mark.parametrize("name", ["threshold_ref_early_ps", "threshold_fb_early_ps"])
def test_a_missing_sign_raises(name):
    text = "\n".join(line for line in PASSING.splitlines() if not line.startswith(name))
    with pytest.raises(SimulationError, match=name):
        lock_cmp_bench.parse(text)


def test_a_missing_bracket_line_raises():
    text = "\n".join(line for line in PASSING.splitlines() if "brackets" not in line)
    with pytest.raises(SimulationError, match="bracket"):
        lock_cmp_bench.parse(text)


@pytest.mark.parametrize("value", ["nan", "-4.2e+01", "0.0"])
def test_a_figure_that_is_no_threshold_raises(value):
    text = PASSING.replace("threshold_fb_early_ps = 4.2584500000e+01", f"threshold_fb_early_ps = {value}")
    with pytest.raises(SimulationError):
        lock_cmp_bench.parse(text)


def test_an_unparsed_value_raises():
    text = PASSING.replace("threshold_fb_early_ps = 4.2584500000e+01", "threshold_fb_early_ps = 4.2x")
    with pytest.raises(SimulationError, match="not a number"):
        lock_cmp_bench.parse(text)


def test_empty_log_raises():
    with pytest.raises(SimulationError):
        lock_cmp_bench.parse("")


def test_deck_body_drops_title_and_end_only():
    body = lock_cmp_bench.deck_body(lock_cmp_bench.DECK.read_text())
    assert not body.splitlines()[0].startswith("* poiseclk lock_cmp")
    assert body.rstrip().endswith(".endc")
    assert "Xcmp up dn wide vdd 0 lock_cmp" in body


def test_deck_without_title_or_end_raises():
    with pytest.raises(SimulationError, match="title"):
        lock_cmp_bench.deck_body(".param a = 1\n.end\n")
    with pytest.raises(SimulationError, match=".end"):
        lock_cmp_bench.deck_body("* title\n.param a = 1\n")
