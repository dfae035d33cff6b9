# ---------------------------------------------------------------------------
# model.py  oscillator model of frequency, amplitude and phase noise
# ---------------------------------------------------------------------------
"""Frequency, amplitude and phase noise of hoylc from block simulations.

Run as the command bench ``model`` of ``signoff/hoylc.toml``, from the
project's root, with the corner in SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_VDD, SIGNOFF_TEMP and SIGNOFF_TOPMETAL2_SHEET:

    python3 -m hoylc.model [--code 4] [--tune 0.5] [--jobs 3] [--dir FOLDER]

Each tank block (core, band bank at the code, varactor at vtune, buffer
input, top-level tank wiring) is driven differentially at frequency f and
differential peak A, with the centre tap left to the tail, and its admittance
at the fundamental is Y_k(A) = I1 / V1 = G_k(A) + j 2 pi f C_k(A). The coil
enters through its own two-port Y at the corner's temperature and TopMetal2
sheet resistance.

    conductance   G_T(A) = Re[Y_coil(f)] + sum_k G_k(A), the core's included
    amplitude     A solves G_T(A) = 0, linear between the two driven
                  amplitudes that bracket the zero
    frequency     f0 solves Im[Y_coil(f) + sum_k (G_k(A) + j 2 pi f C_k(A))] = 0
    loss          G_p = Re[Y_coil(f0)] + sum of G_k(A) over the passive blocks,
                  R_p = 1 / G_p
    loaded Q      Q_L = (2 pi f0 / (2 G_p)) dB/domega
    signal power  P_s = A^2 / (2 R_p)
    noise factor  F = 1 + R_p / (4 k T) [S_pair(f0) + S_tail(2 f0) / pi^2]
    Leeson        L_core(df) = (2 F k T / P_s) [1 + (f0 / (2 Q_L df))^2]
    tuning path   L_i(df) = K_v^2 S_i(df) / (2 df^2)
    pushing       K_I = (f0(+2%) - f0(-2%)) / (0.04 I_tail)
                  L_push(df) = K_I^2 S_I(df) / (2 df^2)
    total         L(df) = L_core(df) + sum_i L_i(df) + L_push(df)

Each pass drives the tank at three amplitudes and at the frequency found by
the pass before. The first pass drives the start guesses, and later ones A and
A (1 +- 5%) around the last answer. Where no pair of amplitudes brackets the
zero of G_T, the pass steps outwards, at most four times. The passes stop when
one agrees with the pass before within 2e-4 in frequency and 1% in amplitude,
and the model fails when six passes do not agree. The current-limited swing
(2 / pi) I_tail R_p and the voltage-limited swing 2 V_ct are printed as
cross-checks only.

The pushing comes from two more solves, with a direct current of 2% of the
tail current added to or drawn from the centre tap. Both drive the amplitudes
A and A (1 +- 5%) of the nominal solution at every pass, so that the two ends
share one interpolation, and they start at its frequency. S_I is the
short-circuit noise current of the tail into the centre tap, from .noise of
the bias block and the core together, flicker included.

S_pair is the differential short-circuit noise current density of the
cross-coupled pair at its bias point and S_tail that of the tail into the
centre tap. The pair commutates the tail current with a square wave whose
fundamental is 4 / pi, so tail noise near 2 f0 lands beside f0 with a power
gain of 1 / pi^2 in the differential current, and all of it is counted. The
tuning-path densities S_i are those of the varactor's gate-source voltage,
from .noise of the varactor and bias: the gate resistors' from its
half-difference over the two sides, vbv's as the summed shares of the bias
block's devices in its mean, and the tuning filter's as the mean less the
half-difference with vbv held by an ideal source. K_v is the model's own
tuning slope.

The independent decks (the amplitudes of one pass, the pushing solves, the
tuning ends, the noise decks and the two reference transients) run at most
three at a time, each ngspice on one thread.

Note that this phase noise is an estimate built from .noise, because ngspice
has no periodic noise analysis. Flicker noise reaches it only through the
pushing, so the pair's own flicker, the AM-to-PM conversion of the varactor
and the Groszkowski shift are left out.
"""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hoylc import spiral
from hoylc.measure import report
from hoylc.stress import logical_lines
from hoylc.waveform import (MeasureError, frequency as window_frequency, mean, read_raw, read_table, vector,
                            window)

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
OFFSET_HZ = 1e6

ROOT = Path(__file__).resolve().parents[1]
TOP_LEVEL = ROOT / "netlist" / "hoylc.spice"
COIL = ROOT / "netlist" / "inductor.spice"
DRIVE = ROOT / "benches" / "drive.inc"

# Iteration of frequency and amplitude
START_FREQUENCY     = 5.7e9
START_AMPLITUDES    = (0.35, 0.55, 0.85)    # differential peaks of the first pass, V
SPREAD              = 0.05                  # later passes drive at A (1 - s), A and A (1 + s)
EXTENSIONS          = 4                     # outward steps a pass may take to bracket the zero
PASSES              = 6
FREQUENCY_AGREEMENT = 2e-4                  # relative, between successive passes
AMPLITUDE_AGREEMENT = 0.01                  # relative, between successive passes

# Pushing
PUSH = 0.02                                 # tail current moved by this fraction either way

# Driven block transients
CYCLES         = 20                         # fundamental taken over this many cycles
BLOCK_STEP     = 1e-12
TANK_SETTLE_NS = 30                         # six varactor gate bias time constants
TANK_COARSE    = 4e-12                      # step limit before the window
TUNE_STEP      = 0.05                       # vtune step for the tuning slope, V

