# ---------------------------------------------------------------------------
# tables.py  datasheet tables from a sign-off run
# ---------------------------------------------------------------------------
"""Datasheet tables from a sign-off run, printed as RST list-tables.

    python3 -m hoylc.tables rows build/signoff/hoylc/spec/values.csv
    python3 -m hoylc.tables figures build/signoff/hoylc/spec osc freq_ghz out_mvpp
    python3 -m hoylc.tables bands build/signoff/hoylc/spec
    python3 -m hoylc.tables spread build/mismatch/startup/spec startup t90_ns

``rows`` gives every row of signoff/hoylc.toml and of the limits file that it
includes, with its limit and its figure at each corner, from the values.csv
that ``signoff run`` leaves. Mismatch rows show the worst seed of each corner,
and a row with no figure at a corner reads "not run" there. ``figures``
gives named figures of one bench at each corner, from the post.log (or, for a
command bench, command.log) of each corner's folder. ``bands`` gives each
band code's range over vtune at each corner, with its mean tuning slope.
``spread`` gives one figure's least, mean, greatest and standard deviation
over the mismatch samples of each corner (the CORNER_sample_N folders that
``signoff sim --samples N`` leaves); a sample with no figure fails it.
"""

import argparse
import csv
import re
import statistics
import sys
import tomllib
from pathlib import Path

from hoylc.waveform import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "hoylc.toml"
MODEL_ROWS = ("model.",)


def rows_and_corners(config=CONFIG):
    """Rows (in file order, the included file first) and corner names of a configuration."""
    config = Path(config)
    documents = []
    try:
        document = tomllib.loads(config.read_text())
        if "include" in document:
            documents.append(tomllib.loads((config.parents[1] / document["include"]).read_text()))
        documents.append(document)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"{config}: {error}") from None
    rows = [row for document in documents for row in document.get("spec", [])]
    corners = [corner["name"] for document in documents for corner in document.get("corner", [])]
    if not rows or not corners:
        raise MeasureError(f"{config}: no rows or no corners")
    return rows, corners


def read_values(path):
    """{(row, corner): [(value, netlist)]}, samples of one corner together."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such values file")
    found = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise MeasureError(f"{path}: not a values.csv of signoff")
        for number, record in enumerate(reader, start=2):
            corner = record["where"].split(" sample ")[0].strip()
            try:
                value = float(record["value"])
            except ValueError:
                raise MeasureError(f"{path}: line {number} has a garbled value") from None
            found.setdefault((record["row"], corner), []).append((value, record["netlist"]))
    if not found:
        raise MeasureError(f"{path}: no values")
    return found


def limit_text(row):
    unit = row.get("unit", "")
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    text = " and ".join(parts) + (f" {unit}" if unit else "")
    return text + (", stretch" if row.get("stretch") else "")


def worst(row, values):
    """The value of a corner that lies nearest its limit."""
    numbers = [value for value, _ in values]
    return min(numbers) if "min" in row else max(numbers)


def source(row, netlists):
    """Where a figure comes from, in signoff's own word for the netlist."""
    if row["figure"].startswith(MODEL_ROWS):
        return "model and " + ", ".join(sorted(netlists))
    return ", ".join(sorted(netlists))


def table(values_path, config=CONFIG):
    rows, corners = rows_and_corners(config)
    values = read_values(values_path)
    header = ["Row", "Limit"] + corners + ["Netlist"]
    body = []
    for row in rows:
        cells, netlists = [row["name"], limit_text(row)], set()
        for corner in corners:
            found = values.get((row["name"], corner))
            if found is None:
                cells.append("not run")
                continue
            netlists |= {netlist for _, netlist in found}
            figure = worst(row, found)
            cells.append(f"{figure:.4g}" + (f" ({len(found)} seeds)" if len(found) > 1 else ""))
        cells.append(source(row, netlists) if netlists else "none")
        body.append(cells)
    return list_table(header, body)


def list_table(header, body):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + body:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(lines)


def run_figures(folder):
    """{name: value} printed by the post step (or command) of one run, None with no log."""
    logs = [Path(folder) / "post.log", Path(folder) / "command.log"]
    log = next((path for path in logs if path.is_file()), None)
    if log is None:
        return None
    figures = {}
    for line in log.read_text(errors="replace").split("\n"):
        name, equals, value = line.partition(" = ")
        if equals and name.strip().isidentifier():
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                raise MeasureError(f"{log}: garbled figure {line.strip()}") from None
    return figures


