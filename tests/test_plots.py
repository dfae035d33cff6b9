# ---------------------------------------------------------------------------
# test_plots.py  datasheet curve generator
# ---------------------------------------------------------------------------

import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from hoylc import plots, spiral
from hoylc.waveform import MeasureError

ROOT = Path(__file__).resolve().parents[1]


def test_tune_points_read_in_order(tmp_path):
    (tmp_path / "post.log").write_text("note: x\nf_c4_0600mv_ghz = 5.71\nf_c4_0100mv_ghz = 5.62\n"
                                       "f_c0_0100mv_ghz = 5.31\nspan_c4_mhz = 90\n")
    points = plots.tune_points(tmp_path)
    assert points == {4: [(0.1, 5.62), (0.6, 5.71)], 0: [(0.1, 5.31)]}


def test_tune_without_figures_fails_clearly(tmp_path):
    (tmp_path / "post.log").write_text("Error: tune: nothing\n")
    done = subprocess.run([sys.executable, "-m", "hoylc.plots", "tune", str(tmp_path / "t.png"), str(tmp_path)],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode != 0
    assert "no tune figures" in done.stderr
    assert "Traceback" not in done.stderr


def test_inductor_curve_is_written(tmp_path):
    plots.inductor(tmp_path / "lq.png")
    assert (tmp_path / "lq.png").stat().st_size > 1000


# ---------------------------------------------------------------------------
# Coil at the corners
# ---------------------------------------------------------------------------

CASES = ROOT / "tests" / "cases" / "plots"


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "hoylc.plots", *map(str, arguments)],
                          capture_output=True, text=True, cwd=ROOT)


def table_rows(text):
    """Cells of each row of an RST list-table, the header first."""
    rows = []
    for line in text.split("\n"):
        if line.startswith("   * - "):
            rows.append([line[len("   * - "):]])
        elif line.startswith("     - "):
            rows[-1].append(line[len("     - "):])
    return rows


def test_coil_corners_come_from_the_limits_file():
    corners = plots.coil_corners(CASES / "limits.toml")
    assert corners == [("typical", 27.0, 0.011), ("hot_heavy", 125.0, 0.015)]


def test_coil_corner_without_sheet_fails_clearly(tmp_path):
    (tmp_path / "limits.toml").write_text('[[corner]]\nname = "typical"\ntemp = 27\n')
    with pytest.raises(MeasureError, match="topmetal2_sheet"):
        plots.coil_corners(tmp_path / "limits.toml")


def test_coil_curve_is_written(tmp_path):
    plots.coil(tmp_path / "coil.png", CASES / "limits.toml")
    assert 1000 < (tmp_path / "coil.png").stat().st_size < 100_000


def test_coil_rows_match_the_spiral_figures():
    rows = plots.coil_rows(CASES / "limits.toml")
    hot = spiral.figures(stack=spiral.Stack(sheet_resistance=0.015), temperature=125)
    assert rows[1][3] == hot


def test_coil_table_has_one_row_per_corner_of_the_limits_file():
    with open(plots.LIMITS, "rb") as handle:
        names = [corner["name"] for corner in tomllib.load(handle)["corner"]]
    done = run("coil-table")
    assert done.returncode == 0, done.stderr
    header, *rows = table_rows(done.stdout)
    assert header[0] == "Corner" and header[5] == "Q_diff at 5.7 GHz"
    assert [row[0] for row in rows] == names
    assert all(len(row) == len(header) for row in rows)

    typical = rows[names.index("typical")]
    assert typical[1:3] == ["27", "0.011"]
    assert float(typical[5]) == round(spiral.figures()["q_diff_5g7"], 2)


def test_coil_table_writes_no_file(tmp_path):
    done = run("coil-table", tmp_path / "table.png")
    assert done.returncode != 0
    assert "writes no file" in done.stderr
    assert not (tmp_path / "table.png").exists()


# ---------------------------------------------------------------------------
# Start-up
# ---------------------------------------------------------------------------

def write_startup(folder):
    """A growing 5.6 GHz tank after en rises, in the header layout of the startup bench."""
    folder.mkdir(parents=True)
    time = np.arange(0, 30e-9, 5e-12)
    enable = np.clip(time / 100e-12, 0, 1) * 1.08
    swing = 0.4 * (1 - np.exp(-time / 3e-9)) * np.sin(2 * np.pi * 5.6e9 * time)
    columns = {"time": time, "en": enable, "xdut.tankn": 0.7 - swing / 2, "xdut.tankp": 0.7 + swing / 2}
    lines = [" " + " ".join(f"{name:<17}" for name in columns)]
    lines += [" " + " ".join(f"{value: .10e}" for value in row) for row in zip(*columns.values())]
    (folder / "startup.txt").write_text("\n".join(lines) + "\n")


