#!/usr/bin/env python3
# ==============================================================================
# opp_slew.py  table of the largest VIN slew that does not trip
# ==============================================================================
"""Collect the opp_slew runs of one signoff sim into a CSV.

Usage: opp_slew.py RUNS --out CSV [--sheet RST --commit HASH]. RUNS is the
bench's folder of the run (spec/opp_slew), with one folder for each corner
and mode. With --sheet the table is also written into the datasheet between
its slew markers. Any run without its figures ends with a message on stderr
and exit status 1.
"""

import argparse
import csv
import pathlib
import re
import sys

from tables import TableError, read_figures, replace_block

# signoff names each run CORNER_mode_VALUE, with the value as a float (tt_mode_1.0)
FOLDER = re.compile(r"(?P<corner>\w+?)_mode_(?P<mode>[01])(?:\.0)?$")
MODES = {0: "over-current", 1: "over-power"}
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
COLUMNS = ["corner", "mode", "largest_slew_v_per_us", "trip_slew_v_per_us"]
SHEET_BEGIN = ".. slew: written by scripts/opp_slew.py, do not edit"
SHEET_END = ".. end of slew"


def rows(runs):
    found = []
    for folder in sorted(pathlib.Path(runs).iterdir()):
        match = FOLDER.match(folder.name)
        if not folder.is_dir() or not match:
            continue
        figures = read_figures(folder / "post.log")
        for name in ("mode", "largest_slew_v_per_us", "tripped"):
            if name not in figures:
                raise TableError(f"{folder / 'post.log'}: no {name}")
        mode = int(match["mode"])
        if figures["mode"] != mode:
            raise TableError(f"{folder}: OPP {MODES[int(figures['mode'])]} in a run of mode {mode}")
        trip = f"{figures['trip_slew_v_per_us']:.4f}" if figures["tripped"] else ""
        if figures["tripped"] and "trip_slew_v_per_us" not in figures:
            raise TableError(f"{folder / 'post.log'}: tripped with no trip_slew_v_per_us")
        found.append({"corner": match["corner"], "mode": MODES[mode],
                      "largest_slew_v_per_us": f"{figures['largest_slew_v_per_us']:.4f}",
                      "trip_slew_v_per_us": trip})
    expected = {(corner, mode) for corner in CORNERS for mode in MODES.values()}
    missing = expected - {(row["corner"], row["mode"]) for row in found}
    if missing:
        raise TableError(f"{runs}: no run for {', '.join(f'{c} {m}' for c, m in sorted(missing))}")
    return sorted(found, key=lambda row: (CORNERS.index(row["corner"]), row["mode"]))


def sheet_block(table, commit):
    """RST table of the largest slew of each corner in both modes."""
    by_corner = {}
    for row in table:
        by_corner.setdefault(row["corner"], {})[row["mode"]] = row
    rule = "=======  ====================  ===================="
    lines = ["", f"From `make opp-slew` on commit {commit} (schematic blocks with the sense core",
             "and mirror extracted, nominal sample). Each entry is the fastest of the",
             "bench's VIN ramps from 3.0 to 3.6 V that did not set the latch, in V/us,",
             "with the first that did in parentheses.", "", rule,
             "Corner   OPP low (V/us)        OPP high (V/us)", rule]
    for corner in CORNERS:
        cells = []
        for mode in MODES.values():
            row = by_corner[corner][mode]
            trip = row["trip_slew_v_per_us"]
            text = f"{float(row['largest_slew_v_per_us']):.2f}"
            text += f" ({float(trip):.2f})" if trip else " (none tripped)"
            cells.append(f"{text:<20}")
        lines.append(f"{corner:<7}  {cells[0]}  {cells[1]}".rstrip())
    return lines + [rule, ""]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs")
    parser.add_argument("--out", required=True)
    parser.add_argument("--sheet", type=pathlib.Path)
    parser.add_argument("--commit")
    args = parser.parse_args(argv)
    if args.sheet and not args.commit:
        parser.error("--sheet needs --commit")
    try:
        table = rows(args.runs)
    except (TableError, OSError) as error:
        print(f"opp_slew: {error}", file=sys.stderr)
        return 1
    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    with out.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        writer.writerows(table)
    if args.sheet:
        try:
            text = replace_block(args.sheet.read_text(), sheet_block(table, args.commit),
                                 SHEET_BEGIN, SHEET_END, "datasheet")
        except (TableError, OSError) as error:
            print(f"opp_slew: {error}", file=sys.stderr)
            return 1
        args.sheet.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
