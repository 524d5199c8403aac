# ----------------------------------------------------------------------------
# precharge.py  Bus precharge settling and the step a select leaves
# ----------------------------------------------------------------------------
import numpy as np

from measure import hold


def settle_time(time, values, start, end, band):
    """Time from start until values stay within band of their value at end.

    Returns 0 when already inside at start. The value at end is the target,
    so a record that is still moving at end reads as settled there.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not band > 0:
        raise ValueError("band must be positive")
    if not start < end:
        raise ValueError("start must lie before end")
    target = hold.value_at(time, values, end)
    if start < time[0]:
        raise ValueError("start lies before the record")
    inside = (time >= start) & (time <= end)
    outside = np.nonzero(inside & (np.abs(values - target) > band))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    return float(min(time[last + 1], end) - start)


def select_step(time, entry, bus, select, after):
    """Precharge error and entry step of one select.

    The error is the bus less the entry just before the select, the
    follower's offset with the release's own charge. The step is the
    entry's change from then to `after`, the part of that error the select
    shares into it.
    """
    error = hold.value_at(time, bus, select) - hold.value_at(time, entry, select)
    step = hold.value_at(time, entry, after) - hold.value_at(time, entry, select)
    return error, step
