# ----------------------------------------------------------------------------
# char_storage.py  Storage array and CTRL bus parameters
# ----------------------------------------------------------------------------
import os

import numpy as np

from measure import bias, raw
from model.spice import ROOT, SimulationError

DECKS = os.path.join(ROOT, "model", "decks")

# ---------------------------------------------------------------- operating conditions
LEVEL_LOW_V = 0.30                     # write window ends
LEVEL_HIGH_V = 0.75
PROBE_HZ = 1e6                         # bus and ctrl capacitance
PROBE_SPAN = 1.3                       # largest ratio to the nearest swept point
SWITCH_PRODUCT = 0.3                   # omega R C at which a switch is solved
LEAK_TIME_S = 1e-6
LEAK_SKIP_S = 0.2e-6
EDGE_TIME_S = 2e-9                     # select edges start here
SETTLE_S = 30e-9
FOLLOWER_LOAD_F = 500e-15              # bus load of the follower runs
FOLLOWER_EDGE_S = 10e-9                # entry steps start here
FOLLOWER_STEP_V = 0.01
LINEAR_SHARE = 0.9                     # slew below this share of linear is a limit
SENSE_EDGE_S = 20e-9                   # first sense of the cold follower
SENSE_AFTER_S = 75e-9                  # after the sense and its release

# ---------------------------------------------------------------- plausible ranges
# Wide enough for every corner, narrow enough to catch a lost factor of 2
# in the capacitances, a swapped port or a dead switch.
PLAUSIBLE = {
    "c_ctrl":     (150e-15,  500e-15),
    "c_out":      (10e-15,   250e-15),
    "c_bus":      (120e-15,  300e-15),
    "r_filt":     (6e3,      11e3),
    "c_entry":    (1.7e-12,  2.5e-12),
    "r_on_lo":    (50.0,     6e3),
    "r_on_mid":   (50.0,     6e3),
    "r_on_hi":    (50.0,     6e3),
    "r_pre":      (50.0,     6e3),
    "v_pre":      (0.45,     0.62),
    "g_off":      (0.0,      1e-9),
    "g_junction": (1e-14,    1e-9),
    "q_sw_lo":    (-30e-15,  30e-15),
    "q_sw_mid":   (-30e-15,  30e-15),
    "q_sw_hi":    (-30e-15,  30e-15),
    "q_sw_bus":   (-30e-15,  30e-15),
    "q_en_fall_lo":  (-60e-15, 60e-15),
    "q_en_fall_mid": (-60e-15, 60e-15),
    "q_en_fall_hi":  (-60e-15, 60e-15),
    "q_sel_rise_lo":  (-30e-15, 30e-15),
    "q_sel_rise_mid": (-30e-15, 30e-15),
    "q_sel_rise_hi":  (-30e-15, 30e-15),
    "q_en_rise_lo":   (-60e-15, 60e-15),
    "q_en_rise_mid":  (-60e-15, 60e-15),
    "q_en_rise_hi":   (-60e-15, 60e-15),
    "q_pre_fall": (-60e-15,  60e-15),
    "pc_vos_lo":  (-30e-3,   30e-3),
    "pc_vos_mid": (-30e-3,   30e-3),
    "pc_vos_hi":  (-30e-3,   30e-3),
    "pc_gm":      (10e-6,    2e-3),
    "pc_i_up":    (1e-6,     1e-2),
    "pc_i_down":  (1e-6,     1e-2),
    "q_pc_fall":  (-30e-15,  30e-15),
    "q_sense_cold": (-150e-15, 150e-15),
    "r_vpre":     (2e3,      20e3),
    "c_vpre":     (5e-12,    20e-12),
    "i_vpre":     (10e-6,    100e-6),
    "v_rest_entry": (-0.05,  0.6),
    "v_rest_bus": (-0.05,    0.6),
}


# ============================================================================
# Fitting arithmetic
# ============================================================================

