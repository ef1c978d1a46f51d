# ==============================================================================
# test_opp_slew.py  slew table from the opp_slew runs
# ==============================================================================

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import opp_slew  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]


def write_runs(root, skip=None, garble=None, wrong_mode=None):
    """One run folder per corner and mode, as signoff sim names them."""
    for index, corner in enumerate(CORNERS):
        for mode in (0, 1):
            name = f"{corner}_mode_{mode}.0"
            if name == skip:
                continue
            folder = root / name
            folder.mkdir(parents=True)
            largest = 0.1 * (index + 1) + mode
            lines = [f"mode = {wrong_mode if name == wrong_mode_run(wrong_mode) else mode}",
                     f"largest_slew_v_per_us = {largest}", "ramps = 10"]
            if corner == "ss_hot" and mode == 1:
                lines.append("tripped = 0")
            else:
                lines += ["tripped = 1", f"trip_slew_v_per_us = {1.25 * largest}"]
            text = "\n".join(lines) + "\n"
            if name == garble:
                text = text.replace("largest_slew_v_per_us", "largest slew")
            (folder / "post.log").write_text(text)
    return root


def wrong_mode_run(mode):
    return None if mode is None else "tt_mode_0.0"


def test_known_table(tmp_path):
    table = opp_slew.rows(write_runs(tmp_path / "runs"))
    assert [row["corner"] for row in table[::2]] == CORNERS
    first = table[0]
    assert first["mode"] == "over-current"
    assert float(first["largest_slew_v_per_us"]) == pytest.approx(0.1)
    assert float(first["trip_slew_v_per_us"]) == pytest.approx(0.125)
    hot = [row for row in table if row["corner"] == "ss_hot" and row["mode"] == "over-power"][0]
    assert float(hot["largest_slew_v_per_us"]) == pytest.approx(1.2)
    assert hot["trip_slew_v_per_us"] == ""


def test_sheet_block(tmp_path):
    table = opp_slew.rows(write_runs(tmp_path / "runs"))
    block = opp_slew.sheet_block(table, "abc1234")
    text = "\n".join(block)
    assert "commit abc1234" in text
    assert "tt       0.10 (0.12)           1.10 (1.38)" in text
    assert "ss_hot   0.20 (0.25)           1.20 (none tripped)" in text


def test_cli_writes_csv_and_sheet(tmp_path):
    runs = write_runs(tmp_path / "runs")
    sheet = tmp_path / "sheet.rst"
    sheet.write_text(f"head\n{opp_slew.SHEET_BEGIN}\nstale table line\n{opp_slew.SHEET_END}\ntail\n")
    assert opp_slew.main([str(runs), "--out", str(tmp_path / "slew.csv"),
                          "--sheet", str(sheet), "--commit", "abc1234"]) == 0
    assert "stale table line" not in sheet.read_text()
    assert "ff_hot" in sheet.read_text()
    assert len((tmp_path / "slew.csv").read_text().splitlines()) == 11


@pytest.mark.parametrize("damage", [
    {"skip": "ff_cold_mode_1.0"},
    {"garble": "ss_cold_mode_0.0"},
    {"wrong_mode": 1},
])
def test_missing_garbled_or_wrong_run_fails(tmp_path, damage):
    runs = write_runs(tmp_path / "runs", **damage)
    assert opp_slew.main([str(runs), "--out", str(tmp_path / "slew.csv")]) == 1


def test_sheet_without_markers_fails(tmp_path):
    runs = write_runs(tmp_path / "runs")
    sheet = tmp_path / "sheet.rst"
    sheet.write_text("no markers\n")
    assert opp_slew.main([str(runs), "--out", str(tmp_path / "slew.csv"),
                          "--sheet", str(sheet), "--commit", "abc1234"]) == 1
