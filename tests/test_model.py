# =============================================================================
# test_model.py  Period model parameter fit
# =============================================================================

import math

import pytest

from snarl.model import (K_OVER_Q, KELVIN, buffer_gain, c0_from_load, comparator_gain,
                         error_pct, fit_dac, tc_of)
from snarl.period import MeasurementError

BASE = 1.2e6
SEGMENTS = [28e3 * (1 << k) for k in range(6)]
SWITCHES = [900.0, 850.0, 800.0, 700.0, 600.0, 500.0]


def dac(code):
    return BASE + sum(SEGMENTS[k] if code >> k & 1 else SWITCHES[k] for k in range(6))


def test_dac_fit_known_answer():
    table = {code: dac(code) for code in (0, 1, 2, 4, 8, 16, 32, 63)}
    base, segments = fit_dac(table, SWITCHES)
    assert base == pytest.approx(BASE, rel=1e-9)
    assert segments == pytest.approx(SEGMENTS, rel=1e-9)


def test_dac_fit_missing_code():
    table = {code: dac(code) for code in (0, 1, 2, 4, 8, 16)}
    with pytest.raises(MeasurementError):
        fit_dac(table, SWITCHES)


def test_dac_fit_garbled_value():
    table = {code: dac(code) for code in (0, 1, 2, 4, 8, 16, 32)}
    table[4] = float("nan")
    with pytest.raises(MeasurementError):
        fit_dac(table, SWITCHES)


def test_tc_sign_and_size():
    assert tc_of(0.97, 1.03, -23.0, 77.0, 27.0) == pytest.approx(600e-6, rel=1e-6)
    assert tc_of(1.03, 0.97, -23.0, 77.0, 27.0) == pytest.approx(-600e-6, rel=1e-6)


def test_c0_and_comparator_gain():
    c0, extra, c_int, resistance, temp = 40e-15, 30e-15, 10.6e-12, 1.96e6, 27.0
    vt = K_OVER_Q * (temp + KELVIN)
    kt1 = 1.25 * resistance * math.sqrt(c0 * c_int / vt)
    loaded = 1.25 * resistance * math.sqrt((c0 + extra) * c_int / vt)
    assert c0_from_load(kt1, loaded, extra) == pytest.approx(c0, rel=1e-9)
    assert comparator_gain(kt1, resistance, c0, c_int, temp) == pytest.approx(1.25, rel=1e-9)
    with pytest.raises(MeasurementError):
        c0_from_load(loaded, kt1, extra)


def test_buffer_gain():
    assert buffer_gain(0.19e-6, 1.96e6, 27.0) == pytest.approx(0.19e-6 * 300.15 / 1.96e6)


def test_error_pct():
    assert error_pct({8: 1.01, 28: 2.0}, {8: 1.0, 28: 2.0}) == pytest.approx(1.0)
    with pytest.raises(MeasurementError):
        error_pct({8: 1.0}, {28: 1.0})
