#!/usr/bin/env python3
# ==============================================================================
# measure.py  figures of the shemon testbenches from ngspice raw files
# ==============================================================================
"""Read what a testbench wrote and print its figures as 'name = number'.

Usage: measure.py BENCH [--dir FOLDER]. FOLDER defaults to $SIGNOFF_DIR.
Any missing or garbled input, and any condition the testbench must meet,
ends with a message on stderr and exit status 1, never with a figure.
"""

import argparse
import math
import os
import pathlib
import sys

import numpy as np


class MeasureError(Exception):
    """The input cannot give a trustworthy figure."""


# ------------------------------------------------------------------------------
# ngspice ASCII raw files
# ------------------------------------------------------------------------------

def read_raw(path):
    """Return {vector name: array} from an ngspice ASCII raw file (one plot)."""
    path = pathlib.Path(path)
    if not path.exists():
        raise MeasureError(f"{path}: missing")
    lines = path.read_text(errors="replace").splitlines()
    header = {}
    names = []
    index = 0
    while index < len(lines):
        line = lines[index]
        index += 1
        if line.startswith("Variables:"):
            break
        key, sep, value = line.partition(":")
        if sep:
            header[key.strip()] = value.strip()
    for key in ("Flags", "No. Variables", "No. Points"):
        if key not in header:
            raise MeasureError(f"{path}: no '{key}' in the header")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except ValueError as error:
        raise MeasureError(f"{path}: bad header ({error})") from None
    complex_data = "complex" in header["Flags"]
    for _ in range(count):
        if index >= len(lines):
            raise MeasureError(f"{path}: variable list cut short")
        fields = lines[index].split()
        index += 1
        if len(fields) < 2:
            raise MeasureError(f"{path}: bad variable line '{lines[index - 1]}'")
        names.append(fields[1].lower())
    if index >= len(lines) or not lines[index].startswith("Values:"):
        raise MeasureError(f"{path}: no 'Values:' section")
    tokens = []
    for line in lines[index + 1:]:
        tokens.extend(line.split())
    expected = points * (count + 1)
    if len(tokens) != expected:
        raise MeasureError(f"{path}: {len(tokens)} numbers where {expected} were expected")
    data = {name: [] for name in names}
    try:
        for point in range(points):
            base = point * (count + 1)
            if int(tokens[base]) != point:
                raise MeasureError(f"{path}: point {point} out of order")
            for offset, name in enumerate(names):
                text = tokens[base + 1 + offset]
                if complex_data:
                    real, imag = text.split(",")
                    data[name].append(complex(float(real), float(imag)))
                else:
                    data[name].append(float(text))
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable value ({error})") from None
    arrays = {name: np.array(values) for name, values in data.items()}
    for name, values in arrays.items():
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"{path}: {name} holds a non-finite value")
    return arrays


def vector(data, name):
    key = name.lower()
    if key not in data:
        raise MeasureError(f"vector {name} not in the raw file (has {', '.join(data)})")
    return np.real(data[key]) if key in ("time", "frequency") else data[key]


# ------------------------------------------------------------------------------
# Waveform helpers
# ------------------------------------------------------------------------------

def crossing(time, value, level, rising=True, after=None):
    """Time of the first crossing of level in the given direction after 'after'."""
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    start = 0 if after is None else int(np.searchsorted(time, after))
    above = value > level
    for k in range(start + 1, len(time)):
        if rising and above[k] and not above[k - 1]:
            break
        if not rising and above[k - 1] and not above[k]:
            break
    else:
        edge = "rising" if rising else "falling"
        raise MeasureError(f"no {edge} crossing of {level:g}")
    fraction = (level - value[k - 1]) / (value[k] - value[k - 1])
    return time[k - 1] + fraction * (time[k] - time[k - 1])


def at(time, value, instant):
    if instant < time[0] or instant > time[-1]:
        raise MeasureError(f"time {instant:g} outside the run")
    return float(np.interp(instant, time, value))


def window(time, value, start, stop):
    mask = (time >= start) & (time <= stop)
    if not mask.any():
        raise MeasureError(f"no points between {start:g} and {stop:g}")
    return value[mask]


