# ---------------------------------------------------------------------------
# measure.py  figures of the oscillating benches
# ---------------------------------------------------------------------------
"""Figures of the oscillating benches, read from the waveforms that each deck writes.

Run as the post step of a bench, from the project's root:

    python3 -m hoylc.measure osc|startup|bands|tune|pd|coil [--dir RUN_FOLDER]

It prints ``name = value`` lines, or ``Error: ...`` and no figure where a
quantity has not settled or a waveform is missing or garbled.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from hoylc import extract, spiral, stress
from hoylc.waveform import (MeasureError, frequency, mean, peak_to_peak, read_table,
                            rising_crossings, vector, window)

NS = 1e-9

# Settling rules
AMPLITUDE_TOLERANCE = 0.01          # successive amplitude windows, relative
FREQUENCY_TOLERANCE_HZ = 1e6        # successive frequency windows, absolute
WINDOW_NS = 3.0                     # length of one measuring window
SEED_FLOOR_UV = 30.0                # below this the start rests on round-off
STOPPED_V = 1e-3                    # swing of a tank that has stopped
SEED_TIME_NS = 1.0                  # seed read 1 ns after the kick
SEED_WINDOW_NS = 0.2                # a little over one cycle
GROWTH_LEVELS = (0.05, 0.3)         # envelope levels of the growth time constant

BAND_CODES = range(8)
TUNE_CODES = range(8)
TUNE_MARGIN_V = 0.2                 # charge pump headroom at each rail
TUNE_ENDS = ("lo", "hi")

COIL_BAND_HZ = (5.3e9, 6.2e9)      # every band code's range at every corner, with margin


# ---------------------------------------------------------------------------
# Shared readings
# ---------------------------------------------------------------------------

def differential(table, plus="xdut.tankp", minus="xdut.tankn"):
    time = vector(table, "time")
    return time, vector(table, plus) - vector(table, minus)


def settled_swing(time, values, stop):
    """Peak-to-peak of the last window, where the window before it agrees within 1%.

    A tank whose swing has fallen below the seed's own size in both windows has
    stopped, and reads as settled at that level.
    """
    early = peak_to_peak(time, values, stop - 2 * WINDOW_NS * NS, stop - WINDOW_NS * NS)
    late = peak_to_peak(time, values, stop - WINDOW_NS * NS, stop)
    if max(early, late) < STOPPED_V:
        return late
    if late <= 0 or abs(late - early) > AMPLITUDE_TOLERANCE * late:
        raise MeasureError(f"swing not settled: {early * 1e3:.1f} then {late * 1e3:.1f} mVpp")
    return late


def settled_frequency(time, values, stop, spacing_ns):
    """Frequency of the last window, where a window spacing_ns earlier agrees within 1 MHz."""
    late = frequency(time, values, stop - WINDOW_NS * NS, stop)
    start = stop - (WINDOW_NS + spacing_ns) * NS
    early = frequency(time, values, start, start + WINDOW_NS * NS)
    if abs(late - early) > FREQUENCY_TOLERANCE_HZ:
        raise MeasureError(f"frequency not settled: {early / 1e9:.5f} then {late / 1e9:.5f} GHz "
                           f"over {spacing_ns:g} ns")
    return late


def device_stress(folder, tables, roots):
    """Largest terminal stress over every table of a run, and where it occurs."""
    found = stress.devices(stress.read_deck(Path(folder) / "run.sp", roots))
    value, device, pair = max(stress.largest_stress(table, found) for table in tables)
    return value, f"{device} between {pair[0]} and {pair[1]}"


# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------

def osc(folder, roots, spacing_ns):
    table = read_table(Path(folder) / "osc.txt")
    time, tank = differential(table)
    stop = float(time[-1])
    start = stop - WINDOW_NS * NS
    figures, notes = {}, []

    swing = settled_swing(time, tank, stop)
    _, out = differential(table, "outp", "outn")
    out_swing = settled_swing(time, out, stop)
    if swing < STOPPED_V:
        notes.append("the tank has stopped, so it has no frequency and no output ratio")
    else:
        figures["freq_ghz"] = settled_frequency(time, tank, stop, spacing_ns) / 1e9
        figures["out_ratio"] = out_swing / swing

    supply = vector(table, "vdd")
    current = -vector(table, "vdd#branch")
    power = mean(time, supply * current, start, stop)
    ripple = peak_to_peak(time, vector(table, "vtune"), start, stop)

    # Stress counts only from runs that have settled, because the bank's off
    # nodes and the buffer gates take tens of nanoseconds to find their bias
    # after the seed.
    tables = [table]
    for end in TUNE_ENDS:
        extra = read_table(Path(folder) / f"osc_tune_{end}.txt")
        extra_time, extra_tank = differential(extra)
        settled_swing(extra_time, extra_tank, float(extra_time[-1]))
        settled_frequency(extra_time, extra_tank, float(extra_time[-1]), spacing_ns)
        tables.append(extra)
    worst, where = device_stress(folder, tables, roots)

    figures["swing_mvpp"] = swing * 1e3
    figures["out_mvpp"] = out_swing * 1e3
    figures["power_mw"] = power * 1e3
    figures["vtune_ripple_mvpp"] = ripple * 1e3
    figures["stress_v"] = worst
    return figures, notes + [f"largest stress at {where}"]


def pd(folder, roots, spacing_ns):
    """Tank swing and supply current with en held low from the start."""
    table = read_table(Path(folder) / "pd.txt")
    time, tank = differential(table)
    stop = float(time[-1])
    start = stop - WINDOW_NS * NS

    supply = vector(table, "vdd")
    if np.max(vector(table, "en")) > 0.5 * float(np.median(supply)):
        raise MeasureError("en rose above vdd/2 during the power-down run")

    swing = settled_swing(time, tank, stop)
    current = mean(time, -vector(table, "vdd#branch"), start, stop)
    return {"swing_mvpp": swing * 1e3, "idd_ua": current * 1e6}, []


def startup(folder, roots, spacing_ns):
    table = read_table(Path(folder) / "startup.txt")
    time, tank = differential(table)
    stop = float(time[-1])

    supply = float(np.median(vector(table, "vdd")))
    enable = rising_crossings(time, vector(table, "en"), supply / 2)
    if len(enable) != 1:
        raise MeasureError(f"en crosses vdd/2 upwards {len(enable)} times, not once")

    swing = settled_swing(time, tank, stop)
    t90 = first_reach(time, tank, 0.9 * swing / 2) - enable[0]
    low, high = GROWTH_LEVELS
    growth = (first_reach(time, tank, high * swing / 2) - first_reach(time, tank, low * swing / 2)) / np.log(high / low)

    _, early = window(time, tank, SEED_TIME_NS * NS, (SEED_TIME_NS + SEED_WINDOW_NS) * NS)
    seed = float(np.max(np.abs(early)))
    if seed * 1e6 < SEED_FLOOR_UV:
        raise MeasureError(f"seed {seed * 1e6:.1f} uV at 1 ns is below {SEED_FLOOR_UV:g} uV")

    worst, where = device_stress(folder, [table], roots)

    figures = {"t90_ns": t90 / NS, "settled_mvpp": swing * 1e3, "seed_uv": seed * 1e6, "growth_ns": growth / NS,
               "stress_v": worst}
    return figures, [f"largest stress at {where}"]


def first_reach(time, values, level):
    """First time at which |values| reaches level."""
    reached = np.nonzero(np.abs(values) >= level)[0]
    if len(reached) == 0:
        raise MeasureError(f"the tank never reaches {level * 1e3:.1f} mV")
    return float(time[reached[0]])


def band_ranges(points):
    """Each code's (low, high) frequency from its two vtune ends."""
    return {code: (min(points[code, end] for end in TUNE_ENDS), max(points[code, end] for end in TUNE_ENDS))
            for code in BAND_CODES}


