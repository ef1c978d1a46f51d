#!/usr/bin/env python3
# ==============================================================================
# opp_cases.py  known-answer raw files of the over-power testbenches
# ==============================================================================
"""Write the opp_*.raw files in this folder.

Run from the project root: python3 tests/cases/opp_cases.py, after
make_cases.py and test_trip_cases.py. tests/conftest.py runs it at the start of
every test session; its raw files are not committed.
"""

import pathlib
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent.parent / "scripts"))

from make_cases import DVDD, GATE, waveform  # noqa: E402
from make_cases import write_raw as write_case  # noqa: E402
import measure  # noqa: E402

US = 1e-6
ITRIP = "i(@iitrip[current])"
REFERENCES = [f"i(@n.xdut.xchannel.xcomp.xodiode{unit}.nsg13_hv_pmos[ids])" for unit in range(1, 5)]


def write_raw(path, plot, columns, **options):
    write_case(path, plot, columns, generator="tests/cases/opp_cases.py", **options)


def logic(time, edges, start=0.0):
    """Logic level from start, toggled at each edge (us), with 10 ns edges."""
    corners = [(0, start)]
    level = start
    for edge in edges:
        corners += [(edge, level), (edge + 0.01, DVDD - level)]
        level = DVDD - level
    return waveform(time, corners + [(1000, level)])


# ------------------------------------------------------------------------------
# Over-power ramp
# ------------------------------------------------------------------------------

TRIP_VIN = 2.998
TRIP_FAULT_US = 127.5


def trip_case(path, vref=1.2, itrip=12e-6, opp_edges=(6.0,), fault="rises"):
    """Turn-on at 70 mA, 116 mA at 92 us, then 0.4 mA/us; VIN 2.998 V at the pin.

    FAULT glitches through 0.6 V at 4 us during power-up and rises through
    0.6 V at 127.5 us, where the load is 130.2 mA. 'none' keeps it low after
    the glitch, 'reversed' holds it high and lets it fall at 127.5 us.
    """
    time = np.union1d(np.arange(0, 172.5, 0.5), [3.9, 4.1, 6.01, 12.01, TRIP_FAULT_US]) * US
    load = waveform(time, [(0, 0.070), (90, 0.070), (92, 0.116), (172, 0.116 + 0.4e-3 * 80)])
    corners = [(0, 0), (3.9, 0), (4.0, 0.7), (4.1, 0)]
    if fault != "none":
        corners += [(TRIP_FAULT_US - 0.5, 0), (TRIP_FAULT_US, 0.6), (TRIP_FAULT_US + 0.5, DVDD)]
    level = waveform(time, corners + [(172, corners[-1][1])])
    if fault == "reversed":
        level = DVDD - level
    gate = waveform(time, [(0, 0), (10, 3.0), (14, 3.0), (80, 0), (TRIP_FAULT_US, 0),
                           (TRIP_FAULT_US + 0.5, 3.0), (172, 3.0)])
    write_raw(path, "Transient Analysis", {
        "time": time, "v(lset)": load, "v(fault)": level,
        "v(opp)": logic(time, opp_edges), "v(en)": logic(time, [12.0]),
        "v(vin)": waveform(time, [(0, 0), (10, TRIP_VIN), (172, TRIP_VIN)]),
        "v(vref_set)": np.full_like(time, vref), ITRIP: np.full_like(time, itrip), GATE: gate})


# ------------------------------------------------------------------------------
# Over-power step
# ------------------------------------------------------------------------------

STEP_VIN = 3.6


def step_case(path, top=0.240, opp_edges=(6.0,), fault_before=False, off=True):
    """60 mA to top in 1 us from 90 us, VIN 3.6 V, so the threshold is 110 mA.

    FAULT rises at 91 us. The switch current follows the load to 91.5 us
    and falls to 2 mA at 92 us, through 10 mA at 91.983 us.
    """
    time = np.union1d(np.arange(0, 100.5, 0.5), [6.01, 12.01, 90.25, 90.75, 91.25, 91.75]) * US
    load = waveform(time, [(0, 0.060), (90, 0.060), (91, top), (100, top)])
    fault = waveform(time, [(0, DVDD if fault_before else 0), (90.9, DVDD if fault_before else 0),
                            (91.1, DVDD), (100, DVDD)])
    supply = waveform(time, [(0, 0.060), (90, 0.060), (91, top), (91.5, top)]
                      + ([(92, 0.002), (100, 0.002)] if off else [(100, top)]))
    gate = waveform(time, [(0, 0), (10, STEP_VIN), (14, STEP_VIN), (80, 0), (91.5, 0), (92, STEP_VIN)])
    write_raw(path, "Transient Analysis", {
        "time": time, "v(lset)": load, "v(fault)": fault,
        "v(opp)": logic(time, opp_edges), "v(en)": logic(time, [12.0]),
        "v(vin)": waveform(time, [(0, 0), (10, STEP_VIN), (100, STEP_VIN)]),
        "v(vref_set)": np.full_like(time, 1.2), ITRIP: np.full_like(time, 12e-6),
        "i(vvin)": -supply, GATE: gate})


