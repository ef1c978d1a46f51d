# ==============================================================================
# test_measure.py  known answers for the testbench measurements
# ==============================================================================

import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(CASES))

import make_cases  # noqa: E402
import measure  # noqa: E402


def case_folder(tmp_path, source, target):
    shutil.copy(CASES / source, tmp_path / target)
    return tmp_path


def run_cli(bench, folder):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "measure.py"), bench,
                           "--dir", str(folder), "--dvdd", "1.2"],
                          capture_output=True, text=True)


# ------------------------------------------------------------------------------
# INL fit
# ------------------------------------------------------------------------------

def test_line_known_answer(tmp_path):
    figures = measure.sense_dc(case_folder(tmp_path, "sense_line.raw", "sense_dc.raw"))
    # a +0.9 uA bump at the middle point moves only the intercept, by 0.9/15;
    # the 5 uA overshoot at the start of every plateau must not reach the figures
    assert figures["steps"] == 16
    assert figures["slope_ua_per_ma"] == pytest.approx(1.02, abs=1e-6)
    assert figures["inl_pct"] == pytest.approx(100 * (0.9 - 0.06) / 150, rel=1e-6)
    assert figures["gain_error_pct"] == pytest.approx(5.0, abs=1e-6)
    assert figures["offset_ma"] == pytest.approx(3.06 / 1.02, rel=1e-6)


def least_squares_worst(load, sense):
    design = np.vstack([load, np.ones_like(load)]).T
    coefficients = np.linalg.solve(design.T @ design, design.T @ sense)
    return np.max(np.abs(sense - design @ coefficients))


def test_dip_known_answer(tmp_path):
    figures = measure.sense_dc(case_folder(tmp_path, "sense_dip.raw", "sense_dc.raw"))
    load = np.arange(10.0, 150.5, 10.0)
    sense = 1.02 * load + 3.0
    sense[load == 80.0] += 0.9
    sense[load == 40.0] -= 1.2
    assert figures["inl_pct"] == pytest.approx(100 * least_squares_worst(load, sense) / 150, rel=1e-6)


@pytest.mark.parametrize("bump, dip", [(0.9, -1.2), (1.2, -0.9)])
def test_worst_residual_either_sign(bump, dip):
    load = np.arange(10.0, 150.5, 10.0)
    sense = 1.0 * load + 2.0
    sense[load == 40.0] += dip
    sense[load == 120.0] += bump
    _, _, inl = measure.line_fit(load, sense, 10, 150, 150)
    assert inl == pytest.approx(100 * least_squares_worst(load, sense) / 150, rel=1e-9)
    assert inl > 100 * 0.8 / 150


def test_fit_window_excludes_outside_points():
    load = np.arange(0.0, 160.5, 10.0)
    sense = 2.0 * load
    sense[load == 0.0] += 50.0
    sense[load == 160.0] -= 50.0
    slope, intercept, inl = measure.line_fit(load, sense, 10, 150, 150)
    assert slope == pytest.approx(2.0)
    assert inl == pytest.approx(0.0, abs=1e-9)


def test_reversed_sense_sign_fails(tmp_path):
    folder = case_folder(tmp_path, "sense_reversed.raw", "sense_dc.raw")
    with pytest.raises(measure.MeasureError, match="reversed sign"):
        measure.sense_dc(folder)
    result = run_cli("sense_dc", folder)
    assert result.returncode == 1
    assert "inl_pct" not in result.stdout


def test_gate_off_during_sweep_fails(tmp_path):
    text = (CASES / "sense_line.raw").read_text().splitlines()
    # put GATE at 3 V on the last point
    text[-2] = "\t3.000000000000000e+00"
    (tmp_path / "sense_dc.raw").write_text("\n".join(text) + "\n")
    with pytest.raises(measure.MeasureError, match="GATE"):
        measure.sense_dc(tmp_path)


# ------------------------------------------------------------------------------
# Sense gain at the ends of the ISENSE range
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("source, errors, worst", [
    ("sense_pin_worst_last.raw", make_cases.PIN_WORST_LAST, -2.0),
    ("sense_pin_worst_first.raw", make_cases.PIN_WORST_FIRST, 2.0),
])
def test_pin_known_answer(tmp_path, source, errors, worst):
    # the 5 uA overshoot at the start of every hold must not reach the figures
    figures = measure.sense_pin(case_folder(tmp_path, source, "sense_pin.raw"))
    assert figures["gain_error_pct"] == pytest.approx(worst, abs=1e-9)
    for name, value in errors.items():
        assert figures[f"error_{name}_pct"] == pytest.approx(value, abs=1e-9)
    # the pin sits below its target by the 1 kohm drop of the error current
    assert figures["pin_100ma_low_v"] == pytest.approx(0.9 - 0.1 * errors["100ma_low"] / 100, abs=1e-9)
    assert figures["pin_150ma_high_v"] == pytest.approx(
        make_cases.PIN_VIN - 0.5 - 0.15 * errors["150ma_high"] / 100, abs=1e-9)
    assert figures["soft_start_end_us"] == pytest.approx(2 + 74 * (1 - 0.1 / 3.3), abs=1e-6)


def test_pin_worst_either_sign():
    assert measure.worst_error({"a": 1.5, "b": -2.5, "c": 2.0}) == ("b", -2.5)
    assert measure.worst_error({"a": -1.5, "b": 2.5, "c": -2.0}) == ("b", 2.5)
    with pytest.raises(measure.MeasureError):
        measure.worst_error({})


