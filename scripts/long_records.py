# ----------------------------------------------------------------------------
# long_records.py  Long model records: random codes and a 1 ms hold
# ----------------------------------------------------------------------------
import argparse
import json
import os
import sys

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, ROOT)

from measure import agreement, codes, raw  # noqa: E402
from model.spice import Runner  # noqa: E402

PERIOD = 20e-9
CHANGES = 2100
SEED = 1
HOLD_TIME = 1e-3
EDGE = 150e-12

PREAMBLE = """.include ROOT/benches/pa_model.spice
.include ROOT/benches/sequencer_cosim.spice
VDD    vdd 0 {vdd}
VCLK   clk_s 0 pulse(0 {vdd} 5n 0.5n 0.5n 9.5n 20n)
VRST   rst_s 0 pwl(0 0 30n 0 30.5n {vdd})
VCAL   cal_s 0 pwl(0 0 42n 0 42.5n {vdd})
RCLK   clk_s clk 50
RRST   rst_s rst_n 50
RCAL   cal_s cal_start 50
"""

MODEL = """XCODE  code0 code1 code2 0 pa_phase pa_amp pa_code
NLOOP  sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 preset ota_en
+      sense0 sense1 sense2 sense3 sense4 sense5 sense6 sense7 precharge pa_phase pa_amp
+      residual fb_amp ctrl bus held0 held1 held2 held3 held4 held5 held6 held7 loop_model
"""


def pwl(name, node, points):
    """A PWL source from (time, level) pairs, one pair a line."""
    lines = ["%s %s_s 0 pwl(" % (name, node)]
    lines += ["+ %.12g %.6g" % point for point in points]
    lines += ["+ )", "R%s %s_s %s 50" % (name, node, node)]
    return "\n".join(lines) + "\n"


def steps(changes, supply, bit):
    """Logic level of one bit over a list of (time, code), with 0.5 ns edges."""
    points = [(0.0, supply * ((changes[0][1] >> bit) & 1))]
    for time, code in changes[1:]:
        level = supply * ((code >> bit) & 1)
        if level != points[-1][1]:
            points += [(time, points[-1][1]), (time + 0.5e-9, level)]
    return points


# ---------------------------------------------------------------- random code sequence
def random_codes(runner, card, supply):
    generator = np.random.default_rng(SEED)
    refresh = 18 * PERIOD
    start = 4.4e-6
    changes = [(0.0, 3)]
    for index in range(CHANGES):
        code = changes[-1][1]
        while code == changes[-1][1]:
            code = int(generator.integers(0, 8))
        changes.append((start + index * refresh, code))
    stop = start + CHANGES * refresh + 1e-6

    # CODE_IN comes from a digital source, because ngspice searches a PWL
    # from its start at every time point and 2100 steps of three PWL sources
    # made the run grow with the square of its length.
    with open(runner.path("codes.txt"), "w") as handle:
        for time, code in changes:
            handle.write("%.12g %s\n" % (time, " ".join("%ds" % ((code >> bit) & 1) for bit in (2, 1, 0))))
    body = card + PREAMBLE + MODEL
    body += """ACODES [code_d2 code_d1 code_d0] codes_file
ABITS  [code_d2 code_d1 code_d0] [code_in2 code_in1 code_in0] codes_level
.model codes_file  d_source input_file="codes.txt"
.model codes_level dac_bridge out_low=0 out_high={vdd} t_rise=0.5n t_fall=0.5n
"""
    body += """XSEQ   clk rst_n cal_start code_in0 code_in1 code_in2
+      sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 preset ota_en code0 code1 code2 cal_done
+      sense0 sense1 sense2 sense3 sense4 sense5 sense6 sense7 precharge stale
+      sequencer_cosim
.control
pre_osdi wanlock.osdi
tran 0.5n %.9g 0 1n
write random_codes.raw v(residual) v(fb_amp) v(sel0) v(sel1) v(sel2) v(sel3) v(sel4)
+ v(sel5) v(sel6) v(sel7) v(preset) v(ota_en) v(cal_done)
.endc
""" % stop
    runner.run("random_codes", body, blocks=False)

    amplitudes, found = agreement.model_windows(raw.read(runner.path("random_codes.raw"))[0], supply)
    qualifying = [code for code in range(8) if amplitudes[code] >= codes.FEEDBACK_FLOOR_V]
    held = [value for code in qualifying for label, value in found[code] if label == "held"]
    refreshed = [value for code in qualifying for label, value in found[code] if label == "revisit"]
    served = sum(1 for code in range(8) for label, _ in found[code] if label == "held")
    return {"changes_served": served, "qualifying_codes": qualifying,
            "held_deg": held, "refreshed_deg": refreshed}


