#!/usr/bin/env python3
# ==============================================================================
# sim_profile.py  ngspice cost of each bench phase, from rusage
# ==============================================================================
"""Usage:
  sim_profile.py measure RUN_DIR --bench NAME --spiceinit DIR --out JSON
  sim_profile.py notes --record LABEL=FOLDER [--record ...] --notes FILE

measure reruns one signoff run folder (run.sp and cells.spice) with ngspice's
rusage after every analysis, and again cut at the phase boundaries of the
first transient, and writes each phase's core-seconds, Newton iterations and
time points. A phase's figures are the difference of two cumulative runs, so
each run is deterministic and none is paused. notes writes the records of
the folders given into the design notes between their markers."""

import argparse
import json
import os
import pathlib
import re
import shutil
import subprocess
import sys

BEGIN = ".. profile: written by scripts/sim_profile.py, do not edit"
END = ".. end of profile"
US = 1e-6

# Boundaries of the first transient of each bench: (end time, phase name);
# None is the end of the analysis.
PHASES = {
    "trip_dc":   [(12 * US, "power-up"), (90 * US, "turn-on and soft start"), (None, "load ramp to the trip")],
    "sense_dc":  [(12 * US, "power-up"), (90 * US, "turn-on and soft start"), (None, "load staircase")],
    "sense_pin": [(12 * US, "power-up"), (90 * US, "turn-on and soft start"), (None, "load and pin steps")],
    "trip_step": [(12 * US, "power-up"), (90 * US, "turn-on and soft start"), (None, "load step and trip")],
    "test_trip": [(12 * US, "power-up"), (95 * US, "turn-on and soft start"), (242 * US, "trip search"),
                  (None, "restart and load ramp to the trip")],
    "channel":   [(20 * US, "power-up"), (100 * US, "turn-on and soft start"), (None, "main sequence")],
}
ANALYSIS = re.compile(r"^\s*(tran|op|ac|dc|noise)\b", re.I)
RUSAGE = "rusage time totiter tranpoints"


class ProfileError(Exception):
    pass


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def control_bounds(lines):
    start = next((k for k, line in enumerate(lines) if line.strip().lower() == ".control"), None)
    stop = next((k for k, line in enumerate(lines) if line.strip().lower() == ".endc"), None)
    if start is None or stop is None or stop < start:
        raise ProfileError("the deck has no .control section")
    return start, stop


def with_rusage(text):
    """The deck with a rusage report after every analysis of its control section."""
    lines = text.splitlines()
    start, stop = control_bounds(lines)
    out = []
    for k, line in enumerate(lines):
        out.append(line)
        if start < k < stop and ANALYSIS.match(line):
            out.append(RUSAGE)
    return "\n".join(out) + "\n"


def restarts(text):
    """For each analysis of the control section, whether a 'reset' comes before it since the last one."""
    lines = text.splitlines()
    start, stop = control_bounds(lines)
    found, pending = [], False
    for line in lines[start + 1:stop]:
        if line.strip().lower() == "reset":
            pending = True
        elif ANALYSIS.match(line):
            found.append(pending)
            pending = False
    return found


def cut_at(text, end):
    """The deck's first transient stopped at END, with nothing after it."""
    lines = text.splitlines()
    start, stop = control_bounds(lines)
    for k in range(start + 1, stop):
        words = lines[k].split()
        if words and words[0].lower() == "tran":
            if len(words) < 3:
                raise ProfileError(f"cannot read the transient '{lines[k]}'")
            words[2] = f"{end:.6g}"
            return "\n".join(lines[:k] + [" ".join(words), RUSAGE] + lines[stop:]) + "\n"
    raise ProfileError("the deck has no transient to cut")


def reports(output):
    """Cumulative (seconds, iterations, points) of each rusage report, in order."""
    found = []
    pattern = re.compile(r"Total analysis time \(seconds\) = (\S+)\s*?\n(?:\s*\n)*\s*Total iterations = (\d+)"
                         r"\s*?\n(?:\s*\n)*\s*Transient timepoints = (\d+)")
    for match in pattern.finditer(output):
        found.append((float(match.group(1)), int(match.group(2)), int(match.group(3))))
    return found


def run(folder, deck_text, name, spiceinit):
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(pathlib.Path(spiceinit).resolve()), PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                            env=environment)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    text = result.stdout + result.stderr
    if stopped(text):
        raise ProfileError(f"{deck}: ngspice stopped, see {name}.log")
    return reports(text)


def stopped(output):
    """Whether ngspice's output tells of a run that stopped or ran without its co-simulation."""
    return bool(re.search(r"[Tt]imestep too small|simulation\(s\) aborted|^Error|Unable to open input file"
                          r"|mismatched XSPICE/co-simulator", output, re.M))


def run_files(source, deck_text):
    """Files of a signoff run folder that its deck needs: the cells and what it names as ./NAME."""
    return sorted(path for path in source.iterdir()
                  if path.is_file() and (path.name == "cells.spice" or f"./{path.name}" in deck_text))