# Reference transient of the whole oscillator
REFERENCE_COARSE     = 4e-12                # step limit before the window
REFERENCE_STEP       = 1e-12                # step limit in the window
REFERENCE_START_NS   = 40.0                 # its half-windows agree within 1 MHz from here
REFERENCE_WINDOW_NS  = 6.0
REFERENCE_SETTLED_HZ = 1e6                  # the two halves of the window must agree
REFERENCE_CODE       = 4                    # band code and vtune / vdd of the specification's rows
REFERENCE_TUNE       = 0.5

# Noise sweeps at low offsets
NOISE_OFFSETS = (1e4, 1e8, 10)              # start, stop, points a decade

# Parallel runs
JOBS = 3                                    # ngspice runs at once


class SimulationError(Exception):
    """A block simulation that failed or left no usable result."""


# ---------------------------------------------------------------------------
# Equations
# ---------------------------------------------------------------------------

def differential_admittance(y):
    """Y seen between the two ports of a symmetric two-port, (I1 - I2) / 2 over V1 - V2."""
    y = np.asarray(y)
    return (y[..., 0, 0] - y[..., 0, 1] - y[..., 1, 0] + y[..., 1, 1]) / 4


def coil_admittance(frequency, temperature, sheet):
    """Differential admittance of the spiral model at a corner."""
    result = differential_admittance(spiral.corner_y(frequency, temperature, sheet))
    return complex(result[0]) if np.ndim(frequency) == 0 else result


def tank_admittance(frequency, coil, blocks):
    """Coil plus every block's G + j omega C, at one frequency."""
    omega = 2 * math.pi * frequency
    return coil(frequency) + sum(block.conductance + 1j * omega * block.capacitance
                                 for block in blocks)


def oscillation_frequency(coil, blocks, low=3e9, high=9e9, tolerance=1.0):
    """Frequency where the tank's susceptance crosses zero, by bisection."""
    def susceptance(frequency):
        return float(np.imag(tank_admittance(frequency, coil, blocks)))

    below, above = susceptance(low), susceptance(high)
    if not (below < 0 < above):
        raise MeasureError(f"the tank has no resonance between {low / 1e9:g} and {high / 1e9:g} GHz")
    while high - low > tolerance:
        middle = (low + high) / 2
        if susceptance(middle) < 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def loss_conductance(frequency, coil, passive):
    """Parallel conductance of the coil and the passive blocks."""
    return float(np.real(coil(frequency))) + sum(block.conductance for block in passive)


def total_conductance(frequency, coil, blocks):
    """G_T: the coil's conductance plus every block's, the core's included."""
    return loss_conductance(frequency, coil, blocks)


def loaded_q(frequency, coil, blocks, conductance, relative_step=1e-4):
    """Q_L = omega0 / (2 G_p) dB/domega, from the tank's own susceptance slope."""
    step = frequency * relative_step
    upper = np.imag(tank_admittance(frequency + step, coil, blocks))
    lower = np.imag(tank_admittance(frequency - step, coil, blocks))
    slope = (upper - lower) / (2 * 2 * math.pi * step)
    return float(2 * math.pi * frequency * slope / (2 * conductance))


def _checked_pairs(amplitudes, conductances):
    amplitudes = np.asarray(amplitudes, dtype=float)
    conductances = np.asarray(conductances, dtype=float)
    if amplitudes.ndim != 1 or amplitudes.shape != conductances.shape:
        raise MeasureError("amplitudes and conductances do not pair up")
    if len(amplitudes) < 2:
        raise MeasureError("fewer than two driven amplitudes")
    if not (np.all(np.isfinite(amplitudes)) and np.all(np.isfinite(conductances))):
        raise MeasureError("a driven amplitude or its conductance is not a finite number")
    if np.any(amplitudes <= 0) or np.any(np.diff(amplitudes) <= 0):
        raise MeasureError("driven amplitudes must be positive and rising")
    return amplitudes, conductances


def bracket(amplitudes, conductances):
    """(low, high, weight) of the first pair where G_T rises through zero, or None.

    The amplitudes must rise, and the zero lies at
    A[low] + weight (A[high] - A[low]).
    """
    amplitudes, conductances = _checked_pairs(amplitudes, conductances)
    for low in range(len(amplitudes) - 1):
        below, above = conductances[low], conductances[low + 1]
        if below <= 0 < above:
            return low, low + 1, float(-below / (above - below))
    return None


def outward(amplitudes, conductances, attempt):
    """The next amplitude to drive when no pair brackets the zero.

    A core with gain to spare at every amplitude asks for a larger one, a core
    short of gain at every amplitude for a smaller one. The step grows with
    each attempt: 10%, 20%, 40% and so on.
    """
    amplitudes, conductances = _checked_pairs(amplitudes, conductances)
    ratio = 1 + 2 * SPREAD * 2**attempt
    if np.all(conductances <= 0):
        return float(amplitudes[-1] * ratio)
    if np.all(conductances > 0):
        return float(amplitudes[0] / ratio)
    raise MeasureError("the total conductance falls through zero as the amplitude rises")


def pushing_slope(low, high, tail_current, step=PUSH):
    """K_I in Hz/A, from the frequencies with the tail moved by -step and +step of itself."""
    if not (math.isfinite(low) and math.isfinite(high)) or low <= 0 or high <= 0:
        raise MeasureError("a pushed frequency is not a positive number")
    if not tail_current > 0 or not step > 0:
        raise MeasureError("the tail current and its step must be positive")
    return (high - low) / (2 * step * tail_current)


def current_limited_amplitude(tail_current, resistance):
    """Differential peak of a pair that steers its whole tail current, (2 / pi) I R_p."""
    return 2 / math.pi * tail_current * resistance