# ---------------------------------------------------------------- hold with refresh off
def calibration_schedule(supply):
    """Preset and lock of every code at the sequencer's timing, then every line low.

    Each lock starts with a break cycle, senses its entry and precharges CTRL
    for two cycles while CODE moves, releases for one, closes the select and
    raises OTA_EN two cycles later for the 20-cycle dwell.
    """
    time = 45e-9
    selects = {code: [(0.0, 0.0)] for code in range(8)}
    senses = {code: [(0.0, 0.0)] for code in range(8)}
    preset, enable, precharge, code_bits = [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 0.0)], []

    def pulse(points, start, stop):
        points += [(start, 0.0), (start + EDGE, supply), (stop, supply), (stop + EDGE, 0.0)]

    for code in range(8):
        pulse(selects[code], time, time + 3 * PERIOD)
        pulse(preset, time, time + 3 * PERIOD)
        time += 4 * PERIOD
    lock_ends = {}
    time -= PERIOD
    for code in range(7, -1, -1):
        charge = time + PERIOD
        code_bits.append((charge, code))
        pulse(senses[code], charge, charge + 2 * PERIOD)
        pulse(precharge, charge, charge + 2 * PERIOD)
        pulse(selects[code], charge + 3 * PERIOD, charge + 25 * PERIOD)
        pulse(enable, charge + 5 * PERIOD, charge + 25 * PERIOD)
        lock_ends[code] = charge + 25 * PERIOD
        time = lock_ends[code]
    return selects, senses, preset, precharge, enable, code_bits, lock_ends, time


def hold(runner, card, supply):
    selects, senses, preset, precharge, enable, code_bits, lock_ends, end = calibration_schedule(supply)
    stop = end + HOLD_TIME
    changes = [(0.0, 7)] + code_bits
    body = card + ".include ROOT/benches/pa_model.spice\n" + MODEL
    for code in range(8):
        body += pwl("VSEL%d" % code, "sel%d" % code, selects[code])
        body += pwl("VSNS%d" % code, "sense%d" % code, senses[code])
    body += pwl("VPRE", "preset", preset) + pwl("VEN", "ota_en", enable)
    body += pwl("VPCH", "precharge", precharge)
    for bit in range(3):
        body += pwl("VB%d" % bit, "code%d" % bit, steps(changes, supply, bit))
    body += """.control
pre_osdi wanlock.osdi
tran 1n %.9g 0 20n
write hold.raw v(held0) v(held1) v(held2) v(held3) v(held4) v(held5) v(held6) v(held7)
.endc
""" % stop
    runner.run("hold", body, blocks=False)

    plot = raw.read(runner.path("hold.raw"))[0]
    time = plot["time"]
    drift = {}
    for code in range(8):
        trace = raw.trace(plot, "held%d" % code)
        locked = float(np.interp(lock_ends[code] + 50e-9, time, trace))
        drift[code] = float(trace[-1] - locked)
    return {"hold_s": HOLD_TIME, "drift_deg": drift}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=["random", "hold"])
    parser.add_argument("card", help="model card written by the model bench at a corner")
    parser.add_argument("out", help="run folder")
    parser.add_argument("--vdd", type=float, required=True)
    arguments = parser.parse_args()

    with open(arguments.card) as handle:
        card = handle.read()
    runner = Runner(arguments.out, supply=arguments.vdd, minutes=60)
    runner.compile_model()
    if arguments.record == "random":
        result = random_codes(runner, card, arguments.vdd)
    else:
        result = hold(runner, card, arguments.vdd)
    result["card"] = os.path.relpath(arguments.card, ROOT)
    with open(runner.path("%s.json" % arguments.record), "w") as handle:
        json.dump(result, handle, indent=1)
    print(json.dumps({key: value for key, value in result.items()
                      if not isinstance(value, list)}, indent=1))


if __name__ == "__main__":
    main()
