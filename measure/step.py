# ----------------------------------------------------------------------------
# step.py  Settling and overshoot after a phase step
# ----------------------------------------------------------------------------
import numpy as np

# figures printed when the loop does not return to its locked phase
NO_RETURN_SETTLE_NS = 1.0e4
NO_RETURN_OVERSHOOT_PCT = 100.0


def _mean_over(times, phase, start, end):
    inside = (times > start) & (times <= end + 1e-15)
    if not np.any(inside):
        raise ValueError("no phase sample between %.4g s and %.4g s" % (start, end))
    return float(np.mean(phase[inside]))


def response(times, phase, step_time, step_deg, window=100e-9, tolerance=1.0):
    """Settling time (ns) and overshoot (%) of a phase track after a step.

    The final value is the mean of the last `window` of the record. The loop
    must come back within `tolerance` of the mean of the `window` before the
    step, or both figures are returned as failing numbers.
    """
    times = np.asarray(times, dtype=float)
    phase = np.asarray(phase, dtype=float)
    if times.shape != phase.shape or times.size < 3 or not np.all(np.isfinite(phase)):
        raise ValueError("phase track is empty or garbled")
    if step_deg == 0:
        raise ValueError("step must be non-zero")
    if not times[0] < step_time < times[-1] - window:
        raise ValueError("step time lies outside the record")
    locked = _mean_over(times, phase, step_time - window, step_time)
    final = _mean_over(times, phase, times[-1] - window, times[-1])
    if abs(final - locked) > tolerance:
        return NO_RETURN_SETTLE_NS, NO_RETURN_OVERSHOOT_PCT, final - locked
    after = times > step_time
    error = phase[after] - final
    outside = np.nonzero(np.abs(error) > tolerance)[0]
    settle = 0.0 if outside.size == 0 else times[after][outside[-1]] - step_time
    direction = np.sign(step_deg)
    overshoot = max(0.0, float(np.max(-direction * error))) / abs(step_deg) * 100.0
    return settle * 1e9, overshoot, final - locked


def time_to_band(times, values, target, tolerance, start):
    """Time after `start` until values stay within `tolerance` (relative) of target.

    Returns 0 when already inside at `start`, and None when the record ends
    outside the band.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.shape != values.shape or times.size < 2 or not np.all(np.isfinite(values)):
        raise ValueError("record is empty or garbled")
    if not target > 0 or not 0 < tolerance < 1:
        raise ValueError("target must be positive and tolerance a fraction")
    if not times[0] <= start <= times[-1]:
        raise ValueError("start lies outside the record")
    outside = np.abs(values / target - 1.0) > tolerance
    if outside[-1]:
        return None
    late = np.nonzero(outside & (times >= start))[0]
    if late.size == 0:
        return 0.0
    return float(times[late[-1] + 1] - start)
