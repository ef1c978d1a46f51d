#!/usr/bin/env python3
# ==============================================================================
# plots.py  main curves of the channel from sign-off runs
# ==============================================================================
"""Draw the main curves from the raw files and values of sign-off runs.

Usage: plots.py [--sense FOLDER] [--step FOLDER] [--run SPEC_FOLDER] --out plots.
--run draws the datasheet set from one run's spec folder: the sense transfer
and INL at every corner, the trip-point spread, the trip transient at tt and
the test-mode search at tt.
"""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
import tables  # noqa: E402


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


def sense_curve(folder):
    """Plateaus of a sense_dc run: load (mA), ISENSE (uA), INL residual (%), INL (%)."""
    data = measure.read_raw(folder / "sense_dc.raw")
    time = measure.vector(data, "time")
    loads, senses, _ = measure.sense_levels(time, measure.vector(data, "v(lset)"),
                                            -measure.vector(data, "i(vadc)"))
    load = 1e3 * loads
    sense = 1e6 * senses
    slope, intercept, inl = measure.line_fit(load, sense, 10, 150, 150)
    residual = 100 * (sense - (slope * load + intercept)) / 150
    return load, sense, residual, inl


def sense_plot(folder, out):
    load, sense, residual, inl = sense_curve(folder)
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


# ------------------------------------------------------------------------------
# Datasheet set
# ------------------------------------------------------------------------------

def corner_runs(bench_folder):
    """Runs of a bench at its corners, without mismatch samples."""
    runs = sorted(path for path in pathlib.Path(bench_folder).glob("*")
                  if path.is_dir() and "_sample_" not in path.name)
    if not runs:
        raise measure.MeasureError(f"{bench_folder}: no runs")
    return runs


