# ==============================================================================
# test_plots.py  supply points of the trip-against-VIN curve
# ==============================================================================

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import measure  # noqa: E402
import plots  # noqa: E402


def entry(where, value):
    return (where, value, "%", "schematic")


def test_power_error_to_current():
    assert plots.power_trip_ma(3.3, 0.0) == pytest.approx(120.0)
    assert plots.power_trip_ma(3.0, 0.0) == pytest.approx(132.0)
    assert plots.power_trip_ma(3.6, 10.0) == pytest.approx(121.0)
    assert plots.power_trip_ma(3.6, -10.0) == pytest.approx(99.0)


def test_points_sorted_by_supply_either_order():
    forward = [entry("tt vdd=3.0", 1.0), entry("tt vdd=3.6", 2.0)]
    backward = list(reversed(forward))
    expected = [(3.0, 1.0), (3.6, 2.0)]
    assert plots.supply_points(forward) == expected
    assert plots.supply_points(backward) == expected


def test_points_converted_at_their_own_supply():
    points = plots.supply_points([entry("tt vdd=3.6", 0.0), entry("tt vdd=3.0", 0.0)],
                                 plots.power_trip_ma)
    assert points[0] == (3.0, pytest.approx(132.0))
    assert points[1] == (3.6, pytest.approx(110.0))


@pytest.mark.parametrize("entries", [
    [entry("tt", 1.0), entry("tt vdd=3.6", 1.0)],
    [entry("tt vdd=three", 1.0), entry("tt vdd=3.6", 1.0)],
    [entry("tt vdd=3.3", 1.0)],
    [],
])
def test_missing_or_garbled_supply_fails(entries):
    with pytest.raises(measure.MeasureError):
        plots.supply_points(entries)
