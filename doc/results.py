"""Results tables of a sign-off run, written into the datasheet between its results markers."""
import argparse
import csv
import re
import statistics
import sys
import tomllib
from pathlib import Path

BEGIN = "<!-- {name}: written by doc/results.py, do not edit -->"
END = "<!-- end of {name} -->"
CORNERS = ("tt", "ss", "ff")
SOURCE = {"schematic": "schematic", "layout": "extracted", "extracted": "extracted", "model": "model"}
# Rows whose figure is not a transistor simulation of the named netlist.
ROW_SOURCE = {"jitter": "model (estimate) on block runs", "model_agreement": "model against transistors",
              "logic_bench": "RTL (Icarus)", "logic_reset": "RTL (Icarus)", "flow_setup": "routed design",
              "flow_hold": "routed design", "flow_violations": "routed design"}


def read_values(run):
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise SystemExit(f"results: no {path}")
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    if not rows or not {"row", "where", "value", "unit", "netlist"} <= set(rows[0]):
        raise SystemExit(f"results: {path} has no rows or not the columns row, where, value, unit, netlist")
    return rows


def figures_of(folder):
    """name = value lines of a post log, run log or command log."""
    figures = {}
    for log in ("post.log", "run.log", "command.log"):
        path = folder / log
        if path.is_file():
            for name, value in re.findall(r"^(\w+) = (\S+)$", path.read_text(errors="replace"), re.M):
                figures[name] = value
    return figures


def read_limits(path):
    """Limit of each row, as the locked limits file words it."""
    limits = {}
    for row in tomllib.loads(path.read_text()).get("spec", []):
        bounds = [f"at least {row['min']:g}" if "min" in row else "", f"at most {row['max']:g}" if "max" in row else ""]
        limits[row["name"]] = ", ".join(bound for bound in bounds if bound) + (" (stretch)" if row.get("stretch") else "")
    return limits


