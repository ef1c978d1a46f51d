# ==============================================================================
# test_ringing.py  known answers for the integration-method comparison
# ==============================================================================

import os
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import measure  # noqa: E402
import ringing  # noqa: E402

US = 1e-6


def through(corners, points_per_segment=50):
    """Time (us steps) and value through the given corners, linearly."""
    time = np.linspace(0, len(corners) - 1, points_per_segment * (len(corners) - 1) + 1)
    return time * US, np.interp(time, np.arange(len(corners)), corners)


# ------------------------------------------------------------------------------
# Turns and swing
# ------------------------------------------------------------------------------

def test_damped_ring_known_answer():
    time, value = through([0.0, 1.2, 0.9, 1.05, 0.98, 1.0])
    turns, swing = ringing.ringing(time, value, 0, time[-1])
    assert turns == 4
    assert swing == pytest.approx(0.3, abs=1e-9)


def test_falling_ring_gives_the_same_answer():
    time, value = through([3.3, 2.1, 2.4, 2.25, 2.32, 2.3])
    turns, swing = ringing.ringing(time, value, 0, time[-1])
    assert turns == 4
    assert swing == pytest.approx(0.3, abs=1e-9)


def test_single_overshoot_counts_its_height():
    time, value = through([0.0, 1.2, 1.0, 1.0])
    assert ringing.ringing(time, value, 0, time[-1]) == (1, pytest.approx(0.2, abs=1e-9))


def test_monotonic_settling_has_no_turns():
    time = np.linspace(0, 10, 1001) * US
    value = 3.3 * (1 - np.exp(-time / (2 * US)))
    assert ringing.ringing(time, value, 0, time[-1]) == (0, 0.0)


def test_wiggles_under_the_hysteresis_are_not_turns():
    time, value = through([0.0, 1.2, 0.9, 1.05, 0.98, 1.0])
    ripple = 0.0004 * np.sin(2 * np.pi * time / (0.05 * US))
    assert ringing.HYSTERESIS == pytest.approx(0.001)
    assert ringing.ringing(time, value + ripple, 0, time[-1])[0] == 4


@pytest.mark.parametrize("corners, swing", [
    ([0.0, 1.05, 0.98, 1.3, 0.7, 1.0], 0.6),
    ([0.0, 1.3, 0.7, 1.05, 0.98, 1.0], 0.6),
])
def test_largest_swing_in_either_order(corners, swing):
    time, value = through(corners)
    assert ringing.ringing(time, value, 0, time[-1])[1] == pytest.approx(swing, abs=1e-9)


def test_window_limits_the_turns():
    time, value = through([0.0, 1.2, 0.9, 1.05, 0.98, 1.0])
    # from 2 us on only the 0.9 to 1.05 to 0.98 to 1.0 part is seen
    turns, swing = ringing.ringing(time, value, 2 * US, time[-1])
    assert turns == 2
    assert swing == pytest.approx(0.07, abs=1e-9)


def test_empty_window_fails():
    time, value = through([0.0, 1.0])
    with pytest.raises(measure.MeasureError):
        ringing.ringing(time, value, 5 * US, 6 * US)


def test_gate_released_near_its_final_level():
    # GATE dips 2 mV at the FAULT edge (1 us), rises from 2 to 5 us to 3.3 V
    time, gate = through([0.0, -0.002, 0.0, 1.1, 2.2, 3.3, 3.3, 3.3, 3.3, 3.3, 3.3, 3.3, 3.3, 3.3, 3.3])
    released = ringing.gate_released(time, gate, 1 * US)
    assert released == pytest.approx((4 + 0.8 / 1.1) * US, abs=1e-12)


# ------------------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------------------

def test_stop_message_read():
    text = ("doAnalyses: TRAN:  Timestep too small; time = 9.03145e-05, timestep = 1.25e-19: "
            "trouble with node \"vin\"\n")
    stop = ringing.stop_message(text)
    assert stop[0] == pytest.approx(90.3145, abs=1e-6)
    assert stop[1] == "vin"
    assert ringing.stop_message("No. of Data Rows : 5140\n") is None


def test_wall_seconds_read_and_missing_fails():
    assert ringing.wall_seconds("exit = 0\nwall_seconds = 69.63\n") == pytest.approx(69.63)
    with pytest.raises(measure.MeasureError):
        ringing.wall_seconds("exit = 0\n")


def timed_run(root, name, start, end):
    folder = root / name
    folder.mkdir()
    for file, instant in (("run.sp", start), ("run.log", end)):
        (folder / file).write_text("x\n")
        os.utime(folder / file, (instant, instant))
    return folder


def test_run_seconds_of_runs_one_after_another(tmp_path):
    first = timed_run(tmp_path, "tt_vdd_3.6", 1000.0, 1120.0)
    second = timed_run(tmp_path, "tt", 1000.0, 1230.0)
    assert ringing.run_seconds(first) == pytest.approx(120.0)
    assert ringing.run_seconds(second) == pytest.approx(110.0)


def test_missing_run_fails(tmp_path):
    assert ringing.main([str(tmp_path), "--limits", str(ROOT / "signoff" / "shemon.limits.toml")]) == 1


def test_garbled_raw_fails(tmp_path):
    folder = tmp_path / "spec"
    folder.mkdir()
    text = (CASES / "trip_ramp.raw").read_text()
    (folder / "trip_step.raw").write_text(text[: len(text) // 2])
    with pytest.raises(measure.MeasureError):
        ringing.run_figures(folder, "trip_step", 1.2)


def test_corner_supply_read():
    limits = ROOT / "signoff" / "shemon.limits.toml"
    assert ringing.dvdd_of(limits, "ff_cold") == pytest.approx(1.32)
    with pytest.raises(measure.MeasureError):
        ringing.dvdd_of(limits, "nowhere")
