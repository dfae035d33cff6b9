# ---------------------------------------------------------------------------
# test_measure.py  known answers of the bench measures
# ---------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from hoylc import measure, spiral, stress
from hoylc.waveform import MeasureError, frequency, peak_to_peak, read_table, rising_crossings

CASES = Path(__file__).parent / "cases"
STEP = 4e-12


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def tone(time, amplitude, freq, start=0.0):
    return amplitude * np.sin(2 * np.pi * freq * (time - start))


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

def test_table_reads_names_and_values(tmp_path):
    time = np.arange(0, 1e-9, STEP)
    write_table(tmp_path / "t.txt", {"time": time, "xdut.tankp": 2 * time})
    table = read_table(tmp_path / "t.txt")
    assert np.allclose(table["xdut.tankp"], 2 * time)


@pytest.mark.parametrize("text, words", [
    (None, "no such"),
    ("", "empty"),
    ("time a\n0 1\n1e-12 zz\n2e-12 3\n", "garbled"),
    ("time a\n0 1\n1e-12 2 3\n2e-12 3\n", "does not match"),
    ("0 1\n1 2\n2 3\n", "header"),
    ("time a\n0 1\n0 2\n1e-12 3\n", "does not rise"),
])
def test_bad_tables_fail(tmp_path, text, words):
    path = tmp_path / "t.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasureError, match=words):
        read_table(path)


# ---------------------------------------------------------------------------
# Window measures
# ---------------------------------------------------------------------------

def test_frequency_and_swing_of_a_tone():
    time = np.arange(0, 6e-9, STEP)
    values = tone(time, 0.4, 5.7e9, start=1e-12)
    assert frequency(time, values, 1e-9, 5.9e-9) == pytest.approx(5.7e9, abs=0.5e6)
    assert peak_to_peak(time, values, 1e-9, 5.9e-9) == pytest.approx(0.8, rel=2e-3)


def test_rising_crossings_ignore_falling_edges():
    time = np.arange(0, 1e-9, STEP)
    values = np.cos(2 * np.pi * 2e9 * time)
    crossings = rising_crossings(time, values)
    assert crossings == pytest.approx([0.375e-9, 0.875e-9], abs=0.05e-12)


def test_window_outside_the_run_fails():
    time = np.arange(0, 1e-9, STEP)
    with pytest.raises(MeasureError, match="outside"):
        peak_to_peak(time, time, 0.5e-9, 2e-9)


def test_growing_swing_is_not_settled():
    time = np.arange(0, 20e-9, STEP)
    values = tone(time, 0.1 + 0.01 * time / 1e-9, 5.7e9)
    with pytest.raises(MeasureError, match="swing not settled"):
        measure.settled_swing(time, values, time[-1])


def test_drifting_frequency_is_not_settled():
    time = np.arange(0, 20e-9, STEP)
    drift = 5.7e9 + 5e6 * time / 20e-9
    values = 0.3 * np.sin(2 * np.pi * np.cumsum(drift) * STEP)
    with pytest.raises(MeasureError, match="frequency not settled"):
        measure.settled_frequency(time, values, time[-1], 10.0)
    steady = 0.3 * np.sin(2 * np.pi * 5.7e9 * time)
    assert measure.settled_frequency(time, steady, time[-1], 10.0) == pytest.approx(5.7e9, abs=0.5e6)


# ---------------------------------------------------------------------------
# Bands
# ---------------------------------------------------------------------------

def test_overlaps_of_adjacent_codes():
    ranges = {0: (5.30e9, 5.45e9), 1: (5.40e9, 5.55e9), 2: (5.56e9, 5.70e9)}
    assert measure.overlaps(ranges | {code: (6e9 + code, 6e9 + code + 1) for code in range(3, 8)})[0] \
        == pytest.approx(50e6)
    gaps = measure.overlaps(ranges | {code: (6e9, 6.1e9) for code in range(3, 8)})
    assert gaps[1] == pytest.approx(-10e6)


