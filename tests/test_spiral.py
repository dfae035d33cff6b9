# ---------------------------------------------------------------------------
# test_spiral.py  spiral model, netlist and ngspice check
# ---------------------------------------------------------------------------

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from hoylc import extract, spiral

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "netlist" / "inductor.spice"
DECK = ROOT / "tests" / "cases" / "inductor_ac.sp"

# design targets
L0_DIFF = 3.0e-9
Q_DIFF = 10.0
SRF_MIN = 15e9


# ---------------------------------------------------------------------------
# Element equations
# ---------------------------------------------------------------------------

def test_resistance_tends_to_dc_at_low_frequency():
    stack = spiral.Stack()
    length, width = 1000e-6, 5e-6
    dc = stack.sheet_resistance * length / width
    assert spiral.series_resistance(stack, length, width, 1e3) == pytest.approx(dc, rel=1e-3)
    # thick-conductor limit: one skin depth carries the current
    high = spiral.series_resistance(stack, length, width, 1e12)
    delta = spiral.skin_depth(stack, 1e12)
    assert high == pytest.approx(length / (stack.conductivity * delta * width), rel=1e-6)


def test_current_sheet_against_wlan_table():
    """Table 2 of "Design of Silicon Spiral Inductors Used for 5-6 GHz
    Wireless LAN" (Sun, Yang, Guo): square coils with an 80 um inner core."""
    table = (  # turns, width um, spacing um, L nH
        (2, 8, 3, 0.72), (3, 6, 2, 1.59), (4, 4, 1, 2.87),
        (5, 2, 1, 4.63), (6, 2, 1, 6.52), (7, 2, 1, 8.75), (8, 2, 1, 11.3))
    for turns, width, spacing, measured in table:
        geometry = spiral.Geometry(turns=turns, width=width * 1e-6,
                                   spacing=spacing * 1e-6, inner_diameter=80e-6)
        ratio = spiral.current_sheet_inductance(geometry) / (measured * 1e-9)
        assert 0.95 < ratio < 1.15, (turns, ratio)


def test_halves_add_to_whole_coil():
    values = spiral.elements(spiral.DESIGN)
    whole = spiral.current_sheet_inductance(spiral.DESIGN)
    assert 2 * (values.inductance + values.mutual) == pytest.approx(whole, rel=1e-12)
    assert values.oxide_tap == pytest.approx(2 * values.oxide_end)
    assert values.silicon_r_tap == pytest.approx(values.silicon_r_end / 2)


# ---------------------------------------------------------------------------
# Model figures
# ---------------------------------------------------------------------------

def test_model_meets_targets():
    figures = spiral.figures()
    assert figures["l0_diff_nh"] == pytest.approx(L0_DIFF * 1e9, rel=0.03)
    assert figures["q_diff_5g7"] == pytest.approx(Q_DIFF, rel=0.05)
    assert figures["srf_diff_ghz"] > SRF_MIN / 1e9
    # the 5.7 GHz reading already holds the coil's own capacitance
    assert 3.1 < figures["l_diff_5g7_nh"] < 3.5


def test_resistance_follows_temperature():
    cold = spiral.figures(temperature=-20)["q_diff_5g7"]
    warm = spiral.figures(temperature=85)["q_diff_5g7"]
    assert cold > spiral.figures()["q_diff_5g7"] > warm


def test_sweep_shapes():
    frequency, (l_se, q_se), (l_diff, q_diff) = spiral.sweep(points=50)
    assert frequency.shape == l_se.shape == q_se.shape == l_diff.shape == q_diff.shape
    # ct is open, so one port to ground sees the whole coil at low frequency
    assert l_se[0] == pytest.approx(l_diff[0], rel=0.05)