def voltage_limited_amplitude(centre_tap):
    """Differential peak at which each tank node's trough reaches vss."""
    return 2 * centre_tap


def amplitude(tail_current, resistance, centre_tap):
    """The smaller of the two limits, and the name of the one that binds."""
    by_current = current_limited_amplitude(tail_current, resistance)
    by_voltage = voltage_limited_amplitude(centre_tap)
    return (by_current, "current") if by_current <= by_voltage else (by_voltage, "voltage")


def signal_power(peak, resistance):
    """Power of a sine of differential peak A in the parallel resistance."""
    return peak**2 / (2 * resistance)


def noise_factor_terms(pair_density, tail_density, resistance, temperature):
    """F - 1 split into the pair's and the tail's share.

    Densities are one-sided differential short-circuit noise currents in A^2/Hz,
    the tail's taken at twice the oscillation frequency.
    """
    tank = 4 * BOLTZMANN * (temperature + KELVIN) / resistance
    return {"pair": pair_density / tank, "tail": tail_density / math.pi**2 / tank}


def leeson(frequency, quality, offset, noise_factor, power, temperature):
    """Single-sideband phase noise (linear, per Hz) of Leeson's formula."""
    floor = 2 * noise_factor * BOLTZMANN * (temperature + KELVIN) / power
    return floor * (1 + (frequency / (2 * quality * offset))**2)


def frequency_noise(density, slope, offset):
    """Phase noise (linear, per Hz) of a voltage density S_v (V^2/Hz) on a tuning slope K_v (Hz/V)."""
    return slope**2 * density / (2 * offset**2)


def decibels(value):
    return 10 * math.log10(value)


def dominant(contributions):
    """Name of the largest contribution."""
    if not contributions:
        raise MeasureError("no phase-noise contribution")
    return max(contributions, key=contributions.get)


def figure_of_merit(noise_dbc, frequency, offset, power):
    """L(df) - 20 log(f0 / df) + 10 log(P_dc / 1 mW)."""
    return noise_dbc - 20 * math.log10(frequency / offset) + 10 * math.log10(power / 1e-3)


# ---------------------------------------------------------------------------
# Waveform readings
# ---------------------------------------------------------------------------

def last_cycles(time, frequency, cycles=CYCLES):
    """Start and stop of the last whole cycles of a run."""
    stop = float(time[-1])
    return stop - cycles / frequency, stop


def fundamental(time, values, frequency, cycles=CYCLES):
    """Complex amplitude at the frequency, over the last whole cycles of a run."""
    t, part = window(time, values, *last_cycles(time, frequency, cycles))
    kernel = np.exp(-2j * math.pi * frequency * t)
    return complex(2 * np.trapezoid(part * kernel, t) / (t[-1] - t[0]))


@dataclass
class Block:
    """Effective admittance of one block at the fundamental."""
    name: str
    capacitance: float
    conductance: float


@dataclass
class Point:
    """The loaded tank driven at one amplitude."""
    amplitude: float
    blocks: list
    tail_current: float
    centre_tap: float


def interpolate(low, high, weight):
    """The point a fraction weight of the way from low to high, every reading taken linearly."""
    names = [block.name for block in low.blocks]
    if names != [block.name for block in high.blocks]:
        raise MeasureError("the two driven amplitudes hold different blocks")

    def between(first, second):
        return first + weight * (second - first)

    blocks = [Block(first.name, between(first.capacitance, second.capacitance),
                    between(first.conductance, second.conductance))
              for first, second in zip(low.blocks, high.blocks)]
    return Point(between(low.amplitude, high.amplitude), blocks,
                 between(low.tail_current, high.tail_current), between(low.centre_tap, high.centre_tap))


def block_admittances(table, frequency, blocks):
    """Each block's C and G from the current in its own sense sources."""
    time = vector(table, "time")
    voltage = fundamental(time, vector(table, "tankp") - vector(table, "tankn"), frequency)
    found = []
    for name in blocks:
        current = (vector(table, f"i(vsense_{name}_p)") - vector(table, f"i(vsense_{name}_n)")) / 2
        admittance = fundamental(time, current, frequency) / voltage
        found.append(Block(name, admittance.imag / (2 * math.pi * frequency), admittance.real))
    return found


def tail_readings(table, frequency):
    """Tail current into the centre tap and the centre tap's mean level."""
    time = vector(table, "time")
    span = last_cycles(time, frequency)
    current = mean(time, vector(table, "i(vdn)") - vector(table, "i(vdp)"), *span)
    return current, mean(time, vector(table, "ct"), *span)


def reference_frequency(table):
    """Frequency of the reference window, where its two halves agree within 1 MHz."""
    time = vector(table, "time")
    tank = vector(table, "xdut.tankp") - vector(table, "xdut.tankn")
    start, stop = float(time[0]), float(time[-1])
    middle = (start + stop) / 2
    first, second = (window_frequency(time, tank, start, middle), window_frequency(time, tank, middle, stop))
    if abs(second - first) > REFERENCE_SETTLED_HZ:
        raise MeasureError(f"reference frequency not settled: {first / 1e9:.5f} "
                           f"then {second / 1e9:.5f} GHz")
    return window_frequency(time, tank, start, stop), float(tank.max() - tank.min())


