# ==============================================================================
# test_model_check.py  known answers for the model fit and records
# ==============================================================================

import json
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
import model_check as check  # noqa: E402
import model_records as records  # noqa: E402
from model_check import CheckError  # noqa: E402


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------

def test_quadratic_known_answer():
    x = np.linspace(0, 0.16, 81)
    y = 2e-6 + 1.0e-3 * x + 5e-3 * x ** 2
    c0, c1, c2 = check.quadratic(x, y, 0.01, 0.15)
    assert c0 == pytest.approx(2e-6, rel=1e-6)
    assert c1 == pytest.approx(1.0e-3, rel=1e-6)
    assert c2 == pytest.approx(5e-3, rel=1e-6)


def test_quadratic_reversed_sign_fails():
    x = np.linspace(0, 0.16, 81)
    with pytest.raises(CheckError, match="reversed"):
        check.quadratic(x, -1e-3 * x, 0.01, 0.15)


def test_quadratic_short_sweep_fails():
    with pytest.raises(CheckError, match="fewer"):
        check.quadratic([0.0, 0.2], [0.0, 1.0], 0.01, 0.15)


def test_replica_ron_and_gain():
    load = np.linspace(0, 0.16, 81)
    replica = 0.5e-3 * load
    (offset, gain, quad), ron = check.fit_replica(load, replica, np.full_like(load, 3.3),
                                                  3.3 - 0.4 * load)
    assert ron == pytest.approx(0.4, rel=1e-9)
    assert gain == pytest.approx(0.5e-3, rel=1e-6)
    assert offset == pytest.approx(0, abs=1e-12)


def test_replica_without_drop_fails():
    load = np.linspace(0, 0.16, 81)
    with pytest.raises(CheckError, match="drop"):
        check.fit_replica(load, 1e-3 * load, np.full_like(load, 3.3), np.full_like(load, 3.4))


def test_mirror_copy_ratio():
    inputs = np.linspace(0, 200e-6, 201)
    isense = 1.01 * inputs
    (c0, c1, c2), copy = check.fit_mirror(inputs, isense, 0.0505 * inputs)
    assert c1 == pytest.approx(1.01, rel=1e-6)
    assert copy == pytest.approx(0.05, rel=1e-6)


def test_compliance_slope():
    voltage = np.linspace(0.9, 2.8, 96)
    current = 150e-6 * (1 + 2e-4 * (voltage - 1.85))
    assert check.fit_compliance(voltage, current) == pytest.approx(2e-4, rel=1e-6)


def test_compose_sense_known_answer():
    offset, gain, quad = check.compose_sense((3e-9, 1.002e-3, 0.0), (1e-8, 0.99, 0.0))
    assert gain == pytest.approx(0.99 * 1.002e-3, rel=1e-9)
    assert offset == pytest.approx(1e-8 + 0.99 * 3e-9, rel=1e-6)
    assert quad == pytest.approx(0, abs=1e-12)


def comparator_case(rise_at, fall_at):
    """TRIP of a comparator on a copy ramp 8 -> 16 -> 8 uA, then a step at 120 us."""
    time = np.linspace(0, 125e-6, 125001)
    copy = np.interp(time, [0, 10e-6, 60e-6, 110e-6, 111e-6, 120e-6, 120.01e-6, 125e-6],
                     [8e-6, 8e-6, 16e-6, 8e-6, 9.6e-6, 9.6e-6, 14.4e-6, 14.4e-6])
    trip = np.zeros_like(time)
    high = False
    for k, (t, c) in enumerate(zip(time, copy)):
        if t < 119e-6:
            high = c >= rise_at if not high else c > fall_at
        else:
            high = t >= 120.005e-6 + 60e-9
        trip[k] = 3.3 if high else 0.0
    return time, trip, copy


def test_comparator_thresholds_and_delay():
    time, trip, copy = comparator_case(12e-6, 11.2e-6)
    rise, hysteresis, delay = check.fit_comparator(time, trip, copy, 3.3)
    assert rise == pytest.approx(12e-6, rel=2e-3)
    assert hysteresis == pytest.approx(0.8e-6, rel=2e-2)
    assert delay == pytest.approx(60e-9, abs=2e-9)


