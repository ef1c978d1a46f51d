#!/usr/bin/env python3
# ==============================================================================
# tables.py  results tables of the README and datasheet from a run
# ==============================================================================
"""Write the results tables from one run's spec/values.csv.

Usage: tables.py VALUES_CSV --config signoff/shemon.toml --commit SHA
                 --command "signoff run signoff/shemon.toml" [--table TABLE_MD]
                 [--readme README.md] [--run-seconds N] [--datasheet DATASHEET_RST]

Each row of the configuration gets its limit, its worst figure over every
corner and sample of the run (or the mean less and plus 3 sigma for a
statistic row), where
that figure came from, and the netlist it was simulated on. signoff labels a
run "schematic" unless every block is drawn, so the cells that the
configuration gives a layout are named as extracted beside that label. The status is the
sign-off's own words from the run's table.md. The table replaces the text
between the two marker lines of the README. With --datasheet, the
electrical characteristics of the datasheet are written the same way, and the
README is left alone unless --readme is also given.
"""

import argparse
import csv
import math
import pathlib
import sys
import tomllib

BEGIN = "<!-- results: written by scripts/tables.py, do not edit -->"
END = "<!-- end of results -->"
TIMES_BEGIN = "<!-- times: written by scripts/tables.py, do not edit -->"
TIMES_END = "<!-- end of times -->"
SHEET_BEGIN = ".. electrical characteristics: written by scripts/tables.py, do not edit"
SHEET_END = ".. end of electrical characteristics"

# Benches whose figures are not from the transistors
SOURCES = {
    "model_check":     "Verilog-A model against the extracted core",
    "sequencer_tb":    "sequencer RTL in Icarus",
    "sequencer_reset": "sequencer RTL in Icarus",
    "sequencer_flow":  "sequencer routed in standard cells",
}


# Figures that a bench prints beside a row's figure to name the operating point
# behind it: {row figure: (load in mA, 1 if the switch was saturated)}
POINT_FIGURES = {
    "sense_loop.phase_margin_deg": ("phase_margin_load_ma", "phase_margin_saturated"),
    "sense_loop.gain_margin_db":   ("gain_margin_load_ma", "gain_margin_saturated"),
}
SWITCH_STATE = {0: "switch on", 1: "saturated"}


class TableError(Exception):
    """The run's files cannot give a trustworthy table."""


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def read_rows(config):
    """[[spec]] rows of a configuration and of the files it includes, in order."""
    config = pathlib.Path(config)
    root = config.parent.parent
    data = tomllib.loads(config.read_text())
    rows = []
    include = data.get("include")
    if include:
        rows += read_rows_file(root / include)
    rows += data.get("spec", [])
    if not rows:
        raise TableError(f"{config}: no [[spec]] rows")
    return rows


def read_rows_file(path):
    if not path.exists():
        raise TableError(f"{path}: missing")
    return tomllib.loads(path.read_text()).get("spec", [])


def read_drawn(config):
    """Cells that the configuration simulates from their extracted layout."""
    data = tomllib.loads(pathlib.Path(config).read_text())
    return [cell["name"] for cell in data.get("cell", []) if cell.get("layout")]


def read_values(path):
    """{row: [(where, value, unit, netlist)]} from a values.csv."""
    path = pathlib.Path(path)
    if not path.exists():
        raise TableError(f"{path}: missing")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise TableError(f"{path}: unexpected header {header}")
        for number, fields in enumerate(reader, start=2):
            if len(fields) != 5:
                raise TableError(f"{path}:{number}: {len(fields)} fields where 5 were expected")
            row, where, text, unit, netlist = fields
            try:
                value = float(text)
            except ValueError:
                raise TableError(f"{path}:{number}: unreadable value '{text}'") from None
            if not math.isfinite(value):
                raise TableError(f"{path}:{number}: non-finite value")
            values.setdefault(row, []).append((where, value, unit, netlist))
    if not values:
        raise TableError(f"{path}: no values")
    return values


def read_status(path):
    """Status of each row of a run's table.md, in the order of the rows."""
    if path is None:
        return []
    path = pathlib.Path(path)
    if not path.exists():
        raise TableError(f"{path}: missing")
    status = []
    for line in path.read_text().splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) >= 8 and cells[0] not in ("Row", "---"):
            status.append(cells[-1])
    return status


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def worst(spec, entries):
    """The entry farthest towards or past the row's limits."""
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        centre, half = (low + high) / 2, (high - low) / 2
        return max(entries, key=lambda entry: abs(entry[1] - centre) / half)
    if high is not None:
        return max(entries, key=lambda entry: entry[1])
    if low is not None:
        return min(entries, key=lambda entry: entry[1])
    raise TableError(f"row {spec['name']} has no limit")


