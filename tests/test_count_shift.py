# =============================================================================
# test_count_shift.py  Final code's count window against the period after done
# =============================================================================

import numpy as np
import pytest

from snarl.period import MeasurementError, count_shift

HIGH  = 1.8
RISE  = 10e-9
PULSE = 1e-6
LAG   = 0.7e-6     # code and done follow the window's last edge


def pwl(time, changes, start=0.0):
    """Levels switched at the given (time, level) pairs with short ramps."""
    points_t, points_v, level = [0.0], [start], start
    for at, new in changes:
        points_t += [at - RISE, at + RISE]
        points_v += [level, new]
        level = new
    points_t.append(time[-1] + 1.0)
    points_v.append(level)
    return np.interp(time, points_t, points_v)


def record(trials, final, period_after, settle_ratio=1.05, idle=(32, 31e-6, 6), after=80):
    """Clock, done and code bits of a search.

    Each trial is (code, period): one settling period at settle_ratio times
    the period, then the four counted periods. The code changes LAG after
    the window's last edge, and after the last trial done rises with the
    final code, which then runs at period_after, a period or a list of them.
    """
    idle_code, idle_period, idle_count = idle
    edges, codes = [5e-6], [(0.0, idle_code)]
    for _ in range(idle_count):
        edges.append(edges[-1] + idle_period)
    for code, period in trials:
        codes.append((edges[-1] + LAG, code))
        edges.append(edges[-1] + settle_ratio * period)
        for _ in range(4):
            edges.append(edges[-1] + period)
    t_done = edges[-1] + LAG
    codes.append((t_done, final))
    spans = list(np.atleast_1d(period_after))
    spans += [spans[-1]] * (after - len(spans))
    for span in spans:
        edges.append(edges[-1] + span)

    breaks = [t for edge in edges for t in (edge - RISE, edge + RISE, edge + PULSE - RISE,
                                            edge + PULSE + RISE)]
    breaks += [t for at, _ in codes for t in (at - RISE, at + RISE)]
    time = np.union1d(np.arange(0.0, edges[-1] + 5e-6, 0.5e-6), breaks)

    clock = pwl(time, [(t, level) for edge in edges for t, level in ((edge, HIGH),
                                                                      (edge + PULSE, 0.0))])
    done = pwl(time, [(t_done, HIGH)])
    bits = []
    for k in range(6):
        start = HIGH if (codes[0][1] >> k) & 1 else 0.0
        bits.append(pwl(time, [(at, HIGH if (code >> k) & 1 else 0.0) for at, code in codes[1:]],
                        start))
    return time, clock, done, bits


SEARCH = [(32, 31.0e-6), (16, 28.0e-6), (24, 29.5e-6), (28, 30.6e-6), (26, 30.2e-6), (25, 30.1e-6)]


def test_known_shift_both_signs():
    for ratio, shift in ((1.003, 0.3), (0.998, -0.2)):
        time, clock, done, bits = record(SEARCH, 25, 30.1e-6 * ratio)
        result = count_shift(time, clock, done, bits, 0.9)
        assert result.code == 25
        assert result.window == pytest.approx(30.1e-6, rel=1e-6)
        assert result.after == pytest.approx(30.1e-6 * ratio, rel=1e-6)
        assert result.shift_pct == pytest.approx(shift, abs=1e-4)


def test_period_after_done_from_50us():
    # the first edge 50 us after done is the second, then five periods of mean 30.2 us
    spans = [35e-6, 35e-6, 30.0e-6, 30.1e-6, 30.2e-6, 30.3e-6, 30.4e-6, 31.0e-6]
    time, clock, done, bits = record(SEARCH, 25, spans)
    result = count_shift(time, clock, done, bits, 0.9)
    assert result.after == pytest.approx(30.2e-6, rel=1e-6)
    assert result.shift_pct == pytest.approx(100 * (30.2 / 30.1 - 1), abs=1e-4)


def test_final_code_measured_two_trials_before_the_end():
    # 28 kept, 30 and 29 dropped, 28 nearer
    trials = [(32, 31.0e-6), (16, 28.0e-6), (24, 29.5e-6), (28, 30.45e-6), (30, 30.8e-6),
              (29, 30.6e-6)]
    time, clock, done, bits = record(trials, 28, 30.6e-6)
    result = count_shift(time, clock, done, bits, 0.9)
    assert result.code == 28
    assert result.window == pytest.approx(30.45e-6, rel=1e-6)
    assert result.shift_pct == pytest.approx(100 * (30.6 / 30.45 - 1), abs=1e-4)


def test_last_window_of_a_code_is_taken():
    # the final code counted twice, at unequal periods, in both orders
    for first, second in ((30.0e-6, 30.3e-6), (30.3e-6, 30.0e-6)):
        trials = [(32, 31.0e-6), (25, first), (16, 28.0e-6), (25, second), (20, 29.0e-6)]
        time, clock, done, bits = record(trials, 25, 30.15e-6)
        assert count_shift(time, clock, done, bits, 0.9).window == pytest.approx(second, rel=1e-6)


def test_first_window_after_release():
    # code 32 kept from reset and final, counted in the first window
    trials = [(32, 30.4e-6), (48, 33.0e-6), (40, 31.8e-6), (36, 31.1e-6), (34, 30.8e-6),
              (33, 30.6e-6)]
    time, clock, done, bits = record(trials, 32, 30.5e-6, idle=(32, 31.0e-6, 6))
    result = count_shift(time, clock, done, bits, 0.9)
    assert result.window == pytest.approx(30.4e-6, rel=1e-6)


def test_no_complete_window_fails():
    # final code 0 never counted
    trials = [(32, 40.0e-6), (16, 36.0e-6), (8, 34.0e-6), (4, 33.0e-6), (2, 32.0e-6), (1, 31.5e-6)]
    time, clock, done, bits = record(trials, 0, 31.0e-6)
    with pytest.raises(MeasurementError, match="no complete count window"):
        count_shift(time, clock, done, bits, 0.9)

    # final code on the DAC for the last 2.5 periods before done only
    trials = SEARCH[:-1] + [(24, 30.0e-6)]
    time, clock, done, bits = record(trials, 25, 30.1e-6)
    t_done = time[np.argmax(done > 0.9)]
    late = time >= t_done - 2.5 * 30.0e-6
    bits = [np.where(late, HIGH if (25 >> k) & 1 else 0.0, bit) for k, bit in enumerate(bits)]
    with pytest.raises(MeasurementError, match="no complete count window"):
        count_shift(time, clock, done, bits, 0.9)


def test_garbled_record_fails():
    time, clock, done, bits = record(SEARCH, 25, 30.1e-6)
    with pytest.raises(MeasurementError, match="done never rises"):
        count_shift(time, clock, np.zeros_like(done), bits, 0.9)
    with pytest.raises(MeasurementError, match="periods after done"):
        short = time < time[np.argmax(done > 0.9)] + 100e-6
        count_shift(time[short], clock[short], done[short], [bit[short] for bit in bits], 0.9)
    moved = [bit.copy() for bit in bits]
    moved[3][-10:] = HIGH - moved[3][-10:]
    with pytest.raises(MeasurementError, match="no single code"):
        count_shift(time, clock, done, moved, 0.9)
    with pytest.raises(MeasurementError):
        count_shift(time, clock, done[:-1], bits, 0.9)
    broken = [bit.copy() for bit in bits]
    broken[0][100] = np.nan
    with pytest.raises(MeasurementError):
        count_shift(time, clock, done, broken, 0.9)
