#!/usr/bin/env python3
# ==============================================================================
# ringing.py  integration-method comparison of the D28 review runs
# ==============================================================================
"""Print the figures and the ringing of each run that `make review-d28` made.

Usage: ringing.py FOLDER. FOLDER holds one copy of the project per method
(gear1, gear2, trap) and runs/METHOD/BENCH/CORNER.log. A run that stopped
is printed with its ngspice message. A missing or garbled file fails.
"""

import argparse
import pathlib
import re
import sys
import tomllib

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import measure  # noqa: E402
from measure import MeasureError, US  # noqa: E402

METHODS = ("gear1", "gear2", "trap")
BENCHES = ("trip_step", "channel")
CORNERS = ("tt", "ff_cold")

# Event times of the two decks, in us
EN_EDGE = {"trip_step": 12.0, "channel": 20.0}
RAW = {"trip_step": "trip_step.raw", "channel": "channel_main.raw"}
GATE = "v(xdut.xchannel.gate)"

SOFT_START_GATE = 0.1
HYSTERESIS = 0.001
GATE_OFF = 0.3
BEFORE = 2 * US
AFTER = 8 * US


# ------------------------------------------------------------------------------
# Ringing
# ------------------------------------------------------------------------------

def turning_points(value, hysteresis):
    """Values at which the signal turned back by more than the hysteresis.

    The first entry is the start. A move smaller than the hysteresis, such
    as a step's rounding, is not a turn.
    """
    value = np.asarray(value, float)
    if value.size < 2:
        raise MeasureError("fewer than 2 points in the window")
    points = [float(value[0])]
    high = low = float(value[0])
    direction = 0
    for sample in value[1:]:
        high = max(high, sample)
        low = min(low, sample)
        if direction >= 0 and sample < high - hysteresis:
            if direction > 0:
                points.append(high)
            direction, low = -1, sample
        elif direction <= 0 and sample > low + hysteresis:
            if direction < 0:
                points.append(low)
            direction, high = 1, sample
    return points


def ringing(time, value, start, stop, hysteresis=HYSTERESIS):
    """(turns, largest swing after the first turn) of value over [start, stop].

    The swing from the last turn to the end of the window counts, so a single
    overshoot gives its own height.
    """
    inside = measure.window(time, value, start, stop)
    points = turning_points(inside, hysteresis)
    if len(points) < 2:
        return 0, 0.0
    swings = np.abs(np.diff(points[1:] + [float(inside[-1])]))
    return len(points) - 1, float(swings.max())


# ------------------------------------------------------------------------------
# One run
# ------------------------------------------------------------------------------

STOP = re.compile(r"timestep too small[^\n]*?time\s*=\s*([0-9.eE+-]+)[^\n]*?node\s+\"?([\w.#()]+)",
                  re.IGNORECASE)


def stop_message(log_text):
    """(time in us, node) of a 'timestep too small' stop, or None."""
    match = STOP.search(log_text)
    if match:
        return float(match.group(1)) / US, match.group(2)
    if re.search(r"timestep too small", log_text, re.IGNORECASE):
        return float("nan"), "unknown"
    return None


def wall_seconds(log_text):
    match = re.search(r"^wall_seconds = ([0-9.]+)$", log_text, re.MULTILINE)
    if not match:
        raise MeasureError("no wall_seconds in the run's log")
    return float(match.group(1))


def run_seconds(folder):
    """Time of one run of a command that made several, one after another.

    signoff sim also runs the channel at the corner with vdd=3.6 for the
    supply-crossing row, and writes every deck at the start. A run with -j 1
    therefore starts when its own deck was written or when the run before it
    wrote its log, whichever is later.
    """
    folder = pathlib.Path(folder)
    end = (folder / "run.log").stat().st_mtime
    starts = [(folder / "run.sp").stat().st_mtime]
    starts += [log.stat().st_mtime for log in folder.parent.glob("*/run.log")
               if log.stat().st_mtime < end]
    return end - max(starts)


def dvdd_of(limits, corner):
    for entry in tomllib.loads(pathlib.Path(limits).read_text()).get("corner", []):
        if entry["name"] == corner:
            return float(entry["params"]["dvdd"])
    raise MeasureError(f"no corner {corner} in {limits}")


