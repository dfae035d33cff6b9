# ---------------------------------------------------------------------------
# spiral.py  lumped model of the centre-tapped TopMetal2 spiral
# ---------------------------------------------------------------------------
"""Lumped pi model of the symmetric centre-tapped tank coil.

The element equations follow Section 2 of "Design and Modelling of Miniature
On-Chip Spiral Inductors for DC-DC Converters" (Namoune et al.): current-sheet
Ls, skin-effect Rs, Cox and Rsi parallel Csi to the substrate.  The coil is
split into two coupled halves (tankp-ct and ct-tankn), each a pi section,
with the substrate network placed at both ends and at the centre tap.

The TopMetal2 sheet resistance follows the kit's resistance corners. The
model takes it as an input, and the netlist writes Rs as an expression of the
parameter ``topmetal2_sheet`` that every deck must define.

Run ``python3 -m hoylc.spiral --out netlist/inductor.spice`` to write the
netlist and print its figures.
"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hoylc import extract

MU0 = 4e-7 * math.pi
EPS0 = 8.8541878128e-12
DESIGN_FREQUENCY = 5.7e9
TNOM = 27.0


# ---------------------------------------------------------------------------
# Process stack
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Stack:
    """TopMetal2 and substrate facts of the SG13G2 kit (SI units)."""

    # SG13G2 Process Specification, section 2.16 (TTM2)
    thickness: float = 3.0e-6
    # SG13G2 Process Specification, section 2.13 (RSTM2 target, DC); the
    # kit's extraction rules give 0.015 at wcs and 0.007 at bcs
    sheet_resistance: float = 0.011
    # SG13G2 Process Specification, section 2.13 (TC1RSTM2, 3800 ppm/K)
    tc1: float = 3.8e-3
    # kit parasitic stack (ITF), oxide relative permittivity
    oxide_permittivity: float = 4.1
    # KLayout 2.5D stack, TopMetal2 bottom at 11.23 um over silicon; this
    # matches the 3.233 aF/um2 area term of the Magic extraction rules
    oxide_height: float = 11.23e-6
    # Magic extraction rules, TopMetal2 to substrate fringe (31.175 aF/um)
    fringe_capacitance: float = 31.175e-12
    # Magic extraction rules, TopMetal2 sidewall 227.323 aF / (s + 1.893 um)
    sidewall_coefficient: float = 227.323e-18
    sidewall_offset: float = 1.893e-6
    # SG13G2 Process Specification, section 2.17 (CATOPMET2, 13 aF/um2)
    underpass_capacitance: float = 13e-6
    # SG13G2 Process Specification, section 2.13 (RSBLK, 50 ohm cm)
    substrate_resistivity: float = 0.5
    substrate_permittivity: float = 11.9
    # Effective depth of the substrate current path under the trace.  This is
    # an estimate of the order of the trace footprint, not a kit figure.
    substrate_depth: float = 30e-6

    @property
    def conductivity(self):
        return 1.0 / (self.sheet_resistance * self.thickness)

    @property
    def oxide_capacitance(self):
        """Oxide capacitance per area under the trace, F/m2."""
        return self.oxide_permittivity * EPS0 / self.oxide_height

    @property
    def substrate_conductance(self):
        """Gsub, substrate conductance per area, S/m2."""
        return 1.0 / (self.substrate_resistivity * self.substrate_depth)

    @property
    def substrate_capacitance(self):
        """Csub, substrate capacitance per area, F/m2."""
        return self.substrate_permittivity * EPS0 / self.substrate_depth


# ---------------------------------------------------------------------------
# Coil geometry
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Geometry:
    """Square symmetric spiral with a centre tap (SI units)."""

    turns: int
    width: float
    spacing: float
    inner_diameter: float
    # Half-to-half coupling factor.  The split of Ls into self and mutual
    # parts sets only the common-mode inductance, because the differential
    # inductance 2 * L * (1 + k) is held to the whole-coil Ls.
    coupling: float = 0.6

    @property
    def outer_diameter(self):
        return (self.inner_diameter + 2 * self.turns * self.width
                + 2 * (self.turns - 1) * self.spacing)

    @property
    def average_diameter(self):
        return 0.5 * (self.inner_diameter + self.outer_diameter)

    @property
    def fill_ratio(self):
        return ((self.outer_diameter - self.inner_diameter)
                / (self.outer_diameter + self.inner_diameter))

    @property
    def length(self):
        """Total conductor length, tankp to tankn."""
        return 4 * self.turns * self.average_diameter


# ---------------------------------------------------------------------------
# Element values
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Elements:
    """Pi-model element values of one half; the halves are identical."""

    inductance: float       # self inductance of one half
    mutual: float           # half-to-half mutual inductance
    resistance: float       # series resistance of one half at 5.7 GHz
    shunt: float            # Cs across one half
    oxide_end: float        # Cox at tankp or tankn
    silicon_r_end: float    # Rsi at tankp or tankn
    silicon_c_end: float    # Csi at tankp or tankn
    oxide_tap: float        # Cox at ct
    silicon_r_tap: float    # Rsi at ct
    silicon_c_tap: float    # Csi at ct
    coupling: float
    tc1: float


def current_sheet_inductance(geometry):
    """Whole-coil Ls, current-sheet expression for a square spiral (Section 2)."""
    rho = geometry.fill_ratio
    return (2 * MU0 * geometry.turns**2 * geometry.average_diameter / math.pi
            * (math.log(2.067 / rho) + 0.178 * rho + 0.125 * rho**2))


def skin_depth(stack, frequency):
    return math.sqrt(2.0 / (2 * math.pi * frequency * MU0 * stack.conductivity))


def series_resistance(stack, length, width, frequency):
    """Skin-effect series resistance of a trace (Section 2)."""
    delta = skin_depth(stack, frequency)
    return length / (stack.conductivity * delta * width
                     * (1.0 - math.exp(-stack.thickness / delta)))


def series_resistance_expression(stack, length, width, frequency, sheet="topmetal2_sheet"):
    """series_resistance as an ngspice expression of the sheet resistance parameter.

    With sigma = 1 / (sheet * t), the skin depth is sqrt(2 * sheet * t / (omega * mu0)).
    """
    depth = f"sqrt({2 * stack.thickness / (2 * math.pi * frequency * MU0):.8g}*{sheet})"
    return (f"{length / width * stack.thickness:.8g}*{sheet}"
            f"/({depth}*(1-exp(-{stack.thickness:.8g}/{depth})))")


def skin_sensitivity(stack, frequency):
    """d ln Rs / d ln rho of the skin-effect resistance.

    With x = t / delta and delta growing as sqrt(rho), Rs goes as
    sqrt(rho) / (1 - exp(-x)), which gives 1/2 + (x/2) exp(-x) / (1 - exp(-x)):
    1/2 for a thick trace, 1 for a thin one.
    """
    x = stack.thickness / skin_depth(stack, frequency)
    return 0.5 + x / 2 * math.exp(-x) / (1 - math.exp(-x))


def temperature_coefficient_expression(stack, frequency, sheet="topmetal2_sheet"):
    """tc1 of the skin-effect Rs as an ngspice expression of the sheet resistance."""
    depth = f"sqrt({2 * stack.thickness / (2 * math.pi * frequency * MU0):.8g}*{sheet})"
    x = f"({stack.thickness:.8g}/{depth})"
    return f"{stack.tc1:.8g}*(0.5+{x}/2*exp(-{x})/(1-exp(-{x})))"


def coil_capacitance(stack, geometry):
    """Cs across the whole coil, tankp to tankn.

    The Section 2 expression for Cs does not reduce to farads as printed, so
    the two physical parts are written out.  Each of the turns - 1 crossings
    adds a width x width TopMetal2 over TopMetal1 overlap.  The sidewall
    capacitance between neighbouring turns sees only the turn-to-turn
    voltage, so its stored energy is that of (n - 1) / n**2 of one pair.
    """
    n = geometry.turns
    crossing = (n - 1) * geometry.width**2 * stack.underpass_capacitance
    per_length = stack.sidewall_coefficient / (geometry.spacing + stack.sidewall_offset)
    neighbour = per_length * 4 * geometry.average_diameter
    return crossing + (n - 1) / n**2 * neighbour


def elements(geometry, stack=Stack(), frequency=DESIGN_FREQUENCY):
    """Element values of the two-half pi model.

    Cox, Rsi and Csi take the Section 2 expressions for the length of one
    half, split equally between its two ends, so ct carries both halves.
    """
    total = current_sheet_inductance(geometry)
    k = geometry.coupling
    half_inductance = total / (2 * (1 + k))
    half_length = geometry.length / 2

    # fringe field widens the footprint seen by the substrate
    footprint = geometry.width + 2 * stack.fringe_capacitance / stack.oxide_capacitance
    area = half_length * footprint

    return Elements(
        inductance=half_inductance,
        mutual=k * half_inductance,
        resistance=series_resistance(stack, half_length, geometry.width, frequency),
        shunt=2 * coil_capacitance(stack, geometry),
        oxide_end=0.5 * area * stack.oxide_capacitance,
        silicon_r_end=2.0 / (area * stack.substrate_conductance),
        silicon_c_end=0.5 * area * stack.substrate_capacitance,
        oxide_tap=area * stack.oxide_capacitance,
        silicon_r_tap=1.0 / (area * stack.substrate_conductance),
        silicon_c_tap=area * stack.substrate_capacitance,
        coupling=k,
        tc1=stack.tc1 * skin_sensitivity(stack, frequency),
    )


# ---------------------------------------------------------------------------
# Two-port Y of the model
# ---------------------------------------------------------------------------

# node order, vss is the reference
NODES = ("tankp", "tankn", "ct", "na", "nb", "sp", "sn", "sc")


def y_matrix(values, frequencies, temperature=TNOM):
    """Two-port Y of tankp and tankn to vss with ct open.

    Returns a complex array of shape (len(frequencies), 2, 2).
    """
    index = {name: i for i, name in enumerate(NODES)}
    size = len(NODES)
    resistance = values.resistance * (1 + values.tc1 * (temperature - TNOM))

    incidence = np.zeros((size, 2))
    incidence[index["na"], 0], incidence[index["ct"], 0] = 1, -1
    incidence[index["ct"], 1], incidence[index["nb"], 1] = 1, -1
    self_mutual = np.array([[values.inductance, values.mutual],
                            [values.mutual, values.inductance]])
    inverse_inductance = incidence @ np.linalg.inv(self_mutual) @ incidence.T

    substrate = (("tankp", "sp", values.oxide_end, values.silicon_r_end, values.silicon_c_end),
                 ("tankn", "sn", values.oxide_end, values.silicon_r_end, values.silicon_c_end),
                 ("ct", "sc", values.oxide_tap, values.silicon_r_tap, values.silicon_c_tap))

    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    result = np.empty((len(frequencies), 2, 2), dtype=complex)
    for position, frequency in enumerate(frequencies):
        omega = 2 * math.pi * frequency
        y = inverse_inductance / (1j * omega)

        def stamp(a, b, admittance):
            i, j = index[a], index.get(b)
            y[i, i] += admittance
            if j is not None:
                y[j, j] += admittance
                y[i, j] -= admittance
                y[j, i] -= admittance

        stamp("tankp", "na", 1 / resistance)
        stamp("nb", "tankn", 1 / resistance)
        stamp("tankp", "ct", 1j * omega * values.shunt)
        stamp("ct", "tankn", 1j * omega * values.shunt)
        for node, under, oxide, silicon_r, silicon_c in substrate:
            stamp(node, under, 1j * omega * oxide)
            stamp(under, "vss", 1 / silicon_r + 1j * omega * silicon_c)

        # Kron reduction onto the two ports
        outer, inner = [0, 1], list(range(2, size))
        result[position] = (y[np.ix_(outer, outer)]
                            - y[np.ix_(outer, inner)]
                            @ np.linalg.solve(y[np.ix_(inner, inner)], y[np.ix_(inner, outer)]))
    return result


def corner_y(frequencies, temperature, sheet):
    """Two-port Y of the chosen coil at a corner's temperature and TopMetal2 sheet resistance."""
    return y_matrix(elements(DESIGN, Stack(sheet_resistance=sheet)), frequencies, temperature)


