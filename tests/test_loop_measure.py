# ----------------------------------------------------------------------------
# test_loop_measure.py  Residual windows and code-change excursion
# ----------------------------------------------------------------------------
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from measure import loop  # noqa: E402

PERIOD = 1.0 / loop.CARRIER_HZ
STEP = PERIOD / 64


def record(pieces, length, amplitudes=None):
    """FB and REF_P with FB at -90 deg plus an offset per (start, offset) piece."""
    time = np.arange(int(round(length / STEP))) * STEP
    offset = np.zeros_like(time)
    size = np.ones_like(time)
    for start, value in pieces:
        offset[time >= start] = value
    for start, value in (amplitudes or []):
        size[time >= start] = value
    angle = 2 * np.pi * loop.CARRIER_HZ * time
    feedback = size * np.cos(angle + np.radians(loop.QUADRATURE_DEG + offset))
    reference = np.cos(angle)
    return time, feedback, reference


def visit(code, start, rise, fall):
    return {"code": code, "start": start, "end": fall, "enable_rise": rise, "enable_fall": fall}


# ---------------------------------------------------------------- residual
@pytest.mark.parametrize("offset", [2.5, -2.5])
def test_residual_known_answer_and_sign(offset):
    time, feedback, reference = record([(0.0, offset)], 200e-9)
    assert loop.residual(time, feedback, reference, 150e-9, loop.DWELL_WINDOW) == pytest.approx(offset, abs=1e-3)


def test_residual_window_too_short_or_outside_fails():
    time, feedback, reference = record([(0.0, 0.0)], 200e-9)
    with pytest.raises(ValueError):
        loop.residual(time, feedback, reference, 150e-9, 0.5e-9)
    with pytest.raises(ValueError):
        loop.residual(time, feedback, reference, 50e-9, loop.DWELL_WINDOW)


# ---------------------------------------------------------------- calibration end
def test_calibration_end_known_answer():
    time = np.arange(100) * 1e-9
    done = np.where(time >= 40e-9, 1.8, 0.0)
    assert loop.calibration_end(time, done, 1.8) == pytest.approx(40e-9)


def test_calibration_never_finished_fails():
    time = np.arange(100) * 1e-9
    with pytest.raises(ValueError):
        loop.calibration_end(time, np.zeros(100), 1.8)
    with pytest.raises(ValueError):
        loop.calibration_end(time, np.zeros(50), 1.8)


# ---------------------------------------------------------------- code windows
def lock_and_revisit():
    # code 2 locks at +4 deg with 0.3 V, code 5 at -1 deg with 0.15 V, then
    # code 2 is held at -3 deg and refreshed to +0.5 deg
    pieces = [(0.0, 4.0), (150e-9, -1.0), (300e-9, -3.0), (350e-9, 0.5)]
    time, feedback, reference = record(pieces, 500e-9, [(0.0, 0.3), (150e-9, 0.15), (300e-9, 0.3)])
    visits = [visit(2, 0.0, 20e-9, 140e-9), visit(5, 150e-9, 170e-9, 290e-9),
              visit(2, 300e-9, 340e-9, 460e-9)]
    return time, feedback, reference, visits


def test_code_windows_known_answer():
    time, feedback, reference, visits = lock_and_revisit()
    amplitudes, found = loop.code_windows(time, feedback, reference, visits, 295e-9)
    assert amplitudes[2] == pytest.approx(0.3, rel=5e-3)
    assert amplitudes[5] == pytest.approx(0.15, rel=5e-3)
    assert [label for label, _ in found[2]] == ["lock", "held", "revisit"]
    values = [value for _, value in found[2]]
    assert values == pytest.approx([4.0, -3.0, 0.5], abs=1e-3)
    assert [value for _, value in found[5]] == pytest.approx([-1.0], abs=1e-3)
    assert found[0] == [] and set(found) == set(range(8))


def test_code_windows_skip_visit_without_enable():
    time, feedback, reference, visits = lock_and_revisit()
    visits[2]["enable_rise"] = None
    _, found = loop.code_windows(time, feedback, reference, visits, 295e-9)
    assert [label for label, _ in found[2]] == ["lock"]


def test_code_locked_twice_fails():
    time, feedback, reference, visits = lock_and_revisit()
    with pytest.raises(ValueError):
        loop.code_windows(time, feedback, reference, visits, 480e-9)


def test_code_windows_garbled_trace_fails():
    time, feedback, reference, visits = lock_and_revisit()
    feedback[100] = np.nan
    with pytest.raises(ValueError):
        loop.code_windows(time, feedback, reference, visits, 295e-9)


# ---------------------------------------------------------------- excursion after a change
def test_excursion_known_answer():
    ends = 100e-9 + np.arange(1, 21) * 1e-9
    residuals = np.full(20, 0.4)
    residuals[:3] = [9.0, 4.0, 1.6]
    peak, duration = loop.excursion(ends, residuals, 100e-9, before=-0.5, held=0.4)
    assert peak == pytest.approx(9.5)
    assert duration == pytest.approx(3e-9)


def test_excursion_sign_and_largest_magnitude():
    ends = 100e-9 + np.arange(1, 11) * 1e-9
    residuals = np.array([-7.0, 5.0, 0.0, 0, 0, 0, 0, 0, 0, 0])
    assert loop.excursion(ends, residuals, 100e-9, 0.0, 0.0)[0] == pytest.approx(-7.0)
    assert loop.excursion(ends, -residuals, 100e-9, 0.0, 0.0)[0] == pytest.approx(7.0)
    assert loop.excursion(ends, residuals[::-1].copy(), 100e-9, 0.0, 0.0)[0] == pytest.approx(-7.0)


def test_excursion_inside_band_and_never_settled():
    ends = 100e-9 + np.arange(1, 11) * 1e-9
    assert loop.excursion(ends, np.full(10, 0.5), 100e-9, 0.0, 0.0)[1] == 0.0
    residuals = np.zeros(10)
    residuals[-1] = 2.0
    assert loop.excursion(ends, residuals, 100e-9, 0.0, 0.0)[1] is None


def test_excursion_garbled_input_fails():
    ends = 100e-9 + np.arange(1, 11) * 1e-9
    with pytest.raises(ValueError):
        loop.excursion(ends, np.zeros(9), 100e-9, 0.0, 0.0)
    with pytest.raises(ValueError):
        loop.excursion([], [], 100e-9, 0.0, 0.0)
    with pytest.raises(ValueError):
        loop.excursion(ends, np.full(10, np.nan), 100e-9, 0.0, 0.0)
    with pytest.raises(ValueError):
        loop.excursion(ends, np.zeros(10), 105e-9, 0.0, 0.0)


# ---------------------------------------------------------------- largest magnitude
def test_largest_keeps_sign_in_either_order():
    assert loop.largest([0.5, -2.0, 1.5]) == pytest.approx(-2.0)
    assert loop.largest([1.5, -2.0, 0.5][::-1]) == pytest.approx(-2.0)
    assert loop.largest([-1.0, 3.0]) == pytest.approx(3.0)
    assert loop.largest([3.0, -1.0]) == pytest.approx(3.0)


def test_largest_of_nothing_fails():
    with pytest.raises(ValueError):
        loop.largest([])
    with pytest.raises(ValueError):
        loop.largest([1.0, np.nan])
