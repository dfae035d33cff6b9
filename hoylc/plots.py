# ---------------------------------------------------------------------------
# plots.py  datasheet curves of coil, tuning, start-up and noise
# ---------------------------------------------------------------------------
"""Datasheet curves, written as small PNG files.

    python3 -m hoylc.plots inductor doc/inductor_lq.png
    python3 -m hoylc.plots coil doc/coil_corners.png
    python3 -m hoylc.plots coil-table
    python3 -m hoylc.plots tune doc/tune.png RUN_FOLDER [RUN_FOLDER ...]
    python3 -m hoylc.plots startup doc/startup_slow.png RUN_FOLDER
    python3 -m hoylc.plots noise doc/phase_noise.png MODEL_JSON

The coil curves come from the spiral model, the corner ones at every corner
of signoff/hoylc.limits.toml (or the file given with --limits), and
coil-table prints their figures as an RST list-table. The tuning curve reads
the ``f_c<code>_<mv>mv_ghz`` figures of the tune bench from each run folder's
post.log, as ``signoff sim`` leaves it. The start-up curve reads startup.txt
from the run folder of the startup bench. The noise curve reads the phase
noise file of the model bench.
"""

import argparse
import json
import re
import sys
import tomllib
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from hoylc import extract, spiral  # noqa: E402
from hoylc.waveform import MeasureError, read_table, vector  # noqa: E402

FIGURE = re.compile(r"^f_c(\d)_(\d{4})mv_ghz = (\S+)$")
LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "hoylc.limits.toml"

COIL_START_HZ = 0.1e9
COIL_STOP_HZ  = 25e9
COIL_POINTS   = 500
STARTUP_NS    = 20.0
MARK_HZ       = 1e6
NOISE_KEYS    = ("corner", "frequency_hz", "offsets_hz", "contributions_dbc", "total_dbc")


# ---------------------------------------------------------------------------
# Spiral model
# ---------------------------------------------------------------------------

