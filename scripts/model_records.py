#!/usr/bin/env python3
# ==============================================================================
# model_records.py  long sense and trip records on the model
# ==============================================================================
"""Records too long for CI, run on the Verilog-A channel model.

  sense   1 mA load staircase at every corner, with the parameters that
          model_check fitted at that corner (its model_parameters.json)
  trip    trip points of many model samples, whose mismatch terms are drawn
          from block mismatch runs at a fixed seed
  doc     doc/model_records.rst from the results of the two records

Any failed run or unreadable input exits 1. A sample or corner that misses a
limit of the specification is written down as a miss, never dropped.
"""

import argparse
import concurrent.futures
import json
import math
import os
import pathlib
import re
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
import model_check as check  # noqa: E402
from model_check import CheckError  # noqa: E402

ROOT = check.ROOT
DECKS = check.DECKS
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")

INL_MAX_PCT = 0.75
GAIN_ERROR_MAX_PCT = 3.0
TRIP_LOW_MA = 108.0
TRIP_HIGH_MA = 132.0
FULL_SCALE_UA = 150.0

STAIR_START = 90e-6
STAIR_HOLD = 2e-6
STAIR_EDGE = 0.1e-6

RAMP_START = 92e-6
RAMP_STOP = 252e-6
RAMP_LOW = 0.104
RAMP_HIGH = 0.136
TURN_ON_LOAD = 0.070
BATCH = 25


# ------------------------------------------------------------------------------
# Run folders of model_check
# ------------------------------------------------------------------------------

def fitted(run, corner):
    """Parameters, header and netlist that model_check left at one corner."""
    folder = (pathlib.Path(run) / "spec" / "model_check" / corner).resolve()
    source = folder / "model_parameters.json"
    if not source.exists():
        raise CheckError(f"{source}: missing, run model_check at {corner} first")
    try:
        record = json.loads(source.read_text())
        parameters = {key: float(value) for key, value in record["parameters"].items()}
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise CheckError(f"{source}: unreadable ({error})") from None
    missing = [key for key in check.MODEL_KEYS if key not in parameters]
    if missing:
        raise CheckError(f"{source}: no {', '.join(missing)}")
    for name in ("header.spice", "cells.spice"):
        if not (folder / name).exists():
            raise CheckError(f"{folder / name}: missing")
    return parameters, folder / "header.spice", folder / "cells.spice"


def mismatch_header(header, seed):
    """The corner's header with the kit's mismatch sections and a seed.

    This is the form that signoff writes for its own mismatch samples: every
    MOS, resistor, capacitor and HBT section takes its _mismatch variant.
    """
    text = pathlib.Path(header).read_text()
    lines = []
    changed = 0
    for line in text.splitlines():
        found = re.match(r"^(\.lib\s+\S+\s+)((mos|res|cap|hbt)_\w+?)(_mismatch)?\s*$",
                         line, re.IGNORECASE)
        if found:
            line = f"{found.group(1)}{found.group(2)}_mismatch"
            changed += 1
        elif line.lower().startswith(".option"):
            line, count = re.subn(r"seed=\d+", f"seed={seed}", line)
            if count != 1:
                raise CheckError(f"{header}: no seed on its .option line")
        lines.append(line)
    if changed < 4:
        raise CheckError(f"{header}: {changed} corner sections where 4 were expected")
    return "\n".join(lines) + "\n"


