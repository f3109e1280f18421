#!/usr/bin/env python3
"""Writes cells/dac.sch, the integral path's current DAC, from the sizes below."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Current atoms: every mirrored main source is a repeat of this one device
ATOM_L, ATOM_W = 12, 0.5
REFERENCE_ATOMS = 408
SEGMENT_ATOMS = 32              # one unary segment, 16 main steps
SEGMENTS = 15
BINARY_ATOMS = [2, 4, 8, 16]    # code[4] to code[7]
FINE_DIODE_ATOMS = 14
FINE_ATOMS = [1, 2, 4, 8]       # code[0] to code[3]
CASCODE_BIAS_ATOMS = 32
SERVO_ATOMS = 8

# Latch opening delay: a slow inverter and its gate load
SLOW_L, SLOW_PW, SLOW_NW = 1, 0.42, 0.42
SLOW_CAP_L, SLOW_CAP_W = 2, 1

LOGIC = "minimum logic"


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

    def mos(self, name, kind, drain, gate, source, body, length, width, why, mult=1, model=None):
        x, y = self.place()
        junction = round(width * 0.29, 4)
        perimeter = round(2 * (width + 0.29), 4)
        model = model or {"n": "nfet_01v8", "p": "pfet_01v8"}[kind]
        self.lines.append(
            f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} L={length} W={width} nf=1 "
            f"ad={junction} as={junction} pd={perimeter} ps={perimeter} nrd=0 nrs=0 sa=0 sb=0 sd=0 "
            f"mult={mult} model={model} spiceprefix=X}}")
        self.lines.append(f"T {{{why}}} {x + 40} {y - 60} 0 0 0.2 0.2 {{}}")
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

    def inverter(self, name, a, y, why=LOGIC, pw=0.84, nw=0.42, pl=0.15, nl=0.15, mult=1):
        self.mos(f"MP{name}", "p", y, a, "vdd", "vdd", pl, pw, why, mult)
        self.mos(f"MN{name}", "n", y, a, "vss", "vss", nl, nw, why, mult)

    def nand(self, name, a, b, y, why=LOGIC + ", stacked pull-down doubled", pw=0.84, nw=0.84):
        self.mos(f"MP{name}a", "p", y, a, "vdd", "vdd", 0.15, pw, why)
        self.mos(f"MP{name}b", "p", y, b, "vdd", "vdd", 0.15, pw, why)
        self.mos(f"MN{name}a", "n", y, a, f"{name}_s", "vss", 0.15, nw, why)
        self.mos(f"MN{name}b", "n", f"{name}_s", b, "vss", "vss", 0.15, nw, why)

    def nor(self, name, a, b, y):
        why = LOGIC + ", stacked pull-up doubled"
        self.mos(f"MP{name}a", "p", f"{name}_s", a, "vdd", "vdd", 0.15, 1.68, why)
        self.mos(f"MP{name}b", "p", y, b, f"{name}_s", "vdd", 0.15, 1.68, why)
        self.mos(f"MN{name}a", "n", y, a, "vss", "vss", 0.15, 0.42, why)
        self.mos(f"MN{name}b", "n", y, b, "vss", "vss", 0.15, 0.42, why)

    def gate(self, name, function, a, b):
        """A two-input AND or OR with both polarities out, as the latches take them."""
        (self.nand if function == "and" else self.nor)(name, a, b, f"{name}_b")
        self.inverter(name, f"{name}_b", name)
        return name, f"{name}_b"

    def delayed(self, name, a):
        """Two more inverters, so an undecoded bit reaches its latch after the latch has closed."""
        why = LOGIC + ", two stages of data delay behind the latch close"
        self.inverter(f"{name}a", a, f"{name.lower()}_b", why)
        self.inverter(f"{name}b", f"{name.lower()}_b", name.lower(), why)
        return name.lower(), f"{name.lower()}_b"

    def latch(self, name, data, data_b, on, off, units):
        """Both rails written at once while clk_open is high, so on and off switch together. The L 1
        keepers must lose to a decoder output through its pass gate at ff and -40 C."""
        self.mos(f"MT{name}a", "n", f"{name}_x", "clk_open", data, "vss", 0.15, 0.84,
                 "W 0.84: pass gate overwrites the keeper")
        self.mos(f"MT{name}b", "n", f"{name}_xb", "clk_open", data_b, "vss", 0.15, 0.84,
                 "W 0.84: pass gate overwrites the keeper")
        keeper = "L 1 W 0.42: weak keeper, loses to a pass gate"
        self.inverter(f"K{name}a", f"{name}_x", f"{name}_xb", keeper, pw=0.42, nw=0.42, pl=1, nl=1)
        self.inverter(f"K{name}b", f"{name}_xb", f"{name}_x", keeper, pw=0.42, nw=0.42, pl=1, nl=1)
        drive = max(1, units // 2)
        driver = (f"Wp 1.5, Wn 0.42 at L 0.5: fast rise, slow fall, so a pair crosses high. "
                  f"{drive} for {units} switch units, so every pair switches on the same edges")
        self.inverter(f"D{name}a", f"{name}_xb", on, driver, pw=1.5, nw=0.42, nl=0.5, mult=drive)
        self.inverter(f"D{name}b", f"{name}_x", off, driver, pw=1.5, nw=0.42, nl=0.5, mult=drive)

    def cell(self, name, atoms, gate, on, off, switch_mult, why):
        """Current source and its steering pair into the two cascoded nodes."""
        length, width = (ATOM_L, ATOM_W) if gate == "iref" else (4, 0.5)
        self.mos(f"MS{name}", "n", f"tail_{name}", gate, "vss", "vss", length, width, why, atoms)
        switch = "W 0.42 L 0.15 unit per main step: one current density, so every tail sits at one voltage"
        self.mos(f"MON{name}", "n", "csum", on, f"tail_{name}", "vss", 0.15, 0.42, switch, switch_mult)
        self.mos(f"MOFF{name}", "n", "cdump", off, f"tail_{name}", "vss", 0.15, 0.42, switch, switch_mult)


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
    sheet.text("clock: the latches are opaque from each reference rise until a delayed copy of it "
               "arrives, so the code from the logic and the decoder settle behind them. They are "
               "transparent at every other time, which serves the static benches and start-up")
    sheet.inverter("C0", "clk", "clk_1")
    sheet.inverter("CA", "clk_1", "clk_a", "twice minimum: fast path that closes the latches", pw=1.68, nw=0.84)
    sheet.inverter("CS", "clk_1", "clk_slow", "L 1 W 0.42: slow rise sets the 1.3 to 2.8 ns opening delay",
                   pw=SLOW_PW, nw=SLOW_NW, pl=SLOW_L, nl=SLOW_L)
    sheet.mos("MCS", "n", "vss", "clk_slow", "vss", "vss", SLOW_CAP_L, SLOW_CAP_W, "W 1 L 2 gate: load of the delay stage")
    sheet.inverter("C1", "clk_slow", "clk_2")
    sheet.nand("CN", "clk_a", "clk_2", "clk_open",
               "Wp 3.36, Wn 6.72: drives 46 pass-gate pairs and closes them within 0.25 ns", pw=3.36, nw=6.72)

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
    segment[8] = sheet.delayed("R11", "c11")

    # retiming latches
    sheet.text("retiming latches: transparent while clk_open is high. Drivers rise fast and fall slowly "
               "(Wp 1.5, Wn 0.42 at L 0.5), so a pair crosses high and never passes through both-off")
    for level in range(1, SEGMENTS + 1):
        sheet.latch(f"u{level}", *segment[level], f"on_u{level}", f"off_u{level}", 16)
    for bit in range(8):
        units = BINARY_ATOMS[bit - 4] // 2 if bit >= 4 else 1
        sheet.latch(f"b{bit}", *sheet.delayed(f"R{bit}", f"c{bit}"), f"on_b{bit}", f"off_b{bit}", units)

    # reference, segments and binary bits
    sheet.text(f"main atoms L {ATOM_L} W {ATOM_W}: long for matching, so a carry step under mismatch "
               f"stays within half a main step. The reference diode of {REFERENCE_ATOMS} atoms against 510 "
               "main atoms sets full scale near 1.25 x iref")
    sheet.mos("MREF", "n", "iref", "iref", "vss", "vss", ATOM_L, ATOM_W,
              f"{REFERENCE_ATOMS} atoms: full scale near 1.25 x iref", REFERENCE_ATOMS)
    sheet.text("steering switches: one L 0.15 W 0.42 unit per main step, so every tail sits at one voltage")
    for level in range(1, SEGMENTS + 1):
        sheet.cell(f"u{level}", SEGMENT_ATOMS, "iref", f"on_u{level}", f"off_u{level}", 16,
                   f"{SEGMENT_ATOMS} atoms: one segment of 16 main steps")
    for index, atoms in enumerate(BINARY_ATOMS):
        bit = index + 4
        sheet.cell(f"b{bit}", atoms, "iref", f"on_b{bit}", f"off_b{bit}", atoms // 2,
                   f"{atoms} atoms: {atoms // 2} main steps")

    # fine section
    sheet.text(f"fine section: one main step mirrored into a {FINE_DIODE_ATOMS}-atom diode, so a fine atom "
               f"is 1/{FINE_DIODE_ATOMS} of a main step and the fine full scale is 15/{FINE_DIODE_ATOMS}")
    sheet.mos("MFL", "n", "fine_p", "iref", "vss", "vss", ATOM_L, ATOM_W, "2 atoms: one main step", 2)
    sheet.mos("MFPD", "p", "fine_p", "fine_p", "vdd", "vdd", 4, 1, "L 4 W 1: unity mirror of the main step")
    sheet.mos("MFPM", "p", "fine_n", "fine_p", "vdd", "vdd", 4, 1, "L 4 W 1: unity mirror of the main step")
    sheet.mos("MFD", "n", "fine_n", "fine_n", "vss", "vss", 4, 0.5,
              f"{FINE_DIODE_ATOMS} fine atoms: fine step of 1/{FINE_DIODE_ATOMS} main step", FINE_DIODE_ATOMS)
    for bit, atoms in enumerate(FINE_ATOMS):
        sheet.cell(f"b{bit}", atoms, "fine_n", f"on_b{bit}", f"off_b{bit}", 1,
                   f"{atoms} fine atoms of L 4 W 0.5, as in the fine diode")

    # cascodes and their bias
    sheet.text("cascodes: idac sees only the drain of the output cascode. W 20 L 0.5 keeps Vds of the "
               "output device small at 150 uA, and the dump side is equal")
    cascode = "W 20 L 0.5: small Vgs at 150 uA of full scale"
    sheet.mos("MCO", "n", "iout", "vcas", "csum", "vss", 0.5, 4, cascode, 5)
    sheet.mos("MCD", "n", "vdd", "vdump", "cdump", "vss", 0.5, 4, cascode, 5)
    sheet.text("dump servo: the two cascodes carry different currents except at mid-scale, so their "
               "sources sat up to 40 mV apart. The servo holds cdump at csum, because every pair shorts "
               "the two nodes while both of its switches are on, and the charge that csum lost was "
               "made up from idac over the next 10 ns")
    sheet.mos("MOT", "n", "servo_tail", "iref", "vss", "vss", ATOM_L, ATOM_W,
              f"{SERVO_ATOMS} atoms: servo tail of 2% of iref", SERVO_ATOMS)
    pair = "lvt W 4 L 4: works with inputs near 0.5 V, small offset and gds"
    sheet.mos("MOA", "n", "servo_a", "csum", "servo_tail", "vss", 4, 4, pair, model="nfet_01v8_lvt")
    sheet.mos("MOB", "n", "vdump", "cdump", "servo_tail", "vss", 4, 4, pair, model="nfet_01v8_lvt")
    load = "lvt W 5 L 4: diode sits near vdump, so the pair's drains match"
    sheet.mos("MOPA", "p", "servo_a", "servo_a", "vdd", "vdd", 4, 5, load, model="pfet_01v8_lvt")
    sheet.mos("MOPB", "p", "vdump", "servo_a", "vdd", "vdd", 4, 5, load, model="pfet_01v8_lvt")
    sheet.text(f"cascode bias: {CASCODE_BIAS_ATOMS} atoms into a replica of the cascode at its mid-scale "
               "density, on a wide L 1 diode that puts csum near 0.55 V. The gate capacitor holds vcas "
               "against the switches' kick through the cascode")
    sheet.mos("MBS", "n", "bias_p", "iref", "vss", "vss", ATOM_L, ATOM_W,
              f"{CASCODE_BIAS_ATOMS} atoms: replica current", CASCODE_BIAS_ATOMS)
    sheet.mos("MBPD", "p", "bias_p", "bias_p", "vdd", "vdd", 4, 1, "L 4 W 1: unity mirror")
    sheet.mos("MBPM", "p", "vcas", "bias_p", "vdd", "vdd", 4, 1, "L 4 W 1: unity mirror")
    sheet.mos("MBR", "n", "vcas", "vcas", "vrep", "vss", 0.5, 2, "W 2 L 0.5: cascode replica at mid-scale density")
    sheet.mos("MBD", "n", "vrep", "vrep", "vss", "vss", 1, 20, "W 20 L 1: sets csum near 0.55 V")
    sheet.mos("MBC", "n", "vss", "vcas", "vss", "vss", 10, 10, "W 10 L 10 gate: about 0.8 pF on vcas")

    # wire loads
    sheet.text("estimated routes: csum and cdump run past every switch, clk_open past every latch")
    sheet.cap("Cw_csum", "csum", "20f")
    sheet.cap("Cw_cdump", "cdump", "20f")
    sheet.cap("Cw_clk_open", "clk_open", "30f")
    sheet.cap("Cw_iref", "iref", "15f")
    sheet.cap("Cw_vcas", "vcas", "8f")
    return "\n".join(sheet.lines) + "\n"


if __name__ == "__main__":
    target = ROOT / "cells" / "dac.sch"
    target.write_text(build())
    print(f"wrote {target}", file=sys.stderr)
