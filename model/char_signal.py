# ----------------------------------------------------------------------------
# char_signal.py  Detector, OTA and shifter parameters of the model
# ----------------------------------------------------------------------------
import math
import os

import numpy as np

from measure import bias, phase, raw
from model.spice import ROOT, SimulationError

DECKS    = os.path.join(ROOT, "model", "decks")
STIMULUS = os.path.join(ROOT, "benches", "stimulus.spice")
STIMULUS_NAMES = ("ref_phase", "fc", "VDD", "VREFP", "VREFN", "RREFP", "RREFN")

CARRIER_HZ     = 0.9e9
CYCLE_S        = 1.0 / CARRIER_HZ
QUADRATURE_DEG = -90.0
RISE           = 1.0 - math.exp(-1.0)        # 63 % point of a time constant
TANH_SPAN      = 2.0 * math.atanh(0.8)       # 10 % to 90 % of a tanh edge, 2.197 widths
EDGE_S         = 0.1e-9                      # set-point steps of the detector source
TRACK_STEPS    = 8                           # sliding one-cycle means per cycle

# ---------------------------------------------------------------- detector schedule
# Source amplitudes of PA codes 1, 3 and 7 behind the same 50 ohm and 100 pF.
# Each amplitude walks the set phase out and back around zero, so every
# inner point is read once from each side and the settling residue of the
# short plateaus cancels in the fit.
SOURCE_AMPLITUDES_V = (0.12, 0.24, 0.48)
SNAKE_DEG           = (0, 10, 20, 30, 20, 10, 0, -10, -20, -30, -20, -10, 0)
OPENING_CYCLES      = 90                     # first plateau, with the 10 ns ramp
BLOCK_CYCLES        = 54                     # first plateau of a later amplitude
TURN_CYCLES         = 72                     # +-30 deg, read from one side only
STEP_CYCLES         = 32
READ_CYCLES         = 9
RAMP_S              = 10e-9
TAU_BLOCK           = 1                      # tau_pd at the middle amplitude

# ---------------------------------------------------------------- shifter schedule
# The staircase climbs from the centre to the top, then jumps back below the
# centre and walks down, because a control branch that starts from almost no
# current is slow to turn on. The first step (25 mV at the centre) sets
# tau_sh. No plateau is a multiple of nine cycles, which the deck's 40 ps
# step divides.
CONTROL_CENTRE_V       = 0.525
CONTROL_STEP_V         = 0.025
CONTROL_TOP_V          = 0.85
CONTROL_BOTTOM_V       = 0.25
CONTROL_EDGE_S         = 0.2e-9
SHIFTER_OPENING_CYCLES = 17
SHIFTER_STEP_CYCLES    = 15
SHIFTER_JUMP_CYCLES    = 24
SHIFTER_READ_CYCLES    = 6
PA_AMPLITUDE_CODE7_V   = 0.48                # 60 mV * (code + 1) in the PA model

# ---------------------------------------------------------------- OTA
# The transconductance lags like a single pole only up to a few MHz, and
# even there its magnitude falls less than a pole's would. Near 10 MHz a
# second pole takes over: at the slow corner the lag there is about 80 deg,
# which would read as a 100 ns pole against 24 ns at 3 MHz. The pole is
# therefore read at 3 MHz, inside the loop's crossover band.
TAU_M_HZ        = 3e6
GM_POINTS       = 4                          # each side of the zero-current crossing