def sweep(geometry=None, stack=Stack(), start=0.1e9, stop=40e9, points=400,
          temperature=TNOM):
    """Frequency, then (L, Q) single-ended and differential, for plotting."""
    geometry = geometry or DESIGN
    frequency = np.linspace(start, stop, points)
    y = y_matrix(elements(geometry, stack), frequency, temperature)
    return (frequency,
            extract.single_ended(frequency, y),
            extract.differential(frequency, y))


def figures(geometry=None, stack=Stack(), temperature=TNOM):
    """Design figures of the model, from its own Y."""
    geometry = geometry or DESIGN
    values = elements(geometry, stack)
    frequency = np.concatenate((
        [0.5e9, 1e9, DESIGN_FREQUENCY],
        np.arange(0.05e9, 60e9, 0.05e9)))
    y = y_matrix(values, frequency, temperature)
    inductance, quality = extract.differential(frequency, y)
    grid = slice(3, None)
    peak_q, peak_frequency = extract.peak(frequency[grid], quality[grid])
    resonance = extract.self_resonance(frequency[grid], inductance[grid])

    # own capacitance from the low-frequency L and the resonance
    own = None if resonance is None else 1 / ((2 * math.pi * resonance)**2 * inductance[0])
    return {
        "l0_diff_nh": inductance[1] * 1e9,
        "l_diff_5g7_nh": inductance[2] * 1e9,
        "q_diff_5g7": quality[2],
        "q_diff_peak": peak_q,
        "q_diff_peak_ghz": peak_frequency / 1e9,
        "srf_diff_ghz": None if resonance is None else resonance / 1e9,
        "c_own_diff_ff": None if own is None else own * 1e15,
    }


