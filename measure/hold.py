# ----------------------------------------------------------------------------
# hold.py  Drift of a held entry and its phase equivalent
# ----------------------------------------------------------------------------
import numpy as np


def value_at(time, values, instant):
    """Trace value at one instant inside the record."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < 2 or not np.all(np.isfinite(values)):
        raise ValueError("trace is empty or garbled")
    if not time[0] <= instant <= time[-1]:
        raise ValueError("instant %.4g s lies outside the record" % instant)
    return float(np.interp(instant, time, values))


def change(time, values, start, end):
    """Magnitude of the change of a trace from start to end."""
    return abs(value_at(time, values, end) - value_at(time, values, start))


def phase_of(drift_v, slope_deg_per_v):
    """Phase moved by a voltage drift at the given shifter slope."""
    if drift_v < 0 or slope_deg_per_v <= 0 or not np.isfinite(drift_v * slope_deg_per_v):
        raise ValueError("drift must be a magnitude and slope positive")
    return drift_v * slope_deg_per_v
