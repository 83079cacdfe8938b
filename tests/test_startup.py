# =============================================================================
# test_startup.py  Start-up time of clock and bias
# =============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from snarl.period import MeasurementError
from snarl.startup import check_running, start_up
from snarl.period import NotSettled

ROOT = Path(__file__).resolve().parent.parent

PERIOD = 30e-6
HIGH   = 2e-6
RAMP   = 10e-6
LIMIT  = 1e-3


def record(stop, bias_step=None, clock_stop=None, period_step=None, step=0.1e-6):
    """Clock of 30 us from the ramp's end, and a bias that moves from 0.8 to 1.0
    (or by `bias_step`) with a time constant of 100 us."""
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
    bias = 1.0 - 0.2 * np.exp(-np.maximum(time - RAMP, 0.0) / 100e-6)
    if bias_step is not None:
        when, size = bias_step
        bias = bias + np.where(time >= when, size, 0.0)
    return time, clock, bias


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
# Post scripts on written records
# -----------------------------------------------------------------------------
def write_record(path, time, clock, bias):
    rows = np.column_stack([time, clock, time, bias])
    np.savetxt(path, rows, fmt="%.9e")


def run_post(script, folder):
    env = {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.8", "PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, str(ROOT / "benches" / script)], env=env,
                          cwd=ROOT, capture_output=True, text=True)


def test_bias_start_post_fails_a_dead_bias(tmp_path):
    time, clock, bias = record(2.2e-3)
    write_record(tmp_path / "bias_start.txt", time, np.zeros_like(clock), bias)
    run = run_post("bias_start_post.py", tmp_path)
    assert run.returncode == 0, run.stderr
    assert "settle_us = 1200.00" in run.stdout.splitlines()


def test_startup_post_of_a_good_record(tmp_path):
    time, clock, bias = record(1.6e-3)
    write_record(tmp_path / "startup.txt", time, clock, bias)
    run = run_post("startup_post.py", tmp_path)
    assert run.returncode == 0, run.stderr
    ready = [line for line in run.stdout.splitlines() if line.startswith("ready_us = ")]
    assert len(ready) == 1
    assert float(ready[0].split("=")[1]) == pytest.approx(230.0, abs=31.0)


def test_post_fails_on_missing_or_garbled_record(tmp_path):
    assert run_post("startup_post.py", tmp_path).returncode != 0
    (tmp_path / "bias_start.txt").write_text(" 0.0 1.8 0.0 0.9\n 1e-6 garbled 1e-6 0.9\n")
    assert run_post("bias_start_post.py", tmp_path).returncode != 0
