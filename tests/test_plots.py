# ---------------------------------------------------------------------------
# test_plots.py  datasheet curve generator
# ---------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

from hoylc import plots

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
