import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import tdc_bench  # noqa: E402
from model import sequence, tdc  # noqa: E402
from spicerun import SimulationError  # noqa: E402

RTL = ROOT / "rtl" / "tdc_decode.sv"
PS = 1e-12

BENCH = """\
`timescale 1ns / 1ps
module tdc_decode_tb;
    logic clk_ref = 1'b1;
    logic rst_n = 1'b1;
    logic [12:0] raw;
    logic signed [7:0] word;
    logic [8:0] cal_count;
    integer value;

    tdc_decode dut (.clk_ref(clk_ref), .rst_n(rst_n), .seen(raw[12]), .first(raw[11]),
                    .lapn(raw[10:5]), .tap(raw[4:0]), .word(word), .cal_count(cal_count));

    initial begin
        #1 rst_n = 1'b0;
        #1 rst_n = 1'b1;
        for (value = 0; value < 8192; value = value + 1) begin
            raw = value[12:0];
            #1 clk_ref = 1'b0;
            #1 clk_ref = 1'b1;
            $display("%0d %0d %0d", value, word, cal_count);
        end
        $finish;
    end
endmodule
"""


def run(command, cwd, env=None):
    return subprocess.run(command, cwd=cwd, env=env, capture_output=True, text=True)


# Decoder against its mirror

def test_decoder_matches_the_model_for_every_raw_word(tmp_path):
    (tmp_path / "tb.sv").write_text(BENCH)
    build = run(["iverilog", "-g2012", "-o", "tb.vvp", str(RTL), "tb.sv"], tmp_path)
    assert build.returncode == 0, build.stderr
    result = run(["vvp", "-n", "tb.vvp"], tmp_path)
    assert result.returncode == 0, result.stderr
    rows = [line.split() for line in result.stdout.splitlines() if re.fullmatch(r"\d+ -?\d+ \d+", line.strip())]
    assert len(rows) == 8192
    for value, word, count in rows:
        raw = tdc.Raw.from_bits(int(value))
        assert (int(word), int(count)) == (tdc.decode(raw), tdc.decode_cal(raw)), raw


def test_decoder_before_the_first_capture(tmp_path):
    bench = BENCH.replace("#1 rst_n = 1'b1;", "#1 $display(\"reset %0d %0d\", word, cal_count);\n        rst_n = 1'b1;")
    (tmp_path / "tb.sv").write_text(bench)
    assert run(["iverilog", "-g2012", "-o", "tb.vvp", str(RTL), "tb.sv"], tmp_path).returncode == 0
    result = run(["vvp", "-n", "tb.vvp"], tmp_path)
    assert "reset 127 511" in result.stdout


def test_decoder_synthesises(tmp_path):
    env = dict(os.environ, TMPDIR="/tmp")
    result = run(["yosys", "-p", f"read_slang {RTL}; synth -top tdc_decode; check -assert; stat"], tmp_path, env)
    assert result.returncode == 0, result.stdout[-2000:]
    assert not re.search(r"\$_?DLATCH|\$dlatch", result.stdout, re.IGNORECASE)


# Model mirror

@pytest.mark.parametrize("steps", [0, 1, 5, 9, 10, 11, 20, 99, 127, 200, 400, 629, 630])
def test_steps_survive_encoding(steps):
    assert tdc.steps_of(tdc.encode_steps(steps)) == steps


@pytest.mark.parametrize("lsbs", [-130, -127, -12, -1, 0, 1, 3, 11, 126, 127, 200])
def test_word_rounds_and_saturates(lsbs):
    delay = (lsbs + 0.3) * tdc.LSB_NOMINAL
    assert tdc.decode(tdc.encode(delay)) == max(-tdc.WORD_LIMIT, min(tdc.WORD_LIMIT, lsbs))


def test_no_feedback_edge_reads_full_scale():
    assert tdc.decode(tdc.encode(None)) == tdc.WORD_LIMIT


def test_calibration_count():
    assert tdc.decode_cal(tdc.encode_cal()) == tdc.CAL_TARGET
    assert tdc.decode_cal(tdc.encode_cal(lsb=35 * PS)) == tdc.CAL_LIMIT
    assert tdc.decode_cal(tdc.encode_steps(150, seen=0, first=0)) == tdc.CAL_LIMIT


def test_raw_bits_round_trip():
    for value in range(0, 1 << 13, 37):
        assert tdc.Raw.from_bits(value).bits() == value


def test_calibration_latency_agrees_everywhere():
    text = (ROOT / "rtl" / "tdc_calibrate.sv").read_text()
    rtl = int(re.search(r"LATENCY_CYCLES\s*=\s*(\d+)", text).group(1))
    start = int(re.search(r"START_CYCLES\s*=\s*(\d+)", text).group(1))
    assert rtl == tdc.CAL_LATENCY_CYCLES == sequence.CAL_LATENCY_CYCLES
    assert start == tdc.CAL_START_CYCLES == sequence.CAL_START_CYCLES


