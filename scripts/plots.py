# ----------------------------------------------------------------------------
# plots.py  Datasheet curves from named run folders
# ----------------------------------------------------------------------------
import argparse
import functools
import json
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Patch  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
from measure import agreement, codes, hold, loop, phase, raw, shifter, step, windows  # noqa: E402
from model import bench as model_bench  # noqa: E402
import droop_post  # noqa: E402
import step_post  # noqa: E402

DPI = 90
WIDTH = 7.0
SHORT = 3.5
TALL = 4.5
CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}
CELL_NAMES = {"ota": "OTA", "storage_array": "storage array"}
GROUPS = ("calibration", "residual", "code_change", "step", "shifter", "droop", "model", "long")

# the final value of the step is the mean of its last 100 ns, and the band
# is 1 deg either side, as the step bench takes them
FINAL_WINDOW = 100e-9
STEP_BAND_DEG = 1.0

# bus floating between two codes, bias start-up of the agreement record
FLOATING_WINDOW = 5e-9
STARTUP = 0.2e-6

AGREEMENT_LINE = re.compile(r"record\s+(\w+)\s+at\s+(\S+)\s+ns\s+transistors\s+(\S+)\s+model\s+(\S+)\s+deg")


class Stop(SystemExit):
    pass


# ---------------------------------------------------------------- run folders
class Runs:
    """Run folders BENCH/CORNER below one or more roots, first root first."""

    def __init__(self, roots):
        self.roots = roots

    def folder(self, bench, corner, *names):
        looked = []
        for root in self.roots:
            folder = os.path.join(root, bench, corner)
            absent = [name for name in names if not os.path.isfile(os.path.join(folder, name))]
            if not absent:
                return folder
            looked += [os.path.join(folder, name) for name in absent]
        if not self.roots:
            raise Stop("plots: no run root given (--runs), so %s/%s/%s cannot be found"
                          % (bench, corner, names[0]))
        raise Stop("plots: missing %s" % ", ".join(looked))


def shown(path):
    return os.path.relpath(os.path.abspath(path), ROOT)


@functools.lru_cache(maxsize=4)
def read(path):
    try:
        return raw.read(path)
    except (OSError, ValueError) as error:
        raise ValueError("%s: %s" % (shown(path), error))


def conditions(folder):
    """Supply (V) and temperature (C) of a run, from its deck or corner header."""
    for name in ("run.sp", "header.spice"):
        path = os.path.join(folder, name)
        if not os.path.isfile(path):
            continue
        with open(path) as handle:
            text = handle.read()
        supply = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", text, re.M | re.I)
        temperature = re.search(r"^\.temp\s+(\S+)", text, re.M | re.I)
        if not supply or not temperature:
            raise Stop("plots: %s gives no supply or temperature" % shown(path))
        return float(supply.group(1)), float(temperature.group(1))
    raise Stop("plots: %s holds neither run.sp nor header.spice" % shown(folder))


def corner_label(folder):
    supply, temperature = conditions(folder)
    return "%s corner (%.2f V, %g C)" % (os.path.basename(folder), supply, temperature)


def spoken(words):
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def netlist(folder):
    """Which cells of a run were extracted, from the banner lines of its cells.spice."""
    path = os.path.join(folder, "cells.spice")
    if not os.path.isfile(path):
        raise Stop("plots: missing %s" % shown(path))
    with open(path) as handle:
        extracted = re.findall(r"^\*\s+(\w+), extracted\b", handle.read(), re.M)
    if not extracted:
        return "schematic"
    return spoken([CELL_NAMES.get(name, name.replace("_", " ")) for name in extracted]) + " extracted"


def netlists(folders):
    """Netlists and corner names of a figure drawn from several corners."""
    found = []
    for folder in folders:
        if netlist(folder) not in found:
            found.append(netlist(folder))
    corners = spoken([os.path.basename(folder) for folder in folders])
    return "%s, %s corners" % ("; ".join(found), corners)


