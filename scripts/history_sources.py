# ----------------------------------------------------------------------------
# history_sources.py  Logic sources of the history bench
# ----------------------------------------------------------------------------
"""Writes benches/history_sources.spice from the sequencer's cycle counts.

Usage: history_sources.py [OUTPUT]
"""
import os
import re
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
OUTPUT = os.path.join(ROOT, "benches", "history_sources.spice")

PERIOD_NS = 20.0
# clock edge of stimulus.spice at half swing, plus the logic's clock-to-output
FIRST_EDGE_NS = 5.25 + 0.2
START_CYCLE = 3
EDGE_NS = 0.15

PRESET_CODES = (0, 3, 7)
LOCK_CODES = (7, 3, 0)
# every judged code straight after code 0, the code farthest from it
REVISIT_CODES = (3, 0, 7)
NAMES = (["sel%d" % code for code in range(8)] + ["sense%d" % code for code in range(8)]
         + ["precharge", "preset", "ota_en", "code0", "code1", "code2", "cal_done"])
PARAMETER = re.compile(r"parameter\s+int\s+(\w+)\s*=\s*(\d+)")
COUNTS = ("PRESET_CYCLES", "PRECHARGE_CYCLES", "SETTLE_CYCLES", "LOCK_CYCLES", "MIN_REFRESH_CYCLES")


def rtl_counts(path=os.path.join(ROOT, "rtl", "sequencer.sv")):
    with open(path) as handle:
        found = {name: int(value) for name, value in PARAMETER.findall(handle.read())}
    missing = [name for name in COUNTS if name not in found]
    if missing:
        raise ValueError("the sequencer lacks %s" % missing)
    return found


def schedule(counts):
    """Logic levels per cycle, as the sequencer drives them for this history."""
    cycles = []

    def hold(length, **levels):
        for _ in range(length):
            cycles.append(dict(levels))

    def code_bits(code):
        return {"code%d" % bit: (code >> bit) & 1 for bit in range(3)}

    for code in PRESET_CODES:
        hold(counts["PRESET_CYCLES"], preset=1, **{"sel%d" % code: 1}, **code_bits(code))
        hold(1, **code_bits(code))
    code = PRESET_CODES[-1]
    done = 0
    for phase, codes, dwell in (("lock", LOCK_CODES, "LOCK_CYCLES"), ("revisit", REVISIT_CODES, "MIN_REFRESH_CYCLES")):
        for code in codes:
            hold(counts["PRECHARGE_CYCLES"], precharge=1, cal_done=done, **{"sense%d" % code: 1}, **code_bits(code))
            hold(1, cal_done=done, **code_bits(code))
            hold(counts["SETTLE_CYCLES"], cal_done=done, **{"sel%d" % code: 1}, **code_bits(code))
            hold(counts[dwell], ota_en=1, cal_done=done, **{"sel%d" % code: 1}, **code_bits(code))
            if phase == "lock" and code == LOCK_CODES[-1]:
                done = 1
            hold(1, cal_done=done, **code_bits(code))
    return cycles


def waveform(cycles, name):
    """PWL pairs (ns, level) of one signal, edges at each cycle's clock."""
    points = [(0.0, 0)]
    level = 0
    for index, values in enumerate(cycles):
        new = values.get(name, 0)
        if new != level:
            edge = FIRST_EDGE_NS + (START_CYCLE + index) * PERIOD_NS
            points += [(edge, level), (edge + EDGE_NS, new)]
            level = new
    return points


def deck(cycles):
    end = FIRST_EDGE_NS + (START_CYCLE + len(cycles)) * PERIOD_NS
    lines = ["* " + "-" * 76,
             "* history_sources.spice  Logic of the history bench",
             "* " + "-" * 76,
             "* Written by scripts/history_sources.py from the sequencer's cycle counts.",
             "* Do not edit by hand. The record ends at %.2f ns." % end,
             ".param history_end = %.4gn" % end]
    for name in NAMES:
        pairs = " ".join("%.3fn %s" % (time, "{vdd}" if level else "0") for time, level in waveform(cycles, name))
        words = pairs.split(" ")
        body, line = [], "V%-9s %s_s 0 pwl(" % (name.upper(), name)
        for index in range(0, len(words), 2):
            piece = words[index] + " " + words[index + 1]
            if len(line) + len(piece) > 96:
                body.append(line.rstrip())
                line = "+ "
            line += piece + " "
        body.append(line.rstrip() + ")")
        lines += body
        lines.append("R%-9s %s_s %s 50" % (name.upper(), name, name))
    return "\n".join(lines) + "\n"


def main():
    output = sys.argv[1] if len(sys.argv) > 1 else OUTPUT
    text = deck(schedule(rtl_counts()))
    with open(output, "w") as handle:
        handle.write(text)


if __name__ == "__main__":
    main()
