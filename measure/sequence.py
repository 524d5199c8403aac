# ----------------------------------------------------------------------------
# sequence.py  Sequencer checks on its outputs, one sample per clock
# ----------------------------------------------------------------------------
import numpy as np

PRESET_CYCLES = 3
PRECHARGE_CYCLES = 2
SETTLE_CYCLES = 2
LOCK_CYCLES = 20
MIN_REFRESH_CYCLES = 15
MAX_AGE_CYCLES = 1700
STORED_LIMIT_DEG = 3.0
DEFAULT_COUNTS = {"PRESET_CYCLES": PRESET_CYCLES, "PRECHARGE_CYCLES": PRECHARGE_CYCLES,
                  "SETTLE_CYCLES": SETTLE_CYCLES, "LOCK_CYCLES": LOCK_CYCLES,
                  "MIN_REFRESH_CYCLES": MIN_REFRESH_CYCLES, "MAX_AGE_CYCLES": MAX_AGE_CYCLES}


def per_cycle(time, trace, first_edge, period, threshold, delay=None):
    """Logic level of a trace once a clock cycle, half a period after each rising edge."""
    time = np.asarray(time, dtype=float)
    trace = np.asarray(trace, dtype=float)
    if time.ndim != 1 or time.shape != trace.shape or time.size < 2:
        raise ValueError("time and trace must be equal one-dimensional arrays")
    if not np.all(np.isfinite(trace)):
        raise ValueError("trace holds a non-finite value")
    offset = period / 2 if delay is None else delay
    samples = np.arange(first_edge + offset, time[-1], period)
    return np.interp(samples, time, trace) > threshold


def cycles_of(time, traces, first_edge, period, supply):
    """Per-cycle logic of SEL, SENSE, PRESET, OTA_EN, PRECHARGE, STALE, CODE and CAL_DONE."""
    threshold = supply / 2
    state = {}
    for name in ("sel", "sense"):
        state[name] = np.array([per_cycle(time, traces["%s%d" % (name, k)], first_edge, period, threshold)
                                for k in range(8)])
    for name in ("preset", "ota_en", "cal_done", "precharge", "stale"):
        state[name] = per_cycle(time, traces[name], first_edge, period, threshold)
    bits = [per_cycle(time, traces["code%d" % k], first_edge, period, threshold) for k in range(3)]
    state["code"] = bits[0] * 1 + bits[1] * 2 + bits[2] * 4
    return state


def selected_entry(state):
    """Per-cycle index of the one select that is high, -1 for none or several."""
    select = np.asarray(state["sel"], dtype=bool)
    high = select.sum(axis=0)
    return np.where(high == 1, np.argmax(select, axis=0), -1)


def runs(selected):
    """Visits as (code, first cycle, last cycle) from a per-cycle select index (-1 for none)."""
    found = []
    start = 0
    for cycle in range(1, len(selected) + 1):
        if cycle == len(selected) or selected[cycle] != selected[start]:
            if selected[start] >= 0:
                found.append((int(selected[start]), start, cycle - 1))
            start = cycle
    return found


def lock_ends(state, first_edge, period):
    """Time at which the calibration lock of each code ends."""
    preset = np.asarray(state["preset"], dtype=bool)
    ends = {}
    for code, start, end in runs(selected_entry(state)):
        if not preset[start] and code not in ends:
            ends[code] = first_edge + (end + 1) * period
    return ends


