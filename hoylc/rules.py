# ---------------------------------------------------------------------------
# rules.py  latch-up tie distance and wide-metal spacing
# ---------------------------------------------------------------------------
"""Two SG13G2 layout rules measured on a drawn block's GDS.

Run from the project's root:

    python3 -m hoylc.rules build/layout/CELL.gds [--cell TOP] [--netlist NETLIST]

The layout is flattened and its layers are derived as the kit's KLayout deck
derives them. N+ active is Activ not covered by pSD or nSD block, a substrate
tie is Activ under pSD, and both count only in the p-well, which is the
layout extent less NWell, PWell block and the edge of DigiSub.

LU.b is reported as ``tie_distance_um``, the largest distance from any part of
an N+ area in the p-well to the nearest substrate tie. The substrate ties are
grown by a circle of rising radius until they cover every N+ area, and the
radius is found by bisection to 5 nm. This is stricter than the kit's deck,
which only asks that each N+ shape touch the ties grown by 20 um.

The wide-metal rules (M1.e, M1.f, M2.e to M5.f, TM2.bR) are reported as
``spacing_violations``, one for each place where a rule is broken. A line is
wide where it survives an opening by half the rule's width, and a space is
broken where a wide edge faces metal closer than the rule over a parallel run
longer than the rule's run.

With ``--netlist``, the top cell must carry a label for every port of the
subcircuit of the same name in that netlist (the one that sign-off simulates),
so the figures belong to the circuit that is signed off.

It prints ``note:`` lines for the places found and then the two figures, or
``Error: ...`` and no figure where the layout cannot be read or judged.
"""

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from hoylc import stress


# ---------------------------------------------------------------------------
# Kit layers and rules
# ---------------------------------------------------------------------------

