# ----------------------------------------------------------------------------
# follower_post.py  Overshoot of the VCM and VPRE followers
# ----------------------------------------------------------------------------
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from measure import bias, raw  # noqa: E402

CARRIER_HZ     = 0.9e9
GRID_PER_CYCLE = 24
SETTLED_S      = 50e-9
MIN_STEP_V     = 1e-3

# current-step edges of follower.sp in each run: up, down, end
VCM_EDGES  = (200e-9, 500e-9, 800e-9)
VPRE_EDGES = (800e-9, 1100e-9, 1400e-9)
RUNS = {
    "carrier": {"vcm": VCM_EDGES},
    "preset":  {"vcm": VCM_EDGES, "vpre": VPRE_EDGES},
    "idle":    {"vcm": VCM_EDGES, "vpre": VPRE_EDGES},
}

FAILING = {
    "vcm_overshoot_pct":  100.0,
    "vpre_overshoot_pct": 100.0,
    "vcm_step_mv":        0.0,
    "vpre_step_mv":       0.0,
}


def difference(step_plot, reference_plot, node):
    """Step run less the reference run, averaged over each carrier cycle."""
    period = 1.0 / CARRIER_HZ
    times = (raw.trace(step_plot, "time"), raw.trace(reference_plot, "time"))
    start = max(times[0][0], times[1][0])
    stop = min(times[0][-1], times[1][-1])
    if stop - start < 2 * period:
        raise ValueError("the %s records do not overlap" % node)
    grid = np.arange(start, stop, period / GRID_PER_CYCLE)
    change = (np.interp(grid, times[0], raw.trace(step_plot, node))
              - np.interp(grid, times[1], raw.trace(reference_plot, node)))
    if not np.all(np.isfinite(change)):
        raise ValueError("the %s records are garbled" % node)
    window = np.ones(GRID_PER_CYCLE) / GRID_PER_CYCLE
    return grid[GRID_PER_CYCLE - 1:], np.convolve(change, window, mode="valid")


def mean_before(time, values, end):
    inside = (time > end - SETTLED_S) & (time <= end)
    if not np.any(inside):
        raise ValueError("no sample in the %g ns before %g ns" % (SETTLED_S * 1e9, end * 1e9))
    return float(np.mean(values[inside]))


def overshoot(time, values, edge, next_edge):
    """Step size (V) and overshoot (%) of the response to an edge.

    The overshoot is the largest fall against the step direction that
    follows any point between the two edges, so the slow charging of the
    board's FB capacitor, which keeps VCM creeping on, reads as none. A
    ringing response reads high by its first undershoot.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < 3 or not np.all(np.isfinite(values)):
        raise ValueError("response is empty or garbled")
    if not (time[0] < edge - SETTLED_S and edge < next_edge <= time[-1] + 1e-15):
        raise ValueError("edges lie outside the record")
    size = mean_before(time, values, next_edge) - mean_before(time, values, edge)
    if abs(size) < MIN_STEP_V:
        raise ValueError("step of %.3g mV is too small to judge" % (size * 1e3))
    track = np.sign(size) * values[(time > edge) & (time <= next_edge)]
    later_low = np.minimum.accumulate(track[::-1])[::-1]
    return size, float(np.max(track - later_low)) / abs(size) * 100.0


def worst(results):
    """Smallest step and largest overshoot over every edge."""
    if not results:
        raise ValueError("no step was measured")
    return min(abs(size) for size, _ in results), max(percent for _, percent in results)


def follower(folder, node):
    results = []
    for run, nodes in RUNS.items():
        if node not in nodes:
            continue
        step_plot = raw.read(os.path.join(folder, "follower_step_%s.raw" % run))[-1]
        reference_plot = raw.read(os.path.join(folder, "follower_ref_%s.raw" % run))[-1]
        time, values = difference(step_plot, reference_plot, node)
        up, down, end = nodes[node]
        for name, edge, next_edge in (("up", up, down), ("down", down, end)):
            size, percent = overshoot(time, values, edge, next_edge)
            print("%s_%s_%s_pct = %.4g" % (node, run, name, percent))
            results.append((size, percent))
    return worst(results)


def bias_alive(folder):
    plot = raw.read(os.path.join(folder, "follower_op.raw"))[0]
    current, ok = bias.alive(plot)
    print("bias_ua = %.4g" % (current * 1e6))
    print("vpre_v = %.4f" % float(raw.trace(plot, "vpre")[0]))
    return ok


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        if not bias_alive(folder):
            raise ValueError("the bias is dead")
        result = {}
        for node in ("vcm", "vpre"):
            size, percent = follower(folder, node)
            result["%s_overshoot_pct" % node] = percent
            result["%s_step_mv" % node] = size * 1e3
    except (OSError, ValueError, KeyError) as error:
        print("follower_post: %s" % error, file=sys.stderr)
        result = FAILING
    for name, value in result.items():
        print("%s = %.6g" % (name, value))


if __name__ == "__main__":
    main()
