# =============================================================================
# test_startup.py  Start-up time of clock and bias
# =============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from snarl.period import MeasurementError
from snarl.startup import Design, check_running, replica_rc, start_up
from snarl.period import NotSettled

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "startup"

PERIOD = 30e-6
HIGH   = 2e-6
RAMP   = 10e-6
LIMIT  = 1e-3

# replicas for T/(R*C) = 1.53, as at tt
R_CODE32  = 1.96e6
C_INT     = 10.0e-12
I_REPLICA = 10e-9
VR_27C    = 1.26 * 1.380649e-23 * 300.15 / 1.602176634e-19 * np.log(2)


def record(stop, bias_step=None, clock_stop=None, period_step=None, step=0.1e-6,
           level=1.0, rise=0.2):
    """Clock of 30 us from the ramp's end, and a bias that moves from
    (1 - rise) to 1.0 times `level` (or by `bias_step`) with a time constant of
    100 us."""
    time = np.arange(0.0, stop, step)
    span = np.full_like(time, PERIOD)
    if period_step is not None:
        when, factor = period_step
        span = np.where(time >= when, PERIOD * factor, PERIOD)
    phase = np.zeros_like(time)
    phase[1:] = np.cumsum(np.diff(time) / span[1:])
    phase -= np.interp(RAMP, time, phase)
    clock = np.where((phase >= 0) & ((phase % 1.0) * span < HIGH), 1.8, 0.0)
    if clock_stop is not None:
        clock[time >= clock_stop] = 0.0
    bias = level * (1.0 - rise * np.exp(-np.maximum(time - RAMP, 0.0) / 100e-6))
    if bias_step is not None:
        when, size = bias_step
        bias = bias + np.where(time >= when, size, 0.0)
    return time, clock, bias


def replicas(time, resistance=R_CODE32, capacitance=C_INT):
    """DAC replica volts and amps, capacitor replica volts and amps."""
    amps = np.full_like(time, I_REPLICA)
    return amps * resistance, amps, amps * time / capacitance, amps


def test_settling_of_a_known_bias():
    # 0.2 * exp(-t/100us) is within 2 % of 1.0 after 100us * ln(10) = 230 us
    time, clock, bias = record(1.6e-3)
    result = start_up(time, clock, bias, 0.9, RAMP, LIMIT, clock_tolerance=0.01)
    assert result.settled
    assert result.times["bias"] == pytest.approx(230e-6, abs=PERIOD + 1e-6)
    assert result.times["clock"] == pytest.approx(0.0, abs=1e-6)
    assert result.ready == result.times["bias"]


def test_late_period_step_sets_the_clock_time():
    # the period steps 5 % at 700 us, so the clock settles at the first edge after it
    time, clock, bias = record(1.6e-3, period_step=(700e-6, 1.05))
    result = start_up(time, clock, bias, 0.9, RAMP, LIMIT, clock_tolerance=0.01)
    assert result.settled
    assert 690e-6 < result.times["clock"] < 700e-6 + 2 * PERIOD
    assert result.ready == result.times["clock"]


def test_unsettled_bias_fails_the_limit():
    # a 10 % bias jump 60 us before the end leaves too few settled periods
    time, clock, bias = record(2.2e-3, bias_step=(2.14e-3, 0.1))
    result = start_up(time, clock, bias, 0.9, 1e-3, LIMIT)
    assert not result.settled
    assert result.ready == pytest.approx(1.2e-3, abs=1e-6)
    assert result.ready > LIMIT
    lines = result.lines("settle_us")
    assert "settled = 0" in lines
    assert "settle_us = 1200.00" in lines


def test_stopped_clock_fails():
    # ten periods, then the clock dies low for the rest of the record
    time, clock, bias = record(1.6e-3, clock_stop=RAMP + 10 * PERIOD + 5e-6)
    result = start_up(time, clock, bias, 0.9, RAMP, LIMIT, clock_tolerance=0.01)
    assert not result.settled
    assert "no clock edge" in result.reason
    assert result.ready > LIMIT


