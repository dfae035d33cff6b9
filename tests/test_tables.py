# ---------------------------------------------------------------------------
# test_tables.py  datasheet tables from a sign-off run
# ---------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

from hoylc import tables
from hoylc.waveform import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "tables"


def cells(text):
    found = []
    for line in text.split("\n"):
        line = line.strip()
        if line.startswith("* - "):
            found.append(line[4:])
        elif line.startswith("- "):
            found.append(line[2:])
    return found


def test_table_holds_every_row_at_every_corner():
    text = tables.table(CASES / "values.csv", CASES / "config.toml")
    found = cells(text)
    assert found[:5] == ["Row", "Limit", "typical", "slow", "Netlist"]
    assert found[5:10] == ["function", "at least 400 mVpp", "1512", "1027", "schematic"]
    # the worst seed of a mismatch row
    assert found[10:15] == ["startup_mismatch", "at most 40 ns", "not run", "6.98 (2 seeds)", "schematic"]
    assert found[15:20] == ["model_frequency", "at most 1 %", "not run", "0.2", "model and schematic"]
    assert found[20:25] == ["phase_noise_stretch", "at most -102 dBc/Hz, stretch", "not run", "not run", "none"]


@pytest.mark.parametrize("text, message", [
    (None, "no such values file"),
    ("", "not a values.csv"),
    ("row,where,value,unit,netlist\n", "no values"),
    ("row,where,value,unit,netlist\nfunction,slow,12x,mVpp,schematic\n", "garbled"),
])
def test_missing_or_garbled_values_fail(tmp_path, text, message):
    path = tmp_path / "values.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        tables.read_values(path)


def test_cli_fails_clearly_on_a_missing_file(tmp_path):
    done = subprocess.run([sys.executable, "-m", "hoylc.tables", "rows", str(tmp_path / "values.csv")],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode != 0
    assert done.stderr.startswith("Error:")
    assert "Traceback" not in done.stderr


def test_bench_figures_of_a_command_bench():
    text = tables.figures_table(CASES / "spec", "model", ["pn_1mhz_dbc", "fom_dbc"], CASES / "config.toml")
    assert cells(text) == ["Figure", "slow", "pn_1mhz_dbc", "-100.3", "fom_dbc", "none"]


def test_bands_give_range_and_mean_slope():
    found = cells(tables.bands_table(CASES / "spec", CASES / "config.toml"))
    # 160 MHz over 1.2 V and 150 MHz over 1.08 V
    assert found[:3] == ["Code", "typical", "slow"]
    assert found[3:6] == ["0", "5.240 to 5.400 (133 MHz/V)", "5.090 to 5.240 (139 MHz/V)"]
    assert found[6:9] == ["1", "none", "none"]


def test_bench_without_a_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="no run of osc"):
        tables.bench_figures(tmp_path, "osc", CASES / "config.toml")


def test_garbled_bench_figure_fails(tmp_path):
    folder = tmp_path / "osc" / "slow"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("freq_ghz = 5.6x\n")
    with pytest.raises(MeasureError, match="garbled"):
        tables.bench_figures(tmp_path, "osc", CASES / "config.toml")


def write_samples(spec, corner, values, name="t90_ns"):
    for number, value in enumerate(values, start=1):
        folder = spec / "startup" / f"{corner}_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"settled_mvpp = 1200\n{name} = {value}\n")


def test_spread_over_samples_of_each_corner(tmp_path):
    write_samples(tmp_path, "slow", [6.0, 7.0, 8.0])
    write_samples(tmp_path, "typical", [3.5, 3.5])
    # the nominal run beside the samples is not a sample
    (tmp_path / "startup" / "slow").mkdir()
    (tmp_path / "startup" / "slow" / "post.log").write_text("t90_ns = 100\n")
    found = tables.sample_figures(tmp_path, "startup", "t90_ns", CASES / "config.toml")
    assert found == {"typical": [3.5, 3.5], "slow": [6.0, 7.0, 8.0]}
    text = cells(tables.spread_table(tmp_path, "startup", "t90_ns", CASES / "config.toml"))
    assert text[6:12] == ["typical", "2", "3.5", "3.5", "3.5", "0"]
    assert text[12:18] == ["slow", "3", "6", "7", "8", "1"]


def test_spread_fails_on_a_sample_without_its_figure(tmp_path):
    write_samples(tmp_path, "slow", [6.0, 7.0])
    (tmp_path / "startup" / "slow_sample_2" / "post.log").write_text("settled_mvpp = 1200\n")
    with pytest.raises(MeasureError, match="slow_sample_2: no figure t90_ns"):
        tables.sample_figures(tmp_path, "startup", "t90_ns", CASES / "config.toml")
    (tmp_path / "startup" / "slow_sample_2" / "post.log").unlink()
    with pytest.raises(MeasureError, match="slow_sample_2: no figure t90_ns"):
        tables.sample_figures(tmp_path, "startup", "t90_ns", CASES / "config.toml")


def test_spread_without_samples_fails(tmp_path):
    (tmp_path / "startup" / "slow").mkdir(parents=True)
    (tmp_path / "startup" / "slow" / "post.log").write_text("t90_ns = 6\n")
    with pytest.raises(MeasureError, match="no mismatch samples of startup"):
        tables.spread_table(tmp_path, "startup", "t90_ns", CASES / "config.toml")
