# ==============================================================================
# test_sense_mirror_layout.py  unit placement of the drawn sense mirror
# ==============================================================================

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import sense_mirror  # noqa: E402


def centroid(rows, key):
    points = [(x, y) for y, row in enumerate(rows) for x, unit in enumerate(row) if unit == key]
    return (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))


# ------------------------------------------------------------------------------
# Pattern
# ------------------------------------------------------------------------------
def test_unit_counts():
    text = "".join(sense_mirror.ROWS)
    assert (text.count("A"), text.count("B"), text.count("C")) == (10, 10, 1)


def test_common_centroid():
    rows = sense_mirror.ROWS
    centre = ((len(rows[0]) - 1) / 2, (len(rows) - 1) / 2)
    assert all(len(row) == len(rows[0]) for row in rows)
    for key in "ABC":
        assert centroid(rows, key) == pytest.approx(centre)


def test_centroid_sees_a_swapped_pair():
    rows = ["ABBABAB", "ABACABA", "BABABAB"]
    assert centroid(rows, "A")[0] == pytest.approx(3 - 1 / 10)
    assert centroid(rows, "B")[0] == pytest.approx(3 + 1 / 10)


# ------------------------------------------------------------------------------
# Segments and columns
# ------------------------------------------------------------------------------
def test_mirror_units_face_the_centre():
    segments = sense_mirror.mirror_segments("ABACABA")
    columns = [columns for columns, _ in segments[1:-1]]
    assert columns[0] == ["VSS", "XIN", "VSS", "XIN"]
    assert columns[3] == ["VSS", "XCM", "VSS", "XCM"]
    assert columns[6] == ["XIN", "VSS", "XIN", "VSS"]
    assert segments[0] == segments[-1] == (["VSS", "VSS"], ["VSS"])


def test_cascode_unit():
    columns, gates = sense_mirror.cascode_segments("B")[1]
    assert columns == ["XIS", "XPR", "XIS", "XPR", "XIS", "XPR", "XIS"]
    assert gates == ["NCAS"] * 6


def test_column_x_known_answer():
    segments = [(["VSS", "XIN", "VSS", "XIN"], ["SNS"] * 3), (["VSS", "VSS"], ["VSS"])]
    found = sense_mirror.column_x(10.0, 8.0, segments, "VSS")
    # 8.38 um finger pitch, 0.30 um end diffusion and 1.5 um gap
    assert found == pytest.approx([10.15, 26.91, 37.09, 45.47])
    assert sense_mirror.column_x(10.0, 8.0, segments, "XIN") == pytest.approx([18.53, 35.29])