def init_folder(folder):
    """A run folder with the kit's device libraries loaded at start-up."""
    folder.mkdir(parents=True, exist_ok=True)
    if "SPICE_USERINIT_DIR" not in os.environ:
        osdi = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
        lines = ["set num_threads=1", "set ng_nomodcheck"]
        lines += [f"osdi {osdi / name}" for name in
                  ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
        (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return folder


# ------------------------------------------------------------------------------
# Sense staircase
# ------------------------------------------------------------------------------

def staircase_source():
    points = [(0.0, 0.010), (STAIR_START, 0.010)]
    start = STAIR_START
    for milliamps in range(11, 161):
        points.append((start + STAIR_EDGE, milliamps * 1e-3))
        start += STAIR_HOLD
        points.append((start, milliamps * 1e-3))
    body = " ".join(f"{t:.4g} {i:.3f}" for t, i in points)
    return f"vlset lset 0 pwl({body})"


def sense_figures(raw):
    """INL, gain error at 100 mA, slope and offset of one staircase run."""
    data = measure.read_raw(raw)
    time_ = measure.vector(data, "time")
    load = measure.vector(data, "v(lset)")
    sense = -measure.vector(data, "i(vadc)")
    if float(np.max(measure.vector(data, "v(fault)"))) > 0.3:
        raise CheckError(f"{raw}: FAULT rose during the staircase")
    loads, senses, _ = measure.sense_levels(time_, load, sense)
    load_ma = 1e3 * loads
    sense_ua = 1e6 * senses
    slope, intercept, inl = measure.line_fit(load_ma, sense_ua, 10.0, 150.0, FULL_SCALE_UA)
    near = np.nonzero(np.isclose(load_ma, 100.0, atol=1e-3))[0]
    if near.size != 1:
        raise CheckError(f"{raw}: no step at 100 mA")
    return {
        "steps": int(len(loads)),
        "inl_pct": inl,
        "gain_error_pct": 100.0 * (float(sense_ua[near[0]]) - 100.0) / 100.0,
        "slope_ua_per_ma": slope,
        "offset_ma": intercept / slope,
    }


def record_sense(args):
    results = {}
    for corner in args.corners:
        parameters, header, _ = fitted(pathlib.Path(args.runs) / corner, corner)
        folder = init_folder((pathlib.Path(args.work) / corner).resolve())
        check.compile_model(folder)
        text = check.compose(DECKS / "model_sense.sp", header,
                             model=check.model_card(parameters))
        text = text.replace("\n.control", f"\n{staircase_source()}\n\n.control", 1)
        started = time.monotonic()
        check.run_deck(folder, "model_sense", text)
        figures = sense_figures(folder / "model_sense.raw")
        figures["seconds"] = time.monotonic() - started
        figures["parameters"] = parameters
        results[corner] = figures
        print(f"sense {corner}: INL {figures['inl_pct']:.4f} %, "
              f"gain error {figures['gain_error_pct']:.3f} %")
    write_json(pathlib.Path(args.work) / "sense.json", {"corners": results})


# ------------------------------------------------------------------------------
# Block mismatch runs
# ------------------------------------------------------------------------------

BLOCK_SEED = {"mirror": 100000, "replica": 200000, "comparator": 300000, "ota": 400000}


def block_sample(folder, header, netlist, sample, vdd, nominal):
    """Mismatch terms of one block sample, each block at its own seed."""
    folder = init_folder(folder)

    def deck(name, params=None):
        seeded = folder / f"header_{name}.spice"
        seeded.write_text(mismatch_header(header, BLOCK_SEED[name] + sample))
        text = check.compose(DECKS / f"{name}.sp", seeded, netlist, params)
        return check.run_deck(folder, name, text)

    deck("mirror")
    data = measure.read_raw(folder / "mirror.raw")
    inputs = check.sweep(data)
    mirror, copy = check.fit_mirror(inputs, -measure.vector(data, "i(vadc)"),
                                    -measure.vector(data, "i(vcmp)"))

    deck("replica", {"vsns": nominal["sense_node"]})
    data = measure.read_raw(folder / "replica.raw")
    replica, _ = check.fit_replica(check.sweep(data), measure.vector(data, "i(vsns)"),
                                   measure.vector(data, "v(vin)"), measure.vector(data, "v(vout)"))

    deck("comparator")
    data = measure.read_raw(folder / "comparator.raw")
    rise, hysteresis, delay = check.fit_comparator(
        measure.vector(data, "time"), measure.vector(data, "v(trip)"),
        measure.vector(data, "i(vsns)"), vdd)

    ota = check.echoed(deck("ota"), ["ota_offset_uv"])["ota_offset_uv"]
    return {
        "mirror": list(mirror), "copy": copy, "replica": list(replica),
        "threshold": rise / check.ITRIP_BENCH, "hysteresis": hysteresis, "delay": delay,
        "ota_offset_uv": ota,
    }


def sense_node_voltage(folder):
    data = measure.read_raw(pathlib.Path(folder) / "mirror.raw")
    return check.value_at(check.sweep(data), measure.vector(data, "v(sns)"), 100e-6)


# ------------------------------------------------------------------------------
# Model samples
# ------------------------------------------------------------------------------

def draw(blocks, count, seed):
    """Model samples drawn block by block from each block's own spread.

    Each block's terms are drawn together from a normal law with that block's
    mean and covariance, so terms fitted from one run keep their correlation.
    """
    generator = np.random.default_rng(seed)
    groups = {
        "replica": np.array([b["replica"] for b in blocks]),
        "mirror": np.array([b["mirror"] + [b["copy"]] for b in blocks]),
        "comparator": np.array([[b["threshold"], b["hysteresis"], b["delay"]] for b in blocks]),
    }
    drawn = {}
    for name, values in groups.items():
        if values.shape[0] < 3:
            raise CheckError(f"{values.shape[0]} block samples, 3 at least are needed")
        mean = values.mean(axis=0)
        covariance = np.atleast_2d(np.cov(values, rowvar=False))
        drawn[name] = generator.multivariate_normal(mean, covariance, size=count,
                                                    method="eigh")
    samples = []
    for k in range(count):
        offset, gain, quad = check.compose_sense(tuple(drawn["replica"][k]),
                                                 tuple(drawn["mirror"][k][:3]))
        threshold, hysteresis, delay = drawn["comparator"][k]
        samples.append({"gain": gain, "offset": offset, "quad": quad,
                        "copy": float(drawn["mirror"][k][3]),
                        "threshold": float(threshold),
                        "hysteresis": max(float(hysteresis), 0.0),
                        "delay": max(float(delay), 1e-9)})
    return samples


def trip_deck(header, nominal, samples, first):
    lines = []
    for k, sample in enumerate(samples, start=first):
        parameters = dict(nominal, **sample)
        lines += [
            f"n{k} vin vout{k} 0 dvdd en fault{k} 0 0 0 0 0 0 isense{k} ibias{k} itrip{k} 0 vref m{k}",
            f"bl{k} vout{k} 0 i = v(lset) * max(0, min(1, v(vout{k}) / 0.3))",
            f"cl{k} vout{k} 0 100n",
            f"ra{k} adc isense{k} 1k",
            f"ib{k} 0 ibias{k} 10u",
            f"it{k} itrip{k} 0 12u",
            check.model_card(parameters, name=f"m{k}"),
            f".meas tran trip{k} when v(fault{k})={{dvdd/2}} rise=1",
        ]
    text = check.compose(DECKS / "model_trip.sp", header)
    return text.replace("\n.control", "\n" + "\n".join(lines) + "\n\n.control", 1)


def ramp_load(instant):
    """Load set by the source of model_trip.sp at an instant, in A."""
    if instant <= RAMP_START - 2e-6:
        return TURN_ON_LOAD
    if instant < RAMP_START:
        share = (instant - RAMP_START + 2e-6) / 2e-6
        return TURN_ON_LOAD + share * (RAMP_LOW - TURN_ON_LOAD)
    share = min(1.0, (instant - RAMP_START) / (RAMP_STOP - RAMP_START))
    return RAMP_LOW + share * (RAMP_HIGH - RAMP_LOW)


def trip_times(log, first, count):
    """Time of each sample's FAULT edge, None where it never rose."""
    times = []
    for k in range(first, first + count):
        # ngspice prints the measures of the run twice in batch mode
        found = set(re.findall(rf"^\s*trip{k}\s*=\s*(\S+)", log, re.MULTILINE | re.IGNORECASE))
        if len(found) == 1:
            try:
                times.append(float(found.pop()))
                continue
            except ValueError:
                pass
        if re.search(rf"trip{k}\b.*fail", log, re.IGNORECASE):
            times.append(None)
            continue
        raise CheckError(f"no result for sample {k} in the trip run")
    return times


def run_trip_batch(folder, header, nominal, samples, first):
    folder = init_folder(folder)
    check.compile_model(folder)
    log = check.run_deck(folder, "model_trip", trip_deck(header, nominal, samples, first))
    return trip_times(log, first, len(samples))


def spread(values):
    values = np.asarray(values, float)
    return float(values.mean()), float(values.std(ddof=1))


def record_trip(args):
    results = {}
    for corner in args.corners:
        started = time.monotonic()
        nominal, header, netlist = fitted(pathlib.Path(args.runs) / corner, corner)
        work = (pathlib.Path(args.work) / corner).resolve()
        vdd = float(re.search(r"\.param vdd=(\S+)", header.read_text()).group(1))
        base = {"sense_node": sense_node_voltage(header.parent)}

        with concurrent.futures.ProcessPoolExecutor(args.jobs) as pool:
            blocks = list(pool.map(block_sample,
                                   [work / "blocks" / f"s{k}" for k in range(1, args.blocks + 1)],
                                   [header] * args.blocks, [netlist] * args.blocks,
                                   range(1, args.blocks + 1), [vdd] * args.blocks,
                                   [base] * args.blocks))
            samples = draw(blocks, args.samples, args.seed)
            firsts = list(range(0, args.samples, BATCH))
            batches = pool.map(run_trip_batch,
                               [work / f"batch{first}" for first in firsts],
                               [header] * len(firsts), [nominal] * len(firsts),
                               [samples[first:first + BATCH] for first in firsts], firsts)
            times = [t for batch in batches for t in batch]

        trips = [ramp_load(t) * 1e3 if t is not None else float("nan") for t in times]
        trips = np.array(trips)
        ron = nominal["ron"]
        gain = nominal["gain"]
        replica_gain = np.array([b["replica"][1] for b in blocks])
        replica_offset = np.array([b["replica"][0] for b in blocks])
        copies = np.array([b["copy"] for b in blocks])
        thresholds = np.array([b["threshold"] for b in blocks])
        ota = np.array([b["ota_offset_uv"] for b in blocks])
        mean_gain = replica_gain.mean()
        terms = {
            "replica ratio": 120.0 * spread(replica_gain)[1] / mean_gain,
            "replica offset, OTA included": 1e3 * spread(replica_offset)[1] / mean_gain,
            "sense mirror 1:10 copy": 120.0 * spread(copies)[1] / copies.mean(),
            "comparator threshold against ITRIP": 120.0 * spread(thresholds)[1] / thresholds.mean(),
            "OTA offset alone over Ron": 1e-3 * spread(ota)[1] / ron,
        }
        valid = trips[np.isfinite(trips)]
        misses = int(np.sum(~np.isfinite(trips)) + np.sum((valid < TRIP_LOW_MA) | (valid > TRIP_HIGH_MA)))
        results[corner] = {
            "blocks": args.blocks, "samples": args.samples, "seed": args.seed,
            "trips_ma": [None if not math.isfinite(t) else float(t) for t in trips],
            "mean_ma": float(valid.mean()) if valid.size else None,
            "sigma_ma": float(valid.std(ddof=1)) if valid.size > 1 else None,
            "lowest_ma": float(valid.min()) if valid.size else None,
            "highest_ma": float(valid.max()) if valid.size else None,
            "no_trip": int(np.sum(~np.isfinite(trips))),
            "misses": misses,
            "terms_sigma_ma": terms,
            "ota_offset_sigma_uv": spread(ota)[1],
            "gain": gain,
            "block_terms": blocks,
            "seconds": time.monotonic() - started,
        }
        print(f"trip {corner}: mean {results[corner]['mean_ma']:.2f} mA, "
              f"sigma {results[corner]['sigma_ma']:.2f} mA, misses {misses}")
    write_json(pathlib.Path(args.work) / "trip.json", {"corners": results})


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def write_json(path, record):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1) + "\n")