def test_band_range_takes_either_tune_end():
    points = {(code, end): 5e9 for code in measure.BAND_CODES for end in measure.TUNE_ENDS}
    points[2, "lo"], points[2, "hi"] = 5.6e9, 5.4e9
    assert measure.band_ranges(points)[2] == (5.4e9, 5.6e9)
    points[2, "lo"], points[2, "hi"] = 5.4e9, 5.6e9
    assert measure.band_ranges(points)[2] == (5.4e9, 5.6e9)


def test_bands_bench_end_to_end(tmp_path):
    time = np.arange(0, 30e-9, STEP)
    for code in measure.BAND_CODES:
        for index, end in enumerate(measure.TUNE_ENDS):
            freq = 5.3e9 + code * 0.1e9 + index * 0.15e9
            amplitude = 0.2 + 0.01 * code
            write_table(tmp_path / f"band_c{code}_{end}.txt",
                        {"time": time, "xdut.tankp": tone(time, amplitude, freq),
                         "xdut.tankn": -tone(time, amplitude, freq)})
    figures, _ = measure.bands(tmp_path, [], 10.0)
    assert figures["fmin_ghz"] == pytest.approx(5.3, abs=1e-3)
    assert figures["fmax_ghz"] == pytest.approx(6.15, abs=1e-3)
    assert figures["overlap_mhz"] == pytest.approx(50, abs=1)
    assert figures["swing_mvpp"] == pytest.approx(800, rel=3e-3)


# ---------------------------------------------------------------------------
# Stress
# ---------------------------------------------------------------------------

def test_devices_are_flattened_with_ngspice_names():
    lines = stress.read_deck(CASES / "stress" / "run.sp", [])
    found = {device.name: device.nets for device in stress.devices(lines)}
    assert found == {
        "xdut.xpair.xm1": ("outa", "outb", "xdut.tail", "0"),
        "xdut.xpair.xm2": ("outb", "outa", "xdut.tail", "0"),
        "xdut.xtail": ("xdut.tail", "vdd", "vdd", "vdd"),
    }


def test_stress_finds_the_worst_pair_in_either_order():
    lines = stress.read_deck(CASES / "stress" / "run.sp", [])
    found = stress.devices(lines)
    time = np.linspace(0, 1e-9, 11)
    table = {"time": time, "outa": 0.2 + 0 * time, "outb": 1.5 + 0 * time,
             "xdut.tail": 0.1 + 0 * time, "vdd": 1.2 + 0 * time}
    value, device, pair = stress.largest_stress(table, found)
    assert value == pytest.approx(1.5)
    assert pair == ("0", "outb")
    table["outa"], table["outb"] = table["outb"], 0.2 + 0 * time
    assert stress.largest_stress(table, found)[0] == pytest.approx(1.5)


def test_stress_without_a_vector_fails():
    found = stress.devices(stress.read_deck(CASES / "stress" / "run.sp", []))
    with pytest.raises(MeasureError, match="no vector"):
        stress.largest_stress({"time": np.zeros(3)}, found)


def test_missing_include_fails(tmp_path):
    (tmp_path / "run.sp").write_text("* t\n.include nowhere.spice\n.end\n")
    with pytest.raises(MeasureError, match="cannot find"):
        stress.read_deck(tmp_path / "run.sp", [])


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("bench", ["osc", "startup", "bands", "pd", "coil"])
def test_command_fails_clearly_without_waveforms(tmp_path, bench):
    done = subprocess.run([sys.executable, "-m", "hoylc.measure", bench, "--dir", str(tmp_path)],
                          capture_output=True, text=True, cwd=Path(__file__).parents[1])
    assert done.returncode != 0
    assert done.stdout.startswith("Error:")
    assert "Traceback" not in done.stdout + done.stderr
    assert " = " not in done.stdout


# ---------------------------------------------------------------------------
# Startup
# ---------------------------------------------------------------------------

