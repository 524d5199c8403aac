# ----------------------------------------------------------------------------
# test_agreement.py  Known answers for the model windows and agreement
# ----------------------------------------------------------------------------
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from measure import agreement  # noqa: E402

SUPPLY = 1.8
PERIOD = 1 / agreement.CARRIER_HZ


# ---------------------------------------------------------------- window mean
def test_mean_of_a_ramp_is_its_midpoint():
    time = np.linspace(0, 1e-6, 20001)
    ramp = 2e7 * time
    cycles = 90
    end = 0.8e-6
    expected = 2e7 * (end - cycles * PERIOD / 2)
    assert agreement.mean_over(time, ramp, end, cycles) == pytest.approx(expected, abs=1e-6)


def test_mean_follows_the_window_end():
    time = np.linspace(0, 1e-6, 20001)
    step = np.where(time < 0.5e-6, -2.0, 4.0)
    assert agreement.mean_over(time, step, 0.45e-6, 9) == pytest.approx(-2.0)
    assert agreement.mean_over(time, step, 0.95e-6, 9) == pytest.approx(4.0)


def test_mean_rejects_bad_input():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(ValueError):
        agreement.mean_over(time, np.ones(101), 0.05e-6, 90)
    with pytest.raises(ValueError):
        agreement.mean_over(time, np.full(101, np.nan), 0.9e-6, 9)
    with pytest.raises(ValueError):
        agreement.mean_over(time, np.ones(100), 0.9e-6, 9)
    with pytest.raises(ValueError):
        agreement.mean_over(time, np.ones(101), 0.9e-6, 2.5)


# ---------------------------------------------------------------- time constant
@pytest.mark.parametrize("initial, final", [(-18.0, 0.5), (18.0, -0.5)])
def test_settling_time_of_an_exponential(initial, final):
    tau = 60e-9
    ends = np.arange(1, 400) * PERIOD
    track = final + (initial - final) * np.exp(-ends / tau)
    found = agreement.settling_time(ends, track, initial, final)
    assert found == pytest.approx(tau, abs=PERIOD)


def test_settling_time_fails_without_settling():
    ends = np.arange(1, 100) * PERIOD
    with pytest.raises(ValueError):
        agreement.settling_time(ends, np.full(99, -18.0), -18.0, 0.0)
    with pytest.raises(ValueError):
        agreement.settling_time([], [], -18.0, 0.0)
    with pytest.raises(ValueError):
        agreement.settling_time(ends, np.zeros(99), 0.0, 0.0)


# ---------------------------------------------------------------- record points
def visit(code, rise, fall):
    return {"code": code, "start": rise - 40e-9, "end": fall, "enable_rise": rise, "enable_fall": fall}


RECORD = [(3, 245e-9, 645e-9), (7, 705e-9, 1005e-9), (3, 1065e-9, 1365e-9), (7, 1425e-9, 1450e-9)]


def test_record_points():
    points = agreement.record_points([visit(*entry) for entry in RECORD])
    assert points["lock_start"] == 245e-9
    assert points["dwell"] == (645e-9, 90)
    assert points["held_3"] == (1065e-9, 18)
    assert points["revisit"] == (1365e-9, 90)
    assert points["held_7"] == (1425e-9, 18)
    assert len(points) == 5


def test_record_points_need_codes_3_7_3_7():
    swapped = [(7, 245e-9, 645e-9), (3, 705e-9, 1005e-9)] + RECORD[2:]
    with pytest.raises(ValueError):
        agreement.record_points([visit(*entry) for entry in swapped])
    with pytest.raises(ValueError):
        agreement.record_points([visit(*entry) for entry in RECORD[:3]])
    with pytest.raises(ValueError):
        agreement.record_points([visit(*entry) for entry in RECORD + [(3, 1500e-9, 1600e-9)]])


def test_record_points_need_every_enable_window():
    closed = RECORD[:3] + [(7, 1425e-9, 1425e-9)]
    with pytest.raises(ValueError):
        agreement.record_points([visit(*entry) for entry in closed])
    broken = [visit(*entry) for entry in RECORD]
    broken[3]["enable_fall"] = None
    with pytest.raises(ValueError):
        agreement.record_points(broken)


# ---------------------------------------------------------------- worst difference
def test_worst_difference_in_both_orders():
    transistors = {"tau": -5.0, "dwell": 0.2}
    assert agreement.worst_difference({"tau": -5.3, "dwell": 0.9}, transistors) == pytest.approx(0.7)
    assert agreement.worst_difference({"tau": -4.1, "dwell": 0.3}, transistors) == pytest.approx(0.9)


