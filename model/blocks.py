"""Loop parameters of the model from short block runs at the corner."""

import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import loop_deck as deck  # noqa: E402
import measure  # noqa: E402
from spicerun import SimulationError, measured  # noqa: E402

F_REF = 50e6
DIVIDERS = (10, 12, 14, 16)
MID_CODE = 128 << 4
TOP_CODE = 0xFFF
MAP_BANDS = (0, 5, 10, 15)

START = 100e-9           # the ring's frequency creeps by 0.2% over the first 60 ns after enable
WINDOW = 30e-9
SETTLE = 12e-9
BAND_SETTLE = 30e-9
MAP_FIRST_READ = 60e-9
CODE_STEP = 16 << 4      # 16 main codes, about 1.9% of the band current
INJECTED = 25e-6         # from vcm into vp, about 50 mV across Rp
HEADER_DIODE = "m.xosc.xring.xmhd.msky130_fd_pr__pfet_01v8_lvt"
HEADER_RATIO = 20        # ring rail current over the ipump copy (header 400 fingers, copy 20)
BIAS_RUN = 2e-6
BIAS_TOLERANCE = 0.005

SKEW = 20e-12            # inside the PFD's steep region near zero
SKEW_CYCLES = 3
SKEW_STEP = 5e-12

KERNEL_CHARGE_CURRENT = 500e-6
KERNEL_PULSE = 200e-12
KERNEL_EDGE = 10e-12
KERNEL_DELAY = 5e-9
KERNEL_CYCLES = 15
KERNEL_STEP = 20e-12


class BlockError(ValueError):
    pass


@dataclass
class OperatingPoint:
    """The ring near N x 50 MHz: base, one code step up, then a current into vp on top."""
    n: int
    band: int
    code: int
    f_hz: float
    f_code_hz: float
    f_injected_hz: float
    ipump: float
    ipump_code: float
    ipump_injected: float
    vp_code: float
    vp_injected: float


@dataclass
class Parameters:
    n: int
    f_hz: float
    beta: float
    alpha: float
    kv_hz_per_v: float
    ip: float
    k: float
    rs_equivalent: float


@dataclass
class Filter:
    rp: float
    kernel: np.ndarray = field(repr=False)

    @property
    def pole_hz(self):
        """The single pole that puts the same share of the correction into the first cycle."""
        return -math.log(1 - self.kernel[0]) * F_REF / (2 * math.pi)

    @property
    def cp(self):
        return 1 / (2 * math.pi * self.pole_hz * self.rp)


# Arithmetic of the measured figures

def _area(y, x):
    return float(np.sum(np.diff(x) * (y[1:] + y[:-1]) / 2))


def _finite(name, value, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise BlockError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number) or (positive and number <= 0):
        raise BlockError(f"{name} must be {'positive and ' if positive else ''}finite, got {value!r}")
    return number


def loop_parameters(point: OperatingPoint, ip: float, rp: float) -> Parameters:
    """beta = Kv Ip Rp / f, alpha from the code step, and the leg's equivalent Rs.

    The DAC's reference creeps for some 100 ns after a band change, and the ring follows the
    creep through its current. The ipump copy is read in every window, so the creep is taken
    out of the vp step with alpha before Kv is formed.
    """
    f = _finite("frequency", point.f_hz, positive=True)
    ip = _finite("pump current", ip, positive=True)
    rp = _finite("Rp", rp, positive=True)
    f_code = _finite("frequency at the code step", point.f_code_hz, positive=True)
    f_injected = _finite("frequency with current into vp", point.f_injected_hz, positive=True)
    current = _finite("ipump", point.ipump, positive=True)
    current_code = _finite("ipump at the code step", point.ipump_code, positive=True)
    current_injected = _finite("ipump with current into vp", point.ipump_injected, positive=True)
    swing = _finite("vp with current", point.vp_injected) - _finite("vp", point.vp_code)
    if f_code <= f or current_code <= current:
        raise BlockError(f"N = {point.n}: a code step up gave frequency x{f_code / f:.5f}, "
                         f"current x{current_code / current:.5f}")
    if swing <= 0:
        raise BlockError(f"N = {point.n}: current into vp moved vp by {swing * 1e3:+.2f} mV, not up")

    alpha = math.log(f_code / f) / math.log(current_code / current)
    shift = f_code * (math.log(f_injected / f_code) - alpha * math.log(current_injected / current_code))
    if shift <= 0:
        raise BlockError(f"N = {point.n}: current into vp moved the ring by {shift / 1e6:+.3f} MHz, not up")
    kv = shift / swing
    beta = kv * ip * rp / f
    k = ip / (HEADER_RATIO * current)
    return Parameters(n=point.n, f_hz=f, beta=beta, alpha=alpha, kv_hz_per_v=kv, ip=ip, k=k,
                      rs_equivalent=alpha * k * rp / beta)