def inductor(out):
    frequency, single, differential = spiral.sweep(stop=25e9, points=500)
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2))
    left.plot(frequency / 1e9, differential[0] * 1e9, label="differential")
    left.plot(frequency / 1e9, single[0] * 1e9, label="single-ended")
    left.set_ylim(0, 8)
    left.set_ylabel("L (nH)")
    right.plot(frequency / 1e9, differential[1], label="differential")
    right.plot(frequency / 1e9, single[1], label="single-ended")
    right.set_ylim(0, 15)
    right.set_ylabel("Q")
    for axis in (left, right):
        axis.set_xlabel("frequency (GHz)")
        axis.axvline(5.7, color="grey", linewidth=0.5)
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=8)
    figure.suptitle("Spiral model at 27 C (python3 -m hoylc.spiral)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def coil_corners(limits=LIMITS):
    """(name, temperature, sheet resistance) of every corner of a limits file."""
    path = Path(limits)
    try:
        with path.open("rb") as handle:
            document = tomllib.load(handle)
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(f"{path}: {error}") from None

    corners = []
    for entry in document.get("corner", []):
        try:
            name = str(entry["name"])
            temperature = float(entry["temp"])
            sheet = float(entry["params"]["topmetal2_sheet"])
        except (KeyError, TypeError, ValueError):
            raise MeasureError(f"{path}: corner {entry.get('name', len(corners) + 1)} "
                               "lacks a name, temp or params.topmetal2_sheet") from None
        if not sheet > 0:
            raise MeasureError(f"{path}: corner {name} has a sheet resistance of {sheet:g}")
        corners.append((name, temperature, sheet))
    if not corners:
        raise MeasureError(f"{path}: no [[corner]] entries")
    return corners


def coil(out, limits=LIMITS):
    frequency = np.linspace(COIL_START_HZ, COIL_STOP_HZ, COIL_POINTS)
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.4))
    for name, temperature, sheet in coil_corners(limits):
        y = spiral.corner_y(frequency, temperature, sheet)
        inductance, quality = extract.differential(frequency, y)
        label = f"{name}, {temperature:g} C, {sheet:g} ohm/sq"
        left.plot(frequency / 1e9, inductance * 1e9, linewidth=1, label=label)
        right.plot(frequency / 1e9, quality, linewidth=1, label=label)
    left.set_ylim(0, 8)
    left.set_ylabel("L diff (nH)")
    right.set_ylim(0, 20)
    right.set_ylabel("Q diff")
    right.legend(fontsize=7)
    for axis in (left, right):
        axis.set_xlim(0, COIL_STOP_HZ / 1e9)
        axis.set_xlabel("frequency (GHz)")
        axis.axvline(5.7, color="grey", linewidth=0.5)
        axis.grid(True, linewidth=0.3)
    figure.suptitle("Spiral model at the corners of hoylc.limits.toml", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def coil_rows(limits=LIMITS):
    """(name, temperature, sheet, spiral figures) of every corner."""
    return [(name, temperature, sheet,
             spiral.figures(stack=spiral.Stack(sheet_resistance=sheet), temperature=temperature))
            for name, temperature, sheet in coil_corners(limits)]


def coil_table(limits=LIMITS):
    """RST list-table of the spiral figures, one row a corner."""
    header = ("Corner", "Temperature (C)", "TopMetal2 sheet (ohm/sq)", "L0_diff at 1 GHz (nH)",
              "L_diff at 5.7 GHz (nH)", "Q_diff at 5.7 GHz", "Self-resonance (GHz)")
    rows = []
    for name, temperature, sheet, figures in coil_rows(limits):
        resonance = figures["srf_diff_ghz"]
        rows.append((name, f"{temperature:g}", f"{sheet:g}",
                     f"{figures['l0_diff_nh']:.3f}",
                     f"{figures['l_diff_5g7_nh']:.3f}",
                     f"{figures['q_diff_5g7']:.2f}",
                     "none" if resonance is None else f"{resonance:.2f}"))

    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in (header, *rows):
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Tuning
# ---------------------------------------------------------------------------

def tune_points(folder):
    """{code: [(volts, GHz)]} from the post.log of one tune run."""
    log = Path(folder) / "post.log"
    if not log.is_file():
        raise MeasureError(f"{log}: no such file")
    points = {}
    for line in log.read_text().split("\n"):
        if match := FIGURE.match(line.strip()):
            points.setdefault(int(match[1]), []).append((int(match[2]) / 1000, float(match[3])))
    if not points:
        raise MeasureError(f"{log}: no tune figures")
    return {code: sorted(values) for code, values in points.items()}


def tune(out, folders):
    """Frequency against vtune, one colour a code and one line style a corner."""
    from matplotlib.lines import Line2D

    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    styles = ("-", "--", ":")
    codes = set()
    for folder, style in zip(folders, styles):
        for code, values in tune_points(folder).items():
            codes.add(code)
            axis.plot([v for v, _ in values], [f for _, f in values], style, marker=".",
                      color=colours[code % len(colours)], linewidth=1)
    handles = [Line2D([], [], color=colours[code % len(colours)], label=f"code {code}") for code in sorted(codes)]
    handles += [Line2D([], [], color="black", linestyle=style, label=Path(folder).name)
                for folder, style in zip(folders, styles)]
    axis.set_xlabel("vtune (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.grid(True, linewidth=0.3)
    axis.legend(handles=handles, fontsize=7, ncol=2, loc="upper left")
    axis.set_title("Frequency against vtune (tune bench, drawn blocks extracted)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


# ---------------------------------------------------------------------------
# Start-up
# ---------------------------------------------------------------------------

def startup_trace(folder):
    """Time (s), differential tank voltage and en of a startup run, up to 20 ns."""
    table = read_table(Path(folder) / "startup.txt")
    time = vector(table, "time")
    tank = vector(table, "xdut.tankp") - vector(table, "xdut.tankn")
    enable = vector(table, "en")
    keep = time <= STARTUP_NS * 1e-9 * (1 + 1e-9)
    return time[keep], tank[keep], enable[keep]


def startup(out, folder):
    time, tank, enable = startup_trace(folder)
    corner = Path(folder).resolve().name
    figure, axis = plt.subplots(figsize=(7, 3.2))
    axis.plot(time * 1e9, tank, linewidth=0.4, label="tankp - tankn")
    axis.set_xlim(0, STARTUP_NS)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("tank, differential (V)")
    axis.grid(True, linewidth=0.3)

    enable_axis = axis.twinx()
    enable_axis.plot(time * 1e9, enable, color="tab:red", linewidth=1, label="en")
    enable_axis.set_ylabel("en (V)", color="tab:red")
    enable_axis.set_ylim(-0.1, 1.5 * max(float(enable.max()), 0.1))

    handles = axis.get_legend_handles_labels()
    extra = enable_axis.get_legend_handles_labels()
    axis.legend(handles[0] + extra[0], handles[1] + extra[1], fontsize=7, loc="upper left")
    axis.set_title(f"Start-up at {corner}, extracted core, band bank and varactor", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


# ---------------------------------------------------------------------------
# Phase noise
# ---------------------------------------------------------------------------

def noise_estimate(path):
    """Offsets (Hz), total and contributions (dBc/Hz) of a model phase noise file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    if not text.strip():
        raise MeasureError(f"{path}: empty file")
    try:
        document = json.loads(text)
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: not JSON ({error.msg} at line {error.lineno})") from None
    if not isinstance(document, dict):
        raise MeasureError(f"{path}: not a JSON object")
    missing = [key for key in NOISE_KEYS if key not in document]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")

    def numbers(values, key):
        if not isinstance(values, list) or not values:
            raise MeasureError(f"{path}: {key} is not a list of numbers")
        if any(isinstance(value, bool) or not isinstance(value, (int, float)) for value in values):
            raise MeasureError(f"{path}: {key} holds a value that is not a number")
        array = np.array(values, dtype=float)
        if not np.all(np.isfinite(array)):
            raise MeasureError(f"{path}: {key} holds a value that is not finite")
        return array

    def matching(values, key):
        array = numbers(values, key)
        if len(array) != len(offsets):
            raise MeasureError(f"{path}: {key} has {len(array)} values, offsets_hz has {len(offsets)}")
        return array

    corner = document["corner"]
    if not isinstance(corner, str) or not corner:
        raise MeasureError(f"{path}: corner is not a name")
    carrier = numbers([document["frequency_hz"]], "frequency_hz")[0]
    if carrier <= 0:
        raise MeasureError(f"{path}: frequency_hz is not positive")
    offsets = numbers(document["offsets_hz"], "offsets_hz")
    if offsets[0] <= 0 or np.any(np.diff(offsets) <= 0):
        raise MeasureError(f"{path}: offsets_hz must be positive and rising")
    if not offsets[0] <= MARK_HZ <= offsets[-1]:
        raise MeasureError(f"{path}: offsets_hz does not span {MARK_HZ:g} Hz")
    contributions = document["contributions_dbc"]
    if not isinstance(contributions, dict):
        raise MeasureError(f"{path}: contributions_dbc is not an object of named lists")
    return {
        "corner": corner,
        "frequency_hz": carrier,
        "offsets_hz": offsets,
        "contributions_dbc": {name: matching(values, f"contributions_dbc.{name}")
                              for name, values in contributions.items()},
        "total_dbc": matching(document["total_dbc"], "total_dbc"),
    }


def noise(out, path):
    estimate = noise_estimate(path)
    offsets, total = estimate["offsets_hz"], estimate["total_dbc"]
    figure, axis = plt.subplots(figsize=(5.5, 3.6))
    for name, values in estimate["contributions_dbc"].items():
        axis.semilogx(offsets, values, linewidth=0.9, label=name)
    axis.semilogx(offsets, total, color="black", linewidth=2.2, label="total")

    # interpolate on log offset, as the curve is drawn
    mark = float(np.interp(np.log10(MARK_HZ), np.log10(offsets), total))
    axis.plot([MARK_HZ], [mark], "o", color="black", markersize=5)
    axis.annotate(f"{mark:.1f} dBc/Hz at 1 MHz", (MARK_HZ, mark), xytext=(6, 6),
                  textcoords="offset points", fontsize=8)

    # a contribution that vanishes in the model's subtraction would stretch the axis
    axis.set_ylim(min(total) - 30, max(total) + 5)
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("phase noise (dBc/Hz)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, title=f"carrier {estimate['frequency_hz'] / 1e9:.3g} GHz", title_fontsize=7)
    axis.set_title(f"Phase noise estimate from .noise (model), {estimate['corner']}", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hoylc.plots", description=__doc__.split("\n")[0])
    parser.add_argument("curve", choices=["inductor", "coil", "coil-table", "tune", "startup", "noise"])
    parser.add_argument("out", nargs="?", help="PNG to write (coil-table prints its table instead)")
    parser.add_argument("inputs", nargs="*", help="run folders of tune and startup, model file of noise")
    parser.add_argument("--limits", default=LIMITS, help="limits file whose corners the coil curves take")
    arguments = parser.parse_args(argv)
    curve, out, inputs = arguments.curve, arguments.out, arguments.inputs
    try:
        if curve == "coil-table":
            if out is not None:
                raise MeasureError("coil-table prints its table and writes no file")
            print(coil_table(arguments.limits))
        elif out is None:
            raise MeasureError(f"the {curve} curve needs a PNG file to write")
        elif curve in ("inductor", "coil"):
            if inputs:
                raise MeasureError(f"the {curve} curve takes no run folder")
            if curve == "inductor":
                inductor(out)
            else:
                coil(out, arguments.limits)
        elif curve == "tune":
            if not inputs:
                raise MeasureError("the tune curve needs at least one run folder")
            tune(out, inputs)
        elif curve == "startup":
            if len(inputs) != 1:
                raise MeasureError("the startup curve needs exactly one run folder")
            startup(out, inputs[0])
        else:
            if len(inputs) != 1:
                raise MeasureError("the noise curve needs exactly one model file")
            noise(out, inputs[0])
    except MeasureError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"Error: cannot write {out}: {error.strerror}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
