# ----------------------------------------------------------------------------
# bench.py  Model bench: fit, calibrate, compare with transistors
# ----------------------------------------------------------------------------
import math
import os
import sys

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, ROOT)

from measure import agreement, bias, phase, raw, windows  # noqa: E402
from model import char_signal, char_storage  # noqa: E402
from model.spice import Runner, SimulationError  # noqa: E402

QUADRATURE_DEG = -90.0
FAILING_DEG = 180.0
DECKS = os.path.join(ROOT, "model", "decks")


# ---------------------------------------------------------------- parameters
def characterise(runner, supply):
    parameters = {"vdd": supply}
    parameters.update(char_signal.measure(runner))
    parameters.update(char_storage.measure(runner, parameters["v_park"]))
    bad = [name for name, value in parameters.items() if not math.isfinite(value)]
    if bad:
        raise ValueError("parameters %s are not finite" % bad)
    return parameters


def model_card(parameters, name="loop_model"):
    lines = [".model %s wanlock_model" % name]
    lines += ["+ %-12s = %.9g" % (key, parameters[key]) for key in sorted(parameters)]
    return "\n".join(lines) + "\n"


def deck(name):
    with open(os.path.join(DECKS, name + ".sp")) as handle:
        return handle.read()


def shifter_phase(parameters, control):
    """Phase of the shifter table at a CTRL level, linear between knots."""
    knots = char_signal.SHIFTER_KNOT_FIRST_V + char_signal.CONTROL_STEP_V * np.arange(char_signal.SHIFTER_KNOTS)
    values = [parameters["sh_%02d" % knot] for knot in range(char_signal.SHIFTER_KNOTS)]
    return float(np.interp(control, knots, values))


# ---------------------------------------------------------------- calibration on the model
def model_loop(runner, card, supply):
    runner.run("model_loop", card + deck("model_loop"), blocks=False)
    amplitudes, found = agreement.model_windows(raw.read(runner.path("model_loop.raw"))[0], supply)
    for code in range(8):
        windows = "  ".join("%s %+.3f" % (label, value) for label, value in found[code])
        print("  model code %d  fb %.1f mV  %s" % (code, amplitudes[code] * 1e3, windows))
    worst, qualifying = agreement.residual_max(amplitudes, found)
    print("  model codes judged: %s" % qualifying)
    return worst


# ---------------------------------------------------------------- agreement record
def transistor_residual(time, feedback, reference, end, cycles):
    relative = phase.relative(time, feedback, reference, agreement.CARRIER_HZ, end, cycles)
    return phase.wrap(relative - QUADRATURE_DEG)


def record(runner, card, parameters, supply):
    runner.run("record_transistors", deck("record_transistors"))
    runner.run("record_model", card + deck("record_model"), blocks=False)

    plot = raw.read(runner.path("record_transistors.raw"))[0]
    time = plot["time"]
    core = raw.trace(plot, "xw.xbias.ns")
    if not bias.core_alive(core[:1]) or not bias.core_alive(core[time > 0.2e-6]):
        raise ValueError("bias dead in the transistor record")
    feedback, reference = raw.trace(plot, "fb"), raw.trace(plot, "ref_p")
    zero = 0.0 * time
    selects = [zero, zero, zero, raw.trace(plot, "sel3"), zero, zero, zero, raw.trace(plot, "sel7")]
    visits = windows.visits(time, selects, raw.trace(plot, "ota_en"), raw.trace(plot, "preset"), supply)
    points = agreement.record_points(visits)

    # one loop time constant, from the transistors' own lock of code 3
    start = points["lock_start"]
    initial = transistor_residual(time, feedback, reference, start,
                                  agreement.whole_cycles(agreement.SETTLE_WINDOW))
    final = transistor_residual(time, feedback, reference, *points["dwell"])
    ends, relative = phase.track(time, feedback, reference, agreement.CARRIER_HZ, start,
                                 points["dwell"][0])
    track = phase.wrap(relative - QUADRATURE_DEG)
    tau_end = agreement.settling_time(ends, track, initial, final)
    points["tau"] = (tau_end, agreement.TAU_CYCLES)
    print("  record: code 3 locks from %+.2f deg to %+.2f deg, time constant %.1f ns"
          % (initial, final, (tau_end - start) * 1e9))
    if abs(initial - final) < agreement.EXCITATION_DEG:
        raise ValueError("code 3 locks from only %.2f deg off" % abs(initial - final))

    control = raw.trace(plot, "xw.ctrl")
    stored = {}
    for visit in visits:
        if visit["enable_fall"] is not None:
            stored.setdefault(visit["code"], shifter_phase(parameters,
                                                            control[time <= visit["enable_fall"]][-1]))
    print("  record: corrections of code 3 and code 7 lie %.2f deg apart" % abs(stored[7] - stored[3]))
    if abs(stored[7] - stored[3]) < agreement.EXCITATION_DEG:
        raise ValueError("codes 3 and 7 are corrected by less than 15 deg apart")

    model_plot = raw.read(runner.path("record_model.raw"))[0]
    model_time = model_plot["time"]
    model_residual = raw.trace(model_plot, "residual")
    transistors, model = {}, {}
    for name in ("tau", "dwell", "held_3", "revisit", "held_7"):
        end, cycles = points[name]
        transistors[name] = transistor_residual(time, feedback, reference, end, cycles)
        model[name] = agreement.mean_over(model_time, model_residual, end, cycles)
        print("  record %-8s at %7.1f ns  transistors %+7.3f  model %+7.3f deg"
              % (name, end * 1e9, transistors[name], model[name]))
    return agreement.worst_difference(model, transistors)


# ---------------------------------------------------------------- bench
# A simulation that fails voids the run (exit 1). A measurement that cannot
# be taken on a finished simulation prints its failing figure.
MEASUREMENT_ERRORS = (ValueError, KeyError, raw.RawError)


def fail(reason, names=("residual_max_deg", "agreement_deg")):
    print("model bench failed: %s" % reason)
    for name in names:
        print("%s = %g" % (name, FAILING_DEG))


def main():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else None)
    supply = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not folder or not math.isfinite(supply):
        fail("no run folder or no supply voltage (SIGNOFF_DIR, SIGNOFF_VDD)")
        return 1
    try:
        runner = Runner(folder, minutes=20)
        parameters = characterise(runner, supply)
        for key in sorted(parameters):
            print("param_%s = %.6g" % (key, parameters[key]))
        card = model_card(parameters)
        with open(runner.path("model_card.spice"), "w") as handle:
            handle.write(card)
        runner.compile_model()

        try:
            print("residual_max_deg = %.4f" % model_loop(runner, card, supply))
        except MEASUREMENT_ERRORS as error:
            fail(str(error), ["residual_max_deg"])
        try:
            print("agreement_deg = %.4f" % record(runner, card, parameters, supply))
        except MEASUREMENT_ERRORS as error:
            fail(str(error), ["agreement_deg"])
    except (SimulationError, OSError) as error:
        fail(str(error))
        return 1
    except MEASUREMENT_ERRORS as error:
        fail("characterisation: %s" % error)
    return 0


if __name__ == "__main__":
    sys.exit(main())