def kernel_from_response(t, v, charge, period=1 / F_REF, cycles=KERNEL_CYCLES, start=KERNEL_DELAY):
    """Rp and the share of the correction in each reference period after a charge on vp.

    vp is integrated over whole periods from the middle of the injected pulse, less its level
    before the pulse. The last period must hold under 1% of the whole, so that the tail left
    out is small.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    charge = _finite("charge", charge, positive=True)
    if t.ndim != 1 or t.size != v.size or t.size < 10 or not np.all(np.isfinite(v)):
        raise BlockError("vp response is missing or garbled")
    if np.any(np.diff(t) <= 0):
        raise BlockError("vp response time is not increasing")
    middle = start + KERNEL_EDGE / 2 + KERNEL_PULSE / 2
    if t[-1] < middle + cycles * period or t[0] > start / 2:
        raise BlockError(f"vp response covers {t[0] * 1e9:.1f} to {t[-1] * 1e9:.1f} ns, "
                         f"not {cycles} periods after the pulse")
    before = float(np.mean(v[(t > start / 2) & (t < start)]))
    grid = middle + period * np.arange(cycles + 1)
    fine = np.concatenate([np.linspace(grid[index], grid[index + 1], 401)[:-1] for index in range(cycles)]
                          + [grid[-1:]])
    rise = np.interp(fine, t, v) - before
    area = np.array([_area(rise[index * 400:(index + 1) * 400 + 1], fine[index * 400:(index + 1) * 400 + 1])
                     for index in range(cycles)])

    # the pulse's own rise up to its middle belongs to the first period
    lead = (t >= start) & (t <= middle)
    if np.count_nonzero(lead) >= 2:
        area[0] += _area(v[lead] - before, t[lead])
    total = area.sum()
    if total <= 0 or area[0] <= 0:
        raise BlockError(f"vp response to a positive charge integrates to {total:g} V s")
    if abs(area[-1]) > 0.01 * total:
        raise BlockError(f"vp still holds {area[-1] / total:.1%} of its response after {cycles} periods")
    return Filter(rp=total / charge, kernel=area / total)


def pfd_gain(charge_late, charge_early, ip, skew=SKEW):
    """Charge per second of skew near zero, over the pump's DC current.

    The reset pulse's own charge (up against down mismatch) is common to both runs and drops out.
    """
    late = _finite("charge with feedback late", charge_late)
    early = _finite("charge with feedback early", charge_early)
    ip = _finite("pump current", ip, positive=True)
    if late <= early:
        raise BlockError(f"feedback late gave {late * 1e15:.2f} fC and early {early * 1e15:.2f} fC, not more")
    return (late - early) / (2 * skew) / ip


def dac_span(points):
    """The DAC's full scale as a share of the code-0 frequency, for the plant's straight line in code.

    Each operating point steps the code by CODE_STEP, so the local slope over 4096 codes is the
    span. The mean over the points is taken, because the slope falls slowly toward full scale.
    """
    spans = []
    for point in points:
        f = _finite("frequency", point.f_hz, positive=True)
        f_code = _finite("frequency at the code step", point.f_code_hz, positive=True)
        if f_code <= f:
            raise BlockError(f"N = {point.n}: a code step up gave frequency x{f_code / f:.5f}")
        spans.append((f_code / f - 1) * 4096 / CODE_STEP)
    if not spans:
        raise BlockError("no operating point to read the DAC's span from")
    return float(np.mean(spans))


def band_f0_hz(map_hz, span=0.30):
    """Code-0 frequency of every band for the cycle plant, from the band map at mid code.

    ln f is fitted against band by a quadratic, and the plant's straight line in code puts
    mid code at 1 + span/2 of code 0.
    """
    bands = sorted(map_hz)
    frequencies = np.array([_finite(f"band {band} frequency", map_hz[band], positive=True) for band in bands])
    if len(bands) < 3 or np.any(np.diff(frequencies) <= 0):
        raise BlockError("the band map must rise with band over three bands or more")
    fit = np.polyfit(bands, np.log(frequencies), 2)
    at_mid = np.exp(np.polyval(fit, np.arange(16)))
    return at_mid / (1 + span * MID_CODE / 4096)


def pump_current(up, down):
    """The pump's current into vp: the mean of its up and down magnitudes."""
    up = _finite("up current", up)
    down = _finite("down current", down)
    if up <= 0 or down >= 0:
        raise BlockError(f"pump currents have the wrong sign: up {up:g} A, down {down:g} A")
    return (up - down) / 2


