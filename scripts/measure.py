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
    The formula is that of Tian, Visvanathan, Hantgan and Kundert, "Striving
    for small-signal stability", with the current taken the other way round.
    """
    v1, i1 = probe_voltage_run
    v2, i2 = probe_current_run
    return -1.0 / (1.0 - 1.0 / (2.0 * (v1 * i2 - i1 * v2) + v1 - i2))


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
    unity = frequency[k - 1] * (frequency[k] / frequency[k - 1]) ** fraction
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
    return float(phase_margin), float(gain_margin), float(unity)


# ------------------------------------------------------------------------------
# Testbench checks
# ------------------------------------------------------------------------------

FULL_SCALE_UA = 150.0
GATE_ON_MAX = 0.5
TURN_ON_LOAD = 0.070
US = 1e-6


def gate_low(time, gate, instant, event):
    """Fail unless GATE is low (switch on) at the instant."""
    level = at(time, gate, instant)
    if level > GATE_ON_MAX:
        raise MeasureError(f"GATE at {level:.3f} V at {instant / US:.2f} us, "
                           f"so the switch was not on before {event}")


def gate_low_over(time, gate, start, stop, event):
    """Fail unless GATE stays low over [start, stop]."""
    highest = float(np.max(window(time, gate, start, stop)))
    if highest > GATE_ON_MAX:
        raise MeasureError(f"GATE reached {highest:.3f} V between {start / US:.2f} and "
                           f"{stop / US:.2f} us, so the switch was not on during {event}")


def load_leaves(time, load, level, after=None):
    """Time at which the load set first rises above level (the first move)."""
    return crossing(time, load, level + 0.5e-3, rising=True, after=after)


def plateaus(time, value, tolerance):
    """(start, stop, level) of each run of points that stays within tolerance."""
    runs = []
    first = 0
    for k in range(1, len(value) + 1):
        if k == len(value) or abs(value[k] - value[first]) > tolerance:
            if time[k - 1] > time[first]:
                runs.append((float(time[first]), float(time[k - 1]), float(value[first])))
            first = k
    return runs


def fault_edge(data, dvdd, after=None):
    time = vector(data, "time")
    return crossing(time, vector(data, "v(fault)"), dvdd / 2, rising=True, after=after)


# ------------------------------------------------------------------------------
# Sense staircase
# ------------------------------------------------------------------------------

SETTLED_SHARE = 0.25


def sense_levels(time, load, sense):
    """Load and sense of each step of the staircase, averaged once settled.

    The first plateau is the turn-on level. Every plateau is averaged over
    the same window at its end, a quarter of the shortest later plateau.
    """
    steps = plateaus(time, load, 1e-7)
    if len(steps) < 4:
        raise MeasureError(f"{len(steps)} load plateaus where a staircase was expected")
    length = min(stop - start for start, stop, _ in steps[1:])
    span = SETTLED_SHARE * length
    loads, senses = [], []
    for start, stop, level in steps:
        loads.append(level)
        senses.append(average(time, sense, max(start, stop - span), stop))
    return np.array(loads), np.array(senses), steps[0][1]


def sense_dc(folder):
    data = read_raw(folder / "sense_dc.raw")
    time = vector(data, "time")
    load = vector(data, "v(lset)")
    sense = -vector(data, "i(vadc)")
    gate = vector(data, "v(xdut.xchannel.gate)")
    loads, senses, first_step = sense_levels(time, load, sense)
    gate_low(time, gate, first_step, "the staircase")
    gate_low_over(time, gate, first_step, time[-1], "the staircase")
    load_ma = 1e3 * loads
    sense_ua = 1e6 * senses
    slope, intercept, inl = line_fit(load_ma, sense_ua, 10.0, 150.0, FULL_SCALE_UA)
    near = np.nonzero(np.isclose(load_ma, 100.0, atol=1e-3))[0]
    if near.size != 1:
        raise MeasureError("no step at 100 mA")
    at_100 = float(sense_ua[near[0]])
    return {
        "inl_pct": inl,
        "gain_error_pct": 100.0 * (at_100 - 100.0) / 100.0,
        "offset_ma": intercept / slope,
        "slope_ua_per_ma": slope,
        "steps": len(loads),
    }


# ------------------------------------------------------------------------------
# Sense gain at the ends of the ISENSE range
# ------------------------------------------------------------------------------

PIN_LOW = 0.9
PIN_BELOW_VIN = 0.5
PIN_TOLERANCE = 0.010
PIN_LOADS_MA = (100, 150)
PIN_GATE_MAX = 0.1
PIN_AVERAGE = 1.5 * US


def holds(time, first, second, tolerance=1e-7):
    """(start, stop) of each interval over which both signals hold still."""
    edges = []
    for value in (first, second):
        runs = plateaus(time, value, tolerance)
        edges += [edge for start, stop, _ in runs for edge in (start, stop)]
    edges = sorted(set(edges))
    intervals = []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (time >= start) & (time <= stop)
        if np.ptp(first[inside]) <= tolerance and np.ptp(second[inside]) <= tolerance:
            intervals.append((start, stop))
    return intervals


def pin_end(pin, vin):
    """'low' or 'high' for a pin voltage at one end of its range, else None."""
    if abs(pin - PIN_LOW) <= PIN_TOLERANCE:
        return "low"
    if abs(pin - (vin - PIN_BELOW_VIN)) <= PIN_TOLERANCE:
        return "high"
    return None


def worst_error(errors):
    """Name and value of the error farthest from 0, either sign."""
    if not errors:
        raise MeasureError("no sense points")
    name = max(errors, key=lambda key: abs(errors[key]))
    return name, errors[name]


def sense_pin(folder):
    data = read_raw(folder / "sense_pin.raw")
    time = vector(data, "time")
    load = vector(data, "v(lset)")
    adc = vector(data, "v(adc)")
    pin = vector(data, "v(isense)")
    vin = vector(data, "v(vin)")
    sense = -vector(data, "i(vadc)")
    gate = vector(data, "v(xdut.xchannel.gate)")

    settled = crossing(time, gate, PIN_GATE_MAX, rising=False)
    turn_on_load = float(np.max(window(time, load, 0, settled)))
    if turn_on_load > TURN_ON_LOAD + 1e-6:
        raise MeasureError(f"{1e3 * turn_on_load:.1f} mA of load before the soft start ended")
    move = load_leaves(time, load, float(load[0]))

    errors = {}
    pins = {}
    for start, stop in holds(time, load, adc):
        if stop <= move or stop - start < PIN_AVERAGE:
            continue
        begin = stop - PIN_AVERAGE
        highest = float(np.max(window(time, gate, begin, stop)))
        if highest >= PIN_GATE_MAX:
            raise MeasureError(f"GATE at {highest:.3f} V between {begin / US:.2f} and {stop / US:.2f} us, "
                               f"not below {PIN_GATE_MAX} V where the gain is measured")
        level = average(time, load, begin, stop)
        current = average(time, sense, begin, stop)
        voltage = average(time, pin, begin, stop)
        end = pin_end(voltage, average(time, vin, begin, stop))
        load_ma = round(1e3 * level)
        if load_ma not in PIN_LOADS_MA or abs(1e3 * level - load_ma) > 1e-3:
            raise MeasureError(f"a hold at {1e3 * level:.3f} mA, not at {' or '.join(map(str, PIN_LOADS_MA))} mA")
        if end is None:
            raise MeasureError(f"ISENSE at {voltage:.4f} V at {load_ma} mA, at neither end of its range")
        if current <= 0:
            raise MeasureError(f"sense current {1e6 * current:.3f} uA at {load_ma} mA (reversed sign)")
        name = f"{load_ma}ma_{end}"
        if name in errors:
            raise MeasureError(f"two holds at {load_ma} mA with the pin {end}")
        errors[name] = 100.0 * (current / (level / 1000.0) - 1.0)
        pins[name] = voltage
    expected = {f"{load_ma}ma_{end}" for load_ma in PIN_LOADS_MA for end in ("low", "high")}
    if set(errors) != expected:
        raise MeasureError(f"points {', '.join(sorted(errors)) or 'none'} where "
                           f"{', '.join(sorted(expected))} were expected")
    figures = {"gain_error_pct": worst_error(errors)[1]}
    figures.update({f"error_{name}_pct": value for name, value in errors.items()})
    figures.update({f"pin_{name}_v": value for name, value in pins.items()})
    figures["soft_start_end_us"] = settled / US
    return figures


# ------------------------------------------------------------------------------
# Trip
# ------------------------------------------------------------------------------

def ramp_trip(data, dvdd):
    """Time, load and FAULT edge of a ramp from the turn-on load, the switch on until the edge."""
    time = vector(data, "time")
    load = vector(data, "v(lset)")
    gate = vector(data, "v(xdut.xchannel.gate)")
    move = load_leaves(time, load, TURN_ON_LOAD)
    gate_low(time, gate, move, "the load left its turn-on level")
    if at(time, vector(data, "v(fault)"), move) > dvdd / 2:
        raise MeasureError("FAULT already high when the load leaves its turn-on level")
    edge = fault_edge(data, dvdd, after=move)
    gate_low_over(time, gate, move, edge - US, "the ramp")
    return time, load, edge


def trip_dc(folder, dvdd):
    data = read_raw(folder / "trip_dc.raw")
    time, load, edge = ramp_trip(data, dvdd)
    return {"trip_ma": 1e3 * at(time, load, edge), "fault_us": 1e6 * edge}


def step_start(data, dvdd):
    """Time, load and instant of a load step, with the switch on and FAULT low there."""
    time = vector(data, "time")
    load = vector(data, "v(lset)")
    step = load_leaves(time, load, float(load[0]))
    gate_low(time, vector(data, "v(xdut.xchannel.gate)"), step, "the step")
    if at(time, vector(data, "v(fault)"), step) > dvdd / 2:
        raise MeasureError("FAULT already high before the step")
    return time, load, step


def step_response(data, dvdd, time, load, step, threshold):
    """From the load crossing threshold to switch current below 10 mA, and to FAULT, in us."""
    supply = -vector(data, "i(vvin)")
    cross = crossing(time, load, threshold, rising=True, after=step)
    off = crossing(time, supply, 0.010, rising=False, after=cross)
    return (off - cross) / US, (fault_edge(data, dvdd, after=step) - cross) / US


def trip_step(folder, dvdd):
    data = read_raw(folder / "trip_step.raw")
    time, load, step = step_start(data, dvdd)
    response, fault = step_response(data, dvdd, time, load, step, 0.120)
    return {"response_us": response, "fault_us": fault}


# ------------------------------------------------------------------------------
# Test-mode search
# ------------------------------------------------------------------------------

def code_segments(time, bits, dvdd, start, stop):
    """(start, stop, code) of each interval over which CODE<4:0> holds still."""
    edges = []
    for bit in bits:
        above = bit > dvdd / 2
        changes = np.nonzero(above[1:] != above[:-1])[0]
        for k in changes:
            instant = float(time[k] + (dvdd / 2 - bit[k]) / (bit[k + 1] - bit[k]) * (time[k + 1] - time[k]))
            if start < instant < stop:
                edges.append(instant)
    bounds = [start] + sorted(edges) + [stop]
    segments = []
    for left, right in zip(bounds[:-1], bounds[1:]):
        if right - left <= 0:
            continue
        middle = 0.5 * (left + right)
        code = sum(int(at(time, bit, middle) > dvdd / 2) << index for index, bit in enumerate(bits))
        if segments and segments[-1][2] == code:
            segments[-1] = (segments[-1][0], right, code)
        else:
            segments.append((left, right, code))
    return segments


def searched_code(segments):
    """Last code of a search that stepped upward from 0 on CODE<4:0>.

    Each step may pass only through the bits common to the old and new codes.
    """
    if not segments or segments[0][2] != 0:
        raise MeasureError("the search does not start at code 0")
    expected = 1
    previous = 0
    for _, _, code in segments[1:]:
        common = previous & expected
        if code == expected:
            previous = code
            expected = code + 1
        elif code & ~previous or code & common != common:
            # Bits that clear in one step cross the threshold a little apart,
            # so any code between the old code and the common bits is allowed.
            raise MeasureError(f"code {code} where {expected} or the common bits "
                               f"{common} were expected")
    return previous


def dwell_end(segments, code):
    """End of the last segment that held the code."""
    return max(stop for _, stop, held in segments if held == code)


def logic_level(time, value, instant, dvdd, name):
    """0 or 1 of a bridge output, which must sit within 20 % of a rail."""
    level = at(time, value, instant)
    if level < 0.2 * dvdd:
        return 0
    if level > 0.8 * dvdd:
        return 1
    raise MeasureError(f"{name} at {level:.3f} V at {instant / US:.2f} us, neither low nor high")


# The sequencer judges FAULT through two flip-flops, so it sees FAULT as it
# was two clocks (0.2 us) before the end of a dwell. A code ahead of the
# result must have ended its dwell with FAULT low at least that long before.
SAMPLE_LEAD = 0.35 * US
RESULT_SETTLE = 0.2 * US
CODE_MARGIN = 0.05 * US


def test_trip(folder, dvdd):
    return search_figures(read_raw(folder / "test_trip.raw"), dvdd)


def search_figures(data, dvdd):
    """Test-mode trip and load trip of one run of the test_trip body."""
    time = vector(data, "time")
    gate = vector(data, "v(xdut.xchannel.gate)")
    fault = vector(data, "v(fault)")
    test = vector(data, "v(test)")
    enable = vector(data, "v(en)")
    load = vector(data, "v(lset)")
    done = vector(data, "v(done)")
    error = vector(data, "v(error)")
    bits = [vector(data, f"v(c{bit})") for bit in range(5)]
    result_bits = [vector(data, f"v(result{bit})") for bit in range(5)]

    test_on = crossing(time, test, dvdd / 2, rising=True)
    gate_low(time, gate, test_on, "the search")
    if at(time, fault, test_on) > dvdd / 2:
        raise MeasureError("FAULT already high when the search starts")
    try:
        done_edge = crossing(time, done, dvdd / 2, rising=True, after=test_on)
    except MeasureError:
        raise MeasureError("DONE never rose after the search started") from None
    highest = float(np.max(window(time, error, test_on, time[-1])))
    if highest > dvdd / 2:
        raise MeasureError(f"ERROR high ({highest:.3f} V) after the search started")
    read = done_edge + RESULT_SETTLE
    result = sum(logic_level(time, value, read, dvdd, f"RESULT<{bit}>") << bit
                 for bit, value in enumerate(result_bits))

    test_off = crossing(time, test, dvdd / 2, rising=False, after=test_on)
    if float(np.max(window(time, load, 0, test_off))) > 1e-6:
        raise MeasureError("load current during the search")
    segments = code_segments(time, bits, dvdd, test_on, test_off - CODE_MARGIN)
    code = searched_code(segments)
    if code != result:
        raise MeasureError(f"RESULT {result} where CODE stopped at {code}")
    if code == 0:
        raise MeasureError("code 0 tripped")
    if at(time, fault, done_edge) < dvdd / 2:
        raise MeasureError("FAULT low when DONE rose")
    if at(time, fault, dwell_end(segments, code - 1) - SAMPLE_LEAD) > dvdd / 2:
        raise MeasureError(f"FAULT already high before the dwell of code {code - 1} ended")
    if any(at(time, bit, test_off + US) > dvdd / 2 for bit in bits):
        raise MeasureError("CODE not back at 0 after the search")

    try:
        en_off = crossing(time, enable, dvdd / 2, rising=False, after=done_edge)
        en_on = crossing(time, enable, dvdd / 2, rising=True, after=en_off)
    except MeasureError:
        raise MeasureError("EN not cycled after DONE") from None
    if at(time, load, en_on) > TURN_ON_LOAD + 1e-6:
        raise MeasureError("load above 70 mA at turn-on")
    move = load_leaves(time, load, float(at(time, load, en_on)), after=en_on)
    gate_low(time, gate, move, "the load ramp")
    if at(time, fault, move) > dvdd / 2:
        raise MeasureError("FAULT still high after EN was cycled")
    try:
        load_edge = fault_edge(data, dvdd, after=move)
    except MeasureError:
        raise MeasureError("no load trip (FAULT never rose on the load ramp)") from None
    gate_low_over(time, gate, move, load_edge - US, "the load ramp")
    load_trip = 1e3 * at(time, load, load_edge)
    test_trip_ma = (result - 0.5) * 5.0
    return {"test_minus_load_ma": test_trip_ma - load_trip, "test_trip_ma": test_trip_ma,
            "load_trip_ma": load_trip, "trip_code": result, "done_us": done_edge / US}


# ------------------------------------------------------------------------------
# Supply and switch
# ------------------------------------------------------------------------------

def quiescent(folder):
    return quiescent_figures(read_raw(folder / "quiescent.raw"))


def quiescent_figures(data):
    time = vector(data, "time")
    end = time[-1]
    gate = vector(data, "v(xdut.xchannel.gate)")
    gate_low_over(time, gate, end - 10 * US, end, "the quiescent window")
    supply = -vector(data, "i(vvin)") - vector(data, "i(vdvdd)") + np.abs(vector(data, "i(vadc)"))
    bias = 10e-6
    return {"iq_ua": 1e6 * (average(time, supply, end - 10 * US, end) + bias)}


def switch_ron(folder):
    data = read_raw(folder / "switch_ron.raw")
    time = vector(data, "time")
    end = time[-1]
    load = vector(data, "v(lset)")
    gate = vector(data, "v(xdut.xchannel.gate)")
    move = load_leaves(time, load, float(load[0]))
    gate_low(time, gate, move, "the load rose to its test level")
    gate_low_over(time, gate, move, end, "the on-resistance window")
    drop = average(time, vector(data, "v(vin)") - vector(data, "v(vout)"), end - 2 * US, end)
    current = average(time, load, end - 2 * US, end)
    if current <= 0:
        raise MeasureError("no load current")
    return {"ron_ohm": drop / current, "load_ma": 1e3 * current}


def leakage(folder):
    data = read_raw(folder / "leakage.raw")
    time = vector(data, "time")
    end = time[-1]
    gate = window(time, vector(data, "v(xdut.xchannel.gate)"), end - 10 * US, end)
    vin = window(time, vector(data, "v(vin)"), end - 10 * US, end)
    if np.any(gate < vin - 0.3):
        raise MeasureError("GATE not at VIN, so the switch was not off")
    return {"off_leakage_ua": 1e6 * average(time, vector(data, "i(vvout)"), end - 10 * US, end)}


# ------------------------------------------------------------------------------
# Drain-equalising loop
# ------------------------------------------------------------------------------

# Saturated points of each iload run of the loop testbench, in mA, keyed by
# the load of its 'on' point. The deck holds the same split.
PLATEAU_LOADS = {10: (20, 30), 150: (90, 100)}
SATURATED_VOUT = 2.0
VOUT_TOLERANCE = 0.05
HOLD_SHARE = 0.01


def plateau_load(point):
    """Load of a saturated point from its name (sat_20ma is 20 mA)."""
    return 1e-3 * float(point.removeprefix("sat_").removesuffix("ma"))


def operating_check(point, operating):
    """Fail unless the switch is where the point puts it.

    'on' must be in triode with GATE at VSS. A saturated point must be in
    saturation with VOUT on its plateau, its load as named, and the source
    that holds VOUT carrying under 1 % of the load.
    """
    vout = float(np.real(vector(operating, "v(vout)"))[0])
    gate = float(np.real(vector(operating, "v(gate)"))[0])
    load = float(np.real(vector(operating, "v(lset)"))[0])
    vsat = float(np.real(vector(operating, "vsat"))[0])
    hold = float(np.real(vector(operating, "i(vhold)"))[0])
    if point == "on":
        if vsat >= 0:
            raise MeasureError(f"switch not in triode at the 'on' point (vds - vdsat = {vsat:.3f} V)")
        if abs(gate) > 0.01:
            raise MeasureError(f"GATE at {gate:.3f} V at the 'on' point, not at VSS")
        if load <= 0:
            raise MeasureError(f"no load at the 'on' point ({load:g} A)")
        return vout, gate
    expected = plateau_load(point)
    if abs(load - expected) > 1e-6:
        raise MeasureError(f"load {1e3 * load:.3f} mA at {point}, not {1e3 * expected:g} mA")
    if vsat <= 0:
        raise MeasureError(f"switch not saturated at {point} (vds - vdsat = {vsat:.3f} V)")
    if abs(vout - SATURATED_VOUT) > VOUT_TOLERANCE:
        raise MeasureError(f"VOUT {vout:.3f} V at {point}, not at the {SATURATED_VOUT} V plateau")
    if abs(hold) > HOLD_SHARE * expected:
        raise MeasureError(f"the VOUT hold carries {1e3 * hold:.3f} mA at {point}, "
                           f"so the switch does not pass the load")
    return vout, gate


def loop_point(folder, point):
    vout, gate = operating_check(point, read_raw(folder / f"loop_{point}_op.raw"))
    runs = []
    frequencies = []
    for injection in ("voltage", "current"):
        data = read_raw(folder / f"loop_{point}_{injection}.raw")
        runs.append((vector(data, "v(mcg)"), -vector(data, "i(vprobe)")))
        frequencies.append(vector(data, "frequency"))
    if frequencies[0].shape != frequencies[1].shape or not np.allclose(frequencies[0], frequencies[1]):
        raise MeasureError(f"the two injections at {point} have different frequencies")
    gain = loop_gain(runs[0], runs[1])
    phase_margin, gain_margin, unity = margins(frequencies[0], gain)
    return {"pm": phase_margin, "gm": gain_margin, "unity_mhz": unity / 1e6,
            "dc_db": 20 * math.log10(abs(gain[0])), "vout_v": vout, "gate_v": gate}


def worst_margins(points):
    """Lowest phase margin and lowest gain margin over the points, with their names."""
    if not points:
        raise MeasureError("no loop points")
    phase_point = min(points, key=lambda name: points[name]["pm"])
    gain_point = min(points, key=lambda name: points[name]["gm"])
    return phase_point, gain_point


def loop_points(folder):
    """Points of one iload run: 'on' first, then its saturated points."""
    load = float(np.real(vector(read_raw(folder / "loop_on_op.raw"), "v(lset)"))[0])
    key = round(1e3 * load)
    if key not in PLATEAU_LOADS or abs(1e3 * load - key) > 1e-3:
        raise MeasureError(f"'on' point at {1e3 * load:g} mA, which has no saturated points "
                           f"(expected one of {', '.join(f'{value} mA' for value in PLATEAU_LOADS)})")
    return ["on"] + [f"sat_{plateau}ma" for plateau in PLATEAU_LOADS[key]], key


def point_place(point, on_load_ma):
    """(load in mA, 1 if saturated) of a loop point."""
    if point == "on":
        return on_load_ma, 0
    return round(1e3 * plateau_load(point)), 1


def sense_loop(folder):
    names, on_load_ma = loop_points(folder)
    points = {point: loop_point(folder, point) for point in names}
    phase_point, gain_point = worst_margins(points)
    phase_load, phase_saturated = point_place(phase_point, on_load_ma)
    gain_load, gain_saturated = point_place(gain_point, on_load_ma)
    figures = {"phase_margin_deg": points[phase_point]["pm"],
               "phase_margin_load_ma": phase_load,
               "phase_margin_saturated": phase_saturated,
               "gain_margin_db": points[gain_point]["gm"],
               "gain_margin_load_ma": gain_load,
               "gain_margin_saturated": gain_saturated}
    for point, result in points.items():
        figures[f"pm_{point}_deg"] = result["pm"]
        figures[f"gm_{point}_db"] = result["gm"]
        figures[f"unity_{point}_mhz"] = result["unity_mhz"]
        figures[f"dc_gain_{point}_db"] = result["dc_db"]
        figures[f"vout_{point}_v"] = result["vout_v"]
        figures[f"gate_{point}_v"] = result["gate_v"]
    return figures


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

    def gate_off(self, start, stop):
        """GATE within 0.3 V of VIN and switch current under 10 mA."""
        vin = window(self.time, self.v("v(vin)"), start, stop)
        gate = window(self.time, self.v("v(xdut.xchannel.gate)"), start, stop)
        supply = window(self.time, -self.v("i(vvin)"), start, stop)
        return bool(np.all(gate > vin - 0.3)) and bool(np.all(supply < 0.010))

    def fault_low(self, start, stop):
        return bool(np.all(window(self.time, self.v("v(fault)"), start, stop) < self.dvdd / 2))

    def fault_high(self, start, stop):
        return bool(np.all(window(self.time, self.v("v(fault)"), start, stop) > self.dvdd / 2))

    def output_up(self, instant):
        vin = at(self.time, self.v("v(vin)"), instant)
        return at(self.time, self.v("v(vout)"), instant) > vin - 0.2

    def gate_on(self, instant):
        return at(self.time, self.v("v(xdut.xchannel.gate)"), instant) <= GATE_ON_MAX

    def sense_ok(self, start, stop, load_ma):
        sense = 1e6 * average(self.time, -self.v("i(vadc)"), start, stop)
        self.results[f"{self.name}_sense_{load_ma}_ua"] = sense
        return abs(sense - load_ma) <= 0.03 * load_ma + 5.0

    def peak_inrush_ma(self, start, stop):
        charge = window(self.time, self.v("v(esr)"), start, stop) / 10e-3
        return 1e3 * float(np.max(charge))


# Event times of the channel testbench, in us; the deck holds the same values.
MAIN = {"en_on": 20, "sense50": 110, "sense100": 125, "step": 130, "fall": 140,
        "en_off": 195, "en_back": 205, "end": 300}
VIN_FIRST = {"dvdd_up": 40, "en_on": 60, "end": 160}
DVDD_FIRST = {"vin_up": 20, "en_on": 50, "end": 150}
SHORT = {"en_on": 20, "end": 120}
SHORT_ON = {"en_on": 20, "short": 110, "end": 130}
DVDD_LOSS = {"en_on": 20, "lost": 110, "back": 130, "en_back": 140, "end": 240}


def main_case(folder, dvdd):
    main = Scenario(folder, "main", dvdd)
    t = {key: value * US for key, value in MAIN.items()}
    main.check("off_at_power_up", main.switch_off(0, t["en_on"]))
    inrush = main.peak_inrush_ma(t["en_on"], t["sense50"])
    main.results["main_inrush_ma"] = inrush
    main.check("inrush_under_30ma", inrush <= 30.0)
    main.check("no_trip_at_turn_on", main.fault_low(t["en_on"], t["step"]))
    main.check("on_after_soft_start", main.output_up(t["sense50"] - 10 * US)
               and main.gate_on(t["sense50"] - 10 * US))
    main.check("sense_50ma", main.sense_ok(t["sense50"] - 5 * US, t["sense50"], 50))
    main.check("sense_100ma", main.sense_ok(t["sense100"] - 5 * US, t["sense100"], 100))
    main.check("on_before_step", main.gate_on(t["step"]))
    cross = crossing(main.time, main.v("v(lset)"), 0.120, rising=True, after=t["step"])
    try:
        edge = fault_edge(main.data, dvdd, after=t["step"])
        main.check("trip_on_step", edge - cross <= 5 * US)
    except MeasureError:
        main.check("trip_on_step", False)
    supply = -main.v("i(vvin)")
    main.check("switch_off_after_trip",
               bool(np.all(window(main.time, supply, cross + 5 * US, t["en_off"]) < 0.010)))
    main.check("latched_50us", main.fault_high(t["fall"] + 2 * US, t["en_off"])
               and bool(np.all(window(main.time, main.v("v(xdut.xchannel.gate)") - main.v("v(vin)"),
                                      t["fall"], t["en_off"]) > -0.3)))
    main.check("fault_clears_with_en_low", main.fault_low(t["en_off"] + 3 * US, t["en_back"]))
    main.check("restart_without_trip", main.fault_low(t["en_back"], t["end"]))
    main.check("on_after_restart", main.output_up(t["end"]) and main.gate_on(t["end"]))
    return main.results


def supply_order_cases(folder, dvdd):
    results = {}
    late = Scenario(folder, "vin_first", dvdd)
    t = {key: value * US for key, value in VIN_FIRST.items()}
    late.check("off_while_dvdd_absent", late.switch_off(0, t["dvdd_up"]))
    late.check("off_until_en", late.switch_off(t["dvdd_up"], t["en_on"]))
    late.check("turns_on", late.output_up(t["end"]) and late.gate_on(t["end"])
               and late.fault_low(t["en_on"], t["end"]))
    results.update(late.results)

    early = Scenario(folder, "dvdd_first", dvdd)
    t = {key: value * US for key, value in DVDD_FIRST.items()}
    early.check("off_until_en", early.switch_off(0, t["en_on"]))
    early.check("turn_on_at_70ma_no_trip", early.fault_low(t["en_on"], t["end"]))
    early.check("turns_on_at_70ma", early.output_up(t["end"]) and early.gate_on(t["end"]))
    results.update(early.results)
    return results


def short_cases(folder, dvdd):
    results = {}
    short = Scenario(folder, "short", dvdd)
    t = {key: value * US for key, value in SHORT.items()}
    try:
        edge = fault_edge(short.data, dvdd, after=t["en_on"])
        short.check("trips", True)
        short.check("switch_off_after_trip", short.gate_off(edge + 5 * US, t["end"]))
        short.results["short_peak_ma"] = 1e3 * float(np.max(-short.v("i(vvin)")))
    except MeasureError:
        short.check("trips", False)
        short.check("switch_off_after_trip", False)
    results.update(short.results)

    hard = Scenario(folder, "short_on", dvdd)
    t = {key: value * US for key, value in SHORT_ON.items()}
    gate = hard.v("v(xdut.xchannel.gate)")
    hard.check("on_before_short", hard.gate_on(t["short"]) and hard.output_up(t["short"])
               and hard.fault_low(t["en_on"], t["short"]))
    lowest = float(np.min(gate))
    hard.results["short_on_gate_min_v"] = lowest
    hard.check("gate_above_minus_0v3", lowest >= -0.3)
    supply = -hard.v("i(vvin)")
    hard.results["short_on_peak_ma"] = 1e3 * float(np.max(window(hard.time, supply, t["short"], t["end"])))
    try:
        edge = fault_edge(hard.data, dvdd, after=t["short"])
        hard.results["short_on_fault_us"] = (edge - t["short"]) / US
        hard.check("trips", True)
        hard.check("switch_off_after_trip", hard.gate_off(edge + 5 * US, t["end"]))
    except MeasureError:
        hard.check("trips", False)
        hard.check("switch_off_after_trip", False)
    results.update(hard.results)
    return results


def dvdd_loss_case(folder, dvdd):
    lost = Scenario(folder, "dvdd_loss", dvdd)
    t = {key: value * US for key, value in DVDD_LOSS.items()}
    lost.check("on_before_loss", lost.gate_on(t["lost"]) and lost.output_up(t["lost"]))
    overdrive = lost.v("v(xdut.xchannel.gate)") - lost.v("v(vin)")
    try:
        off = crossing(lost.time, overdrive, -0.3, rising=True, after=t["lost"])
        lost.results["dvdd_loss_off_us"] = (off - t["lost"]) / US
    except MeasureError:
        pass
    lost.check("off_within_10us", lost.gate_off(t["lost"] + 10 * US, t["en_back"]))
    lost.check("fault_low", lost.fault_low(t["en_on"], t["end"]))
    lost.check("off_until_en", lost.gate_off(t["back"] + 2 * US, t["en_back"]))
    lost.check("turns_on_again", lost.output_up(t["end"]) and lost.gate_on(t["end"]))
    return lost.results


def with_failed_checks(figures):
    """The figures and the count of their failed checks (every 0/1 figure without a unit)."""
    figures = dict(figures)
    figures["failed_checks"] = sum(value for key, value in figures.items()
                                   if not key.endswith(("_ua", "_ma", "_v", "_us")))
    return figures


def channel(folder, dvdd):
    return with_failed_checks(main_case(folder, dvdd))


def channel_supplies(folder, dvdd):
    return with_failed_checks({**supply_order_cases(folder, dvdd), **dvdd_loss_case(folder, dvdd)})


def channel_shorts(folder, dvdd):
    return with_failed_checks(short_cases(folder, dvdd))


# ------------------------------------------------------------------------------
# Over-power mode
# ------------------------------------------------------------------------------

POWER_NOMINAL = 0.396
VREF_NOMINAL = 1.2
ITRIP_NOMINAL = 12e-6
ITRIP_VECTOR = "i(@iitrip[current])"


def power_threshold(vref, itrip):
    """P_TH in W for the VREF and ITRIP that the testbench applies."""
    if vref <= 0 or itrip <= 0:
        raise MeasureError(f"VREF {vref:g} V and ITRIP {itrip:g} A must both be positive")
    return POWER_NOMINAL * (vref / VREF_NOMINAL) * (itrip / ITRIP_NOMINAL)


def opp_high(time, opp, start, stop, dvdd, event):
    """Fail unless OPP is high over [start, stop]."""
    lowest = float(np.min(window(time, opp, start, stop)))
    if lowest < dvdd / 2:
        raise MeasureError(f"OPP at {lowest:.3f} V between {start / US:.2f} and {stop / US:.2f} us, "
                           f"so the over-power mode was not selected for {event}")


def opp_trip(folder, dvdd):
    data = read_raw(folder / "opp_trip.raw")
    time, load, edge = ramp_trip(data, dvdd)
    enable_edge = crossing(time, vector(data, "v(en)"), dvdd / 2, rising=True)
    opp_high(time, vector(data, "v(opp)"), enable_edge, edge, dvdd, "the turn-on and the ramp")

    vin = at(time, vector(data, "v(vin)"), edge)
    current = at(time, load, edge)
    threshold = power_threshold(at(time, vector(data, "v(vref_set)"), edge),
                                at(time, vector(data, ITRIP_VECTOR), edge))
    return {"power_error_pct": 100.0 * (vin * current / threshold - 1.0),
            "trip_ma": 1e3 * current, "threshold_ma": 1e3 * threshold / vin,
            "power_mw": 1e3 * vin * current, "vin_v": vin, "fault_us": edge / US}


def opp_vref(folder, dvdd, stages=3):
    """Over-power trips at three VREF levels in one run, EN cycled between.

    Each trip's load power is taken against P_TH at its own VREF, and the
    proportionality error of the first and last trips against the middle one
    (VREF 1.2 V) is the figure: VREF moves the trip by exactly its own ratio
    when it is 0. A trip missing from its stage fails.
    """
    data = read_raw(folder / "opp_vref.raw")
    time = vector(data, "time")
    load = vector(data, "v(lset)")
    gate = vector(data, "v(xdut.xchannel.gate)")
    fault = vector(data, "v(fault)")
    enable = vector(data, "v(en)")
    opp = vector(data, "v(opp)")

    rises = []
    after = None
    while len(rises) < stages:
        try:
            edge = crossing(time, enable, dvdd / 2, rising=True, after=after)
        except MeasureError:
            break
        rises.append(edge)
        after = edge + US
    if len(rises) != stages:
        raise MeasureError(f"{len(rises)} EN rising edges, {stages} expected")

    trips = []
    for index, rise in enumerate(rises):
        level = at(time, load, rise + 10 * US)
        move = load_leaves(time, load, level + 1e-4, after=rise)
        gate_low(time, gate, move, f"stage {index + 1}'s load left {1e3 * level:.0f} mA")
        if at(time, fault, move) > dvdd / 2:
            raise MeasureError(f"FAULT already high when stage {index + 1}'s ramp begins")
        edge = fault_edge(data, dvdd, after=move)
        if index + 1 < stages and edge > rises[index + 1]:
            raise MeasureError(f"stage {index + 1} ended without a trip")
        gate_low_over(time, gate, move, edge - US, f"stage {index + 1}'s ramp")
        opp_high(time, opp, rise, edge, dvdd, f"stage {index + 1}")
        vref = at(time, vector(data, "v(vref_set)"), edge)
        power = at(time, vector(data, "v(vin)"), edge) * at(time, load, edge)
        threshold = power_threshold(vref, at(time, vector(data, ITRIP_VECTOR), edge))
        trips.append((vref, power, threshold))

    middle = stages // 2
    reference = trips[middle][1] / trips[middle][0]
    figures = {}
    worst = 0.0
    for index, (vref, power, threshold) in enumerate(trips):
        tag = f"{round(100 * vref):d}"
        figures[f"power_error_pct_{tag}"] = 100.0 * (power / threshold - 1.0)
        if index != middle:
            error = 100.0 * (power / vref / reference - 1.0)
            figures[f"proportion_error_pct_{tag}"] = error
            if abs(error) > abs(worst):
                worst = error
    return {"proportion_error_pct": worst, **figures}


def opp_step(folder, dvdd):
    data = read_raw(folder / "opp_step.raw")
    time, load, step = step_start(data, dvdd)
    enable_edge = crossing(time, vector(data, "v(en)"), dvdd / 2, rising=True)
    opp_high(time, vector(data, "v(opp)"), enable_edge, time[-1], dvdd, "the turn-on and the step")

    vin = at(time, vector(data, "v(vin)"), step)
    threshold = power_threshold(at(time, vector(data, "v(vref_set)"), step),
                                at(time, vector(data, ITRIP_VECTOR), step)) / vin
    if float(np.max(load)) <= threshold:
        raise MeasureError(f"the step never passes the over-power threshold of {1e3 * threshold:.1f} mA")
    response, fault = step_response(data, dvdd, time, load, step, threshold)
    return {"response_us": response, "threshold_ma": 1e3 * threshold, "fault_us": fault}


# Event times of the over-power channel testbench, in us; the deck holds the
# same values. Each ramp is (start, stop, end of its hold).
OPP_CHANNEL = {"en_on": 20, "toggles": 100, "toggles_end": 138, "ramp_oc": (165, 175, 200),
               "opp_on": 232, "ramp_opp": (240, 250, 275), "step": 275, "fall": 286,
               "en_off": 300, "en_back": 310, "end": 395}
OPP_TOGGLES = 4
RAMP_VOLTS = 0.6
RAMP_TOLERANCE = 0.05
SUPPLY_RANGE = (3.0, 3.6)
REFERENCE_LAG = 10 * US
REFERENCE_SETTLED = 2 * US
REFERENCE_TOLERANCE = 0.02
REFERENCE_VECTORS = tuple(f"i(@n.xdut.xchannel.xcomp.xodiode{unit}.nsg13_hv_pmos[ids])" for unit in range(1, 5))


def edges(time, value, level, start, stop):
    """Number of crossings of level, either way, within [start, stop]."""
    above = window(time, value, start, stop) > level
    return int(np.count_nonzero(above[1:] != above[:-1]))


def span(time, value, start, stop):
    """Points of value over [start, stop], with both ends interpolated."""
    inside = (time > start) & (time < stop)
    return (np.concatenate(([start], time[inside], [stop])),
            np.concatenate(([at(time, value, start)], value[inside], [at(time, value, stop)])))


def reference_settling(time, reference, stop, hold_end):
    """Settled reference and the largest departure from it, from the lag on.

    The settled value is the average over the last 2 us of the hold, and the
    departure is taken from 10 us after the ramp's end to the end of the hold.
    """
    instants, values = span(time, reference, hold_end - REFERENCE_SETTLED, hold_end)
    settled = float(np.trapezoid(values, instants) / REFERENCE_SETTLED)
    if settled <= 0:
        raise MeasureError(f"over-power reference {1e6 * settled:.3f} uA after the ramp (reversed sign)")
    _, values = span(time, reference, stop + REFERENCE_LAG, hold_end)
    return settled, float(np.max(np.abs(values - settled)))


def opp_ramp(case, mode, reference):
    """Checks of one VIN ramp at 95 mA, in the mode named oc or opp."""
    start, stop, hold_end = (value * US for value in OPP_CHANNEL[f"ramp_{mode}"])
    time = case.time
    vin = case.v("v(vin)")
    before, after = at(time, vin, start), at(time, vin, stop)
    case.results[f"opp_ramp_{mode}_from_v"] = before
    case.results[f"opp_ramp_{mode}_to_v"] = after
    low, high = SUPPLY_RANGE
    case.check(f"ramp_{mode}_across_range",
               abs(abs(after - before) - RAMP_VOLTS) <= RAMP_TOLERANCE
               and min(before, after) >= low - RAMP_TOLERANCE and max(before, after) <= high + RAMP_TOLERANCE)
    opp = window(time, case.v("v(opp)"), start, hold_end)
    selected = bool(np.all(opp > case.dvdd / 2)) if mode == "opp" else bool(np.all(opp < case.dvdd / 2))
    case.check(f"ramp_{mode}_mode_held", selected)
    case.check(f"ramp_{mode}_on_before", case.gate_on(start))
    case.check(f"ramp_{mode}_no_trip", case.fault_low(start, hold_end)
               and float(np.max(window(time, case.v("v(xdut.xchannel.gate)"), start, hold_end))) <= GATE_ON_MAX)
    settled, departure = reference_settling(time, reference, stop, hold_end)
    case.results[f"opp_ramp_{mode}_reference_ua"] = 1e6 * settled
    case.results[f"opp_ramp_{mode}_departure_ua"] = 1e6 * departure
    case.check(f"ramp_{mode}_reference_settled", departure <= REFERENCE_TOLERANCE * settled)


def opp_case(folder, dvdd):
    case = Scenario(folder, "opp", dvdd)
    t = {key: (value * US if not isinstance(value, tuple) else value) for key, value in OPP_CHANNEL.items()}
    time = case.time
    gate = case.v("v(xdut.xchannel.gate)")
    opp = case.v("v(opp)")
    reference = sum(case.v(name) for name in REFERENCE_VECTORS)

    case.check("off_at_power_up", case.switch_off(0, t["en_on"]))
    case.check("no_trip_at_turn_on", case.fault_low(t["en_on"], t["toggles"]))
    case.check("on_before_toggles", case.gate_on(t["toggles"] - US) and case.output_up(t["toggles"] - US))
    case.check("opp_toggled", edges(time, opp, dvdd / 2, t["toggles"] - US, t["toggles_end"]) == OPP_TOGGLES)
    case.check("toggles_no_trip", case.fault_low(t["toggles"] - US, t["toggles_end"]))
    highest = float(np.max(window(time, gate, t["toggles"] - US, t["toggles_end"])))
    case.results["opp_toggle_gate_max_v"] = highest
    case.check("toggles_gate_held", highest <= GATE_ON_MAX)

    opp_ramp(case, "oc", reference)
    opp_ramp(case, "opp", reference)

    case.check("on_before_step", case.gate_on(t["step"]) and case.fault_low(t["opp_on"], t["step"]))
    case.check("opp_high_at_step", at(time, opp, t["step"]) > dvdd / 2)
    vin = at(time, case.v("v(vin)"), t["step"])
    threshold = power_threshold(at(time, case.v("v(vref_set)"), t["step"]),
                                at(time, case.v(ITRIP_VECTOR), t["step"])) / vin
    case.results["opp_step_threshold_ma"] = 1e3 * threshold
    try:
        cross = crossing(time, case.v("v(lset)"), threshold, rising=True, after=t["step"])
        edge = fault_edge(case.data, dvdd, after=t["step"])
        case.results["opp_trip_delay_us"] = (edge - cross) / US
        case.check("trip_on_step", edge - cross <= 5 * US)
        supply = -case.v("i(vvin)")
        case.check("switch_off_after_trip",
                   bool(np.all(window(time, supply, cross + 5 * US, t["en_off"]) < 0.010)))
    except MeasureError:
        case.check("trip_on_step", False)
        case.check("switch_off_after_trip", False)
    case.check("latched", case.fault_high(t["fall"] + 2 * US, t["en_off"])
               and bool(np.all(window(time, gate - case.v("v(vin)"), t["fall"], t["en_off"]) > -0.3)))
    case.check("fault_clears_with_en_low", case.fault_low(t["en_off"] + 3 * US, t["en_back"]))
    case.check("restart_without_trip", case.fault_low(t["en_back"], t["end"]))
    case.check("on_after_restart", case.output_up(t["end"]) and case.gate_on(t["end"]))
    return case.results


def test_trip_opp(folder, dvdd):
    data = read_raw(folder / "test_trip.raw")
    time = vector(data, "time")
    enable_edge = crossing(time, vector(data, "v(en)"), dvdd / 2, rising=True)
    opp_high(time, vector(data, "v(opp)"), enable_edge, time[-1], dvdd, "the search and the load ramp")
    return search_figures(data, dvdd)


def quiescent_opp(folder, dvdd):
    data = read_raw(folder / "quiescent_opp.raw")
    time = vector(data, "time")
    end = time[-1]
    opp_high(time, vector(data, "v(opp)"), end - 10 * US, end, dvdd, "the quiescent window")
    figures = quiescent_figures(data)
    reference = 1e6 * average(time, np.abs(vector(data, "i(vvref)")), end - 10 * US, end)
    figures["iq_ua"] += reference
    figures["vref_ua"] = reference
    return figures


def channel_opp(folder, dvdd):
    return with_failed_checks(opp_case(folder, dvdd))


# ------------------------------------------------------------------------------
# VIN slew while on
# ------------------------------------------------------------------------------

SLEW_LOW = 3.02
SLEW_HIGH = 3.58
SLEW_ON = 10 * US


def rising_ramps(time, vin, after):
    """(start, slew in V/us) of each rise of VIN from 3.02 V after 'after'.

    The slew is the least-squares slope over the points between 3.02 and
    3.58 V, so a ramp that the run's end cuts short still has one.
    """
    ramps = []
    start = after
    while True:
        try:
            low = crossing(time, vin, SLEW_LOW, rising=True, after=start)
        except MeasureError:
            return ramps
        try:
            high = crossing(time, vin, SLEW_HIGH, rising=True, after=low)
        except MeasureError:
            high = float(time[-1])
        inside = (time >= low) & (time <= high) & (vin >= SLEW_LOW) & (vin <= SLEW_HIGH)
        if inside.sum() < 2:
            raise MeasureError(f"too few points on the VIN ramp at {low / US:.2f} us")
        slope = np.polyfit(time[inside], vin[inside], 1)[0]
        if slope <= 0:
            raise MeasureError(f"VIN falls on the ramp at {low / US:.2f} us")
        ramps.append((low, slope * US))
        if high >= time[-1]:
            return ramps
        start = high


def opp_slew(folder, dvdd):
    data = read_raw(folder / "opp_slew.raw")
    time = vector(data, "time")
    vin = vector(data, "v(vin)")
    load = vector(data, "v(lset)")
    gate = vector(data, "v(xdut.xchannel.gate)")
    opp = window(time, vector(data, "v(opp)"), SLEW_ON, time[-1])
    if np.all(opp > dvdd / 2):
        mode = 1
    elif np.all(opp < dvdd / 2):
        mode = 0
    else:
        raise MeasureError("OPP changes during the run, so the mode is not one")

    move = load_leaves(time, load, TURN_ON_LOAD)
    gate_low(time, gate, move, "the load rose to 100 mA")
    if at(time, vector(data, "v(fault)"), move) > dvdd / 2:
        raise MeasureError("FAULT already high when the load rises to 100 mA")
    ramps = rising_ramps(time, vin, move)
    try:
        edge = fault_edge(data, dvdd, after=move)
    except MeasureError:
        edge = None
    if edge is not None and (not ramps or edge < ramps[0][0]):
        raise MeasureError(f"FAULT rose at {edge / US:.2f} us, before the first VIN ramp")
    if not ramps:
        raise MeasureError("no VIN ramp after the load rose")
    passed = [slew for start, slew in ramps if edge is None or start < edge]
    if edge is not None:
        tripped = passed.pop()
        if not passed:
            raise MeasureError(f"the first ramp ({tripped:.4f} V/us) tripped, so the testbench needs lower slews")
    gate_low_over(time, gate, move, (edge - US) if edge is not None else time[-1], "the ramps that did not trip")
    figures = {"mode": mode, "largest_slew_v_per_us": max(passed), "ramps": len(passed),
               "tripped": int(edge is not None)}
    if edge is not None:
        figures["trip_slew_v_per_us"] = tripped
        figures["fault_us"] = edge / US
    return figures


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

BENCHES = {
    "sense_dc": lambda folder, dvdd: sense_dc(folder),
    "sense_pin": lambda folder, dvdd: sense_pin(folder),
    "trip_dc": trip_dc,
    "trip_step": trip_step,
    "test_trip": test_trip,
    "quiescent": lambda folder, dvdd: quiescent(folder),
    "switch_ron": lambda folder, dvdd: switch_ron(folder),
    "leakage": lambda folder, dvdd: leakage(folder),
    "channel": channel,
    "channel_supplies": channel_supplies,
    "channel_shorts": channel_shorts,
    "sense_loop": lambda folder, dvdd: sense_loop(folder),
    "opp_trip": opp_trip,
    "opp_vref": opp_vref,
    "opp_step": opp_step,
    "channel_opp": channel_opp,
    "test_trip_opp": test_trip_opp,
    "quiescent_opp": quiescent_opp,
    "opp_slew": opp_slew,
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