# ---------------------------------------------------------------------------
# Chosen coil
# ---------------------------------------------------------------------------

# Q_diff is 10 at 5.7 GHz, well below what TopMetal2 allows, because the
# trace is narrow.  At 6.2 um the skin-limited series resistance is 8.9 ohm
# (2.7 times DC), which alone caps Q near 12, and the 50 ohm cm substrate
# under the fringe-widened footprint takes it from 11.1 to 10.0.  Three
# turns keep the coil's own capacitance near 19 fF differential.
DESIGN = Geometry(turns=3, width=6.2e-6, spacing=2.0e-6, inner_diameter=132.5e-6)


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

COMMAND = "python3 -m hoylc.spiral"


def netlist(geometry=None, stack=Stack()):
    """Text of netlist/inductor.spice, with Rs an expression of topmetal2_sheet."""
    geometry = geometry or DESIGN
    values = elements(geometry, stack)
    expression = series_resistance_expression(stack, geometry.length / 2, geometry.width, DESIGN_FREQUENCY)
    coefficient = temperature_coefficient_expression(stack, DESIGN_FREQUENCY)
    rule = "* " + "-" * 75

    def line(name, first, second, value, reason):
        return f"{name:<8}{first:<8}{second:<8}{value:<30}; {reason}"

    def number(value):
        return f"{value:.6g}"

    resistance = "r={rs_half} tc1={tc1_half}"
    return "\n".join([
        rule,
        "* inductor.spice  centre-tapped TopMetal2 spiral model",
        rule,
        f"* generated by {COMMAND}, do not edit",
        f"* square, {geometry.turns} turns, w {geometry.width * 1e6:g} um, "
        f"s {geometry.spacing * 1e6:g} um, din {geometry.inner_diameter * 1e6:g} um, "
        f"dout {geometry.outer_diameter * 1e6:g} um",
        "* Rs holds its 5.7 GHz skin-effect value at every frequency, so the DC",
        "* drop across the coil reads high by the same factor. Every deck must",
        "* define topmetal2_sheet, the TopMetal2 sheet resistance in ohm per square.",
        "",
        ".subckt inductor tankp tankn ct vss",
        "",
        "* skin-effect Rs of one half",
        f".param rs_half = {{{expression}}}",
        "",
        "* Only part of the metal's temperature coefficient reaches a",
        "* skin-limited Rs, because the skin depth grows with resistivity.",
        f".param tc1_half = {{{coefficient}}}",
        "",
        "* coupled halves",
        line("Rp", "tankp", "np", resistance, "skin-effect Rs of one half"),
        line("Lp", "np", "ct", number(values.inductance), "half of Ls over 1 + k"),
        line("Ln", "ct", "nn", number(values.inductance), "half of Ls over 1 + k"),
        line("Rn", "nn", "tankn", resistance, "skin-effect Rs of one half"),
        line("Kpn", "Lp", "Ln", number(values.coupling), "half-to-half coupling"),
        line("Csp", "tankp", "ct", number(values.shunt), "underpass and turn-to-turn"),
        line("Csn", "ct", "tankn", number(values.shunt), "underpass and turn-to-turn"),
        "",
        "* oxide and substrate",
        line("Coxp", "tankp", "subp", number(values.oxide_end), "oxide under half of one half"),
        line("Rsip", "subp", "vss", number(values.silicon_r_end), "substrate under half of one half"),
        line("Csip", "subp", "vss", number(values.silicon_c_end), "substrate under half of one half"),
        line("Coxn", "tankn", "subn", number(values.oxide_end), "oxide under half of one half"),
        line("Rsin", "subn", "vss", number(values.silicon_r_end), "substrate under half of one half"),
        line("Csin", "subn", "vss", number(values.silicon_c_end), "substrate under half of one half"),
        line("Coxc", "ct", "subc", number(values.oxide_tap), "ct takes a share of both halves"),
        line("Rsic", "subc", "vss", number(values.silicon_r_tap), "ct takes a share of both halves"),
        line("Csic", "subc", "vss", number(values.silicon_c_tap), "ct takes a share of both halves"),
        "",
        ".ends inductor",
        "",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__.splitlines()[0])
    parser.add_argument("--out", type=Path, help="netlist file to write")
    parser.add_argument("--sheet", type=float, default=Stack.sheet_resistance,
                        help="TopMetal2 sheet resistance of the printed figures, ohm per square")
    parser.add_argument("--temp", type=float, default=TNOM, help="temperature of the printed figures, C")
    arguments = parser.parse_args(argv)
    if not arguments.sheet > 0:
        print("Error: the sheet resistance must be positive", file=sys.stderr)
        return 1

    if arguments.out:
        try:
            arguments.out.write_text(netlist())
        except OSError as error:
            print(f"Error: cannot write {arguments.out}: {error.strerror}", file=sys.stderr)
            return 1
    stack = Stack(sheet_resistance=arguments.sheet)
    for name, value in figures(stack=stack, temperature=arguments.temp).items():
        print(f"{name} = " + ("none" if value is None else f"{value:.4f}"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
