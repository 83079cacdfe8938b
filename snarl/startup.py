# =============================================================================
# startup.py  Start-up time of the timer from one record
# =============================================================================

from dataclasses import dataclass, field

import numpy as np

from snarl.period import (MeasurementError, NotSettled, period_means, rising_edges,
                          settled_after, settled_means)

STOPPED_PERIODS = 2.0


@dataclass
class StartUp:
    settled: bool
    ready: float                        # seconds after the ramp, or a lower bound
    times: dict = field(default_factory=dict)
    reason: str = ""

    def lines(self, name):
        """Figure lines for the post scripts, the ready time printed as `name`."""
        if not self.settled:
            return [f"not settled: {self.reason}",
                    f"{name} below is the record after the ramp, a lower bound",
                    "settled = 0",
                    f"{name} = {self.ready * 1e6:.2f}"]
        lines = ["settled = 1"]
        if len(self.times) > 1:
            lines += [f"{key}_us = {value * 1e6:.2f}" for key, value in self.times.items()]
        return lines + [f"{name} = {self.ready * 1e6:.2f}"]


def check_running(time, edges, periods=STOPPED_PERIODS):
    """Raise NotSettled unless clock edges go on to the end of the record."""
    if len(edges) < 2:
        raise NotSettled(f"{len(edges)} clock edges in the record")
    last = edges[-1] - edges[-2]
    quiet = time[-1] - edges[-1]
    if quiet > periods * last:
        raise NotSettled(f"no clock edge in the last {quiet * 1e6:.1f} us of the record, "
                         f"{quiet / last:.1f} periods")


def start_up(time, clock, bias, threshold, ramp_end, limit,
             bias_tolerance=0.02, clock_tolerance=None):
    """Time after `ramp_end` until the period-averaged bias (and the period, if
    `clock_tolerance` is given) stays within tolerance of its final value.

    A record that does not settle gives its length after the ramp as a lower
    bound of the start-up time. That bound must exceed `limit`, so a bench
    whose record is too short to fail an unsettled start is refused.
    """
    time = np.asarray(time, dtype=float)
    record = time[-1] - ramp_end
    if record <= limit:
        raise MeasurementError(
            f"record of {record * 1e6:.1f} us after the ramp is too short to exceed "
            f"the limit of {limit * 1e6:.1f} us when unsettled")

    edges = rising_edges(time, clock, threshold)
    try:
        check_running(time, edges)
        times = {"bias": settled_means(edges, period_means(time, bias, edges),
                                       bias_tolerance, start=ramp_end)}
        if clock_tolerance is not None:
            times["clock"] = settled_after(edges, clock_tolerance, start=ramp_end)
    except NotSettled as reason:
        return StartUp(settled=False, ready=record, reason=str(reason))
    return StartUp(settled=True, ready=max(times.values()), times=times)
