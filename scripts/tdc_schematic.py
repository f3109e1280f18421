#!/usr/bin/env python3
"""Writes cells/tdc.sch, the pulse quantiser, from the device list below."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TARGET = ROOT / "cells" / "tdc.sch"

PORTS = [("ipin", "ref"), ("ipin", "fb"), ("ipin", "cal"),
         ("ipin", "trim5"), ("ipin", "trim4"), ("ipin", "trim3"), ("ipin", "trim2"), ("ipin", "trim1"), ("ipin", "trim0"),
         ("opin", "seen"), ("opin", "first"),
         ("opin", "lapn5"), ("opin", "lapn4"), ("opin", "lapn3"), ("opin", "lapn2"), ("opin", "lapn1"), ("opin", "lapn0"),
         ("opin", "tap4"), ("opin", "tap3"), ("opin", "tap2"), ("opin", "tap1"), ("opin", "tap0"),
         ("iopin", "vdd"), ("iopin", "vss")]

STAGES = 5
LAP_BITS = 6
TRIM_BITS = 6
BASE_UNITS = 12          # always-on trim legs: the code adds 0 to 63 units to these

devices = []             # (kind, name, nodes, W, L, mult, reason)
groups = []              # (title, first device index)


def group(title):
    groups.append((title, len(devices)))


def nfet(name, d, g, s, w, l=0.15, mult=1, reason=""):
    devices.append(("n", name, (d, g, s, "vss"), w, l, mult, reason))


def pfet(name, d, g, s, w, l=0.15, mult=1, reason=""):
    devices.append(("p", name, (d, g, s, "vdd"), w, l, mult, reason))


def inverter(name, a, y, wp=0.84, wn=0.42, l=0.15, reason="min W: light load"):
    pfet(f"MP{name}", y, a, "vdd", wp, l, reason=reason)
    nfet(f"MN{name}", y, a, "vss", wn, l, reason="half Wp" if wn < wp else "equal W")


def resistor(name, a, b, w, l, reason):
    devices.append(("r", name, (a, b, "vss"), w, l, 1, reason))


def wire(name, net, value, reason):
    devices.append(("c", name, (net, "vss"), value, None, 1, reason))

def catcher(tag, node, output, pulldowns, inverter_name=None, precharge=(0.42, "precharge")):
    """Dynamic node precharged by the reset, pulled down by a stack, held by a weak keeper."""
    pfet(f"MP{tag}P", node, "rstb", "vdd", precharge[0], reason=precharge[1])
    for name, drain, gate, source, reason, *width in pulldowns:
        nfet(name, drain, gate, source, width[0] if width else 0.84, reason=reason)
    pfet(f"MP{tag}K", node, output, "vdd", 0.42, 1, reason="L 1: weak keeper")
    inverter(inverter_name or f"{tag}O", node, output)


# Bias: a poly reference current, trimmed in units into the starving mirrors
group("bias")
resistor("RREF", "vdd", "nref", 0.35, 120, "about 10 uA into the reference diode")
nfet("MNREF", "nref", "nref", "vss", 1, 1, mult=8, reason="L 1: matched to the legs, 8 units")
nfet("MNBASE", "vbp", "nref", "vss", 1, 1, mult=BASE_UNITS, reason="base units: code 0 runs slower than ff needs")
for bit in range(TRIM_BITS):
    units = 1 << bit
    nfet(f"MNU{bit}", f"leg{bit}", "nref", "vss", 1, 1, mult=units, reason=f"{units} unit legs")
    nfet(f"MNS{bit}", "vbp", f"trim{bit}", f"leg{bit}", 1, 0.15, mult=units, reason="switch, one per unit")
pfet("MPD", "vbp", "vbp", "vdd", 2, 0.5, mult=4, reason="header diode, 1:1 with each header")
pfet("MPM", "vbn", "vbp", "vdd", 2, 0.5, mult=4, reason="footer mirror, 1:1")
nfet("MND", "vbn", "vbn", "vss", 1, 0.5, mult=4, reason="footer diode, 1:1 with each footer")
wire("Cw_vbp", "vbp", "4f", "20 um met1 along the ring")
wire("Cw_vbn", "vbn", "4f", "20 um met1 along the ring")

# Ring: current-starved, gated by run; node s0 starts the wave
group("ring")
for stage in range(STAGES):
    a = f"s{(stage - 1) % STAGES}"
    y = f"s{stage}"
    pfet(f"MPH{stage}", f"ph{stage}", "vbp", "vdd", 2, 0.5, mult=4, reason="starving header, 1:1 with MPD")
    pfet(f"MPG{stage}", f"pg{stage}", "gob", f"ph{stage}", 4, reason="wide: adds no load to the ring nodes")
    pfet(f"MPI{stage}", y, a, f"pg{stage}", 2, reason="2x Wn")
    nfet(f"MNI{stage}", y, a, f"ng{stage}", 1, reason="ss at top trim must reach 100 ps")
    nfet(f"MNG{stage}", f"ng{stage}", "go", f"nf{stage}", 2, reason="wide: adds no load to the ring nodes")
    nfet(f"MNF{stage}", f"nf{stage}", "vbn", "vss", 1, 0.5, mult=4, reason="starving footer, 1:1 with MND")
    if stage % 2:
        pfet(f"MPR{stage}", y, "rstb", "vdd", 0.42, reason="reset high, min W")
    else:
        nfet(f"MNR{stage}", y, "rst", "vss", 0.42, reason="reset low, min W")
    wire(f"Cw_s{stage}", y, "1f", "5 um met1")

# Readers: tap0 is s0 through two inverters, as it clocks the lap counter
group("readers")
pfet("MPT0", "s0b", "s0", "vdd", 0.42, reason="reader, min W, same load on every node")
nfet("MNT0", "s0b", "s0", "vss", 0.42, reason="half Wp")

# s0 can stop part way through a step and stay there until the reset, and a TSPC clock at mid-rail
# lets the first toggle step once too often. A Schmitt stage after the reader gives the counter a
# clean clock and keeps the ring node's load as on the other stages.
pfet("MPC0", "sx", "s0b", "vdd", 0.84, reason="Schmitt, drives the counter's clock")
pfet("MPCS", "tap0", "s0b", "sx", 0.84, reason="Schmitt stack")
nfet("MNCS", "tap0", "s0b", "sy", 0.42, reason="Schmitt stack")
nfet("MNC0", "sy", "s0b", "vss", 0.42, reason="Schmitt stack")
pfet("MPCF", "sx", "tap0", "vss", 0.42, reason="feedback: sets the upper threshold")
nfet("MNCF", "sy", "tap0", "vdd", 0.42, reason="feedback: sets the lower threshold")
for stage in range(1, STAGES):
    pfet(f"MPT{stage}", f"tap{stage}", f"s{stage}", "vdd", 0.42, reason="reader, min W, same load on every node")
    nfet(f"MNT{stage}", f"tap{stage}", f"s{stage}", "vss", 0.42, reason="half Wp")

# Lap counter: ripple of TSPC toggles, output lapn = inverted count
group("lap counter")
for bit in range(LAP_BITS):
    clock = "tap0" if bit == 0 else f"lapn{bit - 1}"
    q = f"lapn{bit}"
    pfet(f"MPCA{bit}", f"l{bit}p", q, "vdd", 0.42, reason="min W: D is its own output")
    pfet(f"MPCB{bit}", f"l{bit}x", clock, f"l{bit}p", 0.42, reason="min W")
    nfet(f"MNCA{bit}", f"l{bit}x", q, "vss", 0.42, reason="min W")
    pfet(f"MPCC{bit}", f"l{bit}y", clock, "vdd", 0.42, reason="min W: precharge")
    nfet(f"MNCB{bit}", f"l{bit}y", f"l{bit}x", f"l{bit}m", 0.84, reason="series pair")
    nfet(f"MNCC{bit}", f"l{bit}m", clock, "vss", 0.84, reason="series pair")
    if bit:
        nfet(f"MNCY{bit}", f"l{bit}y", "rst", "vss", 0.42, reason="reset, clock held high")
    pfet(f"MPCQ{bit}", q, f"l{bit}y", "vdd", 0.84, reason="drives the next clock")
    nfet(f"MNCD{bit}", q, clock, f"l{bit}n", 0.84, reason="series three")
    nfet(f"MNCE{bit}", f"l{bit}n", f"l{bit}y", f"l{bit}o", 0.84, reason="series three")
    nfet(f"MNCH{bit}", f"l{bit}o", "rstb", "vss", 0.84, reason="series three")
    pfet(f"MPCS{bit}", q, "rstb", "vdd", 0.42, reason="reset to count 0")

# Reset pulse after each reference fall, held off while calibration measures
group("reset")
inverter("RB", "ref", "refb")
inverter("D1", "ref", "rd1", wp=0.42, wn=0.42, l=0.3, reason="L 0.3: slow delay stage")
inverter("D2", "rd1", "rd2", wp=0.42, wn=0.42, l=0.3, reason="L 0.3: slow delay stage")
inverter("D3", "rd2", "rd3", wp=0.42, wn=0.42, l=0.3, reason="L 0.3: slow delay stage")
inverter("D4", "rd3", "refd", wp=0.42, wn=0.42, l=0.3, reason="L 0.3: slow delay stage")
pfet("MPK1", "keepb", "cal", "vdd", 0.42, reason="min W")
pfet("MPK2", "keepb", "bc", "vdd", 0.42, reason="min W")
pfet("MPK3", "keepb", "firstn", "vdd", 0.42, reason="min W")
nfet("MNK1", "keepb", "cal", "k1", 0.84, reason="series three")
nfet("MNK2", "k1", "bc", "k2", 0.84, reason="series three")
nfet("MNK3", "k2", "firstn", "vss", 0.84, reason="series three")
pfet("MPP1", "rstb", "refb", "vdd", 0.84, reason="drives 21 reset gates")
pfet("MPP2", "rstb", "refd", "vdd", 0.84, reason="drives 21 reset gates")
pfet("MPP3", "rstb", "keepb", "vdd", 0.84, reason="drives 21 reset gates")
nfet("MNP1", "rstb", "refb", "p1", 1.68, reason="series three, 3x")
nfet("MNP2", "p1", "refd", "p2", 1.68, reason="series three, 3x")
nfet("MNP3", "p2", "keepb", "vss", 1.68, reason="series three, 3x")
inverter("RS", "rstb", "rst", wp=1.68, wn=0.84, reason="drives 8 reset gates")
wire("Cw_rstb", "rstb", "3f", "15 um met1")
wire("Cw_rst", "rst", "2f", "10 um met1")

# Edge catchers: dynamic nodes precharged by the reset, each with a weak keeper
group("edges")
inverter("FB", "fb", "fbn")
inverter("CL", "cal", "caln")

catcher("B", "bn", "b", [
    ("MNB1", "bn", "ref", "vss", "reference high sets b"),
])

# The reset is held off only after a reference rise that found cal already high. cal rises just
# after a rise, and a feedback edge in that window would otherwise set the periods measured. The
# stack sees ref for the three delay stages after its rise, so cal must be high by then.
catcher("C", "bcn", "bc", [
    ("MNC1", "bcn", "ref", "bcm", "series three: reference just risen"),
    ("MNC3", "bcm", "rd3", "bco", "series three: three delay stages after the rise"),
    ("MNC2", "bco", "cal", "vss", "series three: with cal already high"),
], inverter_name="BC")

catcher("L", "ln", "armed", [
    ("MNL1", "ln", "fbn", "lm", "feedback low arms a"),
    ("MNL2", "lm", "rstb", "vss", "held off in reset"),
])

catcher("A", "an", "seen", [
    ("MNA1", "an", "fb", "am", "series three: a feedback rise once armed"),
    ("MNA2", "am", "armed", "ao", "series three"),
    ("MNA3", "ao", "caln", "vss", "series three: no feedback in calibration"),
], precharge=(0.84, "precharge, 2x: an must be up before the reset ends"))

catcher("H", "hn", "half", [
    ("MNH1", "hn", "cal", "h1", "series four: calibration"),
    ("MNH2", "h1", "refb", "h2", "series four: reference low after b"),
    ("MNH3", "h2", "b", "h3", "series four"),
    ("MNH4", "h3", "rstb", "vss", "series four: held off in reset"),
])

# With fb still high at the reference's fall, seen stays up well into the reset, because an's
# stack holds it low until armed clears. The seen stack therefore also takes armed, which clears
# first, and both stacks stand on an rstb footer, so that a stale seen cannot set first.
catcher("X", "fn", "first", [
    ("MNX1", "fn", "seen", "f1", "series four, 2x: must beat bn's fall", 1.68),
    ("MNX2", "f1", "bn", "f3", "series four, 2x: feedback before reference", 1.68),
    ("MNX6", "f3", "armed", "fx", "series four, 2x: no stale seen", 1.68),
    ("MNX3", "fn", "ref", "f2", "second reference rise in calibration"),
    ("MNX4", "f2", "half", "fx", "second reference rise in calibration"),
    ("MNX5", "fx", "rstb", "vss", "footer of both stacks, 2x: off in reset", 1.68),
], inverter_name="FO")
inverter("FN", "first", "firstn")

# Run: exactly one edge seen and not stopped
group("run")
nfet("MNQ1", "run", "an", "q1", 0.84, reason="no edge yet")
nfet("MNQ2", "q1", "bn", "vss", 0.84, reason="no edge yet")
nfet("MNQ3", "q2", "seen", "vss", 0.84, reason="feedback after reference")
nfet("MNQ4", "q2", "first", "vss", 0.84, reason="second reference rise in calibration")
nfet("MNQ5", "run", "b", "q2", 0.84, reason="stopped once the reference has risen")
pfet("MPQ1", "r1", "an", "vdd", 1.68, reason="series pair, 2x")
pfet("MPQ2", "r1", "bn", "vdd", 1.68, reason="series pair, 2x")
pfet("MPQ3", "run", "b", "r1", 1.68, reason="series pair, 2x")
pfet("MPQ4", "r2", "seen", "r1", 1.68, reason="series three, 3x")
pfet("MPQ5", "run", "first", "r2", 1.68, reason="series three, 3x")

# The stop is held back by half a stage of the ring's own bias. It does not yet match the ring's
# first step from rest, which takes about two stage delays.
group("stop delay")
pfet("MPHD", "dh", "vbp", "vdd", 2, 0.5, mult=8, reason="replica header, twice the current: half a stage")
pfet("MPID", "rdn", "run", "dh", 1, reason="as a ring stage")
nfet("MNID", "rdn", "run", "dn", 0.5, reason="as a ring stage")
nfet("MNFD", "dn", "vbn", "vss", 1, 0.5, mult=8, reason="replica footer, twice the current")
wire("Cw_rdn", "rdn", "1f", "as a ring node")
inverter("RD", "rdn", "rd")
pfet("MPN1", "gn", "run", "vdd", 3.36, reason="series pair, drives five gate switches")
pfet("MPN2", "gob", "rd", "gn", 3.36, reason="series pair, drives five gate switches")
nfet("MNN1", "gob", "run", "vss", 1.68, reason="starts the ring")
nfet("MNN2", "gob", "rd", "vss", 1.68, reason="holds the ring on")
inverter("GO", "gob", "go", wp=1.68, wn=0.84, reason="drives five gate switches")
wire("Cw_run", "run", "2f", "10 um met1")
wire("Cw_gob", "gob", "2f", "10 um met1")
wire("Cw_go", "go", "2f", "10 um met1")

# Output routes to the logic
for name in ["seen", "first"] + [f"lapn{bit}" for bit in range(LAP_BITS)] + [f"tap{stage}" for stage in range(STAGES)]:
    wire(f"Cw_{name}", name, "2f", "10 um met1 to the logic")


def diffusion(width):
    return f"ad={width * 0.29:.4g} as={width * 0.29:.4g} pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}"


def text():
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             "T {Written by scripts/tdc_schematic.py from its device list; edit that and run it again.} -400 -560 0 0 0.3 0.3 {}"]
    for index, (kind, name) in enumerate(PORTS):
        lines.append(f"C {{devices/{kind}.sym}} -400 {-480 + 40 * index} 0 0 {{name=p{index + 1} lab={name}}}")
    label = 0

    def pin(x, y, flip, net):
        nonlocal label
        label += 1
        return f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name=l{label} sig_type=std_logic lab={net}}}"

    starts = {start: title for title, start in groups}
    row = -1
    column = 0
    for index, (kind, name, nodes, width, length, mult, reason) in enumerate(devices):
        if index in starts or column == 8:
            row += 1
            column = 0
            if index in starts:
                lines.append(f"T {{{starts[index]}}} 0 {row * 220 - 80} 0 0 0.4 0.4 {{}}")
        x = column * 260
        y = row * 220
        column += 1
        if kind in "np":
            model = "nfet_01v8" if kind == "n" else "pfet_01v8"
            d, g, s, b = nodes
            lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} L={length} W={width} nf=1 "
                         f"{diffusion(width)} nrd=0 nrs=0 sa=0 sb=0 sd=0 mult={mult} model={model} spiceprefix=X}}")
            top, bottom = (d, s) if kind == "n" else (s, d)
            lines += [pin(x + 20, y - 30, 1, top), pin(x - 20, y, 0, g), pin(x + 20, y + 30, 1, bottom),
                      pin(x + 20, y, 1, b)]
        elif kind == "r":
            a, b, body = nodes
            lines.append(f"C {{sky130_fd_pr/res_high_po.sym}} {x} {y} 0 0 {{name={name} W={width} L={length} "
                         f"model=res_high_po spiceprefix=X mult=1}}")
            lines += [pin(x, y - 30, 1, a), pin(x, y + 30, 1, b), pin(x - 20, y, 0, body)]
        else:
            net, ground = nodes
            lines.append(f"C {{devices/capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={width} footprint=1206 device=\"wire\"}}")
            lines += [pin(x, y - 30, 0, net), pin(x, y + 30, 0, ground)]
        lines.append(f"T {{{reason}}} {x + 20} {y + 44} 0 0 0.16 0.16 {{}}")
    return "\n".join(lines) + "\n"


def check():
    names = [device[1] for device in devices]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise SystemExit(f"device names used twice: {', '.join(twice)}")


def count():
    return sum(1 for device in devices if device[0] in "npr")


if __name__ == "__main__":
    check()
    TARGET.write_text(text())
    print(f"{TARGET.relative_to(ROOT)}: {count()} devices", file=sys.stderr)
