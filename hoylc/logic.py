# ---------------------------------------------------------------------------
# logic.py  Icarus benches of the amplitude-control controller
# ---------------------------------------------------------------------------
"""Icarus benches of the amplitude-control controller, as signoff command benches.

    python3 -m hoylc.logic rtl      the RTL
    python3 -m hoylc.logic gates    the committed gate-level netlist on the kit's cell models

Each runs the self-checking bench (figure ``failures``) and the reset bench
with no clock (figure ``unknown_outputs``), and prints every line that a
bench printed about a failed case. A missing tool, a build error, or a bench
that stops before its last line ends with an error, never with a figure.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "aac_ctrl.sv"
GATES = ROOT / "rtl" / "aac_ctrl_gates.v"
BENCHES = {
    "failures": ROOT / "benches" / "aac_ctrl_tb.sv",
    "unknown_outputs": ROOT / "benches" / "aac_ctrl_reset_tb.sv",
}
COMPLETE = "bench complete"


class LogicError(Exception):
    pass


def cell_models():
    """The kit's standard-cell models and their primitives."""
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    models = [folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"]
    for model in models:
        if not model.is_file():
            raise LogicError(f"{model}: no such cell model")
    return models


def sources(view):
    if view == "rtl":
        return [RTL], []
    if view == "gates":
        # The cell models' specify blocks stop Icarus on ifnone.
        return [GATES, *cell_models()], ["-gno-specify"]
    raise LogicError(f"{view}: not a view (rtl or gates)")


def run_bench(bench, view, folder):
    """Build one bench on one view in folder, run it, and return its output lines."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} is not installed")
    files, flags = sources(view)
    for path in [bench, *files]:
        if not path.is_file():
            raise LogicError(f"{path}: no such file")
    image = Path(folder) / f"{bench.stem}_{view}.vvp"
    build = subprocess.run(["iverilog", "-g2012", *flags, "-o", str(image), str(bench), *map(str, files)],
                           capture_output=True, text=True)
    if build.returncode != 0 or not image.is_file():
        raise LogicError(f"iverilog failed on {bench.name} ({view}):\n{build.stdout}{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    lines = run.stdout.splitlines()
    if run.returncode != 0 or COMPLETE not in lines:
        raise LogicError(f"{bench.name} ({view}) stopped before its end:\n{run.stdout}{run.stderr}")
    return lines


def figure(lines, name):
    """The one value that a bench printed as 'name = N'."""
    values = [int(match.group(1)) for line in lines if (match := re.fullmatch(rf"{name} = (\d+)", line))]
    if len(values) != 1:
        raise LogicError(f"the bench printed {len(values)} values of {name}, not one")
    return values[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("view", choices=["rtl", "gates"])
    args = parser.parse_args(argv)
    try:
        with tempfile.TemporaryDirectory(dir=os.environ.get("SIGNOFF_DIR")) as folder:
            for name, bench in BENCHES.items():
                lines = run_bench(bench, args.view, folder)
                for line in lines:
                    if line.startswith(("failure ", "unknown output ")):
                        print(line)
                print(f"{name} = {figure(lines, name)}")
    except LogicError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
