# ==============================================================================
# test_double_straps.py  strap doubling of the bus-resistance review run
# ==============================================================================

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import double_straps  # noqa: E402


def test_doubles_every_segment_of_the_array():
    text = (ROOT / "spice" / "switch_array.spice").read_text()
    doubled = double_straps.double(text)
    assert "rsrc00 VIN   s00   7.06m " in doubled
    assert "rdrn02b DRN   d03   1.76m " in doubled
    assert doubled.count("3.53m ") == 0


def test_wrong_count_fails():
    with pytest.raises(ValueError, match="found 1 strap"):
        double_straps.double("rsrc00 VIN s00 3.53m tc1=3.53e-3\n")
