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


def sense_plot(folder, out):
    data = measure.read_raw(folder / "sense_dc.raw")
    load = 1e3 * measure.vector(data, "v(lset)")
    sense = -1e6 * measure.vector(data, "i(vadc)")
    slope, intercept, inl = measure.line_fit(load, sense, 10, 150, 150)
    residual = 100 * (sense - (slope * load + intercept)) / 150
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    top.plot(load, sense)
    top.set_ylabel("ISENSE (uA)")
    top.grid(True)
    window = (load >= 10) & (load <= 150)
    bottom.plot(load[window], residual[window])
    bottom.set_ylabel("INL (% of 150 uA)")
    bottom.set_xlabel("load current (mA)")
    bottom.grid(True)
    figure.suptitle(f"sense_dc at tt, schematic: INL {inl:.3f} %")
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def step_plot(folder, out):
    data = measure.read_raw(folder / "trip_step.raw")
    time = 1e6 * measure.vector(data, "time")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    top.plot(time, 1e3 * measure.vector(data, "v(lset)"), label="load set")
    top.plot(time, -1e3 * measure.vector(data, "i(vvin)"), label="switch (VIN) current")
    top.set_ylabel("current (mA)")
    top.legend()
    top.grid(True)
    bottom.plot(time, measure.vector(data, "v(xdut.xchannel.gate)"), label="GATE")
    bottom.plot(time, measure.vector(data, "v(fault)"), label="FAULT")
    bottom.set_ylabel("voltage (V)")
    bottom.set_xlabel("time (us)")
    bottom.legend()
    bottom.grid(True)
    figure.suptitle("trip_step at tt, schematic: 60 to 240 mA in 1 us")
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