def check(state, requests=None, counts=None):
    """Failed checks of the sequencer's timing rules, as a list of strings.

    state is from cycles_of. requests, if given, is the list of CODE_IN
    values applied after calibration, in order; the last must be served.
    counts holds the RTL's cycle counts (DEFAULT_COUNTS names them), the
    module's defaults where one is not given.
    """
    counts = dict(DEFAULT_COUNTS, **(counts or {}))
    preset_cycles, settle_cycles = counts["PRESET_CYCLES"], counts["SETTLE_CYCLES"]
    lock_cycles, refresh_cycles = counts["LOCK_CYCLES"], counts["MIN_REFRESH_CYCLES"]
    select = np.asarray(state["sel"], dtype=bool)
    preset = np.asarray(state["preset"], dtype=bool)
    enable = np.asarray(state["ota_en"], dtype=bool)
    done = np.asarray(state["cal_done"], dtype=bool)
    code = np.asarray(state["code"], dtype=int)
    count = select.shape[1]
    if select.shape[0] != 8 or any(len(trace) != count for trace in (preset, enable, done, code)):
        raise ValueError("per-cycle traces differ in length")
    failures = []

    # one select at most, and CODE names it
    high = select.sum(axis=0)
    for cycle in np.nonzero(high > 1)[0]:
        failures.append("cycle %d: %d selects high" % (cycle, high[cycle]))
    selected = selected_entry(state)
    for cycle in np.nonzero((high == 1) & (code != selected))[0]:
        failures.append("cycle %d: CODE %d with SEL%d high" % (cycle, code[cycle], selected[cycle]))

    # OTA_EN only on a settled, selected entry
    for cycle in np.nonzero(enable)[0]:
        entry = selected[cycle]
        if entry < 0 or preset[cycle]:
            failures.append("cycle %d: OTA_EN high with no entry selected or in preset" % cycle)
            continue
        earlier = selected[max(cycle - settle_cycles, 0):cycle]
        if cycle < settle_cycles or np.any(earlier != entry):
            failures.append("cycle %d: OTA_EN high before SEL%d settled" % (cycle, entry))

    # a break of one cycle or more between two visits
    visits = runs(selected)
    for (first, _, end), (second, start, _) in zip(visits, visits[1:]):
        if start == end + 1:
            failures.append("cycle %d: SEL%d follows SEL%d with no break" % (start, second, first))

    # calibration: presets of 0 to 7, then locks of 7 down to 0
    if not np.any(done):
        failures.append("CAL_DONE never rose")
        done_at = count
    else:
        done_at = int(np.argmax(done))
    calibration = [run for run in visits if run[1] < done_at]
    presets = [run for run in calibration if preset[run[1]]]
    locks = [run for run in calibration if not preset[run[1]]]
    if [run[0] for run in presets] != list(range(8)):
        failures.append("presets in order %s" % [run[0] for run in presets])
    for entry, start, end in presets:
        if end - start + 1 != preset_cycles:
            failures.append("preset of entry %d lasted %d cycles" % (entry, end - start + 1))
    if [run[0] for run in locks] != list(range(7, -1, -1)):
        failures.append("locks in order %s" % [run[0] for run in locks])
    for entry, start, end in locks:
        lit = int(np.sum(enable[start:end + 1]))
        if lit != lock_cycles:
            failures.append("lock of code %d had OTA_EN high for %d cycles" % (entry, lit))

    failures += precharge_failures(state, visits, counts["PRECHARGE_CYCLES"])
    failures += stale_failures(state, counts["MAX_AGE_CYCLES"])

    # operation: every code change after its refresh
    operation = [run for run in visits if run[1] >= done_at]
    for entry, start, end in operation:
        lit = int(np.sum(enable[start:end + 1]))
        finished = end < count - 1
        if finished and lit < refresh_cycles:
            failures.append("code %d left after %d refresh cycles" % (entry, lit))
    if requests:
        if not operation:
            failures.append("no code was served after calibration")
        elif operation[-1][0] != requests[-1]:
            failures.append("last request %d not served, code %d held" % (requests[-1], operation[-1][0]))
    return failures


