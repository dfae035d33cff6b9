# ---------------------------------------------------------------------------
# waveform.py  ngspice wrdata tables and settled-window measures
# ---------------------------------------------------------------------------
"""Reading of ngspice ``wrdata`` tables and the window measures of the benches.

The benches write their vectors with ``set wr_vecnames`` and ``set wr_singlescale``,
so a table has one header line of vector names, the time first.
"""

from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A waveform that cannot give the figure asked of it."""


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

def read_table(path):
    """Vectors of a wrdata file as a dict of name to array, the scale under 'time'."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = path.read_text(errors="replace").split("\n")
    lines = [line for line in lines if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: empty waveform file")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise MeasureError(f"{path}: no header of vector names")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise MeasureError(f"{path}: line {number} does not match the {len(names)} vector names")
        try:
            rows.append([float(word) for word in words])
        except ValueError as error:
            raise MeasureError(f"{path}: line {number} has a garbled number ({error})") from None
    rows = np.array(rows)
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: a value is not finite")
    table = {}
    for index, name in enumerate(names):
        table.setdefault(name.lower(), rows[:, index])
    time = table["time"]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not rise")
    return table


def read_raw(path):
    """Real vectors of an ngspice ASCII rawfile as a dict of name to array.

    Vector names may hold spaces, so the variable lines are split at their
    tabs. A name given twice keeps its first vector.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such rawfile")
    lines = path.read_text(errors="replace").split("\n")
    header = {}
    for number, line in enumerate(lines):
        if line.startswith("Variables:"):
            break
        key, _, value = line.partition(":")
        header[key.strip().lower()] = value.strip()
    else:
        raise MeasureError(f"{path}: no variable list")
    try:
        count, points = int(header["no. variables"]), int(header["no. points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no vector or point count") from None
    if "complex" in header.get("flags", ""):
        raise MeasureError(f"{path}: complex vectors are not read")
    names = [line.split("\t") for line in lines[number + 1:number + 1 + count]]
    if len(names) != count or any(len(fields) < 3 for fields in names) \
            or lines[number + 1 + count].strip() != "Values:":
        raise MeasureError(f"{path}: garbled variable list")
    words = " ".join(lines[number + 2 + count:]).split()
    if len(words) != points * (count + 1):
        raise MeasureError(f"{path}: {len(words)} values where {points} points of {count} vectors need "
                           f"{points * (count + 1)}")
    try:
        values = np.array(words, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError:
        raise MeasureError(f"{path}: a value is garbled") from None
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}: a value is not finite")
    table = {}
    for index, fields in enumerate(names):
        table.setdefault(fields[2].lower(), values[:, index])
    return table


def vector(table, name):
    """One vector of a table, by name, with a clear error where it is missing."""
    try:
        return table[name.lower()]
    except KeyError:
        raise MeasureError(f"no vector {name} in the waveform") from None


# ---------------------------------------------------------------------------
# Windows
# ---------------------------------------------------------------------------

def window(time, values, start, stop):
    """Samples of values with start <= time <= stop, at least a few of them."""
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise MeasureError(f"window {start * 1e9:g} to {stop * 1e9:g} ns lies outside the run")
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 8:
        raise MeasureError(f"window {start * 1e9:g} to {stop * 1e9:g} ns holds too few samples")
    return time[keep], values[keep]


def peak_to_peak(time, values, start, stop):
    """Peak-to-peak value within a window."""
    _, part = window(time, values, start, stop)
    return float(part.max() - part.min())


def mean(time, values, start, stop):
    """Time average within a window, by the trapezoid rule."""
    t, part = window(time, values, start, stop)
    return float(np.trapezoid(part, t) / (t[-1] - t[0]))


def rising_crossings(time, values, level=0.0):
    """Times at which values cross level upwards, linearly interpolated."""
    above = values >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    before, after = values[index] - level, values[index + 1] - level
    return time[index] + (time[index + 1] - time[index]) * (-before / (after - before))


def frequency(time, values, start, stop):
    """Mean frequency of the rising zero crossings within a window."""
    t, part = window(time, values, start, stop)
    crossings = rising_crossings(t, part)
    if len(crossings) < 3:
        raise MeasureError(f"fewer than three cycles between {start * 1e9:g} and {stop * 1e9:g} ns")
    return float((len(crossings) - 1) / (crossings[-1] - crossings[0]))


def settled(first, second, tolerance, what):
    """The later of two window readings, where they agree within tolerance (absolute)."""
    if abs(second - first) > tolerance:
        raise MeasureError(f"{what} not settled: {first:.6g} then {second:.6g}")
    return second