def choose_setting(map_hz, n):
    """Band and code near N x 50 MHz from the band map at mid code.

    The band index is read off a quadratic fit of band against frequency. Past either end
    of the map the code is moved to that end of the DAC, leaving room for the code step.
    """
    bands = sorted(map_hz)
    frequencies = np.array([_finite(f"band {band} frequency", map_hz[band], positive=True) for band in bands])
    if len(bands) < 3 or np.any(np.diff(frequencies) <= 0):
        raise BlockError("the band map must rise with band over three bands or more")
    target = n * F_REF
    position = float(np.polyval(np.polyfit(frequencies / 1e6, bands, 2), target / 1e6))
    if position > 15.5:
        return 15, TOP_CODE - CODE_STEP
    if position < -0.5:
        return 0, 0
    return int(np.clip(round(position), 0, 15)), MID_CODE


# Decks

def rig(vdd, counter=True):
    """Oscillator, DAC, bias, pump and divider as in the core, with ammeters where the copies meet.

    The pump is enabled with up and down off, so that its dump currents flow through vcm as in
    the loop, and the counter is held in reset. Without the counter, div2's input stage loads clk
    in its place, as in the ring bench's range runs.
    """
    lines = [deck.supplies(vdd), deck.enables(vdd, pump=True)]
    if counter:
        lines += ["Vrstb rstb 0 0", deck.divider_select(16, vdd)]
    lines += ["Xbias en_bias ibias vcm vdd 0 bias",
              "Xdac " + " ".join(deck.CODE_PORTS) + " iband idac vdd 0 dac",
              "Xosc en_ring band3 band2 band1 band0 ibias iband idac vp ipump clk "
              + " ".join(deck.PHASES) + " vdd vdd_phy 0 oscillator",
              "Vipump ipump ipump_pump 0",
              "Xpump 0 vdd 0 vdd ipump_pump vp vcm en_pump vdd 0 pump"]
    if counter:
        lines += ["Xfeedback clk sel1 sel0 rstb fb fbb vdd 0 feedback_divider", "Cw_fb fb 0 6f", "Cw_fbb fbb 0 6f"]
    else:
        lines += [deck.DIVIDER_INPUT, "Xdivider clk vdd 0 divider_input"]
    return lines + ["Cw_vp vp 0 8f", "Cw_idac idac 0 12f", "Cw_iband iband 0 6f", "Cw_ipump ipump 0 6f",
                    "Cw_ibias ibias 0 6f", "Cw_vcm vcm 0 10f"]


