# ----------------------------------------------------------------------------
# precharge_post.py  Precharge follower overshoot, settling and select step
# ----------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.dirname(__file__))
import follower_post  # noqa: E402
from measure import bias, precharge, raw  # noqa: E402

# input step edges of precharge.sp: up, down, end of record
STEP_EDGES = (100e-9, 200e-9, 300e-9)
# precharge runs: precharge rises, release, just before the select, settled
PRECHARGE_START = 120.5e-9
RELEASE = 160.5e-9
SELECT = 179.5e-9
SELECT_SETTLED = 290e-9
# one degree at the shifter's centre gain
BAND_V = 2.5e-3

FAILING = {
    "overshoot_pct":  100.0,
    "settle_ns":      999.0,
    "offset_mv":      99.0,
    "entry_step_mv":  99.0,
}


def plot_of(folder, name):
    plot = raw.read(os.path.join(folder, "precharge_%s.raw" % name))[-1]
    if not bias.core_alive(raw.trace(plot, "xbias.ns")):
        raise ValueError("the bias is dead in the %s run" % name)
    return plot


def stability(folder):
    worst = 0.0
    up, down, end = STEP_EDGES
    for level in ("low", "high"):
        plot = plot_of(folder, "step_" + level)
        time, ctrl = raw.trace(plot, "time"), raw.trace(plot, "ctrl")
        for name, edge, next_edge in (("up", up, down), ("down", down, end)):
            _, percent = follower_post.overshoot(time, ctrl, edge, next_edge)
            print("overshoot_%s_%s_pct = %.4g" % (level, name, percent))
            worst = max(worst, percent)
    return worst


def transfers(folder):
    settle, offset, step = 0.0, 0.0, 0.0
    for direction in ("rise", "fall"):
        plot = plot_of(folder, direction)
        time = raw.trace(plot, "time")
        ctrl, bus, entry = raw.trace(plot, "ctrl"), raw.trace(plot, "bus"), raw.trace(plot, "entry7")
        duration = precharge.settle_time(time, ctrl, PRECHARGE_START, RELEASE, BAND_V)
        error, change = precharge.select_step(time, entry, bus, SELECT, SELECT_SETTLED)
        print("settle_%s_ns = %.4g" % (direction, duration * 1e9))
        print("offset_%s_mv = %.4g" % (direction, error * 1e3))
        print("entry_step_%s_mv = %.4g" % (direction, change * 1e3))
        settle = max(settle, duration)
        offset = max(offset, abs(error))
        step = max(step, abs(change))
    return settle, offset, step


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        result = {"overshoot_pct": stability(folder)}
        settle, offset, step = transfers(folder)
        result.update({"settle_ns": settle * 1e9, "offset_mv": offset * 1e3, "entry_step_mv": step * 1e3})
    except (OSError, ValueError, KeyError, IndexError) as error:
        print("precharge_post: %s" % error, file=sys.stderr)
        result = FAILING
    for name, value in result.items():
        print("%s = %.6g" % (name, value))


if __name__ == "__main__":
    main()