# ---------------------------------------------------------------- plausible ranges
# Wide enough for every corner and a few sigma of mismatch, narrow enough to
# catch a dead block or a sweep that misses its edge. Gains, Gm and the
# shifter slope are held by magnitude here and by the loop's sign below.
PLAUSIBLE = {
    "vref":        (0.45,     0.60),
    "pd_amp1":     (0.08,     0.16),
    "pd_amp2":     (0.16,     0.32),
    "pd_amp3":     (0.32,     0.64),
    "pd_gain1":    (0.05,     0.2),
    "pd_gain2":    (0.1,      0.4),
    "pd_gain3":    (0.17,     0.65),
    "pd_null1":    (-5.0,     5.0),
    "pd_null2":    (-5.0,     5.0),
    "pd_null3":    (-5.0,     5.0),
    "tau_pd":      (3e-9,     50e-9),
    "gm":          (10e-6,    150e-6),
    "ota_vos":     (-10e-3,   10e-3),
    "ilim_p":      (0.5e-6,   15e-6),
    "ilim_n":      (0.5e-6,   15e-6),
    "win_lo":      (-0.05,    0.3),
    "win_hi":      (1.0,      2.2),
    "win_w":       (5e-3,     0.15),
    "tau_m":       (3e-9,     100e-9),
    "v_park":      (0.1,      1.2),
    "park_into":   (-1e6,     1e6),
    "park_out":    (-1e6,     1e6),
    "fa0":         (0.3,      0.6),
    "fa1":         (-1.0,     1.0),
    "fa2":         (-10.0,    10.0),
    "pa_amp_char": (0.48,     0.48),
    "tau_sh":      (0.5e-9,   20e-9),
}
MAGNITUDE = ("pd_gain1", "pd_gain2", "pd_gain3", "gm")

# shifter phase at CTRL = SHIFTER_KNOT_FIRST_V + k * CONTROL_STEP_V
SHIFTER_KNOTS = 25
SHIFTER_KNOT_FIRST_V = 0.25
for _knot in range(SHIFTER_KNOTS):
    PLAUSIBLE["sh_%02d" % _knot] = (-120.0, 120.0)


# ============================================================================
# Fitting arithmetic
# ============================================================================

def _series(x, y, least=2):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < least:
        raise ValueError("need two equal one-dimensional arrays of at least %d points" % least)
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("data hold a non-finite value")
    return x, y


def sine_fit(error_deg, output):
    """Gain and null (deg) of output = gain * sin(error - null), least squares.

    The null is taken within 90 deg of zero, so the gain keeps the sign of
    the detector.
    """
    error_deg, output = _series(error_deg, output, least=3)
    angle = np.radians(error_deg)
    basis = np.column_stack((np.sin(angle), np.cos(angle)))
    (along, across), *_ = np.linalg.lstsq(basis, output, rcond=None)
    gain = math.hypot(along, across)
    if gain == 0:
        raise ValueError("the detector output does not move with phase")
    null = math.degrees(math.atan2(-across, along))
    if abs(null) > 90.0:
        gain = -gain
        null = phase.wrap(null + 180.0)
    return gain, null


def polynomial(x, y, degree):
    """Coefficients of y against x, lowest power first."""
    x, y = _series(x, y, least=degree + 2)
    if np.ptp(x) == 0:
        raise ValueError("x does not vary")
    return [float(value) for value in np.polyfit(x, y, degree)[::-1]]


def knot_values(levels, errors, first=None, step=None, count=None):
    """Shifter phase at evenly spaced CTRL knots, linear between measured levels.

    A knot outside the measured span fails, so the table never extrapolates.
    """
    first = SHIFTER_KNOT_FIRST_V if first is None else first
    step = CONTROL_STEP_V if step is None else step
    count = SHIFTER_KNOTS if count is None else count
    levels, errors = _series(levels, errors, least=3)
    order = np.argsort(levels)
    levels, errors = levels[order], errors[order]
    if np.any(np.diff(levels) <= 0):
        raise ValueError("two shifter plateaus share a CTRL level")
    knots = first + step * np.arange(count)
    reach = 0.5 * step
    if knots[0] < levels[0] - reach or knots[-1] > levels[-1] + reach:
        raise ValueError("knots %.3f V to %.3f V lie outside the run's %.3f V to %.3f V"
                         % (knots[0], knots[-1], levels[0], levels[-1]))
    return [float(value) for value in np.interp(knots, levels, errors)]