def held(values, windows, edge=100e-12):
    """A PWL text that holds each value for its window."""
    points, time = [(0.0, values[0])], 0.0
    for index in range(1, len(values)):
        time += windows[index - 1]
        points += [(time, values[index - 1]), (time + edge, values[index])]
    return "pwl(" + " ".join(f"{at:.6g} {value:.6g}" for at, value in points) + ")"


def tuning_deck(vdd, settings, windows, name, counter=True):
    """settings are (band, code, injected current) held one window each."""
    lines = rig(vdd, counter) + deck.setting_sources([(band, code) for band, code, _ in settings], windows, vdd)
    lines.append(f"Iinject vcm vp {held([current for _, _, current in settings], windows)}")
    lines += [".save v(ph0) v(vp) i(vipump)", deck.transient(sum(windows) + 1e-9), ".control",
              "set num_threads=1", "set wr_singlescale", "run", f"wrdata {name}.txt v(ph0) v(vp) i(vipump)",
              ".endc"]
    return "\n".join(lines)


def window_figures(waves, windows, vdd, settle=SETTLE, first_begin=None):
    """Frequency of ph0, mean vp and mean ipump current over the settled part of each window.

    first_begin, where given, is where the first window's reading starts instead.
    """
    edges = measure.edge_times(*waves["ph0"], vdd / 2)
    t, vp = waves["vp"]
    _, ipump = waves["ipump"]
    figures = []
    for index, end in enumerate(np.cumsum(windows)):
        begin = end - WINDOW + settle
        if index == 0 and first_begin is not None:
            begin = first_begin
        chosen = edges[(edges > begin) & (edges < end)]
        inside = (t > begin) & (t < end)
        if len(chosen) < 8 or np.count_nonzero(inside) < 8:
            raise SimulationError(f"window {index}: {len(chosen)} ring edges, {np.count_nonzero(inside)} samples")
        figures.append((measure.mean_frequency(chosen), float(np.mean(vp[inside])),
                        float(abs(np.mean(ipump[inside])))))
    return figures


def pump_deck(vdd, references):
    """Up and down currents of the pump at each reference current, vp held at vcm.

    Each pump has its own bias, because the pumps' mismatch currents would otherwise add up in
    the one vcm divider and move it.
    """
    lines = [deck.supplies(vdd), f"Ven_bias en_bias 0 {vdd:g}", f"Ven_pump en_pump 0 {vdd:g}"]
    prints = []
    for index, reference in enumerate(references):
        for side, ports in (("up", "vdd 0 0 vdd"), ("dn", "0 vdd vdd 0")):
            name = f"{side}{index}"
            lines += [f"Xbias_{name} en_bias ibias_{name} vcm_{name} vdd 0 bias",
                      f"Iref_{name} vdd ref_{name} {reference:.6g}",
                      f"Xpump_{name} {ports} ref_{name} vp_{name} vcm_{name} en_pump vdd 0 pump",
                      f"Vhold_{name} vp_{name} vcm_{name} 0"]
            prints.append(f"print_{name} = i(vhold_{name})")
    lines += [".control", "set num_threads=1", "op"] + [f"let {one}" for one in prints]
    lines += [f"print {one.split(' =')[0]}" for one in prints] + [".endc"]
    return "\n".join(lines)


