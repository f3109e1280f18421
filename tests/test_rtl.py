import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import tdc

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "integ_path.sv"
BENCH = ROOT / "tb" / "integ_path_tb.sv"
WRAPPER = ROOT / "tb" / "loop_cosim.sv"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"



def run(command, cwd, env=None):
    return subprocess.run(command, cwd=cwd, env=env, capture_output=True, text=True)


# Self-checking bench

def test_bench_passes(tmp_path):
    build = run(["iverilog", "-g2012", "-o", "bench.vvp", str(RTL), str(BENCH)], tmp_path)
    assert build.returncode == 0, build.stderr
    result = run(["vvp", "-n", "bench.vvp"], tmp_path)
    summary = [line for line in result.stdout.splitlines() if "passed," in line]
    assert summary, result.stdout
    match = re.fullmatch(r"(\d+) passed, (\d+) failed", summary[-1].strip())
    assert match and int(match.group(1)) > 0 and match.group(2) == "0", result.stdout[-2000:]
    assert result.returncode == 0


# Synthesis

def test_synthesis_is_clean(tmp_path):
    env = dict(os.environ, TMPDIR="/tmp")
    script = f"read_slang {RTL}; synth -top integ_path; check -assert; stat"
    result = run(["yosys", "-p", script], tmp_path, env)
    assert result.returncode == 0, result.stdout[-2000:]
    log = result.stdout
    assert "Build succeeded: 0 errors, 0 warnings" in log
    assert not re.search(r"\$_?DLATCH|\$dlatch", log, re.IGNORECASE)
    flops = sum(int(count) for count, _ in re.findall(r"(\d+)\s+\$_(SDFF|DFF)\w*", log)) // 2
    assert flops == 28


# Co-simulation through d_cosim

DECK = """\
* loop_cosim d_cosim smoke test
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include {cells}
.option method=trap
vdd vdd 0 1.8
vss vss 0 0
vclk clk_a 0 pulse(0 1.8 10n 50p 50p 9.95n 20n)
vrst rst_a 0 pwl(0 0 95n 0 95.05n 1.8)
vclr clr_a 0 pwl(0 1.8 95n 1.8 95.05n 0)
vearly early_a 0 dc 0
{raw}
aadc [clk_a rst_a early_a clr_a {raw_a}] [clk_d rst_d early_d clr_d {raw_d}] ref_adc
.model ref_adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
acosim [clk_d rst_d early_d clr_d {raw_d}] [s h w7 w6 w5 w4 w3 w2 w1 w0 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] integ
.model integ d_cosim(simulation="ivlng" sim_args=["{vvp}"] delay=300p)
adac [s h c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] [as ah a11 a10 a9 a8 a7 a6 a5 a4 a3 a2 a1 a0] code_dac
.model code_dac dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 input_load=1f t_rise=50p t_fall=50p)
{inverters}
.control
set num_threads=1
tran 5p 300n 0 10p
wrdata codes.txt {outputs}
quit
.endc
.end
"""

PRESET = 0x9A0


# The quantiser's raw bits are held at those of fb late by 30 ps, a word of 0 LSB that ends the
# pull-in at once, or by 170 ps, 2 LSB, so the path waits out PULL_IN_CYCLES = 4, the last three
# tracking edges and the load's.
@pytest.mark.parametrize("fb_delay_ps, held", [(30, 0), (-30, 0), (170, 3), (-170, 3)])
def test_cosim_pull_in_then_counts_up_from_preset(tmp_path, fb_delay_ps, held):
    rtl = [ROOT / "rtl" / "tdc_decode.sv", ROOT / "rtl" / "pull_in.sv", RTL]
    build = run(["iverilog", "-g2012", f"-Ploop_cosim.PRESET_CODE=12'h{PRESET:X}",
                 "-Ploop_cosim.TRACK_STEP=4", "-Ploop_cosim.PULL_IN_CYCLES=4", "-o", "loop_cosim.vvp",
                 str(WRAPPER), *map(str, rtl)], tmp_path)
    assert build.returncode == 0, build.stderr

    names = ["s", "h"] + [str(b) for b in range(11, -1, -1)]
    inverters = "\n".join(f"x{b} a{b} vss vss vdd vdd y{b} sky130_fd_sc_hd__inv_1" for b in names)
    outputs = " ".join(f"v(y{b})" for b in names)
    cells = PDK / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    raw = tdc.encode(fb_delay_ps * 1e-12).bits()
    names_raw = [f"r{bit}" for bit in range(12, -1, -1)]
    sources = "\n".join(f"v{name} {name}_a 0 dc {1.8 if (raw >> bit) & 1 else 0}"
                         for name, bit in zip(names_raw, range(12, -1, -1)))
    deck = DECK.format(cells=cells, vvp=tmp_path / "loop_cosim.vvp", inverters=inverters, outputs=outputs,
                       raw=sources, raw_a=" ".join(f"{name}_a" for name in names_raw),
                       raw_d=" ".join(f"{name}_d" for name in names_raw))
    (tmp_path / "smoke.cir").write_text(deck)
    (tmp_path / ".spiceinit").write_text(
        "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    result = run(["ngspice", "-b", "smoke.cir"], tmp_path)
    assert result.returncode == 0, result.stdout[-2000:]
    # A .vvp that failed to load leaves the code at 0 without an ngspice error.
    assert "Unable to open input file" not in result.stdout + result.stderr

    data = np.loadtxt(tmp_path / "codes.txt")
    time = data[:, 0]
    levels = data[:, 1::2]
    codes, holds = [], []
    for cycle in range(14):
        row = levels[np.searchsorted(time, (19 + 20 * cycle) * 1e-9)]
        assert np.all((row < 0.3) | (row > 1.5))
        bits = row < 0.9
        holds.append(bool(bits[1]))
        codes.append(PRESET ^ sum(1 << (11 - n) for n in range(12) if bits[n + 2]))
    # the load comes at the edge of 110 ns, the first with the PFD released
    first = 6 + held
    assert codes[:first] == [PRESET] * first
    assert codes[first:] == [PRESET + n for n in range(1, 15 - first)]
    # the load arms the rule, so it holds for one cycle even when the first word ends it
    assert holds == [False] * 5 + [True] * (held + 1) + [False] * (8 - held)