def finish(figure, output, sources):
    # folders that hold the same files share one entry of the source line
    held = {}
    for path in sources:
        folder, name = os.path.split(shown(path))
        held.setdefault(folder, []).append(name)
    groups = {}
    for folder, names in held.items():
        groups.setdefault((os.path.dirname(folder), tuple(names)), []).append(os.path.basename(folder))
    parts = []
    for (parent, names), leaves in groups.items():
        leaf = leaves[0] if len(leaves) == 1 else "{%s}" % ",".join(leaves)
        parts.append("%s/%s/ %s" % (parent, leaf, ", ".join(names)))
    figure.text(0.005, 0.012, "from " + "; ".join(parts), fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(output, dpi=DPI)
    plt.close(figure)
    print("wrote %s" % shown(output))


def logic(axis, time, traces, supply):
    """Logic traces stacked one above the other, each scaled to its supply."""
    for index, (name, values) in enumerate(traces):
        axis.plot(time, index * 1.5 + values / supply, lw=0.8, color="0.2")
    axis.set_yticks([index * 1.5 + 0.5 for index in range(len(traces))])
    axis.set_yticklabels([name for name, _ in traces])
    axis.set_ylim(-0.3, len(traces) * 1.5 - 0.2)


# ---------------------------------------------------------------- loop bench
class LoopRun:
    """Traces, visits and calibration end of one loop bench run."""

    def __init__(self, folder):
        self.folder = folder
        self.path = os.path.join(folder, "loop.raw")
        self.supply, _ = conditions(folder)
        plot = read(self.path)[0]
        self.plot = plot
        self.time = plot["time"]
        self.feedback = raw.trace(plot, "fb")
        self.reference = raw.trace(plot, "ref_p")
        self.selects = [raw.trace(plot, "sel%d" % code) for code in range(8)]
        self.enable = raw.trace(plot, "ota_en")
        self.visits = windows.visits(self.time, self.selects, self.enable,
                                     raw.trace(plot, "preset"), self.supply)
        self.done_at = loop.calibration_end(self.time, raw.trace(plot, "cal_done"), self.supply)

    def residual_track(self, start, end, cycles):
        ends, track = phase.track(self.time, self.feedback, self.reference, loop.CARRIER_HZ,
                                  start, end, cycles=cycles)
        return ends, phase.wrap(track - loop.QUADRATURE_DEG)


@functools.lru_cache(maxsize=3)
def loop_run(folder):
    return LoopRun(folder)


def calibration_figure(folder, output):
    run = loop_run(folder)
    ends, residual = run.residual_track(0.1e-6, run.time[-1], 9)
    control = np.interp(ends, run.time, raw.trace(run.plot, "xw.ctrl"))
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(WIDTH, TALL))
    top.plot(ends * 1e6, residual, lw=0.8)
    top.set_ylim(-10, 10)
    top.set_ylabel("residual phase (deg)")
    top.grid(alpha=0.3)
    bottom.plot(ends * 1e6, control, lw=0.8, color="tab:red")
    bottom.set_ylabel("CTRL bus (V)")
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    figure.suptitle("Calibration and revisits, %s, %s" % (netlist(folder), corner_label(folder)),
                    fontsize=10)
    finish(figure, output, [run.path])


def residual_figure(folders, output):
    figure, axis = plt.subplots(figsize=(WIDTH, SHORT))
    width = 0.8 / len(folders)
    handles = []
    tallest = 0.0
    for index, folder in enumerate(folders):
        run = loop_run(folder)
        amplitudes, found = loop.code_windows(run.time, run.feedback, run.reference,
                                              run.visits, run.done_at)
        missing = [code for code in range(8) if code not in amplitudes]
        if missing:
            raise ValueError("codes %s were never locked in %s" % (missing, shown(run.path)))
        corner = os.path.basename(folder)
        values = [codes.code_residual(value for _, value in found[code]) for code in range(8)]
        judged = [amplitudes[code] >= codes.FEEDBACK_FLOOR_V for code in range(8)]
        positions = np.arange(8) + (index - (len(folders) - 1) / 2) * width
        colour = COLOURS.get(corner, "0.5")
        bars = axis.bar(positions, values, width, color=colour, edgecolor=colour)
        handles.append(Patch(color=colour, label=corner_label(folder)))
        tallest = max(tallest, max(values))
        for bar, counted in zip(bars, judged):
            if not counted:
                bar.set_facecolor("white")
                bar.set_hatch("////")
        for code in range(8):
            print("residual_codes %-4s code %d  %6.3f deg  fb %5.1f mV%s"
                  % (corner, code, values[code], amplitudes[code] * 1e3,
                     "" if judged[code] else "  below the floor"))
    handles.append(Patch(facecolor="white", edgecolor="0.3", hatch="////",
                         label="FB below %.0f mV, not judged" % (codes.FEEDBACK_FLOOR_V * 1e3)))
    axis.legend(handles=handles, fontsize=7, ncol=2, loc="upper center")
    axis.set_ylim(0, 1.4 * tallest)
    axis.set_xticks(range(8))
    axis.set_xlabel("code")
    axis.set_ylabel("residual phase (deg)")
    axis.grid(alpha=0.3, axis="y")
    figure.suptitle("Residual phase of every code, %s" % netlists(folders), fontsize=10)
    finish(figure, output, [os.path.join(folder, "loop.raw") for folder in folders])


