#!/usr/bin/env python3
# ==============================================================================
# plots.py  sense sweep and trip transient plots
# ==============================================================================
"""Draw the main curves from the raw files of sense_dc and trip_step runs."""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402


def netlist(folder):
    """How the run simulated the sense core, from the cells it was given."""
    cells = folder / "cells.spice"
    if not cells.exists():
        raise measure.MeasureError(f"{cells}: missing, so the netlist is unknown")
    text = cells.read_text()
    if "\n* sense_core, extracted" in text:
        return "extracted sense core, other blocks schematic"
    if ".subckt sense_core" in text:
        return "schematic"
    raise measure.MeasureError(f"{cells}: no sense_core")


def sense_plot(folder, out):
    data = measure.read_raw(folder / "sense_dc.raw")
    time = measure.vector(data, "time")
    loads, senses, _ = measure.sense_levels(time, measure.vector(data, "v(lset)"),
                                            -measure.vector(data, "i(vadc)"))
    load = 1e3 * loads
    sense = 1e6 * senses
    slope, intercept, inl = measure.line_fit(load, sense, 10, 150, 150)
    residual = 100 * (sense - (slope * load + intercept)) / 150
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    top.plot(load, sense, "o-")
    top.set_ylabel("ISENSE (uA)")
    top.grid(True)
    window = (load >= 10) & (load <= 150)
    bottom.plot(load[window], residual[window], "o-")
    bottom.set_ylabel("INL (% of 150 uA)")
    bottom.set_xlabel("load current, settled plateau (mA)")
    bottom.grid(True)
    figure.suptitle(f"sense_dc at tt, {netlist(folder)}: INL {inl:.3f} %", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def step_plot(folder, out):
    data = measure.read_raw(folder / "trip_step.raw")
    time = measure.vector(data, "time")
    load = measure.vector(data, "v(lset)")
    step = measure.load_leaves(time, load, float(load[0]))
    shown = (time >= step - 5 * measure.US) & (time <= step + 15 * measure.US)
    if shown.sum() < 2:
        raise measure.MeasureError("no points around the step")
    since = 1e6 * (time[shown] - step)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    top.plot(since, 1e3 * load[shown], label="load set")
    top.plot(since, -1e3 * measure.vector(data, "i(vvin)")[shown], label="switch (VIN) current")
    top.set_ylabel("current (mA)")
    top.legend()
    top.grid(True)
    bottom.plot(since, measure.vector(data, "v(xdut.xchannel.gate)")[shown], label="GATE")
    bottom.plot(since, measure.vector(data, "v(fault)")[shown], label="FAULT")
    bottom.set_ylabel("voltage (V)")
    bottom.set_xlabel("time from the start of the step (us)")
    bottom.legend()
    bottom.grid(True)
    figure.suptitle(f"trip_step at tt, {netlist(folder)}: 60 to 240 mA in 1 us", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sense", required=True, type=pathlib.Path)
    parser.add_argument("--step", required=True, type=pathlib.Path)
    parser.add_argument("--out", default="plots", type=pathlib.Path)
    args = parser.parse_args()
    args.out.mkdir(exist_ok=True)
    try:
        sense_plot(args.sense, args.out / "sense_dc.png")
        step_plot(args.step, args.out / "trip_step.png")
    except measure.MeasureError as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()
