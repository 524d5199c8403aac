# ----------------------------------------------------------------------------
# history_post.py  Held windows and settling after the worst code history
# ----------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from measure import bias, codes, history, loop, phase, raw, windows  # noqa: E402

JUDGED = (3, 7)
FAILING_DEG = 180.0
FAILING_NS = 999.0


def fail_all(reason):
    print("history bench failed: %s" % reason)
    print("residual_max_deg = %g" % FAILING_DEG)
    print("settle_ns = %g" % FAILING_NS)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    supply = float(os.environ["SIGNOFF_VDD"])
    plot = raw.read(os.path.join(folder, "history.raw"))[0]
    time = plot["time"]
    if not bias.core_alive(raw.trace(plot, "xw.xbias.ns")[time > 0.2e-6]):
        fail_all("bias dead")
        return

    feedback = raw.trace(plot, "fb")
    reference = raw.trace(plot, "ref_p")
    try:
        visits = windows.visits(time, [raw.trace(plot, "sel%d" % code) for code in range(8)],
                                raw.trace(plot, "ota_en"), raw.trace(plot, "preset"), supply)
        done_at = loop.calibration_end(time, raw.trace(plot, "cal_done"), supply)
        amplitude, windows_of = loop.code_windows(time, feedback, reference, visits, done_at)
        edges = history.code_edges(time, [raw.trace(plot, "code%d" % bit) for bit in range(3)], supply)
    except ValueError as error:
        fail_all(str(error))
        return

    # code 3 is the lowest code with at least 200 mV on the bench PA's amplitudes
    figures = {}
    for code in JUDGED:
        if code not in amplitude:
            fail_all("code %d was never locked" % code)
            return
        print("fb_mv_code%d = %.2f" % (code, amplitude[code] * 1e3))
        for label, value in windows_of[code]:
            print("  code %d %-7s %+.3f deg" % (code, label, value))
        if {label for label, _ in windows_of[code]} != {"lock", "held", "revisit"}:
            fail_all("code %d has no revisit" % code)
            return
        figures[code] = codes.code_residual(value for _, value in windows_of[code])
        print("residual_code%d_deg = %.3f" % (code, figures[code]))
    if amplitude[JUDGED[0]] < codes.FEEDBACK_FLOOR_V:
        fail_all("code %d has less than 200 mV of feedback" % JUDGED[0])
        return

    def track_of(start, end):
        ends, values = phase.track(time, feedback, reference, loop.CARRIER_HZ, start, end)
        return ends, phase.wrap(values - loop.QUADRATURE_DEG)

    def held_of(rise):
        return loop.residual(time, feedback, reference, rise, loop.SETTLE_WINDOW)

    try:
        settles = history.settle_times(edges, visits, track_of, held_of)
    except ValueError as error:
        fail_all(str(error))
        return
    for code, edge, seconds in settles:
        print("  code %d from the CODE edge at %.1f ns settles in %.2f ns" % (code, edge * 1e9, seconds * 1e9))
    print("residual_max_deg = %.4f" % codes.worst(figures, JUDGED))
    print("settle_ns = %.3f" % (max(seconds for _, _, seconds in settles) * 1e9))


if __name__ == "__main__":
    main()
