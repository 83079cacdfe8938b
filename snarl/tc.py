# =============================================================================
# tc.py  Box-method temperature coefficient
# =============================================================================

import numpy as np

from snarl.period import MeasurementError


def box_tc_ppm(temperatures, values):
    """Box TC in ppm/C: (max - min) / (mean * (Tmax - Tmin)) * 1e6."""
    temperatures = np.asarray(temperatures, dtype=float)
    values = np.asarray(values, dtype=float)
    if temperatures.shape != values.shape or len(values) < 2:
        raise MeasurementError("need at least two temperatures with one value each")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasurementError("values must be positive and finite")
    span = temperatures.max() - temperatures.min()
    if span <= 0:
        raise MeasurementError("temperatures span no range")
    return (values.max() - values.min()) / (values.mean() * span) * 1e6


def supply_change_pct(values, reference):
    """Change of the frequency across the supply range in percent of the
    reference: (max - min) / reference over the values and the reference."""
    values = np.asarray(list(values) + [reference], dtype=float)
    if len(values) < 2 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasurementError("need positive, finite values and a positive reference")
    return 100.0 * (values.max() - values.min()) / reference
