# ----------------------------------------------------------------------------
# test_shifter_measure.py  Known answers for the shifter figures
# ----------------------------------------------------------------------------
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from measure import shifter  # noqa: E402

CENTRE = 0.525


def curve(full=54.0, width=0.08, sign=1.0, swing_db=0.0):
    control = np.round(np.arange(0.30, 0.7501, 0.025), 4)
    relative = 17.0 + sign * full * np.tanh((control - CENTRE) / width)
    amplitude = 0.5 * 10 ** (swing_db / 20 * np.abs(np.tanh((control - CENTRE) / width)))
    return control, relative, amplitude


def test_range_and_slope_known_answer():
    control, relative, amplitude = curve()
    values = shifter.figures(control, relative, amplitude, CENTRE)
    expected_range = 54.0 * math.tanh(0.225 / 0.08)
    assert values["range_deg"] == pytest.approx(expected_range, rel=1e-6)
    steepest = 54.0 * math.tanh(0.025 / 0.08) / 0.025
    assert values["slope_max_deg_per_v"] == pytest.approx(steepest, rel=1e-6)
    assert values["amp_var_db"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_amplitude_variation_either_sense(sign):
    control, relative, amplitude = curve(sign=sign, swing_db=2.0)
    values = shifter.figures(control, relative, amplitude, CENTRE)
    assert 1.5 < values["amp_var_db"] <= 2.0
    assert values["span_v"] > 0.1


def test_range_takes_the_smaller_side():
    control, relative, amplitude = curve()
    relative = np.where(control > CENTRE, relative * 0.8 + 17.0 * 0.2, relative)
    narrow = shifter.figures(control, relative, amplitude, CENTRE)["range_deg"]
    assert narrow == pytest.approx(0.8 * 54.0 * math.tanh(0.225 / 0.08), rel=1e-6)
    mirrored = shifter.figures(control, 34.0 - relative[::-1], amplitude[::-1], CENTRE)["range_deg"]
    assert mirrored == pytest.approx(narrow, rel=1e-6)


def test_short_range_fails_amplitude():
    control, relative, amplitude = curve(full=40.0)
    values = shifter.figures(control, relative, amplitude, CENTRE)
    assert values["range_deg"] < 45.0
    assert values["amp_var_db"] == shifter.FAILING_AMP_VAR_DB


def test_garbled_sweeps_fail():
    control, relative, amplitude = curve()
    with pytest.raises(ValueError):
        shifter.figures(control[::-1], relative, amplitude, CENTRE)
    with pytest.raises(ValueError):
        shifter.figures(control[2:], relative[2:], amplitude[2:], CENTRE)
    with pytest.raises(ValueError):
        shifter.figures(control, relative, amplitude, 0.9)
    amplitude[3] = 0.0
    with pytest.raises(ValueError):
        shifter.figures(control, relative, amplitude, CENTRE)


def test_plateaus_and_merge():
    time = np.linspace(0, 60e-9, 6001)
    control = np.where(time < 30e-9, 0.525, 0.55)
    found = shifter.plateaus(time, control, 10e-9)
    assert [round(level, 3) for _, level in found] == [0.525, 0.55]
    merged = shifter.merged([(0.55, 10.0, 0.4), (0.525, 179.0, 0.5), (0.525, -179.0, 0.3)])
    assert list(merged[0]) == [0.525, 0.55]
    assert abs(merged[1][0]) == pytest.approx(180.0, abs=1e-9)
    assert merged[2][0] == pytest.approx(0.4)