def test_loaded_transfer_follows_the_codes():
    result = {"lsb_s": 100 * PS, "offset_s": 0.0, "trim": 20,
              "codes": [(delay * PS, int(np.floor(delay / 100 + 0.5))) for delay in range(-1000, 1001, 25)]}
    word = tdc.load_transfer(result)
    assert word(310 * PS) == 3
    assert word(-240 * PS) == -2
    assert word(5e-9) == 50
    assert word(20e-9) == tdc.WORD_LIMIT
    assert word(None) == tdc.WORD_LIMIT


# Bench parsing and analysis

def fake_log(raws):
    lines = []
    for index, raw in enumerate(raws):
        levels = {"seen": raw.seen, "first": raw.first}
        levels.update({f"lapn{bit}": (raw.lapn >> bit) & 1 for bit in range(tdc.LAP_BITS)})
        levels.update({f"tap{stage}": (raw.tap >> stage) & 1 for stage in range(tdc.TAPS)})
        lines += [f"w{index}_{name:<16}=  {1.8 * level + 0.01:.6e}" for name, level in levels.items()]
    return "\n".join(lines)


class FakeRun:
    vdd = 1.8


def test_raw_words_read_back_the_log():
    raws = [tdc.encode(delay * PS) for delay in (-730, 40, 1260)] + [tdc.encode_cal()]
    assert tdc_bench.raw_words(FakeRun(), fake_log(raws), len(raws)) == raws


def test_raw_words_refuse_a_missing_measure():
    raws = [tdc.encode(100 * PS)]
    with pytest.raises(SimulationError):
        tdc_bench.raw_words(FakeRun(), fake_log(raws), 2)


def test_analysis_of_an_ideal_sweep():
    delays = [(index + 0.5) * 25 * PS + 7 * PS for index in range(-44, 44)]
    words = [tdc.decode(tdc.encode(delay, offset=7 * PS)) for delay in delays]
    result = tdc_bench.analyse(delays, words)
    assert result["lsb_s"] == pytest.approx(100 * PS, rel=0.02)
    assert result["offset_s"] == pytest.approx(7 * PS, abs=13 * PS)
    assert result["dnl_lsb"] <= 0.25 + 1e-9
    assert result["missing"] == [] and result["monotonic"] == 1


def test_analysis_finds_a_dead_zone_and_a_reversal():
    delays = [index * 25 * PS for index in range(-40, 41)]
    words = [0 if abs(index) <= 6 else round(index / 4) for index in range(-40, 41)]
    words[60] -= 2
    result = tdc_bench.analyse(delays, words)
    assert result["missing"] == [-1, 1]
    assert result["dnl_lsb"] > 1
    assert result["monotonic"] == 0


def test_trim_sources_change_only_the_bits_that_move():
    lines = tdc_bench.trim_sources(0b100000, [(40e-9, 0b110000)], 1.8)
    assert lines[5] == "Vtrim5 trim5 0 1.8"
    assert lines[4].startswith("Vtrim4 trim4 0 pwl(0 0 4e-08 0 4.005e-08 1.8")
    assert lines[0] == "Vtrim0 trim0 0 0"


def feedback_edges(deck):
    line = next(line for line in deck.splitlines() if line.startswith("Vfb "))
    values = [float(value) for value in line[line.index("pwl(") + 4:-1].split()]
    return list(zip(values[::2], values[1::2]))


def level_at(points, at):
    return next(level for (time, level), (later, _) in zip(points, points[1:]) if time <= at < later)


def test_feedback_stays_high_across_the_reference_fall_after_a_late_edge():
    windows = [1e-9, 380e-12, -220e-12, 3080e-12]
    points = feedback_edges(tdc_bench.deck(FakeRun(), windows, 25))
    for index, delay in enumerate(windows):
        fall = tdc_bench.FIRST_RISE + index * tdc_bench.T_REF + tdc_bench.T_REF / 2
        assert level_at(points, fall + 100e-12) == (1.8 if delay > 100e-12 else 0.0)


def test_overlapping_feedback_pulses_are_refused():
    with pytest.raises(tdc_bench.BenchError):
        tdc_bench.deck(FakeRun(), [8e-9, -8e-9], 25)


def test_device_count(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other a b\nXM1 a b c d nfet\n.ends\n.subckt tdc ref fb\nXM1 a b c d nfet\n"
                       "XR1 a b c res\nCw a 0 1f\n.ends\n")
    assert tdc_bench.device_count(netlist) == 2