@pytest.mark.parametrize("first, second", [(0.35, -0.62), (-0.62, 0.35)])
def test_worst_difference_takes_either_held_point(first, second):
    transistors = {"dwell": 0.1, "held_3": 0.8, "held_7": -0.9}
    model = {"dwell": 0.1, "held_3": 0.8 + first, "held_7": -0.9 + second}
    assert agreement.worst_difference(model, transistors) == pytest.approx(0.62)


def test_worst_difference_needs_the_same_points():
    with pytest.raises(ValueError):
        agreement.worst_difference({"tau": 1.0}, {"dwell": 1.0})
    with pytest.raises(ValueError):
        agreement.worst_difference({}, {})
    with pytest.raises(ValueError):
        agreement.worst_difference({"tau": math.nan}, {"tau": 0.0})


# ---------------------------------------------------------------- loop windows of a model run
def calibration(residual_of, amplitude_of, revisits=(3, 7, 4, 5, 6)):
    """Logic traces of a calibration of codes 7 to 0 and some revisits."""
    step = 1e-9
    time = np.arange(0, 8e-6, step)
    selects = [np.zeros_like(time) for _ in range(8)]
    enable = np.zeros_like(time)
    preset = np.zeros_like(time)
    done = np.zeros_like(time)
    residual = np.zeros_like(time)
    amplitude = np.zeros_like(time)
    start = 100e-9
    order = list(range(7, -1, -1)) + list(revisits)
    for index, code in enumerate(order):
        span = (time >= start) & (time < start + 400e-9)
        selects[code][span] = SUPPLY
        enable[(time >= start + 40e-9) & (time < start + 380e-9)] = SUPPLY
        # the held value runs one sample past the enable rise, so the
        # interpolated window edge sees no part of the dwell
        held = (time >= start) & (time <= start + 41e-9)
        dwell = (time > start + 41e-9) & (time < start + 400e-9)
        residual[held] = residual_of(code, "held")
        residual[dwell] = residual_of(code, "lock" if index < 8 else "revisit")
        amplitude[span] = amplitude_of(code)
        if index == 7:
            done[time >= start + 400e-9] = SUPPLY
        start += 420e-9
    return time, residual, amplitude, selects, enable, preset, done


def test_residual_max_judges_codes_above_the_floor():
    windows = {(3, "revisit"): -2.5, (7, "held"): 1.2, (1, "lock"): 9.0}
    time, residual, amplitude, selects, enable, preset, done = calibration(
        lambda code, label: windows.get((code, label), 0.1),
        lambda code: 0.06 * (code + 1))
    amplitudes, found = agreement.loop_residuals(time, residual, amplitude, selects, enable,
                                                 preset, done, SUPPLY)
    assert amplitudes[3] == pytest.approx(0.24)
    worst, qualifying = agreement.residual_max(amplitudes, found)
    assert qualifying == [3, 4, 5, 6, 7]
    assert worst == pytest.approx(2.5)


def test_residual_max_picks_the_larger_of_two_codes():
    for first, second in ((1.7, 2.9), (2.9, 1.7)):
        windows = {(3, "held"): first, (7, "held"): -second}
        time, residual, amplitude, selects, enable, preset, done = calibration(
            lambda code, label: windows.get((code, label), 0.0),
            lambda code: 0.06 * (code + 1))
        amplitudes, found = agreement.loop_residuals(time, residual, amplitude, selects, enable,
                                                     preset, done, SUPPLY)
        worst, _ = agreement.residual_max(amplitudes, found)
        assert worst == pytest.approx(2.9)


def test_residual_max_fails_without_a_revisit():
    time, residual, amplitude, selects, enable, preset, done = calibration(
        lambda code, label: 0.0, lambda code: 0.06 * (code + 1), revisits=(3, 7, 4, 5))
    amplitudes, found = agreement.loop_residuals(time, residual, amplitude, selects, enable,
                                                 preset, done, SUPPLY)
    with pytest.raises(ValueError):
        agreement.residual_max(amplitudes, found)


def test_loop_residuals_fail_without_calibration():
    time, residual, amplitude, selects, enable, preset, done = calibration(
        lambda code, label: 0.0, lambda code: 0.3)
    with pytest.raises(ValueError):
        agreement.loop_residuals(time, residual, amplitude, selects, enable, preset,
                                 0 * done, SUPPLY)