def test_comparator_swapped_edges_fail():
    time, trip, copy = comparator_case(12e-6, 11.2e-6)
    with pytest.raises(CheckError):
        check.fit_comparator(time, 3.3 - trip, copy, 3.3)


# ------------------------------------------------------------------------------
# Over-power reference
# ------------------------------------------------------------------------------

def converter_sweep(share):
    """VIN 3.0 to 3.6 V by 50 mV under VREF 1.1 to 1.3 V, both modes' currents."""
    vin, vref = (grid.ravel() for grid in np.meshgrid(np.linspace(3.0, 3.6, 13),
                                                       np.linspace(1.1, 1.3, 5)))
    over_current = np.full_like(vin, 12e-6)
    ideal = (vref / 1.2) * (3.3 / vin)
    return vin, vref, over_current * ideal * share(vin, vref), over_current


def test_converter_known_answer():
    vin, vref, over_power, over_current = converter_sweep(
        lambda vin, vref: 1.02 * (1 + 0.01 * (vin - 3.3) - 0.05 * (vref - 1.2)))
    gain, slope, vref_slope, residual = check.fit_converter(vin, vref, over_power, over_current)
    assert gain == pytest.approx(1.02, rel=1e-9)
    assert slope == pytest.approx(0.01, rel=1e-6)
    assert vref_slope == pytest.approx(-0.05, rel=1e-6)
    assert residual == pytest.approx(0, abs=1e-9)


def test_converter_residual_of_a_curve():
    # 0.02 (VIN - 3.3)^2 leaves 0.02 x (0.09 - 0.035) at the ends of the sweep
    vin, vref, over_power, over_current = converter_sweep(
        lambda vin, vref: 1 + 0.02 * (vin - 3.3) ** 2)
    gain, slope, vref_slope, residual = check.fit_converter(vin, vref, over_power, over_current)
    assert slope == pytest.approx(0, abs=1e-9)
    assert residual == pytest.approx(100 * 0.02 * 0.055 / gain, rel=1e-3)


def test_converter_swapped_modes_fail():
    vin, vref, over_power, over_current = converter_sweep(lambda vin, vref: 1.0)
    with pytest.raises(CheckError, match="VREF / VIN"):
        check.fit_converter(vin, vref, over_current, over_power)


def test_converter_swapped_sweeps_fail():
    vin, vref, over_power, over_current = converter_sweep(lambda vin, vref: 1.0)
    with pytest.raises(CheckError):
        check.fit_converter(vref, vin, over_power, over_current)


def test_converter_reference_without_vin_fails():
    vin, vref, _, over_current = converter_sweep(lambda vin, vref: 1.0)
    with pytest.raises(CheckError, match="VREF / VIN"):
        check.fit_converter(vin, vref, over_current * vref / 1.2, over_current)


def test_converter_narrow_sweep_fails():
    vin, vref, over_power, over_current = converter_sweep(lambda vin, vref: 1.0)
    inside = (vin > 3.1) & (vin < 3.5)
    with pytest.raises(CheckError, match="VIN"):
        check.fit_converter(vin[inside], vref[inside], over_power[inside], over_current[inside])


@pytest.mark.parametrize("case", ["no current", "short", "unequal"])
def test_converter_missing_input_fails(case):
    vin, vref, over_power, over_current = converter_sweep(lambda vin, vref: 1.0)
    if case == "no current":
        over_power = np.zeros_like(over_power)
    elif case == "short":
        vin, vref, over_power, over_current = (a[:4] for a in (vin, vref, over_power,
                                                               over_current))
    else:
        over_current = over_current[:-1]
    with pytest.raises(CheckError):
        check.fit_converter(vin, vref, over_power, over_current)


def test_converter_run_known_answer():
    gain, slope, vref_slope, _ = check.converter_run(measure.read_raw(CASES / "vrc_sweep.raw"))
    assert gain == pytest.approx(1.01, rel=1e-6)
    assert slope == pytest.approx(0.02, rel=1e-4)
    assert vref_slope == pytest.approx(-0.05, rel=1e-4)