def bus_step(run, edge, end, before, target):
    """Peak and duration of a bus step, from a per-cycle track from edge to end."""
    ends, residual = run.residual_track(edge, end, 1)
    return loop.excursion(ends, residual, edge, before, target)


def step_text(name, edge, peak, before, target, duration):
    settled = ("not within %g deg of %+.2f deg by the next edge" % (loop.BAND_DEG, target)
               if duration is None else "within %g deg of %+.2f deg after %.1f ns"
               % (loop.BAND_DEG, target, duration * 1e9))
    return "%s at %.1f ns: peak %+.2f deg from %+.2f deg, %s" % (name, edge * 1e9, peak, before, settled)


def code_change_figure(folder, output, count):
    run = loop_run(folder)
    changes = [(before, after) for before, after in zip(run.visits, run.visits[1:])
               if after["start"] >= run.done_at and before["code"] != after["code"]
               and before["enable_fall"] is not None and after["enable_rise"] is not None]
    if len(changes) < count:
        raise ValueError("%s holds %d select changes after calibration, not %d"
                         % (shown(run.path), len(changes), count))
    changes = changes[:count]

    # A code change moves the bus twice: OTA_EN falls with the old select,
    # and the new select rises after the bus has floated. The first step
    # starts from the refreshed value (the loop bench's revisit window) and
    # settles to the floating value. The second starts there and settles to
    # the loop bench's held value. The peak is the largest per-cycle
    # departure from the start value, and the duration runs from the edge to
    # the end of the last cycle more than 1 deg from the settled value.
    # The select edge moves the bus before it crosses mid-supply, so the
    # floating value is taken over 4 cycles ending one cycle before it.
    figure, axes = plt.subplots(2, count, figsize=(WIDTH, TALL), squeeze=False,
                                gridspec_kw={"height_ratios": [2, 1]})
    for column, (before, after) in enumerate(changes):
        fall, start, rise = before["enable_fall"], after["start"], after["enable_rise"]
        refreshed = loop.residual(run.time, run.feedback, run.reference, fall,
                                  min(loop.DWELL_WINDOW, fall - before["enable_rise"]))
        quiet = start - 1 / loop.CARRIER_HZ
        floating = loop.residual(run.time, run.feedback, run.reference, quiet, FLOATING_WINDOW)
        held = loop.residual(run.time, run.feedback, run.reference, rise, loop.SETTLE_WINDOW)
        release = bus_step(run, fall, quiet, refreshed, floating)
        select = bus_step(run, start, rise, floating, held)
        print("code change %d to %d" % (before["code"], after["code"]))
        print("  " + step_text("OTA_EN and SEL%d fall" % before["code"], fall, release[0],
                               refreshed, floating, release[1]))
        print("  " + step_text("SEL%d rises" % after["code"], start, select[0], floating, held,
                               select[1]))

        first, last = fall - 10e-9, min(rise + 20e-9, run.time[-1])
        ends, residual = run.residual_track(first, last, 1)
        top, bottom = axes[0][column], axes[1][column]
        top.sharey(axes[0][0])
        top.axhspan(held - loop.BAND_DEG, held + loop.BAND_DEG, color="tab:green", alpha=0.2)
        for edge in (fall, start):
            top.axvline(edge * 1e9, color="0.5", ls=":", lw=0.8)
        top.plot(ends * 1e9, residual, lw=0.9, marker=".", ms=2)
        lines = ["code %d to %d" % (before["code"], after["code"])]
        for name, (peak, duration) in (("release", release), ("select", select)):
            lines.append("%s %+.1f deg%s" % (name, peak, "" if duration is None
                                              else ", %.1f ns" % (duration * 1e9)))
        top.set_title("\n".join(lines), fontsize=7)
        top.grid(alpha=0.3)
        top.tick_params(labelsize=7, labelleft=column == 0)
        bottom.sharex(top)
        inside = (run.time >= first) & (run.time <= last)
        traces = [("OTA_EN", run.enable[inside]),
                  ("SEL%d" % before["code"], run.selects[before["code"]][inside]),
                  ("SEL%d" % after["code"], run.selects[after["code"]][inside])]
        logic(bottom, run.time[inside] * 1e9, traces, run.supply)
        bottom.tick_params(labelsize=7)
        bottom.set_xlabel("time (ns)", fontsize=8)
    axes[0][0].set_ylabel("FB phase from\nquadrature (deg)")
    figure.suptitle("Phase per carrier cycle at code changes, %s, %s"
                    % (netlist(folder), corner_label(folder)), fontsize=10)
    finish(figure, output, [run.path])