def skew_deck(vdd, reference):
    """PFD and pump with the feedback SKEW late and SKEW early, each with its own bias, vp held at vcm.

    Both clocks pass through a two-inverter buffer of kit devices, as in the loop bench. The PFD
    starts in whatever state the operating point leaves, so the charge is read in the last cycle.
    """
    period = 1 / F_REF
    lines = [deck.SOURCE_INVERTER, deck.supplies(vdd), f"Ven_bias en_bias 0 {vdd:g}", f"Ven_pump en_pump 0 {vdd:g}"]
    for name, skew in (("late", SKEW), ("early", -SKEW)):
        for clock, delay in (("ref", 1e-9), ("fb", 1e-9 + skew)):
            lines += [f"V{clock}_{name} {clock}_in_{name} 0 pulse(0 {vdd:g} {delay:.6g} 100p 100p "
                      f"{period / 2 - 100e-12:.6g} {period:.6g})",
                      f"X{clock}_a_{name} {clock}_in_{name} {clock}_mid_{name} vdd_bench 0 source_inverter",
                      f"X{clock}_b_{name} {clock}_mid_{name} {clock}_{name} vdd_bench 0 source_inverter",
                      f"Cw_{clock}_{name} {clock}_{name} 0 6f"]
        lines += [f"Xbias_{name} en_bias ibias_{name} vcm_{name} vdd 0 bias",
                  f"Xpfd_{name} ref_{name} fb_{name} 0 up_{name} upb_{name} dn_{name} dnb_{name} vdd 0 pfd",
                  f"Iref_{name} vdd iref_{name} {reference:.6g}",
                  f"Xpump_{name} up_{name} upb_{name} dn_{name} dnb_{name} iref_{name} vp_{name} vcm_{name} "
                  "en_pump vdd 0 pump",
                  f"Vhold_{name} vp_{name} vcm_{name} 0"]
        lines += [f"Cw_{node}_{name} {node}_{name} 0 2f" for node in ("up", "upb", "dn", "dnb")]
    begin = 1e-9 + (SKEW_CYCLES - 1) * period - 2e-9
    end = begin + period / 2
    lines += [".option method=trap", f".tran {SKEW_STEP:g} {end + 1e-9:.6g} 0 {SKEW_STEP:g}", ".control",
              "set num_threads=1", "run"]
    lines += [f"meas tran charge_{name} integ i(vhold_{name}) from={begin:.6g} to={end:.6g}" for name in ("late", "early")]
    lines += [".endc"]
    return "\n".join(lines)


def skew_charges(run, reference):
    """Charge into vp with the feedback late and early, from the skew run."""
    text = run.simulate("skew", skew_deck(run.vdd, reference))
    return measured(text, "charge_late"), measured(text, "charge_early")


def pump_gain(run, ip, reference):
    return pfd_gain(*skew_charges(run, reference), ip)


def kernel_deck(vdd, reference):
    """vp after a short charge from vcm into vp, with the pump on and idle."""
    stop = KERNEL_DELAY + (KERNEL_CYCLES + 1) / F_REF
    return "\n".join([
        deck.supplies(vdd), f"Ven_bias en_bias 0 {vdd:g}", f"Ven_pump en_pump 0 {vdd:g}",
        "Xbias en_bias ibias vcm vdd 0 bias",
        f"Iref vdd ref {reference:.6g}",
        "Xpump 0 vdd 0 vdd ref vp vcm en_pump vdd 0 pump",
        "Cw_vp vp 0 8f", "Cw_vcm vcm 0 10f",
        f"Iinject vcm vp pulse(0 {KERNEL_CHARGE_CURRENT:g} {KERNEL_DELAY:g} {KERNEL_EDGE:g} {KERNEL_EDGE:g} "
        f"{KERNEL_PULSE:g} 1)",
        ".option method=trap", f".tran {KERNEL_STEP:g} {stop:.6g} 0 {KERNEL_STEP:g}",
        ".save v(vp)", ".control", "set num_threads=1", "set wr_singlescale", "run", "wrdata kernel.txt v(vp)",
        ".endc"])


WAVES = ["ph0", "vp", "ipump"]
KERNEL_CHARGE = KERNEL_CHARGE_CURRENT * (KERNEL_PULSE + KERNEL_EDGE)


# Runs