def read_noise(path):
    """Frequency and one-sided density (unit^2/Hz) from a wrdata file of onoise_spectrum."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no noise result")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").split("\n"), start=1):
        words = line.split()
        if not words:
            continue
        if number == 1 and not _is_number(words[0]):
            continue
        if len(words) != 2:
            raise SimulationError(f"{path}: line {number} is not a frequency and a density")
        try:
            rows.append((float(words[0]), float(words[1])))
        except ValueError:
            raise SimulationError(f"{path}: line {number} has a garbled number") from None
    if not rows:
        raise SimulationError(f"{path}: empty noise result")
    data = np.array(rows)
    if not np.all(np.isfinite(data)) or np.any(data[:, 1] < 0):
        raise SimulationError(f"{path}: a density is not a finite positive number")
    return data[:, 0], data[:, 1]**2


def density_at(frequencies, densities, target):
    """Density at one frequency, log-interpolated, which must lie within the sweep."""
    if not frequencies[0] * (1 - 1e-9) <= target <= frequencies[-1] * (1 + 1e-9):
        raise SimulationError(f"{target:g} Hz lies outside the noise sweep")
    if np.all(densities > 0):
        return float(np.exp(np.interp(np.log(target), np.log(frequencies), np.log(densities))))
    return float(np.interp(np.log(target), np.log(frequencies), densities))


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------

@dataclass
class Corner:
    name: str
    vdd: float
    temperature: float
    sheet: float
    header: Path
    netlist: Path
    folder: Path

    @classmethod
    def from_environment(cls, folder=None):
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP",
                 "SIGNOFF_TOPMETAL2_SHEET")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise SimulationError("not run by signoff: " + ", ".join(missing) + " unset")
        folder = Path(folder or os.environ.get("SIGNOFF_DIR") or ".").resolve()
        return cls(os.environ.get("SIGNOFF_CORNER", "unnamed"),
                   float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]),
                   float(os.environ["SIGNOFF_TOPMETAL2_SHEET"]),
                   Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), folder)


def spiceinit(folder):
    """ngspice start-up file of the kit, on one thread."""
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def simulate(corner, name, body, control, outputs):
    """Run one deck in the corner's folder and return the paths of its outputs."""
    deck = corner.folder / f"{name}.sp"
    text = "\n".join([
        f"* {name}.sp  hoylc model, {corner.name}",
        f".include {corner.header}",
        f".include {corner.netlist}",
        body,
        ".control",
        "set wr_vecnames",
        "set wr_singlescale",
        control,
        ".endc",
        ".end",
        ""])
    deck.write_text(text)
    for output in outputs:
        (corner.folder / output).unlink(missing_ok=True)
    log = corner.folder / f"{name}.log"
    done = subprocess.run(["ngspice", "-b", "-o", log.name, deck.name], cwd=corner.folder,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True)
    report = log.read_text(errors="replace") if log.is_file() else ""
    errors = [line for line in (report + done.stderr).split("\n")
              if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE)
              or "timestep too small" in line or "singular matrix" in line]
    if done.returncode != 0 or errors:
        first = errors[0].strip() if errors else f"ngspice exit {done.returncode}"
        raise SimulationError(f"{name}: {first} (see {log})")
    paths = [corner.folder / output for output in outputs]
    for path in paths:
        if not path.is_file() or path.stat().st_size == 0:
            raise SimulationError(f"{name}: wrote no {path.name} (see {log})")
    return paths


def supplies():
    """vdd, en held high and the reference current, as the benches feed them."""
    return "\n".join([
        "vsupply vdd 0 {vdd}",
        "ven en 0 {vdd}",
        "iiref iref 0 50u",
        "riref iref 0 100k"])


def bias_fixture():
    return supplies() + "\nxbias vdd 0 iref en en_n vbp vbn vbv bias"


def code_pins(code):
    return "\n".join(f"vband{bit} band{bit} 0 {{{(code >> bit) & 1}*vdd}}" for bit in range(3))


def top_level_instances():
    """(name, nodes, model, parameters) of each instance inside .subckt hoylc."""
    inside, found = False, []
    for line in logical_lines(TOP_LEVEL.read_text()):
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == "hoylc"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower().startswith("x"):
            positional = [word for word in words[1:] if "=" not in word]
            parameters = [word for word in words[1:] if "=" in word]
            found.append((words[0].lower(), [node.lower() for node in positional[:-1]],
                          positional[-1].lower(), parameters))
    if not found:
        raise SimulationError(f"{TOP_LEVEL}: no instance inside .subckt hoylc")
    return found


def tank_fixture():
    """The top level with its coil taken out and a sense source on each block's tank pins.

    Blocks are named after their instance (xbank gives bank), and every
    cparasitic load on the tank is grouped as wiring.
    """
    lines, blocks, sensed_sides = [], [], set()
    for name, nodes, model, parameters in top_level_instances():
        if model == "inductor":
            continue
        block = "wiring" if model == "cparasitic" else name[1:]
        mapped = []
        for node in nodes:
            if node in ("tankp", "tankn"):
                side = node[-1]
                sensed = f"{block}_{node}"
                if block not in blocks:
                    blocks.append(block)
                if (block, side) not in sensed_sides:
                    sensed_sides.add((block, side))
                    lines.append(f"vsense_{block}_{side} {node} {sensed} 0")
                node = sensed
            mapped.append("0" if node == "vss" else node)
        lines.append(" ".join([name] + mapped + [model] + parameters))
    for required in ("core", "varactor"):
        if required not in blocks:
            raise SimulationError(f"{TOP_LEVEL}: no {required} on the tank nodes")
    return "\n".join(lines), blocks


def drive(frequency, peak):
    """Opposite sines of A/2 between the centre tap and each tank node."""
    return "\n".join([f"vdp tankp ct sin(0 {peak / 2:.6g} {frequency:.9g})",
                      f"vdn ct tankn sin(0 {peak / 2:.6g} {frequency:.9g})"])


