# ----------------------------------------------------------------------------
# offset_post.py  Null phase of the detector and OTA
# ----------------------------------------------------------------------------
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from measure import bias, phase, raw  # noqa: E402

CARRIER_HZ     = 0.9e9
WINDOW_CYCLES  = 20
QUADRATURE_DEG = -90.0
LIMIT_DEG      = 2.0
RUNS           = ("offset_early.raw", "offset_late.raw")

FAILING = {
    "within_2deg":         0,
    "offset_deg":          99.0,
    "null_deg":            99.0,
    "gain_mv_per_deg":     0.0,
    "gm_us":               0.0,
    "fb_mv":               0.0,
    "detector_offset_deg": 99.0,
}


def cycle_mean(time, values, frequency, end, cycles):
    """Mean of a trace over the last whole carrier cycles before end."""
    period = 1.0 / frequency
    start = end - cycles * period
    if start < time[0] - 1e-15 or end > time[-1] + 1e-15:
        raise ValueError("window lies outside the record")
    count = int(cycles) * phase.SAMPLES_PER_CYCLE
    grid = start + (np.arange(count) + 0.5) * (period / phase.SAMPLES_PER_CYCLE)
    return float(np.mean(np.interp(grid, time, values)))


def point(plot):
    """Relative phase, feedback amplitude, detector output and OTA current."""
    time = raw.trace(plot, "time")
    end = time[-1]
    feedback = raw.trace(plot, "fb")
    relative = phase.relative(time, feedback, raw.trace(plot, "ref_p"), CARRIER_HZ, end, WINDOW_CYCLES)
    amplitude, _ = phase.fundamental(time, feedback, CARRIER_HZ, end, WINDOW_CYCLES)
    detector = raw.trace(plot, "pdp") - raw.trace(plot, "pdn")
    return {
        "relative": relative,
        "amplitude": amplitude,
        "detector": cycle_mean(time, detector, CARRIER_HZ, end, WINDOW_CYCLES),
        "current": cycle_mean(time, raw.trace(plot, "i(vout)"), CARRIER_HZ, end, WINDOW_CYCLES),
    }


def figures(early, late):
    """Null phase and slopes from two points that straddle quadrature."""
    span = phase.wrap(late["relative"] - early["relative"])
    swing = late["current"] - early["current"]
    opening = late["detector"] - early["detector"]
    if span == 0 or swing == 0 or opening == 0:
        raise ValueError("the two points do not differ")
    null = early["relative"] - span * early["current"] / swing
    detector_null = early["relative"] - span * early["detector"] / opening
    signed = phase.wrap(null - QUADRATURE_DEG)
    offset = abs(signed)
    return {
        "within_2deg": int(offset <= LIMIT_DEG),
        "offset_deg": offset,
        "null_deg": signed,
        "gain_mv_per_deg": abs(opening / span) * 1e3,
        "gm_us": abs(swing / opening) * 1e6,
        "fb_mv": 0.5 * (early["amplitude"] + late["amplitude"]) * 1e3,
        "detector_offset_deg": abs(phase.wrap(detector_null - QUADRATURE_DEG)),
    }


def bias_alive(folder):
    current, ok = bias.alive(raw.read(os.path.join(folder, "offset_op.raw"))[0])
    print("bias_ua = %.4g" % (current * 1e6))
    return ok


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        if not bias_alive(folder):
            raise ValueError("the bias is dead")
        early, late = (point(raw.read(os.path.join(folder, name))[-1]) for name in RUNS)
        result = figures(early, late)
    except (OSError, ValueError, KeyError) as error:
        print("offset_post: %s" % error, file=sys.stderr)
        result = FAILING
    for name, value in result.items():
        print("%s = %.6g" % (name, value))


if __name__ == "__main__":
    main()
