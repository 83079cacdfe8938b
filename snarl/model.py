# =============================================================================
# model.py  Parameter fit of the real-number period model
# =============================================================================

import math
import re

from snarl.period import MeasurementError
from snarl.sim import NUMBER

K_OVER_Q = 8.617333e-5
KELVIN = 273.15
BITS = 6


def _finite(name, value):
    if value is None or not math.isfinite(value):
        raise MeasurementError(f"{name} is missing or not finite")
    return float(value)


# -----------------------------------------------------------------------------
# Resistor DAC
# -----------------------------------------------------------------------------
def fit_dac(r_code, r_switch):
    """Base and segments from R at codes 0 and 2^k and each closed switch.

    Code 0 closes every switch, and raising bit k alone swaps switch k for
    segment k.
    """
    for code in [0] + [1 << k for k in range(BITS)]:
        if code not in r_code:
            raise MeasurementError(f"DAC resistance at code {code} is missing")
        _finite(f"R({code})", r_code[code])
    steps = [r_code[1 << k] - r_code[0] for k in range(BITS)]
    if len(r_switch) != BITS:
        raise MeasurementError("six switch resistances are needed")
    segments = [steps[k] + r_switch[k] for k in range(BITS)]
    base = r_code[0] - sum(r_switch)
    if base <= 0 or min(segments) <= 0:
        raise MeasurementError("DAC fit gives a resistance that is not positive")
    return base, segments


def dac_resistance(code, base, segments, switches):
    """R(code) of the model at the fit temperature."""
    if not 0 <= code < 1 << BITS:
        raise MeasurementError(f"code {code} out of range")
    return base + sum(segments[k] if code >> k & 1 else switches[k] for k in range(BITS))


def tc_of(value_low, value_high, temp_low, temp_high, temp_fit):
    """Linear TC referred to temp_fit from two points."""
    value_low = _finite("low value", value_low)
    value_high = _finite("high value", value_high)
    slope = (value_high - value_low) / (temp_high - temp_low)
    at_fit = value_low + slope * (temp_fit - temp_low)
    return slope / at_fit


def tc_step(tc_low, tc_high, code_low, code_high):
    """Change of a TC per TC code step, from the TC at two TC codes."""
    if code_high == code_low:
        raise MeasurementError("a TC step needs two different TC codes")
    return (_finite("TC at the high code", tc_high) - _finite("TC at the low code", tc_low)) \
        / (code_high - code_low)


# -----------------------------------------------------------------------------
# Period parts against R
# -----------------------------------------------------------------------------
def fit_line(resistances, parts):
    """Least-squares slope per ohm and fixed part of a period part against R."""
    if len(resistances) != len(parts) or len(parts) < 2:
        raise MeasurementError("a line needs a part at two codes or more")
    r = [_finite("R", value) for value in resistances]
    y = [_finite("period part", value) for value in parts]
    r_mean, y_mean = sum(r) / len(r), sum(y) / len(y)
    spread = sum((value - r_mean) ** 2 for value in r)
    if not min(r) > 0 or spread <= 0:
        raise MeasurementError("the fit codes need distinct, positive resistances")
    slope = sum((a - r_mean) * (b - y_mean) for a, b in zip(r, y)) / spread
    return slope, y_mean - slope * r_mean


def c0_from_load(kappa_tau1, kappa_tau1_loaded, extra):
    """C0 from kappa*tau1 growing as the root of the CG output capacitance."""
    ratio = _finite("kappa_tau1_loaded", kappa_tau1_loaded) / _finite("kappa_tau1", kappa_tau1)
    if ratio <= 1.0:
        raise MeasurementError("kappa*tau1 did not grow with the extra load")
    return extra / (ratio * ratio - 1.0)


def comparator_gain(slope, c0, c_int, temp):
    """K_CMP of kappa*tau1 = K_CMP * R * sqrt(C0 * C / VT) + fixed part."""
    vt = K_OVER_Q * (temp + KELVIN)
    return _finite("kappa_tau1 slope", slope) / math.sqrt(c0 * c_int / vt)


def buffer_gain(slope, temp):
    """K of a delay K * R / T + fixed part, from its slope per ohm."""
    return _finite("delay slope", slope) * (temp + KELVIN)


def error_pct(model, transistors):
    """Worst |model - transistors| / transistors in percent over matching codes."""
    if set(model) != set(transistors) or not model:
        raise MeasurementError("model and transistor periods cover different codes")
    return max(abs(model[c] - transistors[c]) / transistors[c] * 100.0 for c in model)


# -----------------------------------------------------------------------------
# Defaults of the SystemVerilog model
# -----------------------------------------------------------------------------
def parse_defaults(text):
    """{name: value} of every "parameter real NAME = value" in a module."""
    defaults = {}
    for name, value in re.findall(r"\bparameter\s+real\s+(\w+)\s*=\s*([^,)\s/]*)", text):
        if not re.fullmatch(NUMBER, value):
            raise MeasurementError(f"default of {name} is {value!r}, not a number")
        if name in defaults:
            raise MeasurementError(f"{name} is declared twice")
        defaults[name] = float(value)
    return defaults


def check_defaults(defaults, fit, limit=1e-3):
    """Worst relative offset of the defaults from the fit.

    Raises, naming each parameter, when a fitted parameter has no default or
    one more than limit away.
    """
    faults = []
    worst = 0.0
    for name, value in fit.items():
        value = _finite(name, value)
        if name not in defaults:
            faults.append(f"{name} has no default")
            continue
        if value == 0.0:
            off = 0.0 if defaults[name] == 0.0 else math.inf
        else:
            off = abs(defaults[name] - value) / abs(value)
        if not off <= limit:
            faults.append(f"{name} default {defaults[name]:.7g} is {off * 100:.3g} % from the fit "
                          f"{value:.7g}")
        worst = max(worst, off)
    if faults:
        raise MeasurementError("defaults differ from the tt fit by more than "
                               f"{limit * 100:g} %: " + "; ".join(faults))
    return worst