# ---------------------------------------------------------------- step bench
def step_figure(folder, output):
    path = os.path.join(folder, "step.raw")
    plot = read(path)[0]
    time = plot["time"]
    ends, track = phase.track(time, raw.trace(plot, "fb"), raw.trace(plot, "ref_p"),
                              step_post.CARRIER_HZ, step_post.TRACK_FROM, time[-1], cycles=2)
    settle, overshoot, shift = step.response(ends, track, step_post.STEP_TIME, step_post.STEP_DEG,
                                             window=FINAL_WINDOW, tolerance=STEP_BAND_DEG)
    final = step._mean_over(ends, track, ends[-1] - FINAL_WINDOW, ends[-1])
    print("step %s: settle %.2f ns, overshoot %.3f %%, return error %.3f deg"
          % (os.path.basename(folder), settle, overshoot, abs(shift)))

    figure, axis = plt.subplots(figsize=(WIDTH, SHORT))
    axis.plot(ends * 1e9, track - final, lw=0.9, label="FB phase per 2 cycles")
    axis.axhspan(-STEP_BAND_DEG, STEP_BAND_DEG, color="tab:green", alpha=0.2,
                 label="settle band, ±%g deg" % STEP_BAND_DEG)
    axis.axvline(step_post.STEP_TIME * 1e9, color="0.5", ls=":", lw=0.8)
    if settle < step.NO_RETURN_SETTLE_NS:
        axis.axvline(step_post.STEP_TIME * 1e9 + settle, color="tab:red", ls="--", lw=0.8,
                     label="settled after %.0f ns, overshoot %.1f %%" % (settle, overshoot))
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("phase from final value (deg)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    figure.suptitle("%g deg phase step, %s, %s" % (step_post.STEP_DEG, netlist(folder),
                                                   corner_label(folder)), fontsize=10)
    finish(figure, output, [path])


# ---------------------------------------------------------------- shifter bench
def shifter_curve(folder):
    """Control, phase from centre, amplitude and figures of one shifter run."""
    points, centres = [], []
    for name in ("shifter_up.raw", "shifter_down.raw"):
        plot = read(os.path.join(folder, name))[-1]
        found, _ = shifter.sweep(plot)
        points.extend(found)
        centres.append(float(np.mean(raw.trace(plot, "vref"))))
    control, relative, amplitude = shifter.merged(points)
    centre = float(np.mean(centres))
    values = shifter.figures(control, relative, amplitude, centre)
    return control, relative - np.interp(centre, control, relative), amplitude, values


def shifter_sources(folders):
    return [os.path.join(folder, name) for folder in folders
            for name in ("shifter_up.raw", "shifter_down.raw")]


