# ----------------------------------------------------------------------------
# sequence.py  Sequencer checks on its outputs, one sample per clock
# ----------------------------------------------------------------------------
import numpy as np

PRESET_CYCLES = 3
SETTLE_CYCLES = 2
LOCK_CYCLES = 20
MIN_REFRESH_CYCLES = 15
STORED_LIMIT_DEG = 3.0
DEFAULT_COUNTS = {"PRESET_CYCLES": PRESET_CYCLES, "SETTLE_CYCLES": SETTLE_CYCLES,
                  "LOCK_CYCLES": LOCK_CYCLES, "MIN_REFRESH_CYCLES": MIN_REFRESH_CYCLES}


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
    """Per-cycle logic of SEL0 to SEL7, PRESET, OTA_EN, CODE and CAL_DONE."""
    threshold = supply / 2
    state = {"sel": np.array([per_cycle(time, traces["sel%d" % k], first_edge, period, threshold)
                              for k in range(8)])}
    for name in ("preset", "ota_en", "cal_done"):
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
    counts holds the RTL's PRESET_CYCLES, SETTLE_CYCLES, LOCK_CYCLES and
    MIN_REFRESH_CYCLES, the module's defaults where it is not given.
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