def write_startup(folder, tau, amplitude=0.4, delay=2e-9):
    time = np.arange(0, 50e-9, STEP)
    envelope = amplitude / (1 + (amplitude / 1e-4 - 1) * np.exp(-(time - delay).clip(0) / tau))
    envelope[time < delay] = 1e-4
    tank = envelope * np.sin(2 * np.pi * 5.7e9 * time)
    supply = 1.2 + 0 * time
    enable = np.clip((time - 1e-9) / 100e-12, 0, 1) * 1.2
    write_table(folder / "startup.txt", {"time": time, "xdut.tankp": tank / 2, "xdut.tankn": -tank / 2,
                                         "vdd": supply, "en": enable})
    (folder / "run.sp").write_text("* empty\n")


def test_startup_growth_and_t90(tmp_path, monkeypatch):
    monkeypatch.setattr(measure, "device_stress", lambda folder, tables, roots: (1.0, "none"))
    write_startup(tmp_path, tau=0.5e-9)
    figures, _ = measure.startup(tmp_path, [], 10.0)
    # logistic envelope: growth near tau at low level, t90 where 1/(1+k e^-t/tau) = 0.9
    expected = 2e-9 + 0.5e-9 * np.log((0.4 / 1e-4 - 1) * 0.9 / 0.1) - 1.05e-9
    # a peak of the tone, so up to half a cycle after the envelope
    assert expected * 1e9 - 0.01 <= figures["t90_ns"] <= expected * 1e9 + 0.5 / 5.7

    # logistic between 5% and 30%, read through its own ln(6)
    logistic = 0.5 * np.log((0.3 / 0.7) / (0.05 / 0.95)) / np.log(6)
    assert figures["growth_ns"] == pytest.approx(logistic, abs=0.06)
    assert figures["settled_mvpp"] == pytest.approx(800, rel=3e-3)
    write_startup(tmp_path, tau=1.0e-9)
    slower, _ = measure.startup(tmp_path, [], 10.0)
    assert slower["t90_ns"] > figures["t90_ns"] + 3


def test_startup_without_a_seed_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(measure, "device_stress", lambda folder, tables, roots: (1.0, "none"))
    write_startup(tmp_path, tau=0.5e-9, delay=2e-9)
    time = np.arange(0, 50e-9, STEP)
    tank = 0.4 * np.sin(2 * np.pi * 5.7e9 * time) * (time > 5e-9)
    write_table(tmp_path / "startup.txt", {"time": time, "xdut.tankp": tank / 2, "xdut.tankn": -tank / 2,
                                           "vdd": 1.2 + 0 * time, "en": np.clip((time - 1e-9) / 1e-10, 0, 1) * 1.2})
    with pytest.raises(MeasureError, match="seed"):
        measure.startup(tmp_path, [], 10.0)


def test_stopped_tank_reads_as_settled_near_zero():
    time = np.arange(0, 20e-9, STEP)
    decaying = tone(time, 1e-3 * np.exp(-time / 0.5e-9), 5.7e9)
    assert measure.settled_swing(time, decaying, time[-1]) < 1e-6
    growing = tone(time, 1e-4 * np.exp(time / 5e-9), 5.7e9)
    with pytest.raises(MeasureError, match="swing not settled"):
        measure.settled_swing(time, growing, time[-1])


# ---------------------------------------------------------------------------
# Osc
# ---------------------------------------------------------------------------

def write_osc(folder, name, stop, drift_hz=0.0, ripple=0.004, power=3.6e-3):
    time = np.arange(stop - 25e-9, stop, STEP)
    phase = 2 * np.pi * np.cumsum(5.7e9 + drift_hz * (time - time[0]) / 25e-9) * STEP
    tank = 1.2 * np.sin(phase)
    supply = 1.2 + 0 * time
    vtune = 0.6 + ripple / 2 * np.sin(2 * phase)
    write_table(folder / name, {"time": time, "xdut.tankp": tank / 2, "xdut.tankn": -tank / 2,
                                "outp": 0.4 * tank, "outn": -0.4 * tank, "vdd": supply,
                                "vdd#branch": -power / supply, "vtune": vtune})