# ------------------------------------------------------------------------------
# Phases
# ------------------------------------------------------------------------------
def phases(bench, whole, cuts, reset=None):
    """Phase rows from the whole run's reports and the cumulative reports of the cut runs.
    reset tells, for each analysis, whether ngspice's counts were started again before it."""
    if not whole:
        raise ProfileError("the whole run gave no rusage report")
    rows, before = [], (0.0, 0, 0)
    boundaries = PHASES.get(bench, [])
    first = whole[0]
    if boundaries:
        if len(cuts) != len(boundaries) - 1:
            raise ProfileError(f"{len(cuts)} cut runs for {len(boundaries)} phases")
        for (end, name), cumulative in zip(boundaries, [*cuts, first]):
            rows.append(delta(name, cumulative, before))
            before = cumulative
    else:
        rows.append(delta("analysis 1", first, before))
    # An analysis inside a loop reports once for each pass, so the deck's
    # analysis lines can be fewer than the reports. Counts then only grow,
    # unless a reset restarted them, which such a deck cannot place.
    if reset is None or (len(reset) != len(whole) and not any(reset)):
        reset = [False] * len(whole)
    elif len(reset) != len(whole):
        raise ProfileError(f"{len(whole)} rusage reports for {len(reset)} analyses with a reset among them")
    for k in range(1, len(whole)):
        rows.append(delta(f"analysis {k + 1}", whole[k], (0.0, 0, 0) if reset[k] else whole[k - 1]))
    return rows


def delta(name, after, before):
    seconds, iterations, points = (a - b for a, b in zip(after, before))
    if seconds < -0.05 or iterations < 0 or points < 0:
        raise ProfileError(f"{name}: a cumulative report went down ({after} after {before})")
    return {"phase": name, "seconds": max(seconds, 0.0), "iterations": iterations, "points": points}


def measure(arguments):
    source = pathlib.Path(arguments.run_dir)
    deck = source / "run.sp"
    if not deck.exists() or not (source / "cells.spice").exists():
        raise ProfileError(f"{source} holds no run.sp and cells.spice of a signoff run")
    folder = pathlib.Path(arguments.out).with_suffix("")
    folder.mkdir(parents=True, exist_ok=True)
    text = deck.read_text()
    for path in run_files(source, text):
        shutil.copy2(path, folder / path.name)
    whole = run(folder, with_rusage(text), "whole", arguments.spiceinit)
    cuts = []
    for end, _ in PHASES.get(arguments.bench, [])[:-1]:
        found = run(folder, cut_at(text, end), f"cut_{end / US:g}us", arguments.spiceinit)
        if len(found) != 1:
            raise ProfileError(f"the run cut at {end / US:g} us gave {len(found)} rusage reports")
        cuts.append(found[0])
    record = {"bench": arguments.bench, "run": str(source),
              "phases": phases(arguments.bench, whole, cuts, restarts(text))}
    pathlib.Path(arguments.out).write_text(json.dumps(record, indent=1) + "\n")
    total = sum(row["seconds"] for row in record["phases"])
    print(f"profile: {arguments.bench} {total:.1f} s in {len(record['phases'])} phases -> {arguments.out}")


# ------------------------------------------------------------------------------
# Records in the design notes
# ------------------------------------------------------------------------------
def table(label, folder):
    files = sorted(pathlib.Path(folder).glob("*.json"))
    if not files:
        raise ProfileError(f"{folder} holds no profile records")
    lines = [f"{label}.", "", ".. list-table::", "   :header-rows: 1", "",
             "   * - Bench", "     - Phase", "     - Core-seconds", "     - Iterations", "     - Time points"]
    for path in files:
        record = json.loads(path.read_text())
        name = path.stem
        for row in record["phases"]:
            lines += [f"   * - {name}", f"     - {row['phase']}", f"     - {row['seconds']:.1f}",
                      f"     - {row['iterations']}", f"     - {row['points']}"]
        lines += [f"   * - {name}", "     - whole run",
                  f"     - {sum(row['seconds'] for row in record['phases']):.1f}",
                  f"     - {sum(row['iterations'] for row in record['phases'])}",
                  f"     - {sum(row['points'] for row in record['phases'])}"]
    return lines


def notes(arguments):
    path = pathlib.Path(arguments.notes)
    text = path.read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise ProfileError(f"{path} needs one '{BEGIN}' line before one '{END}' line")
    block = [BEGIN, ""]
    for item in arguments.record:
        if "=" not in item:
            raise ProfileError(f"--record {item}: give LABEL=FOLDER")
        label, folder = item.split("=", 1)
        block += table(label, folder) + [""]
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    path.write_text(head + "\n".join(block) + END + tail)
    print(f"profile: {len(arguments.record)} records -> {path}")


def main():
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("measure")
    one.add_argument("run_dir")
    one.add_argument("--bench", required=True)
    one.add_argument("--spiceinit", required=True)
    one.add_argument("--out", required=True)
    many = commands.add_parser("notes")
    many.add_argument("--record", action="append", required=True)
    many.add_argument("--notes", required=True)
    arguments = parser.parse_args()
    try:
        (measure if arguments.command == "measure" else notes)(arguments)
    except (ProfileError, OSError, ValueError) as error:
        sys.exit(f"profile: {error}")


if __name__ == "__main__":
    main()
