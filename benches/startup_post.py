# ----------------------------------------------------------------------------
# startup_post.py  Start-up time of the bias from two ramps
# ----------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from measure import bias, raw, step  # noqa: E402

FAILING_US = 1000.0


def main():
    folder = os.environ["SIGNOFF_DIR"]
    supply = float(os.environ["SIGNOFF_VDD"])
    healthy = raw.trace(raw.read(os.path.join(folder, "healthy.raw"))[0], "xbias.ns")[0]
    print("healthy_ref_mv = %.3f" % (healthy * 1e3))
    if not bias.core_alive([healthy]):
        print("bias dead at full supply: v(ns) %.1f mV" % (healthy * 1e3))
        print("time_us = %g" % FAILING_US)
        return
    times = []
    for name, settled_at in (("fast", 0.9), ("slow", 1.0)):
        plot = raw.read(os.path.join(folder, name + ".raw"))[0]
        time = plot["time"]
        supply_trace = raw.trace(plot, "vdd")
        reached = time[supply_trace >= settled_at * supply * (1 - 1e-6)]
        if reached.size == 0:
            raise SystemExit("%s ramp never reaches its supply" % name)
        elapsed = step.time_to_band(time, raw.trace(plot, "xbias.ns"), healthy, 0.05, reached[0])
        if elapsed is None:
            print("%s ramp: reference never within 5%% of its healthy value" % name)
            elapsed = FAILING_US * 1e-6
        print("%s_us = %.4f" % (name, elapsed * 1e6))
        times.append(elapsed * 1e6)
    print("time_us = %.4f" % max(times))


if __name__ == "__main__":
    main()
