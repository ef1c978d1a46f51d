# ==============================================================================
# test_tables.py  results table written from a run's values
# ==============================================================================

import os
import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(CASES))

import make_cases  # noqa: E402
import tables  # noqa: E402

GAIN = {"name": "sense_gain_error", "min": -3, "max": 3, "unit": "%"}
MARGIN = {"name": "loop_phase_margin", "min": 45, "unit": "deg"}
CURRENT = {"name": "quiescent", "max": 180, "unit": "uA"}


def values():
    return tables.read_values(CASES / "values_small.csv")


# ------------------------------------------------------------------------------
# Worst figure
# ------------------------------------------------------------------------------

def test_two_sided_worst_is_nearest_a_limit():
    assert tables.worst(GAIN, values()["sense_gain_error"])[:2] == ("ff_cold", -2.5)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_either_order(order):
    entries = [("a", 40.0, "deg", "schematic"), ("b", 60.0, "deg", "schematic")][::order]
    assert tables.worst(MARGIN, entries)[0] == "a"
    assert tables.worst(CURRENT, entries)[0] == "b"
    two_sided = [("a", 2.9, "%", "s"), ("b", -1.0, "%", "s")][::order]
    assert tables.worst(GAIN, two_sided)[0] == "a"


def test_statistic_row_gives_its_bounds():
    spec = {"name": "sense_offset", "min": -5, "max": 5, "unit": "mA", "statistic": "3sigma"}
    figure, where, _ = tables.figure_text(spec, values()["sense_offset"])
    assert figure == "-2.5 to 2.25 mA"
    assert where == "tt, 3sigma of 100 samples"


def test_status_follows_row_order(tmp_path):
    path = tmp_path / "table.md"
    path.write_text("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
                    "|---|---|---|---|---|---|---|---|\n"
                    "| same words | at most 3 | 1 | % | tt | 1 | 1 | met |\n"
                    "| same words | at most 3 |  | % |  |  |  | not measured |\n")
    status = tables.read_status(path)
    assert status == ["met", "not measured"]
    lines = tables.table([GAIN, CURRENT], values(), status)
    assert lines[2].endswith("| met |") and lines[3].endswith("| not measured |")
    with pytest.raises(tables.TableError, match="2 rows"):
        tables.table([GAIN], values(), status)


def test_table_names_netlists_and_missing_rows():
    lines = tables.table([GAIN, {"name": "absent", "max": 1}], values(), {})
    assert "extracted, schematic" in lines[2]
    assert "no figure" in lines[3]


def test_drawn_cells_named_beside_the_label():
    lines = tables.table([GAIN], values(), {}, ["sense_core"])
    assert "extracted, schematic (sense_core extracted)" in lines[2]


def test_drawn_cells_read_from_configuration(tmp_path):
    config = tmp_path / "a.toml"
    config.write_text('[[cell]]\nname = "core"\nlayout = "x.gds"\n'
                      '[[cell]]\nname = "ota"\nlayout = ""\n')
    assert tables.read_drawn(config) == ["core"]


