# =============================================================================
# test_trim.py  Code search against a target period
# =============================================================================

import pytest

from snarl.period import MeasurementError
from snarl.trim import trim_search


def linear_period(scale):
    return lambda code: scale * (0.6 + 0.9 * code / 63.0)


@pytest.mark.parametrize("scale, expected", [(1.0, 28), (1.25, 14), (0.8, 45)])
def test_finds_nearest_code(scale, expected):
    code, period, seen = trim_search(linear_period(scale), 1.0)
    assert code == expected
    assert abs(period - 1.0) <= 0.5 * 0.9 / 63 * scale + 1e-12
    assert len(seen) <= 4


def test_nearer_of_two_either_side():
    # target just above code 10 and just below code 11, in both orders
    steps = {code: 1.0 + 0.01 * (code - 10) for code in range(64)}
    assert trim_search(steps.get, 1.002)[0] == 10
    assert trim_search(steps.get, 1.008)[0] == 11


def test_ends_of_range():
    assert trim_search(linear_period(0.5), 1.0)[0] == 63
    assert trim_search(linear_period(2.0), 1.0)[0] == 0


def test_dead_oscillator_fails():
    with pytest.raises(MeasurementError):
        trim_search(lambda code: 0.0, 1.0)


def test_prediction_off_by_several_codes():
    # a DAC 5 % off its nominal slope still lands on the nearest code
    period = lambda code: 1.0 + 0.0152 * (code - 30)
    code, value, seen = trim_search(period, 1.0)
    assert code == 30


def test_falling_period_fails():
    with pytest.raises(MeasurementError):
        trim_search(lambda code: 2.0 - code / 63.0, 1.5)
