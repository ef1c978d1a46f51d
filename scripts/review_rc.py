#!/usr/bin/env python3
# ==============================================================================
# review_rc.py  drawn blocks' rows with wire resistance extracted
# ==============================================================================
"""Usage: review_rc.py [--commit SHA] [--work DIR] [--notes FILE] [--reuse]
                    CONFIG:BENCH:ROW [CONFIG:BENCH:ROW ...]

Each item's bench runs at every corner on a copy of its configuration with
parasitics = "rc", and the row's figures are written into the design notes
between the review-rc markers.
"""

import argparse
import csv
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
BEGIN = ".. review-rc: written by scripts/review_rc.py, do not edit"
END = ".. end of review-rc"
MD_BEGIN = "<!-- review-rc: written by scripts/review_rc.py, do not edit -->"
MD_END = "<!-- end of review-rc -->"
COLUMNS = ("row", "where", "value", "unit", "netlist")


class ReviewError(Exception):
    """An item, a configuration or a run that cannot give a trustworthy record."""


# ------------------------------------------------------------------------------
# Items and configurations
# ------------------------------------------------------------------------------

def parse_item(text):
    parts = text.split(":")
    if len(parts) != 3 or not all(parts):
        raise ReviewError(f"'{text}': an item is CONFIG:BENCH:ROW")
    return tuple(parts)


def rc_copy(text):
    """The configuration with every parasitics setting turned to "rc"."""
    data = tomllib.loads(text)
    if "library" not in data:
        raise ReviewError("the configuration has no [library] table")
    lines = []
    for line in text.splitlines():
        lines.append(re.sub(r'^(\s*parasitics\s*=\s*)"[^"]*"', r'\1"rc"', line))
    if "parasitics" not in data["library"]:
        header = lines.index("[library]")
        lines.insert(header + 1, 'parasitics = "rc"')
    copy = "\n".join(lines) + "\n"

    check = tomllib.loads(copy)
    settings = [check["library"]["parasitics"]]
    settings += [cell["parasitics"] for cell in check.get("cell", []) if "parasitics" in cell]
    if set(settings) != {"rc"}:
        raise ReviewError("parasitics could not be set to rc")
    return copy


def load(config, root=ROOT):
    """A configuration's tables, with the rows and corners of its include."""
    path = root / config
    if not path.exists():
        raise ReviewError(f"{config}: missing")
    data = tomllib.loads(path.read_text())
    specs, corners = [], []
    if data.get("include"):
        included = load(data["include"], root)
        specs, corners = included["spec"], included["corner"]
    return {"text": path.read_text(),
            "spec": specs + data.get("spec", []),
            "corner": corners + [corner["name"] for corner in data.get("corner", [])]}


def limits(specs, row):
    for spec in specs:
        if spec.get("name") == row:
            if "min" not in spec and "max" not in spec:
                raise ReviewError(f"row {row} has no limit")
            return spec.get("min"), spec.get("max"), spec.get("unit", "")
    raise ReviewError(f"no row {row} in the configuration")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def read_figures(path, row):
    """(where, value, unit) of every figure of one row in a run's values.csv."""
    path = pathlib.Path(path)
    if not path.exists():
        raise ReviewError(f"{path}: missing")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not set(COLUMNS) <= set(reader.fieldnames):
            raise ReviewError(f"{path}: the header is not {','.join(COLUMNS)}")
        figures = []
        for number, entry in enumerate(reader, start=2):
            if None in entry.values() or None in entry:
                raise ReviewError(f"{path}:{number}: wrong number of fields")
            if entry["row"] != row:
                continue
            try:
                value = float(entry["value"])
            except ValueError:
                raise ReviewError(f"{path}:{number}: '{entry['value']}' is no number") from None
            if value != value:
                raise ReviewError(f"{path}:{number}: the figure is nan")
            figures.append((entry["where"], value, entry["unit"]))
    return figures


def met(value, low, high):
    return (low is None or value >= low) and (high is None or value <= high)


def limit_text(low, high, unit):
    unit = f" {unit}" if unit else ""
    if low is not None and high is not None:
        return f"{low:g} to {high:g}{unit}"
    if low is not None:
        return f"at least {low:g}{unit}"
    return f"at most {high:g}{unit}"


def records(config, row, figures, corners, low, high, unit):
    """One record a corner, in the configuration's order; a corner without a figure is missed."""
    found = []
    for corner in corners:
        mine = [f for f in figures if f[0].split()[0] == corner]
        if not mine:
            found.append((config, row, corner, None, "", limit_text(low, high, unit), False))
        for where, value, figure_unit in mine:
            found.append((config, row, where, value, figure_unit,
                          limit_text(low, high, unit), met(value, low, high)))
    return found