def band_map(run, counter=True):
    """Frequency at mid code of each band in MAP_BANDS.

    counter=False leaves the held counter out of the rig, which cuts the run's CPU by some 30% and
    moves the frequencies by about 0.01%.
    """
    windows = [START] + [WINDOW] * (len(MAP_BANDS) - 1)
    settings = [(band, MID_CODE, 0.0) for band in MAP_BANDS]
    run.simulate("band_map", tuning_deck(run.vdd, settings, windows, "band_map", counter))
    waves = measure.read_wrdata(run.folder / "band_map.txt", WAVES, single_scale=True)
    # Band 0 runs near 300 MHz at ss, too slow for eight edges in a window's last 18 ns, so its
    # reading starts once the creep after enable is over.
    figures = window_figures(waves, windows, run.vdd, first_begin=MAP_FIRST_READ)
    return {band: one[0] for band, one in zip(MAP_BANDS, figures)}


def operating_points(run, map_hz, dividers=DIVIDERS, fixed=None, counter=True, name="operating"):
    """Three windows for each N: base, code step, and current into vp with the code still up.

    The code is never stepped down, because the DAC settles downward far slower than upward.
    A band change gets a longer settle. A point's figures depend on the windows ahead of it, so
    every N is read in the same order. fixed maps an N to a band and code of its own in place
    of the one that choose_setting gives, and counter is as for band_map. name is the run's.
    """
    settings, windows, chosen = [], [], []
    for n in dividers:
        band, code = (fixed or {}).get(n) or choose_setting(map_hz, n)
        code = min(code, TOP_CODE - CODE_STEP)
        chosen.append((n, band, code))
        settings += [(band, code, 0.0), (band, code + CODE_STEP, 0.0), (band, code + CODE_STEP, INJECTED)]
        windows += [WINDOW + BAND_SETTLE, WINDOW, WINDOW]
    windows[0] = START
    run.simulate(name, tuning_deck(run.vdd, settings, windows, name, counter))
    waves = measure.read_wrdata(run.folder / f"{name}.txt", WAVES, single_scale=True)
    figures = window_figures(waves, windows, run.vdd)
    points = []
    for index, (n, band, code) in enumerate(chosen):
        (f0, _, i0), (f1, vp1, i1), (f2, vp2, i2) = figures[3 * index:3 * index + 3]
        points.append(OperatingPoint(n=n, band=band, code=code, f_hz=f0, f_code_hz=f1, f_injected_hz=f2,
                                     ipump=i0, ipump_code=i1, ipump_injected=i2, vp_code=vp1, vp_injected=vp2))
    return points


def pump_currents(run, points):
    text = run.simulate("pump", pump_deck(run.vdd, [point.ipump for point in points]))
    return [pump_current(measured(text, f"print_up{index}"), measured(text, f"print_dn{index}"))
            for index in range(len(points))]


def filter_response(run, reference):
    run.simulate("kernel", kernel_deck(run.vdd, reference))
    t, v = measure.read_wrdata(run.folder / "kernel.txt", ["vp"], single_scale=True)["vp"]
    return kernel_from_response(t, v, KERNEL_CHARGE)


def bias_start_deck(vdd, band, code, start=1e-9):
    """The bias and pump enabled at start with the ring stopped, band and code held.

    The header diode's current carries the bias, band legs and DAC together.
    """
    lines = [deck.supplies(vdd), f"Ven_bias en_bias 0 pwl(0 0 {start:.4g} 0 {start + 100e-12:.4g} {vdd:g})",
             "Ven_ring en_ring 0 0", f"Ven_pump en_pump 0 pwl(0 0 {start:.4g} 0 {start + 100e-12:.4g} {vdd:g})"]
    lines += rig(vdd)[2:]
    lines += [deck.static_sources(deck.BAND_PORTS, deck.band_bits(band), vdd),
              deck.static_sources(deck.CODE_PORTS, deck.code_bits(code), vdd),
              ".option method=trap", f".tran 1n {BIAS_RUN:g} 0 2n", f".save @{HEADER_DIODE}[id]", ".control",
              "set num_threads=1", "set wr_singlescale", "run", f"wrdata bias_start.txt @{HEADER_DIODE}[id]", ".endc"]
    return "\n".join(lines)


