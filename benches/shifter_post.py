# ----------------------------------------------------------------------------
# shifter_post.py  Range, amplitude and headroom of the phase shifter
# ----------------------------------------------------------------------------
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from measure import bias, raw, shifter  # noqa: E402

RUNS = ("shifter_up.raw", "shifter_down.raw")

# every tail and mirror output of the shifter and the buffer
TAILS = [
    "xps.xmqa.msky130_fd_pr__nfet_01v8",
    "xps.xmqb.msky130_fd_pr__nfet_01v8",
    "xps.xmti.msky130_fd_pr__nfet_01v8",
    "xps.xmct.msky130_fd_pr__nfet_01v8",
    "xps.xmic.msky130_fd_pr__nfet_01v8",
    "xps.xmfs1.msky130_fd_pr__pfet_01v8_lvt",
    "xps.xmfs2.msky130_fd_pr__pfet_01v8_lvt",
    "xps.xmpm1.msky130_fd_pr__pfet_01v8_lvt",
    "xps.xmpm2.msky130_fd_pr__pfet_01v8_lvt",
    "xps.xmpim.msky130_fd_pr__pfet_01v8_lvt",
    "xcml.xmt.msky130_fd_pr__nfet_01v8",
]

FAILING = {
    "range_deg": 0.0,
    "amp_var_db": 99.0,
    "tail_margin_mv": -999.0,
    "slope_max_deg_per_v": 1e4,
    "centre_gain_deg_per_v": 0.0,
}


def tail_margin(plot, time, windows):
    """Smallest V_DS - V_DSAT of every tail over the measured windows (mV)."""
    inside = np.zeros(time.size, dtype=bool)
    for start, end in windows:
        inside |= (time >= start) & (time <= end)
    margins = {}
    for device in TAILS:
        drain = np.abs(raw.trace(plot, "@m.%s[vds]" % device))
        saturation = np.abs(raw.trace(plot, "@m.%s[vdsat]" % device))
        margins[device.split(".")[1]] = 1e3 * float(np.min((drain - saturation)[inside]))
    return margins


def report(values):
    for name in FAILING:
        print("%s = %.4g" % (name, values[name]))


def main():
    folder = os.environ["SIGNOFF_DIR"]
    points = []
    margins = {}
    centres = []
    for name in RUNS:
        plot = raw.read(os.path.join(folder, name))[-1]
        core = raw.trace(plot, "xbias.ns")
        if not centres:
            print("reference_mv = %.3f" % (core[0] * 1e3))
            print("bias_ps_ua = %.3f" % (raw.trace(plot, "i(vmps)")[0] * 1e6))
            print("bias_cml_ua = %.3f" % (raw.trace(plot, "i(vmcml)")[0] * 1e6))
        if not bias.core_alive(core[:1]):
            print("shifter bench failed: bias dead in %s" % name)
            report(FAILING)
            return 1
        found, windows = shifter.sweep(plot)
        worst = tail_margin(plot, plot["time"], windows)
        points.extend(found)
        for device, margin in worst.items():
            margins[device] = min(margin, margins.get(device, margin))
        centres.append(float(np.mean(raw.trace(plot, "vref"))))

    control, relative, amplitude = shifter.merged(points)
    centre = float(np.mean(centres))
    for level, angle, size in zip(control, relative - relative[0], amplitude):
        print("point %.3f V: %8.2f deg, %.3f V" % (level, angle, size))
    values = shifter.figures(control, relative, amplitude, centre)
    if values["amp_var_db"] == shifter.FAILING_AMP_VAR_DB:
        print("+-%g deg not reached inside the window" % shifter.TARGET_DEG)
    for device, margin in margins.items():
        print("margin %s: %.1f mV" % (device, margin))
    values["tail_margin_mv"] = min(margins.values())
    print("vref_v = %.4f" % centre)
    print("span_v = %.4f" % values["span_v"])
    report(values)
    return 0


if __name__ == "__main__":
    try:
        status = main()
    except (OSError, ValueError, KeyError) as error:
        print("shifter bench failed: %s" % error)
        report(FAILING)
        status = 1
    sys.exit(status)
