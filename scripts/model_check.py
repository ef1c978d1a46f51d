#!/usr/bin/env python3
# ==============================================================================
# model_check.py  fit the channel model to block runs
# ==============================================================================
"""Fit the Verilog-A channel model to block simulations at one corner.

Run by signoff as the command bench model_check. The block decks under
benches/model/ are run through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, the
model's parameters are fitted from them alone, and the model and the whole
channel on transistors are then run at 100 mA of load and on through a trip
in each mode. Prints the fitted parameters, sense_error_pct and trip_error_pct
as 'name = number', and writes them to model_parameters.json in $SIGNOFF_DIR.
Any failed run or measure exits 1.
"""

import json
import math
import os
import pathlib
import re
import subprocess
import sys
import time as clock

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from measure import (MeasureError, at, average, crossing, gate_low,  # noqa: E402
                     gate_low_over, load_leaves, read_raw, vector)

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
SOURCE = ROOT / "model" / "shemon.va"

US = 1e-6
FIT_LOW = 10e-3
FIT_HIGH = 150e-3
MIRROR_LOW = 10e-6
MIRROR_HIGH = 150e-6
TRIP_SENSE = 120e-6
STEP_TIME = 120.005 * US
STEP_OVERDRIVE = 0.2
ITRIP_BENCH = 12e-6
COMPARE_LOAD = 0.100
WINDOW = 2 * US

VIN_NOMINAL = 3.3
VREF_NOMINAL = 1.2
VIN_SPAN = (3.0, 3.6)
VREF_SPAN = (1.1, 1.3)
TURN_ON_LOAD = 0.070
RAMP_RATE = 400.0
MODES = ("over_current", "over_power")

SECONDS = {}


class CheckError(Exception):
    """A run or a fit that cannot give a trustworthy figure."""


# ------------------------------------------------------------------------------
# Deck runs
# ------------------------------------------------------------------------------

# A run that a 'stop when' ends also prints 'doAnalyses: pause requested'.
FAILED = re.compile(r"^\s*Error|simulation\(s\) aborted|doAnalyses(?!: pause requested)|"
                    r"^\s*meas\S*\s.*failed|timestep too small",
                    re.MULTILINE | re.IGNORECASE)
INCLUDE = re.compile(r"^(\.include\s+)(\S+)\s*$", re.MULTILINE | re.IGNORECASE)


def compose(deck, header, netlist=None, params=None, model=None):
    """Deck text with the corner's files after its title line.

    Relative .include paths of the deck are taken from the project's root,
    because ngspice runs in the run folder.
    """
    text = pathlib.Path(deck).read_text()
    title, _, body = text.partition("\n")
    body = INCLUDE.sub(lambda m: m.group(1) + (
        m.group(2) if os.path.isabs(m.group(2)) else str(ROOT / m.group(2))), body)
    lines = [title, f".include {header}"]
    if netlist:
        lines.append(f".include {netlist}")
    for name, value in (params or {}).items():
        lines.append(f".param {name}={value:.9g}")
    if model:
        lines.append(model)
    return "\n".join(lines) + "\n" + body


def run_deck(folder, name, text):
    """Run one deck in folder with ngspice and return its output."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    started = clock.monotonic()
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env,
                            capture_output=True, text=True)
    SECONDS[name] = clock.monotonic() - started
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or FAILED.search(log):
        raise CheckError(f"{name}: ngspice failed, see {folder / (name + '.log')}")
    return log


def echoed(log, names):
    """Values that a deck printed as 'name = number', each exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
        if len(found) != 1:
            raise CheckError(f"'{name}' printed {len(found)} times, once expected")
        try:
            value = float(found[0])
        except ValueError:
            raise CheckError(f"'{name}' is not a number: {found[0]}") from None
        if not math.isfinite(value):
            raise CheckError(f"'{name}' is not finite")
        values[name] = value
    return values