def sense_corners_plot(bench_folder, out):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    labels = set()
    for folder in corner_runs(bench_folder):
        load, sense, residual, inl = sense_curve(folder)
        window = (load >= 10) & (load <= 150)
        top.plot(load, sense, ".-", label=folder.name)
        bottom.plot(load[window], residual[window], ".-", label=f"{folder.name} {inl:.3f} %")
        labels.add(netlist(folder))
    top.set_ylabel("ISENSE (uA)")
    top.legend(fontsize=7)
    top.grid(True)
    bottom.set_ylabel("INL (% of 150 uA)")
    bottom.set_xlabel("load current, settled plateau (mA)")
    bottom.legend(fontsize=7)
    bottom.grid(True)
    figure.suptitle(f"sense_dc, {', '.join(sorted(labels))}", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def trip_spread_plot(values_csv, out):
    entries = tables.read_values(values_csv).get("trip_point")
    if not entries:
        raise measure.MeasureError(f"{values_csv}: no trip_point figures")
    corners = {}
    for where, value, _, _ in entries:
        corners.setdefault(where.split()[0], []).append(value)
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for index, (corner, trips) in enumerate(sorted(corners.items())):
        axis.plot(np.full(len(trips), index), trips, "o", alpha=0.6)
        axis.text(index, max(trips) + 0.8, f"{len(trips)}", ha="center", fontsize=7)
    for limit in (108, 132):
        axis.axhline(limit, color="red", linewidth=1)
    axis.axhline(120, color="grey", linewidth=0.8, linestyle="--")
    axis.set_xticks(range(len(corners)), sorted(corners))
    axis.set_ylabel("trip by load (mA)")
    axis.grid(True, axis="y")
    figure.suptitle("trip_dc over mismatch samples at each corner, limits 108 and 132 mA", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def test_trip_plot(folder, out, dvdd=1.2):
    figures = measure.test_trip(folder, dvdd)
    data = measure.read_raw(folder / "test_trip.raw")
    time = measure.vector(data, "time")
    code = sum((measure.vector(data, f"v(c{bit})") > dvdd / 2) * (1 << bit) for bit in range(5))
    test = measure.vector(data, "v(test)") > dvdd / 2
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    top.plot(1e6 * time, np.where(test, 5.0 * code, np.nan), label="CODE x 5 mA (TEST high)")
    top.plot(1e6 * time, 1e3 * measure.vector(data, "v(lset)"), label="load set (mA)")
    top.axhline(figures["test_trip_ma"], color="grey", linestyle="--", linewidth=0.8)
    top.set_ylabel("mA")
    top.legend(fontsize=7)
    top.grid(True)
    for name, label in (("v(fault)", "FAULT"), ("v(done)", "DONE"), ("v(en)", "EN")):
        bottom.plot(1e6 * time, measure.vector(data, name), label=label)
    bottom.plot(1e6 * time, measure.vector(data, "v(xdut.xchannel.gate)"), label="GATE")
    bottom.set_ylabel("voltage (V)")
    bottom.set_xlabel("time (us)")
    bottom.legend(fontsize=7)
    bottom.grid(True)
    figure.suptitle(f"test_trip at {folder.name}, {netlist(folder)}\nRESULT {figures['trip_code']:.0f}, "
                    f"{figures['test_trip_ma']:.1f} mA against {figures['load_trip_ma']:.1f} mA by load",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


P_TH = 0.396


def supply_points(entries, to_current=None):
    """(VIN, figure) of each run of a row taken at several VIN, sorted by VIN.

    Each entry's place must read 'CORNER vdd=V'. to_current, if given, turns a
    figure into the trip current at that VIN.
    """
    points = []
    for where, value, _, _ in entries:
        fields = dict(part.split("=", 1) for part in where.split()[1:] if "=" in part)
        if "vdd" not in fields:
            raise measure.MeasureError(f"no supply in '{where}'")
        try:
            vin = float(fields["vdd"])
        except ValueError:
            raise measure.MeasureError(f"unreadable supply in '{where}'") from None
        points.append((vin, to_current(vin, value) if to_current else value))
    if len(points) < 2:
        raise measure.MeasureError("fewer than two supply points")
    return sorted(points)


def power_trip_ma(vin, error_pct):
    """Trip current in mA from the power error at the trip, in %."""
    return (1 + error_pct / 100) * P_TH / vin * 1e3


def trip_supply_plot(values_csv, out):
    values = tables.read_values(values_csv)
    if not values.get("trip_supply") or not values.get("opp_supply_tracking"):
        raise measure.MeasureError(f"{values_csv}: no trip_supply or opp_supply_tracking figures")
    current = supply_points(values["trip_supply"])
    power = supply_points(values["opp_supply_tracking"], power_trip_ma)
    vin = np.linspace(3.0, 3.6, 31)
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.plot(vin, np.full_like(vin, 120.0), color="grey", linewidth=0.8, linestyle="--")
    axis.plot(vin, P_TH / vin * 1e3, color="grey", linewidth=0.8, linestyle=":")
    axis.plot(*zip(*current), "o-", label="OPP low, over-current")
    axis.plot(*zip(*power), "s-", label="OPP high, over-power")
    axis.set_xlabel("VIN (V)")
    axis.set_ylabel("trip by load (mA)")
    axis.legend(fontsize=7)
    axis.grid(True)
    figure.suptitle("trip_dc and opp_trip at tt, nominal sample; dashed 120 mA, dotted 396 mW / VIN",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def run_plots(spec, out):
    sense_corners_plot(spec / "sense_dc", out / "sense_corners.png")
    trip_spread_plot(spec / "values.csv", out / "trip_spread.png")
    step_plot(spec / "trip_step" / "tt", out / "trip_step.png")
    test_trip_plot(spec / "test_trip" / "tt", out / "test_trip.png")
    trip_supply_plot(spec / "values.csv", out / "trip_supply.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sense", type=pathlib.Path)
    parser.add_argument("--step", type=pathlib.Path)
    parser.add_argument("--run", type=pathlib.Path, help="spec folder of one sign-off run")
    parser.add_argument("--out", default="plots", type=pathlib.Path)
    args = parser.parse_args()
    if not (args.sense or args.step or args.run):
        parser.error("nothing to draw: give --sense, --step or --run")
    args.out.mkdir(exist_ok=True)
    try:
        if args.sense:
            sense_plot(args.sense, args.out / "sense_dc.png")
        if args.step:
            step_plot(args.step, args.out / "trip_step.png")
        if args.run:
            run_plots(args.run, args.out)
    except (measure.MeasureError, tables.TableError) as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()