def test_stopped_clock_limit_is_about_two_periods():
    edges = np.arange(10) * PERIOD
    check_running(np.array([0.0, edges[-1] + 1.9 * PERIOD]), edges)
    with pytest.raises(NotSettled):
        check_running(np.array([0.0, edges[-1] + 2.1 * PERIOD]), edges)


def test_dead_clock_fails():
    time, clock, bias = record(1.6e-3)
    result = start_up(time, np.zeros_like(clock), bias, 0.9, RAMP, LIMIT)
    assert not result.settled
    assert result.ready > LIMIT


def test_short_record_is_refused():
    # an unsettled start in 1000 us of record would read exactly at the limit
    time, clock, bias = record(1e-3 + RAMP)
    with pytest.raises(MeasurementError):
        start_up(time, clock, bias, 0.9, RAMP, LIMIT)


def test_settled_lines():
    time, clock, bias = record(1.6e-3)
    lines = start_up(time, clock, bias, 0.9, RAMP, LIMIT, clock_tolerance=0.01).lines("ready_us")
    assert lines[0] == "settled = 1"
    assert any(line.startswith("bias_us = ") for line in lines)
    assert lines[-1].startswith("ready_us = ")


# -----------------------------------------------------------------------------
# Final state against the design
# -----------------------------------------------------------------------------
def design(ratio=1.53):
    """Design at 27 C whose R*C puts the 30 us period at `ratio` times R*C."""
    return Design(temp=27.0, rc=PERIOD / ratio)


def test_expected_vr_and_period_window():
    # 1.26 * VT * ln 2 is 22.59 mV at 27 C and 19.05 mV at -20 C
    assert Design(temp=27.0, rc=20e-6).vr == pytest.approx(22.59e-3, abs=0.01e-3)
    assert Design(temp=-20.0, rc=20e-6).vr == pytest.approx(19.05e-3, abs=0.01e-3)
    low, high = Design(temp=27.0, rc=20e-6).period_window
    assert low == pytest.approx(0.95 / 0.71 * 20e-6)
    assert high == pytest.approx(1.05 / 0.47 * 20e-6)
    low, high = Design(temp=27.0, rc=20e-6).vr_window
    assert low == pytest.approx(22.59e-3 / 1.26, abs=0.01e-3)
    assert high == pytest.approx(22.59e-3 * 1.5 / 1.26, abs=0.01e-3)


def test_steady_wrong_state_fails():
    # the clock runs steadily, and Vr sits near 2 mV (a bias near 1 nA) throughout
    time, clock, bias = record(1.6e-3, level=2e-3, rise=0.0)
    assert start_up(time, clock, bias, 0.9, RAMP, LIMIT, clock_tolerance=0.01).settled

    result = start_up(time, clock, bias, 0.9, RAMP, LIMIT, clock_tolerance=0.01,
                      design=design())
    assert not result.settled
    assert result.ready == pytest.approx(1.59e-3, abs=1e-6)
    assert "final Vr of 2.00 mV" in result.reason
    lines = result.lines("ready_us")
    assert "vr_final_mv = 2.000" in lines
    assert "settled = 0" in lines
    assert lines[-1] == "ready_us = 1590.00"


def test_good_final_state_settles():
    time, clock, bias = record(1.6e-3, level=VR_27C)
    result = start_up(time, clock, bias, 0.9, RAMP, LIMIT, clock_tolerance=0.01,
                      design=design())
    assert result.settled
    assert result.times["bias"] == pytest.approx(230e-6, abs=PERIOD + 1e-6)
    assert result.final.vr == pytest.approx(VR_27C, rel=1e-4)
    assert result.final.period == pytest.approx(PERIOD, rel=1e-3)
    lines = result.lines("ready_us")
    assert "period_rc_ratio = 1.5300" in lines
    assert "rc_us = 19.608" in lines


