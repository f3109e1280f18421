#!/usr/bin/env python3
"""ring noise bench: tangential ISF of the free-running ring at 800 MHz, its charge-injection
cross-check, and the ring's phase noise from the ISF and .noise at frozen points of the cycle."""

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import loop_deck as deck  # noqa: E402
from measure import MeasureError, edge_times, read_wrdata  # noqa: E402
from model import isf  # noqa: E402
from spicerun import ROOT, Run, SimulationError, measured  # noqa: E402

TARGET_HZ = 800e6
NODES = [f"r{index}" for index in range(8)]
RAIL = "xring.vr"

STEP = 10e-12           # 125 steps per 800 MHz cycle
HELD_START = ".ic v(r0)=0 v(r1)=0"
SETTLE = 20e-9          # from the held start
TRIAL = 24e-9           # a tuning trial, read from TRIAL_READ
TRIAL_READ = 8e-9
RECORD = 10e-9          # steady-state cycles before the first kick
KICKS = 32
KICK_SPACING = 8        # cycles between kicks
KICK_AMPS = 400e-6
KICK_RISE = 5e-12
KICK_WIDTH = 10e-12
BEFORE_CYCLES = 4       # crossings fitted ahead of a kick
AFTER_FROM = 3          # cycles left for the phase to settle
AFTER_CYCLES = 4

BIAS_POINTS = 16
NOISE_SWEEP = "dec 5 1e3 3e9"
WHITE_FROM = 3e8
FLICKER_TO = 1e8


# Flattened oscillator level, so that the ring nodes are nets of the deck

PORT_NETS = {"en": "en_ring", "vp": "vcm", "vss": "0"}


def oscillator_body():
    """The body of the oscillator subcircuit, with its ports renamed to the deck's nets."""
    text = (ROOT / "spice/oscillator.spice").read_text()
    lines, inside, ports = [], False, []
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside, ports = True, words[2:]
            continue
        if words[0].lower() == ".ends":
            break
        if inside:
            nets = [PORT_NETS.get(word, word) if "=" not in word else word for word in words[1:]]
            lines.append(" ".join([words[0]] + nets))
    if not lines or "vss" not in ports:
        raise SimulationError("spice/oscillator.spice: no oscillator subcircuit found")
    return "\n".join(lines)


def running_enables(vdd):
    """Bias and ring on from the operating point, the pump off."""
    return [f"Ven_bias en_bias 0 {vdd:g}", f"Ven_ring en_ring 0 {vdd:g}", "Ven_pump en_pump 0 0"]


def static_rig(run, band, code):
    vdd = run.vdd
    lines = [deck.supplies(vdd), *running_enables(vdd),
             deck.static_sources(deck.BAND_PORTS, deck.band_bits(band), vdd),
             deck.static_sources(deck.CODE_PORTS, deck.code_bits(code), vdd)]
    return lines + common_rig(run)


def common_rig(run):
    return ["Xbias en_bias ibias vcm vdd 0 bias",
            "Xdac " + " ".join(deck.CODE_PORTS) + " iband idac vdd 0 dac",
            oscillator_body(),
            # the pump's diode stands in as the load of the ring's pump current
            "XMpump_load ipump ipump 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58"]


# Tuning to 800 MHz