def test_cli_prints_figures():
    result = subprocess.run([sys.executable, "-m", "hoylc.spiral"], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["l0_diff_nh", "l_diff_5g7_nh", "q_diff_5g7", "q_diff_peak",
                     "q_diff_peak_ghz", "srf_diff_ghz", "c_own_diff_ff"]


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def test_netlist_matches_generator():
    assert NETLIST.read_text() == spiral.netlist()


def test_netlist_regenerates_through_cli(tmp_path):
    out = tmp_path / "inductor.spice"
    subprocess.run([sys.executable, "-m", "hoylc.spiral", "--out", str(out)], cwd=ROOT,
                   check=True, capture_output=True, timeout=60)
    assert out.read_text() == NETLIST.read_text()


def run_coil_ac(folder, sheet=None, temperature=None):
    """Two-port Y of the committed coil netlist from ngspice, at one sheet resistance."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    shutil.copy(DECK, folder / DECK.name)
    shutil.copy(NETLIST, folder / NETLIST.name)
    lines = [] if sheet is None else [f".param topmetal2_sheet = {sheet}"]
    lines += [] if temperature is None else [f".temp {temperature}"]
    (folder / "sheet.spice").write_text("".join(line + "\n" for line in lines))
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run([ngspice, "-b", DECK.name], cwd=folder,
                            capture_output=True, text=True, timeout=60)
    return result, folder / "inductor_ac.txt"


def test_ngspice_ac_meets_targets(tmp_path):
    result, table = run_coil_ac(tmp_path, spiral.Stack().sheet_resistance)
    assert result.returncode == 0, result.stdout + result.stderr

    frequency, y = extract.read_wrdata(table)
    inductance, quality = extract.differential(frequency, y)
    assert extract.at(frequency, inductance, 1e9) == pytest.approx(L0_DIFF, rel=0.03)
    assert extract.at(frequency, inductance, 0.5e9) == pytest.approx(L0_DIFF, rel=0.03)
    assert extract.at(frequency, quality, 5.7e9) == pytest.approx(Q_DIFF, rel=0.05)
    resonance = extract.self_resonance(frequency, inductance)
    assert resonance is not None and resonance > SRF_MIN

    # the simulator and the model's own Y agree
    model = spiral.figures()
    assert extract.at(frequency, quality, 5.7e9) == pytest.approx(model["q_diff_5g7"], rel=1e-3)
    assert resonance / 1e9 == pytest.approx(model["srf_diff_ghz"], rel=1e-2)


@pytest.mark.parametrize("sheet", [0.007, 0.015])
def test_ngspice_follows_sheet_resistance(tmp_path, sheet):
    """The kit's bcs and wcs TopMetal2 sheet resistance, netlist against model."""
    result, table = run_coil_ac(tmp_path, sheet)
    assert result.returncode == 0, result.stdout + result.stderr
    frequency, y = extract.read_wrdata(table)
    inductance, quality = extract.differential(frequency, y)
    model = spiral.figures(stack=spiral.Stack(sheet_resistance=sheet))
    assert extract.at(frequency, quality, 5.7e9) == pytest.approx(model["q_diff_5g7"], rel=1e-3)
    assert extract.at(frequency, inductance, 1e9) == pytest.approx(model["l0_diff_nh"] * 1e-9, rel=1e-3)


@pytest.mark.parametrize("sheet, temperature", [(0.015, 85), (0.015, -20), (0.007, 85)])
def test_ngspice_follows_temperature(tmp_path, sheet, temperature):
    """The corners' temperatures, netlist against model."""
    result, table = run_coil_ac(tmp_path, sheet, temperature)
    assert result.returncode == 0, result.stdout + result.stderr
    frequency, y = extract.read_wrdata(table)
    _, quality = extract.differential(frequency, y)
    model = spiral.figures(stack=spiral.Stack(sheet_resistance=sheet), temperature=temperature)
    assert extract.at(frequency, quality, 5.7e9) == pytest.approx(model["q_diff_5g7"], rel=1e-3)


def test_skin_limited_resistance_takes_part_of_the_temperature_coefficient():
    # x = t / delta = 2.5 at 0.011 ohm/sq and 5.7 GHz: 1/2 + 1.25 exp(-2.5) / (1 - exp(-2.5)) = 0.6135
    stack = spiral.Stack()
    assert stack.thickness / spiral.skin_depth(stack, 5.7e9) == pytest.approx(2.5, abs=0.05)
    assert spiral.skin_sensitivity(stack, 5.7e9) == pytest.approx(0.6135, abs=0.005)
    assert spiral.skin_sensitivity(stack, 1e3) == pytest.approx(1.0, abs=1e-3)


def test_sheet_resistance_moves_q_the_right_way():
    # Rs grows as sqrt(sheet) once the skin depth is under the thickness
    low = spiral.figures(stack=spiral.Stack(sheet_resistance=0.007))["q_diff_5g7"]
    high = spiral.figures(stack=spiral.Stack(sheet_resistance=0.015))["q_diff_5g7"]
    assert 12.0 < low < 13.5 and 7.8 < high < 8.8
    assert low > spiral.figures()["q_diff_5g7"] > high


def test_netlist_without_sheet_resistance_fails(tmp_path):
    result, table = run_coil_ac(tmp_path, None)
    assert result.returncode != 0 or not table.exists()


def test_cli_unwritable_output_fails_clearly(tmp_path):
    done = subprocess.run([sys.executable, "-m", "hoylc.spiral", "--out", str(tmp_path / "missing" / "coil.spice")],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode != 0
    assert done.stderr.startswith("Error: cannot write")
    assert "Traceback" not in done.stderr