@pytest.mark.parametrize("source, message", [
    ("sense_pin_gate_high.raw", "GATE at 0.300 V"),
    ("sense_pin_off_end.raw", "at neither end of its range"),
    ("sense_pin_reversed.raw", "reversed sign"),
    ("sense_pin_turn_on_load.raw", "100.0 mA of load before the soft start ended"),
    ("sense_pin_short.raw", "were expected"),
])
def test_pin_bad_run_fails(tmp_path, source, message):
    folder = case_folder(tmp_path, source, "sense_pin.raw")
    with pytest.raises(measure.MeasureError, match=re.escape(message)):
        measure.sense_pin(folder)
    result = run_cli("sense_pin", folder)
    assert result.returncode == 1
    assert "gain_error_pct" not in result.stdout


def test_pin_garbled_and_missing_raw_fail(tmp_path):
    assert run_cli("sense_pin", tmp_path).returncode == 1
    text = (CASES / "sense_pin_worst_last.raw").read_text()
    (tmp_path / "sense_pin.raw").write_text(text.replace("v(isense)", "v(other)"))
    with pytest.raises(measure.MeasureError, match="not in the raw file"):
        measure.sense_pin(tmp_path)
    (tmp_path / "sense_pin.raw").write_text(text[: len(text) // 2])
    with pytest.raises(measure.MeasureError):
        measure.sense_pin(tmp_path)
    result = run_cli("sense_pin", tmp_path)
    assert result.returncode == 1
    assert "gain_error_pct" not in result.stdout


# ------------------------------------------------------------------------------
# Trip detection
# ------------------------------------------------------------------------------

def test_trip_known_crossing(tmp_path):
    figures = measure.trip_dc(case_folder(tmp_path, "trip_ramp.raw", "trip_dc.raw"), 1.2)
    # FAULT passes 0.6 V at 172.5 us, where the ramp is at 104 + 0.2 x 80.5 mA
    assert figures["fault_us"] == pytest.approx(172.5, abs=1e-6)
    assert figures["trip_ma"] == pytest.approx(120.1, abs=1e-6)


def test_trip_threshold_follows_dvdd(tmp_path):
    folder = case_folder(tmp_path, "trip_ramp.raw", "trip_dc.raw")
    # at DVDD = 1.6 V the 0.8 V level is passed at 172.75 us
    figures = measure.trip_dc(folder, 1.6)
    assert figures["fault_us"] == pytest.approx(172.75, abs=1e-6)
    assert figures["trip_ma"] == pytest.approx(120.15, abs=1e-6)


def test_falling_fault_edge_fails(tmp_path):
    # FAULT high from the start and falling at 172.5 us
    folder = case_folder(tmp_path, "trip_falling.raw", "trip_dc.raw")
    with pytest.raises(measure.MeasureError, match="FAULT already high"):
        measure.trip_dc(folder, 1.2)
    result = run_cli("trip_dc", folder)
    assert result.returncode == 1
    assert "trip_ma" not in result.stdout


def test_crossing_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert measure.crossing(time, value, 0.5, rising=True) == pytest.approx(0.5)
    assert measure.crossing(time, value, 0.5, rising=False) == pytest.approx(1.5)
    assert measure.crossing(time, value, 0.5, rising=True, after=1.0) == pytest.approx(2.5)


# ------------------------------------------------------------------------------
# Test-mode search
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("source, code, test_trip_ma", [
    ("test_trip_known.raw", 24, 117.5),
    ("test_trip_late.raw", 19, 92.5),
])
def test_search_known_answer(tmp_path, source, code, test_trip_ma):
    # known: FAULT rises in the middle of code 24, which RESULT holds. late: FAULT
    # rises at 219.75 us, within the last two clocks of the dwell of 18, so the
    # sequencer stops at 19 (binary 10011).
    figures = measure.test_trip(case_folder(tmp_path, source, "test_trip.raw"), 1.2)
    assert figures["trip_code"] == code
    assert figures["test_trip_ma"] == pytest.approx(test_trip_ma, abs=1e-9)
    # the load ramp trips at 104 + 0.2 x 75 mA, not at the FAULT edge of the search
    assert figures["load_trip_ma"] == pytest.approx(119.0, abs=1e-6)
    assert figures["test_minus_load_ma"] == pytest.approx(test_trip_ma - 119.0, abs=1e-6)


@pytest.mark.parametrize("source, message", [
    ("test_trip_reversed.raw", "FAULT already high when the search starts"),
    ("test_trip_no_done.raw", "DONE never rose"),
    ("test_trip_error.raw", "ERROR high"),
    ("test_trip_unknown.raw", "RESULT<2> at 0.600 V"),
    ("test_trip_wrong_result.raw", "RESULT 23 where CODE stopped at 24"),
    ("test_trip_missed.raw", "FAULT already high before the dwell of code 23 ended"),
    ("test_trip_stuck.raw", "CODE not back at 0"),
    ("test_trip_no_load_trip.raw", "no load trip"),
])
def test_search_bad_run_fails(tmp_path, source, message):
    folder = case_folder(tmp_path, source, "test_trip.raw")
    with pytest.raises(measure.MeasureError, match=re.escape(message)):
        measure.test_trip(folder, 1.2)
    result = run_cli("test_trip", folder)
    assert result.returncode == 1
    assert "test_minus_load_ma" not in result.stdout


@pytest.mark.parametrize("vector", ["v(done)", "v(result3)"])
def test_search_missing_vector_fails(tmp_path, vector):
    text = (CASES / "test_trip_known.raw").read_text()
    (tmp_path / "test_trip.raw").write_text(text.replace(f"\t{vector}\t", "\tv(other)\t"))
    with pytest.raises(measure.MeasureError, match="not in the raw file"):
        measure.test_trip(tmp_path, 1.2)


def test_search_garbled_raw_fails(tmp_path):
    text = (CASES / "test_trip_known.raw").read_text()
    (tmp_path / "test_trip.raw").write_text(text[: 2 * len(text) // 3])
    with pytest.raises(measure.MeasureError):
        measure.test_trip(tmp_path, 1.2)
    result = run_cli("test_trip", tmp_path)
    assert result.returncode == 1
    assert "test_minus_load_ma" not in result.stdout


def segments_of(codes):
    """Segments 1 us apart."""
    return [(float(k), float(k + 1), code) for k, code in enumerate(codes)]


def test_search_allows_bits_clearing_apart():
    # 7 to 8 through 0, with the bits of 7 clearing one after another
    segments = segments_of([0, 1, 0, 2, 3, 2, 0, 4, 5, 4, 6, 7, 6, 4, 0, 8])
    assert measure.searched_code(segments) == 8
    assert measure.dwell_end(segments, 7) == 12.0


@pytest.mark.parametrize("codes", [
    [0, 1, 0, 2, 3, 7, 0, 4],   # a higher code on the way to the common bits
    [0, 1, 3, 2],               # a carry that skips the common bits
    [0, 2],                     # a code left out
    [1, 2],                     # no code 0 at the start
])
def test_search_out_of_order_fails(codes):
    with pytest.raises(measure.MeasureError):
        measure.searched_code(segments_of(codes))


# ------------------------------------------------------------------------------
# Garbled and missing input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("damage", ["cut", "value", "header", "empty"])
def test_garbled_raw_fails(tmp_path, damage):
    text = (CASES / "trip_ramp.raw").read_text()
    if damage == "cut":
        text = text[: len(text) // 2]
    elif damage == "value":
        text = text.replace("1.116000000000000e-01", "1.116000O00000000e-01")
    elif damage == "header":
        text = re.sub(r"No. Points: \d+", "No. Points: six", text)
    else:
        text = ""
    (tmp_path / "trip_dc.raw").write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.trip_dc(tmp_path, 1.2)
    result = run_cli("trip_dc", tmp_path)
    assert result.returncode == 1
    assert "trip_ma" not in result.stdout
    assert "measure: trip_dc:" in result.stderr


def test_missing_raw_fails(tmp_path):
    result = run_cli("sense_dc", tmp_path)
    assert result.returncode == 1
    assert "missing" in result.stderr


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

def tian_runs(frequency, forward, driver_impedance, load_admittance):
    """What the two probe injections measure around a known loop."""
    denominator = 1.0 - forward + driver_impedance * load_admittance
    v1 = 1.0 / denominator
    v2 = driver_impedance / denominator
    return (v1, load_admittance * v1), (v2, load_admittance * v2 - 1.0)


def test_tian_recovers_two_pole_loop():
    frequency = np.logspace(2, 10, 801)
    s = 2j * np.pi * frequency
    p1, p2, gain_dc = 2 * np.pi * 1e3, 2 * np.pi * 1e7, 1e4
    expected = gain_dc / ((1 + s / p1) * (1 + s / p2))
    driver_impedance = 5e3 / (1 + s / (2 * np.pi * 1e8))
    load_admittance = s * 1e-12 + 1e-6
    forward = -expected * (1 + driver_impedance * load_admittance)
    first, second = tian_runs(frequency, forward, driver_impedance, load_admittance)
    gain = measure.loop_gain(first, second)
    assert np.allclose(gain, expected, rtol=1e-9)
    phase_margin, gain_margin, unity = measure.margins(frequency, gain)
    # unity near sqrt(A p1 p2) for a well-separated pair, so the margin is about 180 - 90 - atan(fu/p2)
    fu = unity
    assert phase_margin == pytest.approx(90 - np.degrees(np.arctan(fu / 1e7)), abs=0.5)
    assert gain_margin > 40


def test_positive_feedback_fails():
    frequency = np.logspace(2, 8, 61)
    with pytest.raises(measure.MeasureError, match="positive feedback"):
        measure.margins(frequency, -10.0 / (1 + 1j * frequency / 1e3))


def test_gain_margin_at_phase_crossover():
    frequency = np.logspace(2, 9, 1401)
    s = 2j * np.pi * frequency
    pole = 2 * np.pi * 1e5
    gain = 100.0 / (1 + s / pole) ** 3
    _, gain_margin, _ = measure.margins(frequency, gain)
    # three equal poles cross -180 deg at sqrt(3) times the pole, where |T| = 100 / 8
    assert gain_margin == pytest.approx(-20 * np.log10(100 / 8), abs=0.05)


# ------------------------------------------------------------------------------
# Loop testbench
# ------------------------------------------------------------------------------

def worst_case_points(order):
    points = {"on": {"pm": 85.0, "gm": 40.0}, "sat_20ma": {"pm": 50.0, "gm": 20.0},
              "sat_90ma": {"pm": 60.0, "gm": 12.0}}
    return {name: points[name] for name in order}


@pytest.mark.parametrize("order", [("on", "sat_20ma", "sat_90ma"), ("sat_90ma", "sat_20ma", "on")])
def test_worst_margins_either_order(order):
    assert measure.worst_margins(worst_case_points(order)) == ("sat_20ma", "sat_90ma")


def test_worst_margins_swapped_values():
    points = worst_case_points(("on", "sat_20ma", "sat_90ma"))
    points["sat_20ma"], points["sat_90ma"] = {"pm": 60.0, "gm": 12.0}, {"pm": 50.0, "gm": 20.0}
    assert measure.worst_margins(points) == ("sat_90ma", "sat_20ma")


def test_worst_margins_no_points_fails():
    with pytest.raises(measure.MeasureError):
        measure.worst_margins({})


FREQUENCY = np.logspace(2, 10, 321)


def three_pole(frequency, poles):
    s = 2j * np.pi * frequency
    gain = 1e4 * np.ones_like(s)
    for pole in poles:
        gain = gain / (1 + s / (2 * np.pi * pole))
    return gain


def exact_margins(poles):
    """Phase and gain margin of 1e4 over three poles, from a dense grid."""
    frequency = np.logspace(2, 10, 400001)
    gain = three_pole(frequency, poles)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    unity = np.argmin(np.abs(np.abs(gain) - 1))
    crossover = np.argmin(np.abs(phase + 180))
    return 180 + phase[unity], -20 * np.log10(np.abs(gain[crossover]))


def operating(point, on_load, **changes):
    if point == "on":
        values = {"v(vout)": 3.235, "v(gate)": 0.0, "v(lset)": on_load, "vsat": -1.6, "i(vhold)": 0.0}
    else:
        values = {"v(vout)": 2.0, "v(gate)": 2.5, "v(lset)": measure.plateau_load(point),
                  "vsat": 1.1, "i(vhold)": 1e-6}
    values.update(changes)
    return values


def loop_folder(folder, poles, changes=None, on_load=None):
    """Write every point of a case; the 'on' load follows the case's plateaus."""
    if on_load is None:
        on_load = 0.010 if "sat_20ma" in poles else 0.150
    for point in poles:
        extra = (changes or {}).get(point, {})
        make_cases.write_loop(folder, point, three_pole(FREQUENCY, poles[point]), FREQUENCY,
                              operating(point, on_load, **extra))
    return folder


# Each case's phase margin is worst at one point and its gain margin at
# another, in both orders and in both iload runs.
GOOD = (100, 1e8, 1e9)
LOW_PHASE = (100, 1.2e6, 2e8)
LOW_GAIN = (100, 3e6, 1.5e7)
FAIR = (100, 3e6, 2e8)
LOOP_CASES = {
    "low_phase_at_20ma": {"on": GOOD, "sat_20ma": LOW_PHASE, "sat_30ma": LOW_GAIN},
    "low_phase_at_30ma": {"on": GOOD, "sat_20ma": LOW_GAIN, "sat_30ma": LOW_PHASE},
    "low_phase_at_90ma": {"on": FAIR, "sat_90ma": LOW_PHASE, "sat_100ma": LOW_GAIN},
    "low_phase_on": {"on": LOW_PHASE, "sat_90ma": LOW_GAIN, "sat_100ma": GOOD},
}


@pytest.mark.parametrize("case, phase_point, phase_place, gain_point, gain_place", [
    ("low_phase_at_20ma", "sat_20ma", (20, 1), "sat_30ma", (30, 1)),
    ("low_phase_at_30ma", "sat_30ma", (30, 1), "sat_20ma", (20, 1)),
    ("low_phase_at_90ma", "sat_90ma", (90, 1), "sat_100ma", (100, 1)),
    ("low_phase_on", "on", (150, 0), "sat_90ma", (90, 1)),
])
def test_sense_loop_known_answer(tmp_path, case, phase_point, phase_place, gain_point, gain_place):
    poles = LOOP_CASES[case]
    figures = measure.sense_loop(loop_folder(tmp_path, poles))
    expected = {point: exact_margins(poles[point]) for point in poles}
    assert figures["phase_margin_deg"] == pytest.approx(expected[phase_point][0], abs=0.2)
    assert figures["gain_margin_db"] == pytest.approx(expected[gain_point][1], abs=0.1)
    assert (figures["phase_margin_load_ma"], figures["phase_margin_saturated"]) == phase_place
    assert (figures["gain_margin_load_ma"], figures["gain_margin_saturated"]) == gain_place
    for point in poles:
        assert figures[f"pm_{point}_deg"] == pytest.approx(expected[point][0], abs=0.2)
        assert figures[f"gm_{point}_db"] == pytest.approx(expected[point][1], abs=0.1)
    assert figures["phase_margin_deg"] < min(expected[point][0] for point in expected
                                             if point != phase_point)
    assert figures["gain_margin_db"] < min(expected[point][1] for point in expected
                                           if point != gain_point)


def test_sense_loop_runs_only_its_own_points(tmp_path):
    # a worse point of the other iload run, left in the folder, is not read
    folder = loop_folder(tmp_path, LOOP_CASES["low_phase_at_90ma"])
    make_cases.write_loop(folder, "sat_20ma", three_pole(FREQUENCY, (100, 1e5, 1e6)), FREQUENCY,
                          operating("sat_20ma", 0.010))
    figures = measure.sense_loop(folder)
    assert figures["phase_margin_load_ma"] == 90
    assert "pm_sat_20ma_deg" not in figures


def test_sense_loop_on_load_without_plateaus_fails(tmp_path):
    folder = loop_folder(tmp_path, LOOP_CASES["low_phase_at_20ma"], on_load=0.050)
    with pytest.raises(measure.MeasureError, match="no saturated points"):
        measure.sense_loop(folder)


@pytest.mark.parametrize("case, point, change, message", [
    ("low_phase_at_20ma", "on", {"vsat": 0.2}, "not in triode"),
    ("low_phase_at_20ma", "on", {"v(gate)": 1.5}, "not at VSS"),
    ("low_phase_at_20ma", "sat_20ma", {"vsat": -0.3}, "not saturated"),
    ("low_phase_at_20ma", "sat_30ma", {"v(vout)": 2.08}, "plateau"),
    ("low_phase_at_90ma", "sat_90ma", {"i(vhold)": 2e-3}, "does not pass the load"),
    ("low_phase_at_90ma", "sat_100ma", {"v(lset)": 0.090}, "not 100 mA"),
])
def test_sense_loop_operating_check_fails(tmp_path, case, point, change, message):
    folder = loop_folder(tmp_path, LOOP_CASES[case], {point: change})
    with pytest.raises(measure.MeasureError, match=message):
        measure.sense_loop(folder)
    result = run_cli("sense_loop", folder)
    assert result.returncode == 1
    assert "phase_margin_deg" not in result.stdout


@pytest.mark.parametrize("case, missing", [
    ("low_phase_at_90ma", "loop_sat_100ma_current.raw"),
    ("low_phase_at_20ma", "loop_on_op.raw"),
])
def test_sense_loop_missing_point_fails(tmp_path, case, missing):
    folder = loop_folder(tmp_path, LOOP_CASES[case])
    (folder / missing).unlink()
    result = run_cli("sense_loop", folder)
    assert result.returncode == 1
    assert "missing" in result.stderr


def test_sense_loop_garbled_raw_fails(tmp_path):
    folder = loop_folder(tmp_path, LOOP_CASES["low_phase_at_20ma"])
    path = folder / "loop_sat_30ma_voltage.raw"
    lines = path.read_text().splitlines()
    index = lines.index("Values:") + 2
    lines[index] = lines[index].split(",")[0]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="unreadable"):
        measure.sense_loop(folder)


# ------------------------------------------------------------------------------
# Over-power mode
# ------------------------------------------------------------------------------

import opp_cases  # noqa: E402


def test_power_threshold_scales_with_vref_and_itrip():
    assert measure.power_threshold(1.2, 12e-6) == pytest.approx(0.396, rel=1e-12)
    assert measure.power_threshold(1.1, 12e-6) == pytest.approx(0.363, rel=1e-12)
    assert measure.power_threshold(1.2, 6e-6) == pytest.approx(0.198, rel=1e-12)
    with pytest.raises(measure.MeasureError):
        measure.power_threshold(-1.2, 12e-6)


@pytest.mark.parametrize("source, vref, itrip", [
    ("opp_trip_known.raw", 1.2, 12e-6),
    ("opp_trip_scaled.raw", 1.3, 13e-6),
])
def test_opp_trip_known_answer(tmp_path, source, vref, itrip):
    # FAULT rises at 127.5 us, where the ramp is at 116 + 0.4 x 35.5 mA; the
    # power-up glitch on FAULT at 4 us must not be taken for the trip
    figures = measure.opp_trip(case_folder(tmp_path, source, "opp_trip.raw"), 1.2)
    threshold = 0.396 * (vref / 1.2) * (itrip / 12e-6)
    assert figures["fault_us"] == pytest.approx(127.5, abs=1e-6)
    assert figures["trip_ma"] == pytest.approx(130.2, abs=1e-6)
    assert figures["power_error_pct"] == pytest.approx(100 * (2.998 * 0.1302 / threshold - 1), abs=1e-6)
    assert figures["threshold_ma"] == pytest.approx(1e3 * threshold / 2.998, abs=1e-6)


@pytest.mark.parametrize("source, message", [
    ("opp_trip_opp_low.raw", "over-power mode was not selected"),
    ("opp_trip_opp_late.raw", "OPP at 0.000 V between 12.01"),
    ("opp_trip_no_fault.raw", "no rising crossing"),
    ("opp_trip_reversed.raw", "FAULT already high"),
])
def test_opp_trip_bad_run_fails(tmp_path, source, message):
    folder = case_folder(tmp_path, source, "opp_trip.raw")
    with pytest.raises(measure.MeasureError, match=re.escape(message)):
        measure.opp_trip(folder, 1.2)
    result = run_cli("opp_trip", folder)
    assert result.returncode == 1
    assert "power_error_pct" not in result.stdout


@pytest.mark.parametrize("damage", ["v(vref_set)", opp_cases.ITRIP, "cut"])
def test_opp_trip_missing_or_garbled_fails(tmp_path, damage):
    text = (CASES / "opp_trip_known.raw").read_text()
    text = text[: len(text) // 2] if damage == "cut" else text.replace(f"\t{damage}\t", "\tv(other)\t")
    (tmp_path / "opp_trip.raw").write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.opp_trip(tmp_path, 1.2)
    result = run_cli("opp_trip", tmp_path)
    assert result.returncode == 1
    assert "power_error_pct" not in result.stdout


def test_opp_step_known_answer(tmp_path):
    # at 3.6 V the load passes 110 mA at 90 + 50/180 us; the switch current
    # passes 10 mA at 91.5 + 0.5 x 230/238 us
    figures = measure.opp_step(case_folder(tmp_path, "opp_step_known.raw", "opp_step.raw"), 1.2)
    cross = 90 + 50 / 180
    assert figures["threshold_ma"] == pytest.approx(110.0, abs=1e-6)
    assert figures["response_us"] == pytest.approx(91.5 + 0.5 * 230 / 238 - cross, abs=1e-6)
    assert figures["fault_us"] == pytest.approx(91.0 - cross, abs=1e-6)


@pytest.mark.parametrize("source, message", [
    ("opp_step_under.raw", "never passes the over-power threshold of 110.0 mA"),
    ("opp_step_opp_low.raw", "over-power mode was not selected"),
    ("opp_step_fault_before.raw", "FAULT already high before the step"),
    ("opp_step_never_off.raw", "no falling crossing of 0.01"),
])
def test_opp_step_bad_run_fails(tmp_path, source, message):
    folder = case_folder(tmp_path, source, "opp_step.raw")
    with pytest.raises(measure.MeasureError, match=re.escape(message)):
        measure.opp_step(folder, 1.2)
    result = run_cli("opp_step", folder)
    assert result.returncode == 1
    assert "response_us" not in result.stdout


def test_opp_step_missing_raw_fails(tmp_path):
    result = run_cli("opp_step", tmp_path)
    assert result.returncode == 1
    assert "missing" in result.stderr


def tail_departure(mode, amplitudes, constant, reference=11e-6):
    """Settled reference and its departure 10 us after one ramp of a channel_opp case.

    Each ramp's tail multiplies the reference from its end on. The settled
    value is the trapezoid over the case's 1 us points in the hold's last 2 us.
    """
    stops = [measure.OPP_CHANNEL["ramp_oc"][1], measure.OPP_CHANNEL["ramp_opp"][1]]
    _, stop, hold_end = measure.OPP_CHANNEL[f"ramp_{mode}"]

    def value(instant):
        tails = [1 + share * np.exp(-(instant - end) / constant)
                 for share, end in zip(amplitudes, stops) if instant >= end]
        return reference * np.prod(tails)

    settled = 0.25 * value(hold_end - 2) + 0.5 * value(hold_end - 1) + 0.25 * value(hold_end)
    return settled, abs(value(stop + 10) - settled)


def test_channel_opp_known_answer(tmp_path):
    figures = measure.channel_opp(case_folder(tmp_path, "channel_opp_known.raw", "channel_opp.raw"), 1.2)
    assert figures["failed_checks"] == 0
    # 12 uA x 3.3 V / 3.6 V over the four diode units after each ramp to 3.6 V
    for mode in ("oc", "opp"):
        settled, departure = tail_departure(mode, (0.05, -0.05), 2.0)
        assert figures[f"opp_ramp_{mode}_reference_ua"] == pytest.approx(1e6 * settled, rel=1e-6)
        assert figures[f"opp_ramp_{mode}_departure_ua"] == pytest.approx(1e6 * departure, rel=1e-6)
        assert figures[f"opp_ramp_{mode}_from_v"] == pytest.approx(3.0, abs=1e-9)
        assert figures[f"opp_ramp_{mode}_to_v"] == pytest.approx(3.6, abs=1e-9)
    # FAULT rises at 275.95 us, the load passes 110 mA at 275 + 15/145 us
    assert figures["opp_step_threshold_ma"] == pytest.approx(110.0, abs=1e-6)
    assert figures["opp_trip_delay_us"] == pytest.approx(275.95 - (275 + 15 / 145), abs=1e-6)


@pytest.mark.parametrize("source, failed", [
    ("channel_opp_slow.raw", ["opp_ramp_opp_reference_settled"]),
    ("channel_opp_gate_bump.raw", ["opp_toggles_gate_held"]),
    ("channel_opp_no_trip.raw", ["opp_trip_on_step", "opp_switch_off_after_trip", "opp_latched"]),
])
def test_channel_opp_failed_checks(tmp_path, source, failed):
    figures = measure.channel_opp(case_folder(tmp_path, source, "channel_opp.raw"), 1.2)
    assert sorted(name for name, value in figures.items() if value == 1 and name != "failed_checks"
                  and not name.endswith(("_ua", "_ma", "_v", "_us"))) == sorted(failed)
    assert figures["failed_checks"] == len(failed)


def test_channel_opp_slow_departure(tmp_path):
    # 10 % over after the ramp with a 10 us time constant is 3.68 % at 10 us
    figures = measure.channel_opp(case_folder(tmp_path, "channel_opp_slow.raw", "channel_opp.raw"), 1.2)
    settled, departure = tail_departure("opp", (0.05, 0.10), 10.0)
    assert figures["opp_ramp_opp_departure_ua"] == pytest.approx(1e6 * departure, rel=1e-6)
    assert departure > 0.02 * settled


@pytest.mark.parametrize("first, second", [(0.015, -0.025), (-0.025, 0.015)])
def test_reference_settling_either_sign(first, second):
    time = np.arange(0.0, 26.5, 1.0) * 1e-6
    reference = np.full_like(time, 10e-6)
    reference[11] *= 1 + first
    reference[14] *= 1 + second
    settled, departure = measure.reference_settling(time, reference, 0.0, 25e-6)
    assert settled == pytest.approx(10e-6, rel=1e-12)
    assert departure == pytest.approx(0.25e-6, rel=1e-9)


def test_reference_settling_reversed_sign_fails():
    time = np.arange(0.0, 26.5, 1.0) * 1e-6
    with pytest.raises(measure.MeasureError, match="reversed sign"):
        measure.reference_settling(time, np.full_like(time, -10e-6), 0.0, 25e-6)


def test_channel_opp_missing_reference_fails(tmp_path):
    text = (CASES / "channel_opp_known.raw").read_text()
    (tmp_path / "channel_opp.raw").write_text(text.replace(f"\t{opp_cases.REFERENCES[2]}\t", "\tv(other)\t"))
    with pytest.raises(measure.MeasureError, match="not in the raw file"):
        measure.channel_opp(tmp_path, 1.2)
    result = run_cli("channel_opp", tmp_path)
    assert result.returncode == 1
    assert "failed_checks" not in result.stdout


def test_channel_opp_garbled_fails(tmp_path):
    text = (CASES / "channel_opp_known.raw").read_text()
    (tmp_path / "channel_opp.raw").write_text(text[: len(text) // 3])
    result = run_cli("channel_opp", tmp_path)
    assert result.returncode == 1
    assert "failed_checks" not in result.stdout


def test_search_with_opp_known_answer(tmp_path):
    figures = measure.test_trip_opp(case_folder(tmp_path, "test_trip_opp_known.raw", "test_trip.raw"), 1.2)
    assert figures["trip_code"] == 24
    assert figures["test_minus_load_ma"] == pytest.approx(117.5 - 119.0, abs=1e-6)


@pytest.mark.parametrize("source", ["test_trip_opp_low.raw", "test_trip_opp_dropped.raw"])
def test_search_with_opp_low_fails(tmp_path, source):
    folder = case_folder(tmp_path, source, "test_trip.raw")
    with pytest.raises(measure.MeasureError, match="over-power mode was not selected"):
        measure.test_trip_opp(folder, 1.2)
    result = run_cli("test_trip_opp", folder)
    assert result.returncode == 1
    assert "test_minus_load_ma" not in result.stdout


def test_search_with_opp_needs_opp_vector(tmp_path):
    # the test_trip case itself has no OPP vector
    folder = case_folder(tmp_path, "test_trip_known.raw", "test_trip.raw")
    with pytest.raises(measure.MeasureError, match="not in the raw file"):
        measure.test_trip_opp(folder, 1.2)


def test_quiescent_opp_known_answer(tmp_path):
    figures = measure.quiescent_opp(case_folder(tmp_path, "quiescent_opp_known.raw", "quiescent_opp.raw"), 1.2)
    # 50 + 1 + 0.5 + 2 from VREF + 10 of IBIAS
    assert figures["iq_ua"] == pytest.approx(63.5, abs=1e-6)
    assert figures["vref_ua"] == pytest.approx(2.0, abs=1e-6)


@pytest.mark.parametrize("source, message", [
    ("quiescent_opp_low.raw", "over-power mode was not selected"),
    ("quiescent_opp_gate_high.raw", "GATE reached 2.000 V"),
])
def test_quiescent_opp_bad_run_fails(tmp_path, source, message):
    folder = case_folder(tmp_path, source, "quiescent_opp.raw")
    with pytest.raises(measure.MeasureError, match=re.escape(message)):
        measure.quiescent_opp(folder, 1.2)
    result = run_cli("quiescent_opp", folder)
    assert result.returncode == 1
    assert "iq_ua" not in result.stdout


@pytest.mark.parametrize("source, mode, largest, tripped", [
    ("opp_slew_known.raw", 1, 0.1, 1),
    ("opp_slew_no_trip.raw", 0, 0.2, 0),
])
def test_opp_slew_known_answer(tmp_path, source, mode, largest, tripped):
    figures = measure.opp_slew(case_folder(tmp_path, source, "opp_slew.raw"), 1.2)
    assert figures["mode"] == mode
    assert figures["largest_slew_v_per_us"] == pytest.approx(largest, rel=1e-6)
    assert figures["tripped"] == tripped
    if tripped:
        # FAULT rises 1 us into the 0.2 V/us ramp, before VIN reaches 3.54 V
        assert figures["trip_slew_v_per_us"] == pytest.approx(0.2, rel=1e-6)
        assert figures["fault_us"] == pytest.approx(161.0, abs=1e-6)
    else:
        assert "trip_slew_v_per_us" not in figures


@pytest.mark.parametrize("source, message", [
    ("opp_slew_first.raw", "the first ramp (0.0500 V/us) tripped"),
    ("opp_slew_before.raw", "before the first VIN ramp"),
    ("opp_slew_mode_change.raw", "OPP changes during the run"),
])
def test_opp_slew_bad_run_fails(tmp_path, source, message):
    folder = case_folder(tmp_path, source, "opp_slew.raw")
    with pytest.raises(measure.MeasureError, match=re.escape(message)):
        measure.opp_slew(folder, 1.2)
    result = run_cli("opp_slew", folder)
    assert result.returncode == 1
    assert "largest_slew_v_per_us" not in result.stdout


def slew_runs(folder, skip=None):
    for corner in ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"):
        for mode in (0, 1):
            if (corner, mode) == skip:
                continue
            run = folder / f"{corner}_mode_{mode}.0"
            run.mkdir(parents=True)
            largest = 0.2 - 0.1 * mode
            trip = "" if corner == "tt" else f"trip_slew_v_per_us = {1.25 * largest:g}\n"
            (run / "post.log").write_text(f"mode = {mode}\nlargest_slew_v_per_us = {largest:g}\n"
                                          f"ramps = 5\ntripped = {int(corner != 'tt')}\n{trip}")
    return folder


def test_slew_table(tmp_path):
    sys.path.insert(0, str(ROOT / "scripts"))
    import opp_slew
    out = tmp_path / "opp_slew.csv"
    assert opp_slew.main([str(slew_runs(tmp_path / "runs")), "--out", str(out)]) == 0
    lines = out.read_text().splitlines()
    assert lines[0] == "corner,mode,largest_slew_v_per_us,trip_slew_v_per_us"
    assert lines[1:3] == ["tt,over-current,0.2000,", "tt,over-power,0.1000,"]
    assert lines[3] == "ss_hot,over-current,0.2000,0.2500"
    assert len(lines) == 11


def test_slew_table_missing_run_fails(tmp_path):
    sys.path.insert(0, str(ROOT / "scripts"))
    import opp_slew
    out = tmp_path / "opp_slew.csv"
    assert opp_slew.main([str(slew_runs(tmp_path / "runs", skip=("ff_cold", 1))), "--out", str(out)]) == 1
    assert not out.exists()


@pytest.mark.parametrize("bench, source, target, figure", [
    ("quiescent_opp", "quiescent_opp_known.raw", "quiescent_opp.raw", "iq_ua"),
    ("opp_slew", "opp_slew_known.raw", "opp_slew.raw", "largest_slew_v_per_us"),
    ("opp_step", "opp_step_known.raw", "opp_step.raw", "response_us"),
])
@pytest.mark.parametrize("damage", ["vector", "cut"])
def test_opp_missing_or_garbled_fails(tmp_path, bench, source, target, figure, damage):
    text = (CASES / source).read_text()
    if damage == "cut":
        text = text[: len(text) // 2]
    else:
        text = text.replace("\tv(opp)\t", "\tv(other)\t")
    (tmp_path / target).write_text(text)
    result = run_cli(bench, tmp_path)
    assert result.returncode == 1
    assert figure not in result.stdout
    assert f"measure: {bench}:" in result.stderr


# ------------------------------------------------------------------------------
# Over-power trips against VREF
# ------------------------------------------------------------------------------

def test_opp_vref_first_stage_worst(tmp_path):
    # 111.1 mA at 1.1 V is +1.0 % per volt of VREF against 120 mA at 1.2 V,
    # 129.35 mA at 1.3 V is -0.5 %
    folder = case_folder(tmp_path, "opp_vref_first_worst.raw", "opp_vref.raw")
    figures = measure.opp_vref(folder, 1.2)
    assert figures["proportion_error_pct_110"] == pytest.approx(1.0, abs=0.02)
    assert figures["proportion_error_pct_130"] == pytest.approx(-0.5, abs=0.02)
    assert figures["proportion_error_pct"] == pytest.approx(1.0, abs=0.02)
    assert figures["power_error_pct_120"] == pytest.approx(0.0, abs=0.02)
    assert figures["power_error_pct_110"] == pytest.approx(1.0, abs=0.02)


def test_opp_vref_last_stage_worst(tmp_path):
    # 109.45 mA at 1.1 V is -0.5 %, 131.3 mA at 1.3 V is +1.0 %
    folder = case_folder(tmp_path, "opp_vref_last_worst.raw", "opp_vref.raw")
    figures = measure.opp_vref(folder, 1.2)
    assert figures["proportion_error_pct_110"] == pytest.approx(-0.5, abs=0.02)
    assert figures["proportion_error_pct"] == pytest.approx(1.0, abs=0.02)
    result = run_cli("opp_vref", folder)
    assert result.returncode == 0
    assert "proportion_error_pct = 1" in result.stdout


@pytest.mark.parametrize("source, message", [
    ("opp_vref_two_stages.raw", "2 EN rising edges, 3 expected"),
    ("opp_vref_middle_missed.raw", "stage 2 ended without a trip"),
    ("opp_vref_fault_early.raw", "FAULT already high when stage 3"),
    ("opp_vref_opp_dropped.raw", "over-power mode was not selected for stage 3"),
])
def test_opp_vref_bad_run_fails(tmp_path, source, message):
    folder = case_folder(tmp_path, source, "opp_vref.raw")
    with pytest.raises(measure.MeasureError, match=re.escape(message)):
        measure.opp_vref(folder, 1.2)
    result = run_cli("opp_vref", folder)
    assert result.returncode == 1
    assert "proportion_error_pct" not in result.stdout


@pytest.mark.parametrize("damage", ["v(vref_set)", "v(en)", "cut"])
def test_opp_vref_missing_or_garbled_fails(tmp_path, damage):
    text = (CASES / "opp_vref_first_worst.raw").read_text()
    text = text[: len(text) // 2] if damage == "cut" else text.replace(f"\t{damage}\t", "\tv(other)\t")
    (tmp_path / "opp_vref.raw").write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.opp_vref(tmp_path, 1.2)
