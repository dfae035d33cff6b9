# ---------------------------------------------------------------------------
# test_model.py  oscillator model equations and readers
# ---------------------------------------------------------------------------

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from hoylc import model, spiral
from hoylc.waveform import MeasureError, read_raw

ROOT = Path(__file__).resolve().parents[1]


def series_coil(resistance, inductance):
    return lambda frequency: 1 / (resistance + 2j * math.pi * frequency * inductance)


# ---------------------------------------------------------------------------
# Frequency
# ---------------------------------------------------------------------------

def test_series_r_lc_tank_frequency():
    # 1.5 nH with 5 ohm in series, 0.5 pF across:
    # omega^2 = 1 / (L C) - (R / L)^2 gives 5.787252 GHz, against 5.811517 GHz lossless
    blocks = [model.Block("tank", 0.5e-12, 0.0)]
    found = model.oscillation_frequency(series_coil(5.0, 1.5e-9), blocks)
    assert found == pytest.approx(5.787252e9, abs=2e3)
    assert abs(found / 5.811517e9 - 1) > 4e-3


def test_frequency_adds_block_capacitances():
    split = [model.Block("core", 0.2e-12, -1e-3), model.Block("bank", 0.3e-12, 1e-4)]
    whole = [model.Block("tank", 0.5e-12, 0.0)]
    coil = series_coil(5.0, 1.5e-9)
    assert model.oscillation_frequency(coil, split) == pytest.approx(
        model.oscillation_frequency(coil, whole), abs=2.0)


def test_tank_without_resonance_fails():
    with pytest.raises(MeasureError, match="no resonance"):
        model.oscillation_frequency(series_coil(5.0, 1.5e-9), [model.Block("tank", 5e-12, 0.0)])


def test_coil_admittance_is_the_spiral_differential_impedance():
    frequency = np.array([2e9, 5.7e9])
    y = spiral.y_matrix(spiral.elements(spiral.DESIGN, spiral.Stack(sheet_resistance=0.015)), frequency, 85)
    from hoylc import extract
    expected = 1 / extract.differential_impedance(y)
    found = model.coil_admittance(frequency, 85, 0.015)
    assert np.allclose(found, expected, rtol=1e-9)
    assert isinstance(model.coil_admittance(5.7e9, 85, 0.015), complex)


def test_coil_sheet_and_temperature_lower_its_q():
    typical = model.coil_admittance(5.7e9, 27, 0.011)
    slow = model.coil_admittance(5.7e9, 85, 0.015)
    assert slow.real > typical.real > 0


# ---------------------------------------------------------------------------
# Loss, amplitude and Q
# ---------------------------------------------------------------------------

def test_loaded_q_of_a_parallel_rlc():
    # ideal L and C with R across: Q = omega0 C R
    inductance, capacitance, resistance = 1.5e-9, 0.5e-12, 800.0
    coil = lambda frequency: 1 / (2j * math.pi * frequency * inductance)  # noqa: E731
    blocks = [model.Block("tank", capacitance, 1 / resistance)]
    frequency = model.oscillation_frequency(coil, blocks)
    quality = model.loaded_q(frequency, coil, blocks, 1 / resistance)
    assert quality == pytest.approx(2 * math.pi * frequency * capacitance * resistance, rel=1e-5)


def test_loss_counts_the_coil_and_passive_blocks_only():
    coil = lambda frequency: complex(1e-3, -8e-3)  # noqa: E731
    passive = [model.Block("bank", 1e-13, 1e-4), model.Block("buffer", 1e-14, -5e-5)]
    assert model.loss_conductance(5.7e9, coil, passive) == pytest.approx(1.05e-3)


def test_current_limited_amplitude():
    # (2 / pi) 1 mA 800 ohm
    assert model.current_limited_amplitude(1e-3, 800) == pytest.approx(0.509296, rel=1e-6)


@pytest.mark.parametrize("centre_tap, expected", [(0.45, "current"), (0.2, "voltage")])
def test_amplitude_takes_the_limit_that_binds(centre_tap, expected):
    peak, limit = model.amplitude(1e-3, 800, centre_tap)
    assert limit == expected
    assert peak == pytest.approx(min(0.509296, 2 * centre_tap), rel=1e-6)


def test_signal_power():
    assert model.signal_power(0.5, 800) == pytest.approx(0.5**2 / 1600)


# ---------------------------------------------------------------------------
# Amplitude from the describing function
# ---------------------------------------------------------------------------