def limit_text(spec):
    unit = spec.get("unit", "")
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g} {unit}".strip()
    if high is not None:
        return f"at most {high:g} {unit}".strip()
    return f"at least {low:g} {unit}".strip()


def read_figures(path):
    """{name: value} of the 'name = number' lines of a run's post.log."""
    path = pathlib.Path(path)
    if not path.exists():
        raise TableError(f"{path}: missing")
    figures = {}
    for line in path.read_text().splitlines():
        name, sep, text = line.partition(" = ")
        if not sep:
            continue
        try:
            figures[name.strip()] = float(text)
        except ValueError:
            raise TableError(f"{path}: unreadable value in '{line}'") from None
    return figures


def point_text(spec, where, runs):
    """', saturated at 20 mA' for a row whose bench names its point, else ''."""
    names = POINT_FIGURES.get(spec.get("figure", ""))
    if names is None:
        return ""
    if runs is None:
        raise TableError(f"row {spec['name']} names its point from the run's folders, and none was given")
    bench = spec["figure"].split(".")[0]
    folder = pathlib.Path(runs) / bench / where.replace(" ", "_").replace("=", "_")
    figures = read_figures(folder / "post.log")
    load, state = names
    for name in names:
        if name not in figures or not math.isfinite(figures[name]):
            raise TableError(f"{folder / 'post.log'}: no {name}")
    if figures[state] not in SWITCH_STATE:
        raise TableError(f"{folder / 'post.log'}: {state} = {figures[state]:g}, neither 0 nor 1")
    return f", {SWITCH_STATE[figures[state]]} at {figures[load]:g} mA"


def figure_text(spec, entries, runs=None):
    unit = spec.get("unit", "")
    netlists = sorted({entry[3] for entry in entries})
    if spec.get("statistic"):
        # the run gives the statistic's bounds (mean less and plus 3 sigma)
        numbers = [entry[1] for entry in entries]
        text = f"{min(numbers):.4g} to {max(numbers):.4g} {unit}"
        return text.strip(), entries[0][0], netlists
    where, value, _, _ = worst(spec, entries)
    corners = len(entries)
    place = f"{where}{point_text(spec, where, runs)}"
    return f"{value:.4g} {unit}".strip(), f"{place} (worst of {corners})", netlists


def netlist_text(netlists, drawn):
    text = ", ".join(netlists)
    if drawn:
        text += f" ({', '.join(drawn)} extracted)"
    return text


def table(rows, values, status, drawn=(), runs=None):
    if status and len(status) != len(rows):
        raise TableError(f"the run's table has {len(status)} rows and the configuration {len(rows)}")
    lines = ["| Row | Limit | Figure | Where | Netlist | Status |", "|---|---|---|---|---|---|"]
    for index, spec in enumerate(rows):
        name = spec["name"]
        entries = values.get(name)
        state = status[index] if status else ""
        if not entries:
            lines.append(f"| {name} | {limit_text(spec)} | no figure | | | {state or 'not measured'} |")
            continue
        figure, where, netlists = figure_text(spec, entries, runs)
        lines.append(f"| {name} | {limit_text(spec)} | {figure} | {where} | "
                     f"{netlist_text(netlists, drawn)} | {state} |")
    return lines


def replace_block(text, block, begin=BEGIN, end=END, document="README"):
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise TableError(f"the {document} does not hold the two marker lines once each, in order")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return head + begin + "\n" + "\n".join(block) + "\n" + end + tail


# ------------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------------

def source_text(spec, netlists, drawn):
    """Whether a row's figure comes from the model, the logic or the transistors."""
    bench = spec["figure"].split(".")[0]
    if bench in SOURCES:
        return SOURCES[bench]
    if netlists == ["extracted"]:
        return "extracted"
    if drawn:
        cells = " and ".join(name.replace("_", " ") for name in drawn)
        return f"extracted {cells}, other blocks schematic"
    return ", ".join(netlists)


