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
    code = 0

    def emit(entry, preset=False, enable=False, done=False, sensed=-1, count=1):
        for _ in range(count):
            cycles.append((entry, preset, enable, done, sensed, code))

    def change(entry, done=False):
        nonlocal code
        code = entry
        emit(-1, sensed=entry, done=done, count=sequence.PRECHARGE_CYCLES)
        emit(-1, done=done)
        emit(entry, done=done, count=sequence.SETTLE_CYCLES)

    emit(-1, count=3)
    for entry in range(8):
        code = entry
        emit(entry, preset=True, count=sequence.PRESET_CYCLES)
        emit(-1)
    for entry in range(7, -1, -1):
        change(entry)
        emit(entry, enable=True, count=sequence.LOCK_CYCLES)
        emit(-1, done=entry == 0)
    for index, entry in enumerate(requests):
        change(entry, done=True)
        emit(entry, enable=True, done=True, count=refresh if index < len(requests) - 1 else tail)
        if index < len(requests) - 1:
            emit(-1, done=True)
    entry, preset, enable, done, sensed, code = (np.array(column) for column in zip(*cycles))
    return {"sel": np.array([entry == k for k in range(8)]), "sense": np.array([sensed == k for k in range(8)]),
            "preset": preset, "ota_en": enable, "cal_done": done, "precharge": sensed >= 0,
            "stale": np.zeros(len(entry), dtype=bool), "code": code}


def breaks(state):
    """Break cycles in operation: every output low, straight after a select."""
    quiet = (state["sel"].sum(axis=0) == 0) & ~state["precharge"]
    after = np.concatenate(([False], state["sel"].any(axis=0)[:-1]))
    return np.nonzero(quiet & after & state["cal_done"])[0]


def test_correct_schedule_passes():
    assert sequence.check(schedule(), [5, 2]) == []


def test_enable_through_a_break_is_caught():
    state = schedule()
    state["ota_en"][breaks(state)[0]] = True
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
    cycle = breaks(state)[0]
    state["sel"][5, cycle] = True
    state["code"][cycle] = 5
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


# ---------------------------------------------------------------- precharge
def first_change(state):
    """Break, first precharge and select cycles of the first code change in operation."""
    cycle = breaks(state)[0]
    return cycle, cycle + 1, cycle + 2 + sequence.PRECHARGE_CYCLES


def test_change_cycles_known_answer():
    state = schedule()
    done_at = int(np.argmax(state["cal_done"]))
    assert list(first_change(state)) == [done_at, done_at + 1, done_at + 4]
    assert state["code"][done_at] == 0 and state["code"][done_at + 1] == 5
    assert state["sense"][5, done_at + 1:done_at + 3].all()


def test_select_in_the_release_cycle_is_caught():
    state = schedule()
    _, _, select = first_change(state)
    state["sel"][5, select - 1] = True
    failures = sequence.check(state, [5, 2])
    assert failures == ["cycle %d: SEL5 follows SEL0 after 3 cycles, not 4" % (select - 1),
                        "cycle %d: PRECHARGE high outside a code change" % (select - 2)]


def test_select_before_the_precharge_is_caught():
    state = schedule()
    _, first, select = first_change(state)
    state["sel"][5, first - 1:select] = False
    state["sel"][5, first - 1] = True
    state["sel"][5, first:select] = False
    state["precharge"][first - 1:select - 1] = False
    state["sense"][5, first - 1:select - 1] = False
    state["precharge"][first + 1:select] = True
    state["sense"][5, first + 1:select] = True
    failures = sequence.check(state, [5, 2])
    assert any("PRECHARGE high outside a code change" in failure for failure in failures)
    assert any("no break" in failure for failure in failures)


def test_code_moved_at_the_select_is_caught():
    state = schedule()
    _, first, select = first_change(state)
    state["code"][first:select] = 0
    failures = sequence.check(state, [5, 2])
    assert "cycle %d: CODE not moved to 5 on the first precharge cycle" % first in failures
    assert "cycle %d: SENSE and PRECHARGE disagree" % first not in failures


def test_code_moved_in_the_break_is_caught():
    state = schedule()
    cycle, first, _ = first_change(state)
    state["code"][cycle] = 5
    failures = sequence.check(state, [5, 2])
    assert failures == ["cycle %d: CODE not moved to 5 on the first precharge cycle" % first]