def tuning(run):
    """Band by bisection at mid code, then the code in that band or the next, within 0.5%.

    The period is read again at the best setting over ten cycles from SETTLE, because the kicks
    are spaced from it."""
    vdd = run.vdd
    bits = [f".param b{bit} = 0" for bit in range(4)] + [f".param c{bit} = 0" for bit in range(12)]
    sources = [f"V{port} {port} 0 {{{vdd:g}*b{3 - index}}}" for index, port in enumerate(deck.BAND_PORTS)]
    sources += [f"V{port} {port} 0 {{{vdd:g}*c{11 - index}}}" for index, port in enumerate(deck.CODE_PORTS)]
    apply = []
    for bit in range(4):
        apply += [f"let bit = floor(band/{2 ** bit}) - 2*floor(band/{2 ** (bit + 1)})", f"alterparam b{bit} = $&bit"]
    for bit in range(12):
        apply += [f"let bit = floor(code/{2 ** bit}) - 2*floor(code/{2 ** (bit + 1)})", f"alterparam c{bit} = $&bit"]
    apply = "\n".join(apply)
    target = TARGET_HZ / 1e6
    control = f"""
.option method=trap
.control
set num_threads=1
save v(r0)
let target = {target:g}
let blo = -1
let bhi = 16
let band = 8
let code = 2048
let clo = 0
let chi = 0
let stage = 0
let best = 1e9
let bestband = -1
let bestcode = -1
while stage < 3
  if stage = 0
    let band = floor((blo + bhi)/2)
    let code = 2048
  else
    let code = floor((clo + chi)/2)
  end
{apply}
  reset
  tran 24p {TRIAL:g} 0 24p
  let ta = -1
  let tb = -1
  meas tran trial_a when v(r0)={vdd / 2:g} rise=1 td={TRIAL_READ:g}
  meas tran trial_b when v(r0)={vdd / 2:g} rise=5 td={TRIAL_READ:g}
  let ta = trial_a
  let tb = trial_b
  if ta < 0
    echo Error: no ring edges at band $&band code $&code
    quit 1
  end
  if tb <= ta
    echo Error: no ring edges at band $&band code $&code
    quit 1
  end
  let f = 4/(tb - ta)/1e6
  echo trial band $&band code $&code $&f MHz
  if abs(f - target) < best
    let best = abs(f - target)
    let bestband = band
    let bestcode = code
  end
  if stage = 0
    if f < target
      let blo = band
    else
      let bhi = band
    end
    if bhi - blo <= 1
      if blo >= 0
        let clo = 2048
        let chi = 4096
        let band = blo
        let stage = 1
      else
        let band = 0
        let clo = -1
        let chi = 2048
        let stage = 2
      end
    end
  else
    if f < target
      let clo = code
    else
      let chi = code
    end
    if abs(f - target) < 0.005*target
      let stage = 3
    end
    if stage < 3
      if chi - clo <= 1
        if stage = 1
          if bhi <= 15
            let band = bhi
            let clo = -1
            let chi = 2048
            let stage = 2
          else
            let stage = 3
          end
        else
          let stage = 3
        end
      end
    end
  end
  destroy all
end
let band = bestband
let code = bestcode
{apply}
reset
tran 24p {SETTLE + 16e-9:g} 0 24p
let ta = -1
let tb = -1
meas tran settled_a when v(r0)={vdd / 2:g} rise=1 td={SETTLE:g}
meas tran settled_b when v(r0)={vdd / 2:g} rise=11 td={SETTLE:g}
let ta = settled_a
let tb = settled_b
if tb <= ta
  echo Error: no ring edges at the tuned setting
  quit 1
end
if ta < 0
  echo Error: no ring edges at the tuned setting
  quit 1
end
let tuned_band = bestband
let tuned_code = bestcode
let tuned_error_mhz = best
let tuned_period = (tb - ta)/10
print tuned_band
print tuned_code
print tuned_error_mhz
print tuned_period
.endc"""
    lines = bits + [deck.supplies(vdd), *running_enables(vdd)] + sources + common_rig(run) + [HELD_START]
    text = run.simulate("tuning", "\n".join(lines) + control, "ring noise: band and code for 800 MHz")
    band, code = int(measured(text, "tuned_band")), int(measured(text, "tuned_code"))
    if not (0 <= band <= 15 and 0 <= code <= 4095) or measured(text, "tuned_error_mhz") > 0.02 * target:
        raise SimulationError(f"tuning found no setting within 2% of {target:g} MHz")
    return band, code, measured(text, "tuned_period")


# Steady state and charge injection, one transient

def injection_run(run, band, code, period):
    spacing = (KICK_SPACING + 1 / KICKS) * period
    first = SETTLE + RECORD
    stop = first + KICKS * spacing + period
    lines = static_rig(run, band, code) + [HELD_START]
    lines.append(f"Ikick 0 r0 pulse(0 {KICK_AMPS:g} {first:.6g} {KICK_RISE:g} {KICK_RISE:g} "
                 f"{KICK_WIDTH:g} {spacing:.9g})")
    saved = " ".join(f"v({node})" for node in NODES + [RAIL])
    # KLU is used for this transient only; the frozen-point run's .noise needs the default solver.
    lines += [f".save {saved}", ".option method=trap klu", f".tran {STEP:g} {stop:.6g} 0 {STEP:g}",
              ".control", "set num_threads=1", "set wr_singlescale", "run",
              f"wrdata injection.txt {saved}", ".endc"]
    run.simulate("injection", "\n".join(lines), "ring noise: steady state, then charge kicks into r0")
    waves = read_wrdata(run.folder / "injection.txt", NODES + ["vr"], single_scale=True)
    time = waves["r0"][0]
    return time, np.array([waves[name][1] for name in NODES + ["vr"]]), first, spacing


