# ----------------------------------------------------------------------------
# droop_post.py  Hold droop of a deselected entry, in phase
# ----------------------------------------------------------------------------
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from measure import bias, hold, raw, shifter  # noqa: E402

FAILING_DEG = 99.0

# instants of the schedule in droop.sp: written, revisited, hold start, hold end
ENTRY_LOW = ("entry0", 198e-9, 400e-9, 1.3e-6, 21.3e-6)
ENTRY_HIGH = ("entry1", 798e-9, 1000e-9, 21.5e-6, 41.5e-6)


def slope_max(folder):
    points = []
    centres = []
    for name in ("shifter_up.raw", "shifter_down.raw"):
        plot = raw.read(os.path.join(folder, name))[-1]
        found, _ = shifter.sweep(plot)
        points.extend(found)
        centres.append(float(np.mean(raw.trace(plot, "vref"))))
    control, relative, amplitude = shifter.merged(points)
    return shifter.figures(control, relative, amplitude, float(np.mean(centres)))["slope_max_deg_per_v"]


def main():
    folder = os.environ["SIGNOFF_DIR"]
    plot = raw.read(os.path.join(folder, "droop_hold.raw"))[-1]
    time = plot["time"]
    core = raw.trace(plot, "xbias.ns")
    print("reference_mv = %.3f" % (core[0] * 1e3))
    if not bias.core_alive(core[:1]):
        print("droop bench failed: bias dead")
        print("phase_deg = %g" % FAILING_DEG)
        return
    drifts = []
    steps = []
    for label, (node, written, revisited, start, end) in (("low", ENTRY_LOW), ("high", ENTRY_HIGH)):
        trace = raw.trace(plot, node)
        drifts.append(hold.change(time, trace, start, end))
        steps.append(hold.change(time, trace, written, revisited))
        print("dv_%s_mv = %.4f" % (label, drifts[-1] * 1e3))
    print("dv_max_mv = %.4f" % (max(drifts) * 1e3))
    print("hold_step_mv = %.4f" % (max(steps) * 1e3))
    slope = slope_max(folder)
    print("slope_max_deg_per_v = %.2f" % slope)
    print("phase_deg = %.5f" % hold.phase_of(max(drifts), slope))


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        print("droop bench failed: %s" % error)
        print("phase_deg = %g" % FAILING_DEG)
        sys.exit(1)