def test_sense_of_another_entry_is_caught():
    state = schedule()
    _, first, select = first_change(state)
    state["sense"][[5, 6], first:select - 1] = state["sense"][[6, 5], first:select - 1]
    failures = sequence.check(state, [5, 2])
    assert failures == ["cycle %d: SEL5 not sensed before its select" % select]


def test_sense_with_a_select_is_caught():
    state = schedule()
    lock = int(np.argmax(state["ota_en"]))
    state["sense"][7, lock] = True
    failures = sequence.check(state, [5, 2])
    assert "cycle %d: SENSE and PRECHARGE disagree" % lock in failures
    assert "cycle %d: a select or OTA_EN high with the buffer on" % lock in failures


def test_precharge_in_the_preset_phase_is_caught():
    state = schedule()
    cycle = int(np.argmax(state["preset"])) + sequence.PRESET_CYCLES
    state["precharge"][cycle] = True
    state["sense"][1, cycle] = True
    failures = sequence.check(state, [5, 2])
    assert failures == ["cycle %d: PRECHARGE high outside a code change" % cycle]


def test_unfinished_change_at_the_end_is_not_judged():
    state = schedule()
    for name in ("sel", "sense"):
        state[name][:, -3:] = False
    state["ota_en"][-3:] = False
    state["precharge"][-2:] = True
    state["sense"][4, -2:] = True
    state["code"][-2:] = 4
    assert sequence.check(state, [5, 2]) == []


def test_missing_or_garbled_sense_fails():
    time = np.linspace(0, 1e-6, 101)
    traces = {name: np.zeros(101) for name in ["sel%d" % k for k in range(8)]
              + ["preset", "ota_en", "cal_done", "precharge", "stale", "code0", "code1", "code2"]}
    with pytest.raises(KeyError):
        sequence.cycles_of(time, traces, 5e-9, PERIOD, SUPPLY)
    state = schedule()
    state["sense"] = state["sense"][:, :-1]
    with pytest.raises(ValueError):
        sequence.check(state, [5, 2])


# ---------------------------------------------------------------- STALE
# Entry 7 is last refreshed in cycle 59 and CAL_DONE rises in cycle 242 of
# the schedule, so entry 7 is 182 cycles old then.
def test_stale_known_answers():
    state = schedule(tail=120)
    assert int(np.argmax(state["cal_done"])) == 242
    assert int(np.argmax(sequence.expected_stale(state, 200))) == 262
    assert int(np.argmax(sequence.expected_stale(state, 100))) == 243
    assert not sequence.expected_stale(state, sequence.MAX_AGE_CYCLES).any()


# With a limit of 185 cycles only entry 7 passes it. It is 186 cycles old in
# cycle 246, and its refresh in the sweep starts in cycle 248.
def test_stale_clears_once_every_entry_is_refreshed():
    state = schedule(requests=(7, 6, 5, 4, 3, 2, 1, 0), tail=10)
    stale = sequence.expected_stale(state, 185)
    assert list(np.nonzero(stale)[0]) == [247, 248, 249]
    assert not sequence.expected_stale(state, 188).any()


def test_stale_matching_the_ages_passes():
    state = schedule(tail=120)
    state["stale"] = sequence.expected_stale(state, 200)
    assert sequence.check(state, [5, 2], {"MAX_AGE_CYCLES": 200}) == []
    failures = sequence.check(state, [5, 2])
    assert failures == ["STALE differs from the entry ages on %d cycles, first 262" % state["stale"].sum()]


@pytest.mark.parametrize("late, first", [(True, 262), (False, 261)])
def test_stale_a_cycle_off_is_caught(late, first):
    state = schedule(tail=120)
    stale = sequence.expected_stale(state, 200)
    state["stale"] = np.concatenate(([False], stale[:-1]) if late else (stale[1:], stale[-1:]))
    failures = sequence.check(state, [5, 2], {"MAX_AGE_CYCLES": 200})
    assert failures == ["STALE differs from the entry ages on 1 cycles, first %d" % first]


def test_stale_in_calibration_is_caught():
    state = schedule()
    state["stale"][100] = True
    failures = sequence.check(state, [5, 2])
    assert failures[0] == "cycle 100: STALE high before CAL_DONE"


def test_stale_garbled_raises():
    state = schedule()
    state["stale"] = state["stale"][:-1]
    with pytest.raises(ValueError):
        sequence.check(state, [5, 2])


def test_transitions_known_answer():
    assert sequence.transitions([0, 1, 1, 0, 1]) == (2, 1)
    assert sequence.transitions([1, 1, 0]) == (0, 1)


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