def bench_figures(spec, bench, config=CONFIG):
    """{corner: {name: value}} of one bench, for each corner that has a folder."""
    _, corners = rows_and_corners(config)
    found = {}
    for corner in corners:
        figures = run_figures(Path(spec) / bench / corner)
        if figures is not None:
            found[corner] = figures
    if not found:
        raise MeasureError(f"{spec}: no run of {bench}")
    return found


def sample_figures(spec, bench, name, config=CONFIG):
    """{corner: [value of each mismatch sample]}, for each corner that has samples."""
    _, corners = rows_and_corners(config)
    found = {}
    for corner in corners:
        pattern = re.compile(rf"^{re.escape(corner)}_sample_(\d+)$")
        folders = sorted((int(match[1]), path) for path in (Path(spec) / bench).glob(f"{corner}_sample_*")
                         if (match := pattern.match(path.name)))
        for _, folder in folders:
            figures = run_figures(folder)
            if figures is None or name not in figures:
                raise MeasureError(f"{folder}: no figure {name}, so the sample failed")
            found.setdefault(corner, []).append(figures[name])
    if not found:
        raise MeasureError(f"{spec}: no mismatch samples of {bench}")
    return found


def spread_table(spec, bench, name, config=CONFIG):
    found = sample_figures(spec, bench, name, config)
    body = []
    for corner, values in found.items():
        deviation = f"{statistics.stdev(values):.3g}" if len(values) > 1 else "none"
        body.append([corner, str(len(values)), f"{min(values):.4g}", f"{statistics.fmean(values):.4g}",
                     f"{max(values):.4g}", deviation])
    return list_table(["Corner", "Samples", "Least", "Mean", "Greatest", "Standard deviation"], body)


def figures_table(spec, bench, names, config=CONFIG):
    found = bench_figures(spec, bench, config)
    corners = list(found)
    body = [[name] + [f"{found[corner][name]:.4g}" if name in found[corner] else "none" for corner in corners]
            for name in names]
    return list_table(["Figure"] + corners, body)


def corner_supplies(config=CONFIG):
    config = Path(config)
    document = tomllib.loads(config.read_text())
    documents = [tomllib.loads((config.parents[1] / document["include"]).read_text())] if "include" in document else []
    return {corner["name"]: corner["vdd"] for item in documents + [document] for corner in item.get("corner", [])}


def bands_table(spec, config=CONFIG):
    found = bench_figures(spec, "bands", config)
    supplies = corner_supplies(config)
    corners = list(found)
    body = []
    for code in range(8):
        cells = [str(code)]
        for corner in corners:
            low, high = found[corner].get(f"f_c{code}_lo_ghz"), found[corner].get(f"f_c{code}_hi_ghz")
            if low is None or high is None:
                cells.append("none")
                continue
            span = (high - low) * 1e3
            cells.append(f"{low:.3f} to {high:.3f} ({span / supplies[corner]:.0f} MHz/V)")
        body.append(cells)
    return list_table(["Code"] + corners, body)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hoylc.tables", description=__doc__.split("\n")[0])
    parser.add_argument("table", choices=["rows", "figures", "bands", "spread"])
    parser.add_argument("path", help="values.csv for rows, the run's spec folder otherwise")
    parser.add_argument("bench", nargs="?")
    parser.add_argument("names", nargs="*")
    parser.add_argument("--config", default=str(CONFIG))
    arguments = parser.parse_args(argv)
    try:
        if arguments.table == "rows":
            print(table(arguments.path, arguments.config))
        elif arguments.table == "bands":
            print(bands_table(arguments.path, arguments.config))
        elif arguments.table == "spread":
            if not arguments.bench or len(arguments.names) != 1:
                raise MeasureError("spread needs a bench and one figure name")
            print(spread_table(arguments.path, arguments.bench, arguments.names[0], arguments.config))
        else:
            if not arguments.bench or not arguments.names:
                raise MeasureError("figures needs a bench and at least one figure name")
            print(figures_table(arguments.path, arguments.bench, arguments.names, arguments.config))
    except MeasureError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
