# =============================================================================
# period.py  Edges, periods and frequency of a clock waveform
# =============================================================================

from typing import NamedTuple

import numpy as np


class MeasurementError(ValueError):
    pass


class NotSettled(MeasurementError):
    """The record ends before the quantity settles, or holds too few periods."""


def rising_edges(time, value, threshold):
    """Times at which value crosses threshold going up, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise MeasurementError("time and value must be equal one-dimensional arrays")
    if not np.all(np.isfinite(value)):
        raise MeasurementError("waveform holds a value that is not finite")

    below = value[:-1] < threshold
    above = value[1:] >= threshold
    index = np.nonzero(below & above)[0]

    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def periods(edges):
    edges = np.asarray(edges, dtype=float)
    return np.diff(edges)


def frequency(edges, count):
    """Mean frequency over the last `count` periods of a list of edges."""
    edges = np.asarray(edges, dtype=float)
    if count < 1:
        raise MeasurementError("at least one period is needed")
    if len(edges) < count + 1:
        raise MeasurementError(f"{len(edges) - 1} periods found, {count} needed")
    span = edges[-1] - edges[-1 - count]
    return count / span


def error_pct(measured, target):
    """Signed error of measured against target, in percent."""
    if target == 0:
        raise MeasurementError("target of zero")
    return 100.0 * (measured - target) / target


def settled_after(edges, tolerance, start=0.0, count=3):
    """Time from `start` to the first edge after which every period stays within
    `tolerance` (a fraction) of the mean of the last `count` periods."""
    edges = np.asarray(edges, dtype=float)
    return settled_means(edges, periods(edges), tolerance, start, count)


def period_means(time, value, edges):
    """Mean of value over each period between consecutive edges."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    edges = np.asarray(edges, dtype=float)
    means = []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 2:
            raise MeasurementError(f"fewer than two samples between {start} and {stop}")
        span_time = time[inside]
        means.append(np.trapezoid(value[inside], span_time) / (span_time[-1] - span_time[0]))
    return np.array(means)


def settled_means(edges, means, tolerance, start=0.0, count=3):
    """Time from `start` to the first edge after which every per-period mean
    stays within `tolerance` (a fraction) of the mean of the last `count`."""
    edges = np.asarray(edges, dtype=float)
    means = np.asarray(means, dtype=float)
    if len(means) != max(len(edges) - 1, 0):
        raise MeasurementError("need one mean per period")
    if len(means) < count + 1:
        raise NotSettled(f"{len(means)} periods are too few to judge settling")
    final = means[-count:].mean()
    outside = np.nonzero(np.abs(means - final) > tolerance * abs(final))[0]
    if len(outside) == 0:
        return max(edges[0] - start, 0.0)
    if outside[-1] >= len(means) - count:
        raise NotSettled("the mean has not settled by the end of the record")
    return max(edges[outside[-1] + 1] - start, 0.0)


def step_window(time, clock, step, threshold, settled=4):
    """Count window after a code step against the settled period.

    The step follows a clock edge, the next period settles, and the four
    periods after it are the window that the calibration logic counts. The
    last `settled` periods of the record are taken as final. Returns the
    window period, the final period and the absolute error in percent.
    """
    step_edges = rising_edges(time, step, threshold)
    if len(step_edges) != 1:
        raise MeasurementError(f"{len(step_edges)} code steps found, expected one")

    edges = rising_edges(time, clock, threshold)
    edges = edges[edges > step_edges[0]]
    if len(edges) < 5 + 2 * settled:
        raise MeasurementError(f"only {len(edges)} edges after the step")

    window = (edges[4] - edges[0]) / 4
    final = np.diff(edges[-settled - 1:]).mean()
    return window, final, abs(error_pct(window, final))


class CountShift(NamedTuple):
    code: int
    window: float
    after: float
    shift_pct: float


def code_values(bits, threshold):
    """Code read from its bit waveforms, bit 0 first."""
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 2 or len(bits) == 0:
        raise MeasurementError("code bits must be equal one-dimensional waveforms")
    if not np.all(np.isfinite(bits)):
        raise MeasurementError("a code bit holds a value that is not finite")
    weights = 1 << np.arange(len(bits))
    return ((bits >= threshold) * weights[:, None]).sum(axis=0)


def count_shift(time, clock, done, code_bits, threshold, after=50e-6, count=5):
    """Period after done against the count window of the final code.

    A code applied just after an edge e0 is counted from e1 to e5, and the
    next code, or done, follows just after e5. Every count window is thus the
    four periods that end at the last edge before a code change or the rise
    of done. The final code is the one held from `after` past done to the end
    of the record, and the period after done is the mean of the first `count`
    periods from there. The last window that held the final code throughout
    is taken. The shift is signed, in percent of the window period.
    """
    time = np.asarray(time, dtype=float)
    done = np.asarray(done, dtype=float)
    if done.shape != time.shape:
        raise MeasurementError("done and time must be equal one-dimensional arrays")
    codes = code_values(code_bits, threshold)
    if codes.shape != time.shape:
        raise MeasurementError("code bits and time must be equal one-dimensional arrays")
    edges = rising_edges(time, clock, threshold)

    # done and the final code
    done_rises = rising_edges(time, done, threshold)
    if len(done_rises) == 0:
        raise MeasurementError("done never rises")
    t_done = done_rises[0]
    held = codes[time >= t_done + after]
    if len(held) == 0 or np.any(held != held[0]):
        raise MeasurementError("no single code is held after done")
    final = int(held[0])

    # period after done
    later = edges[edges >= t_done + after]
    if len(later) < count + 1:
        raise MeasurementError(f"{len(later) - 1} periods after done, {count} needed")
    period_after = (later[count] - later[0]) / count

    # windows ending before each code change and before done
    changes = time[np.nonzero(codes[1:] != codes[:-1])[0] + 1]
    stops = np.append(changes[changes <= t_done], t_done)
    window = None
    for last in sorted(set(np.searchsorted(edges, stops) - 1)):
        if last < 4:
            continue
        start, stop = edges[last - 4], edges[last]
        inside = codes[(time >= start) & (time <= stop)]
        if len(inside) > 0 and np.all(inside == final):
            window = (stop - start) / 4
    if window is None:
        raise MeasurementError(f"no complete count window at the final code {final}")

    return CountShift(final, window, period_after, error_pct(period_after, window))
