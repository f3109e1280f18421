"""Deck text for runs of the whole analog core: sources, the core and its co-simulated logic."""

from spicerun import ROOT

F_REF = 50e6
SEL = {10: "00", 12: "01", 14: "10", 16: "11"}

# ngspice can't read a bus in an instance line, so the core's ports are plain names
BAND_PORTS = ["band3", "band2", "band1", "band0"]
CODE_PORTS = [f"code{bit}" for bit in range(11, -1, -1)]
PHASES = [f"ph{index}" for index in range(7, -1, -1)]
WORD_PORTS = [f"word{bit}" for bit in range(7, -1, -1)]
TRIM_PORTS = [f"trim{bit}" for bit in range(5, -1, -1)]
RAW_PORTS = ["seen", "first"] + [f"lapn{bit}" for bit in range(5, -1, -1)] + [f"tap{bit}" for bit in range(4, -1, -1)]

# Runs that read only the ring and divider hold the quantiser out of calibration at mid trim,
# because its trim sets only its own ring's current.
READ_TRIM = 32

# The ring enabled from the operating point starts from r0 and r1 held low, the state that its stop
# circuit holds. An enable edge would kick idac down through the header, and the ring would take
# 7 to 11 ns to recover from it.
HELD_START = ".ic v(xosc.r0)=0 v(xosc.r1)=0"


def level(bit, vdd):
    return f"{vdd:g}" if bit else "0"


def stepped(values, windows, vdd, edge=50e-12):
    """A PWL source text that holds each 0/1 value for its window."""
    points, time = [(0.0, level(values[0], vdd))], 0.0
    for index in range(1, len(values)):
        time += windows[index - 1]
        points += [(time, level(values[index - 1], vdd)), (time + edge, level(values[index], vdd))]
    return "pwl(" + " ".join(f"{at:.6g} {volts}" for at, volts in points) + ")"


def band_bits(band):
    return [(band >> bit) & 1 for bit in range(3, -1, -1)]


def setting_sources(settings, windows, vdd):
    """Band and code sources that step through (band, code, ...) settings, one window each."""
    lines = []
    for index, port in enumerate(BAND_PORTS):
        lines.append(f"V{port} {port} 0 {stepped([band_bits(one[0])[index] for one in settings], windows, vdd)}")
    for index, port in enumerate(CODE_PORTS):
        lines.append(f"V{port} {port} 0 {stepped([code_bits(one[1])[index] for one in settings], windows, vdd)}")
    return lines


def code_bits(code):
    """The 12 DAC bits of an integral code, main byte first."""
    return [(code >> bit) & 1 for bit in range(11, -1, -1)]


def core_instance(trim=READ_TRIM, vdd=None):
    """The core, with static quantiser trim and calibration sources, or none where trim is None
    and the logic drives them (tdc_cal and tdc_trim). vdd is needed with a trim."""
    lines = ["Xcore ref en_bias en_ring en_pump pfd_clr band3 band2 band1 band0\n+ " + " ".join(CODE_PORTS)
             + "\n+ sel1 sel0 rstb early fb vp cal " + " ".join(TRIM_PORTS) + "\n+ " + " ".join(RAW_PORTS)
             + " wide\n+ " + " ".join(PHASES) + " vdd vdd_phy 0 poiseclk_core", quantiser_reset()]
    if trim is not None:
        lines.append(quantiser_sources(trim, vdd))
    return "\n".join(lines)


def quantiser_reset(instance="xcore.xtdc"):
    """The quantiser as the reference's last fall leaves it: its own reset held through the operating
    point and let go at time zero, with the reference low.

    Its stopped ring, lap latches and precharged detectors hold their state as charge while the
    reference is low, so without a reset they have no DC value. ngspice can then miss the operating
    point, and its pseudo-transient fallback starts the run with the bias filter (40 us) far from
    settled.
    """
    return f".ic v({instance}.rstb)=0"


def quantiser_sources(trim, vdd, cal=False):
    if not 0 <= trim < 64:
        raise ValueError(f"trim {trim} out of range")
    bits = [(trim >> bit) & 1 for bit in range(5, -1, -1)]
    return static_sources(["cal", *TRIM_PORTS], [int(cal), *bits], vdd)


def supplies(vdd):
    # The PHY's strobe drivers and the bench's own buffers have supplies of their own, so that
    # i(vsupply) is the analog core alone.
    return "\n".join([f"Vsupply vdd 0 {vdd:g}", f"Vphy vdd_phy 0 {vdd:g}", f"Vbench vdd_bench 0 {vdd:g}"])


def enables(vdd, pump, start=1e-9):
    """The bias is on from the operating point, so that the bias, vcm and the DAC's reference start
    settled (its 7 pF reference gate would take some 250 ns to charge from the band current).
    The ring starts shortly after, from its stopped state.

    Where the pump is used it is on from the operating point too, because its sources coming up
    disturb vcm for some 200 ns. Such a deck must hold the PFD's clear high from the operating point.
    """
    lines = [f"Ven_bias en_bias 0 {vdd:g}",
             f"Ven_ring en_ring 0 pwl(0 0 {start:.4g} 0 {start + 100e-12:.4g} {vdd:g})",
             f"Ven_pump en_pump 0 {vdd if pump else 0:g}"]
    return "\n".join(lines)


def pfd_clear(vdd):
    """The PFD held cleared, as the sequencer holds it while the loop is open."""
    return f"Vpfd_clr pfd_clr 0 {vdd:g}"


def control_source(name, vdd, high_at_start, toggles, edge=100e-12):
    """A logic-level PWL source that starts high or low and toggles at each time in toggles."""
    level = vdd if high_at_start else 0.0
    if not toggles:
        return f"V{name} {name} 0 {level:g}"
    points = [(0.0, level)]
    for time in toggles:
        points += [(time, level), (time + edge, vdd - level)]
        level = vdd - level
    return f"V{name} {name} 0 pwl(" + " ".join(f"{at:.6g} {volts:g}" for at, volts in points) + ")"