def kick_response(time, r0, level, first, spacing, period):
    """Phase (rad) at each kick's charge centroid and the phase shift (rad) it left."""
    crossings = edge_times(time, r0, level)
    phases, shifts = [], []
    for index in range(KICKS):
        centre = first + index * spacing + KICK_RISE + KICK_WIDTH / 2
        before = crossings[(crossings < centre - KICK_RISE) & (crossings > centre - (BEFORE_CYCLES + 1) * period)]
        after = crossings[(crossings > centre + (AFTER_FROM - 0.5) * period)
                          & (crossings < centre + (AFTER_FROM + AFTER_CYCLES - 0.5) * period)]
        if before.size < BEFORE_CYCLES or after.size < AFTER_CYCLES:
            raise SimulationError(f"kick {index}: {before.size} crossings before and {after.size} after")

        # one period for both windows and a step in time between them
        count_before = np.arange(before.size) - before.size
        count_after = np.round((after - before[-1]) / period) - 1
        counts = np.concatenate([count_before, count_after])
        step = np.concatenate([np.zeros(before.size), np.ones(after.size)])
        design = np.column_stack([np.ones(counts.size), counts, step])
        (origin, fitted_period, delay), *_ = np.linalg.lstsq(design, np.concatenate([before, after]), rcond=None)
        phases.append(2 * np.pi * ((centre - origin) / fitted_period % 1.0))
        shifts.append(-2 * np.pi * delay / fitted_period)
    return np.array(phases), np.array(shifts)


# Frozen points of the cycle: capacitance and noise current of every node

def frozen_run(run, band, code, points):
    """.ac and .noise with the ring nodes and the rail held at each bias point.

    Each node is held by a source whose current is read. The rail is held too, so that the header's
    noise lands in its own source and the ring devices see their transient bias."""
    names = NODES + ["vr"]
    lines = static_rig(run, band, code)
    for name, value in zip(names, points[0]):
        net = RAIL if name == "vr" else name
        lines.append(f"Vhold_{name} {net} 0 dc {value:.6g} ac 0")
        lines.append(f"Hsense_{name} sense_{name} 0 Vhold_{name} 1")
    lines += ["Vnoise_in noise_in 0 dc 0 ac 1", "Rnoise_in noise_in 0 1k"]
    control = [".control", "set num_threads=1", "set wr_singlescale"]
    for index, point in enumerate(points):
        control += [f"alter vhold_{name} = {value:.6g}" for name, value in zip(names, point)]
        for name in names:
            control += [f"alter @vhold_{name}[acmag] = 1", f"ac lin 1 {TARGET_HZ:g} {TARGET_HZ:g}",
                        f"wrdata ac_{index}_{name}.txt " + " ".join(f"i(vhold_{other})" for other in names),
                        f"alter @vhold_{name}[acmag] = 0", "destroy all"]
        for name in names:
            control += [f"noise v(sense_{name}) vnoise_in {NOISE_SWEEP}", "setplot noise1",
                        f"wrdata noise_{index}_{name}.txt onoise_spectrum", "destroy all"]
    control += ["echo frozen points done", ".endc"]
    text = run.simulate("frozen", "\n".join(lines + control), "ring noise: capacitance and noise at frozen points")
    if "frozen points done" not in text:
        raise SimulationError("frozen-point run stopped early")
    return names


def read_columns(path, count):
    """Rows of a wrdata file with one scale column, complex values taking two columns."""
    if not path.is_file():
        raise SimulationError(f"{path.name}: not written")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise SimulationError(f"{path.name}: unreadable") from None
    if data.ndim != 2 or data.shape[1] != count or not np.all(np.isfinite(data)):
        raise SimulationError(f"{path.name}: {data.shape} values, {count} columns expected")
    return data


