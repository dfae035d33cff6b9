# ---------------------------------------------------------------------------
# extract.py  inductance and Q from two-port Y
# ---------------------------------------------------------------------------
"""Inductance and quality factor from the Y parameters of a coil.

Single-ended figures use Y11 with port 2 grounded, as in Section 3 of "Design
and Modelling of Miniature On-Chip Spiral Inductors for DC-DC Converters".
Differential figures use the impedance between the two ports,
Zdiff = Z11 + Z22 - Z12 - Z21 = (Y11 + Y22 + Y12 + Y21) / det(Y).

Input format
------------
The reader takes the file written by ngspice ``wrdata`` after an .ac run
with ``set wr_singlescale`` and ``set wr_vecnames``.  Its first line names
the columns, the first being ``frequency``.  Each complex vector takes two
columns (real, imaginary), both headed by the vector name.  The vectors
``y11``, ``y12``, ``y21`` and ``y22`` must be present, ``yij`` being the
current (A) into port i for 1 V AC on port j with the other port at 0 V.
"""

import argparse
import math
import sys

import numpy as np

Y_NAMES = ("y11", "y12", "y21", "y22")


class FormatError(Exception):
    """The .ac output cannot be read."""


# ---------------------------------------------------------------------------
# L and Q
# ---------------------------------------------------------------------------

def single_ended(frequency, y):
    """L (H) and Q from Y11 of an (N, 2, 2) or (N,) array."""
    y11 = y[:, 0, 0] if np.ndim(y) == 3 else np.asarray(y)
    impedance = 1 / y11
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    return impedance.imag / omega, -y11.imag / y11.real


def differential_impedance(y):
    y11, y12, y21, y22 = y[:, 0, 0], y[:, 0, 1], y[:, 1, 0], y[:, 1, 1]
    return (y11 + y22 + y12 + y21) / (y11 * y22 - y12 * y21)


def differential(frequency, y):
    """L (H) and Q between the two ports of an (N, 2, 2) Y array."""
    impedance = differential_impedance(y)
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    return impedance.imag / omega, impedance.imag / impedance.real


def peak(frequency, quality):
    """Highest Q and its frequency."""
    position = int(np.argmax(quality))
    return float(quality[position]), float(frequency[position])


def self_resonance(frequency, reactive):
    """First frequency where the reactive part turns from positive to negative.

    Takes L or Im(Z) on an ascending grid and interpolates linearly.  Returns
    None when there is no crossing in the grid.
    """
    frequency = np.asarray(frequency, dtype=float)
    reactive = np.asarray(reactive, dtype=float)
    crossing = np.nonzero((reactive[:-1] > 0) & (reactive[1:] <= 0))[0]
    if len(crossing) == 0:
        return None
    i = crossing[0]
    share = reactive[i] / (reactive[i] - reactive[i + 1])
    return float(frequency[i] + share * (frequency[i + 1] - frequency[i]))


def at(frequency, values, target):
    """Linear interpolation of values at the target frequency."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= target <= frequency[-1]:
        raise FormatError(f"{target:g} Hz is outside the sweep "
                          f"{frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(np.interp(target, frequency, values))


# ---------------------------------------------------------------------------
# ngspice wrdata reader
# ---------------------------------------------------------------------------

def read_wrdata(path):
    """Frequency (N,) and Y (N, 2, 2) from an ngspice wrdata file."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = [line.split() for line in handle if line.strip()]
    except FileNotFoundError:
        raise FormatError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise FormatError(f"{path}: cannot read ({error.__class__.__name__})") from None
    if not lines:
        raise FormatError(f"{path}: empty file")

    header = [name.lower() for name in lines[0]]
    if not header or header[0] != "frequency":
        raise FormatError(f"{path}: first line must name the columns, starting with frequency")
    try:
        table = np.array([[float(word) for word in row] for row in lines[1:]])
    except ValueError:
        raise FormatError(f"{path}: non-numeric data") from None
    if table.ndim != 2 or len(table) < 2:
        raise FormatError(f"{path}: fewer than two data rows")

    # ngspice repeats a complex vector's name over its real and imaginary columns
    names = header[1:]
    if table.shape[1] != len(header) or len(names) % 2:
        raise FormatError(f"{path}: {table.shape[1]} data columns do not fit the "
                          f"{len(header)} names of the first line")
    if names[0::2] != names[1::2]:
        raise FormatError(f"{path}: columns are not real and imaginary pairs")
    column = {name: 1 + 2 * i for i, name in enumerate(names[0::2])}
    missing = [name for name in Y_NAMES if name not in column]
    if missing:
        raise FormatError(f"{path}: missing vector {', '.join(missing)}")

    frequency = table[:, 0]
    if not np.all(np.isfinite(table)) or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise FormatError(f"{path}: frequency must be positive and ascending, data finite")

    y = np.empty((len(table), 2, 2), dtype=complex)
    for name in Y_NAMES:
        row, col = int(name[1]) - 1, int(name[2]) - 1
        y[:, row, col] = table[:, column[name]] + 1j * table[:, column[name] + 1]
    return frequency, y


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def report(frequency, y, target):
    """Lines of name = value for the single-ended and differential figures."""
    lines = []
    for mode, (inductance, quality) in (("se", single_ended(frequency, y)),
                                        ("diff", differential(frequency, y))):
        peak_q, peak_frequency = peak(frequency, quality)
        resonance = self_resonance(frequency, inductance)
        lines += [
            f"{mode}_l_nh = {at(frequency, inductance, target) * 1e9:.4f}",
            f"{mode}_q = {at(frequency, quality, target):.4f}",
            f"{mode}_q_peak = {peak_q:.4f}",
            f"{mode}_q_peak_ghz = {peak_frequency / 1e9:.4f}",
            f"{mode}_srf_ghz = " + ("none" if resonance is None else f"{resonance / 1e9:.4f}"),
        ]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m hoylc.extract",
        description="L and Q of a coil from ngspice .ac wrdata output")
    parser.add_argument("file", help="wrdata output holding y11, y12, y21 and y22")
    parser.add_argument("--freq", type=float, default=5.7e9, help="frequency in Hz")
    arguments = parser.parse_args(argv)
    try:
        if not math.isfinite(arguments.freq) or arguments.freq <= 0:
            raise FormatError(f"--freq {arguments.freq:g} must be positive")
        frequency, y = read_wrdata(arguments.file)
        with np.errstate(all="ignore"):
            lines = report(frequency, y, arguments.freq)
    except FormatError as error:
        print(f"extract: error: {error}", file=sys.stderr)
        return 1
    if any(("nan" in line or "inf" in line) for line in lines):
        print(f"extract: error: {arguments.file}: data give no finite L or Q", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