def sheet_block(rows, values, status, drawn, command, commit, source, runs=None):
    """The electrical characteristics as an RST list table."""
    lines = [f"Generated by scripts/tables.py from ``{source}`` of the run ``{command}``",
             f"on commit {commit}.", "",
             ".. list-table::", "   :header-rows: 1", "   :widths: 30 14 14 18 16 8", "",
             "   * - Parameter", "     - Limit", "     - Figure", "     - Where",
             "     - Source", "     - Status"]
    if status and len(status) != len(rows):
        raise TableError(f"the run's table has {len(status)} rows and the configuration {len(rows)}")
    for index, spec in enumerate(rows):
        entries = values.get(spec["name"])
        state = status[index] if status else ""
        if entries:
            figure, where, netlists = figure_text(spec, entries, runs)
            origin = source_text(spec, netlists, drawn)
        else:
            figure, where, origin, state = "no figure", "", "", state or "not measured"
        about = spec.get("about", spec["name"])
        lines += [f"   * - {about[:1].upper() + about[1:]} ({spec['name']})", f"     - {limit_text(spec)}",
                  f"     - {figure}", f"     - {where}", f"     - {origin}", f"     - {state}"]
    return [line.rstrip() for line in lines]


# ------------------------------------------------------------------------------
# Run times
# ------------------------------------------------------------------------------

def bench_seconds(spec_folder, corner="tt"):
    """{bench: seconds} of each bench's run at the corner, from its files' times.

    A run's deck (header.spice for a command bench) is written when it starts
    and its post.log (command.log) when it ends, so the difference is the
    run's time under the load of the whole sign-off.
    """
    spec_folder = pathlib.Path(spec_folder)
    runs = []
    for bench in sorted(path for path in spec_folder.iterdir() if path.is_dir()):
        found = sorted(path for path in bench.glob(f"{corner}*")
                       if path.name == corner or (path.name.startswith(corner + "_")
                                                  and "_sample_" not in path.name))
        runs += found[:1]
    if not runs:
        raise TableError(f"{spec_folder}: no runs at {corner}")
    seconds = {}
    for run in runs:
        command = (run / "command.log").exists()
        deck = run / ("header.spice" if command else "run.sp")
        if not deck.exists():
            raise TableError(f"{deck}: missing")
        ends = [run / "command.log"] if command else [run / "post.log", run / "run.log"]
        end = next((path for path in ends if path.exists()), None)
        if end is None:
            raise TableError(f"{run}: neither post.log nor run.log")
        seconds[run.parent.name] = end.stat().st_mtime - deck.stat().st_mtime
    if all(value < 1.0 for value in seconds.values()):
        # A copy made without keeping file times gives every run about 0 s
        raise TableError(f"{spec_folder}: every run at {corner} took under 1 s by its files' "
                         "times, so the times were lost (copy the run with cp -a)")
    return seconds


def times_block(seconds, run_seconds):
    lines = [f"The sign-off run took {run_seconds / 60:.1f} minutes ({run_seconds:.0f} s) on 8 cores. One run of "
             "each bench at tt took, under the load of that run:", "",
             "| Bench | Minutes at tt |", "|---|---|"]
    for bench, value in sorted(seconds.items()):
        lines.append(f"| {bench} | {value / 60:.1f} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values")
    parser.add_argument("--config", required=True)
    parser.add_argument("--commit", required=True)
    parser.add_argument("--command", required=True)
    parser.add_argument("--table")
    parser.add_argument("--readme")
    parser.add_argument("--datasheet", help="RST file whose electrical characteristics are written")
    parser.add_argument("--run-seconds", type=float, help="time of the sign-off run, for the times table")
    args = parser.parse_args(argv)
    if args.readme is None and args.datasheet is None:
        args.readme = "README.md"
    try:
        rows = read_rows(args.config)
        values = read_values(args.values)
        status = read_status(args.table)
        drawn = read_drawn(args.config)
        runs = pathlib.Path(args.values).parent
        if args.readme:
            block = [f"Run: `{args.command}` on commit {args.commit}.", ""]
            block += table(rows, values, status, drawn, runs)
            readme = pathlib.Path(args.readme)
            text = replace_block(readme.read_text(), block)
            if args.run_seconds is not None:
                seconds = bench_seconds(pathlib.Path(args.values).parent)
                text = replace_block(text, times_block(seconds, args.run_seconds), TIMES_BEGIN, TIMES_END)
            readme.write_text(text)
        if args.datasheet:
            sheet = pathlib.Path(args.datasheet)
            block = [""] + sheet_block(rows, values, status, drawn, args.command, args.commit,
                                       args.values, runs) + [""]
            sheet.write_text(replace_block(sheet.read_text(), block, SHEET_BEGIN, SHEET_END, "datasheet"))
    except (TableError, tomllib.TOMLDecodeError, KeyError, OSError) as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