def histogram_rows(trips, low=100.0, high=140.0, width=2.0):
    trips = np.asarray([t for t in trips if t is not None], float)
    edges = np.arange(low, high + width, width)
    counts, _ = np.histogram(np.clip(trips, low, high - 1e-9), bins=edges)
    return [(edges[k], edges[k + 1], int(counts[k])) for k in range(len(counts))]


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    def line(cells):
        return "  ".join(str(c).ljust(w) for c, w in zip(cells, widths)).rstrip()
    lines = [rule, line(header), rule] + [line(row) for row in rows]
    lines.append(rule)
    return lines


def render(sense, trip, commit):
    out = [
        ".. Generated by scripts/model_records.py (make model-sense, make model-trip),",
        "   do not edit.",
        "",
        "=============",
        "Model records",
        "=============",
        "",
        "These records come from the Verilog-A model of the channel (model/shemon.va),",
        "never from transistors. Its parameters at each corner are those that the",
        "model_check bench fitted from its block runs at that corner.",
        f"The results were written from commit {commit}.",
        "",
        "1 Sense transfer",
        "================",
        "",
    ]
    if sense is None:
        out += ["The sense record has not been run.", ""]
    else:
        out += ["The sense record (make model-sense) steps the load from 10 to 160 mA in 1 mA steps at every",
                "corner. The INL is the largest residual of a least-squares line over 10 to",
                "150 mA in % of the 150 uA full scale, and the gain error is the sense",
                "current at 100 mA against 100 uA. The results are given in the next table.",
                ""]
        rows = []
        for corner, f in sense["corners"].items():
            meets = f["inl_pct"] <= INL_MAX_PCT and abs(f["gain_error_pct"]) <= GAIN_ERROR_MAX_PCT
            rows.append((corner, f["steps"], f"{f['inl_pct']:.4f}", f"{f['gain_error_pct']:.3f}",
                         f"{f['slope_ua_per_ma']:.5f}", f"{f['offset_ma']:.3f}",
                         "met" if meets else "missed"))
        out += table(("Corner", "Steps", "INL (%)", "Gain error (%)", "Slope (uA/mA)",
                      "Offset (mA)", "Limits"), rows)
        out += ["", f"The limits are the specification's, at most {INL_MAX_PCT} % INL and a",
                f"gain error within {GAIN_ERROR_MAX_PCT:g} %.", ""]
    out += ["2 Trip point over mismatch", "==========================", ""]
    if trip is None:
        out += ["The trip record has not been run.", ""]
    else:
        for corner, r in trip["corners"].items():
            out += [f"The trip record (make model-trip) at {corner} ran {r['blocks']} mismatch samples of each",
                    "block (replica with the switch units, sense mirror, comparator and OTA) at",
                    f"fixed seeds, and drew {r['samples']} model samples from their spreads with",
                    f"seed {r['seed']}. Each model sample is turned on at 70 mA and ramped at",
                    "0.2 mA/us from 104 to 136 mA, and its trip point is the load at its FAULT",
                    "edge. The summary is given in the next table.", ""]
            lowest = "none" if r["lowest_ma"] is None else f"{r['lowest_ma']:.2f}"
            highest = "none" if r["highest_ma"] is None else f"{r['highest_ma']:.2f}"
            rows = [("mean", f"{r['mean_ma']:.2f} mA"), ("sigma", f"{r['sigma_ma']:.2f} mA"),
                    ("lowest", f"{lowest} mA"), ("highest", f"{highest} mA"),
                    ("no FAULT edge by 136 mA", r["no_trip"]),
                    (f"outside {TRIP_LOW_MA:g} to {TRIP_HIGH_MA:g} mA", r["misses"])]
            out += table(("Figure", "Value"), rows)
            out += ["", "The spread of each term is referred to the load at 120 mA in the next",
                    "table, one sigma over the block samples.", ""]
            rows = [(name, f"{value:.2f}") for name, value in r["terms_sigma_ma"].items()]
            out += table(("Term", "Sigma (mA)"), rows)
            out += ["", f"The OTA alone has an input offset sigma of {r['ota_offset_sigma_uv']:.0f} uV. Its",
                    "offset is already inside the replica offset, because the sense core holds",
                    "the OTA, so the last row is shown for comparison and is not drawn again.",
                    "The histogram of the trip points is given in the next table.", ""]
            rows = [(f"{low:.0f} to {high:.0f}", count)
                    for low, high, count in histogram_rows(r["trips_ma"])]
            out += table(("Trip (mA)", "Samples"), rows)
            out += ["", "The first and last bins also hold the samples beyond them.", ""]
    timing = []
    if sense is not None:
        timing.append(("model-sense, model runs of all corners",
                       f"{sum(f['seconds'] for f in sense['corners'].values()):.0f}"))
    if trip is not None:
        for corner, r in trip["corners"].items():
            timing.append((f"model-trip at {corner}, block and model runs", f"{r['seconds']:.0f}"))
    if timing:
        out += ["3 Run times", "===========", "",
                "The run times on this machine are given in the next table. The model_check",
                "runs that fit the parameters come on top, about 3 minutes a corner.", ""]
        out += table(("Record", "Seconds"), timing)
        out.append("")
    return "\n".join(out)


