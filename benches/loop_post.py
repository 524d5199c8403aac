# ----------------------------------------------------------------------------
# loop_post.py  Residual phase of every code and supply current
# ----------------------------------------------------------------------------
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from measure import bias, codes, loop, raw, windows  # noqa: E402

FAILING_DEG = 180.0
FAILING_MA = 99.0


def fail_all(reason):
    print("loop bench failed: %s" % reason)
    for name in ("residual_low_deg", "residual_full_deg", "residual_max_deg"):
        print("%s = %g" % (name, FAILING_DEG))
    print("idd_ma = %g" % FAILING_MA)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    supply = float(os.environ["SIGNOFF_VDD"])
    plot = raw.read(os.path.join(folder, "loop.raw"))[0]
    time = plot["time"]
    core = raw.trace(plot, "xw.xbias.ns")
    print("reference_mv = %.3f" % (core[0] * 1e3))
    if not bias.core_alive(core[:1]) or not bias.core_alive(core[time > 1e-6]):
        fail_all("bias dead")
        return

    feedback = raw.trace(plot, "fb")
    reference = raw.trace(plot, "ref_p")
    selects = [raw.trace(plot, "sel%d" % index) for index in range(8)]
    visits = windows.visits(time, selects, raw.trace(plot, "ota_en"),
                            raw.trace(plot, "preset"), supply)
    try:
        done_at = loop.calibration_end(time, raw.trace(plot, "cal_done"), supply)
    except ValueError as error:
        fail_all(str(error))
        return

    try:
        amplitude, windows_of = loop.code_windows(time, feedback, reference, visits, done_at)
    except ValueError as error:
        raise SystemExit(str(error))

    missing = [code for code in range(8) if code not in amplitude]
    if missing:
        fail_all("codes %s were never locked" % missing)
        return
    for code in range(8):
        print("fb_mv_code%d = %.2f" % (code, amplitude[code] * 1e3))
        for label, value in windows_of[code]:
            print("  code %d %-7s %+.3f deg" % (code, label, value))
        print("residual_code%d_deg = %.3f" % (code, codes.code_residual(value for _, value in windows_of[code])))

    low = codes.lowest_qualifying(amplitude)
    qualifying = [code for code in range(8) if amplitude[code] >= codes.FEEDBACK_FLOOR_V]
    figures = {}
    for code in qualifying:
        labels = {label for label, _ in windows_of[code]}
        if labels != {"lock", "held", "revisit"}:
            print("code %d has no revisit, so its figure fails" % code)
            figures[code] = FAILING_DEG
            continue
        figures[code] = codes.code_residual(value for _, value in windows_of[code])
    print("low_code = %d" % low)
    print("residual_low_deg = %.4f" % figures[low])
    print("residual_full_deg = %.4f" % figures.get(7, FAILING_DEG))
    print("residual_max_deg = %.4f" % codes.worst(figures, qualifying))

    last = time >= time[-1] - 1e-6
    current = -raw.trace(plot, "i(vdd)")
    print("idd_ma = %.4f" % (np.trapezoid(current[last], time[last]) / (time[last][-1] - time[last][0]) * 1e3))


if __name__ == "__main__":
    main()