def test_converter_run_swapped_modes_fail():
    with pytest.raises(CheckError, match="VREF / VIN"):
        check.converter_run(measure.read_raw(CASES / "vrc_sweep_swapped.raw"))


def test_converter_run_garbled_or_short_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_raw(CASES / "vrc_sweep_garbled.raw")
    data = measure.read_raw(CASES / "vrc_sweep.raw")
    del data["i(vcmpb)"]
    with pytest.raises(measure.MeasureError, match="i\\(vcmpb\\)"):
        check.converter_run(data)


TRIP_PARAMETERS = {"gain": 1e-3, "offset": 0.0, "quad": 0.0, "copy": 0.1, "threshold": 1.0,
                   "vrc_gain": 1.0, "vrc_slope": 0.0, "vrc_vref_slope": 0.0}


@pytest.mark.parametrize("vin, over_power_ma", [(3.0, 132.0), (3.3, 120.0), (3.6, 110.0)])
def test_expected_trip_known_answer(vin, over_power_ma):
    assert 1e3 * check.expected_trip(TRIP_PARAMETERS, vin, "over_current") == pytest.approx(120.0)
    assert 1e3 * check.expected_trip(TRIP_PARAMETERS, vin, "over_power") == \
        pytest.approx(over_power_ma)


def test_expected_trip_converter_terms():
    parameters = dict(TRIP_PARAMETERS, vrc_gain=1.01, vrc_slope=0.02, vrc_vref_slope=0.1)
    share = 1.01 * (1 + 0.02 * 0.3)
    assert check.expected_trip(parameters, 3.6, "over_power") == pytest.approx(0.110 * share)
    assert check.power_share(parameters, 3.6, vref=1.3) == pytest.approx(
        (1.3 / 1.2) * (3.3 / 3.6) * 1.01 * (1 + 0.006 + 0.01))


def test_expected_trip_with_offset_and_curvature():
    parameters = dict(TRIP_PARAMETERS, offset=1e-6, quad=2e-3)
    load = check.expected_trip(parameters, 3.3, "over_current")
    sense = 1e-6 + 1e-3 * load + 2e-3 * load ** 2
    assert 0.1 * sense == pytest.approx(12e-6, rel=1e-9)
    assert load < 0.119


@pytest.mark.parametrize("change", [{"offset": 2e-4}, {"copy": -0.1}])
def test_expected_trip_unreachable_fails(change):
    with pytest.raises(CheckError, match="never"):
        check.expected_trip(dict(TRIP_PARAMETERS, **change), 3.3, "over_current")


def test_expected_trip_unknown_mode_fails():
    with pytest.raises(CheckError, match="mode"):
        check.expected_trip(TRIP_PARAMETERS, 3.3, "over_voltage")


def modes_run(name):
    data = measure.read_raw(CASES / name)
    return (measure.vector(data, "time"), measure.vector(data, "v(lset)"),
            measure.vector(data, "v(fault)"), measure.vector(data, "v(opp)"), 1.2,
            measure.vector(data, "v(xdut.xchannel.gate)"))


def test_mode_trips_known_answer():
    trips = check.mode_trips(*modes_run("modes_known.raw"))
    assert 1e3 * trips["over_current"] == pytest.approx(120.0, abs=0.01)
    assert 1e3 * trips["over_power"] == pytest.approx(110.0, abs=0.01)


def test_mode_trips_without_gate():
    time, load, fault, opp, dvdd, _ = modes_run("modes_known.raw")
    trips = check.mode_trips(time, load, fault, opp, dvdd)
    assert 1e3 * trips["over_power"] == pytest.approx(110.0, abs=0.01)


def test_mode_trips_swapped_modes_fail():
    with pytest.raises(CheckError, match="OPP"):
        check.mode_trips(*modes_run("modes_opp_swapped.raw"))