def compile_model(folder):
    target = folder / "shemon.osdi"
    result = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)],
                            capture_output=True, text=True)
    (folder / "openvaf.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not target.exists():
        raise CheckError(f"openvaf failed on {SOURCE}, see {folder / 'openvaf.log'}")
    return target


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------

def sweep_window(x, y, low, high, least=3):
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    mask = (x >= low * (1 - 1e-9)) & (x <= high * (1 + 1e-9))
    if mask.sum() < least:
        raise CheckError(f"fewer than {least} sweep points between {low:g} and {high:g}")
    return x[mask], y[mask]


def quadratic(x, y, low, high):
    """Least-squares y = c0 + c1 x + c2 x^2 over [low, high], as (c0, c1, c2)."""
    xs, ys = sweep_window(x, y, low, high, least=4)
    c2, c1, c0 = np.polyfit(xs, ys, 2)
    if c1 <= 0:
        raise CheckError("output falls as input rises (reversed sign)")
    return float(c0), float(c1), float(c2)


def value_at(x, y, point):
    x = np.asarray(x, float)
    if point < x.min() or point > x.max():
        raise CheckError(f"{point:g} outside the sweep")
    return float(np.interp(point, x, np.asarray(y, float)))


def fit_replica(load, replica, vin, vout):
    """Replica current against load, and Ron at the comparison load."""
    terms = quadratic(load, replica, FIT_LOW, FIT_HIGH)
    drop = value_at(load, np.asarray(vin) - np.asarray(vout), COMPARE_LOAD)
    if drop <= 0:
        raise CheckError("no drop across the switch")
    return terms, drop / COMPARE_LOAD


def fit_mirror(inputs, isense, comparator):
    """ISENSE against the mirror input, and the 1:10 copy per ISENSE at the trip."""
    terms = quadratic(inputs, isense, MIRROR_LOW, MIRROR_HIGH)
    copy_out = value_at(inputs, comparator, TRIP_SENSE)
    sense_out = value_at(inputs, isense, TRIP_SENSE)
    if copy_out <= 0 or sense_out <= 0:
        raise CheckError("no mirror output at the trip current")
    return terms, copy_out / sense_out


def fit_compliance(voltage, current):
    """Relative slope of the ISENSE current over its sweep, in 1/V."""
    voltage = np.asarray(voltage, float)
    current = np.asarray(current, float)
    if voltage.size < 3:
        raise CheckError("compliance sweep too short")
    slope, _ = np.polyfit(voltage, current, 1)
    middle = float(np.mean(current))
    if middle <= 0:
        raise CheckError("no ISENSE current in the compliance sweep")
    return float(slope / middle)


def compose_sense(replica_terms, mirror_terms):
    """ISENSE against load as (offset, gain, quad), the mirror after the replica."""
    load = np.linspace(FIT_LOW, FIT_HIGH, 141)
    replica = np.polyval(replica_terms[::-1], load)
    isense = np.polyval(mirror_terms[::-1], replica)
    quad, gain, offset = np.polyfit(load, isense, 2)
    return float(offset), float(gain), float(quad)


def fit_comparator(time, trip, copy, vdd, step_time=STEP_TIME):
    """Rising and falling thresholds at CMP, and the delay after the step."""
    half = vdd / 2
    try:
        rise = crossing(time, trip, half, rising=True)
        fall = crossing(time, trip, half, rising=False, after=rise)
        edge = crossing(time, trip, half, rising=True, after=step_time)
    except MeasureError as error:
        raise CheckError(f"comparator: {error}") from None
    rise_current = float(np.interp(rise, time, copy))
    fall_current = float(np.interp(fall, time, copy))
    if rise_current <= fall_current:
        raise CheckError("comparator falls at or above its rising threshold")
    return rise_current, rise_current - fall_current, edge - step_time


def fit_converter(vin, vref, over_power, over_current):
    """Gain and first-order terms of the over-power reference.

    The copies' current with OPPH high over that with OPPH low, divided by
    (VREF / 1.2 V) x (3.3 V / VIN), is fitted as
    gain x (1 + slope x (VIN - 3.3 V) + vref_slope x (VREF - 1.2 V)).
    Returns gain, slope and vref_slope (1/V) and the largest residual in %.
    """
    arrays = [np.asarray(a, float) for a in (vin, vref, over_power, over_current)]
    vin, vref, over_power, over_current = arrays
    if len({a.size for a in arrays}) != 1 or vin.size < 6:
        raise CheckError("converter sweep too short or of unequal lengths")
    for values, (low, high), name in ((vin, VIN_SPAN, "VIN"), (vref, VREF_SPAN, "VREF")):
        if values.min() > low + 1e-6 or values.max() < high - 1e-6 or np.unique(
                np.round(values, 6)).size < 3:
            raise CheckError(f"converter sweep does not step {name} over {low:g} to {high:g} V")
    if np.any(over_power <= 0) or np.any(over_current <= 0):
        raise CheckError("no copy current in one mode of the converter sweep")

    # exponents of VIN and VREF, about -1 and +1 for a power reference
    share = over_power / over_current
    terms = np.column_stack([np.ones_like(vin), np.log(vin), np.log(vref)])
    _, vin_power, vref_power = np.linalg.lstsq(terms, np.log(share), rcond=None)[0]
    if not (-1.5 < vin_power < -0.5 and 0.5 < vref_power < 1.5):
        raise CheckError(f"over-power reference goes as VIN^{vin_power:.2f} and "
                         f"VREF^{vref_power:.2f}, not as VREF / VIN")

    ratio = share / ((vref / VREF_NOMINAL) * (VIN_NOMINAL / vin))
    terms = np.column_stack([np.ones_like(vin), vin - VIN_NOMINAL, vref - VREF_NOMINAL])
    coefficients = np.linalg.lstsq(terms, ratio, rcond=None)[0]
    gain = float(coefficients[0])
    residual = 100.0 * float(np.max(np.abs(ratio - terms @ coefficients))) / gain
    return gain, float(coefficients[1]) / gain, float(coefficients[2]) / gain, residual


def converter_run(data):
    """fit_converter on vrc.sp's sweep, OPPH high at vcmpb and low at vcmpa."""
    return fit_converter(vector(data, "v(vin)"), vector(data, "v(vref)"),
                         vector(data, "i(vcmpb)"), vector(data, "i(vcmpa)"))


def power_share(parameters, vin, vref=VREF_NOMINAL):
    """Over-power reference per over-current reference, as in the model."""
    return ((vref / VREF_NOMINAL) * (VIN_NOMINAL / vin) * parameters["vrc_gain"]
            * (1.0 + parameters["vrc_slope"] * (vin - VIN_NOMINAL)
               + parameters["vrc_vref_slope"] * (vref - VREF_NOMINAL)))


def expected_trip(parameters, vin, mode, itrip=ITRIP_BENCH):
    """Load current at which the model's comparator reaches its reference, in A."""
    if mode not in MODES:
        raise CheckError(f"unknown trip mode '{mode}'")
    reference = parameters["threshold"] * itrip
    if mode == "over_power":
        reference *= power_share(parameters, vin)
    target = reference / parameters["copy"] - parameters["offset"]
    gain, quad = parameters["gain"], parameters["quad"]
    discriminant = gain * gain + 4 * quad * target
    if target <= 0 or gain <= 0 or discriminant <= 0:
        raise CheckError(f"the model never reaches its {mode} reference")
    # root of quad I^2 + gain I = target in the form that holds as quad goes to 0
    return 2 * target / (gain + math.sqrt(discriminant))


def mode_trips(time, load, fault, opp, dvdd, gate=None):
    """Load at the FAULT edge of each mode's ramp, as {mode: A}.

    The run turns on at 70 mA with OPP low, ramps to the over-current trip,
    cycles EN and turns on again with OPP high for the over-power trip.
    """
    half = dvdd / 2
    trips = {}
    after = None
    for mode, high in zip(MODES, (False, True)):
        move = load_leaves(time, load, TURN_ON_LOAD, after=after)
        if gate is not None:
            gate_low(time, gate, move, f"the {mode} ramp")
        if at(time, fault, move) > half:
            raise CheckError(f"FAULT already high when the {mode} ramp begins")
        edge = crossing(time, fault, half, rising=True, after=move)
        if gate is not None:
            gate_low_over(time, gate, move, edge - US, f"the {mode} ramp")
        for instant in (move, edge):
            if (at(time, opp, instant) > half) != high:
                raise CheckError(f"OPP {'low' if high else 'high'} in the {mode} ramp")
        rate = (at(time, load, edge) - at(time, load, edge - 0.2 * US)) / (0.2 * US)
        if abs(rate - RAMP_RATE) > 0.1 * RAMP_RATE:
            raise CheckError(f"{mode} trip at {rate * 1e-3:.2f} mA/us, off the ramp")
        trips[mode] = at(time, load, edge)
        after = edge
    return trips


def trip_error_pct(model, transistors):
    if model <= 0 or transistors <= 0:
        raise CheckError("no trip current")
    return 100.0 * (model / transistors - 1.0)


def worst_error(errors):
    """The mode and error of largest magnitude, as (mode, %)."""
    if not errors:
        raise CheckError("no trip errors")
    mode = max(errors, key=lambda key: abs(errors[key]))
    return mode, errors[mode]


def sense_error_pct(model, transistors):
    if transistors <= 0:
        raise CheckError("no transistor sense current")
    return 100.0 * (model - transistors) / transistors


def sweep(data):
    """The swept value of a DC run, named by ngspice after the source kind."""
    names = [name for name in ("i(i-sweep)", "v(v-sweep)", "i-sweep", "v-sweep") if name in data]
    if len(names) != 1:
        raise CheckError(f"no single sweep vector (has {', '.join(data)})")
    return np.real(data[names[0]])


def settled_sense(data, load_level, end=None):
    """ISENSE averaged over the 2 us before end (the run's end by default).

    The load must be at its level there, and FAULT low from the start.
    """
    time = vector(data, "time")
    load = vector(data, "v(lset)")
    end = float(time[-1]) if end is None else end
    level = average(time, load, end - WINDOW, end)
    if abs(level - load_level) > 1e-6:
        raise CheckError(f"load at {level:g} A, not {load_level:g} A")
    fault = vector(data, "v(fault)")
    if float(np.max(fault[time <= end])) > 0.3:
        raise CheckError("FAULT rose during the run")
    return -average(time, vector(data, "i(vadc)"), end - WINDOW, end)


def held_sense(data, gate=None):
    """ISENSE at the end of the 100 mA hold that follows the turn-on."""
    time = vector(data, "time")
    load = vector(data, "v(lset)")
    move = load_leaves(time, load, TURN_ON_LOAD)
    leave = load_leaves(time, load, COMPARE_LOAD, after=move)
    held = np.nonzero((time >= move) & (time <= leave) & (load <= COMPARE_LOAD + 1e-7))[0]
    end = float(time[held[-1]])
    if gate is not None:
        gate_low_over(time, gate, move, end, "the 100 mA window")
    return settled_sense(data, COMPARE_LOAD, end=end)


# ------------------------------------------------------------------------------
# Model card
# ------------------------------------------------------------------------------

MODEL_KEYS = ("gain", "offset", "quad", "lambda", "vfit", "dac_unit", "ron",
              "copy", "threshold", "hysteresis", "delay", "vrc_gain", "vrc_slope",
              "vrc_vref_slope")


def model_card(parameters, name="channel"):
    missing = [key for key in MODEL_KEYS if key not in parameters]
    if missing:
        raise CheckError(f"no model parameter {', '.join(missing)}")
    fields = " ".join(f"{key}={parameters[key]:.9g}" for key in MODEL_KEYS)
    return f".model {name} shemon {fields}"


# ------------------------------------------------------------------------------
# Block runs and fit
# ------------------------------------------------------------------------------

def fit_blocks(folder, header, netlist, vdd):
    """Run the block decks and return the model parameters and side figures."""
    def deck(name, params=None):
        return run_deck(folder, name, compose(DECKS / f"{name}.sp", header, netlist, params))

    # sense mirror
    deck("mirror")
    data = read_raw(folder / "mirror.raw")
    inputs = sweep(data)
    isense = -vector(data, "i(vadc)")
    comparator = -vector(data, "i(vcmp)")
    mirror_terms, copy = fit_mirror(inputs, isense, comparator)
    sense_node = value_at(inputs, vector(data, "v(sns)"), 100e-6)
    vfit = value_at(inputs, vector(data, "v(isense)"), 100e-6)
    data = read_raw(folder / "compliance.raw")
    held = -vector(data, "i(vhold)")
    lam = fit_compliance(sweep(data), held)

    # replica against the switch units
    deck("replica", {"vsns": sense_node})
    data = read_raw(folder / "replica.raw")
    load = sweep(data)
    replica_terms, ron = fit_replica(load, vector(data, "i(vsns)"),
                                     vector(data, "v(vin)"), vector(data, "v(vout)"))
    offset, gain, quad = compose_sense(replica_terms, mirror_terms)

    # OTA
    ota = echoed(deck("ota"), ["ota_offset_uv"])

    # comparator
    deck("comparator")
    data = read_raw(folder / "comparator.raw")
    rise, hysteresis, delay = fit_comparator(vector(data, "time"), vector(data, "v(trip)"),
                                             vector(data, "i(vsns)"), vdd)

    # DAC
    dac = echoed(deck("dac"), ["dac_code0_ua", "dac_code1_ua", "dac_code24_ua",
                               "dac_off_code24_ua"])
    unit_in = (dac["dac_code24_ua"] - dac["dac_code0_ua"]) / 24 * 1e-6
    if unit_in <= 0:
        raise CheckError("DAC gives no current at code 24")
    mirror_slope = mirror_terms[1] + 2 * mirror_terms[2] * TRIP_SENSE

    # over-power reference
    deck("vrc")
    vrc_gain, vrc_slope, vrc_vref_slope, vrc_residual = converter_run(
        read_raw(folder / "vrc.raw"))

    parameters = {
        "gain": gain,
        "offset": offset,
        "quad": quad,
        "lambda": lam,
        "vfit": vfit,
        "dac_unit": unit_in * mirror_slope,
        "ron": ron,
        "copy": copy,
        "threshold": rise / ITRIP_BENCH,
        "hysteresis": hysteresis,
        "delay": delay,
        "vrc_gain": vrc_gain,
        "vrc_slope": vrc_slope,
        "vrc_vref_slope": vrc_vref_slope,
    }
    figures = {
        "gain_ua_per_ma": 1e3 * gain,
        "offset_ua": 1e6 * offset,
        "quad_ua_at_100ma": 1e6 * quad * 0.1 ** 2,
        "lambda_pct_per_v": 100 * lam,
        "ron_ohm": ron,
        "copy_ratio": copy,
        "threshold_ratio": rise / ITRIP_BENCH,
        "hysteresis_ua": 1e6 * hysteresis,
        "delay_us": delay / US,
        "dac_unit_ua": 1e6 * parameters["dac_unit"],
        "ota_offset_uv": ota["ota_offset_uv"],
        "replica_offset_ua": 1e6 * replica_terms[0],
        "vrc_gain": vrc_gain,
        "vrc_slope_pct_per_v": 100 * vrc_slope,
        "vrc_vref_slope_pct_per_v": 100 * vrc_vref_slope,
        "vrc_fit_residual_pct": vrc_residual,
    }
    return parameters, figures


def compare(folder, header, netlist, parameters, vin, dvdd):
    """Model and transistors at 100 mA and through a trip in each mode.

    Returns two {"sense": ISENSE, mode: trip}, the model's and the
    transistors', in A.
    """
    expected = {mode: expected_trip(parameters, vin, mode) for mode in MODES}
    params = {"trip_oc": expected["over_current"], "trip_opp": expected["over_power"]}

    text = compose(DECKS / "model_modes.sp", header, params=params,
                   model=model_card(parameters))
    run_deck(folder, "model_modes", text)
    data = read_raw(folder / "model_modes.raw")
    model = mode_trips(vector(data, "time"), vector(data, "v(lset)"),
                       vector(data, "v(fault)"), vector(data, "v(opp)"), dvdd)
    model["sense"] = held_sense(data)

    run_deck(folder, "channel_modes",
             compose(DECKS / "channel_modes.sp", header, netlist, params))
    data = read_raw(folder / "channel_modes.raw")
    gate = vector(data, "v(xdut.xchannel.gate)")
    transistors = mode_trips(vector(data, "time"), vector(data, "v(lset)"),
                             vector(data, "v(fault)"), vector(data, "v(opp)"), dvdd,
                             gate=gate)
    transistors["sense"] = held_sense(data, gate)
    return model, transistors


def header_param(header, name):
    found = re.findall(rf"^\.param\s+{re.escape(name)}\s*=\s*(\S+)\s*$",
                       pathlib.Path(header).read_text(), re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise CheckError(f"{header}: {len(found)} values of {name}, one expected")
    try:
        return float(found[0])
    except ValueError:
        raise CheckError(f"{header}: {name} is not a number: {found[0]}") from None


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise CheckError(f"not set: {', '.join(missing)}")
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    for path in (folder, header, netlist):
        if not path.exists():
            raise CheckError(f"{path}: missing")
    return folder, header, netlist, float(os.environ["SIGNOFF_VDD"])


def main():
    try:
        folder, header, netlist, vdd = environment()
        compile_model(folder)
        parameters, figures = fit_blocks(folder, header, netlist, vdd)
        model, transistors = compare(folder, header, netlist, parameters, vdd,
                                     header_param(header, "dvdd"))
        figures["sense_model_ua"] = 1e6 * model["sense"]
        figures["sense_transistor_ua"] = 1e6 * transistors["sense"]
        figures["sense_error_pct"] = sense_error_pct(model["sense"], transistors["sense"])

        errors = {}
        for mode, short in zip(MODES, ("oc", "opp")):
            figures[f"trip_model_{short}_ma"] = 1e3 * model[mode]
            figures[f"trip_transistor_{short}_ma"] = 1e3 * transistors[mode]
            errors[mode] = trip_error_pct(model[mode], transistors[mode])
            figures[f"trip_error_{short}_pct"] = errors[mode]
        worst, figures["trip_error_pct"] = worst_error(errors)
    except (CheckError, MeasureError) as error:
        print(f"model_check: {error}", file=sys.stderr)
        return 1
    (folder / "model_parameters.json").write_text(
        json.dumps({"corner": os.environ.get("SIGNOFF_CORNER", ""),
                    "parameters": parameters, "figures": figures,
                    "ngspice_seconds": SECONDS}, indent=2) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"worst trip error in the {worst.replace('_', '-')} mode")
    return 0


if __name__ == "__main__":
    sys.exit(main())
