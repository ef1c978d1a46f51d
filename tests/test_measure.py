# ==============================================================================
# test_measure.py  known answers for the testbench measurements
# ==============================================================================

import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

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
    # a +0.9 uA bump at the middle point moves only the intercept, by 0.9/15
    assert figures["slope_ua_per_ma"] == pytest.approx(1.02, abs=1e-6)
    assert figures["inl_pct"] == pytest.approx(100 * (0.9 - 0.06) / 150, rel=1e-6)
    assert figures["gain_error_pct"] == pytest.approx(5.0, abs=1e-6)
    assert figures["offset_ma"] == pytest.approx(3.06 / 1.02, rel=1e-6)


def least_squares_worst(load, sense):
    design = np.vstack([load, np.ones_like(load)]).T
    coefficients = np.linalg.solve(design.T @ design, design.T @ sense)
    return np.max(np.abs(sense - design @ coefficients))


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
# Trip detection
# ------------------------------------------------------------------------------

def test_trip_known_crossing(tmp_path):
    figures = measure.trip_dc(case_folder(tmp_path, "trip_ramp.raw", "trip_dc.raw"), 1.2)
    # FAULT passes 0.6 V at 82.5 us, where the ramp is at 104 + 0.2 x 80.5 mA
    assert figures["fault_us"] == pytest.approx(82.5, abs=1e-6)
    assert figures["trip_ma"] == pytest.approx(120.1, abs=1e-6)


def test_trip_threshold_follows_dvdd(tmp_path):
    folder = case_folder(tmp_path, "trip_ramp.raw", "trip_dc.raw")
    # at DVDD = 1.6 V the 0.8 V level is passed at 82.75 us
    assert measure.trip_dc(folder, 1.6)["fault_us"] == pytest.approx(82.75, abs=1e-6)


def test_falling_fault_edge_fails(tmp_path):
    folder = case_folder(tmp_path, "trip_falling.raw", "trip_dc.raw")
    with pytest.raises(measure.MeasureError, match="rising"):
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
        text = text.replace("No. Points: 6", "No. Points: six")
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