def test_startup_trace_stops_at_20_ns(tmp_path):
    write_startup(tmp_path / "slow")
    time, tank, enable = plots.startup_trace(tmp_path / "slow")
    assert time[-1] == pytest.approx(20e-9)
    assert np.max(np.abs(tank)) == pytest.approx(0.4, rel=0.01)
    assert enable[-1] == pytest.approx(1.08)


def test_startup_curve_is_written(tmp_path):
    write_startup(tmp_path / "slow")
    plots.startup(tmp_path / "startup.png", tmp_path / "slow")
    assert 1000 < (tmp_path / "startup.png").stat().st_size < 100_000


def test_startup_without_waveform_fails_clearly(tmp_path):
    with pytest.raises(MeasureError, match="no such waveform file"):
        plots.startup_trace(tmp_path)
    done = run("startup", tmp_path / "startup.png", tmp_path)
    assert done.returncode != 0
    assert done.stderr.startswith("Error: ")
    assert "startup.txt" in done.stderr
    assert "Traceback" not in done.stderr


# ---------------------------------------------------------------------------
# Phase noise
# ---------------------------------------------------------------------------

def good_noise():
    return json.loads((CASES / "noise_slow.json").read_text())


def test_noise_estimate_is_read():
    estimate = plots.noise_estimate(CASES / "noise_slow.json")
    assert estimate["corner"] == "slow"
    assert estimate["frequency_hz"] == 5.6e9
    assert len(estimate["contributions_dbc"]) == 6
    assert estimate["total_dbc"][4] == -115.2


def test_noise_curve_is_written(tmp_path):
    done = run("noise", tmp_path / "noise.png", CASES / "noise_slow.json")
    assert done.returncode == 0, done.stderr
    assert 1000 < (tmp_path / "noise.png").stat().st_size < 100_000


def without_total(document):
    del document["total_dbc"]


def short_contribution(document):
    document["contributions_dbc"]["tail"].pop()


def short_total(document):
    document["total_dbc"] = document["total_dbc"][:3]


def text_in_offsets(document):
    document["offsets_hz"][2] = "100k"


def boolean_in_total(document):
    document["total_dbc"][0] = True


def null_in_contribution(document):
    document["contributions_dbc"]["vbv"][1] = None


def contributions_as_list(document):
    document["contributions_dbc"] = [[-100.0] * 7]


def falling_offsets(document):
    document["offsets_hz"].reverse()


def offsets_short_of_1_mhz(document):
    for key in ("offsets_hz", "total_dbc"):
        document[key] = document[key][:4]
    document["contributions_dbc"] = {}


@pytest.mark.parametrize("spoil, message", [
    (without_total, "missing total_dbc"),
    (short_contribution, "contributions_dbc.tail has 6 values, offsets_hz has 7"),
    (short_total, "total_dbc has 3 values"),
    (text_in_offsets, "offsets_hz holds a value that is not a number"),
    (boolean_in_total, "total_dbc holds a value that is not a number"),
    (null_in_contribution, "contributions_dbc.vbv holds a value that is not a number"),
    (contributions_as_list, "contributions_dbc is not an object"),
    (falling_offsets, "positive and rising"),
    (offsets_short_of_1_mhz, "does not span"),
])
def test_noise_rejects_bad_files(tmp_path, spoil, message):
    document = good_noise()
    spoil(document)
    (tmp_path / "noise.json").write_text(json.dumps(document))
    with pytest.raises(MeasureError, match=re.escape(message)):
        plots.noise_estimate(tmp_path / "noise.json")


@pytest.mark.parametrize("text, message", [
    ("", "empty file"),
    ("  \n", "empty file"),
    ('{"corner": "slow",', "not JSON"),
    ("[1, 2]", "not a JSON object"),
    ('{"corner": "slow", "frequency_hz": 5.6e9, "offsets_hz": [1e6, NaN], '
     '"contributions_dbc": {}, "total_dbc": [-110, -120]}', "offsets_hz holds a value that is not finite"),
])
def test_noise_rejects_bad_text(tmp_path, text, message):
    (tmp_path / "noise.json").write_text(text)
    with pytest.raises(MeasureError, match=re.escape(message)):
        plots.noise_estimate(tmp_path / "noise.json")


def test_noise_on_a_bad_file_fails_without_traceback(tmp_path):
    (tmp_path / "noise.json").write_text("")
    done = run("noise", tmp_path / "noise.png", tmp_path / "noise.json")
    assert done.returncode != 0
    assert done.stderr.startswith("Error: ")
    assert "empty file" in done.stderr
    assert "Traceback" not in done.stderr
    assert not (tmp_path / "noise.png").exists()


def test_noise_without_file_fails_clearly(tmp_path):
    done = run("noise", tmp_path / "noise.png", tmp_path / "absent.json")
    assert done.returncode != 0
    assert "absent.json: cannot read" in done.stderr
    assert "Traceback" not in done.stderr