def overlaps(ranges):
    """Overlap of each pair of adjacent codes; negative where they leave a gap."""
    return {code: min(ranges[code][1], ranges[code + 1][1]) - max(ranges[code][0], ranges[code + 1][0])
            for code in list(BAND_CODES)[:-1]}


def bands(folder, roots, spacing_ns):
    points, swings = {}, {}
    for code in BAND_CODES:
        for end in TUNE_ENDS:
            table = read_table(Path(folder) / f"band_c{code}_{end}.txt")
            time, tank = differential(table)
            stop = float(time[-1])
            swings[code, end] = settled_swing(time, tank, stop)
            points[code, end] = settled_frequency(time, tank, stop, spacing_ns)

    gaps = overlaps(band_ranges(points))

    figures = {f"f_c{code}_{end}_ghz": points[code, end] / 1e9 for code in BAND_CODES for end in TUNE_ENDS}
    figures |= {f"overlap_{code}{code + 1}_mhz": gaps[code] / 1e6 for code in gaps}
    figures["fmin_ghz"] = min(points.values()) / 1e9
    figures["fmax_ghz"] = max(points.values()) / 1e9
    figures["overlap_mhz"] = min(gaps.values()) / 1e6
    figures["swing_mvpp"] = min(swings.values()) * 1e3
    return figures, []


