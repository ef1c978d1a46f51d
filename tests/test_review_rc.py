# ==============================================================================
# test_review_rc.py  wire-resistance review records
# ==============================================================================

import pathlib
import shutil
import sys
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import review_rc  # noqa: E402

CONFIG = "tests/cases/review_rc.toml"
ITEM = f"{CONFIG}:core_dc:sense_gain_error"
NOTES = f"Notes\n\n{review_rc.BEGIN}\nold text\n{review_rc.END}\n\nAfter\n"


def records(values="review_rc_values.csv"):
    data = review_rc.load(CONFIG)
    figures = review_rc.read_figures(CASES / values, "sense_gain_error")
    return review_rc.records(CONFIG, "sense_gain_error", figures, data["corner"], -3, 3, "%")


# ------------------------------------------------------------------------------
# Known answer
# ------------------------------------------------------------------------------

def test_figures_of_the_row_only():
    figures = review_rc.read_figures(CASES / "review_rc_values.csv", "sense_gain_error")
    assert figures == [("tt", -0.5, "%"), ("ss_hot", 3.0, "%"),
                       ("ss_cold", -3.25, "%"), ("ff_cold", 1.5, "%")]


def test_every_corner_in_configuration_order():
    found = records()
    assert [entry[2] for entry in found] == ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
    assert [entry[3] for entry in found] == [-0.5, 3.0, -3.25, 1.5, None]
    assert all(entry[5] == "-3 to 3 %" for entry in found)


def test_missed_rows_are_reported_missed():
    status = {entry[2]: entry[6] for entry in records()}
    # the limit itself is met; past it, and a corner without a figure, is missed
    assert status == {"tt": True, "ss_hot": True, "ss_cold": False, "ff_cold": True,
                      "ff_hot": False}


@pytest.mark.parametrize("value, low, high, good", [
    (-3.0, -3, 3, True), (3.01, -3, 3, False), (-3.01, -3, 3, False),
    (181, None, 180, False), (179, None, 180, True), (-200, None, 180, True),
    (44, 45, None, False), (46, 45, None, True)])
def test_judged_against_each_side(value, low, high, good):
    assert review_rc.met(value, low, high) is good


def test_limit_words():
    assert review_rc.limit_text(-3, 3, "%") == "-3 to 3 %"
    assert review_rc.limit_text(None, 180, "uA") == "at most 180 uA"
    assert review_rc.limit_text(45, None, "deg") == "at least 45 deg"


def test_limits_read_from_the_configuration():
    specs = review_rc.load(CONFIG)["spec"]
    assert review_rc.limits(specs, "sense_gain_error") == (-3, 3, "%")
    assert review_rc.limits(specs, "quiescent") == (None, 180, "uA")
    with pytest.raises(review_rc.ReviewError):
        review_rc.limits(specs, "no_such_row")


# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------

def test_missing_values_fail(tmp_path):
    with pytest.raises(review_rc.ReviewError, match="missing"):
        review_rc.read_figures(tmp_path / "values.csv", "sense_gain_error")


@pytest.mark.parametrize("case", ["review_rc_garbled.csv", "review_rc_short.csv"])
def test_garbled_values_fail(case):
    with pytest.raises(review_rc.ReviewError):
        review_rc.read_figures(CASES / case, "sense_gain_error")


def test_wrong_header_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("name,corner,value\nsense_gain_error,tt,1\n")
    with pytest.raises(review_rc.ReviewError, match="header"):
        review_rc.read_figures(path, "sense_gain_error")


@pytest.mark.parametrize("text", ["a:b", "a:b:c:d", "a::c", "signoff/sense_core.toml"])
def test_items_need_three_parts(text):
    with pytest.raises(review_rc.ReviewError):
        review_rc.parse_item(text)


def test_notes_need_their_markers():
    with pytest.raises(review_rc.ReviewError):
        review_rc.replace_block("no markers here\n", "x")
    with pytest.raises(review_rc.ReviewError):
        review_rc.replace_block(f"{review_rc.END}\n{review_rc.BEGIN}\n", "x")


