# ----------------------------------------------------------------------------
# test_windows.py  Visit extraction from sequencer traces
# ----------------------------------------------------------------------------
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from measure import windows  # noqa: E402

SUPPLY = 1.8
STEP = 1e-9


def build(program, length):
    """program: (start_ns, stop_ns, code, enable_from_ns, preset)."""
    times = np.arange(length) * STEP
    selects = [np.zeros(length) for _ in range(8)]
    enable = np.zeros(length)
    preset = np.zeros(length)
    for start, stop, code, enable_from, preset_on in program:
        span = slice(start, stop)
        selects[code][span] = SUPPLY
        if preset_on:
            preset[span] = SUPPLY
        if enable_from is not None:
            enable[enable_from:stop] = SUPPLY
    return times, selects, enable, preset


def test_visits_in_order_with_enable_times():
    program = [(10, 40, 7, None, True), (50, 200, 7, 90, False), (210, 300, 3, 250, False)]
    times, selects, enable, preset = build(program, 320)
    found = windows.visits(times, selects, enable, preset, SUPPLY)
    assert [visit["code"] for visit in found] == [7, 3]
    assert found[0]["enable_rise"] == pytest.approx(90e-9)
    assert found[0]["enable_fall"] == pytest.approx(200e-9)
    assert found[1]["start"] == pytest.approx(210e-9)
    assert found[1]["enable_rise"] == pytest.approx(250e-9)


def test_visit_without_enable():
    times, selects, enable, preset = build([(10, 50, 5, None, False), (60, 120, 2, 80, False)], 130)
    found = windows.visits(times, selects, enable, preset, SUPPLY)
    assert found[0]["code"] == 5 and found[0]["enable_rise"] is None
    assert found[1]["code"] == 2 and found[1]["enable_rise"] == pytest.approx(80e-9)


def test_codes_are_not_swapped():
    times, selects, enable, preset = build([(10, 50, 1, 20, False), (60, 100, 6, 70, False)], 110)
    found = windows.visits(times, selects, enable, preset, SUPPLY)
    assert [visit["code"] for visit in found] == [1, 6]


def test_overlapping_selects_fail():
    times, selects, enable, preset = build([(10, 50, 1, None, False), (45, 90, 2, None, False)], 100)
    with pytest.raises(ValueError):
        windows.visits(times, selects, enable, preset, SUPPLY)


def test_garbled_traces_fail():
    times, selects, enable, preset = build([(10, 50, 1, None, False)], 60)
    with pytest.raises(ValueError):
        windows.visits(times, selects[:7], enable, preset, SUPPLY)
    with pytest.raises(ValueError):
        windows.visits(times, selects, enable[:-1], preset, SUPPLY)
    enable[5] = np.nan
    with pytest.raises(ValueError):
        windows.visits(times, selects, enable, preset, SUPPLY)