def tune(folder, roots, spacing_ns):
    """Frequency at each vtune step of every code, and the span inside 0.2 V of the rails."""
    figures = {}
    for code in TUNE_CODES:
        points = []
        for path in sorted(Path(folder).glob(f"tune_c{code}_*.txt")):
            try:
                volts = float(path.stem.split("_", 2)[2])
            except ValueError:
                raise MeasureError(f"{path.name}: no vtune step in the name") from None
            table = read_table(path)
            time, tank = differential(table)
            supply = float(np.median(vector(table, "vdd")))
            points.append((volts, settled_frequency(time, tank, float(time[-1]), spacing_ns)))
        if len(points) < 5:
            raise MeasureError(f"code {code} has {len(points)} vtune points, too few for a curve")
        points.sort()
        for volts, freq in points:
            figures[f"f_c{code}_{round(volts * 1000):04d}mv_ghz"] = freq / 1e9
        inner = [freq for volts, freq in points if TUNE_MARGIN_V - 0.01 <= volts <= supply - TUNE_MARGIN_V + 0.01]
        figures[f"span_c{code}_mhz"] = (max(freq for _, freq in points) - min(freq for _, freq in points)) / 1e6
        figures[f"inner_span_c{code}_mhz"] = (max(inner) - min(inner)) / 1e6
    return figures, []


def corner_value(name):
    """A corner setting that signoff passes to the post step, as a number."""
    text = os.environ.get(name)
    if text is None:
        raise MeasureError(f"{name} is not set, so the corner is unknown")
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"{name} = {text!r} is not a number") from None


def coil(folder, roots, spacing_ns):
    """The coil netlist's differential L and Q against the spiral model at the corner.

    The model builds its tank from the spiral equations and the transistor
    benches from the committed netlist, so the two must agree over the bands.
    """
    try:
        frequency, netlist_y = extract.read_wrdata(Path(folder) / "coil.txt")
    except extract.FormatError as error:
        raise MeasureError(str(error)) from None
    if frequency[0] > COIL_BAND_HZ[0] or frequency[-1] < COIL_BAND_HZ[1]:
        raise MeasureError(f"the sweep {frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz "
                           f"does not span the bands")
    temperature = corner_value("SIGNOFF_TEMP")
    sheet = corner_value("SIGNOFF_TOPMETAL2_SHEET")
    model_y = spiral.corner_y(frequency, temperature, sheet)

    netlist_l, netlist_q = extract.differential(frequency, netlist_y)
    model_l, model_q = extract.differential(frequency, model_y)
    band = (frequency >= COIL_BAND_HZ[0]) & (frequency <= COIL_BAND_HZ[1])
    l_error = np.abs(netlist_l[band] / model_l[band] - 1)
    q_error = np.abs(netlist_q[band] / model_q[band] - 1)
    if not (np.all(np.isfinite(l_error)) and np.all(np.isfinite(q_error))):
        raise MeasureError("the netlist or the model gives no finite L or Q over the bands")

    design = spiral.DESIGN_FREQUENCY
    figures = {
        "l_diff_nh": extract.at(frequency, netlist_l, design) * 1e9,
        "q_diff": extract.at(frequency, netlist_q, design),
        "model_l_diff_nh": extract.at(frequency, model_l, design) * 1e9,
        "model_q_diff": extract.at(frequency, model_q, design),
        "l_error_pct": float(np.max(l_error)) * 100,
        "q_error_pct": float(np.max(q_error)) * 100,
        "error_pct": float(max(np.max(l_error), np.max(q_error))) * 100,
    }
    notes = [f"L and Q at {design / 1e9:g} GHz, errors the largest over "
             f"{COIL_BAND_HZ[0] / 1e9:g} to {COIL_BAND_HZ[1] / 1e9:g} GHz"]
    return figures, notes


def report(figures, notes):
    """Notes, then each figure as the ``name = value`` line that signoff reads."""
    for note in notes:
        print(f"note: {note}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


BENCHES = {"osc": osc, "startup": startup, "bands": bands, "tune": tune, "pd": pd, "coil": coil}


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hoylc.measure", description=__doc__.split("\n")[0])
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="the run's folder")
    parser.add_argument("--spacing-ns", type=float, default=10.0,
                        help="spacing of the two frequency windows, at least twice the varactor bias time constant")
    arguments = parser.parse_args(argv)
    roots = [Path.cwd()]
    try:
        figures, notes = BENCHES[arguments.bench](arguments.dir, roots, arguments.spacing_ns)
    except MeasureError as error:
        print(f"Error: {arguments.bench}: {error}")
        return 1
    report(figures, notes)
    return 0


if __name__ == "__main__":
    sys.exit(main())
