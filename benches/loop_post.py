# ----------------------------------------------------------------------------
# loop_post.py  Residual phase of every code and supply current
# ----------------------------------------------------------------------------
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from measure import bias, codes, phase, raw, windows  # noqa: E402

CARRIER_HZ = 0.9e9
# the loop locks where FB lags REF_P by a quarter cycle
QUADRATURE_DEG = -90.0
DWELL_WINDOW = 100e-9
SETTLE_WINDOW = 20e-9
FAILING_DEG = 180.0
FAILING_MA = 99.0


def whole_cycles(length):
    return int(np.floor(length * CARRIER_HZ + 1e-6))


def residual(time, feedback, reference, end, length):
    cycles = whole_cycles(length)
    if cycles < 1:
        raise ValueError("window shorter than one carrier cycle")
    relative = phase.relative(time, feedback, reference, CARRIER_HZ, end, cycles)
    return phase.wrap(relative - QUADRATURE_DEG)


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
    done = raw.trace(plot, "cal_done") > supply / 2
    if not np.any(done):
        fail_all("calibration never finished")
        return
    done_at = time[np.argmax(done)]

    amplitude = {}
    windows_of = {code: [] for code in range(8)}
    for visit in visits:
        code = visit["code"]
        rise, fall = visit["enable_rise"], visit["enable_fall"]
        if rise is None or fall is None:
            continue
        if visit["start"] < done_at:
            if code in amplitude:
                raise SystemExit("code %d was locked twice in calibration" % code)
            amplitude[code], _ = phase.fundamental(time, feedback, CARRIER_HZ, fall,
                                                   whole_cycles(DWELL_WINDOW))
            windows_of[code].append(("lock", residual(time, feedback, reference, fall, DWELL_WINDOW)))
        else:
            windows_of[code].append(("held", residual(time, feedback, reference, rise, SETTLE_WINDOW)))
            length = min(DWELL_WINDOW, fall - rise)
            windows_of[code].append(("revisit", residual(time, feedback, reference, fall, length)))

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
