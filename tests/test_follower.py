# ----------------------------------------------------------------------------
# test_follower.py  Known answers for the follower overshoot figures
# ----------------------------------------------------------------------------
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import follower_post  # noqa: E402
from measure import raw  # noqa: E402

EDGE = 200e-9
NEXT = 500e-9


def second_order(damping, size=0.015, natural_hz=20e6, creep=0.0):
    """Step response of a second-order follower, with an optional slow ramp."""
    time = np.linspace(0.0, NEXT, 60001)
    omega = 2 * math.pi * natural_hz
    after = np.clip(time - EDGE, 0.0, None)
    if damping < 1:
        damped = omega * math.sqrt(1 - damping ** 2)
        shape = 1 - np.exp(-damping * omega * after) * (
            np.cos(damped * after) + damping / math.sqrt(1 - damping ** 2) * np.sin(damped * after))
    else:
        shape = 1 - np.exp(-omega * after) * (1 + omega * after)
    return time, size * shape + creep * after


def ringing_answer(damping):
    """Overshoot plus first undershoot of a second-order step, in percent."""
    peak = math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2))
    return (peak + peak ** 2) * 100.0


# ---------------------------------------------------------------- overshoot
@pytest.mark.parametrize("damping", [0.3, 0.5, 0.7])
def test_overshoot_known_answer(damping):
    time, values = second_order(damping)
    size, percent = follower_post.overshoot(time, values, EDGE, NEXT)
    assert size == pytest.approx(0.015, rel=1e-3)
    assert percent == pytest.approx(ringing_answer(damping), rel=0.01)


def test_overshoot_of_a_falling_step():
    time, values = second_order(0.5, size=-0.015)
    size, percent = follower_post.overshoot(time, values + 0.4, EDGE, NEXT)
    assert size == pytest.approx(-0.015, rel=1e-3)
    assert percent == pytest.approx(ringing_answer(0.5), rel=0.01)


def test_overshoot_ignores_slow_creep():
    time, values = second_order(1.0, creep=2e4)
    size, percent = follower_post.overshoot(time, values, EDGE, NEXT)
    assert size > 0.015
    assert percent == pytest.approx(0.0, abs=1e-9)


def test_overshoot_rejects_garbled_input():
    time, values = second_order(0.5)
    values[30000] = np.nan
    with pytest.raises(ValueError):
        follower_post.overshoot(time, values, EDGE, NEXT)
    with pytest.raises(ValueError):
        follower_post.overshoot(time[:2], values[:2], EDGE, NEXT)
    with pytest.raises(ValueError):
        follower_post.overshoot(time, second_order(0.5)[1], EDGE, 2 * NEXT)
    with pytest.raises(ValueError):
        follower_post.overshoot(time, np.zeros_like(time), EDGE, NEXT)


def test_worst_in_either_order():
    low, high = (0.015, 3.0), (-0.012, 25.0)
    assert follower_post.worst([low, high]) == (pytest.approx(0.012), 25.0)
    assert follower_post.worst([high, low]) == (pytest.approx(0.012), 25.0)
    with pytest.raises(ValueError):
        follower_post.worst([])


# ---------------------------------------------------------------- step less reference
def test_difference_removes_the_carrier():
    time, step = second_order(0.5)
    ripple = 0.02 * np.cos(2 * math.pi * follower_post.CARRIER_HZ * time)
    coarse = np.linspace(0.0, NEXT, 45001)
    reference = {"time": coarse, "v(vcm)": 0.4 + 0.02 * np.cos(2 * math.pi * follower_post.CARRIER_HZ * coarse)}
    stepped = {"time": time, "v(vcm)": 0.4 + ripple + step}
    grid, change = follower_post.difference(stepped, reference, "vcm")
    late = grid > NEXT - 50e-9
    assert np.mean(change[late]) == pytest.approx(0.015, rel=0.01)
    assert np.max(np.abs(change[grid < EDGE])) < 1e-4


def test_difference_missing_node():
    time, step = second_order(0.5)
    with pytest.raises(raw.RawError):
        follower_post.difference({"time": time, "v(vcm)": step}, {"time": time, "v(vpre)": step}, "vcm")


# ---------------------------------------------------------------- failing figures
def run_main(monkeypatch, capsys, plots):
    def read(path):
        name = os.path.basename(path)
        if name not in plots:
            raise OSError("no file %s" % name)
        return [plots[name]]
    monkeypatch.setattr(follower_post.raw, "read", read)
    monkeypatch.setenv("SIGNOFF_DIR", "unused")
    follower_post.main()
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        printed[name] = float(value)
    return printed


def operating_point(current):
    return {"i(vib)": np.array([current]), "vref": np.array([0.525]),
            "vcm": np.array([0.40]), "vpre": np.array([0.53])}


def test_dead_bias_prints_failing_figures(monkeypatch, capsys):
    printed = run_main(monkeypatch, capsys, {"follower_op.raw": operating_point(1e-9)})
    assert printed["vcm_overshoot_pct"] == follower_post.FAILING["vcm_overshoot_pct"]
    assert printed["vpre_overshoot_pct"] == follower_post.FAILING["vpre_overshoot_pct"]


def test_missing_run_prints_failing_figures(monkeypatch, capsys):
    printed = run_main(monkeypatch, capsys, {"follower_op.raw": operating_point(10e-6)})
    assert printed["vcm_overshoot_pct"] == 100.0
    assert printed["vpre_overshoot_pct"] == 100.0


def edge_response(time, edge, damping, size, natural_hz=20e6):
    omega = 2 * math.pi * natural_hz
    damped = omega * math.sqrt(1 - damping ** 2)
    after = np.clip(time - edge, 0.0, None)
    shape = 1 - np.exp(-damping * omega * after) * (
        np.cos(damped * after) + damping / math.sqrt(1 - damping ** 2) * np.sin(damped * after))
    return size * shape


def pulse(time, edges, damping, size):
    up, down, _ = edges
    return edge_response(time, up, damping, size) - edge_response(time, down, damping, size)


def test_figures_of_each_follower(monkeypatch, capsys):
    time = np.linspace(0.0, 1.41e-6, 150001)
    plots = {"follower_op.raw": operating_point(10e-6)}
    for run in follower_post.RUNS:
        plots["follower_ref_%s.raw" % run] = {"time": time, "v(vcm)": np.full_like(time, 0.4),
                                              "v(vpre)": np.full_like(time, 0.53)}
        plots["follower_step_%s.raw" % run] = {
            "time": time,
            "v(vcm)": 0.4 + pulse(time, follower_post.VCM_EDGES, 0.7, 0.014),
            "v(vpre)": 0.53 + pulse(time, follower_post.VPRE_EDGES, 0.4, 0.016),
        }
    printed = run_main(monkeypatch, capsys, plots)
    assert printed["vcm_overshoot_pct"] == pytest.approx(ringing_answer(0.7), rel=0.02)
    assert printed["vpre_overshoot_pct"] == pytest.approx(ringing_answer(0.4), rel=0.02)
    assert printed["vcm_step_mv"] == pytest.approx(14.0, rel=0.01)
    assert printed["vpre_step_mv"] == pytest.approx(16.0, rel=0.01)