def test_osc_figures_and_vtune_ripple(tmp_path, monkeypatch):
    monkeypatch.setattr(measure, "device_stress", lambda folder, tables, roots: (1.3, "none"))
    write_osc(tmp_path, "osc.txt", 100e-9)
    for end in measure.TUNE_ENDS:
        write_osc(tmp_path, f"osc_tune_{end}.txt", 70e-9)
    figures, _ = measure.osc(tmp_path, [], 18.0)
    assert figures["swing_mvpp"] == pytest.approx(2400, rel=2e-3)
    assert figures["out_ratio"] == pytest.approx(0.8, rel=1e-3)
    assert figures["vtune_ripple_mvpp"] == pytest.approx(4.0, rel=1e-2)
    assert figures["power_mw"] == pytest.approx(3.6, rel=1e-6)
    assert figures["freq_ghz"] == pytest.approx(5.7, abs=1e-3)


def test_osc_stress_needs_settled_tune_ends(tmp_path, monkeypatch):
    monkeypatch.setattr(measure, "device_stress", lambda folder, tables, roots: (1.3, "none"))
    write_osc(tmp_path, "osc.txt", 100e-9)
    write_osc(tmp_path, "osc_tune_lo.txt", 70e-9)
    write_osc(tmp_path, "osc_tune_hi.txt", 70e-9, drift_hz=20e6)
    with pytest.raises(MeasureError, match="frequency not settled"):
        measure.osc(tmp_path, [], 18.0)


# ---------------------------------------------------------------------------
# Power-down
# ---------------------------------------------------------------------------

def write_pd(folder, amplitude, enable=0.0, current=180e-6):
    time = np.arange(0, 40e-9, STEP)
    tank = tone(time, amplitude, 5.7e9)
    supply = 1.2 + 0 * time
    write_table(folder / "pd.txt", {"time": time, "xdut.tankp": tank / 2, "xdut.tankn": -tank / 2,
                                    "vdd": supply, "en": enable + 0 * time, "vdd#branch": -current + 0 * time})


def test_pd_swing_and_current(tmp_path):
    write_pd(tmp_path, 2e-6 * 1.0, current=180e-6)
    figures, _ = measure.pd(tmp_path, [], 18.0)
    assert figures["swing_mvpp"] == pytest.approx(4e-3, rel=1e-2)
    assert figures["idd_ua"] == pytest.approx(180, rel=1e-9)


def test_pd_with_enable_raised_fails(tmp_path):
    write_pd(tmp_path, 1e-6, enable=1.2)
    with pytest.raises(MeasureError, match="en rose"):
        measure.pd(tmp_path, [], 18.0)


def test_pd_oscillating_tank_is_reported(tmp_path):
    write_pd(tmp_path, 0.5)
    figures, _ = measure.pd(tmp_path, [], 18.0)
    assert figures["swing_mvpp"] == pytest.approx(1000, rel=1e-2)


# ---------------------------------------------------------------------------
# Tune
# ---------------------------------------------------------------------------

def test_tune_names_points_by_their_step_and_takes_the_inner_span(tmp_path):
    time = np.arange(0, 30e-9, STEP)
    for code in measure.TUNE_CODES:
        for step in range(13):
            volts = step / 10
            freq = 5.3e9 + code * 0.1e9 + 0.2e9 * volts
            write_table(tmp_path / f"tune_c{code}_{volts:.1f}.txt",
                        {"time": time, "xdut.tankp": tone(time, 0.3, freq), "xdut.tankn": -tone(time, 0.3, freq),
                         "vtune": volts - 0.002 + 0 * time, "vdd": 1.2 + 0 * time})
    figures, _ = measure.tune(tmp_path, [], 10.0)
    assert figures["f_c0_0000mv_ghz"] == pytest.approx(5.3, abs=1e-3)
    assert figures["f_c7_1200mv_ghz"] == pytest.approx(6.24, abs=1e-3)
    assert figures["span_c4_mhz"] == pytest.approx(240, abs=1)
    assert figures["inner_span_c4_mhz"] == pytest.approx(160, abs=1)


