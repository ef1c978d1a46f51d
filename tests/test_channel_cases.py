# ==============================================================================
# test_channel_cases.py  known answers for the channel benches' cases
# ==============================================================================

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(CASES))

import make_cases  # noqa: E402
import measure  # noqa: E402

US = make_cases.US
VIN = make_cases.VIN
DVDD = make_cases.DVDD


def channel_raw(folder, name, end, gate, vout, fault, supply):
    """Write channel_NAME.raw from (time in us, value) corners on a 0.1 us grid."""
    time = np.arange(0.0, end + 0.05, 0.1) * US
    columns = {
        "time": time,
        "v(vin)": np.full_like(time, VIN),
        "v(vout)": make_cases.waveform(time, vout),
        "v(fault)": make_cases.waveform(time, fault),
        "v(lset)": np.zeros_like(time),
        "v(esr)": np.zeros_like(time),
        "i(vvin)": -make_cases.waveform(time, supply),
        "i(vadc)": np.zeros_like(time),
        make_cases.GATE: make_cases.waveform(time, gate),
    }
    make_cases.write_raw(folder / f"channel_{name}.raw", "Transient Analysis", columns, digits=9)


# ------------------------------------------------------------------------------
# Short on VOUT
# ------------------------------------------------------------------------------

def short_folder(folder, gate_dip=-0.12, fault_at=111.5, peak=1.8):
    """EN into a short at 20 us, then a hard short at 110 us while on at 50 mA."""
    channel_raw(folder, "short", 120,
                gate=[(0, VIN), (20, VIN), (24, 1.0), (25.2, 1.0), (26, VIN), (120, VIN)],
                vout=[(0, 0), (120, 0)],
                fault=[(0, 0), (25, 0), (25.2, DVDD), (120, DVDD)],
                supply=[(0, 0), (24, 0.3), (25.5, 0.3), (26, 0), (120, 0)])
    fault = [(0, 0), (130, 0)]
    gate = [(0, VIN), (20, VIN), (40, 0), (110, 0), (110.4, gate_dip), (130, gate_dip)]
    supply = [(0, 0), (40, 0.05), (110, 0.05), (110.2, peak), (130, peak)]
    if fault_at is not None:
        fault = [(0, 0), (fault_at, 0), (fault_at + 0.1, DVDD), (130, DVDD)]
        gate = gate[:5] + [(fault_at, gate_dip), (fault_at + 0.5, VIN), (130, VIN)]
        supply = supply[:4] + [(fault_at, peak), (fault_at + 0.5, 0), (130, 0)]
    channel_raw(folder, "short_on", 130, gate=gate,
                vout=[(0, 0), (20, 0), (40, VIN), (110, VIN), (110.1, 0), (130, 0)],
                fault=fault, supply=supply)
    return folder


def test_short_on_known_answer(tmp_path):
    figures = measure.short_cases(short_folder(tmp_path), DVDD)
    assert figures["short_on_fault_us"] == pytest.approx(1.55, abs=0.02)
    assert figures["short_on_gate_min_v"] == pytest.approx(-0.12, abs=1e-6)
    assert figures["short_on_peak_ma"] == pytest.approx(1800, rel=1e-6)
    assert figures["short_peak_ma"] == pytest.approx(300, rel=1e-6)
    failed = {key: value for key, value in figures.items()
              if not key.endswith(("_ma", "_v", "_us")) and value}
    assert failed == {}


def test_short_on_deep_gate_fails(tmp_path):
    figures = measure.short_cases(short_folder(tmp_path, gate_dip=-1.2), DVDD)
    assert figures["short_on_gate_min_v"] == pytest.approx(-1.2, abs=1e-6)
    assert figures["short_on_gate_above_minus_0v3"] == 1
    assert figures["short_on_trips"] == 0


def test_short_on_late_trip_timed(tmp_path):
    figures = measure.short_cases(short_folder(tmp_path, fault_at=113.0), DVDD)
    assert figures["short_on_fault_us"] == pytest.approx(3.05, abs=0.02)


def test_short_on_without_trip_fails(tmp_path):
    figures = measure.short_cases(short_folder(tmp_path, fault_at=None), DVDD)
    assert "short_on_fault_us" not in figures
    assert figures["short_on_trips"] == 1
    assert figures["short_on_switch_off_after_trip"] == 1


