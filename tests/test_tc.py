# =============================================================================
# test_tc.py  Box TC and supply change
# =============================================================================

import pytest

from snarl.period import MeasurementError
from snarl.tc import box_tc_ppm, supply_change_pct


def test_box_tc_of_linear_drift():
    # 100 ppm/C linear drift from 32768 Hz over -20 to 70 C
    temperatures = [-20.0, 2.5, 25.0, 47.5, 70.0]
    values = [32768.0 * (1 + 100e-6 * (t - 25.0)) for t in temperatures]
    assert box_tc_ppm(temperatures, values) == pytest.approx(100.0, rel=2e-3)


def test_box_tc_takes_extremes_in_any_order():
    temperatures = [70.0, -20.0, 25.0]
    values = [1.0, 1.009, 1.003]
    expected = 0.009 / (1.004 * 90.0) * 1e6
    assert box_tc_ppm(temperatures, values) == pytest.approx(expected, rel=1e-6)
    assert box_tc_ppm(temperatures[::-1], values[::-1]) == pytest.approx(expected, rel=1e-6)


def test_box_tc_counts_the_bow():
    # a curved response: the middle value sets the box, not the end points
    assert box_tc_ppm([-20.0, 25.0, 70.0], [1.0, 1.009, 1.0]) == pytest.approx(
        0.009 / (1.003 * 90.0) * 1e6, rel=1e-6)


def test_box_tc_rejects_bad_input():
    with pytest.raises(MeasurementError):
        box_tc_ppm([25.0], [1.0])
    with pytest.raises(MeasurementError):
        box_tc_ppm([25.0, 25.0], [1.0, 1.1])
    with pytest.raises(MeasurementError):
        box_tc_ppm([-20.0, 70.0], [1.0, float("nan")])


def test_supply_change_spans_both_sides():
    # 1.6 V low and 2.0 V high: the change is the whole span, not half of it
    assert supply_change_pct([0.99, 1.01], 1.0) == pytest.approx(2.0)
    assert supply_change_pct([1.01, 0.99], 1.0) == pytest.approx(2.0)


def test_supply_change_counts_the_reference():
    # both ends above 1.8 V: the reference is the minimum
    assert supply_change_pct([1.03, 1.01], 1.0) == pytest.approx(3.0)
    assert supply_change_pct([0.97, 0.99], 1.0) == pytest.approx(3.0)


def test_supply_change_is_relative_to_the_reference():
    assert supply_change_pct([32440.0, 32768.0 * 1.01], 32768.0) == pytest.approx(
        100.0 * (32768.0 * 1.01 - 32440.0) / 32768.0)


def test_supply_change_rejects_bad_input():
    with pytest.raises(MeasurementError):
        supply_change_pct([], 1.0)
    with pytest.raises(MeasurementError):
        supply_change_pct([1.0, float("nan")], 1.0)
    with pytest.raises(MeasurementError):
        supply_change_pct([1.0, 1.01], 0.0)