# GDS layer and datatype
ACTIV       = (1, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
INDUCTOR    = (27, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB     = (60, 0)

METALS = {
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal3":    (30, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal2": (134, 0),
}

GDS_HEADER = b"\x00\x06\x00\x02"           # HEADER record, the first of every GDS file

TIE_LIMIT_UM = 20.0                 # LU.b
DISTANCE_RESOLUTION_UM = 0.005
CIRCLE_POINTS = 128                 # radius error under 0.03%
NOTE_LIMIT = 20


@dataclass(frozen=True)
class SpacingRule:
    name: str
    layer: str
    width_um: float                 # a line wider than this is wide
    run_um: float                   # over a parallel run longer than this
    space_um: float                 # the space must be at least this
    skip_inductor: bool = False


# The kit's deck applies the 1 um run to Metal1 as well (M1.e) and adds a
# 0.6 um space on Metal1 where width and run pass 10 um (M1.f), so both are
# kept. TM2.bR takes no wide line from under the IND marker, as in the deck.
SPACING_RULES = (
    SpacingRule("M1.e",   "Metal1",    0.30,  1.0,  0.22),
    SpacingRule("M1.f",   "Metal1",    10.0,  10.0, 0.60),
    *(rule
      for level in range(2, 6)
      for rule in (SpacingRule(f"M{level}.e", f"Metal{level}", 0.39, 1.0,  0.24),
                   SpacingRule(f"M{level}.f", f"Metal{level}", 10.0, 10.0, 0.60))),
    SpacingRule("TM2.bR", "TopMetal2", 5.0,   50.0, 5.0, skip_inductor=True),
)


class RulesError(Exception):
    pass


@dataclass(frozen=True)
class Violation:
    rule: SpacingRule
    x_um: float
    y_um: float

    def __str__(self):
        return (f"{self.rule.name} {self.rule.layer} space under {self.rule.space_um:.2f} um "
                f"at ({self.x_um:.3f}, {self.y_um:.3f})")


@dataclass
class Report:
    tie_distance_um: float = 0.0
    tie_place: tuple = None
    violations: list = field(default_factory=list)

    def notes(self):
        found = []
        if round(self.tie_distance_um, 2) > TIE_LIMIT_UM:
            x, y = self.tie_place
            found.append(f"LU.b N+ at ({x:.3f}, {y:.3f}) lies {self.tie_distance_um:.2f} um "
                         f"from the nearest substrate tie")
        found += [str(violation) for violation in self.violations]
        if len(found) > NOTE_LIMIT:
            found = found[:NOTE_LIMIT] + [f"{len(found) - NOTE_LIMIT} more not listed"]
        return found


# ---------------------------------------------------------------------------
# Layout input
# ---------------------------------------------------------------------------

def read_layout(path, cell_name=None):
    """Layout and top cell of a GDS file, or RulesError where either is missing."""
    path = Path(path)
    if not path.is_file():
        raise RulesError(f"no such file: {path}")
    try:
        with open(path, "rb") as stream:
            header = stream.read(len(GDS_HEADER))
    except OSError as error:
        raise RulesError(f"cannot read {path}: {error.strerror}") from None
    if header != GDS_HEADER:
        raise RulesError(f"{path} is not a GDS file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else "unreadable"
        raise RulesError(f"cannot read {path}: {reason}") from None

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RulesError(f"no cell {cell_name} in {path}")
    else:
        tops = layout.top_cells()
        if not tops:
            raise RulesError(f"{path} holds no cell")
        if len(tops) > 1:
            names = ", ".join(sorted(top.name for top in tops))
            raise RulesError(f"{path} has several top cells ({names}), name one with --cell")
        cell = tops[0]

    if cell.bbox().empty():
        raise RulesError(f"cell {cell.name} in {path} is empty")
    return layout, cell


def flat_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def to_dbu(layout, microns):
    return round(microns / layout.dbu)


# ---------------------------------------------------------------------------
# LU.b  substrate ties
# ---------------------------------------------------------------------------

def substrate_areas(layout, cell):
    """N+ active and substrate ties in the p-well, derived as in the kit's deck."""
    activ = flat_region(layout, cell, ACTIV)
    psd = flat_region(layout, cell, PSD)
    digisub = flat_region(layout, cell, DIGISUB)

    chip = db.Region(cell.bbox())
    digisub_edge = digisub - digisub.sized(-max(1, to_dbu(layout, 0.001)))
    pwell = chip - flat_region(layout, cell, PWELL_BLOCK) - flat_region(layout, cell, NWELL) - digisub_edge

    nactiv = activ - (psd + flat_region(layout, cell, NSD_BLOCK))
    ties = (activ & psd) & pwell
    return nactiv, nactiv & pwell, ties


def circle(radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def grown(ties, radius):
    if radius < 1:
        return ties
    return ties.minkowski_sum(circle(radius)).merged()


def uncovered(nplus, ties, radius):
    return nplus - grown(ties, radius)


def tie_distance(nplus, ties, resolution):
    """Largest distance from any point of nplus to the nearest tie, and where it is (dbu).

    The circle's points lie on the radius, so the grown ties fall a little short
    of the true distance and the figure can only come out high.
    """
    extent = nplus.bbox() + ties.bbox()
    reach = math.hypot(extent.width(), extent.height()) / math.cos(math.pi / CIRCLE_POINTS) + 1
    low, high = 0, math.ceil(reach)
    if not uncovered(nplus, ties, high).is_empty():
        raise RulesError("substrate ties do not cover the N+ area at the layout's full extent")

    while high - low > resolution:
        middle = (low + high) // 2
        if uncovered(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle

    farthest = next(uncovered(nplus, ties, low).each()).bbox().center()
    return high, (farthest.x, farthest.y)


# ---------------------------------------------------------------------------
# Wide-metal spacing
# ---------------------------------------------------------------------------

def projected_run(edge, other):
    """Length of edge that other covers when projected onto it (dbu)."""
    length = edge.length()
    if length == 0:
        return 0.0
    ux = (edge.p2.x - edge.p1.x) / length
    uy = (edge.p2.y - edge.p1.y) / length
    ends = [(point.x - edge.p1.x) * ux + (point.y - edge.p1.y) * uy for point in (other.p1, other.p2)]
    return max(0.0, min(max(ends), length) - max(min(ends), 0.0))


def wide_run(edge, other, wide_boundary):
    """Parallel run between other and the wide parts of edge (dbu)."""
    wide_parts = db.Edges([edge]) & wide_boundary
    return max((max(projected_run(part, other), projected_run(other, part)) for part in wide_parts.each()),
               default=0.0)


def rule_violations(layout, metal, inductor, rule):
    """Places where rule is broken, one per merged marker."""
    half_width = to_dbu(layout, rule.width_um) // 2
    run = to_dbu(layout, rule.run_um)

    source = metal - inductor if rule.skip_inductor else metal
    wide = source.sized(-half_width).sized(half_width)
    if wide.is_empty():
        return []

    # Check the metal against itself and keep pairs with a wide side. The kit's
    # two-layer check of metal against its own wide part reports nothing where
    # both lines are wide, because each wide edge shields its own line.
    pairs = metal.space_check(to_dbu(layout, rule.space_um), metrics=db.Region.Euclidian, min_projection=run + 1)
    wide_boundary = (metal.edges() & wide.edges()).interacting(pairs.polygons(1))
    markers = db.Region()
    for pair in pairs.each():
        if max(wide_run(pair.first, pair.second, wide_boundary),
               wide_run(pair.second, pair.first, wide_boundary)) > run:
            markers.insert(pair.polygon(0))

    places = []
    for marker in markers.merged().each():
        center = marker.bbox().center()
        places.append(Violation(rule, center.x * layout.dbu, center.y * layout.dbu))
    return sorted(places, key=lambda place: (place.y_um, place.x_um))


def spacing_violations(layout, cell):
    metals = {name: flat_region(layout, cell, layer) for name, layer in METALS.items()}
    if all(region.is_empty() for region in metals.values()):
        raise RulesError(f"cell {cell.name} has no shape on Metal1 to TopMetal2")

    inductor = flat_region(layout, cell, INDUCTOR)
    found = []
    for rule in SPACING_RULES:
        found += rule_violations(layout, metals[rule.layer], inductor, rule)
    return found


# ---------------------------------------------------------------------------
# Layout against netlist
# ---------------------------------------------------------------------------

def subcircuit_ports(path, name):
    """Port names of .subckt name in a SPICE netlist, read as the stress measure reads it."""
    path = Path(path)
    if not path.is_file():
        raise RulesError(f"no such netlist: {path}")
    _, subcircuits = stress.parse(stress.logical_lines(path.read_text(errors="replace")))
    if name.lower() not in subcircuits:
        raise RulesError(f"{path} has no subcircuit {name}")
    return subcircuits[name.lower()].ports


def top_labels(layout, cell):
    """Every label text placed in the top cell itself, in lower case."""
    texts = set()
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            texts.add(shape.text_string.lower())
    return texts


def check_ports(layout, cell, netlist):
    ports = subcircuit_ports(netlist, cell.name)
    missing = sorted(set(ports) - top_labels(layout, cell))
    if missing:
        raise RulesError(f"cell {cell.name} has no label for port {', '.join(missing)} of its netlist {netlist}")


# ---------------------------------------------------------------------------
# Both rules
# ---------------------------------------------------------------------------

def check(path, cell_name=None, netlist=None):
    layout, cell = read_layout(path, cell_name)
    if netlist:
        check_ports(layout, cell, netlist)

    nactiv, nplus, ties = substrate_areas(layout, cell)
    if nactiv.is_empty() and ties.is_empty():
        raise RulesError(f"cell {cell.name} has no N+ area and no substrate tie")
    if not nplus.is_empty() and ties.is_empty():
        raise RulesError(f"cell {cell.name} has N+ area outside NWell but no substrate tie")

    report = Report()
    if not nplus.is_empty():
        resolution = max(1, to_dbu(layout, DISTANCE_RESOLUTION_UM))
        distance, place = tie_distance(nplus, ties, resolution)
        report.tie_distance_um = distance * layout.dbu
        report.tie_place = (place[0] * layout.dbu, place[1] * layout.dbu)

    report.violations = spacing_violations(layout, cell)
    return report


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hoylc.rules", description=__doc__.split("\n")[0])
    parser.add_argument("gds", help="the block's GDS file")
    parser.add_argument("--cell", help="top cell, needed where the file has several")
    parser.add_argument("--netlist", help="netlist whose subcircuit of the top cell's name the layout must match")
    arguments = parser.parse_args(argv)
    try:
        report = check(arguments.gds, arguments.cell, arguments.netlist)
    except RulesError as error:
        print(f"Error: {error}")
        return 1
    for note in report.notes():
        print(f"note: {note}")
    print(f"tie_distance_um = {report.tie_distance_um:.2f}")
    print(f"spacing_violations = {len(report.violations)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