CUBIC_G1, CUBIC_G3 = 3e-3, 8e-3           # i = -g1 v + g3 v^3, A/V and A/V^3
CUBIC_LOSS = 1.2e-3                       # G_L, S
CUBIC_L, CUBIC_C = 3e-9, 0.26e-12


def cubic_amplitude(g1=CUBIC_G1, g3=CUBIC_G3, loss=CUBIC_LOSS):
    # the fundamental of g3 A^3 sin^3 is (3 / 4) g3 A^3, so -g1 + (3 / 4) g3 A^2 + G_L = 0
    return math.sqrt(4 * (g1 - loss) / (3 * g3))


def lossy_coil(loss=CUBIC_LOSS, inductance=CUBIC_L):
    return lambda frequency: loss + 1 / (2j * math.pi * frequency * inductance)


def cubic_measure(g1=CUBIC_G1, g3=CUBIC_G3, capacitance=CUBIC_C, calls=None):
    """measure() of the solve, reading a cubic core from its synthetic waveforms."""
    def measure(frequency, amplitudes, tag):
        if calls is not None:
            calls.append((tag, list(amplitudes)))
        points = []
        for peak in amplitudes:
            time = uneven_time(40 / frequency, 20000)
            omega = 2 * math.pi * frequency
            voltage = peak * np.sin(omega * time)
            current = (-(g1(tag) if callable(g1) else g1) * voltage + g3 * voltage**3
                       + capacitance * peak * omega * np.cos(omega * time))
            table = {"time": time, "tankp": 0.5 + voltage / 2, "tankn": 0.5 - voltage / 2,
                     "i(vsense_core_p)": current, "i(vsense_core_n)": -current}
            points.append(model.Point(peak, model.block_admittances(table, frequency, ["core"]), 1e-3, 0.5))
        return points
    return measure


def test_cubic_core_reaches_its_describing_function_amplitude():
    lines = []
    found = model.solve(cubic_measure(), lossy_coil(), lines.append)
    assert cubic_amplitude() == pytest.approx(0.547723, rel=1e-6)
    assert found.amplitude == pytest.approx(cubic_amplitude(), rel=3e-3)
    assert found.frequency == pytest.approx(1 / (2 * math.pi * math.sqrt(CUBIC_L * CUBIC_C)), rel=1e-4)
    assert found.conductance == pytest.approx(CUBIC_LOSS, rel=1e-9)
    assert 2 <= len(lines) <= model.PASSES
    assert lines[0].startswith("pass 1: ")


@pytest.mark.parametrize("g3", [CUBIC_G3 / 2, CUBIC_G3 * 2])
def test_cubic_amplitude_follows_the_law(g3):
    found = model.solve(cubic_measure(g3=g3), lossy_coil(), lambda line: None)
    assert found.amplitude == pytest.approx(cubic_amplitude(g3=g3), rel=3e-3)


def test_amplitude_bracket_is_extended_outwards():
    calls = []
    found = model.solve(cubic_measure(calls=calls), lossy_coil(), lambda line: None,
                        amplitudes=(0.1, 0.15, 0.2))
    assert found.amplitude == pytest.approx(cubic_amplitude(), rel=3e-3)
    assert [amplitudes for tag, amplitudes in calls if tag == "pass1"][1:] == [
        [pytest.approx(0.22)], [pytest.approx(0.264)], [pytest.approx(0.3696)], [pytest.approx(0.66528)]]


def test_core_short_of_gain_fails():
    # g1 under the loss: G_T is positive at every amplitude
    with pytest.raises(model.SimulationError, match="does not cross zero after 4 outward steps"):
        model.solve(cubic_measure(g1=1e-3), lossy_coil(), lambda line: None)


def test_passes_that_never_agree_fail_with_each_pass_printed():
    # a core whose gain swaps between two values from one pass to the next
    def swapping(tag):
        return 3e-3 if int(tag.removeprefix("pass")) % 2 else 4e-3
    lines = []
    with pytest.raises(model.SimulationError, match=f"still moving after {model.PASSES} passes"):
        model.solve(cubic_measure(g1=swapping), lossy_coil(), lines.append)
    assert [line.split(":")[0] for line in lines] == [f"pass {count}" for count in range(1, model.PASSES + 1)]


def test_bracket_of_a_rising_conductance():
    low, high, weight = model.bracket([0.4, 0.5, 0.6], [-2e-4, -1e-4, 3e-4])
    assert (low, high) == (1, 2)
    assert 0.5 + weight * 0.1 == pytest.approx(0.525)
    assert model.bracket([0.4, 0.5], [-2e-4, -1e-4]) is None


