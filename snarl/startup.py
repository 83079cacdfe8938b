# =============================================================================
# startup.py  Start-up time of the timer from one record
# =============================================================================

from dataclasses import dataclass, field

import numpy as np

from snarl.period import (MeasurementError, NotSettled, period_means, rising_edges,
                          settled_after, settled_means)

STOPPED_PERIODS = 2.0
FINAL_PERIODS   = 3

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19
KELVIN    = 273.15

# -----------------------------------------------------------------------------
# Final state against the design
# -----------------------------------------------------------------------------
# Vr = n*VT*ln 2 of the beta = 2 pair, with n = 1.26 from the schematic at tt
# (22.6 mV at 27 C). The window is n from 1.0 to 1.5, which a PMOS mirror ratio
# about 14 % off in either direction would reach. A bias stuck near 1 nA leaves
# Vr near a tenth of its value.
SLOPE       = 1.26
SLOPE_RANGE = (1.0, 1.5)

# T = A_RC*R*C/(1 - f_c). The comparator_share row holds f_c within 0.29 to
# 0.53, and the model bench fits A_RC of 0.980 to 1.029 at tt, ss_cold and
# ff_hot (signoff sim signoff/snarl.toml model). A_RC of 0.95 to 1.05 gives
# T/(R*C) of 1.34 to 2.23. R and C come from replicas in the same run, so the
# resistor and capacitor corners need no margin.
A_RC_RANGE  = (0.95, 1.05)
SHARE_RANGE = (0.29, 0.53)


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + KELVIN) / CHARGE


@dataclass
class Design:
    temp: float                         # corner temperature, C
    rc: float                           # R*C of the replicas at the bench's code, s

    @property
    def vr(self):
        return SLOPE * thermal_voltage(self.temp) * np.log(2)

    @property
    def vr_window(self):
        return tuple(slope / SLOPE * self.vr for slope in SLOPE_RANGE)

    @property
    def period_window(self):
        return (A_RC_RANGE[0] / (1 - SHARE_RANGE[0]) * self.rc,
                A_RC_RANGE[1] / (1 - SHARE_RANGE[1]) * self.rc)


@dataclass
class FinalState:
    vr: float
    period: float
    design: Design

    def faults(self):
        found = []
        low, high = self.design.vr_window
        if not low <= self.vr <= high:
            found.append(f"final Vr of {self.vr * 1e3:.2f} mV lies outside {low * 1e3:.2f} "
                         f"to {high * 1e3:.2f} mV, n*VT*ln 2 at {self.design.temp:g} C")
        low, high = self.design.period_window
        if not low <= self.period <= high:
            found.append(f"final period of {self.period * 1e6:.2f} us lies outside "
                         f"{low * 1e6:.2f} to {high * 1e6:.2f} us from R*C of "
                         f"{self.design.rc * 1e6:.2f} us")
        return found

    def lines(self):
        vr_low, vr_high = self.design.vr_window
        period_low, period_high = self.design.period_window
        return [f"vr_final_mv = {self.vr * 1e3:.3f}",
                f"vr_expected_mv = {self.design.vr * 1e3:.3f}",
                f"vr_min_mv = {vr_low * 1e3:.3f}",
                f"vr_max_mv = {vr_high * 1e3:.3f}",
                f"period_final_us = {self.period * 1e6:.3f}",
                f"rc_us = {self.design.rc * 1e6:.3f}",
                f"period_rc_ratio = {self.period / self.design.rc:.4f}",
                f"period_min_us = {period_low * 1e6:.3f}",
                f"period_max_us = {period_high * 1e6:.3f}"]


def final_state(edges, bias_means, design, count=FINAL_PERIODS):
    """Mean bias and period over the last `count` periods."""
    if len(bias_means) < count:
        raise NotSettled(f"{len(bias_means)} periods are too few for the final state")
    return FinalState(vr=float(np.mean(bias_means[-count:])),
                      period=float(np.mean(np.diff(edges)[-count:])),
                      design=design)


