# ---------------------------------------------------------------------------
# test_rules.py  known answers of the layout rules and plot
# ---------------------------------------------------------------------------

import random
import struct
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from hoylc import layout_plot, rules
from hoylc.rules import ACTIV, INDUCTOR, METALS, NWELL, PSD, RulesError

ROOT = Path(__file__).resolve().parent.parent
TOLERANCE_UM = 0.1


def draw(path, shapes, name="top", labels=()):
    """Write one flat cell of (layer, left, bottom, right, top) boxes in um, and Metal1 labels."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, *box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    for number, text in enumerate(labels):
        cell.shapes(layout.layer(8, 25)).insert(db.DText(text, db.DTrans(db.DVector(number, 20.1))))
    layout.write(str(path))
    return path


def tie(left, bottom, right, top):
    """A p+ substrate tie, pSD over Activ by 0.5 um."""
    return [(ACTIV, left, bottom, right, top), (PSD, left - 0.5, bottom - 0.5, right + 0.5, top + 0.5)]


def n_plus(left, bottom, right, top):
    return [(ACTIV, left, bottom, right, top)]


def lines(layer, wide, other, space, run, y=0.0):
    """A wide line and a second line above it, over the same run."""
    return [(METALS[layer], 0.0, y, run, y + wide),
            (METALS[layer], 0.0, y + wide + space, run, y + wide + space + other)]


# Background pieces: a narrow Metal1 line for the substrate cases, and a tie
# with N+ 5 um from it for the metal cases
METAL_ONLY = [(METALS["Metal1"], 0, 100, 5, 100.2)]
SUBSTRATE = tie(0, -30, 1, -20) + n_plus(4, -26, 6, -24)

SOUND = tie(0, 0, 1, 10) + n_plus(4, 4, 6, 6) + lines("Metal1", 0.5, 0.2, 0.22, 2.0, y=20)


def measure(tmp_path, shapes, name="case.gds"):
    return rules.check(draw(tmp_path / name, shapes))


def rule_names(report):
    return sorted(violation.rule.name for violation in report.violations)


def run_main(capsys, *arguments):
    code = rules.main([str(argument) for argument in arguments])
    return code, capsys.readouterr().out.splitlines()


# ---------------------------------------------------------------------------
# Sound layout
# ---------------------------------------------------------------------------

def test_sound_layout_passes_both_rules(tmp_path):
    report = measure(tmp_path, SOUND)
    # far side of the N+ area at x = 6, tie edge at x = 1
    assert report.tie_distance_um == pytest.approx(5.0, abs=TOLERANCE_UM)
    assert report.violations == []
    assert report.notes() == []


# ---------------------------------------------------------------------------
# LU.b
# ---------------------------------------------------------------------------

def test_n_plus_25_um_from_tie_fails(tmp_path):
    report = measure(tmp_path, tie(0, 0, 1, 10) + n_plus(25, 4.5, 26, 5.5) + METAL_ONLY)
    assert report.tie_distance_um == pytest.approx(25.0, abs=TOLERANCE_UM)
    assert report.tie_distance_um > rules.TIE_LIMIT_UM
    assert any(note.startswith("LU.b N+ at (25.9") for note in report.notes())


def test_tie_distance_is_the_drawn_distance(tmp_path):
    report = measure(tmp_path, tie(0, 0, 1, 10) + n_plus(13, 4, 13.5, 6) + METAL_ONLY)
    assert report.tie_distance_um == pytest.approx(12.5, abs=TOLERANCE_UM)
    assert report.notes() == []


def test_tie_distance_is_euclidean_at_a_corner(tmp_path):
    # far corner of the N+ area 9 um right of and 12 um above the tie corner
    report = measure(tmp_path, tie(0, 0, 1, 1) + n_plus(9, 12, 10, 13) + METAL_ONLY)
    assert report.tie_distance_um == pytest.approx(15.0, abs=TOLERANCE_UM)


def test_centre_of_ringed_area_just_inside(tmp_path):
    ring = [(ACTIV, 0, 0, 41, 1), (ACTIV, 0, 40, 41, 41), (ACTIV, 0, 0, 1, 41), (ACTIV, 40, 0, 41, 41),
            (PSD, -0.5, -0.5, 41.5, 1.5), (PSD, -0.5, 39.5, 41.5, 41.5),
            (PSD, -0.5, -0.5, 1.5, 41.5), (PSD, 39.5, -0.5, 41.5, 41.5)]
    report = measure(tmp_path, ring + n_plus(2, 2, 39, 39) + METAL_ONLY)
    # centre (20.5, 20.5) lies 19.5 um from the inner edge of the ring
    assert report.tie_distance_um == pytest.approx(19.5, abs=TOLERANCE_UM)
    assert report.notes() == []


def test_n_plus_in_nwell_needs_no_tie(tmp_path):
    far_in_well = n_plus(40, 4, 42, 6) + [(NWELL, 38, 2, 44, 8)]
    report = measure(tmp_path, tie(0, 0, 1, 10) + n_plus(4, 4, 6, 6) + far_in_well + METAL_ONLY)
    assert report.tie_distance_um == pytest.approx(5.0, abs=TOLERANCE_UM)


def test_only_nwell_n_plus_reads_zero(tmp_path):
    report = measure(tmp_path, n_plus(4, 4, 6, 6) + [(NWELL, 2, 2, 8, 8)] + METAL_ONLY)
    assert report.tie_distance_um == 0.0
    assert report.notes() == []


def test_p_plus_in_nwell_is_no_tie(tmp_path):
    in_well = [(ACTIV, 23, 4, 24, 6), (PSD, 22.5, 3.5, 24.5, 6.5), (NWELL, 22, 2, 26, 8)]
    report = measure(tmp_path, tie(0, 0, 1, 10) + n_plus(18, 4, 19, 6) + in_well + METAL_ONLY)
    assert report.tie_distance_um == pytest.approx(18.0, abs=TOLERANCE_UM)


def test_placed_subcell_is_flattened(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    tap = layout.create_cell("tap")
    for layer, *box in tie(0, 0, 1, 10):
        tap.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    # turned by 90 degrees and moved, the tie spans x 90..100 and y 0..1
    top.insert(db.DCellInstArray(tap.cell_index(), db.DCplxTrans(1, 90, False, 100, 0)))
    for layer, *box in n_plus(94, 13, 96, 14) + METAL_ONLY:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    path = tmp_path / "placed.gds"
    layout.write(str(path))
    assert rules.check(path).tie_distance_um == pytest.approx(13.0, abs=TOLERANCE_UM)


def test_n_plus_without_tie_is_an_error(tmp_path):
    with pytest.raises(RulesError, match="no substrate tie"):
        measure(tmp_path, n_plus(4, 4, 6, 6) + METAL_ONLY)


def test_no_n_plus_and_no_tie_is_an_error(tmp_path):
    with pytest.raises(RulesError, match="no N\\+ area and no substrate tie"):
        measure(tmp_path, METAL_ONLY)


# ---------------------------------------------------------------------------
# Wide-metal spacing, failing
# ---------------------------------------------------------------------------

def test_metal1_space_beside_wide_line_fails(tmp_path):
    report = measure(tmp_path, SUBSTRATE + lines("Metal1", 0.5, 0.2, 0.2, 2.0))
    assert rule_names(report) == ["M1.e"]
    assert report.notes() == ["M1.e Metal1 space under 0.22 um at (1.000, 0.600)"]


@pytest.mark.parametrize("level", [1, 2, 3, 4, 5])
def test_space_between_wide_lines_fails(tmp_path, level):
    report = measure(tmp_path, SUBSTRATE + lines(f"Metal{level}", 12.0, 12.0, 0.3, 12.0))
    assert rule_names(report) == [f"M{level}.f"]


def test_metal3_space_beside_wide_line_fails(tmp_path):
    report = measure(tmp_path, SUBSTRATE + lines("Metal3", 0.5, 0.2, 0.22, 2.0))
    assert rule_names(report) == ["M3.e"]


def test_topmetal2_space_beside_wide_line_fails(tmp_path):
    report = measure(tmp_path, SUBSTRATE + lines("TopMetal2", 6.0, 2.0, 4.0, 60.0))
    assert rule_names(report) == ["TM2.bR"]


def test_space_between_two_wide_metal1_lines_fails(tmp_path):
    report = measure(tmp_path, SUBSTRATE + lines("Metal1", 0.5, 0.5, 0.2, 2.0))
    assert rule_names(report) == ["M1.e"]


def test_each_broken_rule_is_counted(tmp_path):
    shapes = (SUBSTRATE + lines("Metal2", 12.0, 12.0, 0.22, 12.0)
              + lines("Metal1", 0.5, 0.2, 0.2, 2.0) + lines("Metal1", 0.5, 0.2, 0.2, 2.0, y=5)
              + lines("TopMetal2", 6.0, 2.0, 4.0, 60.0))
    report = measure(tmp_path, shapes)
    assert rule_names(report) == ["M1.e", "M1.e", "M2.e", "M2.f", "TM2.bR"]


def test_notes_are_limited(tmp_path):
    shapes = SUBSTRATE + [shape for row in range(25) for shape in lines("Metal1", 0.5, 0.2, 0.2, 2.0, y=2 * row)]
    report = measure(tmp_path, shapes)
    assert len(report.violations) == 25
    notes = report.notes()
    assert len(notes) == rules.NOTE_LIMIT + 1
    assert notes[-1] == "5 more not listed"


# ---------------------------------------------------------------------------
# Wide-metal spacing, just inside
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("layer, wide, other, space, run", [
    ("Metal1",    0.5,  0.2,  0.22, 2.0),     # at the space
    ("Metal1",    0.3,  0.2,  0.2,  2.0),     # line not wide
    ("Metal1",    0.5,  0.2,  0.2,  1.0),     # run not long
    ("Metal2",    12.0, 12.0, 0.6,  12.0),    # at the space
    ("Metal2",    12.0, 12.0, 0.3,  10.0),    # run not long
    ("Metal2",    10.0, 10.0, 0.3,  12.0),    # lines not wide
    ("Metal4",    0.5,  0.2,  0.24, 2.0),     # at the space
    ("Metal4",    0.39, 0.2,  0.22, 2.0),     # line not wide
    ("TopMetal2", 6.0,  2.0,  5.0,  60.0),    # at the space
    ("TopMetal2", 5.0,  2.0,  4.0,  60.0),    # line not wide
    ("TopMetal2", 6.0,  2.0,  4.0,  50.0),    # run not long
])
def test_space_just_inside_passes(tmp_path, layer, wide, other, space, run):
    report = measure(tmp_path, SUBSTRATE + lines(layer, wide, other, space, run))
    assert report.violations == []


def test_topmetal2_under_inductor_marker_is_not_wide(tmp_path):
    coil = lines("TopMetal2", 6.0, 2.0, 4.0, 60.0) + [(INDUCTOR, -5, -5, 65, 17)]
    report = measure(tmp_path, SUBSTRATE + coil)
    assert report.violations == []


# ---------------------------------------------------------------------------
# Files that cannot be judged
# ---------------------------------------------------------------------------

def assert_error(code, output):
    assert code != 0
    assert len(output) == 1 and output[0].startswith("Error: ")


def test_missing_file_fails(tmp_path, capsys):
    assert_error(*run_main(capsys, tmp_path / "absent.gds"))


def test_random_bytes_fail(tmp_path, capsys):
    generator = random.Random(7)
    path = tmp_path / "random.gds"
    path.write_bytes(bytes(generator.randrange(256) for _ in range(4096)))
    assert_error(*run_main(capsys, path))


def test_garbled_gds_fails(tmp_path, capsys):
    generator = random.Random(11)
    sound = draw(tmp_path / "sound.gds", SOUND).read_bytes()
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(sound[:40] + bytes(generator.randrange(256) for _ in range(len(sound))))
    assert_error(*run_main(capsys, garbled))


def test_truncated_gds_fails(tmp_path, capsys):
    sound = draw(tmp_path / "sound.gds", SOUND).read_bytes()
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(sound[:len(sound) // 2])
    assert_error(*run_main(capsys, truncated))


def test_empty_cell_fails(tmp_path, capsys):
    assert_error(*run_main(capsys, draw(tmp_path / "empty.gds", [])))


def test_file_without_cells_fails(tmp_path, capsys):
    path = tmp_path / "none.gds"
    db.Layout().write(str(path))
    assert_error(*run_main(capsys, path))


def test_layout_without_metal_fails(tmp_path, capsys):
    assert_error(*run_main(capsys, draw(tmp_path / "bare.gds", tie(0, 0, 1, 10) + n_plus(4, 4, 6, 6))))


def test_several_top_cells_need_a_name(tmp_path, capsys):
    layout = db.Layout()
    layout.dbu = 0.001
    for name, left in (("first", 0), ("second", 50)):
        cell = layout.create_cell(name)
        for layer, *box in tie(left, 0, left + 1, 10) + n_plus(left + 4, 4, left + 6, 6) + METAL_ONLY:
            cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    path = tmp_path / "two.gds"
    layout.write(str(path))

    code, output = run_main(capsys, path)
    assert_error(code, output)
    assert "--cell" in output[0]

    code, output = run_main(capsys, path, "--cell", "second")
    assert code == 0
    assert output == ["tie_distance_um = 5.00", "spacing_violations = 0"]

    assert_error(*run_main(capsys, path, "--cell", "third"))


# ---------------------------------------------------------------------------
# Layout against netlist
# ---------------------------------------------------------------------------

def labelled(path, texts):
    """SOUND with each text placed as a Metal1 label in the top cell."""
    return draw(path, SOUND, labels=texts)


NETLIST = """* extracted
.subckt top vdd vss
+ tankp tankn
m1 tankp tankn vss vss nmos
.ends
"""


def test_labels_match_netlist_ports(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST)
    path = labelled(tmp_path / "case.gds", ["VDD", "vss", "tankp", "tankn", "inner"])
    report = rules.check(path, netlist=tmp_path / "cells.spice")
    assert report.violations == []


def test_missing_port_label_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST)
    path = labelled(tmp_path / "case.gds", ["vdd", "vss", "tankp"])
    with pytest.raises(RulesError, match="tankn"):
        rules.check(path, netlist=tmp_path / "cells.spice")


def test_netlist_without_the_cell_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST.replace("top", "other"))
    path = labelled(tmp_path / "case.gds", ["vdd", "vss", "tankp", "tankn"])
    with pytest.raises(RulesError, match="no subcircuit top"):
        rules.check(path, netlist=tmp_path / "cells.spice")


def test_missing_netlist_fails(tmp_path):
    path = labelled(tmp_path / "case.gds", ["vdd", "vss", "tankp", "tankn"])
    with pytest.raises(RulesError, match="no such netlist"):
        rules.check(path, netlist=tmp_path / "absent.spice")


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def command(*arguments):
    return subprocess.run([sys.executable, "-m", "hoylc.rules", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_command_line_prints_figures(tmp_path):
    shapes = tie(0, 0, 1, 10) + n_plus(25, 4.5, 26, 5.5) + lines("Metal1", 0.5, 0.2, 0.2, 2.0, y=20)
    result = command(draw(tmp_path / "failing.gds", shapes))
    assert result.returncode == 0
    output = result.stdout.splitlines()
    assert output[-2:] == ["tie_distance_um = 25.00", "spacing_violations = 1"]
    assert [line.split()[1] for line in output[:-2]] == ["LU.b", "M1.e"]


def test_command_line_fails_on_missing_file(tmp_path):
    result = command(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert result.stdout.startswith("Error: ")
    assert "tie_distance_um" not in result.stdout


# ---------------------------------------------------------------------------
# Layout plot
# ---------------------------------------------------------------------------

def test_plot_writes_small_png(tmp_path):
    png = tmp_path / "layout_top.png"
    assert layout_plot.main([str(draw(tmp_path / "sound.gds", SOUND)), str(png)]) == 0
    data = png.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert len(data) < 100_000
    width, height = struct.unpack(">II", data[16:24])
    assert max(width, height) == layout_plot.LONG_SIDE_PX


def test_plot_fails_on_missing_gds(tmp_path, capsys):
    png = tmp_path / "layout_absent.png"
    assert layout_plot.main([str(tmp_path / "absent.gds"), str(png)]) != 0
    assert capsys.readouterr().out.startswith("Error: ")
    assert not png.exists()
