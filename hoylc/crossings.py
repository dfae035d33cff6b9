# ---------------------------------------------------------------------------
# crossings.py  record of the corner crossings runs
# ---------------------------------------------------------------------------
"""Record of ``make crossings``, written as reStructuredText.

Each crossing corner leaves one log of ``signoff sim``, which this reads:

    python3 -m hoylc.crossings --run COMMIT build/crossings CORNER [CORNER ...] > doc/crossings.rst

COMMIT names the run in the record, as ``git describe --always --dirty`` gives
it for the tree that was simulated.

Every line of a log must be a bench's figures, a bench's failure, a row's
verdict or the closing line that names the schematic blocks. Any other line,
or a missing log, stops it with ``Error: ...`` on standard error and no record.
"""

import argparse
import re
import sys
import tomllib
from pathlib import Path

CONFIG = Path("signoff/crossings.toml")

# figures kept in the record, by bench
KEY_FIGURES = {
    "core": ("gm_ratio", "tail_shift_pct", "switch_drop_mv"),
    "bias": ("t_tail90_ns", "idd_off_ua"),
    "bank": ("q_on", "c_code0_ff", "c_code7_ff"),
    "varactor": ("dc_ff", "tau_ns"),
    "buffer": ("gain", "idd_ma"),
    "coil": ("l_error_pct", "q_error_pct"),
    "osc": ("swing_mvpp", "freq_ghz", "out_mvpp", "vtune_ripple_mvpp", "stress_v"),
    "pd": ("swing_mvpp", "idd_ua"),
    "startup": ("t90_ns", "settled_mvpp", "stress_v"),
    "bands": ("fmin_ghz", "fmax_ghz", "overlap_mhz", "swing_mvpp"),
}

FIGURES = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+): (?P<pairs>\w+=\S+(, \w+=\S+)*)$")
# Anything else a bench reports for its corner is why it gave no figures, such
# as a post step that exited or a run that passed its time limit.
FAILURE = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+): (?P<reason>.+)$")
UNMEASURED = re.compile(r"^row (?P<row>\w+), not measured: (?P<reason>.+)$")
# A row whose bench simulates no cell, such as the coil's, names no netlist.
ROW = re.compile(r"^row (?P<row>\w+), (?P<verdict>met|missed)( on the (?P<netlist>\w+))?: (?P<value>\S+) "
                 r"(?P<unit>.*?)\s*\((?P<limit>at (least|most) [^)]+)\) at (?P<corner>\w+)$")
CLOSING = re.compile(r"^Not a sign-off\. (?P<netlists>.*); runs in \S+$")


class RecordError(Exception):
    """A log that cannot be recorded."""


# ---------------------------------------------------------------------------
# Logs
# ---------------------------------------------------------------------------

def read_log(path):
    """Figures, failures, row verdicts and netlist line of one crossing's log."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"no such log: {path}")
    figures, failures, rows, netlists = {}, [], [], None
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        line = line.strip()
        if not line:
            continue
        if match := ROW.match(line):
            rows.append(match.groupdict())
        elif match := UNMEASURED.match(line):
            failures.append((f"row {match['row']}", f"not measured: {match['reason']}"))
        elif match := CLOSING.match(line):
            netlists = match["netlists"]
        elif match := FIGURES.match(line):
            for pair in match["pairs"].split(", "):
                name, value = pair.split("=", 1)
                try:
                    figures[match["bench"], name] = float(value)
                except ValueError:
                    raise RecordError(f"{path}: line {number} has a garbled figure {pair}") from None
        elif match := FAILURE.match(line):
            failures.append((match["bench"], match["reason"]))
        else:
            raise RecordError(f"{path}: line {number} is not a figure, failure or row: {line[:80]}")
    if netlists is None:
        raise RecordError(f"{path}: no closing line, so the run did not finish")
    return {"figures": figures, "failures": failures, "rows": rows, "netlists": netlists}


def corner_table(config=CONFIG):
    """Process, supply, temperature and passives of every corner that config sees."""
    corners, seen, pending = {}, set(), [Path(config)]
    while pending:
        path = pending.pop()
        if path in seen:
            continue
        seen.add(path)
        data = tomllib.loads(path.read_text())
        if "include" in data:
            pending.append(Path(data["include"]))
        for corner in data.get("corner", []):
            corners[corner["name"]] = corner
    return corners


# ---------------------------------------------------------------------------
# Record
# ---------------------------------------------------------------------------

def number(value):
    return "none" if value is None else f"{value:.4g}"


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def record(folder, names, config=CONFIG, *, run):
    logs = {name: read_log(Path(folder) / f"{name}.log") for name in names}
    corners = corner_table(config)
    missing = [name for name in names if name not in corners]
    if missing:
        raise RecordError(f"no corner {', '.join(missing)} in {config} or its includes")

    out = [".. generated by python3 -m hoylc.crossings from the logs of make crossings, do not edit", "",
           "================",
           "Corner crossings",
           "================", "",
           "Each bench below was run once at every crossing with ``signoff sim signoff/crossings.toml``, "
           f"outside CI, by ``make crossings`` on commit {run}, on the netlists named in section 1.", "",
           "1. Crossings", "============", "",
           "The crossings are given in the next table.", ""]
    out += table(["Crossing", "Process", "vdd (V)", "Temperature (C)", "Passives"],
                 [[name, corners[name]["process"], corners[name]["vdd"], corners[name]["temp"],
                   corners[name].get("cap", "typical")] for name in names])

    out += ["Each run names the blocks that it simulated from their schematics in the next list. "
            "Every other block was simulated from its extracted layout.", ""]
    out += [f"- {name}: {logs[name]['netlists']}." for name in names] + [""]

    out += ["2. Rows", "=======", "",
            "The rows that the benches report are judged against their limits in the next table.", ""]
    verdicts = {}
    for name in names:
        for row in logs[name]["rows"]:
            verdicts.setdefault((row["row"], row["limit"], row["unit"]), {})[name] = row
    out += table(["Row", "Limit", *names],
                 [[row, f"{limit} {unit}".strip(),
                   *(f"{cells[name]['value']} ({cells[name]['verdict']})" if name in cells else "not run"
                     for name in names)]
                  for (row, limit, unit), cells in verdicts.items()])

    out += ["3. Figures", "==========", "",
            "The main figures of each bench are given in the next table.", ""]
    out += table(["Figure", *names],
                 [[f"{bench}.{figure}", *(number(logs[name]["figures"].get((bench, figure))) for name in names)]
                  for bench, figures in KEY_FIGURES.items() for figure in figures])

    failures = [(name, bench, reason) for name in names for bench, reason in logs[name]["failures"]]
    out += ["4. Failures", "===========", ""]
    if failures:
        out += ["The runs that failed are listed below, with the reason that the run gave.", ""]
        out += [f"- {bench} at {name}: {reason}" for name, bench, reason in failures]
    else:
        out += ["No bench failed to run."]
    missed = [(name, row["row"]) for name in names for row in logs[name]["rows"] if row["verdict"] == "missed"]
    if missed:
        out += ["", "The rows missed are: " + ", ".join(f"{row} at {name}" for name, row in missed) + "."]
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hoylc.crossings", description=__doc__.split("\n")[0])
    parser.add_argument("--run", required=True, help="commit that was simulated, named in the record")
    parser.add_argument("folder", help="folder of the crossings logs")
    parser.add_argument("corners", nargs="+", help="crossing corners, in the record's order")
    arguments = parser.parse_args(argv)
    try:
        text = record(arguments.folder, arguments.corners, run=arguments.run)
    except (RecordError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