def test_mode_trips_missing_trip_fails():
    with pytest.raises(measure.MeasureError, match="rising"):
        check.mode_trips(*modes_run("modes_one_trip.raw"))


def test_mode_trips_trip_in_the_move_fails():
    with pytest.raises(CheckError, match="off the ramp"):
        check.mode_trips(*modes_run("modes_move_trip.raw"))


def test_mode_trips_gate_high_fails():
    time, load, fault, opp, dvdd, gate = modes_run("modes_known.raw")
    gate = np.where((time > 231e-6) & (time < 232e-6), 1.0, gate)
    with pytest.raises(measure.MeasureError, match="GATE"):
        check.mode_trips(time, load, fault, opp, dvdd, gate)


def test_held_sense_known_answer():
    data = measure.read_raw(CASES / "modes_known.raw")
    gate = measure.vector(data, "v(xdut.xchannel.gate)")
    assert check.held_sense(data, gate) == pytest.approx(100.5e-6, rel=1e-9)
    assert check.held_sense(data) == pytest.approx(100.5e-6, rel=1e-9)


def test_held_sense_with_fault_in_the_hold_fails():
    data = measure.read_raw(CASES / "modes_early_fault.raw")
    with pytest.raises(CheckError, match="FAULT"):
        check.held_sense(data)
    with pytest.raises(measure.MeasureError, match="GATE"):
        check.held_sense(data, measure.vector(data, "v(xdut.xchannel.gate)"))
    with pytest.raises(CheckError, match="off the ramp"):
        check.mode_trips(*modes_run("modes_early_fault.raw"))


def test_settled_sense_before_the_end():
    data = measure.read_raw(CASES / "modes_known.raw")
    assert check.settled_sense(data, 0.100, end=106e-6) == pytest.approx(100.5e-6, rel=1e-9)
    with pytest.raises(CheckError, match="load"):
        check.settled_sense(data, 0.100, end=140e-6)
    with pytest.raises(CheckError, match="FAULT"):
        check.settled_sense(data, 0.070, end=224e-6)


def test_mode_trips_garbled_fails():
    with pytest.raises(measure.MeasureError):
        modes_run("modes_garbled.raw")


def test_trip_error_both_orders():
    assert check.trip_error_pct(0.1212, 0.120) == pytest.approx(1.0)
    assert check.trip_error_pct(0.120, 0.1212) == pytest.approx(-0.990099, rel=1e-5)
    with pytest.raises(CheckError):
        check.trip_error_pct(0.120, 0.0)
    with pytest.raises(CheckError):
        check.trip_error_pct(0.0, 0.120)


def test_worst_error_both_orders():
    assert check.worst_error({"over_current": -2.0, "over_power": 1.5}) == ("over_current", -2.0)
    assert check.worst_error({"over_current": 1.5, "over_power": -2.0}) == ("over_power", -2.0)
    assert check.worst_error({"over_current": 0.5, "over_power": 0.7}) == ("over_power", 0.7)
    with pytest.raises(CheckError):
        check.worst_error({})


def test_sense_error_both_orders():
    assert check.sense_error_pct(101.0, 100.0) == pytest.approx(1.0)
    assert check.sense_error_pct(100.0, 101.0) == pytest.approx(-0.990099, rel=1e-5)
    with pytest.raises(CheckError):
        check.sense_error_pct(100.0, 0.0)


# ------------------------------------------------------------------------------
# Run outputs
# ------------------------------------------------------------------------------

def test_settled_sense_known_answer():
    data = measure.read_raw(CASES / "model_sense_100ma.raw")
    assert check.settled_sense(data, 0.100) == pytest.approx(101.5e-6, rel=1e-9)


def test_settled_sense_wrong_load_fails():
    data = measure.read_raw(CASES / "model_sense_100ma.raw")
    with pytest.raises(CheckError, match="load"):
        check.settled_sense(data, 0.050)


def test_garbled_raw_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_raw(CASES / "model_sense_garbled.raw")


def test_missing_raw_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.read_raw(tmp_path / "model_modes.raw")


