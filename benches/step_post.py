# ----------------------------------------------------------------------------
# step_post.py  Settling and overshoot after the 30 degree step
# ----------------------------------------------------------------------------
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from measure import bias, phase, raw, step  # noqa: E402

CARRIER_HZ = 0.9e9
STEP_TIME = 0.7e-6
STEP_DEG = 30.0
TRACK_FROM = 0.5e-6


def main():
    folder = os.environ["SIGNOFF_DIR"]
    supply = float(os.environ["SIGNOFF_VDD"])
    plot = raw.read(os.path.join(folder, "step.raw"))[0]
    time = plot["time"]
    core = raw.trace(plot, "xw.xbias.ns")
    print("reference_mv = %.3f" % (core[0] * 1e3))
    enabled = (raw.trace(plot, "sel7") > supply / 2) & (raw.trace(plot, "ota_en") > supply / 2)
    if not bias.core_alive(core[:1]) or not np.all(enabled[time >= TRACK_FROM]):
        print("step bench failed: bias dead or code 7 not held with OTA_EN high")
        print("settle_ns = %g" % step.NO_RETURN_SETTLE_NS)
        print("overshoot_pct = %g" % step.NO_RETURN_OVERSHOOT_PCT)
        return
    ends, track = phase.track(time, raw.trace(plot, "fb"), raw.trace(plot, "ref_p"),
                              CARRIER_HZ, TRACK_FROM, time[-1], cycles=2)
    settle, overshoot, shift = step.response(ends, track, STEP_TIME, STEP_DEG)
    print("return_error_deg = %.3f" % abs(shift))
    print("settle_ns = %.2f" % settle)
    print("overshoot_pct = %.3f" % overshoot)


if __name__ == "__main__":
    main()