@pytest.mark.parametrize("conductances, expected", [([-2e-4, -1e-4, -5e-5], 0.66), ([1e-4, 2e-4, 3e-4], 0.4 / 1.1)])
def test_outward_step_follows_the_sign(conductances, expected):
    assert model.outward([0.4, 0.5, 0.6], conductances, 0) == pytest.approx(expected)


def test_falling_conductance_fails():
    with pytest.raises(MeasureError, match="falls through zero"):
        model.outward([0.4, 0.5, 0.6], [1e-4, -1e-4, -2e-4], 0)


@pytest.mark.parametrize("amplitudes, conductances, message", [
    ([0.5], [1e-4], "fewer than two"),
    ([0.4, 0.5], [1e-4], "do not pair up"),
    ([0.4, 0.5], [float("nan"), 1e-4], "not a finite number"),
    ([0.5, 0.4], [-1e-4, 1e-4], "positive and rising"),
    ([0.4, 0.4], [-1e-4, 1e-4], "positive and rising"),
])
def test_missing_or_garbled_amplitude_readings_fail(amplitudes, conductances, message):
    with pytest.raises(MeasureError, match=message):
        model.bracket(amplitudes, conductances)


def test_interpolated_point_and_mismatched_blocks():
    low = model.Point(0.5, [model.Block("core", 60e-15, -2e-3)], 0.8e-3, 0.45)
    high = model.Point(0.6, [model.Block("core", 70e-15, -1e-3)], 1.0e-3, 0.55)
    middle = model.interpolate(low, high, 0.25)
    assert middle.amplitude == pytest.approx(0.525)
    assert middle.blocks[0].capacitance == pytest.approx(62.5e-15)
    assert middle.blocks[0].conductance == pytest.approx(-1.75e-3)
    assert middle.tail_current == pytest.approx(0.85e-3)
    assert middle.centre_tap == pytest.approx(0.475)
    with pytest.raises(MeasureError, match="different blocks"):
        model.interpolate(low, model.Point(0.6, [model.Block("bank", 1e-13, 1e-4)], 1e-3, 0.5), 0.5)


# ---------------------------------------------------------------------------
# Pushing
# ---------------------------------------------------------------------------

def test_pushing_slope_worked_by_hand():
    # 80 kHz across a 2 x 2% step of 0.8 mA (32 uA) is 2.5 MHz/mA
    slope = model.pushing_slope(5.6e9 - 40e3, 5.6e9 + 40e3, 0.8e-3)
    assert slope / 1e9 == pytest.approx(2.5)
    assert model.pushing_slope(5.6e9 + 40e3, 5.6e9 - 40e3, 0.8e-3) / 1e9 == pytest.approx(-2.5)


def test_pushing_noise_of_a_white_density_worked_by_hand():
    # 2.5 MHz/mA and 10 pA/rtHz: (2.5e9)^2 1e-22 / (2 (1 MHz)^2) = 3.125e-16, -155.051 dBc/Hz
    value = model.frequency_noise(1e-22, 2.5e9, 1e6)
    assert value == pytest.approx(3.125e-16)
    assert model.decibels(value) == pytest.approx(-155.0515, abs=1e-4)
    near, far = model.frequency_noise(1e-22, 2.5e9, np.array([1e5, 1e6]))
    assert model.decibels(near) - model.decibels(far) == pytest.approx(20.0)


@pytest.mark.parametrize("push, line", [(16e-6, "ipush 0 ct dc 1.6e-05"), (-16e-6, "ipush 0 ct dc -1.6e-05")])
def test_pushed_tank_feeds_the_centre_tap(monkeypatch, tmp_path, push, line):
    # a SPICE current source drives its current out of its second node, here into ct
    decks = []

    def captured(corner, name, body, control, outputs):
        decks.append(body)
        raise model.SimulationError("captured")
    monkeypatch.setattr(model, "simulate", captured)
    corner = model.Corner("typical", 1.2, 27, 0.011, tmp_path / "h", tmp_path / "n", tmp_path)
    for value in (push, 0.0):
        with pytest.raises(model.SimulationError, match="captured"):
            model.run_tank(corner, 5.7e9, 0.7, 4, 0.5, value, "tank_push")
    assert line in decks[0].split("\n")
    assert "ipush" not in decks[1]