# ------------------------------------------------------------------------------
# Over-power channel sequence
# ------------------------------------------------------------------------------

CHANNEL_FAULT_US = 276.0
RAMP_FROM = 3.0
RAMP_TO = 3.6


def settling(time, vin, ramps, amplitude, constant):
    """Converter output of 12 uA x 3.3 V / VIN, plus a tail after each ramp.

    After a ramp ends the output stands amplitude (a share of its new value)
    away and decays with the time constant (us).
    """
    reference = 12e-6 * 3.3 / np.maximum(vin, 1.0)
    for (_, stop, _), share in zip(ramps, amplitude):
        after = time >= stop * US
        reference[after] *= 1 + share * np.exp(-(time[after] - stop * US) / (constant * US))
    return reference


def channel_case(path, amplitude=(0.05, -0.05), constant=2.0, gate_bump=False, trips=True):
    """The over-power channel sequence at a corner whose VIN is 3.0 V.

    The converter's tail is 5 % over after the first ramp and 5 % under
    after the second, decaying with a 2 us time constant unless changed.
    gate_bump lifts GATE to 0.8 V at 121 us. Without trips, FAULT stays low.
    """
    t = measure.OPP_CHANNEL
    ramps = [t["ramp_oc"], t["ramp_opp"]]
    grid = np.arange(0, t["end"] + 0.05, 1.0)
    marks = [20.01, 100.01, 110.01, 120.01, 130.01, 232.01, 300.01, 310.01, 121.0, 121.2,
             CHANNEL_FAULT_US - 0.1]
    for start, stop, hold_end in ramps:
        marks += [stop + 10.0, hold_end - 2.0]
    time = np.union1d(grid, marks) * US

    vin_corners = [(0, 0), (10, RAMP_FROM), (165, RAMP_FROM), (175, RAMP_TO), (200, RAMP_TO),
                   (230, RAMP_FROM), (240, RAMP_FROM), (250, RAMP_TO), (t["end"], RAMP_TO)]
    vin = waveform(time, vin_corners)
    load = waveform(time, [(0, 0.050), (90, 0.050), (95, 0.100), (138, 0.100), (139, 0.095),
                           (275, 0.095), (276, 0.240), (285, 0.240), (286, 0.050), (t["end"], 0.050)])
    if trips:
        fault = waveform(time, [(0, 0), (CHANNEL_FAULT_US - 0.1, 0), (CHANNEL_FAULT_US, DVDD),
                                (300.01, DVDD), (300.5, 0), (t["end"], 0)])
        gate = waveform(time, [(0, 0), (10, RAMP_FROM), (20, RAMP_FROM), (88, 0), (121, 0),
                               (121.2, 0.8 if gate_bump else 0), (121.4, 0), (CHANNEL_FAULT_US, 0),
                               (CHANNEL_FAULT_US + 0.2, RAMP_TO), (310, RAMP_TO), (380, 0), (t["end"], 0)])
        on = waveform(time, [(0, 0), (20, 0), (60, 1), (CHANNEL_FAULT_US, 1), (CHANNEL_FAULT_US + 0.5, 0),
                             (310, 0), (350, 1), (t["end"], 1)])
    else:
        fault = np.zeros_like(time)
        gate = waveform(time, [(0, 0), (10, RAMP_FROM), (20, RAMP_FROM), (88, 0), (t["end"], 0)])
        on = waveform(time, [(0, 0), (20, 0), (60, 1), (t["end"], 1)])
    vout = on * (vin - 0.05)
    supply = on * load
    reference = settling(time, vin, ramps, amplitude, constant)
    columns = {
        "time": time, "v(vin)": vin, "v(vout)": vout, "v(fault)": fault,
        "v(opp)": logic(time, [100.0, 110.0, 120.0, 130.0, 232.0]),
        "v(en)": logic(time, [20.0, 300.0, 310.0]), "v(lset)": load,
        "v(vref_set)": np.full_like(time, 1.2), ITRIP: np.full_like(time, 12e-6),
        "i(vvin)": -supply, GATE: gate}
    # unequal shares of the four diode units, which the measurement adds up
    for name, share in zip(REFERENCES, (0.24, 0.25, 0.26, 0.25)):
        columns[name] = share * reference
    write_raw(path, "Transient Analysis", columns, digits=9)


# ------------------------------------------------------------------------------
# Test-mode search with OPP
# ------------------------------------------------------------------------------

