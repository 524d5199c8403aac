# ----------------------------------------------------------------------------
# agreement.py  Model windows and the model-to-transistor comparison
# ----------------------------------------------------------------------------
import math

import numpy as np

from measure import codes, loop, phase, raw, windows

CARRIER_HZ = loop.CARRIER_HZ
SETTLE_WINDOW = loop.SETTLE_WINDOW
DWELL_WINDOW = loop.DWELL_WINDOW
TAU_CYCLES = 5
EXCITATION_DEG = 15.0


def whole_cycles(length, frequency=CARRIER_HZ):
    cycles = int(math.floor(length * frequency + 1e-6))
    if cycles < 1:
        raise ValueError("window shorter than one carrier cycle")
    return cycles


def mean_over(time, values, end, cycles, frequency=CARRIER_HZ):
    """Mean of a slow trace over the last `cycles` carrier periods before end.

    It samples the same grid as phase.fundamental, so a model trace is
    averaged over exactly the cycles that give the transistors' phase.
    """
    _, sampled = phase.window(time, values, frequency, end, cycles)
    return float(np.mean(sampled))


def settling_time(ends, residuals, initial, final):
    """First window end at which the residual is within 1/e of its start.

    ends and residuals track the phase after the enable rises; the distance
    to `final` must fall to |initial - final| / e.
    """
    ends = np.asarray(ends, dtype=float)
    residuals = np.asarray(residuals, dtype=float)
    if ends.size == 0 or ends.shape != residuals.shape:
        raise ValueError("no phase track")
    if not (np.all(np.isfinite(residuals)) and math.isfinite(initial) and math.isfinite(final)):
        raise ValueError("phase track holds a non-finite value")
    distance = abs(initial - final)
    if distance == 0:
        raise ValueError("the record has no transient")
    inside = np.nonzero(np.abs(residuals - final) <= distance / math.e)[0]
    if inside.size == 0:
        raise ValueError("the phase never comes within 1/e of its final value")
    return float(ends[inside[0]])


def record_points(visits):
    """Window ends and lengths of the five agreement points.

    visits: the record's visits in time order, code 3 (lock), code 7, code 3
    (revisit) and code 7 (revisit), each with its enable rise and fall. The
    two held points differ in the sign of the step between the entries.
    """
    used = [visit for visit in visits if visit["enable_rise"] is not None]
    if [visit["code"] for visit in used] != [3, 7, 3, 7]:
        raise ValueError("the record must visit codes 3, 7, 3 and 7, not %s"
                         % [visit["code"] for visit in used])
    lock, _, revisit, last = used
    for visit in used:
        if visit["enable_fall"] is None or visit["enable_fall"] <= visit["enable_rise"]:
            raise ValueError("code %d has no enable window" % visit["code"])
    settle = whole_cycles(SETTLE_WINDOW)
    return {
        "lock_start": lock["enable_rise"],
        "dwell": (lock["enable_fall"], whole_cycles(DWELL_WINDOW)),
        "held_3": (revisit["enable_rise"], settle),
        "revisit": (revisit["enable_fall"],
                    whole_cycles(min(DWELL_WINDOW, revisit["enable_fall"] - revisit["enable_rise"]))),
        "held_7": (last["enable_rise"], settle),
    }


def worst_difference(model, transistors):
    """Largest |model - transistors| over the points both hold."""
    if not model or set(model) != set(transistors):
        raise ValueError("model and transistors hold different points")
    values = [abs(model[name] - transistors[name]) for name in model]
    if not all(math.isfinite(value) for value in values):
        raise ValueError("a point is not finite")
    return max(values)


def loop_residuals(time, residual, amplitude, selects, enable, preset, done, supply):
    """Per-code windows of a model run, as the loop bench defines them.

    residual (deg) and amplitude (V) are the model's slow outputs. Returns
    the FB amplitude of each code at the end of its lock and the list of
    (label, residual) windows of each code.
    """
    time = np.asarray(time, dtype=float)
    visits = windows.visits(time, selects, enable, preset, supply)
    done_at = loop.calibration_end(time, done, supply)

    def residual_at(end, length):
        return mean_over(time, residual, end, whole_cycles(length))

    def amplitude_at(end, length):
        return mean_over(time, amplitude, end, whole_cycles(length))

    amplitudes, found = loop.windows_by_code(visits, done_at, residual_at, amplitude_at)
    missing = [code for code in range(8) if code not in amplitudes]
    if missing:
        raise ValueError("codes %s were never locked" % missing)
    return amplitudes, found


def model_windows(plot, supply):
    """loop_residuals of a model run, from its raw plot."""
    selects = [raw.trace(plot, "sel%d" % code) for code in range(8)]
    return loop_residuals(plot["time"], raw.trace(plot, "residual"), raw.trace(plot, "fb_amp"),
                          selects, raw.trace(plot, "ota_en"), raw.trace(plot, "preset"),
                          raw.trace(plot, "cal_done"), supply)


def residual_max(amplitudes, found):
    """Worst residual of the codes with at least 200 mV of feedback.

    A qualifying code without its lock, held and revisit windows fails.
    """
    qualifying = [code for code in range(8) if amplitudes[code] >= codes.FEEDBACK_FLOOR_V]
    if not qualifying:
        raise ValueError("no code reaches the feedback floor")
    figures = {}
    for code in qualifying:
        labels = {label for label, _ in found[code]}
        if labels != {"lock", "held", "revisit"}:
            raise ValueError("code %d lacks a lock, held or revisit window" % code)
        figures[code] = codes.code_residual(value for _, value in found[code])
    return codes.worst(figures, qualifying), qualifying
