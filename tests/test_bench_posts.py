# ----------------------------------------------------------------------------
# test_bench_posts.py  Known answers for the offset and window figures
# ----------------------------------------------------------------------------
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import offset_post  # noqa: E402
import window_post  # noqa: E402


def point(relative, detector_per_deg=3e-3, gm=30e-6, null=-89.0):
    detector = detector_per_deg * (relative - null)
    return {"relative": relative, "amplitude": 0.2, "detector": detector, "current": gm * detector}


@pytest.mark.parametrize("null,within", [(-89.0, 1), (-92.5, 0)])
def test_offset_null_known_answer(null, within):
    figures = offset_post.figures(point(-94.0, null=null), point(-86.0, null=null))
    assert figures["offset_deg"] == pytest.approx(abs(null + 90.0), abs=1e-9)
    assert figures["null_deg"] == pytest.approx(null + 90.0, abs=1e-9)
    assert figures["within_2deg"] == within
    assert figures["gain_mv_per_deg"] == pytest.approx(3.0)
    assert figures["gm_us"] == pytest.approx(30.0)


def test_offset_points_in_either_order():
    early, late = point(-94.0), point(-86.0)
    assert offset_post.figures(early, late)["offset_deg"] == pytest.approx(
        offset_post.figures(late, early)["offset_deg"])


def test_offset_equal_points_fail():
    with pytest.raises(ValueError):
        offset_post.figures(point(-90.0), point(-90.0))


def test_enable_charge_known_answer():
    time = np.linspace(0, 100e-9, 10001)
    current = 1e-6 + np.where((time > 20e-9) & (time < 30e-9), 2e-6, 0.0)
    charge = window_post.interval_charge(time, current, 10e-9, 60e-9, 1e-6)
    assert charge == pytest.approx(20e-15, rel=0.01)
    assert window_post.interval_charge(time, -current, 10e-9, 60e-9, -1e-6) == pytest.approx(-20e-15, rel=0.01)


# ---------------------------------------------------------------- bias check
def op_plot(current, vref=0.525, vcm=0.40):
    return {"i(vib)": np.array([current]), "vref": np.array([vref]), "vcm": np.array([vcm])}


def test_bias_alive_known_answer():
    from measure import bias
    assert bias.alive(op_plot(10e-6)) == (pytest.approx(10e-6), True)
    assert bias.alive(op_plot(1e-9))[1] is False
    assert bias.alive(op_plot(10e-6, vref=0.30))[1] is False
    assert bias.alive(op_plot(10e-6, vcm=0.60))[1] is False


def test_bias_alive_missing_trace():
    from measure import bias, raw
    with pytest.raises(raw.RawError):
        bias.alive({"i(vib)": np.array([10e-6]), "vref": np.array([0.525])})


def test_core_alive_floor():
    from measure import bias
    assert bias.core_alive([0.030]) is True
    assert bias.core_alive([0.020]) is False
    assert bias.core_alive([0.030, 0.010]) is False
    assert bias.core_alive([0.010, 0.030]) is False


def test_core_alive_empty_trace():
    from measure import bias
    with pytest.raises(ValueError):
        bias.core_alive([])