def search_case(source, path, opp_edges):
    """A test_trip case with OPP added."""
    data = measure.read_raw(source)
    time = data["time"]
    columns = {"time": time}
    columns.update({name: values for name, values in data.items() if name != "time"})
    columns["v(opp)"] = logic(time, opp_edges)
    write_raw(path, "Transient Analysis", columns, digits=9)


# ------------------------------------------------------------------------------
# Quiescent current with OPP
# ------------------------------------------------------------------------------

def quiescent_case(path, opp_edges=(6.0,), gate_end=0.0):
    """50 uA from VIN, 1 uA from DVDD, 0.5 uA into the ADC, 2 uA from VREF."""
    time = np.arange(0, 110.25, 0.5) * US
    write_raw(path, "Transient Analysis", {
        "time": time, "i(vvin)": np.full_like(time, -50e-6), "i(vdvdd)": np.full_like(time, -1e-6),
        "i(vadc)": np.full_like(time, 0.5e-6), "i(vvref)": np.full_like(time, -2e-6),
        "v(opp)": logic(time, opp_edges),
        GATE: waveform(time, [(0, 0), (10, 3.3), (14, 3.3), (80, 0), (105, 0), (110, gate_end)])})


# ------------------------------------------------------------------------------
# VIN slew while on
# ------------------------------------------------------------------------------

SLEWS = (0.05, 0.1, 0.2)


def slew_case(path, trip_ramp=2, opp_edges=(6.0,), fault_before=False):
    """Turn-on at 70 mA, 100 mA at 92 us, then VIN ramps from 3.0 to 3.6 V.

    The ramps start at 100, 130 and 160 us at 0.05, 0.1 and 0.2 V/us and
    fall back in 6 us. FAULT rises 1 us into the ramp trip_ramp (None for
    no trip), and the run ends 0.5 us later. fault_before lets it rise at
    95 us instead.
    """
    vin_corners = [(0, 0), (10, 3.0)]
    for index, slew in enumerate(SLEWS):
        start = 100 + 30 * index
        vin_corners += [(start, 3.0), (start + 0.6 / slew, 3.6), (start + 0.6 / slew + 6, 3.0)]
    fault_at = 95.0 if fault_before else None if trip_ramp is None else 100 + 30 * trip_ramp + 1
    end = 190.0 if fault_at is None else fault_at + 0.5
    time = np.union1d(np.arange(0, end, 0.25), [6.01, end]) * US
    fault = (waveform(time, [(0, 0), (fault_at - 0.2, 0), (fault_at + 0.2, DVDD), (end, DVDD)])
             if fault_at is not None else np.zeros_like(time))
    gate = waveform(time, [(0, 0), (10, 3.0), (14, 3.0), (80, 0), (end, 0)])
    write_raw(path, "Transient Analysis", {
        "time": time, "v(vin)": waveform(time, vin_corners + [(end, 3.0)]), "v(fault)": fault,
        "v(opp)": logic(time, opp_edges),
        "v(lset)": waveform(time, [(0, 0.070), (90, 0.070), (92, 0.100), (end, 0.100)]), GATE: gate})


# ------------------------------------------------------------------------------
# Three trips against VREF
# ------------------------------------------------------------------------------

VREF_STAGES = ((12.0, 90.0, 1.1), (150.0, 228.0, 1.2), (288.0, 366.0, 1.3))
VREF_VIN = 3.3


