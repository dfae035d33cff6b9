# ---------------------------------------------------------------------------
# test_extract.py  known-answer tests of the L and Q extraction
# ---------------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from hoylc import extract

ROOT = Path(__file__).resolve().parents[1]


def two_port(y11, y12, y21, y22):
    y = np.empty((len(y11), 2, 2), dtype=complex)
    y[:, 0, 0], y[:, 0, 1], y[:, 1, 0], y[:, 1, 1] = y11, y12, y21, y22
    return y


def write_wrdata(path, frequency, y):
    """Same layout as ngspice wrdata with wr_singlescale and wr_vecnames."""
    names = ("y11", "y12", "y21", "y22")
    header = ["frequency"] + [name for name in names for _ in range(2)]
    rows = []
    for i, f in enumerate(frequency):
        row = [f]
        for name in names:
            value = y[i, int(name[1]) - 1, int(name[2]) - 1]
            row += [value.real, value.imag]
        rows.append(" ".join(f"{x:.12e}" for x in row))
    path.write_text(" ".join(header) + "\n" + "\n".join(rows) + "\n")


def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "hoylc.extract", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


# ---------------------------------------------------------------------------
# Series R-L
# ---------------------------------------------------------------------------

def test_series_rl_single_ended():
    resistance, inductance = 2.5, 1.8e-9
    frequency = np.array([1e9, 5.7e9, 10e9])
    omega = 2 * np.pi * frequency
    y11 = 1 / (resistance + 1j * omega * inductance)
    y = two_port(y11, 0 * y11, 0 * y11, np.ones_like(y11))

    l_se, q_se = extract.single_ended(frequency, y)
    assert l_se == pytest.approx(np.full(3, inductance), rel=1e-12)
    assert q_se == pytest.approx(omega * inductance / resistance, rel=1e-12)


# ---------------------------------------------------------------------------
# Pi network with unequal shunt arms
# ---------------------------------------------------------------------------

R_SERIES, L_SERIES = 3.0, 2.0e-9
C_PORT1, C_PORT2 = 60e-15, 20e-15
R_PORT1 = 400.0


def pi_network(frequency):
    omega = 2 * np.pi * frequency
    series = R_SERIES + 1j * omega * L_SERIES
    shunt1 = 1 / (R_PORT1 + 1 / (1j * omega * C_PORT1))
    shunt2 = 1j * omega * C_PORT2
    y = two_port(shunt1 + 1 / series, -1 / series, -1 / series, shunt2 + 1 / series)
    return y, series, shunt1, shunt2


def test_pi_network_single_ended_and_differential():
    frequency = np.array([0.5e9, 5.7e9, 12e9])
    omega = 2 * np.pi * frequency
    y, series, shunt1, shunt2 = pi_network(frequency)

    # port 1 with port 2 grounded sees the series arm parallel to shunt 1
    z_se = 1 / (1 / series + shunt1)
    l_se, q_se = extract.single_ended(frequency, y)
    assert l_se == pytest.approx(z_se.imag / omega, rel=1e-9)
    assert q_se == pytest.approx(z_se.imag / z_se.real, rel=1e-9)

    # between the ports the two shunt arms are in series through ground
    z_diff = 1 / (1 / series + 1 / (1 / shunt1 + 1 / shunt2))
    l_diff, q_diff = extract.differential(frequency, y)
    assert l_diff == pytest.approx(z_diff.imag / omega, rel=1e-9)
    assert q_diff == pytest.approx(z_diff.imag / z_diff.real, rel=1e-9)

    # port 2 would give a different answer, so a swap is caught
    swapped = y[:, ::-1, ::-1]
    assert not np.allclose(extract.single_ended(frequency, swapped)[1], q_se, rtol=0.05)


def test_pi_network_self_resonance():
    frequency = np.linspace(1e9, 40e9, 3901)
    omega = 2 * np.pi * frequency
    series = R_SERIES + 1j * omega * L_SERIES
    shunt1, shunt2 = 1j * omega * C_PORT1, 1j * omega * C_PORT2
    y = two_port(shunt1 + 1 / series, -1 / series, -1 / series, shunt2 + 1 / series)

    # R-L parallel C: Im(Z) = 0 at omega**2 = 1 / (L C) - (R / L)**2
    c_between = C_PORT1 * C_PORT2 / (C_PORT1 + C_PORT2)
    expected = math.sqrt(1 / (L_SERIES * c_between) - (R_SERIES / L_SERIES)**2) / (2 * math.pi)
    l_diff, _ = extract.differential(frequency, y)
    assert extract.self_resonance(frequency, l_diff) == pytest.approx(expected, rel=1e-3)

    # port 1 alone resonates with the larger capacitor, well below
    expected_se = math.sqrt(1 / (L_SERIES * C_PORT1) - (R_SERIES / L_SERIES)**2) / (2 * math.pi)
    l_se, _ = extract.single_ended(frequency, y)
    assert extract.self_resonance(frequency, l_se) == pytest.approx(expected_se, rel=1e-3)