def static_sources(names, bits, vdd):
    return "\n".join(f"V{name} {name} 0 {level(bit, vdd)}" for name, bit in zip(names, bits))


def divider_select(n, vdd):
    return static_sources(["sel1", "sel0"], [int(bit) for bit in SEL[n]], vdd)


def reference_source(vdd, delay, period=1 / F_REF, edge=100e-12):
    """The reference through a buffer of kit transistors, so that it has a real source impedance."""
    return "\n".join([
        f"Vref_in ref_in 0 pulse(0 {vdd:g} {delay:.6g} {edge:g} {edge:g} {period / 2 - edge:.6g} {period:.6g})",
        *REFERENCE_BUFFER])


def reference_edges(vdd, rising, edge=100e-12):
    """The reference buffer driven with rising edges at the given times (50% points at ref_in).

    Each high phase lasts half the interval to the next rising edge, so a phase or frequency step
    can be placed on any edge. The last interval is repeated once to close the last high phase.
    """
    rising = [float(time) for time in rising]
    if len(rising) < 2 or any(later <= earlier for earlier, later in zip(rising, rising[1:])):
        raise ValueError("the reference needs at least two rising edges in increasing order")
    if rising[0] < edge:
        raise ValueError(f"the first reference edge at {rising[0]:.4g} s leaves no room for its ramp")
    points = [(0.0, 0.0)]
    for index, time in enumerate(rising):
        interval = (rising[index + 1] if index + 1 < len(rising) else 2 * time - rising[index - 1]) - time
        fall = time + interval / 2
        points += [(time - edge / 2, 0.0), (time + edge / 2, vdd), (fall - edge / 2, vdd), (fall + edge / 2, 0.0)]
    return "\n".join([
        "Vref_in ref_in 0 pwl(" + " ".join(f"{at:.9g} {volts:g}" for at, volts in points) + ")",
        *REFERENCE_BUFFER])


REFERENCE_BUFFER = [
    "Xref_a ref_in ref_mid vdd_bench 0 source_inverter",
    "Xref_b ref_mid ref vdd_bench 0 source_inverter",
    "Cw_ref ref 0 10f",
]


SOURCE_INVERTER = """.subckt source_inverter in out vdd vss
XMn out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends source_inverter"""


def cosim(vvp, vdd, preset_code):
    """The tracking logic in Icarus, joined through bridges whose delays and edges are all set.

    d_cosim hands the first node of each list to the top bit of the module's vector, and only an
    absolute path to the .vvp loads. d_cosim starts its outputs at zero at the operating point, so
    the container sends the code's difference from the preset and inverters on the preset's ones
    restore it. The DAC then holds the preset from the operating point on, as in the tuning runs.
    The quantiser's raw bits go in beside the sampler's decision, and the word that the logic
    decoded from them comes out for the bench to read.
    """
    flips = [f"flip_d{bit}" for bit in range(11, -1, -1)]
    codes = [f"code_d{bit}" for bit in range(11, -1, -1)]
    words = [f"word_d{bit}" for bit in range(7, -1, -1)]
    inputs = ["ref", "rst_n", "early", "pfd_clr", *RAW_PORTS]
    digital = [f"{name}_d" for name in inputs]
    lines = [
        f"Alogic_in [{' '.join(inputs)}] [{' '.join(digital)}] logic_in",
        f".model logic_in adc_bridge(in_low={vdd / 2:.4g} in_high={vdd / 2:.4g} rise_delay=1p fall_delay=1p)",
        f"Alogic [{' '.join(digital)}] [stepped_d hold_d {' '.join(words)} {' '.join(flips)}] integ_logic",
        f'.model integ_logic d_cosim(simulation="ivlng" sim_args=["{vvp}"] delay=300p)',
    ]
    for bit, flip, code in zip(code_bits(preset_code), flips, codes):
        lines.append(f"A{code} {flip} {code} {'restore_one' if bit else 'restore_zero'}")
    lines += [
        ".model restore_one d_inverter(rise_delay=1p fall_delay=1p)",
        ".model restore_zero d_buffer(rise_delay=1p fall_delay=1p)",
        f"Alogic_out [stepped_d hold_d {' '.join(words)} {' '.join(codes)}] [integ_stepped integ_hold "
        + " ".join(WORD_PORTS + CODE_PORTS) + "] logic_out",
        f".model logic_out dac_bridge(out_low=0 out_high={vdd:g} out_undef={vdd / 2:g} "
        "input_load=1f t_rise=50p t_fall=50p)",
    ]
    return "\n".join(lines)


def transient(stop, step=24e-12, klu=False):
    """Trap integration and a step of at most 24 ps, 52 steps for each 800 MHz cycle.

    A 20 ps step made d_cosim stop with 'timestep too small' on the reference edges. ngspice
    lowers trtol from 7 to 1 in a deck with any XSPICE device, which more than doubled the time
    points of the closed loop, so xtrtol keeps the tuning runs' 7 there too.
    """
    return f".option method=trap xtrtol=7{' klu' if klu else ''}\n.tran {step:.3g} {stop:.6g} 0 {step:.3g}"


# div2's input inverter, with 10 fF for the gates that it drives, loads clk as the whole divider
# does. Runs that read the ring alone take it in place of the divider, whose stages toggle at
# every ring cycle and took a third of a range run's CPU.
DIVIDER_INPUT = """.subckt divider_input clk vdd vss
XMp ck clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMn ck clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
Cck ck vss 10f
.ends divider_input"""
