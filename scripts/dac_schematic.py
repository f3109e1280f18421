#!/usr/bin/env python3
"""Writes cells/dac.sch, the integral path's current DAC, from the sizes below."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Current atoms: every mirrored source is a repeat of this one device
ATOM_L, ATOM_W = 12, 0.5
REFERENCE_ATOMS = 408
SEGMENT_ATOMS = 32              # one unary segment, 16 main steps
SEGMENTS = 15
BINARY_ATOMS = [2, 4, 8, 16]    # code[4] to code[7]
FINE_DIODE_ATOMS = 16
FINE_ATOMS = [1, 2, 4, 8]       # code[0] to code[3]
CASCODE_BIAS_ATOMS = 16


class Sheet:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.labels = 0
        self.slot = 0

    def place(self):
        x, y = (self.slot % 12) * 240, (self.slot // 12) * 240
        self.slot += 1
        return x, y

    def label(self, x, y, net):
        self.labels += 1
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 0 {{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def text(self, words):
        x, y = self.place()
        self.lines.append(f"T {{{words}}} {x - 20} {y} 0 0 0.3 0.3 {{}}")

    def pin(self, kind, net):
        x, y = self.place()
        self.lines.append(f"C {{devices/{kind}.sym}} {x} {y} 0 0 {{name=p{self.slot} lab={net}}}")

    def mos(self, name, kind, drain, gate, source, body, length, width, mult=1):
        x, y = self.place()
        junction = round(width * 0.29, 4)
        perimeter = round(2 * (width + 0.29), 4)
        model = {"n": "nfet_01v8", "p": "pfet_01v8"}[kind]
        self.lines.append(
            f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} L={length} W={width} nf=1 "
            f"ad={junction} as={junction} pd={perimeter} ps={perimeter} nrd=0 nrs=0 sa=0 sb=0 sd=0 "
            f"mult={mult} model={model} spiceprefix=X}}")
        top, bottom = (drain, source) if kind == "n" else (source, drain)
        self.label(x + 20, y - 30, top)
        self.label(x - 20, y, gate)
        self.label(x + 20, y + 30, bottom)
        self.label(x + 20, y, body)

    def cap(self, name, net, value):
        x, y = self.place()
        self.lines.append(f"C {{devices/capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={value} "
                          "footprint=1206 device=\"ceramic capacitor\"}")
        self.label(x, y - 30, net)
        self.label(x, y + 30, "vss")

    # Logic

    def inverter(self, name, a, y, pw=0.84, nw=0.42, pl=0.15, nl=0.15):
        self.mos(f"MP{name}", "p", y, a, "vdd", "vdd", pl, pw)
        self.mos(f"MN{name}", "n", y, a, "vss", "vss", nl, nw)

    def nand(self, name, a, b, y):
        self.mos(f"MP{name}a", "p", y, a, "vdd", "vdd", 0.15, 0.84)
        self.mos(f"MP{name}b", "p", y, b, "vdd", "vdd", 0.15, 0.84)
        self.mos(f"MN{name}a", "n", y, a, f"{name}_s", "vss", 0.15, 0.84)
        self.mos(f"MN{name}b", "n", f"{name}_s", b, "vss", "vss", 0.15, 0.84)

    def nor(self, name, a, b, y):
        self.mos(f"MP{name}a", "p", f"{name}_s", a, "vdd", "vdd", 0.15, 1.68)
        self.mos(f"MP{name}b", "p", y, b, f"{name}_s", "vdd", 0.15, 1.68)
        self.mos(f"MN{name}a", "n", y, a, "vss", "vss", 0.15, 0.42)
        self.mos(f"MN{name}b", "n", y, b, "vss", "vss", 0.15, 0.42)

    def gate(self, name, function, a, b):
        """A two-input AND or OR with both polarities out, as the latches take them."""
        (self.nand if function == "and" else self.nor)(name, a, b, f"{name}_b")
        self.inverter(name, f"{name}_b", name)
        return name, f"{name}_b"

    def latch(self, name, data, data_b, on, off):
        """Both rails written at once while clk is low, so on and off switch together. The L 1
        keepers must lose to a decoder output through its pass gate at ff and -40 C."""
        self.mos(f"MT{name}a", "n", f"{name}_x", "clk_b", data, "vss", 0.15, 0.84)
        self.mos(f"MT{name}b", "n", f"{name}_xb", "clk_b", data_b, "vss", 0.15, 0.84)
        self.inverter(f"K{name}a", f"{name}_x", f"{name}_xb", pw=0.42, nw=0.42, pl=1, nl=1)
        self.inverter(f"K{name}b", f"{name}_xb", f"{name}_x", pw=0.42, nw=0.42, pl=1, nl=1)
        self.inverter(f"D{name}a", f"{name}_xb", on, pw=1.5, nw=0.42, nl=0.5)
        self.inverter(f"D{name}b", f"{name}_x", off, pw=1.5, nw=0.42, nl=0.5)

    def cell(self, name, atoms, gate, on, off, switch_width, switch_mult):
        """Current source and its steering pair into the two cascoded nodes."""
        self.mos(f"MS{name}", "n", f"tail_{name}", gate, "vss", "vss", *cell_size(gate), atoms)
        self.mos(f"MON{name}", "n", "csum", on, f"tail_{name}", "vss", 0.15, switch_width, switch_mult)
        self.mos(f"MOFF{name}", "n", "cdump", off, f"tail_{name}", "vss", 0.15, switch_width, switch_mult)


def cell_size(gate):
    return (ATOM_L, ATOM_W) if gate == "iref" else (4, 0.5)


def build():
    sheet = Sheet()
    for bit in range(11, -1, -1):
        sheet.pin("ipin", f"code[{bit}]")
    sheet.pin("ipin", "clk")
    for net in ("iref", "iout", "vdd", "vss"):
        sheet.pin("iopin", net)

    sheet.text("Generated by scripts/dac_schematic.py from its size table. Edit the script, not this sheet.")

    # input inverters and clock
    sheet.text("code inputs: one inverter each, then a second for the true rail")
    for bit in range(12):
        sheet.inverter(f"I{bit}", f"code[{bit}]", f"c{bit}_b")
        sheet.inverter(f"B{bit}", f"c{bit}_b", f"c{bit}")
    sheet.text("clock: minimum input inverter on the reference, then a driver for 46 pass gates")
    sheet.inverter("C0", "clk", "clk_1")
    sheet.inverter("C1", "clk_1", "clk_2", pw=1.68, nw=0.84)
    sheet.inverter("C2", "clk_2", "clk_b", pw=3.36, nw=1.68)

    # thermometer decode of code[11:8]
    sheet.text("thermometer decode of code[11:8]: segment k is on when the top nibble exceeds k")
    a, b, c, d = "c11", "c10", "c9", "c8"
    c_or_d = sheet.gate("c_or_d", "or", c, d)[0]
    c_and_d = sheet.gate("c_and_d", "and", c, d)[0]
    low = {1: sheet.gate("g1", "or", b, c_or_d), 2: sheet.gate("g2", "or", b, c),
           3: sheet.gate("g3", "or", b, c_and_d), 4: (b, "c10_b"),
           5: sheet.gate("g5", "and", b, c_or_d), 6: sheet.gate("g6", "and", b, c),
           7: sheet.gate("g7", "and", b, c_and_d)}
    segment = {}
    for level in range(1, 8):
        segment[level] = sheet.gate(f"t{level}", "or", a, low[level][0])
        segment[level + 8] = sheet.gate(f"t{level + 8}", "and", a, low[level][0])
    segment[8] = (a, "c11_b")

    # retiming latches
    sheet.text("retiming latches: transparent while clk is low. Drivers rise fast and fall slowly "
               "(Wp 1.5, Wn 0.42 at L 0.5), so a pair crosses high and never passes through both-off")
    for level in range(1, SEGMENTS + 1):
        sheet.latch(f"u{level}", *segment[level], f"on_u{level}", f"off_u{level}")
    for bit in range(8):
        sheet.latch(f"b{bit}", f"c{bit}", f"c{bit}_b", f"on_b{bit}", f"off_b{bit}")

    # reference, segments and binary bits
    sheet.text(f"main atoms L {ATOM_L} W {ATOM_W}: long for matching, so a carry step under mismatch "
               "stays within half a main step. Reference diode of 435 atoms sets full scale near 1.2 x iref")
    sheet.mos("MREF", "n", "iref", "iref", "vss", "vss", ATOM_L, ATOM_W, REFERENCE_ATOMS)
    sheet.text("steering switches: one L 0.15 W 0.42 unit per main step, so every tail sits at one voltage")
    for level in range(1, SEGMENTS + 1):
        sheet.cell(f"u{level}", SEGMENT_ATOMS, "iref", f"on_u{level}", f"off_u{level}", 0.42, 16)
    for index, atoms in enumerate(BINARY_ATOMS):
        bit = index + 4
        sheet.cell(f"b{bit}", atoms, "iref", f"on_b{bit}", f"off_b{bit}", 0.42, atoms // 2)

    # fine section
    sheet.text("fine section: one main step mirrored into a 16-atom diode, so a fine atom is 1/16 of a main step")
    sheet.mos("MFL", "n", "fine_p", "iref", "vss", "vss", ATOM_L, ATOM_W, 2)
    sheet.mos("MFPD", "p", "fine_p", "fine_p", "vdd", "vdd", 4, 1)
    sheet.mos("MFPM", "p", "fine_n", "fine_p", "vdd", "vdd", 4, 1)
    sheet.mos("MFD", "n", "fine_n", "fine_n", "vss", "vss", 4, 0.5, FINE_DIODE_ATOMS)
    for bit, atoms in enumerate(FINE_ATOMS):
        sheet.cell(f"b{bit}", atoms, "fine_n", f"on_b{bit}", f"off_b{bit}", 0.42, 1)

    # cascodes and their bias
    sheet.text("cascodes: csum and cdump are held at one voltage, so a tail keeps its voltage when it is "
               "steered and idac sees no switch charge. W 20 L 0.5 keeps Vds of the output device small at 150 uA")
    sheet.mos("MCO", "n", "iout", "vcas", "csum", "vss", 0.5, 4, 5)
    sheet.mos("MCD", "n", "vdd", "vcas", "cdump", "vss", 0.5, 4, 5)
    sheet.text("cascode bias: 16 atoms (about 3 uA) into a replica of the cascode at its mid-scale density, "
               "on a wide L 1 diode that puts csum near 0.5 V")
    sheet.mos("MBS", "n", "bias_p", "iref", "vss", "vss", ATOM_L, ATOM_W, CASCODE_BIAS_ATOMS)
    sheet.mos("MBPD", "p", "bias_p", "bias_p", "vdd", "vdd", 4, 1)
    sheet.mos("MBPM", "p", "vcas", "bias_p", "vdd", "vdd", 4, 1)
    sheet.mos("MBR", "n", "vcas", "vcas", "vrep", "vss", 0.5, 1)
    sheet.mos("MBD", "n", "vrep", "vrep", "vss", "vss", 1, 10)

    # wire loads
    sheet.text("estimated routes: csum and cdump run past every switch, clk_b past every latch")
    sheet.cap("Cw_csum", "csum", "20f")
    sheet.cap("Cw_cdump", "cdump", "20f")
    sheet.cap("Cw_clk_b", "clk_b", "30f")
    sheet.cap("Cw_iref", "iref", "15f")
    sheet.cap("Cw_vcas", "vcas", "8f")
    return "\n".join(sheet.lines) + "\n"


if __name__ == "__main__":
    target = ROOT / "cells" / "dac.sch"
    target.write_text(build())
    print(f"wrote {target}", file=sys.stderr)
