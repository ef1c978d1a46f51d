#!/usr/bin/env python3
# ==============================================================================
# test_trip_cases.py  known-answer raw files of the test-mode testbench
# ==============================================================================
"""Write the test_trip_*.raw files in this folder.

Run from the project root: python3 tests/cases/test_trip_cases.py, after
make_cases.py. tests/conftest.py runs it at the start of every test session;
its raw files are not committed.
"""

import pathlib
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

from make_cases import DVDD, GATE, VIN, waveform, write_raw  # noqa: E402

US = 1e-6
EDGE = 0.01
SKEW = 0.002
START = 30.0
DWELL = 10.0
GAP = 0.1
LEAD = 0.2


def judge_time(code):
    """Clock edge (us) that ends the dwell of a code."""
    return START + (code + 1) * DWELL - GAP


def first_seen(fault_at):
    """Code whose dwell end sees FAULT, two clocks after it was sampled."""
    for code in range(32):
        if fault_at <= judge_time(code) - LEAD:
            return code
    raise ValueError("FAULT after the last dwell")


def code_events(last):
    """(time in us, code) of a search: common bits, then the new code."""
    events = [(START, 0)]
    for code in range(1, last + 1):
        instant = START + code * DWELL
        events.append((instant - GAP, (code - 1) & code))
        events.append((instant, code))
    return events


def bit_corners(events, bit, stop, hold_code):
    """Corners of one CODE bit. Falling bits lag by SKEW per bit index."""
    corners = [(0, 0.0)]
    level = 0
    for instant, code in events + [(stop, hold_code)]:
        new = code >> bit & 1
        if new != level:
            begin = instant + (SKEW * bit if new == 0 else 0.0)
            corners += [(begin, level * DVDD), (begin + EDGE, new * DVDD)]
            level = new
    return corners


def step(stop, high, level=DVDD):
    """Logic signal that rises to level at stop, when high."""
    if not high:
        return [(0, 0.0), (1000, 0.0)]
    return [(0, 0.0), (stop, 0.0), (stop + EDGE, level), (1000, level)]


def search_case(path, fault_at, stop_code=None, reversed_fault=False, done=True, error=False,
                unknown_bit=None, result_offset=0, stuck=False, load_trip=True):
    """Search from 30 us, 10 us a code, then EN cycled and a load ramp.

    The search stops at the dwell end that first sees FAULT: TEST and CODE
    fall, DONE rises and RESULT holds the code. EN is low from 300 to 310 us,
    the load is 70 mA from 301 us, 104 mA at 332 us and rises at 0.2 mA/us,
    and FAULT rises again at 407 us (119 mA).
    """
    code = first_seen(fault_at) if stop_code is None else stop_code
    stop = judge_time(code)
    events = code_events(code)
    result = code + result_offset

    instants = {0.0, 5.0, 10.0, 12.0, 12.01, 16.0, 20.0, START - 0.1, START - 0.09, START + 4.0,
                stop, stop + EDGE, stop + 0.2, stop + 1.0, 300.0, 300.01, 301.0, 310.0, 310.01,
                320.0, 330.0, 332.0, 406.9, 407.1, 408.0}
    instants |= {fault_at - 0.01, fault_at + 0.01, fault_at + 0.2}
    bits = []
    for bit in range(5):
        corners = bit_corners(events, bit, stop, code if stuck else 0)
        bits.append(corners)
        instants |= {instant for instant, _ in corners}
    time = np.array(sorted({round(instant, 6) for instant in instants})) * US

    trip_again = [(406.9, 0), (407.1, DVDD), (408.0, DVDD)] if load_trip else [(408.0, 0)]
    fault = waveform(time, [(0, 0), (fault_at - 0.01, 0), (fault_at + 0.01, DVDD), (300.01, DVDD),
                            (301.0, 0)] + trip_again)
    if reversed_fault:
        fault = DVDD - fault
    columns = {
        "time": time,
        "v(lset)": waveform(time, [(0, 0), (300, 0), (301, 0.070), (330, 0.070), (332, 0.104),
                                   (408, 0.104 + 0.2e-3 * 76)]),
        "v(fault)": fault,
        "v(test)": waveform(time, [(0, 0), (START, 0), (START + EDGE, DVDD), (stop, DVDD),
                                   (stop + EDGE, 0)]),
        "v(en)": waveform(time, [(0, 0), (12, 0), (12.01, DVDD), (300, DVDD), (300.01, 0),
                                 (310, 0), (310.01, DVDD)]),
        "v(start)": waveform(time, [(0, 0), (START - 0.1, 0), (START - 0.09, DVDD),
                                    (START + 4.0, DVDD), (START + 4.01, 0)]),
        "v(done)": waveform(time, step(stop, done)),
        "v(error)": waveform(time, step(stop, error)),
    }
    for bit in range(4, -1, -1):
        columns[f"v(c{bit})"] = waveform(time, bits[bit])
    for bit in range(4, -1, -1):
        level = DVDD / 2 if bit == unknown_bit else DVDD
        columns[f"v(result{bit})"] = waveform(time, step(stop, result >> bit & 1 or bit == unknown_bit,
                                                         level))
    columns[GATE] = waveform(time, [(0, 0), (10, VIN), (16, VIN), (20, 0), (fault_at + 0.01, 0),
                                    (fault_at + 0.2, VIN), (310.01, VIN), (320, 0), (407.1, 0),
                                    (408, VIN)])
    write_raw(path, "Transient Analysis", columns, digits=9)


def main():
    search_case(HERE / "test_trip_known.raw", fault_at=275.0)
    search_case(HERE / "test_trip_late.raw", fault_at=219.75)
    search_case(HERE / "test_trip_reversed.raw", fault_at=275.0, reversed_fault=True)
    search_case(HERE / "test_trip_no_done.raw", fault_at=275.0, done=False)
    search_case(HERE / "test_trip_error.raw", fault_at=275.0, error=True)
    search_case(HERE / "test_trip_unknown.raw", fault_at=275.0, unknown_bit=2)
    search_case(HERE / "test_trip_wrong_result.raw", fault_at=275.0, result_offset=-1)
    search_case(HERE / "test_trip_missed.raw", fault_at=265.0, stop_code=24)
    search_case(HERE / "test_trip_stuck.raw", fault_at=275.0, stuck=True)
    search_case(HERE / "test_trip_no_load_trip.raw", fault_at=275.0, load_trip=False)


if __name__ == "__main__":
    main()
