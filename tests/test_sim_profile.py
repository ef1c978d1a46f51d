# ==============================================================================
# test_profile.py  phase costs of a bench from ngspice's rusage
# ==============================================================================

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import sim_profile as bench_profile  # noqa: E402

DECK = """title
v1 a 0 1
.control
save time v(a)
tran 0.1u 180u 0 0.1u uic
write out.raw v(a)
op
.endc
.end
"""

REPORTS = """Doing analysis at TEMP = 27
Total analysis time (seconds) = 9.5
Total iterations = 5500

Transient timepoints = 2000
noise
Total analysis time (seconds) = 38.5
Total iterations = 21000
Transient timepoints = 8000
"""


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def test_rusage_follows_every_analysis():
    lines = bench_profile.with_rusage(DECK).splitlines()
    assert lines[lines.index("tran 0.1u 180u 0 0.1u uic") + 1] == bench_profile.RUSAGE
    assert lines[lines.index("op") + 1] == bench_profile.RUSAGE
    assert lines.count(bench_profile.RUSAGE) == 2


def test_cut_ends_the_first_transient_and_drops_the_rest():
    text = bench_profile.cut_at(DECK, 12e-6)
    assert "tran 0.1u 1.2e-05 0 0.1u uic" in text
    assert "write out.raw" not in text and "\nop\n" not in text
    assert text.rstrip().endswith(".end")


def test_deck_without_control_or_transient_fails():
    with pytest.raises(bench_profile.ProfileError):
        bench_profile.with_rusage("title\nv1 a 0 1\n.end\n")
    with pytest.raises(bench_profile.ProfileError):
        bench_profile.cut_at(DECK.replace("tran 0.1u 180u 0 0.1u uic", "op"), 12e-6)


def test_run_folder_files_named_by_the_deck_are_taken(tmp_path):
    for name in ("cells.spice", "cosim3278", "run.log", "test_trip.raw", "run.sp"):
        (tmp_path / name).write_text("x")
    deck = '.model search d_cosim simulation="ivlng" sim_args=["./cosim3278"]\n'
    assert [path.name for path in bench_profile.run_files(tmp_path, deck)] == ["cells.spice", "cosim3278"]
    assert [path.name for path in bench_profile.run_files(tmp_path, "v1 a 0 1\n")] == ["cells.spice"]


def test_stopped_runs_and_missing_cosimulation_are_seen():
    assert not bench_profile.stopped(REPORTS)
    assert bench_profile.stopped("doAnalyses: TRAN:  Timestep too small; time = 1.3e-05\n")
    assert bench_profile.stopped("./cosim3278: Unable to open input file.\n")
    assert bench_profile.stopped("Instance: aseq   Message: Warning: mismatched XSPICE/co-simulator input counts: 4/0.\n")
    assert bench_profile.stopped("Error: no such vector v(x)\n")


# ------------------------------------------------------------------------------
# Reports and phases
# ------------------------------------------------------------------------------
def test_reports_are_read_in_order():
    assert bench_profile.reports(REPORTS) == [(9.5, 5500, 2000), (38.5, 21000, 8000)]
    assert bench_profile.reports("Total iterations = 5\n") == []


def test_phases_are_differences_of_cumulative_runs():
    whole = [(38.5, 21000, 8000), (39.0, 21100, 8000)]
    cuts = [(9.5, 5500, 2000), (27.0, 15800, 5800)]
    rows = bench_profile.phases("trip_dc", whole, cuts)
    assert [row["phase"] for row in rows] == ["power-up", "turn-on and soft start",
                                              "load ramp to the trip", "analysis 2"]
    assert rows[0]["iterations"] == 5500
    assert rows[1]["seconds"] == pytest.approx(17.5)
    assert rows[2]["points"] == 2200
    assert rows[3]["iterations"] == 100


def test_phases_in_the_wrong_order_fail():
    whole = [(38.5, 21000, 8000)]
    with pytest.raises(bench_profile.ProfileError, match="went down"):
        bench_profile.phases("trip_dc", whole, [(27.0, 15800, 5800), (9.5, 5500, 2000)])
    with pytest.raises(bench_profile.ProfileError, match="cut runs"):
        bench_profile.phases("trip_dc", whole, [(9.5, 5500, 2000)])
    with pytest.raises(bench_profile.ProfileError, match="no rusage"):
        bench_profile.phases("quiescent", [], [])


def test_bench_without_phases_counts_its_analyses():
    rows = bench_profile.phases("quiescent", [(2.0, 300, 100), (2.5, 350, 100)], [])
    assert [(row["phase"], row["iterations"]) for row in rows] == [("analysis 1", 300), ("analysis 2", 50)]


def test_counts_restarted_by_reset_are_taken_whole():
    text = DECK.replace("op\n", "reset\ntran 0.1u 50u 0 0.1u uic\n")
    assert bench_profile.restarts(text) == [False, True]
    rows = bench_profile.phases("quiescent", [(62.2, 18223, 7225), (56.1, 20931, 8177)], [],
                                bench_profile.restarts(text))
    assert [(row["phase"], row["iterations"], row["points"]) for row in rows] == [
        ("analysis 1", 18223, 7225), ("analysis 2", 20931, 8177)]
    with pytest.raises(bench_profile.ProfileError, match="went down"):
        bench_profile.phases("quiescent", [(62.2, 18223, 7225), (56.1, 20931, 8177)], [])


def test_analyses_in_a_loop_report_once_a_pass():
    rows = bench_profile.phases("quiescent", [(1.0, 100, 10), (3.0, 250, 30), (6.0, 400, 60)], [],
                                [False, False])
    assert [(row["phase"], row["iterations"]) for row in rows] == [
        ("analysis 1", 100), ("analysis 2", 150), ("analysis 3", 150)]
    with pytest.raises(bench_profile.ProfileError, match="with a reset among them"):
        bench_profile.phases("quiescent", [(1.0, 100, 10), (3.0, 250, 30), (6.0, 400, 60)], [],
                             [False, True])


# ------------------------------------------------------------------------------
# Notes
# ------------------------------------------------------------------------------
def test_notes_replace_their_block(tmp_path):
    folder = tmp_path / "after"
    folder.mkdir()
    (folder / "trip_dc.json").write_text(
        '{"bench": "trip_dc", "run": "x", "phases": [{"phase": "power-up", "seconds": 9.5,'
        ' "iterations": 5500, "points": 2000}]}')
    notes = tmp_path / "notes.rst"
    notes.write_text(f"Head\n\n{bench_profile.BEGIN}\nold\n{bench_profile.END}\n\nTail\n")

    class Arguments:
        record = [f"After, run X={folder}"]

    Arguments.notes = str(notes)
    bench_profile.notes(Arguments)
    text = notes.read_text()
    assert "old" not in text and "After, run X." in text and "     - 9.5" in text
    assert text.startswith("Head") and text.rstrip().endswith("Tail")

    notes.write_text("no markers\n")
    with pytest.raises(bench_profile.ProfileError):
        bench_profile.notes(Arguments)
