# =============================================================================
# test_period.py  Edge, period and settling measurements
# =============================================================================

import numpy as np
import pytest

from snarl.period import (MeasurementError, NotSettled, error_pct, frequency, period_means,
                          periods, rising_edges, settled_after, settled_means,
                          step_window)


def square(period, high, cycles, step=0.01e-6, delay=0.0):
    time = np.arange(0.0, cycles * period, step)
    value = np.where(((time - delay) % period) < high, 1.8, 0.0)
    value[time < delay] = 0.0
    return time, value


def test_frequency_of_known_clock():
    time, value = square(30.517578e-6, 1.5e-6, 8, delay=5e-6)
    edges = rising_edges(time, value, 0.9)
    assert frequency(edges, 5) == pytest.approx(32768.0, rel=1e-3)


def test_rising_not_falling_edges():
    # a 10 % duty cycle: rising edges are 1 period apart and start at the delay
    time, value = square(10e-6, 1e-6, 4, delay=2e-6)
    edges = rising_edges(time, value, 0.9)
    assert edges[0] == pytest.approx(2e-6, abs=0.02e-6)
    assert np.allclose(periods(edges), 10e-6, rtol=1e-3)


def test_interpolated_crossing():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 1.0, 2.0])
    assert rising_edges(time, value, 0.25) == pytest.approx([0.25])


def test_error_sign():
    assert error_pct(33000.0, 32768.0) == pytest.approx(0.708, abs=1e-3)
    assert error_pct(32500.0, 32768.0) < 0


def test_too_few_periods_fail():
    time, value = square(10e-6, 1e-6, 3)
    with pytest.raises(MeasurementError):
        frequency(rising_edges(time, value, 0.9), 5)


def test_not_finite_fails():
    with pytest.raises(MeasurementError):
        rising_edges([0.0, 1.0, 2.0], [0.0, float("nan"), 1.0], 0.5)


def test_settling_of_periods_both_ways():
    # a period that starts 10 % long and one that starts 10 % short settle alike
    for first in (11e-6, 9e-6):
        spans = [first, first, 10.05e-6, 10e-6, 10e-6, 10e-6, 10e-6]
        edges = np.concatenate([[0.0], np.cumsum(spans)])
        assert settled_after(edges, 0.01) == pytest.approx(2 * first, rel=1e-9)


def test_unsettled_period_fails():
    edges = np.cumsum([0.0, 10e-6, 10e-6, 10e-6, 10e-6, 12e-6, 13e-6])
    with pytest.raises(NotSettled):
        settled_after(edges, 0.01)


def test_period_means_of_a_ramp():
    # a sawtooth of 0 to 1 over each 10 us period averages 0.5
    time = np.linspace(0.0, 40e-6, 4001)
    value = (time % 10e-6) / 10e-6
    edges = np.array([0.0, 10e-6, 20e-6, 30e-6])
    assert np.allclose(period_means(time, value, edges), 0.5, atol=0.01)


def test_settled_means_both_directions():
    edges = np.arange(8) * 10e-6
    for first in (1.1, 0.9):
        means = [first, first, 1.0, 1.0, 1.0, 1.0, 1.0]
        assert settled_means(edges, means, 0.02) == pytest.approx(20e-6)


def test_means_need_matching_edges():
    with pytest.raises(MeasurementError):
        settled_means([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 0.02)
    with pytest.raises(MeasurementError):
        settled_means(np.arange(8.0), [1.0] * 3, 0.02)


def test_dead_clock_is_not_settled():
    with pytest.raises(NotSettled):
        settled_after(np.array([]), 0.01)
    with pytest.raises(NotSettled):
        settled_means(np.array([0.0, 1.0]), [1.0], 0.02)


# -----------------------------------------------------------------------------
# Count window after a code step
# -----------------------------------------------------------------------------
def stepped_clock(periods_us, step_at_us, step=0.01e-6):
    """Clock with the given periods in turn, and one step edge at step_at_us."""
    edges = np.concatenate([[1e-6], 1e-6 + np.cumsum(np.array(periods_us) * 1e-6)])
    time = np.arange(0.0, edges[-1] + 2e-6, step)
    clock = np.zeros_like(time)
    for edge in edges:
        clock[(time >= edge) & (time < edge + 1e-6)] = 1.8
    level = np.where(time >= step_at_us * 1e-6, 1.8, 0.0)
    return time, clock, level


def test_step_window_known_error():
    # settling period, then a window of four 30.3 us periods against 30.0 us
    periods_us = [20.0, 20.0, 25.0] + [30.3] * 4 + [30.0] * 10
    time, clock, level = stepped_clock(periods_us, 41.5)
    window, final, error = step_window(time, clock, level, 0.9)
    assert window == pytest.approx(30.3e-6, rel=1e-3)
    assert final == pytest.approx(30.0e-6, rel=1e-3)
    assert error == pytest.approx(1.0, abs=0.02)


def test_step_window_error_is_unsigned():
    periods_us = [20.0, 20.0, 25.0] + [29.7] * 4 + [30.0] * 10
    time, clock, level = stepped_clock(periods_us, 41.5)
    assert step_window(time, clock, level, 0.9)[2] == pytest.approx(1.0, abs=0.02)


def test_step_window_needs_one_step():
    periods_us = [20.0] * 20
    time, clock, level = stepped_clock(periods_us, 1000.0)
    with pytest.raises(MeasurementError):
        step_window(time, clock, level, 0.9)
    level[(time > 50e-6) & (time < 60e-6)] = 0.0
    level[time > 60e-6] = 0.0
    level[(time > 30e-6) & (time < 50e-6)] = 1.8
    level[(time > 70e-6)] = 1.8
    with pytest.raises(MeasurementError):
        step_window(time, clock, level, 0.9)


def test_step_window_needs_enough_edges():
    periods_us = [20.0] * 10
    time, clock, level = stepped_clock(periods_us, 41.5)
    with pytest.raises(MeasurementError):
        step_window(time, clock, level, 0.9)
