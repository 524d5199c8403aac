# ----------------------------------------------------------------------------
# test_sequence.py  Known answers for the sequencer timing checks
# ----------------------------------------------------------------------------
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from measure import sequence  # noqa: E402

SUPPLY = 1.8
PERIOD = 20e-9


def schedule(requests=(5, 2), refresh=sequence.MIN_REFRESH_CYCLES, tail=40):
    """Per-cycle outputs of a correct calibration followed by some requests."""
    cycles = []

    def emit(entry, preset=False, enable=False, done=False, count=1):
        for _ in range(count):
            cycles.append((entry, preset, enable, done))

    emit(-1, count=3)
    for entry in range(8):
        emit(entry, preset=True, count=sequence.PRESET_CYCLES)
        emit(-1)
    for entry in range(7, -1, -1):
        emit(entry, count=sequence.SETTLE_CYCLES)
        emit(entry, enable=True, count=sequence.LOCK_CYCLES)
        emit(-1, done=entry == 0)
    for index, entry in enumerate(requests):
        emit(entry, done=True, count=sequence.SETTLE_CYCLES)
        emit(entry, enable=True, done=True, count=refresh if index < len(requests) - 1 else tail)
        if index < len(requests) - 1:
            emit(-1, done=True)
    entry, preset, enable, done = (np.array(column) for column in zip(*cycles))
    select = np.array([entry == k for k in range(8)])
    code = np.where(entry >= 0, entry, 0)
    return {"sel": select, "preset": preset, "ota_en": enable, "cal_done": done, "code": code}


def test_correct_schedule_passes():
    assert sequence.check(schedule(), [5, 2]) == []


def test_enable_through_a_break_is_caught():
    state = schedule()
    breaks = np.nonzero((state["sel"].sum(axis=0) == 0) & state["cal_done"])[0]
    state["ota_en"][breaks[0]] = True
    failures = sequence.check(state, [5, 2])
    assert len(failures) == 1 and "no entry selected" in failures[0]


def test_enable_before_settling_is_caught():
    state = schedule()
    first = int(np.argmax(state["ota_en"]))
    state["ota_en"][first - 1] = True
    failures = sequence.check(state, [5, 2])
    assert "before SEL7 settled" in failures[0]
    assert failures[1] == "lock of code 7 had OTA_EN high for 21 cycles"


def test_missing_break_is_caught():
    state = schedule()
    breaks = np.nonzero((state["sel"].sum(axis=0) == 0) & state["cal_done"])[0]
    state["sel"][5, breaks[0]] = True
    state["code"][breaks[0]] = 5
    failures = sequence.check(state, [5, 2])
    assert any("no break" in failure for failure in failures)


def test_short_refresh_is_caught():
    state = schedule(refresh=sequence.MIN_REFRESH_CYCLES - 1)
    failures = sequence.check(state, [5, 2])
    assert failures == ["code 5 left after 14 refresh cycles"]


def test_two_selects_and_a_wrong_code_are_caught():
    state = schedule()
    lock = int(np.argmax(state["ota_en"]))
    state["sel"][1, lock] = True
    state["code"][lock + 5] = 6
    failures = sequence.check(state, [5, 2])
    assert any("2 selects high" in failure for failure in failures)
    assert any("CODE 6" in failure for failure in failures)


def test_calibration_order_is_checked():
    state = schedule()
    swapped = state["sel"].copy()
    swapped[[6, 7]] = swapped[[7, 6]]
    state["sel"] = swapped
    state["code"] = np.where(swapped.any(axis=0), np.argmax(swapped, axis=0), 0)
    failures = sequence.check(state, [5, 2])
    assert any("presets in order" in failure for failure in failures)
    assert any("locks in order" in failure for failure in failures)


def test_unserved_request_is_caught():
    assert sequence.check(schedule(), [5, 3]) == ["last request 3 not served, code 2 held"]


def test_unequal_traces_raise():
    state = schedule()
    state["ota_en"] = state["ota_en"][:-1]
    with pytest.raises(ValueError):
        sequence.check(state)


# ---------------------------------------------------------------- sampling
def test_per_cycle_samples_mid_cycle():
    time = np.linspace(0, 100e-9, 1001)
    clock_edge = 5e-9
    trace = np.where((time > 25.2e-9) & (time < 45.2e-9), SUPPLY, 0.0)
    levels = sequence.per_cycle(time, trace, clock_edge, PERIOD, SUPPLY / 2)
    assert list(levels) == [False, True, False, False, False]
    with pytest.raises(ValueError):
        sequence.per_cycle(time, np.full(1001, np.nan), clock_edge, PERIOD, SUPPLY / 2)


# ---------------------------------------------------------------- stored phase
def test_stored_drift_in_both_orders():
    time = np.linspace(0, 10e-6, 1001)
    rising = np.where(time > 5e-6, 2.5, 0.0)
    falling = np.where(time > 6e-6, -1.2, 0.0)
    drift = sequence.stored_drift(time, {3: rising, 7: falling}, {3: 1e-6, 7: 2e-6})
    assert drift == {3: pytest.approx(2.5), 7: pytest.approx(1.2)}
    drift = sequence.stored_drift(time, {3: falling, 7: rising}, {3: 1e-6, 7: 2e-6})
    assert drift == {3: pytest.approx(1.2), 7: pytest.approx(2.5)}


def test_stored_drift_needs_a_lock():
    time = np.linspace(0, 10e-6, 11)
    with pytest.raises(ValueError):
        sequence.stored_drift(time, {3: np.zeros(11)}, {})
    with pytest.raises(ValueError):
        sequence.stored_drift(time, {3: np.zeros(10)}, {3: 1e-6})


def test_counts_come_from_the_caller():
    state = schedule(refresh=sequence.MIN_REFRESH_CYCLES - 1)
    counts = {"MIN_REFRESH_CYCLES": sequence.MIN_REFRESH_CYCLES - 1}
    assert sequence.check(state, [5, 2], counts) == []
    assert sequence.check(schedule(), [5, 2], {"LOCK_CYCLES": 21}) != []