@pytest.mark.parametrize("low, high, current", [
    (float("nan"), 5.6e9, 1e-3), (5.6e9, 0.0, 1e-3), (5.6e9, 5.6e9, 0.0), (5.6e9, 5.6e9, float("nan"))])
def test_garbled_pushing_inputs_fail(low, high, current):
    with pytest.raises(MeasureError):
        model.pushing_slope(low, high, current)


def test_pushing_solves_give_the_slope_of_a_known_capacitance_shift():
    # The tail moves the core's C by 0.1% for each 1% of current, so f0 moves
    # by -0.05% a percent and K_I = -0.05 f0 / I, -285 GHz/A at 1 mA. The
    # shift is over the frequency agreement, so each end takes a second pass.
    nominal = model.solve(cubic_measure(), lossy_coil(), lambda line: None)
    lines = []
    ends = [model.pushed(cubic_measure(capacitance=CUBIC_C * (1 + 0.1 * side * model.PUSH)), lossy_coil(),
                         nominal, lines.append, f"push {side:+d}") for side in (-1, 1)]
    slope = model.pushing_slope(ends[0].frequency, ends[1].frequency, 1e-3)
    assert slope == pytest.approx(-0.05 * nominal.frequency / 1e-3, rel=1e-3)
    assert [end.amplitude for end in ends] == [pytest.approx(nominal.amplitude, rel=1e-3)] * 2
    assert [line.split(":")[0] for line in lines] == ["push -1 1", "push -1 2", "push +1 1", "push +1 2"]


def test_pushing_solve_that_never_agrees_fails():
    # a capacitance that swaps between two values from one pass to the next
    def swapping(frequency, amplitudes, tag):
        capacitance = CUBIC_C * (1.01 if int(tag[-1]) % 2 else 0.99)
        return cubic_measure(capacitance=capacitance)(frequency, amplitudes, tag)
    nominal = model.solve(cubic_measure(), lossy_coil(), lambda line: None)
    with pytest.raises(model.SimulationError, match="push: frequency and amplitude still moving"):
        model.pushed(swapping, lossy_coil(), nominal, lambda line: None, "push")


# ---------------------------------------------------------------------------
# Phase noise
# ---------------------------------------------------------------------------

def test_leeson_at_a_hand_worked_point():
    # f0 5.6 GHz, Q 8, 1 MHz, F 3, P 0.2 mW, 85 C:
    # 2 F k T / P = 1.48344e-16, (f0 / (2 Q df))^2 = 122500, so -107.406 dBc/Hz
    value = model.leeson(5.6e9, 8.0, 1e6, 3.0, 0.2e-3, 85.0)
    assert model.decibels(value) == pytest.approx(-107.406, abs=0.001)


def test_frequency_noise_of_a_white_density():
    # 10 nV/rtHz on 100 MHz/V is 1 Hz^2/Hz, so 1 / (2 (1 MHz)^2) = -123.01 dBc/Hz
    value = model.frequency_noise(1e-16, 100e6, 1e6)
    assert model.decibels(value) == pytest.approx(-123.0103, abs=1e-4)


def test_frequency_noise_falls_20_db_a_decade_for_a_white_density():
    near, far = model.frequency_noise(1e-16, 100e6, np.array([1e5, 1e6]))
    assert model.decibels(near) - model.decibels(far) == pytest.approx(20.0)


def test_noise_factor_terms():
    # 4 k T / R at 85 C and 800 ohm is 2.4722e-23 A^2/Hz
    terms = model.noise_factor_terms(2.4722e-23, 2.4722e-23 * math.pi**2, 800, 85)
    assert terms["pair"] == pytest.approx(1.0, rel=1e-4)
    assert terms["tail"] == pytest.approx(1.0, rel=1e-4)


@pytest.mark.parametrize("contributions", [
    {"tank": 1e-12, "varactor_gates": 3e-12},
    {"varactor_gates": 3e-12, "tank": 1e-12},
])
def test_dominant_contribution_in_either_order(contributions):
    assert model.dominant(contributions) == "varactor_gates"


def test_dominant_of_nothing_fails():
    with pytest.raises(MeasureError):
        model.dominant({})


def test_figure_of_merit():
    # -110 dBc/Hz at 1 MHz from 5.6 GHz on 1 mW: -110 - 74.96 + 0
    assert model.figure_of_merit(-110, 5.6e9, 1e6, 1e-3) == pytest.approx(-184.9638, abs=1e-4)


# ---------------------------------------------------------------------------
# Waveform readings
# ---------------------------------------------------------------------------