def settling_time(t, current, start, tolerance=BIAS_TOLERANCE):
    """Time from start after which the current stays within tolerance of its value at the end of the run.

    The end is taken over the last tenth of the run, and the current must have settled before it.
    """
    t = np.asarray(t, dtype=float)
    current = np.abs(np.asarray(current, dtype=float))
    tail = t > t[-1] - (t[-1] - t[0]) / 10
    if t.size < 10 or np.count_nonzero(tail) < 2 or not np.all(np.isfinite(current)):
        raise BlockError("bias start run is missing or garbled")
    final = float(np.mean(current[tail]))
    if final <= 0:
        raise BlockError("bias start run: no current in the header diode")
    outside = np.nonzero(np.abs(current / final - 1) > tolerance)[0]
    if outside.size and t[outside[-1]] >= t[tail][0]:
        raise BlockError(f"bias start run: the current is not within {tolerance:.1%} by the end of the run")
    return float(t[outside[-1]] - start) if outside.size else 0.0


def bias_start(run, band, code, start=1e-9):
    run.simulate("bias_start", bias_start_deck(run.vdd, band, code, start))
    t, current = measure.read_wrdata(run.folder / "bias_start.txt", ["id"], single_scale=True)["id"]
    return settling_time(t, current, start)


def noise_deck(vdd, band, code):
    """.noise at the header's gate with the ring stopped, so that an operating point exists.

    Bias, band legs, DAC and header diode keep the currents they have while the ring runs. The
    deck asks for the Sparse solver because KLU gives wrong .noise results.
    """
    lines = [deck.supplies(vdd), f"Ven_bias en_bias 0 {vdd:g}", "Ven_ring en_ring 0 0", f"Ven_pump en_pump 0 {vdd:g}"]
    lines += rig(vdd)[2:]
    lines += [deck.static_sources(deck.BAND_PORTS, deck.band_bits(band), vdd),
              deck.static_sources(deck.CODE_PORTS, deck.code_bits(code), vdd),
              # .noise needs an input with an ac value; only the output noise is used
              "Vnoise_input noise_input 0 dc 0 ac 1",
              # With the filtered bias line the noise analysis's own operating point failed gmin
              # and source stepping and fell back to a transient; more DC iterations reach it.
              ".option sparse itl1=1000",
              # The stopped ring's rail leaks away through the held stages to about 0.07 V at tt.
              # Without a start there, the noise analysis's own operating point fails every stepping.
              ".nodeset v(xosc.xring.vr)=0.07", ".control", "set num_threads=1", "op",
              f"print @{HEADER_DIODE}[gm] @{HEADER_DIODE}[id]", "noise v(idac) vnoise_input dec 20 1e4 2.5e7",
              "setplot noise1", "wrdata gate_noise.txt onoise_spectrum", ".endc"]
    return "\n".join(lines)


def gate_noise(run, band, code):
    """Frequencies, V^2/Hz at idac from bias, band legs, DAC and header diode, and the diode's gm/Id.

    gm/Id of the header diode turns the gate's noise into relative rail current noise. It is read
    at the operating point, because the gate's voltage in the tuning run still settles for tens
    of ns after a band change while the current has almost settled.
    """
    text = run.simulate("gate_noise", noise_deck(run.vdd, band, code))
    # .noise solves its own operating point. Where that falls back to a transient, the 40 us bias
    # filter has not settled and the noise comes out wrong without any error, so the run fails.
    if "Transient op started" in text:
        raise SimulationError("gate noise: the operating point fell back to a transient op")
    gm = measured(text, f"@{HEADER_DIODE}[gm]")
    current = measured(text, f"@{HEADER_DIODE}[id]")
    frequencies, density = measure.read_wrdata(run.folder / "gate_noise.txt", ["onoise"])["onoise"]
    if np.any(density < 0):
        raise SimulationError("gate noise: a negative noise density")
    return frequencies, density ** 2, _finite("header gm/Id", gm / abs(current), positive=True)