# ------------------------------------------------------------------------------
# Damaged input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text, message", [
    ("row,where,value\n", "unexpected header"),
    ("row,where,value,unit,netlist\nx,tt,1.0O,%,schematic\n", "unreadable value"),
    ("row,where,value,unit,netlist\nx,tt,1.0,%\n", "4 fields"),
    ("row,where,value,unit,netlist\n", "no values"),
    ("row,where,value,unit,netlist\nx,tt,nan,%,schematic\n", "non-finite"),
])
def test_garbled_values_fail(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(tables.TableError, match=message):
        tables.read_values(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(tables.TableError, match="missing"):
        tables.read_values(tmp_path / "values.csv")


# ------------------------------------------------------------------------------
# Point behind a figure
# ------------------------------------------------------------------------------

LOOP_PHASE = dict(MARGIN, figure="sense_loop.phase_margin_deg")
LOOP_GAIN = {"name": "loop_gain_margin", "figure": "sense_loop.gain_margin_db", "min": 10, "unit": "dB"}


def loop_runs(root, tt, ff_cold):
    """post.log of the two iload runs, each (pm, load, saturated, gm, load, saturated)."""
    for folder, figures in (("tt_iload_10m", tt), ("ff_cold_iload_150m", ff_cold)):
        make_cases.write_post(root / "sense_loop" / folder / "post.log", make_cases.loop_post(*figures))
    return root


@pytest.mark.parametrize("order", [1, -1])
def test_point_named_for_the_worst_run(tmp_path, order):
    runs = loop_runs(tmp_path, (80, 10, 0, 12, 20, 1), (52, 90, 1, 14, 150, 0))
    entries = {"loop_phase_margin": [("tt iload=10m", 80.0, "deg", "schematic"),
                                     ("ff_cold iload=150m", 52.0, "deg", "schematic")][::order],
               "loop_gain_margin": [("tt iload=10m", 12.0, "dB", "schematic"),
                                    ("ff_cold iload=150m", 14.0, "dB", "schematic")][::order]}
    lines = tables.table([LOOP_PHASE, LOOP_GAIN], entries, [], runs=runs)
    assert "| 52 deg | ff_cold iload=150m, saturated at 90 mA (worst of 2) |" in lines[2]
    assert "| 12 dB | tt iload=10m, saturated at 20 mA (worst of 2) |" in lines[3]


def test_point_named_when_the_switch_is_on(tmp_path):
    runs = loop_runs(tmp_path, (80, 10, 0, 30, 20, 1), (52, 150, 0, 14, 90, 1))
    entries = [("ff_cold iload=150m", 52.0, "deg", "schematic")]
    _, where, _ = tables.figure_text(LOOP_PHASE, entries, runs)
    assert where == "ff_cold iload=150m, switch on at 150 mA (worst of 1)"


def test_rows_without_points_need_no_runs():
    _, where, _ = tables.figure_text(GAIN, values()["sense_gain_error"])
    assert where == "ff_cold (worst of 3)"


@pytest.mark.parametrize("damage, message", [
    ("missing", "missing"),
    ("no_state", "no phase_margin_saturated"),
    ("state_2", "neither 0 nor 1"),
    ("garbled", "unreadable value"),
])
def test_point_from_a_bad_run_fails(tmp_path, damage, message):
    runs = loop_runs(tmp_path, (80, 10, 0, 30, 20, 1), (52, 90, 1, 14, 90, 1))
    post = runs / "sense_loop" / "ff_cold_iload_150m" / "post.log"
    text = post.read_text()
    if damage == "missing":
        post.unlink()
    elif damage == "no_state":
        post.write_text(text.replace("phase_margin_saturated = 1\n", ""))
    elif damage == "state_2":
        post.write_text(text.replace("phase_margin_saturated = 1", "phase_margin_saturated = 2"))
    else:
        post.write_text(text.replace("phase_margin_load_ma = 90", "phase_margin_load_ma = 9O"))
    entries = [("ff_cold iload=150m", 52.0, "deg", "schematic")]
    with pytest.raises(tables.TableError, match=message):
        tables.figure_text(LOOP_PHASE, entries, runs)


def test_point_without_runs_fails():
    with pytest.raises(tables.TableError, match="none was given"):
        tables.figure_text(LOOP_PHASE, [("tt iload=10m", 80.0, "deg", "schematic")])


# ------------------------------------------------------------------------------
# README
# ------------------------------------------------------------------------------

def test_readme_block_replaced_once(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(f"head\n{tables.BEGIN}\nstale table\n{tables.END}\ntail\n")
    shutil.copy(CASES / "values_small.csv", tmp_path / "values.csv")
    shutil.copytree(CASES / "sense_loop", tmp_path / "sense_loop")
    code = tables.main([str(tmp_path / "values.csv"), "--config", str(ROOT / "signoff" / "shemon.toml"),
                        "--commit", "abc1234", "--command", "signoff run signoff/shemon.toml",
                        "--readme", str(readme)])
    text = readme.read_text()
    assert code == 0
    assert "stale table" not in text and text.startswith("head\n") and text.endswith("tail\n")
    assert "| sense_gain_error | -3 to 3 % | -2.5 % | ff_cold (worst of 3) |" in text
    assert "| loop_phase_margin | at least 45 deg | 52 deg | ff_cold iload=150m, saturated at 90 mA (worst of 2) |" in text


def test_readme_without_markers_fails(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("no markers\n")
    code = tables.main([str(CASES / "values_small.csv"), "--config", str(ROOT / "signoff" / "shemon.toml"),
                        "--commit", "abc1234", "--command", "x", "--readme", str(readme)])
    assert code == 1


# ------------------------------------------------------------------------------
# Run times
# ------------------------------------------------------------------------------

def run_folder(root, bench, corner, start, end, post=True):
    folder = root / bench / corner
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("deck\n")
    os.utime(folder / "run.sp", (start, start))
    last = folder / ("post.log" if post else "run.log")
    last.write_text("x = 1\n")
    os.utime(last, (end, end))


def test_bench_seconds_known_answer(tmp_path):
    run_folder(tmp_path, "sense_dc", "tt", 1000.0, 1090.0)
    run_folder(tmp_path, "channel", "tt", 1000.0, 1600.0, post=False)
    run_folder(tmp_path, "channel", "ff_cold", 1000.0, 9000.0)
    run_folder(tmp_path, "sense_dc", "tt_sample_1", 1000.0, 9000.0)
    run_folder(tmp_path, "sense_loop", "tt_iload_10m", 1000.0, 1030.0)
    seconds = tables.bench_seconds(tmp_path)
    assert seconds == {"channel": pytest.approx(600.0), "sense_dc": pytest.approx(90.0),
                       "sense_loop": pytest.approx(30.0)}
    lines = tables.times_block(seconds, 1800.0)
    assert "sign-off run took 30.0 minutes (1800 s)" in lines[0]
    assert "took 20.1 minutes (1207 s)" in tables.times_block(seconds, 1207.0)[0]
    assert "| channel | 10.0 |" in lines


def test_bench_seconds_command_bench(tmp_path):
    folder = tmp_path / "sequencer_flow" / "tt"
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text("* header\n")
    os.utime(folder / "header.spice", (1000.0, 1000.0))
    (folder / "command.log").write_text("route_violations = 0\n")
    os.utime(folder / "command.log", (1078.0, 1078.0))
    run_folder(tmp_path, "channel", "tt", 2000.0, 2900.0)
    seconds = tables.bench_seconds(tmp_path)
    assert seconds == {"channel": pytest.approx(900.0), "sequencer_flow": pytest.approx(78.0)}


def test_bench_seconds_command_without_header_fails(tmp_path):
    folder = tmp_path / "sequencer_tb" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("failures = 0\n")
    with pytest.raises(tables.TableError, match="header.spice: missing"):
        tables.bench_seconds(tmp_path)


def test_bench_seconds_missing_deck_fails(tmp_path):
    (tmp_path / "sense_dc" / "tt").mkdir(parents=True)
    with pytest.raises(tables.TableError, match="missing"):
        tables.bench_seconds(tmp_path)


def test_bench_seconds_lost_times_fail(tmp_path):
    run_folder(tmp_path, "sense_dc", "tt", 1000.0, 1000.0)
    run_folder(tmp_path, "channel", "tt", 1000.0, 1000.2)
    with pytest.raises(tables.TableError, match="times were lost"):
        tables.bench_seconds(tmp_path)


def test_bench_seconds_without_runs_fails(tmp_path):
    with pytest.raises(tables.TableError, match="no runs at tt"):
        tables.bench_seconds(tmp_path)


# ------------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------------

GAIN_ROW = dict(GAIN, figure="sense_dc.gain_error_pct", about="sense gain error at 100 mA")
MODEL_ROW = {"name": "model_agreement", "figure": "model_check.sense_error_pct", "min": -2, "max": 2,
             "unit": "%"}


def test_sheet_block_known_answer():
    entries = dict(values(), model_agreement=[("tt", 0.8, "%", "schematic")])
    absent = {"name": "absent", "figure": "leakage.off_leakage_ua", "max": 1, "unit": "uA"}
    lines = tables.sheet_block([GAIN_ROW, MODEL_ROW, absent], entries, [], ["sense_core"],
                               "signoff run signoff/shemon.toml", "abc1234", "spec/values.csv")
    assert lines[0].startswith("Generated by scripts/tables.py from ``spec/values.csv``")
    text = "\n".join(lines)
    assert ("   * - Sense gain error at 100 mA (sense_gain_error)\n     - -3 to 3 %\n     - -2.5 %\n"
            "     - ff_cold (worst of 3)\n     - extracted sense core, other blocks schematic") in text
    assert "     - 0.8 %\n     - tt (worst of 1)\n     - Verilog-A model against the extracted core" in text
    assert "     - no figure\n     -\n     -\n     - not measured" in text


def test_sheet_source_only_extracted_when_every_block_is():
    spec = {"figure": "trip_dc.trip_ma"}
    assert tables.source_text(spec, ["extracted"], ["sense_core"]) == "extracted"
    assert tables.source_text(spec, ["schematic"], []) == "schematic"


def test_datasheet_written_and_readme_left_alone(tmp_path):
    sheet = tmp_path / "datasheet.rst"
    sheet.write_text(f"5 Electrical\n\n{tables.SHEET_BEGIN}\nstale\n{tables.SHEET_END}\n\n6 Curves\n")
    readme = tmp_path / "README.md"
    readme.write_text("no markers\n")
    code = tables.main([str(CASES / "values_small.csv"), "--config", str(ROOT / "signoff" / "shemon.toml"),
                        "--commit", "abc1234", "--command", "signoff run signoff/shemon.toml",
                        "--datasheet", str(sheet)])
    text = sheet.read_text()
    assert code == 0
    assert "stale" not in text and text.endswith("6 Curves\n")
    assert "     - -2.5 %\n     - ff_cold (worst of 3)" in text
    assert readme.read_text() == "no markers\n"


def test_datasheet_without_markers_fails(tmp_path):
    sheet = tmp_path / "datasheet.rst"
    sheet.write_text(f"{tables.SHEET_BEGIN}\nno end marker\n")
    code = tables.main([str(CASES / "values_small.csv"), "--config", str(ROOT / "signoff" / "shemon.toml"),
                        "--commit", "abc1234", "--command", "x", "--datasheet", str(sheet)])
    assert code == 1