def uneven_time(stop, count, seed=1):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, count)
    return np.concatenate(([0.0], np.cumsum(steps))) * stop / steps.sum()


def test_fundamental_of_an_unevenly_sampled_sine():
    frequency = 5.6e9
    time = uneven_time(40 / frequency, 40000)
    values = 0.3 * np.cos(2 * math.pi * frequency * time - 0.4) + 0.1
    found = model.fundamental(time, values, frequency)
    assert abs(found) == pytest.approx(0.3, rel=1e-4)
    assert -np.angle(found) == pytest.approx(0.4, abs=1e-4)


def test_block_admittances_of_a_known_capacitance_and_conductance():
    frequency, capacitance, conductance = 5.6e9, 120e-15, -1.2e-3
    time = uneven_time(40 / frequency, 40000)
    omega = 2 * math.pi * frequency
    voltage = 0.4 * np.sin(omega * time)
    current = conductance * voltage + capacitance * 0.4 * omega * np.cos(omega * time)
    table = {"time": time, "tankp": voltage / 2 + 0.5, "tankn": -voltage / 2 + 0.5,
             "i(vsense_core_p)": current, "i(vsense_core_n)": -current}
    block, = model.block_admittances(table, frequency, ["core"])
    assert block.capacitance == pytest.approx(capacitance, rel=1e-3)
    assert block.conductance == pytest.approx(conductance, rel=1e-3)


def test_block_admittances_without_a_sense_current_fail():
    time = np.linspace(0, 5e-9, 5000)
    table = {"time": time, "tankp": np.sin(3.6e10 * time), "tankn": -np.sin(3.6e10 * time)}
    with pytest.raises(MeasureError, match="vsense_bank"):
        model.block_admittances(table, 5.7e9, ["bank"])


def test_reference_frequency_needs_a_settled_window():
    frequency = 5.6e9
    time = uneven_time(6e-9, 12000)
    steady = {"time": time, "xdut.tankp": 0.5 * np.sin(2 * math.pi * frequency * time),
              "xdut.tankn": -0.5 * np.sin(2 * math.pi * frequency * time)}
    found, swing = model.reference_frequency(steady)
    assert found == pytest.approx(frequency, rel=1e-5)
    assert swing == pytest.approx(2.0, rel=1e-3)

    chirp = 2 * math.pi * (frequency * time + 0.5 * 5e6 / 6e-9 * time**2)
    drifting = {"time": time, "xdut.tankp": 0.5 * np.sin(chirp), "xdut.tankn": -0.5 * np.sin(chirp)}
    with pytest.raises(MeasureError, match="not settled"):
        model.reference_frequency(drifting)


# ---------------------------------------------------------------------------
# Simulation results
# ---------------------------------------------------------------------------

def test_noise_result_is_read_as_a_density(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" frequency onoise_spectrum\n 1e4 2e-8\n 1e5 1e-8\n")
    frequencies, densities = model.read_noise(path)
    assert list(frequencies) == [1e4, 1e5]
    assert densities == pytest.approx([4e-16, 1e-16])
    assert model.density_at(frequencies, densities, 1e5) == pytest.approx(1e-16)
    with pytest.raises(model.SimulationError, match="outside"):
        model.density_at(frequencies, densities, 1e6)


@pytest.mark.parametrize("text, message", [
    (None, "no noise result"),
    ("", "empty"),
    (" frequency onoise_spectrum\n 1e4 2e-8 3\n", "not a frequency and a density"),
    (" frequency onoise_spectrum\n 1e4 2e-8x\n", "garbled"),
    (" frequency onoise_spectrum\n 1e4 nan\n", "not a finite"),
])
def test_missing_or_garbled_noise_result_fails(tmp_path, text, message):
    path = tmp_path / "noise.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(model.SimulationError, match=message):
        model.read_noise(path)


def device_table(bias=3e-9, varactor=4e-9, spectrum=None):
    spectrum = np.hypot(bias, varactor) if spectrum is None else spectrum
    return {"frequency": np.array([1e5, 1e6]),
            "onoise_spectrum": np.array([spectrum, spectrum]),
            "onoise_n.xbias.xm4.nsg13_lv_pmos": np.array([bias, bias]),
            "onoise_n.xbias.xm4.nsg13_lv_pmos_flicker": np.array([bias, bias]),
            "onoise_xvaractor.xrbp": np.array([varactor, varactor])}