def test_short_on_missing_raw_fails(tmp_path):
    short_folder(tmp_path)
    (tmp_path / "channel_short_on.raw").unlink()
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.short_cases(tmp_path, DVDD)


# ------------------------------------------------------------------------------
# DVDD lost while on
# ------------------------------------------------------------------------------

def loss_folder(folder, released_at=113.0, fault=((0, 0), (240, 0))):
    """On at 50 mA, DVDD and EN lost at 110 us, back at 130 us, EN again at 140 us."""
    gate = [(0, VIN), (20, VIN), (40, 0), (110, 0)]
    supply = [(0, 0), (40, 0.05), (110, 0.05)]
    if released_at is None:
        gate += [(240, 0)]
        supply += [(240, 0.05)]
    else:
        # GATE rises at 1 V/us, so the overdrive passes -0.3 V at released_at
        rise = released_at - (VIN - 0.3)
        gate += [(rise, 0), (rise + VIN, VIN), (140, VIN), (160, 0), (240, 0)]
        supply += [(rise, 0.05), (rise + VIN, 0), (140, 0), (160, 0.05), (240, 0.05)]
    channel_raw(folder, "dvdd_loss", 240, gate=gate,
                vout=[(0, 0), (20, 0), (40, VIN), (240, VIN)],
                fault=list(fault), supply=supply)
    return folder


def test_dvdd_loss_known_answer(tmp_path):
    figures = measure.dvdd_loss_case(loss_folder(tmp_path), DVDD)
    assert figures["dvdd_loss_off_us"] == pytest.approx(3.0, abs=0.02)
    failed = {key: value for key, value in figures.items() if not key.endswith("_us") and value}
    assert failed == {}


def test_dvdd_loss_slow_release_fails(tmp_path):
    figures = measure.dvdd_loss_case(loss_folder(tmp_path, released_at=125.0), DVDD)
    assert figures["dvdd_loss_off_us"] == pytest.approx(15.0, abs=0.02)
    assert figures["dvdd_loss_off_within_10us"] == 1


def test_dvdd_loss_stays_on_fails(tmp_path):
    figures = measure.dvdd_loss_case(loss_folder(tmp_path, released_at=None), DVDD)
    assert "dvdd_loss_off_us" not in figures
    assert figures["dvdd_loss_off_within_10us"] == 1
    assert figures["dvdd_loss_turns_on_again"] == 0


def test_dvdd_loss_fault_fails(tmp_path):
    fault = ((0, 0), (150, 0), (150.1, DVDD), (240, DVDD))
    figures = measure.dvdd_loss_case(loss_folder(tmp_path, fault=fault), DVDD)
    assert figures["dvdd_loss_fault_low"] == 1


def test_dvdd_loss_garbled_raw_fails(tmp_path):
    path = loss_folder(tmp_path) / "channel_dvdd_loss.raw"
    text = path.read_text()
    path.write_text(text[: len(text) // 3])
    with pytest.raises(measure.MeasureError):
        measure.dvdd_loss_case(tmp_path, DVDD)


# ------------------------------------------------------------------------------
# Failed checks of each channel bench
# ------------------------------------------------------------------------------

def test_failed_checks_count_flags_only():
    figures = measure.with_failed_checks({"a_ok": 0, "b_bad": 1, "c_bad": 1, "peak_ma": 2704.0,
                                          "gate_min_v": -0.12, "fault_us": 1.55, "sense_ua": 99.2})
    assert figures["failed_checks"] == 2
    assert figures["peak_ma"] == 2704.0


def test_shorts_bench_counts_its_own_failures(tmp_path):
    for name in ("good", "deep", "missed"):
        (tmp_path / name).mkdir()
    assert measure.channel_shorts(short_folder(tmp_path / "good"), DVDD)["failed_checks"] == 0
    deep = measure.channel_shorts(short_folder(tmp_path / "deep", gate_dip=-1.2), DVDD)
    assert deep["failed_checks"] == 1
    missed = measure.channel_shorts(short_folder(tmp_path / "missed", fault_at=None), DVDD)
    assert missed["failed_checks"] == 2


def test_shorts_bench_without_its_raw_fails(tmp_path):
    short_folder(tmp_path)
    (tmp_path / "channel_short.raw").unlink()
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.channel_shorts(tmp_path, DVDD)
