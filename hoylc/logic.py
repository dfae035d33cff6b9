# ---------------------------------------------------------------------------
# logic.py  Icarus benches of the amplitude-control controller
# ---------------------------------------------------------------------------
"""Icarus benches of the amplitude-control controller, as signoff command benches.

    python3 -m hoylc.logic rtl     the RTL
    python3 -m hoylc.logic gates   the committed gate-level netlist on the kit's cell models

Each runs the self-checking bench (figure ``failures``) and the reset bench
(figure ``unknown_outputs``), and prints every line that a bench printed
about a failed case. The gate-level view also prints the count of flops
whose asynchronous clear is driven from en (``en_cleared_flops``). A missing
tool, a build error, or a bench that stops before its last line ends with an
error, never with a figure. The gate-level netlist is written by
``python3 -m hoylc.flow --gates`` (``make gates``).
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


def stdcell(*parts):
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / Path(*parts)


def cell_models():
    """The kit's standard-cell models and their primitives."""
    models = [stdcell("verilog", "sg13g2_stdcell.v"), stdcell("verilog", "sg13g2_udp.v")]
    for model in models:
        if not model.is_file():
            raise LogicError(f"{model}: no such cell model")
    return models


def sources(view, rtl=RTL):
    if view == "rtl":
        return [rtl], []
    if view == "gates":
        # The cell models' specify blocks stop Icarus on ifnone.
        return [GATES, *cell_models()], ["-gno-specify"]
    raise LogicError(f"{view}: not a view (rtl or gates)")


def run_bench(bench, view, folder, rtl=RTL):
    """Build one bench on one view in folder, run it, and return its output lines."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} is not installed")
    files, flags = sources(view, rtl)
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


INSTANCE = re.compile(r"\b(sg13g2_\w+)\s+(\\\S+|\w+)\s*\((.*?)\)\s*;", re.DOTALL)
CONNECTION = re.compile(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)")
ASSIGN = re.compile(r"\bassign\s+(\\\S+|[\w\[\]]+)\s*=\s*(\\\S+|[\w\[\]']+)\s*;")
PASS_THROUGH = re.compile(r"sg13g2_(buf|inv|dlygate4sd\d)_\d+")
OUTPUT_PINS = ("X", "Y", "Q", "Q_N")
ASYNC_PINS = ("RESET_B", "SET_B")


def flops_cleared_by(netlist, port):
    """Names of the cells whose asynchronous reset or set is driven by port through buffers and inverters."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", netlist, flags=re.DOTALL)
    cells = [(cell, name, dict(CONNECTION.findall(body))) for cell, name, body in INSTANCE.findall(text)]
    assigned = dict(ASSIGN.findall(text))
    driver = {pins[pin]: (cell, pins) for cell, _, pins in cells for pin in OUTPUT_PINS if pin in pins}

    def reaches_port(net):
        for _ in range(len(cells) + len(assigned) + 1):
            if net == port:
                return True
            if net in assigned:
                net = assigned[net]
            elif net in driver and PASS_THROUGH.fullmatch(driver[net][0]):
                net = driver[net][1].get("A")
            else:
                return False
        return False

    return [name for _, name, pins in cells if any(reaches_port(pins.get(pin)) for pin in ASYNC_PINS)]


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
            if args.view == "gates":
                print(f"en_cleared_flops = {len(flops_cleared_by(GATES.read_text(), 'en'))}")
    except LogicError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
