# ----------------------------------------------------------------------------
# test_hold_measure.py  Known answers for the hold figures
# ----------------------------------------------------------------------------
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from measure import hold  # noqa: E402


def test_change_known_answer_both_signs():
    time = np.linspace(0, 20e-6, 2001)
    falling = 0.75 - 0.15e-3 * time / 20e-6
    rising = 0.30 + 0.4e-3 * time / 20e-6
    assert hold.change(time, falling, 0.0, 20e-6) == pytest.approx(0.15e-3, rel=1e-6)
    assert hold.change(time, rising, 0.0, 20e-6) == pytest.approx(0.4e-3, rel=1e-6)
    assert hold.change(time, rising, 5e-6, 15e-6) == pytest.approx(0.2e-3, rel=1e-6)


def test_phase_of_known_answer():
    assert hold.phase_of(2.5e-3, 400.0) == pytest.approx(1.0)
    with pytest.raises(ValueError):
        hold.phase_of(-1e-3, 400.0)
    with pytest.raises(ValueError):
        hold.phase_of(1e-3, 0.0)


def test_garbled_traces_fail():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError):
        hold.change(time, np.ones(10), 0.0, 1e-6)
    with pytest.raises(ValueError):
        hold.change(time, np.ones(11), 0.0, 2e-6)
    values = np.ones(11)
    values[4] = np.nan
    with pytest.raises(ValueError):
        hold.change(time, values, 0.0, 1e-6)