def soft_start_end(time, gate, bench):
    """First time GATE falls below 0.1 V after the EN edge."""
    return measure.crossing(time, gate, SOFT_START_GATE, rising=False, after=EN_EDGE[bench] * US)


def gate_released(time, gate, edge):
    """First time after the FAULT edge that GATE is within 0.3 V of where it ends up.

    The trip window starts there, so that the gate's own rise to VIN is not
    taken for a swing of ringing.
    """
    final = measure.at(time, gate, min(edge + AFTER, time[-1]))
    return measure.crossing(time, gate, final - GATE_OFF, rising=True, after=edge)


def trip_figures(data, bench, dvdd):
    """Load crossing 120 mA, FAULT edge and supply current below 10 mA after the step."""
    time = measure.vector(data, "time")
    load = measure.vector(data, "v(lset)")
    step = measure.load_leaves(time, load, 0.100 if bench == "channel" else float(load[0]))
    cross = measure.crossing(time, load, 0.120, rising=True, after=step)
    edge = measure.fault_edge(data, dvdd, after=cross)
    off = measure.crossing(time, -measure.vector(data, "i(vvin)"), 0.010, rising=False, after=cross)
    return cross, edge, off


def run_figures(folder, bench, dvdd):
    """Figures of one finished run folder, from its raw file."""
    data = measure.read_raw(folder / RAW[bench])
    time = measure.vector(data, "time")
    gate = measure.vector(data, GATE)
    vout = measure.vector(data, "v(vout)")
    figures = {"points": len(time)}

    settled = soft_start_end(time, gate, bench)
    figures["soft_start_end_us"] = settled / US
    cross, edge, off = trip_figures(data, bench, dvdd)
    figures["fault_after_cross_us"] = (edge - cross) / US
    figures["off_after_cross_us"] = (off - cross) / US
    released = gate_released(time, gate, edge)
    figures["gate_off_after_cross_us"] = (released - cross) / US
    windows = {"soft_start": (settled - BEFORE, settled + AFTER),
               "trip": (released, min(released + AFTER, time[-1]))}
    for label, (start, stop) in windows.items():
        for name, value in (("gate", gate), ("vout", vout)):
            turns, swing = ringing(time, value, start, stop)
            figures[f"{label}_{name}_turns"] = turns
            figures[f"{label}_{name}_swing_mv"] = 1e3 * swing

    if bench == "channel":
        results = measure.channel(folder, dvdd)
        figures["failed_checks"] = results["failed_checks"]
        figures["inrush_ma"] = results["main_inrush_ma"]
        figures["sense_50_ua"] = results["main_sense_50_ua"]
        figures["sense_100_ua"] = results["main_sense_100_ua"]
    else:
        figures.update(measure.trip_step(folder, dvdd))
    return figures


def run_record(root, method, bench, corner, dvdd):
    """Time, stop and figures of one run of the review."""
    log = root / "runs" / method / bench / f"{corner}.log"
    if not log.exists():
        raise MeasureError(f"{log}: missing")
    folder = root / method / "build" / f"{bench}_{corner}" / "spec" / bench / corner
    run_log = folder / "run.log"
    deck = folder / "run.sp"
    for path in (deck, run_log):
        if not path.exists():
            raise MeasureError(f"{path}: missing")
    record = {"seconds": run_seconds(folder), "command_seconds": wall_seconds(log.read_text())}
    stop = stop_message(run_log.read_text(errors="replace"))
    record["stop"] = stop
    if stop is None:
        record.update(run_figures(folder, bench, dvdd))
    return record


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder")
    parser.add_argument("--limits", default="signoff/shemon.limits.toml")
    args = parser.parse_args(argv)
    root = pathlib.Path(args.folder)
    try:
        for bench in BENCHES:
            for corner in CORNERS:
                dvdd = dvdd_of(args.limits, corner)
                for method in METHODS:
                    record = run_record(root, method, bench, corner, dvdd)
                    stop = record.pop("stop")
                    head = (f"{bench} {corner} {method}: {record.pop('seconds'):.0f} s "
                            f"({record.pop('command_seconds'):.0f} s for the command)")
                    if stop is not None:
                        print(f"{head}, stopped with 'timestep too small' at {stop[0]:.3f} us, node {stop[1]}")
                        continue
                    print(head + ", " + ", ".join(f"{name} = {value:.5g}" for name, value in record.items()))
    except (MeasureError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"ringing: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
