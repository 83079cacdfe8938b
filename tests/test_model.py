# =============================================================================
# test_model.py  Period model parameter fit
# =============================================================================

import math
from pathlib import Path

import pytest

from snarl.model import (K_OVER_Q, KELVIN, buffer_gain, c0_from_load, check_defaults,
                         comparator_gain, dac_resistance, error_pct, fit_dac, fit_line,
                         parse_defaults, tc_of, tc_step)
from snarl.period import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "model" / "snarl_period_defaults.sv"

BASE = 1.2e6
SEGMENTS = [28e3 * (1 << k) for k in range(6)]
SWITCHES = [900.0, 850.0, 800.0, 700.0, 600.0, 500.0]
CASE_DEFAULTS = {"T_FIT_C": 27.0, "R_BASE": 1.2e6, "TC_SEG": 560.4e-6, "R_SW0": 380.0,
                 "TAU_RC_FIXED": -1.5e-7, "K_CMP": 1.3765}


def dac(code):
    return BASE + sum(SEGMENTS[k] if code >> k & 1 else SWITCHES[k] for k in range(6))


# -----------------------------------------------------------------------------
# Resistor DAC
# -----------------------------------------------------------------------------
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


def test_dac_resistance_bits():
    assert dac_resistance(40, BASE, SEGMENTS, SWITCHES) == pytest.approx(dac(40))
    assert dac_resistance(1, BASE, SEGMENTS, SWITCHES) == pytest.approx(BASE + 28e3 + 3450.0)
    with pytest.raises(MeasurementError):
        dac_resistance(64, BASE, SEGMENTS, SWITCHES)


def test_tc_sign_and_size():
    assert tc_of(0.97, 1.03, -23.0, 77.0, 27.0) == pytest.approx(600e-6, rel=1e-6)
    assert tc_of(1.03, 0.97, -23.0, 77.0, 27.0) == pytest.approx(-600e-6, rel=1e-6)


def test_tc_step_known_answer_in_both_orders():
    assert tc_step(516e-6, 749e-6, 0, 15) == pytest.approx(15.5333e-6, rel=1e-4)
    assert tc_step(749e-6, 516e-6, 15, 0) == pytest.approx(15.5333e-6, rel=1e-4)
    assert tc_step(749e-6, 516e-6, 0, 15) == pytest.approx(-15.5333e-6, rel=1e-4)


def test_tc_step_bad_input():
    with pytest.raises(MeasurementError):
        tc_step(516e-6, 749e-6, 5, 5)
    with pytest.raises(MeasurementError):
        tc_step(516e-6, float("nan"), 0, 15)
    with pytest.raises(MeasurementError):
        tc_step(None, 749e-6, 0, 15)


# -----------------------------------------------------------------------------
# Period parts
# -----------------------------------------------------------------------------
def test_line_known_answer_in_any_order():
    r = [1.2e6, 1.8e6, 2.4e6, 3.0e6]
    parts = [4.7e-6 * value / 1e6 + 0.35e-6 for value in r]
    assert fit_line(r, parts) == pytest.approx((4.7e-12, 0.35e-6), rel=1e-9, abs=0)
    assert fit_line(r[::-1], parts[::-1]) == pytest.approx((4.7e-12, 0.35e-6), rel=1e-9, abs=0)
    slope, fixed = fit_line([1e6, 2e6], [3e-6, 2e-6])
    assert slope == pytest.approx(-1e-12, rel=1e-9, abs=0)
    assert fixed == pytest.approx(4e-6, rel=1e-9, abs=0)


def test_line_least_squares():
    # the middle points sit 1 us above the line through the ends, which
    # lifts the least-squares line by half of that
    slope, fixed = fit_line([1e6, 2e6, 3e6, 4e6], [10e-6, 21e-6, 31e-6, 40e-6])
    assert slope == pytest.approx(10e-12, rel=1e-9, abs=0)
    assert fixed == pytest.approx(0.5e-6, rel=1e-9, abs=0)


def test_line_bad_input():
    with pytest.raises(MeasurementError):
        fit_line([1e6], [1e-6])
    with pytest.raises(MeasurementError):
        fit_line([1e6, 1e6], [1e-6, 2e-6])
    with pytest.raises(MeasurementError):
        fit_line([1e6, 2e6], [1e-6, float("nan")])
    with pytest.raises(MeasurementError):
        fit_line([1e6, 2e6], [1e-6])