def replica_rc(time, r_volts, r_amps, c_volts, c_amps, start):
    """R*C from the replicas: R as volts over amps in the last tenth of the
    record, C as the charge over the voltage gained after `start`."""
    time = np.asarray(time, dtype=float)
    columns = [np.asarray(column, dtype=float) for column in (r_volts, r_amps, c_volts, c_amps)]
    if any(column.shape != time.shape for column in columns):
        raise MeasurementError("replica columns and time differ in length")
    if not all(np.all(np.isfinite(column)) for column in columns):
        raise MeasurementError("replica holds a value that is not finite")
    r_volts, r_amps, c_volts, c_amps = columns

    tail = time >= time[-1] - 0.1 * (time[-1] - start)
    if np.count_nonzero(tail) < 2 or np.any(r_amps[tail] <= 0):
        raise MeasurementError("the DAC replica carries no current at the end of the record")
    resistance = float(np.mean(r_volts[tail] / r_amps[tail]))

    charge = np.concatenate([[0.0], np.cumsum(np.diff(time) * (c_amps[1:] + c_amps[:-1]) / 2)])
    after = time >= start
    gained = c_volts[after][-1] - c_volts[after][0]
    if np.count_nonzero(after) < 2 or gained <= 0:
        raise MeasurementError("the capacitor replica does not charge after the ramp")
    capacitance = float((charge[after][-1] - charge[after][0]) / gained)

    if resistance <= 0 or capacitance <= 0:
        raise MeasurementError(f"replica R of {resistance:g} ohm and C of {capacitance:g} F")
    return resistance, capacitance


# -----------------------------------------------------------------------------
# Start-up time
# -----------------------------------------------------------------------------
@dataclass
class StartUp:
    settled: bool
    ready: float                        # seconds after the ramp, or a lower bound
    times: dict = field(default_factory=dict)
    reason: str = ""
    final: FinalState = None

    def lines(self, name):
        """Figure lines for the post scripts, the ready time printed as `name`."""
        state = self.final.lines() if self.final is not None else []
        if not self.settled:
            return state + [f"not settled: {self.reason}",
                            f"{name} below is the record after the ramp, a lower bound",
                            "settled = 0",
                            f"{name} = {self.ready * 1e6:.2f}"]
        lines = state + ["settled = 1"]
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
             bias_tolerance=0.02, clock_tolerance=None, design=None):
    """Time after `ramp_end` until the period-averaged bias (and the period, if
    `clock_tolerance` is given) stays within tolerance of its final value.

    A record that does not settle gives its length after the ramp as a lower
    bound of the start-up time. That bound must exceed `limit`, so a bench
    whose record is too short to fail an unsettled start is refused. With a
    `design`, a final Vr or period outside its window counts as not settled,
    because a bias can sit steadily in a wrong state for the whole record.
    """
    time = np.asarray(time, dtype=float)
    record = time[-1] - ramp_end
    if record <= limit:
        raise MeasurementError(
            f"record of {record * 1e6:.1f} us after the ramp is too short to exceed "
            f"the limit of {limit * 1e6:.1f} us when unsettled")

    edges = rising_edges(time, clock, threshold)
    final = None
    try:
        check_running(time, edges)
        means = period_means(time, bias, edges)
        if design is not None:
            final = final_state(edges, means, design)
            faults = final.faults()
            if faults:
                raise NotSettled(", and ".join(faults))
        times = {"bias": settled_means(edges, means, bias_tolerance, start=ramp_end)}
        if clock_tolerance is not None:
            times["clock"] = settled_after(edges, clock_tolerance, start=ramp_end)
    except NotSettled as reason:
        return StartUp(settled=False, ready=record, reason=str(reason), final=final)
    return StartUp(settled=True, ready=max(times.values()), times=times, final=final)