def step_limit(start, step):
    """A pulse whose corners hold the time step to `step` from `start` on.

    ngspice steps onto every breakpoint, and the pulse's corners fall one
    step apart, so the window is fine while the settling before it runs coarser.
    """
    return "\n".join([f"vstepper stepper 0 pulse(0 1 {start:.9g} {step:.6g} {step:.6g} {step:.6g} {4 * step:.6g})",
                      "rstepper stepper 0 1meg"])


def run_tank(corner, frequency, peak, code, tune, push=0.0, tag="tank"):
    """Drive the loaded tank without its coil; each block's admittance and the tail readings.

    push is a direct current into the centre tap, beside the tail's own.
    """
    fixture, blocks = tank_fixture()
    settle = TANK_SETTLE_NS * 1e-9
    saved = settle - 0.05e-9
    stop = settle + CYCLES / frequency
    body = "\n".join([
        supplies(),
        code_pins(code),
        f"vtune vtune 0 {{{tune:.6g}*vdd}}",
        "coutp outp 0 40f",
        "coutn outn 0 40f",
        fixture,
        drive(frequency, peak),
        *([f"ipush 0 ct dc {push:.6g}"] if push else []),
        step_limit(saved, BLOCK_STEP),
        ".option method=trap"])
    sensed = " ".join(f"i(vsense_{block}_{side})" for block in blocks for side in "pn")
    vectors = f"v(tankp) v(tankn) v(ct) i(vdp) i(vdn) {sensed}"
    output = f"{tag}.txt"
    control = "\n".join([
        f"save {vectors}",
        f"tran {BLOCK_STEP:g} {stop:.9g} {saved:.9g} {TANK_COARSE:g}",
        f"wrdata {output} {vectors}"])
    path, = simulate(corner, tag, body, control, [output])
    try:
        table = _renamed(read_table(path))
        tail_current, centre_tap = tail_readings(table, frequency)
        return Point(peak, block_admittances(table, frequency, blocks), tail_current, centre_tap)
    except MeasureError as error:
        raise SimulationError(f"{tag}: {error}") from None


def _renamed(table):
    """v(x) columns under the plain net name x."""
    return {re.sub(r"^v\((.*)\)$", r"\1", name): values for name, values in table.items()}


def core_noise(corner, frequency):
    """Noise current densities (A^2/Hz) of the core at its bias point, the bias block feeding it.

    Returns S_pair at f0, S_tail at 2 f0, and the low offsets with S_I, the
    tail's density there.
    """
    start, stop, points = NOISE_OFFSETS
    body = "\n".join([
        bias_fixture(),
        "xcore vdd 0 vbp en_n ct tankp tankn vco_core",
        "vtail ct tap 0",
        "vsp tap tankp 0",
        "vsn tap tankn 0",
        "iprobe tankp 0 dc 0 ac 1",
        "hpair pair 0 poly(2) vsp vsn 0 0.5 -0.5",
        "htail tail 0 vtail 1"])
    control = "\n".join([
        "op",
        f"noise v(pair) iprobe lin 14 {0.9 * frequency:.9g} {2.2 * frequency:.9g}",
        "setplot noise1",
        "wrdata noise_pair.txt onoise_spectrum",
        "setplot const",
        f"noise v(tail) iprobe lin 14 {0.9 * frequency:.9g} {2.2 * frequency:.9g}",
        "setplot noise3",
        "wrdata noise_tail.txt onoise_spectrum",
        "setplot const",
        f"noise v(tail) iprobe dec {points} {start:g} {stop:g}",
        "setplot noise5",
        "wrdata noise_tail_low.txt onoise_spectrum"])
    pair_path, tail_path, low_path = simulate(corner, "noise_core", body, control,
                                              ["noise_pair.txt", "noise_tail.txt", "noise_tail_low.txt"])
    pair_f, pair_s = read_noise(pair_path)
    tail_f, tail_s = read_noise(tail_path)
    low_f, low_s = read_noise(low_path)
    return density_at(pair_f, pair_s, frequency), density_at(tail_f, tail_s, 2 * frequency), low_f, low_s


def tuning_noise(corner, common, tune, vbv=None):
    """Densities (V^2/Hz) of the mean and half-difference of the varactor gate-source voltages.

    With vbv given, the bias block is replaced by a noiseless source at that level.
    """
    start, stop, points = NOISE_OFFSETS
    supply = bias_fixture() if vbv is None else f"vsupply vdd 0 {{vdd}}\nvvbv vbv 0 {vbv:.9g}"
    body = "\n".join([
        supply,
        f"vtune vtune 0 dc {{{tune:.6g}*vdd}} ac 1",
        f"vtp tankp 0 {common:.6g}",
        f"vtn tankn 0 {common:.6g}",
        "xvaractor tankp tankn vtune vbv 0 varactor",
        "esum gate_mean 0 poly(3) xvaractor.gp 0 xvaractor.gn 0 xvaractor.vtf 0 0 0.5 0.5 -1",
        "ediff gate_half 0 poly(2) xvaractor.gp 0 xvaractor.gn 0 0 0.5 -0.5"])
    tag = "ideal" if vbv is not None else "bias"

    # One summary point a frequency makes ngspice add each device's share.
    control = "\n".join([
        "op",
        f"wrdata tuning_op_{tag}.txt v(vbv)",
        f"noise v(gate_mean) vtune dec {points} {start:g} {stop:g} 1",
        "setplot noise1",
        f"wrdata tuning_mean_{tag}.txt onoise_spectrum",
        "set filetype=ascii",
        f"write tuning_devices_{tag}.raw",
        "setplot const",
        f"noise v(gate_half) vtune dec {points} {start:g} {stop:g}",
        "setplot noise3",
        f"wrdata tuning_half_{tag}.txt onoise_spectrum"])
    op_path, mean_path, devices_path, half_path = simulate(
        corner, f"noise_tuning_{tag}", body, control,
        [f"tuning_op_{tag}.txt", f"tuning_mean_{tag}.txt", f"tuning_devices_{tag}.raw",
         f"tuning_half_{tag}.txt"])
    level = _single_value(op_path)
    mean_f, mean_s = read_noise(mean_path)
    half_f, half_s = read_noise(half_path)
    if len(mean_f) != len(half_f) or np.any(np.abs(mean_f / half_f - 1) > 1e-9):
        raise SimulationError("the two tuning-noise sweeps differ in frequency")
    try:
        devices = read_raw(devices_path)
    except MeasureError as error:
        raise SimulationError(str(error)) from None
    return level, mean_f, mean_s, half_s, devices