def record_doc(args):
    work = pathlib.Path(args.work)
    def load(name):
        path = work / name / f"{name}.json"
        if not path.exists():
            return None
        try:
            return json.loads(path.read_text())
        except ValueError as error:
            raise CheckError(f"{path}: unreadable ({error})") from None
    sense, trip = load("sense"), load("trip")
    if sense is None and trip is None:
        raise CheckError(f"no record under {work}")
    pathlib.Path(args.out).write_text(render(sense, trip, args.commit))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    commands = parser.add_subparsers(dest="record", required=True)
    sense = commands.add_parser("sense")
    sense.add_argument("--runs", required=True, help="model_check out folders, one per corner")
    sense.add_argument("--work", required=True)
    sense.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    trip = commands.add_parser("trip")
    trip.add_argument("--runs", required=True)
    trip.add_argument("--work", required=True)
    trip.add_argument("--corners", nargs="+", default=["tt"], choices=CORNERS)
    trip.add_argument("--blocks", type=int, default=100)
    trip.add_argument("--samples", type=int, default=2000)
    trip.add_argument("--seed", type=int, default=1)
    trip.add_argument("-j", "--jobs", type=int, default=3)
    doc = commands.add_parser("doc")
    doc.add_argument("--work", required=True)
    doc.add_argument("--out", required=True)
    doc.add_argument("--commit", default="unknown")
    args = parser.parse_args(argv)
    try:
        {"sense": record_sense, "trip": record_trip, "doc": record_doc}[args.record](args)
    except (CheckError, measure.MeasureError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