def shifter_figure(folder, output):
    control, relative, amplitude, _ = shifter_curve(folder)
    figure, axis = plt.subplots(figsize=(WIDTH, SHORT))
    phase_line = axis.plot(control, relative, marker="o", ms=3, label="phase")
    axis.set_xlabel("CTRL (V)")
    axis.set_ylabel("phase from centre (deg)")
    axis.grid(alpha=0.3)
    other = axis.twinx()
    amplitude_line = other.plot(control, 20 * np.log10(amplitude / np.max(amplitude)),
                                color="tab:green", ls="--", label="amplitude")
    other.set_ylabel("amplitude from peak (dB)")
    axis.legend(handles=phase_line + amplitude_line, fontsize=7)
    figure.suptitle("Phase shifter and CML buffer, %s, %s" % (netlist(folder), corner_label(folder)),
                    fontsize=10)
    finish(figure, output, shifter_sources([folder]))


def shifter_corners_figure(folders, output):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(WIDTH, TALL))
    for folder in folders:
        corner = os.path.basename(folder)
        control, relative, amplitude, values = shifter_curve(folder)
        colour = COLOURS.get(corner, "0.5")
        top.plot(control, relative, marker="o", ms=2.5, lw=0.9, color=colour,
                 label=corner_label(folder))
        bottom.plot(control, 20 * np.log10(amplitude / np.max(amplitude)), marker="o", ms=2.5,
                    lw=0.9, color=colour)
        print("shifter %-4s range %.1f deg, slope max %.0f deg/V, amplitude %.2f dB over ±%g deg"
              % (corner, values["range_deg"], values["slope_max_deg_per_v"],
                 values["amp_var_db"], shifter.TARGET_DEG))
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    top.set_ylabel("phase from centre (deg)")
    top.legend(fontsize=7)
    bottom.set_ylabel("amplitude from\npeak (dB)")
    bottom.set_xlabel("CTRL (V)")
    figure.suptitle("Phase shifter and CML buffer, %s" % netlists(folders), fontsize=10)
    finish(figure, output, shifter_sources(folders))


# ---------------------------------------------------------------- droop bench
def droop_figure(folder, output):
    path = os.path.join(folder, "droop_hold.raw")
    plot = read(path)[-1]
    time = plot["time"]
    slope = droop_post.slope_max(folder)
    figure, axis = plt.subplots(figsize=(WIDTH, SHORT))
    entries = (("entry 0, written low", droop_post.ENTRY_LOW),
               ("entry 1, written high", droop_post.ENTRY_HIGH))
    for label, (node, _, _, start, end) in entries:
        trace = raw.trace(plot, node)
        inside = (time >= start) & (time <= end)
        drift = trace[inside] - hold.value_at(time, trace, start)
        axis.plot((time[inside] - start) * 1e6, drift * 1e3, lw=0.9, label=label)
        change = hold.change(time, trace, start, end)
        print("droop %s %s: %.4f mV, %.5f deg over %.0f us at %.1f deg/V"
              % (os.path.basename(folder), node, change * 1e3, hold.phase_of(change, slope),
                 (end - start) * 1e6, slope))
    axis.secondary_yaxis("right", functions=(lambda mv: mv * 1e-3 * slope,
                                             lambda deg: deg / slope * 1e3)).set_ylabel("phase (deg)")
    axis.set_xlabel("time from the start of the hold (us)")
    axis.set_ylabel("change of the held entry (mV)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, title="phase at the largest shifter slope, %.0f deg/V" % slope,
                title_fontsize=7)
    figure.suptitle("Hold droop, %s, %s" % (netlist(folder), corner_label(folder)), fontsize=10)
    finish(figure, output, [path] + shifter_sources([folder]))


# ---------------------------------------------------------------- model bench
def agreement_points(path):
    """Agreement points (name, time, transistors, model) printed in the model bench log."""
    with open(path, errors="replace") as handle:
        found = AGREEMENT_LINE.findall(handle.read())
    return [(name, float(time) * 1e-9, float(transistors), float(model))
            for name, time, transistors, model in found]