def sliding_mean(time, values, start, stop, steps=TRACK_STEPS):
    """One-cycle means of a trace, every 1/steps cycle from start to stop.

    Returns the window centres and the means.
    """
    time, values = _series(time, values)
    centres = np.arange(start + CYCLE_S / 2, stop - CYCLE_S / 2 + 1e-15, CYCLE_S / steps)
    if centres.size < 2 or start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise ValueError("track window lies outside the record")
    offsets = (np.arange(phase.SAMPLES_PER_CYCLE) + 0.5) / phase.SAMPLES_PER_CYCLE - 0.5
    grid = centres[:, None] + offsets[None, :] * CYCLE_S
    return centres, np.interp(grid, time, values).mean(axis=1)


def rise_time(times, values, origin, initial, final, fraction=RISE):
    """Time after origin at which values first cover fraction of the step
    from initial to final, by linear interpolation."""
    times, values = _series(times, values)
    if final == initial:
        raise ValueError("the step has no height")
    progress = (values - initial) / (final - initial)
    after = times >= origin
    reached = np.flatnonzero(after & (progress >= fraction))
    if reached.size == 0:
        raise ValueError("the response never reaches %.0f %% of its step" % (fraction * 100))
    index = reached[0]
    if index == 0 or not after[index - 1]:
        return float(times[index] - origin)
    share = (fraction - progress[index - 1]) / (progress[index] - progress[index - 1])
    return float(times[index - 1] + share * (times[index] - times[index - 1]) - origin)


def zero_crossing(drive, current, points=GM_POINTS):
    """Drive at which the current is zero and the slope there, from a cubic
    through the points either side of the single sign change."""
    drive, current = _series(drive, current, least=4)
    order = np.argsort(drive)
    drive, current = drive[order], current[order]
    changes = np.flatnonzero((current[:-1] < 0) != (current[1:] < 0))
    if changes.size != 1:
        raise ValueError("current crosses zero %d times in the sweep" % changes.size)
    low = max(0, changes[0] - points + 1)
    high = min(drive.size, changes[0] + points + 1)
    if high - low < 4:
        raise ValueError("too few points round the zero-current crossing")
    centre = drive[changes[0]]
    fit = np.polynomial.Polynomial.fit(drive[low:high] - centre, current[low:high], 3)
    bracket = (drive[changes[0]] - centre, drive[changes[0] + 1] - centre)
    roots = [root.real for root in fit.roots()
             if abs(root.imag) < 1e-12 and bracket[0] - 1e-12 <= root.real <= bracket[1] + 1e-12]
    if len(roots) != 1:
        raise ValueError("no single zero between the bracketing points")
    return float(roots[0] + centre), float(fit.deriv()(roots[0]))


def current_limits(at_positive, at_negative):
    """Magnitudes of the current into CTRL (ilim_p) and out of it (ilim_n)
    at full drive of each sign, whatever the sign of Gm."""
    if not (math.isfinite(at_positive) and math.isfinite(at_negative)):
        raise ValueError("a limit current is not finite")
    if at_positive * at_negative >= 0:
        raise ValueError("full drive of both signs pushes current the same way")
    into, out_of = max(at_positive, at_negative), min(at_positive, at_negative)
    return into, -out_of


def parked_levels(drive, level, into, out_of):
    """Level of the parked output branch at zero drive, and its change per
    ampere of the current that the enabled OTA would put into CTRL, for
    each sign (park_into, park_out).

    drive and level are three points of the parked run, drive -x, 0 and +x;
    into and out_of are the enabled OTA's full-drive current magnitudes, into
    CTRL for the sign of drive that gives it.
    """
    drive = np.asarray(drive, dtype=float)
    level = np.asarray(level, dtype=float)
    if drive.shape != (3,) or level.shape != (3,):
        raise ValueError("the parked run must hold three drive points")
    if not (np.all(np.isfinite(drive)) and np.all(np.isfinite(level))
            and math.isfinite(into) and math.isfinite(out_of)):
        raise ValueError("parked levels and currents must be finite")
    if not (drive[0] < 0 < drive[2] and abs(drive[1]) < 1e-6 * drive[2]) or into <= 0 or out_of <= 0:
        raise ValueError("drive must run -x, 0, +x and both currents must be positive")
    return float(level[1]), float((level[2] - level[1]) / into), float((level[0] - level[1]) / -out_of)