def device_density(table, pattern):
    """Summed density (unit^2/Hz) of the devices whose name holds pattern, from a .noise summary.

    ngspice writes each device's total as onoise_<device> and each of its
    sources as onoise_<device>_<source>, so only the totals are summed. They
    must add up to the output density, or the split is not trusted.
    """
    names = [name for name in table if name.startswith("onoise_") and name != "onoise_spectrum"]
    devices = [name for name in names
               if not any(name != other and name.startswith(other + "_") for other in names)]
    if "onoise_spectrum" not in table or not devices:
        raise SimulationError("the noise result has no device shares")
    total = sum(table[name]**2 for name in devices)
    spectrum = table["onoise_spectrum"]**2
    if np.any(np.abs(total / spectrum - 1) > 0.01):
        raise SimulationError("the device shares do not add up to the output noise")
    chosen = [name for name in devices if pattern in name]
    if not chosen:
        raise SimulationError(f"no device of {pattern} in the noise result")
    return sum(table[name]**2 for name in chosen)


def _single_value(path):
    words = [line.split() for line in Path(path).read_text().split("\n") if line.strip()]
    try:
        return float(words[-1][-1])
    except (IndexError, ValueError):
        raise SimulationError(f"{path}: no operating-point value") from None


def reference(corner, step, tag, code, tune):
    """Transistor transient of the whole oscillator at the code and vtune."""
    start = REFERENCE_START_NS * 1e-9
    stop = start + REFERENCE_WINDOW_NS * 1e-9
    output = f"reference_{tag}.txt"

    body = "\n".join([
        f".param code={code} tune={tune:.6g} enable0=1 enable1=1 kick=0.3",
        f".include {DRIVE}",
        f".include {TOP_LEVEL}",
        f".include {COIL}",
        ".option method=trap",
        step_limit(start, step)])
    control = "\n".join([
        "save v(xdut.tankp) v(xdut.tankn)",
        f"tran {step:g} {stop:.6g} {start:.6g} {REFERENCE_COARSE:g}",
        f"wrdata {output} v(xdut.tankp) v(xdut.tankn)"])
    path, = simulate(corner, f"reference_{tag}", body, control, [output])
    table = _renamed(read_table(path))
    time = vector(table, "time")
    largest = float(np.max(np.diff(time)))
    if largest > step * 1.001:
        raise SimulationError(f"reference_{tag}: a step of {largest * 1e12:.3f} ps in the window")
    try:
        return reference_frequency(table)
    except MeasureError as error:
        raise SimulationError(f"reference_{tag}: {error}") from None


# ---------------------------------------------------------------------------
# Amplitude and frequency
# ---------------------------------------------------------------------------

@dataclass
class Pass:
    """One pass of the solve: the tank driven at one frequency and several amplitudes."""
    drive: float              # drive frequency
    points: list              # driven amplitudes, rising
    totals: list              # G_T at each
    point: Point              # interpolated at the zero of G_T
    frequency: float
    conductance: float        # G_p

    @property
    def amplitude(self):
        return self.point.amplitude

    @property
    def blocks(self):
        return self.point.blocks


def amplitude_pass(measure, coil, frequency, amplitudes, tag):
    """Amplitude where G_T crosses zero, and the frequency of the blocks there.

    measure(frequency, amplitudes, tag) returns a Point for each amplitude.
    """
    points = sorted(measure(frequency, list(amplitudes), tag), key=lambda point: point.amplitude)
    for attempt in range(EXTENSIONS + 1):
        driven = [point.amplitude for point in points]
        totals = [total_conductance(frequency, coil, point.blocks) for point in points]
        found = bracket(driven, totals)
        if found:
            break
        if attempt == EXTENSIONS:
            readings = ", ".join(f"{total * 1e6:+.1f} uS at {2 * amplitude * 1e3:.0f} mVpp"
                                 for amplitude, total in zip(driven, totals))
            raise SimulationError(f"{tag}: G_T does not cross zero after {EXTENSIONS} outward steps ({readings})")
        points += measure(frequency, [outward(driven, totals, attempt)], tag)
        points.sort(key=lambda point: point.amplitude)

    low, high, weight = found
    point = interpolate(points[low], points[high], weight)
    solved = oscillation_frequency(coil, point.blocks)
    passive = [block for block in point.blocks if block.name != "core"]
    return Pass(frequency, points, totals, point, solved, loss_conductance(solved, coil, passive))


def describe(label, result):
    readings = ", ".join(f"{total * 1e6:+.1f} uS at {2 * point.amplitude * 1e3:.1f}"
                         for point, total in zip(result.points, result.totals))
    return (f"{label}: {result.frequency / 1e9:.5f} GHz, {2 * result.amplitude * 1e3:.1f} mVpp, "
            f"driven at {result.drive / 1e9:.5f} GHz, G_T {readings} mVpp")