# ------------------------------------------------------------------------------
# Configuration copy
# ------------------------------------------------------------------------------

def test_copy_extracts_resistance_and_keeps_the_rest():
    text = (ROOT / "signoff" / "sense_core.toml").read_text()
    original = tomllib.loads(text)
    copy = tomllib.loads(review_rc.rc_copy(text))
    assert original["library"]["parasitics"] == "c"
    assert copy["library"]["parasitics"] == "rc"
    copy["library"]["parasitics"] = "c"
    assert copy == original


def test_copy_adds_a_missing_setting():
    text = '[library]\ncells = ["a"]\n\n[[corner]]\nname = "tt"\n'
    assert tomllib.loads(review_rc.rc_copy(text))["library"]["parasitics"] == "rc"


def test_copy_needs_a_library():
    with pytest.raises(review_rc.ReviewError):
        review_rc.rc_copy('kind = "analog"\n')


# ------------------------------------------------------------------------------
# Whole record from the last runs
# ------------------------------------------------------------------------------

def project(tmp_path, values):
    (tmp_path / "tests" / "cases").mkdir(parents=True)
    shutil.copy(ROOT / CONFIG, tmp_path / CONFIG)
    (tmp_path / "doc").mkdir()
    (tmp_path / "doc" / "notes.rst").write_text(NOTES)
    if values:
        run = tmp_path / "work" / "review_rc.core_dc" / "spec"
        run.mkdir(parents=True)
        shutil.copy(CASES / values, run / "values.csv")
    return ["--root", str(tmp_path), "--work", "work", "--notes", "doc/notes.rst",
            "--commit", "abc1234", "--reuse", ITEM]


def test_record_written_between_markers(tmp_path):
    assert review_rc.main(project(tmp_path, "review_rc_values.csv")) == 1
    text = (tmp_path / "doc" / "notes.rst").read_text()
    assert "old text" not in text
    assert text.startswith("Notes\n\n" + review_rc.BEGIN)
    assert text.endswith(review_rc.END + "\n\nAfter\n")
    assert "commit abc1234" in text
    assert "     - -3.25 %\n     - -3 to 3 %\n     - missed" in text
    assert "     - -0.5 %\n     - -3 to 3 %\n     - met" in text
    assert "     - ff_hot\n     - no figure" in text
    assert text.count("     - rc\n") == 5


def test_all_met_exits_zero(tmp_path):
    args = project(tmp_path, None)
    run = tmp_path / "work" / "review_rc.core_dc" / "spec"
    run.mkdir(parents=True)
    rows = "\n".join(f"sense_gain_error,{c},0.25,%,layout"
                     for c in ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"])
    (run / "values.csv").write_text("row,where,value,unit,netlist\n" + rows + "\n")
    assert review_rc.main(args) == 0


@pytest.mark.parametrize("values", [None, "review_rc_garbled.csv"])
def test_bad_run_leaves_the_notes_alone(tmp_path, values):
    assert review_rc.main(project(tmp_path, values)) == 2
    assert (tmp_path / "doc" / "notes.rst").read_text() == NOTES


def test_markdown_record_beside_the_rst_one(tmp_path):
    args = project(tmp_path, "review_rc_values.csv")
    readme = tmp_path / "README.md"
    readme.write_text(f"# Top\n\n{review_rc.MD_BEGIN}\nold\n{review_rc.MD_END}\n\nEnd\n")
    args[args.index("--reuse"):args.index("--reuse")] = ["--notes", "README.md"]
    assert review_rc.main(args) == 1
    text = readme.read_text()
    assert "\nold\n" not in text and text.endswith(review_rc.MD_END + "\n\nEnd\n")
    assert "| rc | sense_gain_error |" in text and "| -3.25 % | -3 to 3 % | missed |" in text
    assert "     - rc\n" in (tmp_path / "doc" / "notes.rst").read_text()
