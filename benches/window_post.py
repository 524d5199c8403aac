# ----------------------------------------------------------------------------
# window_post.py  Window ends, Gm, gain and enable charge of the OTA
# ----------------------------------------------------------------------------
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from measure import bias, raw  # noqa: E402

SETTLED_S    = 20e-9

# enable pulse of the charge runs: rises at 20 ns, falls at 120 ns
RISE_WINDOW_S = (15e-9, 100e-9)
ON_SETTLED_S  = (100e-9, 118e-9)
FALL_WINDOW_S = (118e-9, 180e-9)
OFF_SETTLED_S = (180e-9, 200e-9)

FAILING = {
    "low_v":            9.99,
    "high_v":           0.0,
    "gm_us":            0.0,
    "rout_mohm":        0.0,
    "gain_db":          0.0,
    "gain_low_db":      0.0,
    "gain_high_db":     0.0,
    "imax_ua":          0.0,
    "en_on_charge_fc":  999.0,
    "en_off_charge_fc": 999.0,
}


def plot(folder, name):
    return raw.read(os.path.join(folder, name))[-1]


def interval_mean(time, values, start, stop):
    grid = np.linspace(start, stop, 2001)
    return float(np.mean(np.interp(grid, time, values)))


def interval_charge(time, values, start, stop, baseline):
    """Charge of values less a steady baseline between start and stop."""
    grid = np.linspace(start, stop, 20001)
    return float(np.trapezoid(np.interp(grid, time, values) - baseline, grid))


def settled(trace_plot, name):
    time = raw.trace(trace_plot, "time")
    return interval_mean(time, raw.trace(trace_plot, name), time[-1] - SETTLED_S, time[-1])


def charges(trace_plot):
    """Charge delivered to the held bus at the enable and disable edges."""
    time = raw.trace(trace_plot, "time")
    current = raw.trace(trace_plot, "i(vbus)")
    on_level = interval_mean(time, current, *ON_SETTLED_S)
    off_level = interval_mean(time, current, *OFF_SETTLED_S)
    rise = interval_charge(time, current, *RISE_WINDOW_S, on_level)
    fall = interval_charge(time, current, *FALL_WINDOW_S, off_level)
    return abs(rise), abs(fall)


def small_signal(folder, end):
    """Gm and output resistance at one bus level, from 1 kHz AC runs."""
    gm = abs(float(raw.trace(plot(folder, "window_gm_%s.raw" % end), "i(vbus)")[0]))
    conductance = abs(float(raw.trace(plot(folder, "window_rout_%s.raw" % end), "i(vbus)")[0]))
    if gm <= 0 or conductance <= 0:
        raise ValueError("the OTA has no transconductance or output resistance at the %s end" % end)
    return gm, 1.0 / conductance


def linear_figures(folder):
    """Gm, output resistance and gain at the centre, gain at both window ends
    and the smaller of the two output current limits."""
    result = {}
    for end in ("low", "mid", "high"):
        gm, resistance = small_signal(folder, end)
        gain_db = 20 * np.log10(gm * resistance)
        if end == "mid":
            result |= {"gm_us": gm * 1e6, "rout_mohm": resistance * 1e-6, "gain_db": gain_db}
        else:
            result["gain_%s_db" % end] = gain_db
    limits = [abs(float(raw.trace(plot(folder, "window_limit_%s.raw" % way), "i(vbus)")[0])) for way in ("up", "down")]
    result["imax_ua"] = min(limits) * 1e6
    return result


def bias_alive(folder):
    current, ok = bias.alive(plot(folder, "window_op.raw"))
    print("bias_ua = %.4g" % (current * 1e6))
    return ok


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        if not bias_alive(folder):
            raise ValueError("the bias is dead")
        result = {
            "low_v": settled(plot(folder, "window_low.raw"), "entry0"),
            "high_v": settled(plot(folder, "window_high.raw"), "entry0"),
        }
        result |= linear_figures(folder)
        low_end = charges(plot(folder, "window_charge_low.raw"))
        high_end = charges(plot(folder, "window_charge_high.raw"))
        result["en_on_charge_fc"] = max(low_end[0], high_end[0]) * 1e15
        result["en_off_charge_fc"] = max(low_end[1], high_end[1]) * 1e15
    except (OSError, ValueError, KeyError) as error:
        print("window_post: %s" % error, file=sys.stderr)
        result = FAILING
    for name, value in result.items():
        print("%s = %.6g" % (name, value))


if __name__ == "__main__":
    main()