def vref_case(path, trips=(0.1111, 0.120, 0.12935), stages=3, opp_edges=(6.0,), fault_early=None):
    """Three stages as benches/opp_vref.sp lays them out, VIN 3.3 V.

    Each stage's EN rises at its first time, the load sits at 70 mA (50 mA
    after the first trip) until its second time, moves in 2 us to 8 mA under
    the stage's expected trip (110, 120, 130 mA) and ramps at 0.4 mA/us. FAULT
    rises where the load reaches the stage's entry of trips (None for no
    trip) and falls when EN falls 50 us after the ramp began. fault_early
    names a stage whose FAULT is already high when its ramp begins.
    """
    time_corners = [0, 6.01, 410]
    load_corners = [(0, 0.070)]
    fault_corners = [(0, 0)]
    gate_corners = [(0, 0), (10, 3.0)]
    enable_edges = []
    vref_corners = [(0, VREF_STAGES[0][2])]
    for index, (rise, move, vref) in enumerate(VREF_STAGES[:stages]):
        expected = 0.396 * (vref / 1.2) / VREF_VIN
        level = 0.070 if index == 0 else 0.050
        end = move + 42
        load_corners += [(move, level), (move + 2, expected - 0.008), (end, expected + 0.008),
                         (end + 8, expected + 0.008), (end + 9, 0.050)]
        enable_edges += [rise, end + 8]
        vref_corners += [(rise - 2, vref_corners[-1][1]), (rise - 1, vref)]
        gate_corners += [(rise + 2, 3.0), (rise + 68, 0)]
        trip = trips[index]
        if fault_early == index:
            fault_corners += [(move - 1, 0), (move - 0.5, DVDD)]
        if trip is not None:
            at = move + 2 + (trip - (expected - 0.008)) / 0.4e-3
            time_corners.append(at)
            if fault_early != index:
                fault_corners += [(at - 0.2, 0), (at, 0.6), (at + 0.2, DVDD)]
            gate_corners += [(at, 0), (at + 0.5, 3.0)]
        fault_corners += [(end + 8, fault_corners[-1][1]), (end + 8.2, 0)]
    # The signals are piecewise linear, so a coarse grid through every corner
    # holds them exactly.
    corners = [at for signal in (load_corners, fault_corners, gate_corners, vref_corners)
               for at, _ in signal]
    edges = [edge + offset for edge in enable_edges[:2 * stages - 1] for offset in (0, 0.01)]
    time = np.union1d(np.arange(0, 410, 2.0), time_corners + corners + edges) * US
    write_raw(path, "Transient Analysis", {
        "time": time, "v(lset)": waveform(time, load_corners + [(410, load_corners[-1][1])]),
        "v(fault)": waveform(time, fault_corners + [(410, fault_corners[-1][1])]),
        "v(opp)": logic(time, opp_edges), "v(en)": logic(time, enable_edges[:2 * stages - 1]),
        "v(vin)": waveform(time, [(0, 0), (10, VREF_VIN), (410, VREF_VIN)]),
        "v(vref_set)": waveform(time, vref_corners + [(410, vref_corners[-1][1])]),
        ITRIP: np.full_like(time, 12e-6),
        GATE: waveform(time, gate_corners + [(410, gate_corners[-1][1])])}, digits=9)


def main():
    vref_case(HERE / "opp_vref_first_worst.raw")
    vref_case(HERE / "opp_vref_last_worst.raw", trips=(0.109450, 0.120, 0.1313))
    vref_case(HERE / "opp_vref_two_stages.raw", stages=2)
    vref_case(HERE / "opp_vref_middle_missed.raw", trips=(0.1111, None, 0.12935))
    vref_case(HERE / "opp_vref_fault_early.raw", fault_early=2)
    vref_case(HERE / "opp_vref_opp_dropped.raw", opp_edges=(6.0, 300.0))

    trip_case(HERE / "opp_trip_known.raw")
    trip_case(HERE / "opp_trip_scaled.raw", vref=1.3, itrip=13e-6)
    trip_case(HERE / "opp_trip_opp_low.raw", opp_edges=())
    trip_case(HERE / "opp_trip_opp_late.raw", opp_edges=(50.0,))
    trip_case(HERE / "opp_trip_no_fault.raw", fault="none")
    trip_case(HERE / "opp_trip_reversed.raw", fault="reversed")

    step_case(HERE / "opp_step_known.raw")
    step_case(HERE / "opp_step_under.raw", top=0.100)
    step_case(HERE / "opp_step_opp_low.raw", opp_edges=())
    step_case(HERE / "opp_step_fault_before.raw", fault_before=True)
    step_case(HERE / "opp_step_never_off.raw", off=False)

    channel_case(HERE / "channel_opp_known.raw")
    channel_case(HERE / "channel_opp_slow.raw", amplitude=(0.05, 0.10), constant=10.0)
    channel_case(HERE / "channel_opp_gate_bump.raw", gate_bump=True)
    channel_case(HERE / "channel_opp_no_trip.raw", trips=False)

    search_case(HERE / "test_trip_known.raw", HERE / "test_trip_opp_known.raw", (6.0,))
    search_case(HERE / "test_trip_known.raw", HERE / "test_trip_opp_low.raw", ())
    search_case(HERE / "test_trip_known.raw", HERE / "test_trip_opp_dropped.raw", (6.0, 350.0))

    quiescent_case(HERE / "quiescent_opp_known.raw")
    quiescent_case(HERE / "quiescent_opp_low.raw", opp_edges=())
    quiescent_case(HERE / "quiescent_opp_gate_high.raw", gate_end=2.0)

    slew_case(HERE / "opp_slew_known.raw")
    slew_case(HERE / "opp_slew_no_trip.raw", trip_ramp=None, opp_edges=())
    slew_case(HERE / "opp_slew_first.raw", trip_ramp=0)
    slew_case(HERE / "opp_slew_before.raw", fault_before=True)
    slew_case(HERE / "opp_slew_mode_change.raw", opp_edges=(6.0, 120.0))


if __name__ == "__main__":
    main()