def test_device_density_sums_the_chosen_device_totals():
    table = device_table()
    assert model.device_density(table, "xbias") == pytest.approx([9e-18, 9e-18])
    assert model.device_density(table, "xvaractor") == pytest.approx([16e-18, 16e-18])


@pytest.mark.parametrize("table, pattern, message", [
    (device_table(spectrum=10e-9), "xbias", "do not add up"),
    (device_table(), "xbuffer", "no device of xbuffer"),
    ({"frequency": np.array([1e6]), "onoise_spectrum": np.array([1e-9])}, "xbias", "no device shares"),
])
def test_device_density_of_a_wrong_split_fails(table, pattern, message):
    with pytest.raises(model.SimulationError, match=message):
        model.device_density(table, pattern)


RAW = """Title: * noise
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise_r1_1/f noise\tvoltage-density
\t2\tonoise_spectrum\tvoltage-density
Values:
 0\t1.0e+05
\t2.0e-09
\t3.0e-09

 1\t1.0e+06
\t4.0e-09
\t5.0e-09
"""


def test_rawfile_names_with_spaces_are_read(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW)
    table = read_raw(path)
    assert list(table) == ["frequency", "onoise_r1_1/f noise", "onoise_spectrum"]
    assert table["onoise_r1_1/f noise"] == pytest.approx([2e-9, 4e-9])
    assert table["onoise_spectrum"] == pytest.approx([3e-9, 5e-9])


@pytest.mark.parametrize("text, message", [
    (None, "no such rawfile"),
    (RAW.replace("No. Points: 2", "No. Points: 3"), "values where 3 points"),
    (RAW.replace("\t4.0e-09", "\t4.0e-0x"), "garbled"),
    (RAW.replace("Variables:\n", "Variables:\n\t0 frequency\n", 1), "garbled variable list"),
    (RAW.replace("No. Variables: 3\n", ""), "no vector or point count"),
])
def test_missing_or_garbled_rawfile_fails(tmp_path, text, message):
    path = tmp_path / "noise.raw"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_raw(path)


def test_tank_fixture_follows_the_top_level():
    fixture, blocks = model.tank_fixture()
    assert blocks == ["core", "bank", "varactor", "buffer", "wiring"]
    assert " inductor" not in fixture
    assert "vsense_wiring_p tankp wiring_tankp 0" in fixture
    assert "xcore vdd 0 vbp en_n ct core_tankp core_tankn vco_core" in fixture


def test_model_outside_signoff_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "hoylc.model", "--dir", str(tmp_path)],
                          capture_output=True, text=True, cwd=ROOT, env=environment)
    assert done.returncode != 0
    assert "Error: model: not run by signoff" in done.stdout
    assert "Traceback" not in done.stderr


def test_failed_simulation_fails_the_model(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n.param topmetal2_sheet=0.011\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_VDD="1.2", SIGNOFF_TEMP="27", SIGNOFF_TOPMETAL2_SHEET="0.011",
                       SIGNOFF_CORNER="nokit")
    done = subprocess.run([sys.executable, "-m", "hoylc.model", "--dir", str(tmp_path / "run")],
                          capture_output=True, text=True, cwd=ROOT, env=environment, timeout=300)
    assert done.returncode != 0
    assert "Error: model: tank_pass1" in done.stdout
    assert "freq_ghz" not in done.stdout


def test_step_limit_holds_the_window_step(tmp_path):
    deck = tmp_path / "step.sp"
    deck.write_text("\n".join([
        "* step.sp  step limit of the reference window",
        "vin in 0 sin(0 1 1g)",
        "rin in out 1k",
        "cout out 0 1p",
        model.step_limit(5e-9, 1e-12),
        ".control",
        "set wr_vecnames",
        "set wr_singlescale",
        "tran 1p 6n 0 50p",
        "wrdata step.txt v(out)",
        ".endc",
        ".end", ""]))
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, timeout=120, check=True)
    from hoylc.waveform import read_table
    time = read_table(tmp_path / "step.txt")["time"]
    inside = np.diff(time[time >= 5e-9])
    before = np.diff(time[time <= 4.9e-9])
    assert inside.max() <= 1e-12 * 1.001
    assert before.max() > 10e-12


@pytest.mark.parametrize("text, code", [("7.0", 7), ("0", 0)])
def test_band_code_as_signoff_passes_it(text, code):
    assert model.band_code(text) == code


@pytest.mark.parametrize("text", ["8", "2.5", "x"])
def test_wrong_band_code_fails(text):
    import argparse
    with pytest.raises(argparse.ArgumentTypeError):
        model.band_code(text)