def test_echoed_values():
    log = "ota_offset_uv = 412.5\nother = 1\n"
    assert check.echoed(log, ["ota_offset_uv"]) == {"ota_offset_uv": 412.5}


@pytest.mark.parametrize("log", ["", "ota_offset_uv = abc\n", "ota_offset_uv = nan\n",
                                 "ota_offset_uv = 1\nota_offset_uv = 2\n"])
def test_echoed_missing_or_garbled_fails(log):
    with pytest.raises(CheckError):
        check.echoed(log, ["ota_offset_uv"])


def test_header_param(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=3.3\n.param dvdd=1.08\n.temp 27\n")
    assert check.header_param(header, "dvdd") == pytest.approx(1.08)
    header.write_text(".param vdd=3.3\n")
    with pytest.raises(CheckError, match="0 values"):
        check.header_param(header, "dvdd")
    header.write_text(".param dvdd={vdd/3}\n")
    with pytest.raises(CheckError, match="not a number"):
        check.header_param(header, "dvdd")


@pytest.mark.parametrize("line, failed", [
    ("doAnalyses: pause requested", False),
    ("doAnalyses: TRANSIENT:  Timestep too small; time = 1e-4", True),
    ("Error: no such vector v(opp)", True),
    ("5 : condition met: stop  when v(fault) > 0.7", False)])
def test_failed_log_lines(line, failed):
    assert bool(check.FAILED.search(f"note\n{line}\n")) == failed


def test_compose_roots_relative_includes(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include benches/fixture.spice\n.include /abs/file.spice\n.end\n")
    text = check.compose(deck, "/h.spice", "/n.spice", {"vsns": 1.25})
    lines = text.splitlines()
    assert lines[:4] == ["title", ".include /h.spice", ".include /n.spice", ".param vsns=1.25"]
    assert f".include {ROOT / 'benches/fixture.spice'}" in lines
    assert ".include /abs/file.spice" in lines


@pytest.mark.parametrize("key", ["ron", "vrc_gain", "vrc_slope", "vrc_vref_slope"])
def test_model_card_needs_every_parameter(key):
    with pytest.raises(CheckError, match=key):
        check.model_card({name: 1.0 for name in check.MODEL_KEYS if name != key})


def test_main_without_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert check.main() == 1


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def test_ramp_load_known_answer():
    assert records.ramp_load(50e-6) == pytest.approx(0.070)
    assert records.ramp_load(92e-6) == pytest.approx(0.104)
    assert records.ramp_load(172e-6) == pytest.approx(0.120)
    assert records.ramp_load(300e-6) == pytest.approx(0.136)


def test_mismatch_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.lib /m/cornerMOSlv.lib mos_tt\n.lib /m/cornerMOShv.lib mos_tt\n"
                      ".lib /m/cornerRES.lib res_typ\n.lib /m/cornerCAP.lib cap_typ\n"
                      ".lib /m/cornerHBT.lib hbt_typ\n.lib /m/cornerDIO.lib dio_tt\n"
                      ".option seed=1 method=gear\n.temp 27\n")
    text = records.mismatch_header(header, 200007)
    assert ".lib /m/cornerMOShv.lib mos_tt_mismatch" in text
    assert ".lib /m/cornerRES.lib res_typ_mismatch" in text
    assert ".lib /m/cornerDIO.lib dio_tt\n" in text
    assert ".option seed=200007 method=gear" in text


def test_mismatch_header_without_seed_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib a mos_tt\n.lib b mos_tt\n.lib c res_typ\n.lib d cap_typ\n"
                      ".option method=gear\n")
    with pytest.raises(CheckError, match="seed"):
        records.mismatch_header(header, 3)