# ---------------------------------------------------------------------------
# Symmetric centre-tapped network
# ---------------------------------------------------------------------------

def test_symmetric_halves_differ_by_two():
    """Two equal R-L halves to a grounded centre tap: Ldiff = 2 L, same Q."""
    resistance, inductance = 1.5, 0.8e-9
    frequency = np.array([1e9, 5.7e9])
    omega = 2 * np.pi * frequency
    half = 1 / (resistance + 1j * omega * inductance)
    y = two_port(half, 0 * half, 0 * half, half)

    l_se, q_se = extract.single_ended(frequency, y)
    l_diff, q_diff = extract.differential(frequency, y)
    assert l_se == pytest.approx(np.full(2, inductance), rel=1e-12)
    assert l_diff == pytest.approx(2 * l_se, rel=1e-12)
    assert q_diff == pytest.approx(q_se, rel=1e-12)
    assert q_se == pytest.approx(omega * inductance / resistance, rel=1e-12)


# ---------------------------------------------------------------------------
# Peak and resonance picking
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("quality, expected", [
    ([1.0, 5.0, 3.0, 9.0, 2.0], (9.0, 4e9)),
    ([2.0, 9.0, 3.0, 5.0, 1.0], (9.0, 2e9)),
])
def test_peak_in_both_orders(quality, expected):
    frequency = np.array([1e9, 2e9, 3e9, 4e9, 5e9])
    assert extract.peak(frequency, np.array(quality)) == expected


@pytest.mark.parametrize("reactive, expected", [
    ([2.0, -2.0, 3.0, 1.0, -1.0], 1.5e9),
    ([3.0, 1.0, -1.0, 2.0, -2.0], 2.5e9),
    ([1.0, 2.0, 3.0, 2.0, 1.0], None),
])
def test_first_resonance_in_both_orders(reactive, expected):
    frequency = np.array([1e9, 2e9, 3e9, 4e9, 5e9])
    assert extract.self_resonance(frequency, np.array(reactive)) == expected


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def test_cli_reports_pi_network(tmp_path):
    frequency = np.linspace(0.1e9, 20e9, 200)
    y, series, shunt1, shunt2 = pi_network(frequency)
    path = tmp_path / "pi.txt"
    write_wrdata(path, frequency, y)

    result = run_cli(path, "--freq", 5.7e9)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())

    f = np.array([5.7e9])
    y_design, *_ = pi_network(f)
    l_se, q_se = extract.single_ended(f, y_design)
    l_diff, q_diff = extract.differential(f, y_design)
    assert float(figures["se_l_nh"]) == pytest.approx(l_se[0] * 1e9, rel=2e-3)
    assert float(figures["se_q"]) == pytest.approx(q_se[0], rel=2e-3)
    assert float(figures["diff_l_nh"]) == pytest.approx(l_diff[0] * 1e9, rel=2e-3)
    assert float(figures["diff_q"]) == pytest.approx(q_diff[0], rel=2e-3)


def assert_clean_failure(result, fragment):
    assert result.returncode != 0
    assert result.stdout == ""
    assert "Traceback" not in result.stderr
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and fragment in lines[0]


def test_cli_missing_file(tmp_path):
    assert_clean_failure(run_cli(tmp_path / "absent.txt"), "no such file")


def test_cli_empty_file(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    assert_clean_failure(run_cli(path), "empty")


@pytest.mark.parametrize("text, fragment", [
    ("frequency y11 y11 y12 y12 y21 y21 y22 y22\n1e9 1 2 3 x 5 6 7 8\n2e9 1 2 3 4 5 6 7 8\n",
     "non-numeric"),
    ("frequency y11 y11 y12 y12 y21 y21 y22 y22\n1e9 1 2 3 4 5 6 7\n2e9 1 2 3 4 5 6 7\n",
     "columns"),
    ("frequency y11 y11 y12 y12\n1e9 1 2 3 4\n2e9 1 2 3 4\n", "missing vector"),
    ("1e9 1 2 3 4 5 6 7 8\n2e9 1 2 3 4 5 6 7 8\n", "first line"),
    ("\x00\x81\x92garbage\xff\n", "cannot read"),
    ("frequency y11 y11 y12 y12 y21 y21 y22 y22\n5e9 0 0 0 0 0 0 0 0\n6e9 0 0 0 0 0 0 0 0\n",
     "no finite"),
    ("frequency y11 y11 y12 y12 y21 y21 y22 y22\n2e9 1 2 3 4 5 6 7 8\n1e9 1 2 3 4 5 6 7 8\n",
     "ascending"),
])
def test_cli_garbled_file(tmp_path, text, fragment):
    path = tmp_path / "garbled.txt"
    path.write_bytes(text.encode("latin-1"))
    assert_clean_failure(run_cli(path), fragment)


def test_cli_frequency_outside_sweep(tmp_path):
    frequency = np.linspace(0.1e9, 2e9, 20)
    path = tmp_path / "short.txt"
    write_wrdata(path, frequency, pi_network(frequency)[0])
    assert_clean_failure(run_cli(path, "--freq", 5.7e9), "outside the sweep")
