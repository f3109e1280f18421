import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import loop_deck  # noqa: E402
import relock_bench  # noqa: E402
from preset import Preset  # noqa: E402
from spicerun import SimulationError  # noqa: E402

PS = 1e-12
PERIOD = relock_bench.PERIOD


def vector_width(path, name):
    found = re.search(rf"\b(?:input|output)\s+wire\s+\[(\d+):0\]\s+{name}\b", Path(path).read_text())
    assert found, name
    return int(found.group(1)) + 1


def bridged(text, model):
    line = next(one for one in text.splitlines() if one.split()[-1] == model and one.startswith("A"))
    lists = re.findall(r"\[([^\]]*)\]", line)
    return [one.split() for one in lists]


def test_relock_container_lists_match_the_wrapper():
    text = relock_bench.cosim("/abs/relock.vvp", 1.8)
    inputs, outputs = bridged(text, "ctrl_logic")
    assert len(inputs) == vector_width(ROOT / "tb/relock_cosim.sv", "control")
    wrapper = ROOT / "tb/relock_cosim.sv"
    assert len(outputs) == vector_width(wrapper, "status_high") + vector_width(wrapper, "status_low")


def test_container_ports_fit_the_icarus_shim():
    """ngspice's Icarus shim keeps each port's value in 32 bits; a change in a wider port never
    leaves its output loop, and the deck hangs with no message."""
    for wrapper in sorted((ROOT / "tb").glob("*_cosim.sv")):
        widths = [int(high) - int(low) + 1 for high, low in
                  re.findall(r"\b(?:input|output)\s+wire\s+\[(\d+):(\d+)\]", wrapper.read_text())]
        assert widths, wrapper.name
        assert max(widths) <= 32, wrapper.name


def test_loop_container_lists_match_the_wrapper():
    text = loop_deck.cosim("/abs/loop.vvp", 1.8, 0x7BF)
    inputs, outputs = bridged(text, "integ_logic")
    assert len(inputs) == vector_width(ROOT / "tb/loop_cosim.sv", "control")
    assert len(outputs) == vector_width(ROOT / "tb/loop_cosim.sv", "status")


def test_core_instance_has_every_port_of_the_core():
    text = (ROOT / "spice/poiseclk_core.spice").read_text()
    header = re.search(r"^\.subckt poiseclk_core(.*?)\n(?!\+)", text, re.S | re.M).group(1)
    ports = header.replace("+", " ").split()
    lines = loop_deck.core_instance(None).splitlines()
    instance = " ".join(line for line in lines if line.startswith(("Xcore", "+"))).replace("+", " ").split()
    assert instance[0] == "Xcore" and instance[-1] == "poiseclk_core"
    assert len(instance) - 2 == len(ports)


def test_core_instance_starts_the_quantiser_from_its_reset():
    for text in (loop_deck.core_instance(None), loop_deck.core_instance(25, 1.8)):
        assert ".ic v(xcore.xtdc.rstb)=0" in text.splitlines()


def test_core_instance_drives_trim_and_cal_when_given():
    text = loop_deck.core_instance(37, 1.8)
    assert "Vcal cal 0 0" in text
    assert "Vtrim5 trim5 0 1.8" in text and "Vtrim4 trim4 0 0" in text and "Vtrim0 trim0 0 1.8" in text
    with pytest.raises(ValueError):
        loop_deck.quantiser_sources(64, 1.8)


def test_edge_errors_mark_edges_without_a_near_feedback_edge():
    ref = np.arange(6) * PERIOD
    fb = np.array([3 * PERIOD + 30 * PS, 4 * PERIOD - 20 * PS, 5 * PERIOD + 0.6 * PERIOD])
    errors = relock_bench.edge_errors(ref, fb)
    assert np.isnan(errors[:3]).all()
    assert errors[3] == pytest.approx(30 * PS)
    assert errors[4] == pytest.approx(-20 * PS)
    assert np.isnan(errors[5])
    assert np.isnan(relock_bench.edge_errors(ref, np.array([]))).all()


def test_settle_cycles_counts_to_the_last_edge_outside():
    errors = np.array([np.nan, 200, -80, 40, 60, 10, -10, 5, 0, 1, 2, 3, 4, 5]) * PS
    assert relock_bench.settle_cycles(errors, tail=5) == 5
    assert relock_bench.settle_cycles(np.zeros(8), tail=5) == 0
    assert relock_bench.settle_cycles(np.append(np.zeros(8), 60 * PS), tail=5) is None
    with pytest.raises(SimulationError, match="fewer"):
        relock_bench.settle_cycles(np.zeros(3), tail=5)


def test_stored_code_puts_the_ring_one_percent_fast():
    preset = Preset(band=12, code=1975, ring_hz=799e6, hz_per_code=25e3, ring_hz_pump_on=800e6,
                    shift_fine_codes=-40.0, drift_lsb=0.1)
    assert relock_bench.stored_code(preset) == 1975 + 320
    with pytest.raises(SimulationError, match="outside"):
        relock_bench.stored_code(Preset(band=12, code=3900, ring_hz=8e8, hz_per_code=25e3, ring_hz_pump_on=8e8,
                                        shift_fine_codes=0.0, drift_lsb=0.0))


def test_bus_value_reads_the_top_bit_first():
    high = (np.array([0.0, 1.0]), np.full(2, 1.8))
    low = (np.array([0.0, 1.0]), np.zeros(2))
    waves = {"state2": high, "state1": low, "state0": high}
    assert list(relock_bench.bus_value(waves, relock_bench.STATE_BITS, np.array([0.5]), 1.8)) == [5]