def solve(measure, coil, log, frequency=START_FREQUENCY, amplitudes=START_AMPLITUDES, label="pass"):
    """Passes until one agrees with the pass before, in frequency and in amplitude."""
    previous = None
    for count in range(1, PASSES + 1):
        result = amplitude_pass(measure, coil, frequency, amplitudes, f"{label}{count}")
        log(describe(f"{label} {count}", result))
        if previous and (abs(result.frequency / previous.frequency - 1) < FREQUENCY_AGREEMENT
                         and abs(result.amplitude / previous.amplitude - 1) < AMPLITUDE_AGREEMENT):
            return result
        previous, frequency = result, result.frequency
        amplitudes = [result.amplitude * (1 + SPREAD * side) for side in (-1, 0, 1)]
    raise SimulationError(f"frequency and amplitude still moving after {PASSES} passes")


def pushed(measure, coil, nominal, log, label):
    """A solve with the tail moved, from the nominal solution.

    Every pass drives the same amplitudes, around the nominal amplitude, so
    the two ends of the pushing share one interpolation. The first pass drives
    at the nominal frequency and stops there if it agrees with it, because the
    amplitude is meant to move with the tail.
    """
    amplitudes = [nominal.amplitude * (1 + SPREAD * side) for side in (-1, 0, 1)]
    frequency, previous = nominal.frequency, None
    for count in range(1, PASSES + 1):
        result = amplitude_pass(measure, coil, frequency, amplitudes, f"{label}{count}")
        log(describe(f"{label} {count}", result))
        if abs(result.frequency / frequency - 1) < FREQUENCY_AGREEMENT and (
                previous is None or abs(result.amplitude / previous.amplitude - 1) < AMPLITUDE_AGREEMENT):
            return result
        previous, frequency = result, result.frequency
    raise SimulationError(f"{label}: frequency and amplitude still moving after {PASSES} passes")


# ---------------------------------------------------------------------------
# The model at one corner
# ---------------------------------------------------------------------------

def tank_runs(corner, code, tune, decks, push=0.0, prefix="tank"):
    """measure() of the solve: one tank deck a driven amplitude, run in the pool."""
    counts = {}

    def measure(frequency, amplitudes, tag):
        first = counts.get(tag, 0)
        counts[tag] = first + len(amplitudes)
        runs = [decks.submit(run_tank, corner, frequency, peak, code, tune, push, f"{prefix}_{tag}_{first + index}")
                for index, peak in enumerate(amplitudes, start=1)]
        return [run.result() for run in runs]
    return measure


