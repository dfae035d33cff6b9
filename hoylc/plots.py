# ---------------------------------------------------------------------------
# plots.py  datasheet curves of the coil, bands and tuning
# ---------------------------------------------------------------------------
"""Datasheet curves, written as small PNG files.

    python3 -m hoylc.plots inductor doc/inductor_lq.png
    python3 -m hoylc.plots tune doc/tune.png RUN_FOLDER [RUN_FOLDER ...]

The coil curve comes from the spiral model. The tuning curve reads the
``f_c<code>_<mv>mv_ghz`` figures of the tune bench from each run folder's
post.log, as ``signoff sim`` leaves it.
"""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from hoylc import spiral  # noqa: E402
from hoylc.waveform import MeasureError  # noqa: E402

FIGURE = re.compile(r"^f_c(\d)_(\d{4})mv_ghz = (\S+)$")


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
    figure, axis = plt.subplots(figsize=(5, 3.4))
    for folder, style in zip(folders, ("-", "--", ":")):
        corner = Path(folder).name
        for code, values in tune_points(folder).items():
            axis.plot([v for v, _ in values], [f for _, f in values], style, marker=".",
                      label=f"code {code}, {corner}")
    axis.set_xlabel("vtune (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    axis.set_title("Frequency against vtune (tune bench, drawn blocks extracted)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hoylc.plots", description=__doc__.split("\n")[0])
    parser.add_argument("curve", choices=["inductor", "tune"])
    parser.add_argument("out")
    parser.add_argument("folders", nargs="*")
    arguments = parser.parse_args(argv)
    try:
        if arguments.curve == "inductor":
            inductor(arguments.out)
        else:
            if not arguments.folders:
                raise MeasureError("the tune curve needs at least one run folder")
            tune(arguments.out, arguments.folders)
    except MeasureError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"Error: cannot write {arguments.out}: {error.strerror}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