def capacitance_matrix(folder, index, names):
    """C[j, i] = -Im(i(vhold_j)) / omega with node i driven. The source current flows out of the node."""
    omega = 2 * np.pi * TARGET_HZ
    matrix = np.empty((len(names), len(names)))
    for column, name in enumerate(names):
        data = read_columns(folder / f"ac_{index}_{name}.txt", 1 + 2 * len(names))
        imaginary = data[0, 2::2]
        matrix[:, column] = -imaginary / omega
    return matrix


def noise_spectrum(folder, index, name):
    """Frequencies and the noise current PSD (A^2/Hz) into one holding source."""
    data = read_columns(folder / f"noise_{index}_{name}.txt", 2)
    if data.shape[0] < 10 or np.any(data[:, 1] <= 0):
        raise SimulationError(f"noise at point {index}, node {name}: too few or negative values")
    return data[:, 0], data[:, 1] ** 2


def split_noise(frequency, density, where):
    """White level, taken as the mean above WHITE_FROM, and the flicker excess below FLICKER_TO."""
    top = density[frequency >= WHITE_FROM]
    if top.size < 3 or np.ptp(top) > 0.3 * np.mean(top):
        raise SimulationError(f"noise at {where} has no white plateau above {WHITE_FROM:g} Hz")
    white = float(np.mean(top))
    keep = frequency <= FLICKER_TO
    return white, np.maximum(density[keep] - white, 0.0), frequency[keep]


# The whole bench

@dataclass
class RingNoise:
    frequency_hz: float
    band: int
    code: int
    gamma: np.ndarray
    gamma_rms: np.ndarray
    gamma_dc: np.ndarray
    q_max: np.ndarray
    capacitance: np.ndarray
    white_a2_hz: np.ndarray         # node, bias point
    flicker_a2_hz: np.ndarray       # node, bias point, frequency
    flicker_frequencies: np.ndarray
    rail_frequencies: np.ndarray
    rail_a2_hz: np.ndarray          # into the held rail, mean over the bias points
    kick_phases: np.ndarray
    kick_gamma: np.ndarray
    isf_error_pct: float
    rail_ripple_v: float
    noise: isf.PhaseNoise
    kick_isf: np.ndarray            # node, phase: the kicked node's measured ISF, shifted to each node
    kick_noise: isf.PhaseNoise
    caveat: str = isf.CAVEAT

    @property
    def gamma_rms_kick(self):
        return isf.gamma_rms(self.kick_isf)

    @property
    def gamma_dc_kick(self):
        return isf.gamma_dc(self.kick_isf)

    def phase_noise_dbc_hz(self, offsets_hz, part="total", source="tangential"):
        """L(df) in dBc/Hz from the tangential ISF, or with source="kicks" from the injected one."""
        noise = {"tangential": self.noise, "kicks": self.kick_noise}[source]
        return noise.dbc_hz(offsets_hz, part)