# ---------------------------------------------------------------------------
# Coil
# ---------------------------------------------------------------------------

def write_coil(path, frequency, y):
    header = ["frequency"] + [name for name in ("y11", "y12", "y21", "y22") for _ in range(2)]
    rows = []
    for point, matrix in zip(frequency, y):
        words = [point]
        for row, col in ((0, 0), (0, 1), (1, 0), (1, 1)):
            words += [matrix[row, col].real, matrix[row, col].imag]
        rows.append(" ".join(f"{value:.15e}" for value in words))
    path.write_text(" ".join(header) + "\n" + "\n".join(rows) + "\n")


def model_y(frequency, sheet, temperature):
    return spiral.corner_y(frequency, temperature, sheet)


@pytest.fixture
def slow_corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    monkeypatch.setenv("SIGNOFF_TOPMETAL2_SHEET", "0.015")


def test_coil_that_is_the_model_reads_no_error(tmp_path, slow_corner):
    frequency = np.linspace(5.3e9, 6.2e9, 31)
    write_coil(tmp_path / "coil.txt", frequency, model_y(frequency, 0.015, 85))
    figures, _ = measure.coil(tmp_path, [], 10.0)
    assert figures["error_pct"] < 1e-6
    assert figures["q_diff"] == pytest.approx(figures["model_q_diff"], rel=1e-9)


def test_coil_admittance_one_percent_high_reads_its_inductance_error(tmp_path, slow_corner):
    # Y scaled by 1.01 scales Z by 1 / 1.01: L is 0.990% low and Q is unchanged
    frequency = np.linspace(5.3e9, 6.2e9, 31)
    write_coil(tmp_path / "coil.txt", frequency, 1.01 * model_y(frequency, 0.015, 85))
    figures, _ = measure.coil(tmp_path, [], 10.0)
    assert figures["l_error_pct"] == pytest.approx(100 * (1 - 1 / 1.01), rel=1e-6)
    assert figures["q_error_pct"] < 1e-6
    assert figures["error_pct"] == pytest.approx(figures["l_error_pct"])


def test_coil_at_another_corner_than_the_netlist_reads_an_error(tmp_path, slow_corner):
    frequency = np.linspace(5.3e9, 6.2e9, 31)
    write_coil(tmp_path / "coil.txt", frequency, model_y(frequency, 0.011, 27))
    figures, _ = measure.coil(tmp_path, [], 10.0)
    assert figures["q_error_pct"] > 10


def test_coil_sweep_short_of_the_bands_fails(tmp_path, slow_corner):
    frequency = np.linspace(5.5e9, 6.2e9, 31)
    write_coil(tmp_path / "coil.txt", frequency, model_y(frequency, 0.015, 85))
    with pytest.raises(MeasureError, match="does not span"):
        measure.coil(tmp_path, [], 10.0)


@pytest.mark.parametrize("unset, value", [("SIGNOFF_TEMP", None), ("SIGNOFF_TOPMETAL2_SHEET", "wcs")])
def test_coil_without_its_corner_fails(tmp_path, slow_corner, monkeypatch, unset, value):
    frequency = np.linspace(5.3e9, 6.2e9, 31)
    write_coil(tmp_path / "coil.txt", frequency, model_y(frequency, 0.015, 85))
    if value is None:
        monkeypatch.delenv(unset)
    else:
        monkeypatch.setenv(unset, value)
    with pytest.raises(MeasureError, match=unset):
        measure.coil(tmp_path, [], 10.0)


def test_coil_garbled_table_fails(tmp_path, slow_corner):
    (tmp_path / "coil.txt").write_text("frequency y11 y11\n5.3e9 1 zz\n6.2e9 1 2\n")
    with pytest.raises(MeasureError, match="non-numeric"):
        measure.coil(tmp_path, [], 10.0)