def precharge_failures(state, visits, precharge_cycles):
    """Order of break, precharge, release and select at every code change."""
    select = np.asarray(state["sel"], dtype=bool)
    sense = np.asarray(state["sense"], dtype=bool)
    precharge = np.asarray(state["precharge"], dtype=bool)
    preset = np.asarray(state["preset"], dtype=bool)
    enable = np.asarray(state["ota_en"], dtype=bool)
    code = np.asarray(state["code"], dtype=int)
    count = select.shape[1]
    if sense.shape != select.shape or len(precharge) != count:
        raise ValueError("per-cycle traces differ in length")
    failures = []

    # SENSE one-hot with PRECHARGE, and never with a select or OTA_EN
    sensed = sense.sum(axis=0)
    for cycle in np.nonzero(sensed > 1)[0]:
        failures.append("cycle %d: %d sense switches high" % (cycle, sensed[cycle]))
    for cycle in np.nonzero((sensed > 0) != precharge)[0]:
        failures.append("cycle %d: SENSE and PRECHARGE disagree" % cycle)
    for cycle in np.nonzero((precharge | (sensed > 0)) & (select.any(axis=0) | enable))[0]:
        failures.append("cycle %d: a select or OTA_EN high with the buffer on" % cycle)

    # every lock and refresh: select, one break cycle, precharge of the
    # entry with CODE already moved, one release cycle, then the select
    expected = np.zeros(count, dtype=bool)
    for (before, _, end), (entry, start, _) in zip(visits, visits[1:]):
        if preset[start]:
            continue
        first = start - 1 - precharge_cycles
        expected[first:start - 1] = True
        if end != first - 2:
            failures.append("cycle %d: SEL%d follows SEL%d after %d cycles, not %d"
                            % (start, entry, before, start - end - 1, precharge_cycles + 2))
            continue
        if not np.all(precharge[first:start - 1]) or precharge[first - 1] or precharge[start - 1]:
            failures.append("cycle %d: SEL%d not after %d precharge cycles and a release"
                            % (start, entry, precharge_cycles))
        if not np.all(sense[entry, first:start - 1]):
            failures.append("cycle %d: SEL%d not sensed before its select" % (start, entry))
        if code[first - 1] != before or np.any(code[first:start] != entry):
            failures.append("cycle %d: CODE not moved to %d on the first precharge cycle" % (first, entry))

    # a precharge nowhere else, the preset phase included. A change still
    # under way when the record ends is not judged.
    unfinished = count - 1 - precharge_cycles
    for cycle in np.nonzero(precharge & ~expected)[0]:
        if cycle >= unfinished:
            break
        failures.append("cycle %d: PRECHARGE high outside a code change" % cycle)
    return failures


def expected_stale(state, max_age_cycles):
    """STALE as the registered flag of per-entry ages, one value a cycle.

    An entry's age is cleared on the edge after a cycle with its select and
    OTA_EN high and counts clock cycles otherwise. Ages start at zero on the
    first cycle of the record, which is exact once every entry has been
    locked.
    """
    select = np.asarray(state["sel"], dtype=bool)
    refreshed = select & np.asarray(state["ota_en"], dtype=bool)
    done = np.asarray(state["cal_done"], dtype=bool)
    age = np.zeros(8, dtype=int)
    stale = np.zeros(select.shape[1], dtype=bool)
    for cycle in range(1, select.shape[1]):
        stale[cycle] = done[cycle - 1] and np.any(age > max_age_cycles)
        age = np.where(refreshed[:, cycle - 1], 0, age + 1)
    return stale


def stale_failures(state, max_age_cycles):
    """Cycles on which STALE differs from the entries' ages, or is high in calibration."""
    stale = np.asarray(state["stale"], dtype=bool)
    done = np.asarray(state["cal_done"], dtype=bool)
    if stale.shape != done.shape:
        raise ValueError("per-cycle traces differ in length")
    failures = []
    for cycle in np.nonzero(stale & ~done)[0]:
        failures.append("cycle %d: STALE high before CAL_DONE" % cycle)
    wrong = np.nonzero(stale != expected_stale(state, max_age_cycles))[0]
    if len(wrong):
        failures.append("STALE differs from the entry ages on %d cycles, first %d" % (len(wrong), wrong[0]))
    return failures


def transitions(flag):
    """Counts of rising and falling edges of a per-cycle flag."""
    flag = np.asarray(flag, dtype=int)
    steps = np.diff(flag)
    return int(np.sum(steps > 0)), int(np.sum(steps < 0))


def stored_drift(time, held, lock_ends):
    """Largest drift of each entry's stored phase from its value at the end of its lock.

    held maps a code to its stored-phase trace (deg); lock_ends maps a code
    to the time its calibration lock ended.
    """
    time = np.asarray(time, dtype=float)
    drift = {}
    for code, trace in held.items():
        trace = np.asarray(trace, dtype=float)
        if trace.shape != time.shape or not np.all(np.isfinite(trace)):
            raise ValueError("stored phase of code %d is garbled" % code)
        if code not in lock_ends:
            raise ValueError("code %d has no lock" % code)
        after = time >= lock_ends[code]
        if not np.any(after):
            raise ValueError("code %d locks after the record ends" % code)
        locked = float(np.interp(lock_ends[code], time, trace))
        drift[code] = float(np.max(np.abs(trace[after] - locked)))
    return drift