def test_trip_deck_drives_opp_low_and_vref(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    nominal = {key: 1.0 for key in check.MODEL_KEYS}
    text = records.trip_deck(header, nominal, [{}], 7)
    assert "isense7 ibias7 itrip7 0 vref m7" in text
    assert "\nvvref vref 0 1.2\n" in text


def test_trip_times_parsing():
    log = "trip0 = 1.7e-04\ntrip1 failed!\ntrip0 = 1.7e-04\ntrip2 = 1.8e-04\n"
    assert records.trip_times(log, 0, 3) == [1.7e-4, None, 1.8e-4]
    with pytest.raises(CheckError, match="sample 3"):
        records.trip_times(log, 0, 4)


def test_histogram_rows_clip_to_end_bins():
    rows = records.histogram_rows([99.0, 101.0, 120.5, 150.0, None], low=100, high=140, width=2)
    counts = {low: count for low, _, count in rows}
    assert counts[100] == 2 and counts[120] == 1 and counts[138] == 1
    assert sum(counts.values()) == 4


def test_draw_is_reproducible_and_spread():
    generator = np.random.default_rng(5)
    blocks = [{"replica": [1e-8 * generator.normal(), 1e-3 * (1 + 0.004 * generator.normal()), 0.0],
               "mirror": [0.0, 1.0, 0.0], "copy": 0.1 * (1 + 0.007 * generator.normal()),
               "threshold": 1.0, "hysteresis": 0.8e-6, "delay": 40e-9} for _ in range(200)]
    first = records.draw(blocks, 500, seed=1)
    again = records.draw(blocks, 500, seed=1)
    assert first == again
    copies = np.array([sample["copy"] for sample in first])
    assert np.std(copies) / np.mean(copies) == pytest.approx(0.007, rel=0.25)


def test_draw_needs_block_samples():
    block = {"replica": [0, 1e-3, 0], "mirror": [0, 1, 0], "copy": 0.1, "threshold": 1.0,
             "hysteresis": 0.8e-6, "delay": 4e-8}
    with pytest.raises(CheckError):
        records.draw([block, block], 10, seed=1)


def test_fitted_missing_and_garbled(tmp_path):
    with pytest.raises(CheckError, match="missing"):
        records.fitted(tmp_path, "tt")
    folder = tmp_path / "spec" / "model_check" / "tt"
    folder.mkdir(parents=True)
    (folder / "model_parameters.json").write_text("{not json")
    with pytest.raises(CheckError, match="unreadable"):
        records.fitted(tmp_path, "tt")
    (folder / "model_parameters.json").write_text(json.dumps({"parameters": {"gain": 1e-3}}))
    with pytest.raises(CheckError, match="no "):
        records.fitted(tmp_path, "tt")


# ------------------------------------------------------------------------------
# Model on its own
# ------------------------------------------------------------------------------

MODEL_DECK = """model known answers
vvin  vin  0 3.3
vdvdd dvdd 0 1.2
ven   en   0 pwl(0 0 1u 0 1.01u 1.2 150u 1.2 150.01u 0 160u 0 160.01u 1.2)
vlset lset 0 pwl(0 0 60u 0 61u 0.1 80u 0.1 110u 0.13 120u 0.13 121u 0.05)
bload vout 0 i = v(lset) * max(0, min(1, v(vout) / 0.3))
cload vout 0 10n
vadc  adc  0 1.2
radc  adc  isense 1k
iib   0    ibias 10u
itr   itrip 0 12u
ndut vin vout 0 dvdd en fault 0 0 0 0 0 0 isense ibias itrip 0 vref channel
vvref vref 0 1.2
.model channel shemon gain=1e-3 offset=1e-6 quad=0 ron=0.4 copy=0.1 threshold=1
+ hysteresis=0.8u delay=50n vrc_gain=1.5
.control
pre_osdi shemon.osdi
set filetype=ascii
tran 0.1u 200u 0 0.1u
write model.raw v(lset) i(vadc) v(fault) v(vout)
.endc
.end
"""


def run_model_deck(folder, deck):
    """Compile the model into folder, run deck there and return its model.raw."""
    subprocess.run(["openvaf", str(check.SOURCE), "-o", str(folder / "shemon.osdi")],
                   check=True, capture_output=True)
    (folder / "model.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "model.sp"], cwd=folder, capture_output=True,
                            text=True, env={"PATH": "/usr/local/bin:/usr/bin:/bin",
                                            "OMP_NUM_THREADS": "1"})
    assert result.returncode == 0, result.stdout[-2000:]
    return measure.read_raw(folder / "model.raw")


def test_model_sense_trip_and_latch(tmp_path):
    data = run_model_deck(tmp_path, MODEL_DECK)
    time = measure.vector(data, "time")
    sense = -measure.vector(data, "i(vadc)")
    fault = measure.vector(data, "v(fault)")
    load = measure.vector(data, "v(lset)")

    # 1 uA per mA and the offset at 100 mA
    assert measure.average(time, sense, 75e-6, 80e-6) == pytest.approx(101e-6, rel=2e-3)
    # 0.4 ohm at 100 mA, less 5 mV that the gate still lacks 6.5 time constants on
    assert measure.at(time, measure.vector(data, "v(vout)"), 79e-6) == pytest.approx(3.255, abs=3e-3)

    # trip where copy x sense reaches 12 uA, so at 119 mA of load
    edge = measure.crossing(time, fault, 0.6, rising=True)
    assert 1e3 * measure.at(time, load, edge) == pytest.approx(119.0, abs=0.3)

    # latched with the load back at 50 mA, cleared by EN low, back on
    assert measure.at(time, fault, 145e-6) > 1.1
    assert measure.at(time, fault, 158e-6) < 0.1
    assert measure.average(time, sense, 195e-6, 200e-6) == pytest.approx(51e-6, rel=2e-3)


OPP_DECK = """model over-power known answers
vhigh vin36 0 3.6
vlow  vin30 0 3.0
vdvdd dvdd  0 1.2
ven   en    0 pwl(0 0 1u 0 1.01u 1.2)
vopp  opp   0 1.2
vvref vref  0 1.3
vlset lset  0 pwl(0 0 60u 0 61u 0.09 70u 0.09 130u 0.15)
vadc  adc   0 1.2
iib   0 ibias 10u
{channels}
.model channel shemon gain=1e-3 offset=1e-6 quad=0 ron=0.4 copy=0.1 threshold=1
+ hysteresis=0.8u delay=50n vrc_gain=1.01 vrc_slope=0.02 vrc_vref_slope=0.1
.control
pre_osdi shemon.osdi
set filetype=ascii
tran 0.1u 130u 0 0.1u
write model.raw v(lset) {faults}
.endc
.end
"""

OPP_CHANNELS = {"oc36": ("vin36", "0"), "opp36": ("vin36", "opp"), "opp30": ("vin30", "opp")}


def test_model_over_power_trip(tmp_path):
    lines = []
    for name, (supply, mode) in OPP_CHANNELS.items():
        lines += [f"n{name} {supply} vout{name} 0 dvdd en fault{name} 0 0 0 0 0 0 isense{name} "
                  f"ibias itrip{name} {mode} vref channel",
                  f"bl{name} vout{name} 0 i = v(lset) * max(0, min(1, v(vout{name}) / 0.3))",
                  f"cl{name} vout{name} 0 10n",
                  f"ra{name} adc isense{name} 1k",
                  f"it{name} itrip{name} 0 12u"]
    faults = " ".join(f"v(fault{name})" for name in OPP_CHANNELS)
    data = run_model_deck(tmp_path, OPP_DECK.format(channels="\n".join(lines), faults=faults))
    time = measure.vector(data, "time")
    load = measure.vector(data, "v(lset)")

    # trip where 0.1 x (1e-3 x load + 1 uA) reaches 12 uA times the share
    share = {"oc36": 1.0,
             "opp36": (1.3 / 1.2) * (3.3 / 3.6) * 1.01 * (1 + 0.02 * 0.3 + 0.1 * 0.1),
             "opp30": (1.3 / 1.2) * (3.3 / 3.0) * 1.01 * (1 - 0.02 * 0.3 + 0.1 * 0.1)}
    for name in OPP_CHANNELS:
        edge = measure.crossing(time, measure.vector(data, f"v(fault{name})"), 0.6, rising=True)
        expected = 120.0 * share[name] - 1.0
        assert 1e3 * measure.at(time, load, edge) == pytest.approx(expected, abs=0.3), name