def model_figure(folder, output):
    transistor_path = os.path.join(folder, "record_transistors.raw")
    model_path = os.path.join(folder, "record_model.raw")
    log_path = os.path.join(folder, "command.log")
    plot = read(transistor_path)[0]
    time = plot["time"]
    supply, _ = conditions(folder)
    ends, track = phase.track(time, raw.trace(plot, "fb"), raw.trace(plot, "ref_p"),
                              agreement.CARRIER_HZ, time[0], time[-1], cycles=1)
    transistors = phase.wrap(track - model_bench.QUADRATURE_DEG)
    model_plot = read(model_path)[0]

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(WIDTH, TALL),
                                         gridspec_kw={"height_ratios": [2, 1]})
    top.plot(ends * 1e9, transistors, lw=0.8, label="transistors, FB against REF_P per cycle")
    top.plot(model_plot["time"] * 1e9, raw.trace(model_plot, "residual"), lw=1.2,
             color="tab:red", label="model, v(residual)")
    points = agreement_points(log_path)
    if points:
        at = np.array([point[1] for point in points]) * 1e9
        top.plot(at, [point[2] for point in points], "o", mfc="none", color="tab:blue",
                 label="agreement points, transistors")
        top.plot(at, [point[3] for point in points], "x", color="tab:red",
                 label="agreement points, model")
        for name, instant, value, _ in points:
            top.annotate(name, (instant * 1e9, value), fontsize=7, xytext=(3, 4),
                         textcoords="offset points")
            print("model record %s at %.1f ns" % (name, instant * 1e9))
    else:
        print("model record: %s holds no agreement points, so none are marked" % shown(log_path))
    # the scale leaves out the bias start-up, where the phase spins
    settled = transistors[ends > ends[0] + STARTUP]
    span = max(10.0, 1.2 * np.max(np.abs(settled)))
    top.set_ylim(-span, span)
    top.set_ylabel("phase from\nquadrature (deg)")
    top.grid(alpha=0.3)
    top.legend(fontsize=6, ncol=2)
    traces = [("OTA_EN", raw.trace(plot, "ota_en")), ("PRESET", raw.trace(plot, "preset")),
              ("SEL3", raw.trace(plot, "sel3")), ("SEL7", raw.trace(plot, "sel7"))]
    logic(bottom, time * 1e9, traces, supply)
    bottom.set_xlabel("time (ns)")
    figure.suptitle("Model against transistors (%s), %s"
                    % (netlist(folder), corner_label(folder)), fontsize=10)
    finish(figure, output, [transistor_path, model_path, log_path])


# ---------------------------------------------------------------- long record
def long_corner(path, given):
    """Corner of a long record: the folder of the model card it was run with."""
    if given:
        return given
    try:
        with open(path) as handle:
            card = json.load(handle).get("card", "")
    except ValueError as error:
        raise Stop("plots: %s is not a long record: %s" % (shown(path), error))
    corner = os.path.basename(os.path.dirname(card))
    if corner not in CORNERS:
        raise Stop("plots: the corner of %s cannot be told from its card %r, so give --long-corner"
                      % (shown(path), card))
    return corner


def histogram_figure(path, output, corner):
    with open(path) as handle:
        record = json.load(handle)
    series = []
    for key, label in (("held_deg", "held windows"), ("refreshed_deg", "refresh ends")):
        if key not in record:
            raise ValueError("%s has no %s" % (shown(path), key))
        values = np.asarray(record[key], dtype=float)
        if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
            raise ValueError("%s holds no finite list of %s" % (shown(path), key))
        worst = loop.largest(values)
        series.append((values, "%s, %d, worst %+.2f deg" % (label, values.size, worst)))
        print("long record %s: %d values, worst %+.3f deg" % (label, values.size, worst))
    everything = np.concatenate([values for values, _ in series])
    bins = np.linspace(np.min(everything), np.max(everything), 81)
    figure, axis = plt.subplots(figsize=(WIDTH, SHORT))
    for values, label in series:
        axis.hist(values, bins=bins, histtype="step", lw=1.0, label=label)
    axis.set_yscale("log")
    axis.set_xlabel("residual phase (deg)")
    axis.set_ylabel("count")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    served = record.get("changes_served")
    what = "Long random-code record" + (", %d code changes" % served if served else "")
    figure.suptitle("%s, model, %s corner" % (what, corner), fontsize=10)
    finish(figure, output, [path])