def average(time, value, start, stop):
    """Time average over [start, stop], by the trapezoid rule."""
    mask = (time >= start) & (time <= stop)
    if mask.sum() < 2:
        raise MeasureError(f"too few points between {start:g} and {stop:g}")
    return float(np.trapezoid(value[mask], time[mask]) / (time[mask][-1] - time[mask][0]))


# ------------------------------------------------------------------------------
# Linearity
# ------------------------------------------------------------------------------

def line_fit(load, sense, low, high, full_scale):
    """Least-squares line of sense against load over [low, high].

    Returns slope, intercept and the largest residual in % of full scale.
    """
    load = np.asarray(load, float)
    sense = np.asarray(sense, float)
    mask = (load >= low - 1e-12) & (load <= high + 1e-12)
    if mask.sum() < 3:
        raise MeasureError(f"fewer than 3 points between {low:g} and {high:g}")
    slope, intercept = np.polyfit(load[mask], sense[mask], 1)
    if slope <= 0:
        raise MeasureError("sense current falls as load rises (reversed sign)")
    residual = sense[mask] - (slope * load[mask] + intercept)
    inl = 100.0 * float(np.max(np.abs(residual))) / full_scale
    return float(slope), float(intercept), inl


# ------------------------------------------------------------------------------
# Loop gain by the Tian probe
# ------------------------------------------------------------------------------

def loop_gain(probe_voltage_run, probe_current_run):
    """Loop gain T from the two injections of a Tian probe.

    Each run gives (v, i): the voltage of the load-side node of the break and
    the current that flows from the driver side to the load side through the
    series probe. The first run injects 1 V in series, the second 1 A into
    the load-side node. T is positive at low frequency for negative feedback.
    """
    v1, i1 = probe_voltage_run
    v2, _ = probe_current_run
    driver_impedance = v2 / v1
    load_admittance = i1 / v1
    loading = driver_impedance * load_admittance
    forward = 1.0 + loading - 1.0 / v1
    return -forward / (1.0 + loading)