def tanh_limit(gm, drive, current):
    """Asymptote I of I tanh(gm x / I) through the current read at drive x.

    At the largest drive the pair is not fully steered yet, so the current
    read there is below the limit that the model's tanh needs.
    """
    if not all(math.isfinite(value) for value in (gm, drive, current)):
        raise ValueError("limit inputs must be finite")
    linear = abs(gm * drive)
    current = abs(current)
    if current == 0 or current >= linear:
        raise ValueError("the full-drive current is not below the linear extrapolation")
    low, high = current, 1e3 * current
    for _ in range(200):
        middle = 0.5 * (low + high)
        if middle * math.tanh(linear / middle) < current:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def window_edge(voltage, current, reference):
    """Output voltages at which a saturated current falls to 90 %, 50 % and
    10 % of its value at VREF, walking outwards along the sweep.

    voltage must run from the inside of the window outwards.
    """
    voltage, current = _series(voltage, current, least=3)
    if reference == 0 or not math.isfinite(reference):
        raise ValueError("reference current is zero")
    share = current / reference
    if share[0] < 0.9:
        raise ValueError("the sweep starts past the 90 %% point (%.2f of the reference)" % share[0])
    found = []
    for level in (0.9, 0.5, 0.1):
        below = np.flatnonzero(share < level)
        if below.size == 0:
            raise ValueError("the current never falls to %.0f %%" % (level * 100))
        index = below[0]
        step = (level - share[index - 1]) / (share[index] - share[index - 1])
        found.append(float(voltage[index - 1] + step * (voltage[index] - voltage[index - 1])))
    return tuple(found)


def window_width(upper_edge, lower_edge):
    """tanh width, from the 10 %-90 % spans of both ends."""
    spans = [abs(edge[2] - edge[0]) for edge in (upper_edge, lower_edge)]
    return float(np.mean(spans) / TANH_SPAN)


