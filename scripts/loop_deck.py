"""Deck text for runs of the whole analog core: sources, the core and its co-simulated logic."""

from spicerun import ROOT

F_REF = 50e6
SEL = {10: "00", 12: "01", 14: "10", 16: "11"}

# ngspice can't read a bus in an instance line, so the core's ports are plain names
BAND_PORTS = ["band3", "band2", "band1", "band0"]
CODE_PORTS = [f"code{bit}" for bit in range(11, -1, -1)]
PHASES = [f"ph{index}" for index in range(7, -1, -1)]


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


def core_instance():
    return ("Xcore ref en_bias en_ring en_pump pfd_clr band3 band2 band1 band0\n+ " + " ".join(CODE_PORTS)
            + "\n+ sel1 sel0 rstb early fb vp " + " ".join(PHASES) + " vdd vdd_phy 0 poiseclk_core")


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


def static_sources(names, bits, vdd):
    return "\n".join(f"V{name} {name} 0 {level(bit, vdd)}" for name, bit in zip(names, bits))


def divider_select(n, vdd):
    return static_sources(["sel1", "sel0"], [int(bit) for bit in SEL[n]], vdd)


def reference_source(vdd, delay, period=1 / F_REF, edge=100e-12):
    """The reference through a buffer of kit transistors, so that it has a real source impedance."""
    return "\n".join([
        f"Vref_in ref_in 0 pulse(0 {vdd:g} {delay:.6g} {edge:g} {edge:g} {period / 2 - edge:.6g} {period:.6g})",
        "Xref_a ref_in ref_mid vdd_bench 0 source_inverter",
        "Xref_b ref_mid ref vdd_bench 0 source_inverter",
        "Cw_ref ref 0 10f",
    ])


SOURCE_INVERTER = """.subckt source_inverter in out vdd vss
XMn out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends source_inverter"""


def cosim(vvp, vdd):
    """The integral path in Icarus, joined through bridges whose delays and edges are all set.

    d_cosim hands the first node of each list to the top bit of the module's vector, and only an
    absolute path to the .vvp loads. integ_run gates the clock, as the sequencer freezes the path.
    It must only fall, or rise while ref is low, so that the gate makes no extra rising edge.
    """
    outputs = " ".join(f"code_d{bit}" for bit in range(11, -1, -1))
    return "\n".join([
        "Alogic_in [ref rst_n early integ_run] [ref_d rst_n_d early_d run_d] logic_in",
        f".model logic_in adc_bridge(in_low={vdd / 2:.4g} in_high={vdd / 2:.4g} rise_delay=1p fall_delay=1p)",
        "Alogic_gate [ref_d run_d] clk_d logic_gate",
        ".model logic_gate d_and(rise_delay=1p fall_delay=1p)",
        f"Alogic [clk_d rst_n_d early_d] [{outputs}] integ_logic",
        f'.model integ_logic d_cosim(simulation="ivlng" sim_args=["{vvp}"] delay=300p)',
        f"Alogic_out [{outputs}] [" + " ".join(CODE_PORTS) + "] logic_out",
        f".model logic_out dac_bridge(out_low=0 out_high={vdd:g} out_undef={vdd / 2:g} "
        "input_load=1f t_rise=50p t_fall=50p)",
    ])


def transient(stop, step=24e-12):
    """Trap integration and a step of at most 24 ps, 52 steps for each 800 MHz cycle.

    A 20 ps step made d_cosim stop with 'timestep too small' on the reference edges.
    """
    return f".option method=trap\n.tran {step:.3g} {stop:.6g} 0 {step:.3g}"