# ------------------------------------------------------------------------------
# Design notes
# ------------------------------------------------------------------------------

def table_rows(entries):
    """Configuration, extraction, row, corner, figure, limit and status of each entry."""
    for config, row, where, value, unit, limit, good in entries:
        figure = "no figure" if value is None else f"{value:.4g} {unit}".strip()
        yield config, "rc", row, where, figure, limit, "met" if good else "missed"


def markdown_block(entries, commit):
    lines = [
        MD_BEGIN,
        f"Run of commit {commit} by `make review-rc`, with Magic's resistance and capacitance",
        "extraction (parasitics = \"rc\") of each drawn block at every corner of its own configuration.",
        "",
        "| Configuration | Extraction | Row | Corner | Figure | Limit | Status |",
        "|---|---|---|---|---|---|---|",
    ]
    lines += ["| " + " | ".join(cells) + " |" for cells in table_rows(entries)]
    lines.append(MD_END)
    return "\n".join(lines)


def block(entries, commit):
    lines = [
        BEGIN,
        "",
        f"Run of commit {commit} by `make review-rc`.",
        "Each row's bench ran at every corner of its configuration on a copy with",
        "parasitics = \"rc\" (Magic's resistance and capacitance extraction of the",
        "drawn block, inside the schematics of the other blocks), written under",
        "build/review-rc.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Configuration",
        "     - Extraction",
        "     - Row",
        "     - Corner",
        "     - Figure",
        "     - Limit",
        "     - Status",
    ]
    for cells in table_rows(entries):
        lines += [f"   * - {cells[0]}", *(f"     - {cell}" for cell in cells[1:])]
    lines += ["", END]
    return "\n".join(lines)


def replace_block(text, new, begin=BEGIN, end_marker=END):
    if text.count(begin) != 1 or text.count(end_marker) != 1 or text.index(begin) > text.index(end_marker):
        raise ReviewError("the notes need one pair of review-rc markers")
    start = text.index(begin)
    end = text.index(end_marker) + len(end_marker)
    return text[:start] + new + text[end:]


def commit_name(notes):
    """Short commit, marked when tracked files other than the notes files differ from it."""
    short = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                           capture_output=True, text=True, check=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                             cwd=ROOT, capture_output=True, text=True, check=True).stdout
    paths = [line[3:] for line in changed.splitlines()]
    if any(path not in [str(one) for one in notes] for path in paths):
        return f"{short} with uncommitted changes"
    return short


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def review(item, work, reuse, root=ROOT):
    config, bench, row = parse_item(item)
    data = load(config, root)
    low, high, unit = limits(data["spec"], row)
    if not data["corner"]:
        raise ReviewError(f"{config}: no corners")

    stem = pathlib.Path(config).stem
    copy = work / f"{stem}_rc.toml"
    out = work / f"{stem}.{bench}"
    if not reuse:
        work.mkdir(parents=True, exist_ok=True)
        copy.write_text(rc_copy(data["text"]))
        # signoff sim exits non-zero on a missed row; its values.csv is read anyway
        subprocess.run(["signoff", "sim", str(copy), bench, "--samples", "0", "-j", "1",
                        "--out", str(out)], cwd=root, check=False)
    figures = read_figures(out / "spec" / "values.csv", row)
    return records(config, row, figures, data["corner"], low, high, unit)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("items", nargs="+", metavar="CONFIG:BENCH:ROW")
    parser.add_argument("--work", default="build/review-rc")
    parser.add_argument("--notes", action="append",
                        help="rst or md file with the markers (default doc/design_notes.rst), repeatable")
    parser.add_argument("--commit")
    parser.add_argument("--reuse", action="store_true", help="read the last runs in --work")
    parser.add_argument("--root", default=str(ROOT), help=argparse.SUPPRESS)
    args = parser.parse_args(argv)

    root = pathlib.Path(args.root)
    work = root / args.work
    names = args.notes or ["doc/design_notes.rst"]
    try:
        entries = []
        for item in args.items:
            entries += review(item, work, args.reuse, root)
        commit = args.commit or commit_name(names)
        for name in names:
            notes = root / name
            if notes.suffix == ".md":
                text = replace_block(notes.read_text(), markdown_block(entries, commit), MD_BEGIN, MD_END)
            else:
                text = replace_block(notes.read_text(), block(entries, commit))
            notes.write_text(text)
    except ReviewError as error:
        print(f"review_rc: {error}", file=sys.stderr)
        return 2

    missed = 0
    for config, row, where, value, unit, limit, good in entries:
        figure = "no figure" if value is None else f"{value:g} {unit}"
        print(f"{config} {row} {where}: {figure} ({limit}) {'met' if good else 'MISSED'}")
        missed += not good
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