def pole_from_lag(frequency, response, target):
    """tan(lag) / omega at the target frequency.

    The lag is taken against the lowest swept frequency, which must lie a
    decade or more below the target in the flat band, and tan(lag) / omega
    is interpolated in log frequency between the points either side.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != response.shape or frequency.size < 3:
        raise ValueError("frequency and response must be equal arrays of three or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))) or np.any(response == 0):
        raise ValueError("response holds a zero or non-finite value")
    if np.any(np.diff(frequency) <= 0) or not frequency[0] * 10 <= target < frequency[-1]:
        raise ValueError("sweep must rise and reach from a decade below the target")
    decade = np.searchsorted(frequency, frequency[0] * 10)
    if abs(abs(response[decade] / response[0]) - 1) > 0.05:
        raise ValueError("the response is not flat over the first decade")
    lag = -np.unwrap(np.angle(response / response[0]))
    index = np.searchsorted(frequency, target, side="right") - 1
    pair = lag[index:index + 2]
    if not np.all((pair > 0) & (pair < math.radians(89))):
        raise ValueError("lag near %.3g Hz is not that of a pole" % target)
    tau = np.tan(pair) / (2 * np.pi * frequency[index:index + 2])
    share = np.log(target / frequency[index]) / np.log(frequency[index + 1] / frequency[index])
    return float(tau[0] + share * (tau[1] - tau[0]))


def interval_mean(time, values, start, stop):
    time, values = _series(time, values)
    if start < time[0] or stop > time[-1] + 1e-15 or stop <= start:
        raise ValueError("interval lies outside the record")
    return float(np.mean(np.interp(np.linspace(start, stop, 2001), time, values)))


def error_deg(time, feedback, reference, end, cycles):
    """Phase error as the loop bench defines it: FB against REF_P, less
    the quadrature phase."""
    relative = phase.relative(time, feedback, reference, CARRIER_HZ, end, cycles)
    return phase.wrap(relative - QUADRATURE_DEG)


def checked(values):
    """The parameter set, once every value is finite and plausible.

    The loop's sign is not judged here: a reversed shifter or detector must
    reach the model, whose residual then shows it."""
    missing = sorted(set(PLAUSIBLE) - set(values))
    extra = sorted(set(values) - set(PLAUSIBLE))
    if missing or extra:
        raise ValueError("parameters missing %s, unexpected %s" % (missing, extra))
    for name, value in values.items():
        low, high = PLAUSIBLE[name]
        size = abs(value) if name in MAGNITUDE else value
        if not math.isfinite(value) or not low <= size <= high:
            raise ValueError("%s = %.4g lies outside %.4g to %.4g" % (name, value, low, high))
    return {name: float(value) for name, value in values.items()}


# ============================================================================
# Schedules
# ============================================================================

def detector_schedule():
    """Plateaus of the detector run: (start, end, amplitude, set phase, block)."""
    plateaus = []
    time = 0.0
    for block, amplitude in enumerate(SOURCE_AMPLITUDES_V):
        for index, set_deg in enumerate(SNAKE_DEG):
            if index == 0:
                cycles = OPENING_CYCLES if block == 0 else BLOCK_CYCLES
            elif abs(set_deg) == max(abs(value) for value in SNAKE_DEG):
                cycles = TURN_CYCLES
            else:
                cycles = STEP_CYCLES
            plateaus.append((time, time + cycles * CYCLE_S, amplitude, set_deg, block))
            time += cycles * CYCLE_S
    return plateaus


def shifter_schedule():
    """Plateaus of the shifter run: (start, end, control level)."""
    count = int(round((CONTROL_TOP_V - CONTROL_CENTRE_V) / CONTROL_STEP_V))
    levels = [CONTROL_CENTRE_V + k * CONTROL_STEP_V for k in range(count + 1)]
    count = int(round((CONTROL_CENTRE_V - CONTROL_BOTTOM_V) / CONTROL_STEP_V))
    levels += [CONTROL_CENTRE_V - k * CONTROL_STEP_V for k in range(1, count + 1)]
    plateaus = []
    time = 0.0
    for index, level in enumerate(levels):
        if index == 0:
            cycles = SHIFTER_OPENING_CYCLES
        elif level < levels[index - 1] - 2 * CONTROL_STEP_V:
            cycles = SHIFTER_JUMP_CYCLES
        else:
            cycles = SHIFTER_STEP_CYCLES
        plateaus.append((time, time + cycles * CYCLE_S, level))
        time += cycles * CYCLE_S
    return plateaus


def pwl(points):
    return " ".join("%.9e %.9g" % point for point in points)


def stepped(plateaus, value, edge, opening=None):
    """PWL points holding value(plateau) on each plateau, edges of length edge."""
    points = opening or [(0.0, value(plateaus[0]))]
    for previous, following in zip(plateaus, plateaus[1:]):
        if value(following) != value(previous):
            points += [(following[0], value(previous)), (following[0] + edge, value(following))]
    points.append((plateaus[-1][1], value(plateaus[-1])))
    return pwl(points)


# ============================================================================
# Decks
# ============================================================================

def stimulus_lines(text, names=STIMULUS_NAMES):
    """The lines of the loop stimulus that define names, parameters by their
    own name and elements by theirs, with their continuation lines."""
    found = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            current = None
            continue
        if words[0].startswith("+"):
            if current is not None:
                found[current].append(line)
            continue
        key = words[1].split("=")[0] if words[0].lower() == ".param" and len(words) > 1 else words[0]
        current = key if key in names else None
        if current is not None:
            if current in found:
                raise ValueError("%s is defined twice in the stimulus" % current)
            found[current] = [line]
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError("the stimulus lacks %s" % missing)
    return "\n".join(line for name in names for line in found[name])


def _deck(runner, name, **fields):
    with open(os.path.join(DECKS, name + ".sp")) as handle:
        body = handle.read()
    if "@stimulus@" in body:
        with open(STIMULUS) as handle:
            fields["stimulus"] = stimulus_lines(handle.read())
    for key, text in fields.items():
        body = body.replace("@%s@" % key, text)
    if "@" in body:
        raise SimulationError("%s has a field left unset" % name)
    runner.run(name, body)


def _plot(runner, name):
    try:
        return raw.read(runner.path(name))[-1]
    except OSError as error:
        raise SimulationError("no %s after the run: %s" % (name, error))


def _alive(plot, deck):
    if not bias.core_alive(raw.trace(plot, "xbias.ns")):
        raise SimulationError("the bias core is dead in %s" % deck)


def detector_parameters(runner):
    plateaus = detector_schedule()
    stop = plateaus[-1][1]
    phase_points = stepped(plateaus, lambda plateau: plateau[3], EDGE_S)
    opening = [(0.0, 0.0), (RAMP_S, plateaus[0][2])]
    amplitude_points = stepped(plateaus, lambda plateau: plateau[2], EDGE_S, opening)
    _deck(runner, "signal_detector", phase=phase_points, amplitude=amplitude_points,
          stop="%.9e" % stop)
    plot = _plot(runner, "signal_detector.raw")
    _alive(plot, "signal_detector")
    time = plot["time"]
    feedback = raw.trace(plot, "fb")
    reference = raw.trace(plot, "ref_p")
    output = raw.trace(plot, "pdp") - raw.trace(plot, "pdn")

    readings = []
    for start, end, amplitude, set_deg, block in plateaus:
        level, _ = phase.fundamental(time, feedback, CARRIER_HZ, end, READ_CYCLES)
        readings.append({
            "block": block,
            "set": set_deg,
            "start": start,
            "end": end,
            "amplitude": level,
            "error": error_deg(time, feedback, reference, end, READ_CYCLES),
            "output": interval_mean(time, output, end - READ_CYCLES * CYCLE_S, end),
        })

    result = {}
    for block in range(len(SOURCE_AMPLITUDES_V)):
        mine = [reading for reading in readings if reading["block"] == block]
        gain, null = sine_fit([reading["error"] for reading in mine],
                              [reading["output"] for reading in mine])
        result["pd_amp%d" % (block + 1)] = float(np.mean([reading["amplitude"] for reading in mine]))
        result["pd_gain%d" % (block + 1)] = gain
        result["pd_null%d" % (block + 1)] = null

    # hold pole: the first 10 deg step of the middle amplitude, from a long
    # plateau to one read from both sides
    mine = [reading for reading in readings if reading["block"] == TAU_BLOCK]
    initial = mine[0]["output"]
    final = np.mean([reading["output"] for reading in mine if reading["set"] == mine[1]["set"]])
    origin = mine[1]["start"] + EDGE_S / 2
    centres, means = sliding_mean(time, output, mine[1]["start"], mine[1]["end"])
    result["tau_pd"] = rise_time(centres, means, origin, initial, final)
    return result, interval_mean(time, raw.trace(plot, "vref"), 0.5 * stop, stop)


def ota_parameters(runner):
    _deck(runner, "signal_ota")
    operating = _plot(runner, "signal_ota_op.raw")
    _alive(operating, "signal_ota")
    vref = float(raw.trace(operating, "vref")[0])
    result = {"vref": vref}

    sweep = _plot(runner, "signal_ota_gm.raw")
    _alive(sweep, "signal_ota gm sweep")
    drive = raw.trace(sweep, "pdp") - raw.trace(sweep, "pdn")
    result["ota_vos"], result["gm"] = zero_crossing(drive, raw.trace(sweep, "i(vout)"))

    limit = _plot(runner, "signal_ota_limit.raw")
    _alive(limit, "signal_ota limits")
    drive = raw.trace(limit, "pdp") - raw.trace(limit, "pdn")
    current = raw.trace(limit, "i(vout)")
    if drive.size != 2 or not drive[0] < 0 < drive[1]:
        raise ValueError("limit run holds %d points, not one each side" % drive.size)
    into, out_of = current_limits(current[1], current[0])
    result["ilim_p"] = tanh_limit(result["gm"], drive[1] if current[1] > 0 else drive[0], into)
    result["ilim_n"] = tanh_limit(result["gm"], drive[0] if current[1] > 0 else drive[1], out_of)

    parked = _plot(runner, "signal_ota_parked.raw")
    _alive(parked, "signal_ota parked branch")
    drive = raw.trace(parked, "pdp") - raw.trace(parked, "pdn")
    level = raw.trace(parked, "xota.branch")
    if current[1] < 0:
        drive, level = -drive[::-1], level[::-1]
    result["v_park"], result["park_into"], result["park_out"] = parked_levels(
        drive, level, into, out_of)

    edges = []
    for name, reference in (("upper", into), ("lower", -out_of)):
        sweep = _plot(runner, "signal_ota_%s.raw" % name)
        _alive(sweep, "signal_ota %s window" % name)
        voltage = raw.trace(sweep, "ctrl")
        current = raw.trace(sweep, "i(vout)")
        order = np.argsort(voltage if name == "upper" else -voltage)
        edges.append(window_edge(voltage[order], current[order], reference))
    result["win_hi"] = edges[0][1]
    result["win_lo"] = edges[1][1]
    result["win_w"] = window_width(*edges)

    sweep = _plot(runner, "signal_ota_ac.raw")
    response = sweep["i(vout)"] / (sweep["v(pdp)"] - sweep["v(pdn)"])
    result["tau_m"] = pole_from_lag(sweep["frequency"].real, response, TAU_M_HZ)

    return result


def shifter_parameters(runner):
    plateaus = shifter_schedule()
    stop = plateaus[-1][1]
    _deck(runner, "signal_shifter",
          control=stepped(plateaus, lambda plateau: plateau[2], CONTROL_EDGE_S),
          stop="%.9e" % stop)
    plot = _plot(runner, "signal_shifter.raw")
    _alive(plot, "signal_shifter")
    time = plot["time"]
    feedback = raw.trace(plot, "fb")
    reference = raw.trace(plot, "ref_p")
    control = raw.trace(plot, "ctrl")
    vref = interval_mean(time, raw.trace(plot, "vref"), 0.5 * stop, stop)

    levels, errors, amplitudes = [], [], []
    for start, end, _ in plateaus:
        levels.append(interval_mean(time, control, end - SHIFTER_READ_CYCLES * CYCLE_S, end))
        errors.append(error_deg(time, feedback, reference, end, SHIFTER_READ_CYCLES))
        amplitudes.append(phase.fundamental(time, feedback, CARRIER_HZ, end, SHIFTER_READ_CYCLES)[0])
    errors = np.degrees(np.unwrap(np.radians(errors)))
    x = np.array(levels) - vref

    result = {}
    for knot, value in enumerate(knot_values(levels, errors)):
        result["sh_%02d" % knot] = value
    for name, value in zip(("fa0", "fa1", "fa2"), polynomial(x, amplitudes, 2)):
        result[name] = value
    result["pa_amp_char"] = PA_AMPLITUDE_CODE7_V

    # control pole: the first step, timed from CTRL's own midpoint
    start, end, _ = plateaus[1]
    middle = 0.5 * (levels[0] + levels[1])
    crossed = np.flatnonzero((time >= start) & ((control - middle) * np.sign(levels[1] - levels[0]) >= 0))
    if crossed.size == 0:
        raise ValueError("CTRL never makes its first step")
    centres = np.array([start + (k + 0.5) * CYCLE_S / TRACK_STEPS
                        for k in range(int((end - start) / CYCLE_S * TRACK_STEPS))])
    centres = centres[centres + CYCLE_S / 2 <= end + 1e-15]
    track = [error_deg(time, feedback, reference, centre + CYCLE_S / 2, 1) for centre in centres]
    track = errors[0] + phase.wrap(np.array(track) - errors[0])
    result["tau_sh"] = rise_time(centres, track, time[crossed[0]], errors[0], errors[1])
    return result, vref


def measure(runner):
    """Detector, OTA and shifter parameters of the loop model at the runner's
    corner, in SI units with phases in degrees."""
    values = ota_parameters(runner)
    detector, detector_vref = detector_parameters(runner)
    shifter, shifter_vref = shifter_parameters(runner)
    for deck, level in (("detector", detector_vref), ("shifter", shifter_vref)):
        if abs(level - values["vref"]) > 2e-3:
            raise ValueError("VREF of the %s run (%.4f V) differs from the OTA run's (%.4f V)"
                             % (deck, level, values["vref"]))
    values.update(detector)
    values.update(shifter)
    return checked(values)
