# ==============================================================================
# test_merge_fingers.py  extracted fingers merged into schematic instances
# ==============================================================================

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "merge_fingers"
sys.path.insert(0, str(ROOT / "scripts"))

import merge_fingers  # noqa: E402


def merged(extracted="pair_extracted.spice"):
    definitions = merge_fingers.subcircuits((CASES / "pair.spice").read_text())
    return merge_fingers.merge((CASES / extracted).read_text(), definitions, "pair")


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            found[words[0]] = (words[1:5], merge_fingers.parameters(words[6:]))
    return found


# ------------------------------------------------------------------------------
# Known answer
# ------------------------------------------------------------------------------
def test_units_take_their_fingers_and_areas():
    text, _ = merged()
    found = devices(text)
    nets, values = found["X0"]
    assert nets == ["out", "bias", "vdd", "vdd"]
    assert values["ng"] == "3"
    assert merge_fingers.number(values["w"]) == pytest.approx(7.5e-6)
    # drain areas on OUT and source areas on VDD, whichever way a finger faces
    assert merge_fingers.number(values["ad"]) == pytest.approx(1.5e-12)
    assert merge_fingers.number(values["as"]) == pytest.approx(2.5e-12)
    assert merge_fingers.number(values["pd"]) == pytest.approx(9e-6)
    assert merge_fingers.number(values["ps"]) == pytest.approx(15e-6)

    nets, values = found["X3"]
    assert merge_fingers.number(values["ad"]) == pytest.approx(2e-12)
    assert merge_fingers.number(values["as"]) == pytest.approx(1.5e-12)
    for name in ("X1", "X2", "X4", "X5", "X7"):
        assert name not in found


def test_subcircuit_instances_are_flattened():
    text, _ = merged()
    nets, values = devices(text)["X6"]
    assert nets == ["out", "in", "vss", "vss"]
    assert values["ng"] == "2"
    assert merge_fingers.number(values["ad"]) == pytest.approx(0.8e-12)
    assert merge_fingers.number(values["as"]) == pytest.approx(1.6e-12)


def test_capacitors_and_unmatched_fingers_are_kept():
    text, notes = merged()
    assert "Cw0 OUT VSS 1.5f" in text
    assert "Cw1 BIAS VSS 0.7f" in text
    assert "X8 VDD VDD VDD VDD sg13_hv_pmos ad=0.3p" in text
    assert len(notes) == 1 and "kept as extracted" in notes[0]
    assert text.count("sg13_hv_pmos") == 3


# ------------------------------------------------------------------------------
# Fingers that do not add up, and broken inputs
# ------------------------------------------------------------------------------
def test_a_missing_finger_leaves_its_kind_unmerged():
    text, notes = merged("pair_missing_finger.spice")
    found = devices(text)
    assert "ng" not in found["X6"][1]
    assert any("holds 2" in note for note in notes)


def run(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "merge_fingers.py"), *arguments],
                          capture_output=True, text=True)


def test_garbled_extraction_fails(tmp_path):
    result = run("pair", str(CASES / "pair_garbled.spice"), str(CASES / "pair.spice"),
                 "--out", str(tmp_path / "out.spice"))
    assert result.returncode != 0
    assert "not a parameter" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_missing_files_and_cells_fail(tmp_path):
    assert run("pair", str(CASES / "absent.spice"), str(CASES / "pair.spice"),
               "--out", str(tmp_path / "out.spice")).returncode != 0
    result = run("other", str(CASES / "pair_extracted.spice"), str(CASES / "pair.spice"),
                 "--out", str(tmp_path / "out.spice"))
    assert result.returncode != 0
    assert "no .subckt other" in result.stderr


def test_command_writes_the_netlist(tmp_path):
    result = run("pair", str(CASES / "pair_extracted.spice"), str(CASES / "pair.spice"),
                 "--out", str(tmp_path / "out.spice"))
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "out.spice").read_text()
    assert text.startswith("* pair, Magic's extraction")
    assert ".subckt pair IN OUT BIAS VDD VSS" in text
