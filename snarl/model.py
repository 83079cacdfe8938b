# =============================================================================
# model.py  Parameter fit of the real-number period model
# =============================================================================

import math

from snarl.period import MeasurementError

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


def tc_of(value_low, value_high, temp_low, temp_high, temp_fit):
    """Linear TC referred to temp_fit from two points."""
    value_low = _finite("low value", value_low)
    value_high = _finite("high value", value_high)
    slope = (value_high - value_low) / (temp_high - temp_low)
    at_fit = value_low + slope * (temp_fit - temp_low)
    return slope / at_fit


# -----------------------------------------------------------------------------
# Comparator
# -----------------------------------------------------------------------------
def c0_from_load(kappa_tau1, kappa_tau1_loaded, extra):
    """C0 from kappa*tau1 growing as the root of the CG output capacitance."""
    ratio = _finite("kappa_tau1_loaded", kappa_tau1_loaded) / _finite("kappa_tau1", kappa_tau1)
    if ratio <= 1.0:
        raise MeasurementError("kappa*tau1 did not grow with the extra load")
    return extra / (ratio * ratio - 1.0)


def comparator_gain(kappa_tau1, resistance, c0, c_int, temp):
    """K_CMP of kappa*tau1 = K_CMP * R * sqrt(C0 * C / VT)."""
    vt = K_OVER_Q * (temp + KELVIN)
    return _finite("kappa_tau1", kappa_tau1) / (resistance * math.sqrt(c0 * c_int / vt))


def buffer_gain(tau_buf, resistance, temp):
    """K_BUF of tau_buf = K_BUF * R / T."""
    return _finite("tau_buf", tau_buf) * (temp + KELVIN) / resistance


def error_pct(model, transistors):
    """Worst |model - transistors| / transistors in percent over matching codes."""
    if set(model) != set(transistors) or not model:
        raise MeasurementError("model and transistor periods cover different codes")
    return max(abs(model[c] - transistors[c]) / transistors[c] * 100.0 for c in model)