# ---------------------------------------------------------------- command line
def arguments():
    parser = argparse.ArgumentParser(
        description="Datasheet curves from the raw files of run folders BENCH/CORNER.")
    parser.add_argument("--runs", action="append", default=[], metavar="ROOT",
                        help="folder holding BENCH/CORNER run folders; repeat to search several")
    parser.add_argument("--out", default="doc/img", help="folder for the PNG files")
    parser.add_argument("--all", action="store_true", help="every figure below")
    parser.add_argument("--calibration", action="store_true", help="loop_tt.png")
    parser.add_argument("--residual", action="store_true", help="residual_codes.png")
    parser.add_argument("--code-change", action="store_true", help="code_change_tt.png")
    parser.add_argument("--changes", type=int, default=3, help="code changes drawn (default 3)")
    parser.add_argument("--step", action="store_true", help="step_slow.png")
    parser.add_argument("--shifter", action="store_true", help="shifter_corners.png and shifter_tt.png")
    parser.add_argument("--droop", action="store_true", help="droop_fast.png")
    parser.add_argument("--model", nargs="*", choices=CORNERS, metavar="CORNER",
                        help="model_record_CORNER.png (tt when no corner is named)")
    parser.add_argument("--long", metavar="JSON", help="long_histogram.png from a long random-code record")
    parser.add_argument("--long-corner", choices=CORNERS,
                        help="corner of the long record when its card does not say")
    return parser.parse_args()


def main():
    options = arguments()
    runs = Runs(options.runs)
    asked = {group: options.all for group in GROUPS}
    for group in GROUPS:
        if getattr(options, group) not in (None, False):
            asked[group] = True
    model_corners = options.model or ["tt"]
    if asked["long"] and not options.long:
        raise Stop("plots: long_histogram.png needs --long JSON")
    if not any(asked.values()):
        raise Stop("plots: no figure asked for (--all or a figure option)")

    # every source is found before anything is drawn
    plan = []
    if asked["calibration"]:
        plan.append((calibration_figure, runs.folder("loop", "tt", "loop.raw"), "loop_tt.png"))
    if asked["residual"]:
        plan.append((residual_figure, [runs.folder("loop", corner, "loop.raw") for corner in CORNERS],
                     "residual_codes.png"))
    if asked["code_change"]:
        plan.append((functools.partial(code_change_figure, count=options.changes),
                     runs.folder("loop", "tt", "loop.raw"), "code_change_tt.png"))
    if asked["step"]:
        plan.append((step_figure, runs.folder("step", "slow", "step.raw"), "step_slow.png"))
    if asked["shifter"]:
        folders = [runs.folder("shifter", corner, "shifter_up.raw", "shifter_down.raw")
                   for corner in CORNERS]
        plan.append((shifter_corners_figure, folders, "shifter_corners.png"))
        plan.append((shifter_figure, folders[0], "shifter_tt.png"))
    if asked["droop"]:
        plan.append((droop_figure, runs.folder("droop", "fast", "droop_hold.raw", "shifter_up.raw",
                                               "shifter_down.raw"), "droop_fast.png"))
    if asked["model"]:
        for corner in model_corners:
            plan.append((model_figure, runs.folder("model", corner, "record_transistors.raw",
                                                   "record_model.raw", "command.log"),
                         "model_record_%s.png" % corner))
    if asked["long"]:
        if not os.path.isfile(options.long):
            raise Stop("plots: missing %s" % options.long)
        plan.append((functools.partial(histogram_figure, corner=long_corner(options.long,
                                                                            options.long_corner)),
                     options.long, "long_histogram.png"))
    for _, sources, _ in plan:
        for folder in sources if isinstance(sources, list) else [sources]:
            if os.path.isdir(folder):
                netlist(folder)
                conditions(folder)

    os.makedirs(options.out, exist_ok=True)
    for draw, source, name in plan:
        try:
            draw(source, os.path.join(options.out, name))
        except (ValueError, KeyError) as error:
            raise SystemExit("plots: %s failed: %s" % (name, error))


if __name__ == "__main__":
    main()