def measure(run=None):
    """Tune the ring to 800 MHz, then extract its ISF, cross-check it and estimate its phase noise."""
    run = run or Run()
    band, code, period = tuning(run)

    # steady state ahead of the kicks
    time, states, first, spacing = injection_run(run, band, code, period)
    quiet = (time >= SETTLE) & (time <= first)
    orbit = isf.orbit(time[quiet], states[:len(NODES), quiet], cycles=6)
    period = orbit.period
    if abs(1 / period - TARGET_HZ) > 0.02 * TARGET_HZ:
        raise SimulationError(f"ring runs at {1e-6 / period:.1f} MHz, not within 2% of 800")
    rail_ripple = float(np.ptp(states[-1, quiet]))

    # frozen bias points, the rail taken from the same cycle
    rail_orbit = isf.orbit(time[quiet], np.vstack([states[:1, quiet], states[-1:, quiet]]), cycles=6)
    picks = np.arange(BIAS_POINTS) * orbit.phase.size // BIAS_POINTS
    points = np.column_stack([orbit.states[:, picks].T, rail_orbit.states[1, picks]])
    names = frozen_run(run, band, code, points)
    matrices = np.array([capacitance_matrix(run.folder, index, names) for index in range(BIAS_POINTS)])
    nodes = len(NODES)
    mean_matrix = matrices.mean(axis=0)[:nodes, :nodes]
    capacitance = 0.5 * (mean_matrix + mean_matrix.T)

    white, flicker, frequencies = np.empty((nodes, BIAS_POINTS)), [], None
    for row, name in enumerate(NODES):
        flicker.append([])
        for index in range(BIAS_POINTS):
            white[row, index], excess, frequencies = split_noise(*noise_spectrum(run.folder, index, name),
                                                                 f"point {index}, node {name}")
            flicker[row].append(excess)
    flicker = np.array(flicker)
    rail = np.array([noise_spectrum(run.folder, index, "vr")[1] for index in range(BIAS_POINTS)]).mean(axis=0)
    rail_frequencies = noise_spectrum(run.folder, 0, "vr")[0]

    # tangential ISF and the kicks
    gamma = isf.tangential_isf(orbit, capacitance)
    q_max = isf.charge_amplitude(orbit, capacitance)
    level = 0.5 * (orbit.states[0].max() + orbit.states[0].min())
    phases, shifts = kick_response(time, states[0], level, first, spacing, period)
    charge = KICK_AMPS * (KICK_WIDTH + KICK_RISE)
    kick_gamma = q_max[0] * shifts / charge
    tangential = np.interp(phases, orbit.phase, gamma[0], period=2 * np.pi)
    error = 100 * np.sqrt(np.mean((kick_gamma - tangential) ** 2) / np.mean(tangential ** 2))

    # the kicked node's ISF, repeated on the other nodes by their lag
    kicked = isf.sampled_isf(phases, kick_gamma, orbit.phase)
    injected = np.array([isf.shifted(kicked, lag, orbit.phase) for lag in isf.lags(orbit)])

    noise = isf.phase_noise(gamma, q_max, white, flicker, frequencies)
    kick_noise = isf.phase_noise(injected, q_max, white, flicker, frequencies)
    return RingNoise(1 / period, band, code, gamma, isf.gamma_rms(gamma), isf.gamma_dc(gamma), q_max,
                     capacitance, white, flicker, frequencies, rail_frequencies, rail,
                     phases, kick_gamma, float(error), rail_ripple, noise, injected, kick_noise)


def main():
    try:
        run = Run()
        result = measure(run)
    except (SimulationError, MeasureError, isf.WaveformError) as error:
        print(f"ring noise bench failed: {error}", file=sys.stderr)
        return 1
    np.savez(result_path := run.folder / "ring_noise.npz", gamma=result.gamma,
             kick_phases=result.kick_phases, kick_gamma=result.kick_gamma, capacitance=result.capacitance,
             kick_isf=result.kick_isf, white=result.white_a2_hz, flicker=result.flicker_a2_hz, frequencies=result.flicker_frequencies,
             rail_frequencies=result.rail_frequencies, rail=result.rail_a2_hz)
    print(f"# {result.caveat}")
    print(f"# band {result.band}, code {result.code}; kicks and ISF saved in {result_path.name}")
    print(f"ring_noise_mhz = {result.frequency_hz / 1e6:.3f}")
    for index in range(len(NODES)):
        print(f"gamma_rms_n{index} = {result.gamma_rms[index]:.4f}")
        print(f"gamma_dc_n{index} = {result.gamma_dc[index]:.4f}")
    print(f"isf_error_pct = {result.isf_error_pct:.2f}")
    print(f"phase_noise_1mhz_dbc_hz = {result.phase_noise_dbc_hz([1e6])[0]:.2f}")
    print(f"phase_noise_white_1mhz_dbc_hz = {result.phase_noise_dbc_hz([1e6], 'white')[0]:.2f}")
    print(f"phase_noise_flicker_1mhz_dbc_hz = {result.phase_noise_dbc_hz([1e6], 'flicker')[0]:.2f}")
    print(f"gamma_rms_kick_n0 = {result.gamma_rms_kick[0]:.4f}")
    print(f"gamma_dc_kick_n0 = {result.gamma_dc_kick[0]:.4f}")
    print(f"phase_noise_kick_1mhz_dbc_hz = {result.phase_noise_dbc_hz([1e6], source='kicks')[0]:.2f}")
    print(f"phase_noise_kick_flicker_1mhz_dbc_hz = "
          f"{result.phase_noise_dbc_hz([1e6], 'flicker', 'kicks')[0]:.2f}")
    print(f"node_capacitance_ff = {result.capacitance[0, 0] * 1e15:.2f}")
    print(f"q_max_fc = {result.q_max[0] * 1e15:.2f}")
    print(f"rail_ripple_mv = {result.rail_ripple_v * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
