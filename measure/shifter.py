# ----------------------------------------------------------------------------
# shifter.py  Phase and amplitude of the shifter along its control
# ----------------------------------------------------------------------------
import numpy as np

from . import phase, raw

CARRIER_HZ = 0.9e9
WINDOW_V = (0.30, 0.75)
WINDOW_CYCLES = 5
PLATEAU_TOLERANCE_V = 1e-4
TARGET_DEG = 45.0
CENTRE_SPAN_V = 0.025
FAILING_AMP_VAR_DB = 99.0


def plateaus(time, control, shortest):
    """End times and levels of the flat stretches of the control staircase."""
    edges = np.flatnonzero(np.abs(np.diff(control)) > PLATEAU_TOLERANCE_V)
    starts = np.concatenate(([0], edges + 1))
    stops = np.concatenate((edges, [time.size - 1]))
    found = []
    for start, stop in zip(starts, stops):
        if time[stop] - time[start] >= shortest:
            found.append((time[stop], control[stop]))
    return found


def crossing(control, excursion, target):
    """Control voltage where the excursion first reaches target, walking out
    from the centre; None when it never does."""
    for index in range(1, control.size):
        if excursion[index] >= target:
            step = excursion[index] - excursion[index - 1]
            share = (target - excursion[index - 1]) / step if step > 0 else 1.0
            return control[index - 1] + share * (control[index] - control[index - 1])
    return None


def figures(control, relative, amplitude, centre):
    """Shifter figures from phase (deg) and amplitude sampled along control.

    relative is the output phase against the LO in degrees, unwrapped along
    the sweep; centre is the control voltage taken as the middle (VREF).
    """
    control = np.asarray(control, dtype=float)
    relative = np.asarray(relative, dtype=float)
    amplitude = np.asarray(amplitude, dtype=float)
    if control.size < 5 or np.any(np.diff(control) <= 0):
        raise ValueError("control points must rise and number at least five")
    if control[0] > WINDOW_V[0] + 1e-3 or control[-1] < WINDOW_V[1] - 1e-3:
        raise ValueError("sweep %.3f V to %.3f V misses the write window"
                         % (control[0], control[-1]))
    if not control[0] < centre < control[-1]:
        raise ValueError("centre %.4g V lies outside the sweep" % centre)
    if np.any(amplitude <= 0) or not np.all(np.isfinite(relative)):
        raise ValueError("amplitude or phase is missing")
    shifted = relative - np.interp(centre, control, relative)
    result = {}

    # range at the two window ends
    result["range_deg"] = min(abs(shifted[0]), abs(shifted[-1]))

    # slopes
    slopes = np.diff(shifted) / np.diff(control)
    result["slope_max_deg_per_v"] = float(np.max(np.abs(slopes)))
    around = np.interp([centre - CENTRE_SPAN_V, centre + CENTRE_SPAN_V], control, shifted)
    result["centre_gain_deg_per_v"] = abs(around[1] - around[0]) / (2 * CENTRE_SPAN_V)

    # amplitude across the span that covers +-45 deg
    sign = 1.0 if shifted[-1] > shifted[0] else -1.0
    above = control >= centre
    upper = crossing(np.concatenate(([centre], control[above])),
                     sign * np.concatenate(([0.0], shifted[above])), TARGET_DEG)
    below = control <= centre
    lower = crossing(np.concatenate(([centre], control[below][::-1])),
                     -sign * np.concatenate(([0.0], shifted[below][::-1])), TARGET_DEG)
    if upper is None or lower is None:
        result["amp_var_db"] = FAILING_AMP_VAR_DB
        result["span_v"] = 0.0
    else:
        inside = (control > lower) & (control < upper)
        levels = np.concatenate((amplitude[inside],
                                 np.interp([lower, upper], control, amplitude)))
        result["amp_var_db"] = 20 * np.log10(np.max(levels) / np.min(levels))
        result["span_v"] = upper - lower
    return result


def sweep(plot, output_p="out_p", output_n="out_n", reference="loip_s", control="ctrl_s"):
    """Control level, LO-relative phase and amplitude at every plateau of a
    run, and the measured windows."""
    time = plot["time"]
    period = 1.0 / CARRIER_HZ
    steps = plateaus(time, raw.trace(plot, control), (WINDOW_CYCLES + 1) * period)
    output = raw.trace(plot, output_p) - raw.trace(plot, output_n)
    origin_trace = raw.trace(plot, reference)
    points = []
    for end, level in steps:
        size, angle = phase.fundamental(time, output, CARRIER_HZ, end, WINDOW_CYCLES)
        _, origin = phase.fundamental(time, origin_trace, CARRIER_HZ, end, WINDOW_CYCLES)
        points.append((level, phase.wrap(angle - origin), size))
    windows = [(end - WINDOW_CYCLES * period, end) for end, _ in steps]
    return points, windows


def merged(points):
    """Points sorted by control, repeats of a level averaged."""
    levels = {}
    for level, angle, size in points:
        levels.setdefault(round(level, 4), []).append((angle, size))
    control, relative, amplitude = [], [], []
    for level in sorted(levels):
        angles = np.array([angle for angle, _ in levels[level]])
        angles = angles[0] + phase.wrap(angles - angles[0])
        control.append(level)
        relative.append(float(np.mean(angles)))
        amplitude.append(float(np.mean([size for _, size in levels[level]])))
    relative = np.degrees(np.unwrap(np.radians(relative)))
    return np.array(control), relative, np.array(amplitude)