def test_c0_and_comparator_gain():
    c0, extra, c_int, resistance, temp = 40e-15, 30e-15, 10.6e-12, 1.96e6, 27.0
    vt = K_OVER_Q * (temp + KELVIN)
    kt1 = 1.25 * resistance * math.sqrt(c0 * c_int / vt)
    loaded = 1.25 * resistance * math.sqrt((c0 + extra) * c_int / vt)
    assert c0_from_load(kt1, loaded, extra) == pytest.approx(c0, rel=1e-9, abs=0)
    assert comparator_gain(kt1 / resistance, c0, c_int, temp) == pytest.approx(1.25, rel=1e-9)
    with pytest.raises(MeasurementError):
        c0_from_load(loaded, kt1, extra)


def test_buffer_gain():
    assert buffer_gain(0.19e-6 / 1.96e6, 27.0) == pytest.approx(0.19e-6 * 300.15 / 1.96e6,
                                                                rel=1e-9, abs=0)
    assert buffer_gain(1e-13, -20.0) == pytest.approx(1e-13 * 253.15, rel=1e-9, abs=0)
    with pytest.raises(MeasurementError):
        buffer_gain(float("inf"), 27.0)


def test_error_pct_worst_in_both_orders():
    assert error_pct({8: 1.01, 28: 2.0}, {8: 1.0, 28: 2.0}) == pytest.approx(1.0)
    assert error_pct({12: 0.99, 40: 2.04}, {12: 1.0, 40: 2.0}) == pytest.approx(2.0)
    assert error_pct({12: 1.04, 40: 1.98}, {12: 1.0, 40: 2.0}) == pytest.approx(4.0)
    with pytest.raises(MeasurementError):
        error_pct({8: 1.0}, {28: 1.0})


# -----------------------------------------------------------------------------
# Defaults of the SystemVerilog model
# -----------------------------------------------------------------------------
def test_defaults_known_answer():
    assert parse_defaults(CASE.read_text()) == pytest.approx(CASE_DEFAULTS, rel=1e-12, abs=0)


def test_defaults_of_the_model_parse():
    defaults = parse_defaults((ROOT / "model" / "snarl_period.sv").read_text())
    assert defaults["T_FIT_C"] == 27.0
    assert {f"R_SEG{k}" for k in range(6)} <= defaults.keys()


def test_defaults_equal_to_fit():
    assert check_defaults(CASE_DEFAULTS, dict(CASE_DEFAULTS)) == 0.0


@pytest.mark.parametrize("ratio", [1.00099, 0.99901])
def test_defaults_just_inside(ratio):
    fit = dict(CASE_DEFAULTS, K_CMP=CASE_DEFAULTS["K_CMP"] * ratio)
    assert check_defaults(CASE_DEFAULTS, fit) == pytest.approx(abs(1 / ratio - 1), rel=1e-6)


@pytest.mark.parametrize("ratio", [1.00101, 0.99899])
def test_defaults_just_outside(ratio):
    fit = dict(CASE_DEFAULTS, K_CMP=CASE_DEFAULTS["K_CMP"] * ratio)
    with pytest.raises(MeasurementError, match="K_CMP default"):
        check_defaults(CASE_DEFAULTS, fit)


def test_defaults_negative_parameter():
    fit = dict(CASE_DEFAULTS, TAU_RC_FIXED=-1.4e-7)
    with pytest.raises(MeasurementError, match="TAU_RC_FIXED default"):
        check_defaults(CASE_DEFAULTS, fit)


def test_defaults_missing_parameter():
    text = CASE.read_text().replace("    parameter real R_SW0         = 380,\n", "")
    defaults = parse_defaults(text)
    assert "R_SW0" not in defaults
    with pytest.raises(MeasurementError, match="R_SW0 has no default"):
        check_defaults(defaults, CASE_DEFAULTS)


@pytest.mark.parametrize("value", ["1.2.3e6", "1.2e6x", "", "R_BASE"])
def test_defaults_garbled_parameter(value):
    text = CASE.read_text().replace("= 1.2e6,", f"= {value},")
    with pytest.raises(MeasurementError, match="R_BASE"):
        parse_defaults(text)


def test_defaults_declared_twice():
    text = CASE.read_text().replace("parameter real R_SW0", "parameter real R_BASE")
    with pytest.raises(MeasurementError, match="R_BASE"):
        parse_defaults(text)
