import subprocess
from pathlib import Path

import pytest

from model import tdc

ROOT = Path(__file__).resolve().parent.parent

BENCH = """\
`timescale 1ns / 1ps
module tdc_decode_tb;
    logic clk = 1'b1, rst_n = 1'b1, cal = 1'b0, seen, first;
    logic [5:0] lapn;
    logic [4:0] tap;
    logic signed [7:0] pulse_code;
    logic [8:0] cal_count;
    logic [13:0] vectors [0:{last}];
    tdc_decode dut (.*);
    initial begin
        $readmemh("vectors.hex", vectors);
        #1 rst_n = 1'b0;
        #1 rst_n = 1'b1;
        for (int index = 0; index <= {last}; index++) begin
            {{cal, seen, first, lapn, tap}} = vectors[index];
            #1 clk = 1'b0;
            #1 $display("%0d %0d", pulse_code, cal_count);
            clk = 1'b1;
        end
        $finish;
    end
endmodule
"""


def raw_cases():
    cases = []
    for steps in range(0, 640, 1):
        for seen, first in ((1, 0), (1, 1), (0, 0)):
            cases.append((0, tdc.encode_steps(steps, seen, first)))
        cases.append((1, tdc.encode_steps(steps, 0, 1)))
    return cases


def test_decoder_matches_the_model(tmp_path):
    cases = raw_cases()
    (tmp_path / "vectors.hex").write_text("".join(f"{(cal << 13) | raw.bits():04x}\n" for cal, raw in cases))
    (tmp_path / "tb.sv").write_text(BENCH.format(last=len(cases) - 1))
    build = subprocess.run(["iverilog", "-g2012", "-o", "tb.vvp", "tb.sv", str(ROOT / "rtl/tdc_decode.sv")],
                           cwd=tmp_path, capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    result = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=tmp_path, capture_output=True, text=True)
    rows = [line.split() for line in result.stdout.splitlines() if line and line[0] in "-0123456789"]
    assert len(rows) == len(cases)
    word, count = 127, 0
    for (cal, raw), row in zip(cases, rows):
        if cal:
            count = tdc.decode_cal(raw)
        else:
            word = tdc.decode(raw)
        assert (int(row[0]), int(row[1])) == (word, count), (cal, raw)


@pytest.mark.parametrize("delay, word", [(30e-12, 0), (170e-12, 2), (-170e-12, -2), (None, 127)])
def test_encoded_delays_decode_to_their_word(delay, word):
    assert tdc.decode(tdc.encode(delay)) == word