def evaluate(corner, code, tune, with_reference=True, log=print, jobs=JOBS):
    corner.folder.mkdir(parents=True, exist_ok=True)
    spiceinit(corner.folder)
    temperature = corner.temperature
    coil = lambda frequency: coil_admittance(frequency, corner.temperature, corner.sheet)  # noqa: E731

    # Deck runs never wait on each other, so they take their own pool; the
    # pushing solves wait on theirs from a second pool.
    decks = ThreadPoolExecutor(max_workers=jobs)
    solves = ThreadPoolExecutor(max_workers=2)
    try:
        solution = solve(tank_runs(corner, code, tune, decks), coil, log)
        frequency, peak, blocks = solution.frequency, solution.amplitude, solution.blocks
        tail_current, centre_tap = solution.point.tail_current, solution.point.centre_tap

        # independent decks, longest first
        references = {}
        if with_reference:
            references = {tag: decks.submit(reference, corner, step, tag, code, tune)
                          for tag, step in (("half_step", REFERENCE_STEP / 2), ("step", REFERENCE_STEP))}
        pushes = [solves.submit(pushed, tank_runs(corner, code, tune, decks, sign * PUSH * tail_current, "tank"),
                                coil, solution, log, f"push_{name}")
                  for sign, name in ((-1, "down"), (1, "up"))]
        ends = [decks.submit(run_tank, corner, frequency, peak, code, tune + sign * TUNE_STEP / corner.vdd,
                             0.0, f"tank_tune_{name}")
                for sign, name in ((-1, "low"), (1, "high"))]
        core = decks.submit(core_noise, corner, frequency)
        level, offsets, _, half_bias, devices = decks.submit(tuning_noise, corner, centre_tap, tune).result()
        _, offsets_ideal, mean_ideal, half_ideal, _ = decks.submit(tuning_noise, corner, centre_tap, tune,
                                                                   vbv=level).result()
        pair_density, tail_density, tail_offsets, tail_low = core.result()
        low, high = (oscillation_frequency(coil, end.result().blocks) for end in ends)
        down, up = (push.result() for push in pushes)
        references = {tag: run.result() for tag, run in references.items()}
    finally:
        solves.shutdown(cancel_futures=True)
        decks.shutdown(cancel_futures=True)

    resistance = 1 / solution.conductance
    quality = loaded_q(frequency, coil, blocks, solution.conductance)
    power = signal_power(peak, resistance)
    slope = (high - low) / (2 * TUNE_STEP)
    by_current = current_limited_amplitude(tail_current, resistance)
    by_voltage = voltage_limited_amplitude(centre_tap)
    _, limit = amplitude(tail_current, resistance, centre_tap)

    # core noise
    shares = noise_factor_terms(pair_density, tail_density, resistance, temperature)
    factor = 1 + sum(shares.values())
    terms = {"tank": 1.0, **shares}
    contributions = {name: leeson(frequency, quality, OFFSET_HZ, value, power, temperature)
                     for name, value in terms.items()}

    # tuning-path noise
    if len(offsets_ideal) != len(offsets) or len(tail_offsets) != len(offsets) \
            or np.any(np.abs(tail_offsets / offsets - 1) > 1e-9):
        raise SimulationError("the low-offset noise sweeps differ")
    paths = {
        "varactor_gates": half_bias,
        "vbv": device_density(devices, "xbias"),
        "tuning_filter": np.clip(mean_ideal - half_ideal, 0, None),
    }
    curves = {name: frequency_noise(density, slope, offsets) for name, density in paths.items()}
    for name, density in paths.items():
        contributions[name] = frequency_noise(density_at(offsets, density, OFFSET_HZ), slope, OFFSET_HZ)

    # pushing
    pushing = pushing_slope(down.frequency, up.frequency, tail_current)
    tail_noise = density_at(offsets, tail_low, OFFSET_HZ)
    curves["pushing"] = frequency_noise(tail_low, pushing, offsets)
    contributions["pushing"] = frequency_noise(tail_noise, pushing, OFFSET_HZ)

    total = sum(contributions.values())
    noise_dbc = decibels(total)
    core_power = tail_current * corner.vdd

    figures = {
        "freq_ghz": frequency / 1e9,
        "amplitude_mvpp": 2 * peak * 1e3,
        "current_limit_mvpp": 2 * by_current * 1e3,
        "voltage_limit_mvpp": 2 * by_voltage * 1e3,
        "rp_ohm": resistance,
        "q_loaded": quality,
        "tail_ma": tail_current * 1e3,
        "excess_gain": -next(block.conductance for block in blocks if block.name == "core") / solution.conductance,
        "signal_power_mw": power * 1e3,
        "noise_factor_db": decibels(factor),
        "tuning_slope_mhz_per_v": slope / 1e6,
        "pushing_mhz_per_ma": pushing / 1e9,
        "tail_noise_1mhz_pa": math.sqrt(tail_noise) * 1e12,
        "pn_1mhz_dbc": noise_dbc,
    }
    for block in blocks:
        figures[f"c_{block.name}_ff"] = block.capacitance * 1e15
        figures[f"g_{block.name}_us"] = block.conductance * 1e6
    for name, value in contributions.items():
        figures[f"pn_{name}_dbc"] = decibels(value)
    figures["fom_dbc"] = figure_of_merit(noise_dbc, frequency, OFFSET_HZ, core_power)

    # curves for the datasheet
    offsets_list = [float(value) for value in offsets]
    core_curves = {name: leeson(frequency, quality, offsets, value, power, temperature)
                   for name, value in terms.items()}
    everything = {**core_curves, **curves}
    record = {
        "corner": corner.name,
        "frequency_hz": frequency,
        "offsets_hz": offsets_list,
        "contributions_dbc": {name: [decibels(value) if value > 0 else -300.0 for value in curve]
                              for name, curve in everything.items()},
        "total_dbc": [decibels(value) for value in sum(everything.values())],
    }
    (corner.folder / "model.json").write_text(json.dumps(record, indent=1) + "\n")

    notes = [f"band code {code}, vtune at {tune:g} of vdd",
             f"amplitude from the core's describing function, {limit} limited by the cross-checks",
             f"largest phase-noise contribution: {dominant(contributions)}",
             "phase noise is an estimate built from .noise, because ngspice has no periodic noise analysis"]

    if with_reference:
        (reference_hz, reference_swing), (halved_hz, _) = references["step"], references["half_step"]
        figures["ref_freq_ghz"] = reference_hz / 1e9
        figures["ref_swing_mvpp"] = reference_swing * 1e3
        figures["amplitude_error_pct"] = abs(2 * peak / reference_swing - 1) * 100
        figures["freq_error_pct"] = abs(frequency / reference_hz - 1) * 100
        figures["step_shift_pct"] = abs(halved_hz / reference_hz - 1) * 100
    return figures, notes


def band_code(text):
    """A band code from the command line or from signoff's parameter, which arrives as 7.0."""
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"band code {text!r} is not a number") from None
    if value != int(value) or not 0 <= value <= 7:
        raise argparse.ArgumentTypeError(f"band code {text!r} is not 0 to 7")
    return int(value)


def job_count(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"job count {text!r} is not a whole number") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"job count {text!r} is under 1")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hoylc.model", description=__doc__.split("\n")[0])
    parser.add_argument("--code", type=band_code, default=os.environ.get("SIGNOFF_CODE", str(REFERENCE_CODE)),
                        help="band code (default: SIGNOFF_CODE, else 4)")
    parser.add_argument("--tune", type=float, default=os.environ.get("SIGNOFF_TUNE", str(REFERENCE_TUNE)),
                        help="vtune as a fraction of vdd (default: SIGNOFF_TUNE, else 0.5)")
    parser.add_argument("--dir", help="work folder (default: SIGNOFF_DIR)")
    parser.add_argument("--jobs", type=job_count, default=os.environ.get("MODEL_JOBS", str(JOBS)),
                        help=f"ngspice runs at once (default: MODEL_JOBS, else {JOBS})")
    parser.add_argument("--no-reference", action="store_true", help="skip the transistor transient")
    arguments = parser.parse_args(argv)

    try:
        corner = Corner.from_environment(arguments.dir)
        figures, notes = evaluate(corner, arguments.code, arguments.tune,
                                  with_reference=not arguments.no_reference,
                                  log=lambda line: print(line, flush=True), jobs=arguments.jobs)
    except (SimulationError, MeasureError) as error:
        print(f"Error: model: {error}", file=sys.stderr)
        print(f"Error: model: {error}")
        return 1
    report(figures, notes)
    return 0


if __name__ == "__main__":
    sys.exit(main())
