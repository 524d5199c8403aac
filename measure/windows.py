# ----------------------------------------------------------------------------
# windows.py  Select and enable windows from the sequencer's outputs
# ----------------------------------------------------------------------------
import numpy as np


def _edges(times, level):
    """Rising and falling times of a logic trace (linear crossing)."""
    high = level.astype(int)
    change = np.nonzero(np.diff(high))[0]
    return [(times[index + 1], bool(high[index + 1])) for index in change]


def visits(times, selects, enable, preset, supply):
    """Visits of the storage entries, in time order.

    selects is a list of eight traces (SEL0 to SEL7), enable is OTA_EN and
    preset is PRESET, all in volts. A visit is a stretch with exactly one
    select high and PRESET low. Each visit gives its code, its start and end,
    and the times at which OTA_EN rose and fell inside it (None if it did not).
    """
    times = np.asarray(times, dtype=float)
    if len(selects) != 8:
        raise ValueError("eight select traces are needed")
    traces = [np.asarray(trace, dtype=float) for trace in list(selects) + [enable, preset]]
    if any(trace.shape != times.shape for trace in traces) or times.size < 2:
        raise ValueError("select, enable and preset traces must match the time axis")
    if not all(np.all(np.isfinite(trace)) for trace in traces):
        raise ValueError("a logic trace holds a non-finite value")
    threshold = supply / 2.0
    select_high = np.array([trace > threshold for trace in traces[:8]])
    enable_high = traces[8] > threshold
    preset_high = traces[9] > threshold
    if np.any(select_high.sum(axis=0) > 1):
        first = times[np.nonzero(select_high.sum(axis=0) > 1)[0][0]]
        raise ValueError("two selects are high together at %.4g s" % first)

    result = []
    active = select_high.any(axis=0) & ~preset_high
    code_trace = np.where(active, np.argmax(select_high, axis=0), -1)
    boundaries = np.nonzero(np.diff(code_trace))[0] + 1
    starts = np.concatenate(([0], boundaries))
    ends = np.concatenate((boundaries, [times.size]))
    for first, stop in zip(starts, ends):
        code = int(code_trace[first])
        if code < 0:
            continue
        span = slice(first, stop)
        edges = _edges(times[span], enable_high[span])
        rise = next((time for time, up in edges if up), None)
        fall = next((time for time, up in edges if not up and rise is not None and time > rise), None)
        if rise is None and enable_high[first]:
            rise = times[first]
        end = times[min(stop, times.size - 1)]
        if fall is None and rise is not None and enable_high[stop - 1]:
            fall = end
        result.append({"code": code, "start": times[first], "end": end,
                       "enable_rise": rise, "enable_fall": fall})
    return result