@pytest.mark.parametrize("edge, factor, inside", [
    (0, 1.005, True), (0, 0.995, False), (1, 0.995, True), (1, 1.005, False)])
def test_vr_window_edges(edge, factor, inside):
    level = design().vr_window[edge] * factor
    time, clock, bias = record(1.6e-3, level=level, rise=0.0)
    result = start_up(time, clock, bias, 0.9, RAMP, LIMIT, design=design())
    assert result.settled == inside
    if not inside:
        assert "final Vr" in result.reason
        assert result.ready > LIMIT


@pytest.mark.parametrize("ratio, inside", [
    (0.95 / 0.71 * 1.005, True), (0.95 / 0.71 * 0.995, False),
    (1.05 / 0.47 * 0.995, True), (1.05 / 0.47 * 1.005, False)])
def test_period_window_edges(ratio, inside):
    time, clock, bias = record(1.6e-3, level=VR_27C, rise=0.0)
    result = start_up(time, clock, bias, 0.9, RAMP, LIMIT, design=design(ratio))
    assert result.settled == inside
    if not inside:
        assert "final period" in result.reason
        assert result.ready > LIMIT


def test_both_windows_missed_name_both():
    time, clock, bias = record(1.6e-3, level=2e-3, rise=0.0)
    result = start_up(time, clock, bias, 0.9, RAMP, LIMIT, design=design(1.0))
    assert "final Vr" in result.reason and "final period" in result.reason


def test_dead_clock_prints_no_final_state():
    time, clock, bias = record(1.6e-3, level=VR_27C)
    result = start_up(time, np.zeros_like(clock), bias, 0.9, RAMP, LIMIT, design=design())
    assert not result.settled
    assert result.final is None
    assert not any(line.startswith("vr_final_mv") for line in result.lines("ready_us"))


def test_replica_rc_known_answer():
    time = np.arange(0.0, 1.6e-3, 0.1e-6)
    resistance, capacitance = replica_rc(time, *replicas(time, 2.0756e6, 10.585e-12), RAMP)
    assert resistance == pytest.approx(2.0756e6, rel=1e-6)
    assert capacitance == pytest.approx(10.585e-12, rel=1e-6)


def test_replica_rc_refuses_dead_or_garbled_replicas():
    time = np.arange(0.0, 1.6e-3, 0.1e-6)
    r_volts, r_amps, c_volts, c_amps = replicas(time)
    with pytest.raises(MeasurementError):
        replica_rc(time, r_volts, np.zeros_like(r_amps), c_volts, c_amps, RAMP)
    with pytest.raises(MeasurementError):
        replica_rc(time, r_volts, r_amps, np.zeros_like(c_volts), c_amps, RAMP)
    broken = c_volts.copy()
    broken[100] = np.nan
    with pytest.raises(MeasurementError):
        replica_rc(time, r_volts, r_amps, broken, c_amps, RAMP)
    with pytest.raises(MeasurementError):
        replica_rc(time, r_volts[:-1], r_amps, c_volts, c_amps, RAMP)


# -----------------------------------------------------------------------------
# Post scripts on written records
# -----------------------------------------------------------------------------
def write_record(path, time, clock, bias, resistance=R_CODE32, capacitance=C_INT):
    vectors = [clock, bias, *replicas(time, resistance, capacitance)]
    rows = np.column_stack([column for vector in vectors for column in (time, vector)])
    np.savetxt(path, rows, fmt="%.9e")


