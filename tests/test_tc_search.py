# =============================================================================
# test_tc_search.py  Period TC and the logic's TC search in Icarus
# =============================================================================

import re

import pytest

from snarl.period import MeasurementError
from snarl.sim import ROOT
from snarl.tc_search import bench_parameters, frequency_name, period_tc, run_logic

NOMINAL = 1 / 32768.0


def test_period_tc_known_answer():
    cold = NOMINAL
    warm = NOMINAL * (1 + 50 * 80e-6)
    assert period_tc(cold, warm, 0.0, 50.0) == pytest.approx(80e-6, rel=1e-9)


def test_period_tc_sign_and_order():
    cold = NOMINAL * (1 + 40 * 60e-6)
    warm = NOMINAL
    forward = period_tc(cold, warm, 0.0, 40.0)
    backward = period_tc(warm, cold, 40.0, 0.0)
    assert forward < 0 and backward < 0
    assert forward == pytest.approx(-60e-6 / (1 + 40 * 60e-6), rel=1e-9)
    assert backward == pytest.approx(-60e-6, rel=1e-9)


@pytest.mark.parametrize("periods, temps", [((NOMINAL, NOMINAL), (20.0, 20.0)),
                                            ((0.0, NOMINAL), (0.0, 50.0)),
                                            ((NOMINAL, -NOMINAL), (0.0, 50.0))])
def test_period_tc_refuses_bad_input(periods, temps):
    with pytest.raises(MeasurementError):
        period_tc(*periods, *temps)


def test_bench_parameters():
    settings = bench_parameters(NOMINAL, 25, ((0.0, NOMINAL), (50.0, 1.01 * NOMINAL)), 5)
    assert "-Ptrim_tb.CODE_CAL=25" in settings
    assert "-Ptrim_tb.TEMP_B=50" in settings
    assert "-Ptrim_tb.P_B_NS=30822.753906" in settings


@pytest.mark.parametrize("readings, code, tc", [(((0.5, NOMINAL), (50.0, NOMINAL)), 25, 5),
                                                (((0.0, NOMINAL), (200.0, NOMINAL)), 25, 5),
                                                (((0.0, NOMINAL), (50.0, NOMINAL)), 64, 5),
                                                (((0.0, NOMINAL), (50.0, NOMINAL)), 25, 16),
                                                (((0.0, 1e-7), (50.0, NOMINAL)), 25, 5)])
def test_bench_parameters_refuse_bad_input(readings, code, tc):
    with pytest.raises(MeasurementError):
        bench_parameters(NOMINAL, code, readings, tc)


# -----------------------------------------------------------------------------
# The logic in Icarus
# -----------------------------------------------------------------------------
def step_tc(code):
    """Period TC of one TC step at a code, from the logic's own constant."""
    text = (ROOT / "rtl" / "snarl_cal.sv").read_text()
    scale = int(re.search(r"\bTC_SCALE\s*=\s*(\d+)", text).group(1))
    return 1.0 / (scale * (42 + code))


def readings_for(tc_per_c, temp_a=0.0, temp_b=50.0):
    period_a = NOMINAL * (1 + tc_per_c * (temp_a - 27.0))
    period_b = NOMINAL * (1 + tc_per_c * (temp_b - 27.0))
    return ((temp_a, period_a), (temp_b, period_b))


@pytest.mark.parametrize("steps, order", [(3, 1), (-4, 1), (3, -1), (-4, -1)])
def test_logic_corrects_by_the_measured_steps(tmp_path, steps, order):
    code = 28
    readings = readings_for(steps * step_tc(code))[::order]
    result = run_logic(tmp_path, bench_parameters(NOMINAL, code, readings, 7))
    assert result["tc_fail"] == 0
    assert result["tc_code"] == 7 - steps
    assert result["done"] == 1 and result["fail"] == 0


def test_logic_refuses_close_readings(tmp_path):
    readings = readings_for(3 * step_tc(28), 10.0, 30.0)
    result = run_logic(tmp_path, bench_parameters(NOMINAL, 28, readings, 7))
    assert result["tc_fail"] == 1
    assert result["tc_code"] == 7


@pytest.mark.parametrize("steps, end", [(-12, 15), (12, 0)])
def test_logic_holds_a_correction_beyond_the_span_at_its_end(tmp_path, steps, end):
    readings = readings_for(steps * step_tc(28))
    result = run_logic(tmp_path, bench_parameters(NOMINAL, 28, readings, 7))
    assert result["tc_fail"] == 1
    assert result["tc_code"] == end
    assert result["done"] == 1 and result["fail"] == 0


def test_frequency_names_of_the_trim_bench():
    assert frequency_name(-20.0, "before") == "freq_m20c_before_hz"
    assert frequency_name(0.0, "after") == "freq_0c_after_hz"
    assert frequency_name(27.0, "after") == "freq_27c_after_hz"