def margins(frequency, gain):
    """Phase margin (deg) and gain margin (dB) of loop gain T."""
    if np.real(gain[0]) <= 0:
        raise MeasureError("loop gain is not positive at the lowest frequency (positive feedback)")
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude[0] <= 1:
        raise MeasureError("loop gain below 1 at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MeasureError("loop gain never falls below 1 in the sweep")
    k = below[0]
    fraction = (0 - np.log(magnitude[k - 1])) / (np.log(magnitude[k]) - np.log(magnitude[k - 1]))
    phase_unity = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    phase_margin = 180.0 + phase_unity
    under = np.nonzero(phase <= -180)[0]
    if under.size:
        j = under[0]
        fraction = (-180 - phase[j - 1]) / (phase[j] - phase[j - 1])
        log_gain = np.log10(magnitude[j - 1]) + fraction * (np.log10(magnitude[j]) - np.log10(magnitude[j - 1]))
        gain_margin = -20.0 * log_gain
    else:
        # no phase crossover in the sweep, so take the gain where the phase is lowest
        gain_margin = -20.0 * np.log10(magnitude[int(np.argmin(phase))])
    return float(phase_margin), float(gain_margin), float(frequency[k])


# ------------------------------------------------------------------------------
# Testbenches
# ------------------------------------------------------------------------------

FULL_SCALE_UA = 150.0
GATE_ON_MAX = 0.5


def sense_dc(folder):
    data = read_raw(folder / "sense_dc.raw")
    load_ma = 1e3 * vector(data, "v(lset)")
    sense_ua = -1e6 * vector(data, "i(vadc)")
    gate = vector(data, "v(xdut.xchannel.gate)")
    if np.max(gate) > GATE_ON_MAX:
        raise MeasureError(f"GATE reached {np.max(gate):.3f} V during the sweep, so the switch was not on")
    slope, intercept, inl = line_fit(load_ma, sense_ua, 10.0, 150.0, FULL_SCALE_UA)
    at_100 = float(np.interp(100.0, load_ma, sense_ua))
    return {
        "inl_pct": inl,
        "gain_error_pct": 100.0 * (at_100 - 100.0) / 100.0,
        "offset_ma": intercept / slope,
        "slope_ua_per_ma": slope,
        "gate_max_v": float(np.max(gate)),
    }


def fault_edge(data, dvdd, after=None):
    time = vector(data, "time")
    return crossing(time, vector(data, "v(fault)"), dvdd / 2, rising=True, after=after)


def trip_dc(folder, dvdd):
    data = read_raw(folder / "trip_dc.raw")
    time = vector(data, "time")
    gate = vector(data, "v(xdut.xchannel.gate)")
    if gate[0] > GATE_ON_MAX:
        raise MeasureError(f"GATE at {gate[0]:.3f} V at the start, so the latch was not reset")
    edge = fault_edge(data, dvdd)
    before = window(time, gate, 0, edge - 1e-6)
    if np.max(before) > GATE_ON_MAX:
        raise MeasureError("GATE rose before the FAULT edge")
    return {"trip_ma": 1e3 * at(time, vector(data, "v(lset)"), edge), "fault_us": 1e6 * edge}


def trip_step(folder, dvdd):
    data = read_raw(folder / "trip_step.raw")
    time = vector(data, "time")
    gate = vector(data, "v(xdut.xchannel.gate)")
    if gate[0] > GATE_ON_MAX:
        raise MeasureError(f"GATE at {gate[0]:.3f} V at the start, so the latch was not reset")
    supply = -vector(data, "i(vvin)")
    cross = crossing(time, vector(data, "v(lset)"), 0.120, rising=True)
    off = crossing(time, supply, 0.010, rising=False, after=cross)
    return {"response_us": 1e6 * (off - cross), "fault_us": 1e6 * (fault_edge(data, dvdd) - cross)}


def code_at(data, instant, dvdd):
    time = vector(data, "time")
    code = 0
    for bit in range(5):
        level = at(time, vector(data, f"v(c{bit})"), instant)
        code |= (level > dvdd / 2) << bit
    return code


def test_trip(folder, dvdd):
    data = read_raw(folder / "test_trip.raw")
    time = vector(data, "time")
    gate = vector(data, "v(xdut.xchannel.gate)")
    if gate[0] > GATE_ON_MAX:
        raise MeasureError(f"GATE at {gate[0]:.3f} V at the start, so the latch was not reset")
    test = vector(data, "v(test)")
    test_on = crossing(time, test, dvdd / 2, rising=True)
    if at(time, vector(data, "v(fault)"), test_on) > dvdd / 2:
        raise MeasureError("FAULT already high when the search starts")
    test_edge = fault_edge(data, dvdd, after=test_on)
    test_off = crossing(time, test, dvdd / 2, rising=False, after=test_on)
    if test_edge > test_off:
        raise MeasureError("no code tripped while TEST was high")
    code = code_at(data, test_edge, dvdd)
    if code == 0:
        raise MeasureError("FAULT rose at code 0")
    load_edge = fault_edge(data, dvdd, after=test_off)
    load_trip = 1e3 * at(time, vector(data, "v(lset)"), load_edge)
    test_trip_ma = (code - 0.5) * 5.0
    return {"test_minus_load_ma": test_trip_ma - load_trip, "test_trip_ma": test_trip_ma,
            "load_trip_ma": load_trip, "trip_code": code}


def quiescent(folder):
    data = read_raw(folder / "quiescent.raw")
    time = vector(data, "time")
    end = time[-1]
    gate = vector(data, "v(xdut.xchannel.gate)")
    if at(time, gate, end) > GATE_ON_MAX:
        raise MeasureError("the switch is not on at the end of the run")
    supply = -vector(data, "i(vvin)") - vector(data, "i(vdvdd)") + np.abs(vector(data, "i(vadc)"))
    bias = 10e-6
    return {"iq_ua": 1e6 * (average(time, supply, end - 10e-6, end) + bias)}


def switch_ron(folder):
    data = read_raw(folder / "switch_ron.raw")
    time = vector(data, "time")
    end = time[-1]
    gate = vector(data, "v(xdut.xchannel.gate)")
    if at(time, gate, end) > GATE_ON_MAX:
        raise MeasureError("the switch is not on at the end of the run")
    drop = average(time, vector(data, "v(vin)") - vector(data, "v(vout)"), end - 2e-6, end)
    load = average(time, vector(data, "v(lset)"), end - 2e-6, end)
    if load <= 0:
        raise MeasureError("no load current")
    return {"ron_ohm": drop / load}


def leakage(folder):
    data = read_raw(folder / "leakage.raw")
    time = vector(data, "time")
    end = time[-1]
    return {"off_leakage_ua": 1e6 * average(time, vector(data, "i(vvout)"), end - 10e-6, end)}


def sense_loop(folder):
    runs = []
    for name in ("loop_voltage.raw", "loop_current.raw"):
        data = read_raw(folder / name)
        runs.append((vector(data, "v(mcg)"), -vector(data, "i(vprobe)")))
        frequency = vector(data, "frequency")
    gain = loop_gain(runs[0], runs[1])
    phase_margin, gain_margin, unity = margins(frequency, gain)
    return {"phase_margin_deg": phase_margin, "gain_margin_db": gain_margin,
            "unity_gain_mhz": unity / 1e6, "dc_loop_gain_db": 20 * math.log10(abs(gain[0]))}


# ------------------------------------------------------------------------------
# Whole channel
# ------------------------------------------------------------------------------

class Scenario:
    """One transient of the channel testbench and its sub-checks."""

    def __init__(self, folder, name, dvdd):
        self.name = name
        self.data = read_raw(folder / f"channel_{name}.raw")
        self.dvdd = dvdd
        self.time = vector(self.data, "time")
        self.results = {}

    def v(self, name):
        return vector(self.data, name)

    def check(self, label, passed):
        self.results[f"{self.name}_{label}"] = int(not passed)

    def switch_off(self, start, stop):
        """GATE within 0.3 V of VIN wherever VIN is up, VOUT low, FAULT low."""
        vin = window(self.time, self.v("v(vin)"), start, stop)
        gate = window(self.time, self.v("v(xdut.xchannel.gate)"), start, stop)
        vout = window(self.time, self.v("v(vout)"), start, stop)
        fault = window(self.time, self.v("v(fault)"), start, stop)
        powered = vin > 1.5
        return (bool(np.all(gate[powered] > vin[powered] - 0.3)) and bool(np.all(vout < 0.3))
                and bool(np.all(fault < self.dvdd / 2)))

    def fault_low(self, start, stop):
        return bool(np.all(window(self.time, self.v("v(fault)"), start, stop) < self.dvdd / 2))

    def fault_high(self, start, stop):
        return bool(np.all(window(self.time, self.v("v(fault)"), start, stop) > self.dvdd / 2))

    def output_up(self, instant):
        vin = at(self.time, self.v("v(vin)"), instant)
        return at(self.time, self.v("v(vout)"), instant) > vin - 0.2

    def sense_ok(self, start, stop, load_ma):
        sense = 1e6 * average(self.time, -self.v("i(vadc)"), start, stop)
        self.results[f"{self.name}_sense_{load_ma}_ua"] = sense
        return abs(sense - load_ma) <= 0.03 * load_ma + 5.0

    def peak_inrush_ma(self, start, stop):
        charge = window(self.time, self.v("v(esr)"), start, stop) / 10e-3
        return 1e3 * float(np.max(charge))


US = 1e-6

# Event times of the channel testbench, in us; the deck holds the same values.
MAIN = {"en_on": 20, "sense50": 180, "sense100": 210, "step": 220, "fall": 230,
        "en_off": 285, "en_back": 295, "end": 480}
VIN_FIRST = {"dvdd_up": 40, "en_on": 60, "end": 230}
DVDD_FIRST = {"vin_up": 20, "en_on": 50, "end": 220}
SHORT = {"en_on": 20, "end": 200}


def channel(folder, dvdd):
    figures = {}

    main = Scenario(folder, "main", dvdd)
    t = {key: value * US for key, value in MAIN.items()}
    main.check("off_at_power_up", main.switch_off(0, t["en_on"]))
    inrush = main.peak_inrush_ma(t["en_on"], t["sense50"])
    main.results["main_inrush_ma"] = inrush
    main.check("inrush_under_30ma", inrush <= 30.0)
    main.check("no_trip_at_turn_on", main.fault_low(t["en_on"], t["step"]))
    main.check("on_after_soft_start", main.output_up(t["sense50"] - 10 * US))
    main.check("sense_50ma", main.sense_ok(t["sense50"] - 10 * US, t["sense50"], 50))
    main.check("sense_100ma", main.sense_ok(t["sense100"] - 5 * US, t["sense100"], 100))
    cross = crossing(main.time, main.v("v(lset)"), 0.120, rising=True, after=t["step"])
    try:
        edge = fault_edge(main.data, dvdd, after=t["step"])
        main.check("trip_on_step", edge - cross <= 5 * US)
    except MeasureError:
        main.check("trip_on_step", False)
    supply = -main.v("i(vvin)")
    main.check("switch_off_after_trip",
               bool(np.all(window(main.time, supply, cross + 5 * US, t["en_off"]) < 0.010)))
    main.check("latched_50us", main.fault_high(t["fall"] + 2 * US, t["fall"] + 52 * US)
               and bool(np.all(window(main.time, main.v("v(xdut.xchannel.gate)") - main.v("v(vin)"),
                                      t["fall"], t["fall"] + 50 * US) > -0.3)))
    main.check("fault_clears_with_en_low", main.fault_low(t["en_off"] + 3 * US, t["en_back"]))
    main.check("restart_without_trip", main.fault_low(t["en_back"], t["end"]))
    main.check("on_after_restart", main.output_up(t["end"]))
    figures.update(main.results)

    late = Scenario(folder, "vin_first", dvdd)
    t = {key: value * US for key, value in VIN_FIRST.items()}
    late.check("off_while_dvdd_absent", late.switch_off(0, t["dvdd_up"]))
    late.check("off_until_en", late.switch_off(t["dvdd_up"], t["en_on"]))
    late.check("turns_on", late.output_up(t["end"]) and late.fault_low(t["en_on"], t["end"]))
    figures.update(late.results)

    early = Scenario(folder, "dvdd_first", dvdd)
    t = {key: value * US for key, value in DVDD_FIRST.items()}
    early.check("off_until_en", early.switch_off(0, t["en_on"]))
    early.check("turn_on_at_70ma_no_trip", early.fault_low(t["en_on"], t["end"]))
    early.check("turns_on_at_70ma", early.output_up(t["end"]))
    figures.update(early.results)

    short = Scenario(folder, "short", dvdd)
    t = {key: value * US for key, value in SHORT.items()}
    try:
        edge = fault_edge(short.data, dvdd, after=t["en_on"])
        short.check("trips", True)
        supply = -short.v("i(vvin)")
        short.check("switch_off_after_trip",
                    bool(np.all(window(short.time, supply, edge + 5 * US, t["end"]) < 0.010)))
        short.results["short_peak_ma"] = 1e3 * float(np.max(supply))
    except MeasureError:
        short.check("trips", False)
        short.check("switch_off_after_trip", False)
    figures.update(short.results)

    failed = sum(value for key, value in figures.items()
                 if not key.endswith("_ua") and not key.endswith("_ma"))
    figures["failed_checks"] = failed
    return figures


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

BENCHES = {
    "sense_dc": lambda folder, dvdd: sense_dc(folder),
    "trip_dc": trip_dc,
    "trip_step": trip_step,
    "test_trip": test_trip,
    "quiescent": lambda folder, dvdd: quiescent(folder),
    "switch_ron": lambda folder, dvdd: switch_ron(folder),
    "leakage": lambda folder, dvdd: leakage(folder),
    "channel": channel,
    "sense_loop": lambda folder, dvdd: sense_loop(folder),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--dvdd", type=float, default=float(os.environ.get("SIGNOFF_DVDD", "1.2")))
    args = parser.parse_args(argv)
    if not args.dir:
        print("measure: no folder (set --dir or SIGNOFF_DIR)", file=sys.stderr)
        return 1
    try:
        figures = BENCHES[args.bench](pathlib.Path(args.dir), args.dvdd)
    except MeasureError as error:
        print(f"measure: {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