def run_post(script, folder, temp="27"):
    env = {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.8", "PATH": "/usr/bin:/bin"}
    if temp is not None:
        env["SIGNOFF_TEMP"] = temp
    return subprocess.run([sys.executable, str(ROOT / "benches" / script)], env=env,
                          cwd=ROOT, capture_output=True, text=True)


def figures(run):
    found = {}
    for line in run.stdout.splitlines():
        name, sign, value = line.partition(" = ")
        if sign:
            found[name] = float(value)
    return found


def test_bias_start_post_fails_a_dead_bias(tmp_path):
    time, clock, bias = record(2.2e-3, level=VR_27C)
    write_record(tmp_path / "bias_start.txt", time, np.zeros_like(clock), bias)
    run = run_post("bias_start_post.py", tmp_path)
    assert run.returncode == 0, run.stderr
    assert "settle_us = 1200.00" in run.stdout.splitlines()


def test_bias_start_post_fails_a_steady_wrong_state(tmp_path):
    time, clock, bias = record(2.2e-3, level=2e-3, rise=0.0)
    write_record(tmp_path / "bias_start.txt", time, clock, bias)
    run = run_post("bias_start_post.py", tmp_path)
    assert run.returncode == 0, run.stderr
    values = figures(run)
    assert values["settled"] == 0
    assert values["settle_us"] == 1200.0
    assert values["vr_final_mv"] == pytest.approx(2.0, abs=0.01)
    assert "not settled: final Vr" in run.stdout


def test_startup_post_of_a_good_record(tmp_path):
    time, clock, bias = record(1.6e-3, level=VR_27C)
    write_record(tmp_path / "startup.txt", time, clock, bias)
    run = run_post("startup_post.py", tmp_path)
    assert run.returncode == 0, run.stderr
    ready = [line for line in run.stdout.splitlines() if line.startswith("ready_us = ")]
    assert len(ready) == 1
    assert float(ready[0].split("=")[1]) == pytest.approx(230.0, abs=31.0)
    values = figures(run)
    assert values["settled"] == 1
    assert values["r_code32_mohm"] == pytest.approx(1.96, rel=1e-4)
    assert values["c_int_pf"] == pytest.approx(10.0, rel=1e-4)
    assert values["rc_us"] == pytest.approx(19.6, rel=1e-4)
    assert values["vr_expected_mv"] == pytest.approx(22.59, abs=0.01)


def test_startup_post_fails_a_period_far_from_rc(tmp_path):
    # R*C of 10 us puts the 30 us period at three times R*C
    time, clock, bias = record(1.6e-3, level=VR_27C)
    write_record(tmp_path / "startup.txt", time, clock, bias, capacitance=C_INT * 10 / 19.6)
    run = run_post("startup_post.py", tmp_path)
    assert run.returncode == 0, run.stderr
    values = figures(run)
    assert values["settled"] == 0
    assert values["ready_us"] > LIMIT * 1e6
    assert "final period" in run.stdout


def test_post_fails_on_missing_or_garbled_record(tmp_path):
    assert run_post("startup_post.py", tmp_path).returncode != 0
    (tmp_path / "bias_start.txt").write_text(" 0.0 1.8 0.0 0.9\n 1e-6 garbled 1e-6 0.9\n")
    assert run_post("bias_start_post.py", tmp_path).returncode != 0


@pytest.mark.parametrize("case, message", [("garbled.txt", "not a number"),
                                           ("truncated.txt", "columns")])
def test_post_fails_on_case_records(tmp_path, case, message):
    (tmp_path / "startup.txt").write_text((CASES / case).read_text())
    run = run_post("startup_post.py", tmp_path)
    assert run.returncode != 0
    assert message in run.stderr


def test_post_fails_on_a_record_without_replicas(tmp_path):
    time, clock, bias = record(1.6e-3, level=VR_27C)
    np.savetxt(tmp_path / "startup.txt", np.column_stack([time, clock, time, bias]),
               fmt="%.9e")
    run = run_post("startup_post.py", tmp_path)
    assert run.returncode != 0
    assert "columns" in run.stderr


def test_post_fails_without_the_corner_temperature(tmp_path):
    time, clock, bias = record(1.6e-3, level=VR_27C)
    write_record(tmp_path / "startup.txt", time, clock, bias)
    assert run_post("startup_post.py", tmp_path, temp=None).returncode != 0
    assert run_post("startup_post.py", tmp_path, temp="warm").returncode != 0