# ROWS AT EACH CORNER
def drawn_cells(run):
    """Cells that the run extracted from their layout (signoff keeps a folder for each)."""
    folder = run / "cells"
    return sorted(path.name for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else []


def source_of(name, row, drawn):
    """Where a row's figure comes from. A run with drawn cells simulates them extracted
    beside the schematics of the rest, which values.csv still calls schematic."""
    source = SOURCE.get(row["netlist"], row["netlist"])
    if drawn and row["netlist"] == "schematic":
        source = f"extracted {' and '.join(drawn)}, other cells schematic"
    if name in ROW_SOURCE:
        return f"{ROW_SOURCE[name]} ({source})" if name in ("jitter", "model_agreement") else ROW_SOURCE[name]
    return source


def row_table(rows, label, limits, drawn=()):
    order = list(dict.fromkeys(row["row"] for row in rows))
    lines = [f"| row | tt | ss | ff | limit | unit | netlist |", "|---|---|---|---|---|---|---|"]
    for name in order:
        cells, sources, unit = {}, set(), ""
        for row in rows:
            if row["row"] == name:
                sources.add(source_of(name, row, drawn))
                unit = row["unit"]
                if row["where"] in CORNERS:
                    cells[row["where"]] = f"{float(row['value']):.4g}"
        samples = [float(row["value"]) for row in rows if row["row"] == name and "sample" in row["where"]]
        if samples:
            cells["tt"] = f"{max(samples):.4g} (worst of {len(samples)} samples)"
        if not cells:
            continue
        lines.append(f"| {name} | " + " | ".join(cells.get(corner, "") for corner in CORNERS)
                     + f" | {limits.get(name, '')} | {unit} | {', '.join(sorted(sources))} |")
    return [f"From {label}."] + [""] + lines


# MISMATCH SAMPLES
def sample_table(run):
    folders = sorted((run / "spec" / "convert").glob("tt_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not folders:
        return []
    lines = ["| sample | LSB (ps) | offset (ps) | trim | INL (LSB) | DNL (LSB) |", "|---|---|---|---|---|---|"]
    inl, offset, lsb = [], [], []
    for folder in folders:
        figures = figures_of(folder)
        seed = folder.name.rsplit("_", 1)[1]
        try:
            values = [float(figures[name]) for name in ("lsb_ps", "offset_ps", "trim", "inl_lsb", "dnl_lsb")]
        except KeyError:
            lines.append(f"| {seed} | no figures | | | | |")
            continue
        lsb.append(values[0])
        offset.append(values[1])
        inl.append(values[3])
        lines.append(f"| {seed} | {values[0]:.2f} | {values[1]:.1f} | {values[2]:.0f} | {values[3]:.2f} | {values[4]:.2f} |")
    if len(inl) > 1:
        lines += ["", f"Over {len(inl)} samples: INL worst {max(inl):.2f} LSB and median {statistics.median(inl):.2f} LSB, "
                  f"offset sigma {statistics.stdev(offset):.1f} ps, LSB {min(lsb):.2f} ps to {max(lsb):.2f} ps."]
    return lines


# CPU TIME OF EACH BENCH
def cost_table(runs):
    """CPU time of every run, from ngspice's analysis time in the run's log or a command bench's cpu_s line."""
    lines = ["| configuration | bench | runs | CPU time of one run (s) | median (s) |", "|---|---|---|---|---|"]
    for run in runs:
        benches = {}
        for folder in sorted(path for path in run.glob("**/spec/*/*") if path.is_dir()):
            time = None
            for log, pattern in (("run.log", r"Total analysis time \(seconds\) = (\S+)"), ("command.log", r"^cpu_s = (\S+)$")):
                if (folder / log).is_file():
                    found = re.findall(pattern, (folder / log).read_text(errors="replace"), re.M)
                    time = float(found[-1]) if found else None
            bench = folder.parent.name + (" (planted faults)" if folder.relative_to(run).parts[0] != "spec" else "")
            benches.setdefault(bench, []).append(time)
        for bench, times in sorted(benches.items()):
            known = [time for time in times if time is not None]
            missing = len(times) - len(known)
            spread = "not in the logs"
            if known:
                spread = f"{min(known):.0f}" if len(known) == 1 else f"{min(known):.0f} to {max(known):.0f}"
            if missing and known:
                spread += f" ({missing} logs without a time)"
            median = f"{statistics.median(known):.0f}" if known else ""
            lines.append(f"| {run.name} | {bench} | {len(times)} | {spread} | {median} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/results.py")
    parser.add_argument("--run", type=Path, default=Path("build/signoff/eistak"))
    parser.add_argument("--label", required=True, help="the run that made the figures, as the datasheet names it")
    parser.add_argument("--datasheet", type=Path, default=Path("doc/datasheet.md"))
    parser.add_argument("--limits", type=Path, default=Path("signoff/eistak.limits.toml"))
    parser.add_argument("--marker", default="results", help="name in the markers around the table")
    parser.add_argument("--cost", action="store_true", help="the CPU time of each bench of the runs in place of the rows")
    parser.add_argument("--with", dest="others", type=Path, nargs="*", default=[], help="more runs for the CPU time")
    arguments = parser.parse_args(argv)
    begin, end = BEGIN.format(name=arguments.marker), END.format(name=arguments.marker)
    if arguments.cost:
        body = [f"From {arguments.label}.", ""] + cost_table([arguments.run, *arguments.others])
    else:
        body = (row_table(read_values(arguments.run), arguments.label, read_limits(arguments.limits),
                          drawn_cells(arguments.run))
                + [""] + sample_table(arguments.run))
    text = "\n".join([begin, ""] + body + ["", end])
    sheet = arguments.datasheet.read_text()
    if begin not in sheet or end not in sheet:
        raise SystemExit(f"results: {arguments.datasheet} has no {arguments.marker} markers")
    head, rest = sheet.split(begin, 1)
    arguments.datasheet.write_text(head + text + rest.split(end, 1)[1])
    return 0


if __name__ == "__main__":
    sys.exit(main())