def _spectrum(frequency, *values):
    frequency = np.asarray(frequency, dtype=float)
    arrays = [np.asarray(value, dtype=complex) for value in values]
    if frequency.ndim != 1 or frequency.size < 2 or any(a.shape != frequency.shape for a in arrays):
        raise ValueError("frequency and admittance must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(frequency)) and all(np.all(np.isfinite(a)) for a in arrays)):
        raise ValueError("sweep holds a non-finite value")
    if np.any(frequency <= 0):
        raise ValueError("frequency must be positive")
    return (frequency, *arrays)


def nearest(frequency, target, span=PROBE_SPAN):
    """Index of the swept point nearest a frequency, within a ratio of span."""
    frequency = np.asarray(frequency, dtype=float)
    distance = np.abs(np.log(frequency / target))
    index = int(np.argmin(distance))
    if distance[index] > np.log(span):
        raise ValueError("no swept point within a factor %.2g of %.4g Hz" % (span, target))
    return index


def capacitance(frequency, admittance, target=PROBE_HZ):
    """Im(Y) / omega at the swept point nearest the target."""
    frequency, admittance = _spectrum(frequency, admittance)
    index = nearest(frequency, target)
    return float(admittance[index].imag / (2 * np.pi * frequency[index]))


def series_resistance(frequency, through, target=PROBE_HZ):
    """Re(1 / Y) of the current per volt reaching the held far end."""
    frequency, through = _spectrum(frequency, through)
    value = through[nearest(frequency, target)]
    if value == 0:
        raise ValueError("no current reaches the far end")
    return float((1.0 / value).real)


def switch_branch(frequency, selected, deselected, product=SWITCH_PRODUCT):
    """R and C of the switched entry, Z = R + 1/(j omega C), from the
    admittance with and without the entry.

    The point used is the one whose omega R C lies nearest the product.
    Returns (resistance, capacitance, frequency).
    """
    frequency, selected, deselected = _spectrum(frequency, selected, deselected)
    branch = selected - deselected
    usable = branch != 0
    impedance = np.full(branch.shape, np.nan + 0j)
    impedance[usable] = 1.0 / branch[usable]
    omega = 2 * np.pi * frequency
    usable &= (impedance.real > 0) & (impedance.imag < 0)
    if not np.any(usable):
        raise ValueError("the entry branch is nowhere a resistor in series with a capacitor")
    resistance = impedance.real[usable]
    farad = -1.0 / (omega[usable] * impedance.imag[usable])
    achieved = omega[usable] * resistance * farad
    index = int(np.argmin(np.abs(np.log(achieved / product))))
    if not product / 3 <= achieved[index] <= product * 3:
        raise ValueError("sweep never reaches omega R C near %.2g" % product)
    return float(resistance[index]), float(farad[index]), float(frequency[usable][index])


def path_resistance(frequency, selected, deselected, far_voltage, target=PROBE_HZ):
    """Re of (1 - V_far) / (Y_selected - Y_deselected) for a unit drive: the
    resistance of a switch whose far end is a live node, not ground."""
    frequency, selected, deselected, far_voltage = _spectrum(frequency, selected, deselected,
                                                             far_voltage)
    index = nearest(frequency, target)
    current = selected[index] - deselected[index]
    if current == 0:
        raise ValueError("the path carries no current")
    return float(((1.0 - far_voltage[index]) / current).real)


def source_impedance(frequency, impedance, target=PROBE_HZ):
    """Shunt R and C of a node from its driving-point impedance, Y = 1/R + j omega C."""
    frequency, impedance = _spectrum(frequency, impedance)
    index = nearest(frequency, target)
    if impedance[index] == 0:
        raise ValueError("the node has no impedance")
    admittance = 1.0 / impedance[index]
    if admittance.real <= 0 or admittance.imag <= 0:
        raise ValueError("the node is not a resistor in parallel with a capacitor")
    return float(1.0 / admittance.real), float(admittance.imag / (2 * np.pi * frequency[index]))


def slope(time, values, start):
    """Least-squares dV/dt of a trace from start to its end."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or not np.all(np.isfinite(values)):
        raise ValueError("trace is empty or garbled")
    window = time >= start
    if np.count_nonzero(window) < 3 or time[-1] - start <= 0:
        raise ValueError("fewer than three points after %.4g s" % start)
    return float(np.polyfit(time[window], values[window], 1)[0])


def leak_terms(c_entry, first, second, rest):
    """Off conductance and junction conductance from two held entries.

    Each state is (v_entry, v_bus, dv_dt). The current out of the entry is
    -c_entry * dv_dt = g_off * (v_entry - v_bus) + g_junction * (v_entry - rest),
    with rest the entry's level at rest. An off conductance that solves
    negative is set to zero and the junction term alone is fitted to both
    states by least squares. Returns (g_off, g_junction).
    """
    if not np.isfinite(c_entry) or c_entry <= 0:
        raise ValueError("entry capacitance must be positive")
    if not np.isfinite(rest):
        raise ValueError("rest level must be finite")
    states = [tuple(float(value) for value in state) for state in (first, second)]
    if any(len(state) != 3 or not np.all(np.isfinite(state)) for state in states):
        raise ValueError("each state needs a finite entry level, bus level and slope")
    matrix = np.array([[entry - bus, entry - rest] for entry, bus, _ in states])
    if abs(np.linalg.det(matrix)) < 1e-6:
        raise ValueError("the two states must differ in entry-to-bus voltage")
    leak = np.array([-c_entry * rate for _, _, rate in states])
    g_off, g_junction = np.linalg.solve(matrix, leak)
    if g_off < 0:
        g_off = 0.0
        g_junction = float(np.dot(matrix[:, 1], leak) / np.dot(matrix[:, 1], matrix[:, 1]))
    return float(g_off), float(g_junction)


def step_charge(time, values, farad, before, after):
    """Signed charge farad * (v(after) - v(before)) put on a node by an edge."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise ValueError("trace is empty or garbled")
    if not np.all(np.isfinite(values)):
        raise ValueError("trace holds a non-finite value")
    if not time[0] <= before < after <= time[-1]:
        raise ValueError("instants %.4g s and %.4g s lie outside the record" % (before, after))
    if not np.isfinite(farad) or farad <= 0:
        raise ValueError("capacitance must be positive")
    change = np.interp(after, time, values) - np.interp(before, time, values)
    return float(farad * change)


def shared_charge(before, after, farad, added, level):
    """Charge an edge puts on a node of capacitance farad that the same edge
    joins to a capacitance `added` standing at `level`: the charge beyond
    plain sharing, (farad + added) * after - farad * before - added * level.
    """
    values = [float(value) for value in (before, after, farad, added, level)]
    if not all(np.isfinite(values)):
        raise ValueError("levels and capacitances must be finite")
    if values[2] <= 0 or values[3] < 0:
        raise ValueError("capacitances must be positive")
    before, after, farad, added, level = values
    return (farad + added) * after - farad * before - added * level


def offsets(entry, bus, levels):
    """Follower offset, bus less entry, at each level of a DC sweep."""
    entry, bus = _trace_pair(entry, bus)
    if np.any(np.diff(entry) <= 0):
        raise ValueError("the entry sweep must rise")
    levels = [float(level) for level in levels]
    if any(not entry[0] <= level <= entry[-1] for level in levels):
        raise ValueError("a level lies outside the sweep")
    return [float(np.interp(level, entry, bus - entry)) for level in levels]


def _trace_pair(first, second):
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.ndim != 1 or first.shape != second.shape or first.size < 3:
        raise ValueError("traces are empty or garbled")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise ValueError("a trace holds a non-finite value")
    return first, second


def step_response(time, values, start):
    """Time constant (to 63 %) and steepest slope of a step that starts at
    `start`, with the first and last values as its ends. The slope is the
    steepest over any 0.2 ns, so that single time points do not set it."""
    time, values = _trace_pair(time, values)
    if not time[0] < start < time[-1]:
        raise ValueError("the step lies outside the record")
    before = float(np.interp(start, time, values))
    change = values[-1] - before
    if change == 0:
        raise ValueError("the record holds no step")
    progress = (values - before) / change
    reached = np.nonzero((time > start) & (progress >= 1 - np.exp(-1)))[0]
    if reached.size == 0:
        raise ValueError("the step never reaches 63 %")
    grid = np.arange(start, time[-1], 0.2e-9)
    sampled = np.interp(grid, time, values)
    return float(time[reached[0]] - start), float(np.max(np.abs(np.diff(sampled))) / 0.2e-9)


def slew_limit(gm, step, current, share=LINEAR_SHARE):
    """Limit I of I tanh(gm x / I) that gives the steepest current read on
    a full step, or a limit far above it where the follower stays linear."""
    values = [float(value) for value in (gm, step, current)]
    if not all(np.isfinite(values)) or min(values) <= 0:
        raise ValueError("slew inputs must be positive and finite")
    gm, step, current = values
    linear = gm * step
    if current >= share * linear:
        return 10 * linear
    low, high = current, 1e3 * current
    for _ in range(200):
        middle = 0.5 * (low + high)
        if middle * np.tanh(linear / middle) < current:
            low = middle
        else:
            high = middle
    return float(0.5 * (low + high))


def checked(parameters):
    """The parameters, each finite and inside its plausible range."""
    missing = sorted(set(PLAUSIBLE) - set(parameters))
    extra = sorted(set(parameters) - set(PLAUSIBLE))
    if missing or extra:
        raise ValueError("parameters missing %s, unexpected %s" % (missing, extra))
    for name, (low, high) in PLAUSIBLE.items():
        value = float(parameters[name])
        if not np.isfinite(value) or not low <= value <= high:
            raise ValueError("%s = %.4g lies outside %.3g to %.3g" % (name, value, low, high))
    return {name: float(parameters[name]) for name in PLAUSIBLE}


# ============================================================================
# Simulation
# ============================================================================

def _body(name, **parameters):
    """Deck body with its parameters, also as .csparam for .control."""
    with open(os.path.join(DECKS, name + ".sp")) as handle:
        text = handle.read().replace("ROOT/", ROOT + "/")
    lines = []
    for key, value in sorted(parameters.items()):
        lines.append(".param %s = %.9g" % (key, value))
        lines.append(".csparam %s = {%s}" % (key, key))
    return "\n".join(lines) + "\n" + text


def _plot(runner, name):
    try:
        return raw.read(runner.path(name))[-1]
    except OSError as error:
        raise SimulationError("no results in %s: %s" % (name, error))


def _vector(plot, name):
    if name not in plot:
        raise raw.RawError("vector %s is not in the raw file" % name)
    return np.asarray(plot[name])


def _alive(plot, deck):
    if not bias.core_alive(raw.trace(plot, "xbias.ns")):
        raise SimulationError("%s: bias core is dead" % deck)


def _sweep(runner, name):
    plot = _plot(runner, "storage_%s.raw" % name)
    return _vector(plot, "frequency").real, plot


def _drive(plot, source):
    """Current delivered by a driving source into its node, per volt."""
    return -_vector(plot, "i(%s)" % source)


def _admittances(runner):
    found = {}

    # ctrl driven, filter current into the held bus
    frequency, plot = _sweep(runner, "ctrl")
    enabled = capacitance(frequency, _drive(plot, "vctrl"))
    frequency, plot = _sweep(runner, "ctrl_off")
    found["c_ctrl"] = capacitance(frequency, _drive(plot, "vctrl"))
    found["c_out"] = enabled - found["c_ctrl"]
    found["r_filt"] = series_resistance(frequency, _vector(plot, "i(vbus)"))

    # bus driven, with and without entry 3
    for level, name in (("low", "r_on_lo"), ("mid", "r_on_mid"), ("high", "r_on_hi")):
        frequency, alone = _sweep(runner, "bus_" + level)
        _, joined = _sweep(runner, "entry_" + level)
        found[name], farad, _ = switch_branch(frequency, _drive(joined, "vbus"),
                                              _drive(alone, "vbus"))
        if level == "mid":
            found["c_entry"] = farad
            found["c_bus"] = capacitance(frequency, _drive(alone, "vbus"))

    # bus driven at the preset level, preset on and off
    frequency, alone = _sweep(runner, "bus_pre")
    _, preset = _sweep(runner, "preset")
    found["r_pre"] = path_resistance(frequency, _drive(preset, "vbus"), _drive(alone, "vbus"),
                                     _vector(preset, "v(vpre)"))
    return found


def _edge(runner, suffix, level, select, enable, preset=(0, 0)):
    """Entry 3 and bus across select, enable and preset edges on the
    floating core.

    select, enable and preset are (from, to) pairs of logic levels, 0 or 1.
    """
    name = "storage_edge_" + suffix
    body = _body("storage_edge", level=level, sel_from=select[0], sel_to=select[1],
                 en_from=enable[0], en_to=enable[1], pre_from=preset[0], pre_to=preset[1],
                 edge_time=EDGE_TIME_S)
    runner.run(name, body.replace("write storage_edge.raw", "write %s.raw" % name))
    plot = _plot(runner, name + ".raw")
    _alive(plot, "storage_edge")
    return _vector(plot, "time"), raw.trace(plot, "entry3"), raw.trace(plot, "ctrl_array")


def measure(runner, v_park):
    """Storage array and bus parameters at the runner's corner, SI units.

    v_park is the OTA's parked branch level at zero drive.
    """
    levels = {"level_low": LEVEL_LOW_V, "level_high": LEVEL_HIGH_V}

    # ---------------------------------------------------------------- admittances
    runner.run("storage_ac", _body("storage_ac", **levels))
    operating = _plot(runner, "storage_op.raw")
    _alive(operating, "storage_ac")
    level_mid = float(raw.trace(operating, "vref")[0])
    found = {"v_pre": float(raw.trace(operating, "vpre")[0])}
    found.update(_admittances(runner))

    # ---------------------------------------------------------------- levels at rest, preset source
    # Every whole-loop run starts with the array cold, and each preset then
    # draws its entry's charge from the 10 pF on VPRE, whose follower is
    # limited to its tail current.
    runner.run("storage_cold", _body("storage_cold"))
    rest = _plot(runner, "storage_cold_op.raw")
    _alive(rest, "storage_cold")
    found["v_rest_entry"] = float(raw.trace(rest, "entry3")[0])
    found["v_rest_bus"] = float(raw.trace(rest, "ctrl_array")[0])
    found["i_vpre"] = abs(float(_vector(rest, "i(@m.xbias.xmpt.msky130_fd_pr__pfet_01v8[id])")[0].real))
    frequency, plot = _sweep(runner, "cold_ac")
    found["r_vpre"], found["c_vpre"] = source_impedance(frequency, _vector(plot, "v(vpre)"))

    # ---------------------------------------------------------------- leakage
    # Against a DC solve the fit is good to about 3 fA. ngspice's gmin puts
    # 1 pS across each of the entry's three junctions, so about 3 pS times
    # the entry level is in every result, as it is in every transistor bench.
    runner.run("storage_leak", _body("storage_leak", leak_time=LEAK_TIME_S, **levels))
    plot = _plot(runner, "storage_leak.raw")
    _alive(plot, "storage_leak")
    time = _vector(plot, "time")
    falling = (LEVEL_HIGH_V, LEVEL_LOW_V, slope(time, raw.trace(plot, "fall3"), LEAK_SKIP_S))
    rising = (LEVEL_LOW_V, LEVEL_HIGH_V, slope(time, raw.trace(plot, "rise3"), LEAK_SKIP_S))
    found["g_off"], found["g_junction"] = leak_terms(found["c_entry"], falling, rising,
                                                     found["v_rest_entry"])

    # ---------------------------------------------------------------- falling edges
    # The select falls with OTA_EN already low, so the bus and CTRL float as
    # in the core. Held by a source, the bus would take none of the charge
    # and the entry about five times its share.
    window = (EDGE_TIME_S, EDGE_TIME_S + SETTLE_S)
    levels = (("lo", LEVEL_LOW_V), ("mid", level_mid), ("hi", LEVEL_HIGH_V))
    floating = found["c_bus"] + found["c_ctrl"]
    for suffix, level in levels:
        time, entry, bus = _edge(runner, "fall_" + suffix, level, (1, 0), (0, 0))
        found["q_sw_" + suffix] = step_charge(time, entry, found["c_entry"], *window)
        if suffix == "mid":
            found["q_sw_bus"] = step_charge(time, bus, floating, *window)

    # OTA_EN falling with the select adds the OTA's own charge on the
    # floating CTRL, far less than it puts into a source that holds CTRL
    for suffix, level in levels:
        time, _, bus = _edge(runner, "fall_enabled_" + suffix, level, (1, 0), (1, 0))
        found["q_en_fall_" + suffix] = step_charge(time, bus, floating, *window) - found["q_sw_bus"]

    # The preset switch has no dummy, so PRESET falling with its select drops
    # the floating bus by tens of millivolts. Only the VPRE level matters.
    time, _, bus = _edge(runner, "fall_preset", found["v_pre"], (1, 0), (0, 0), (1, 0))
    found["q_pre_fall"] = step_charge(time, bus, floating, *window) - found["q_sw_bus"]

    # ---------------------------------------------------------------- rising edges
    # A rising select leaves entry and bus joined, so only their total
    # charge is kept. The entry dummy releases its charge after the switch
    # has joined the bus, and the bus dummy after the switch is on, so the
    # total is not the falling edge's with its sign turned.
    joined = found["c_entry"] + floating
    for suffix, level in levels:
        time, entry, _ = _edge(runner, "rise_" + suffix, level, (0, 1), (0, 0))
        found["q_sel_rise_" + suffix] = step_charge(time, entry, joined, *window)

    # OTA_EN rising on a selected entry joins the output branch, parked on
    # the mirror node, to CTRL. The model shares the branch itself, so only
    # the charge beyond that sharing is kept. The OTA rests here, so the
    # branch stands at its zero-drive level.
    for suffix, level in levels:
        time, entry, _ = _edge(runner, "rise_enabled_" + suffix, level, (1, 1), (0, 1))
        before, after = np.interp(window, time, entry)
        found["q_en_rise_" + suffix] = shared_charge(before, after, joined, found["c_out"], v_park)

    # ---------------------------------------------------------------- precharge follower
    names = ("pc_vos_lo", "pc_vos_mid", "pc_vos_hi")
    runs = {"step": (level_mid, level_mid + FOLLOWER_STEP_V),
            "up": (LEVEL_LOW_V, LEVEL_HIGH_V), "down": (LEVEL_HIGH_V, LEVEL_LOW_V),
            "release": (level_mid, level_mid)}
    slopes = {}
    for name, (first, second) in runs.items():
        time, bus = _follower(runner, name, first, second)
        if name == "step":
            sweep = _plot(runner, "storage_follower_dc.raw")
            found.update(zip(names, offsets(raw.trace(sweep, "entry3"), raw.trace(sweep, "bus"),
                                            (LEVEL_LOW_V, level_mid, LEVEL_HIGH_V))))
            tau, _ = step_response(time, bus, FOLLOWER_EDGE_S)
            found["pc_gm"] = FOLLOWER_LOAD_F / tau
        elif name == "release":
            found["q_pc_fall"] = step_charge(time, bus, FOLLOWER_LOAD_F, FOLLOWER_EDGE_S,
                                             FOLLOWER_EDGE_S + SETTLE_S)
        else:
            _, slopes[name] = step_response(time, bus, FOLLOWER_EDGE_S)
    swing = LEVEL_HIGH_V - LEVEL_LOW_V
    found["pc_i_up"] = slew_limit(found["pc_gm"], swing, FOLLOWER_LOAD_F * slopes["up"])
    found["pc_i_down"] = slew_limit(found["pc_gm"], swing, FOLLOWER_LOAD_F * slopes["down"])

    # ---------------------------------------------------------------- first sense
    # The follower rests with its input at the entries' rest level, below the
    # range its output can follow, so the first sense after power-up takes
    # tens of femtocoulombs from the entry. Every whole-loop run meets it at
    # the preset level.
    runner.run("storage_sense", _body("storage_sense", level=found["v_pre"], rest=found["v_rest_entry"],
                                      entry=found["c_entry"], load=FOLLOWER_LOAD_F,
                                      edge_time=SENSE_EDGE_S))
    plot = _plot(runner, "storage_sense.raw")
    _alive(plot, "storage_sense")
    found["q_sense_cold"] = step_charge(_vector(plot, "time"), raw.trace(plot, "entry3"), found["c_entry"],
                                        SENSE_EDGE_S - 1e-9, SENSE_AFTER_S)
    return checked(found)


def _follower(runner, name, first, second):
    """Bus of the follower run with the entry stepped from first to second,
    or, where both are equal, with PRECHARGE falling."""
    deck = "storage_follower_" + name
    runner.run(deck, _body("storage_follower", first_v=first, second_v=second, load=FOLLOWER_LOAD_F,
                           edge_time=FOLLOWER_EDGE_S, hold=int(first != second)))
    plot = _plot(runner, "storage_follower.raw")
    _alive(plot, "storage_follower")
    return _vector(plot, "time"), raw.trace(plot, "bus")
