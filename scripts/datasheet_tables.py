# ----------------------------------------------------------------------------
# datasheet_tables.py  Model tables of the datasheet from a signoff run
# ----------------------------------------------------------------------------
import argparse
import os
import re
import sys

CORNERS = ("tt", "slow", "fast")
PARAMETER = re.compile(r"^param_(\w+) = (\S+)$")
POINT = re.compile(r"^\s+record (\w+)\s+at\s+(\S+) ns\s+transistors\s+(\S+)\s+model\s+(\S+) deg$")
FIGURE = re.compile(r"^(residual_max_deg|agreement_deg) = (\S+)$")
POINTS = ("tau", "dwell", "held_3", "revisit", "held_7")
MODEL_WINDOWS = re.compile(r"^\s+model code (\d)\s+fb\s+\S+ mV\s+(.*)$")
LOOP_WINDOW = re.compile(r"^\s+code (\d) (lock|held|revisit)\s+(\S+) deg$")

# unit and scale of each parameter in the table
UNITS = {
    "c_vpre": ("pF", 1e12), "c_entry": ("pF", 1e12), "c_": ("fF", 1e15), "q_": ("fC", 1e15), "r_": ("kOhm", 1e-3), "g_": ("pS", 1e12),
    "tau_": ("ns", 1e9), "gm": ("uS", 1e6), "ilim_": ("uA", 1e6), "i_vpre": ("uA", 1e6),
    "ota_vos": ("mV", 1e3), "sh_": ("deg", 1.0), "pd_null": ("deg", 1.0),
}


def unit_of(name):
    for prefix, unit in UNITS.items():
        if name.startswith(prefix):
            return unit
    return {"fa1": ("V/V", 1.0), "fa2": ("V/V2", 1.0)}.get(name, ("V", 1.0))


def read_log(path):
    """Parameters, agreement points and figures printed by the model bench."""
    if not os.path.isfile(path):
        raise SystemExit("datasheet_tables: missing %s" % path)
    parameters, points, figures = {}, {}, {}
    with open(path) as handle:
        for line in handle:
            line = line.rstrip("\n")
            if PARAMETER.match(line):
                name, value = PARAMETER.match(line).groups()
                parameters[name] = float(value)
            elif POINT.match(line):
                name, end, transistors, model = POINT.match(line).groups()
                points[name] = (float(end), float(transistors), float(model))
            elif FIGURE.match(line):
                name, value = FIGURE.match(line).groups()
                figures[name] = float(value)
    if not parameters or sorted(points) != sorted(POINTS) or len(figures) != 2:
        raise SystemExit("datasheet_tables: %s lacks parameters, points or figures" % path)
    return parameters, points, figures


def held_windows(model_log, loop_log):
    """Held windows of each code in the loop sequence, model and transistors, in visit order."""
    model, transistors = {}, {}
    for path, pattern, found in ((model_log, MODEL_WINDOWS, model), (loop_log, LOOP_WINDOW, transistors)):
        if not os.path.isfile(path):
            raise SystemExit("datasheet_tables: missing %s" % path)
        with open(path) as handle:
            for line in handle:
                match = pattern.match(line.rstrip("\n"))
                if not match:
                    continue
                code = int(match.group(1))
                if pattern is MODEL_WINDOWS:
                    words = match.group(2).split()
                    found[code] = [float(value) for label, value in zip(words[::2], words[1::2]) if label == "held"]
                elif match.group(2) == "held":
                    found.setdefault(code, []).append(float(match.group(3)))
    if not transistors or sorted(model) != list(range(8)):
        raise SystemExit("datasheet_tables: %s or %s lacks its windows" % (model_log, loop_log))
    return model, transistors


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="spec folder of a signoff run, holding model/CORNER/command.log")
    arguments = parser.parse_args()

    logs = {corner: read_log(os.path.join(arguments.runs, "model", corner, "command.log"))
            for corner in CORNERS}
    names = sorted(logs["tt"][0])
    if any(sorted(logs[corner][0]) != names for corner in CORNERS):
        raise SystemExit("datasheet_tables: the corners print different parameters")

    print("| Parameter | Unit | tt | slow | fast |")
    print("|---|---|---|---|---|")
    for name in names:
        unit, scale = unit_of(name)
        values = " | ".join("%.4g" % (logs[corner][0][name] * scale) for corner in CORNERS)
        print("| %s | %s | %s |" % (name, unit, values))
    print()

    print("| Corner | Point | Time (ns) | Transistors (deg) | Model (deg) | Difference (deg) |")
    print("|---|---|---|---|---|---|")
    for corner in CORNERS:
        for name in POINTS:
            end, transistors, model = logs[corner][1][name]
            print("| %s | %s | %.1f | %+.3f | %+.3f | %.3f |"
                  % (corner, name, end, transistors, model, abs(model - transistors)))
    print()

    print("| Corner | Code | Transistors (deg) | Model (deg) |")
    print("|---|---|---|---|")
    for corner in CORNERS:
        model, transistors = held_windows(os.path.join(arguments.runs, "model", corner, "command.log"),
                                          os.path.join(arguments.runs, "loop", corner, "post.log"))
        for code in sorted(transistors):
            if len(model.get(code, [])) != len(transistors[code]):
                raise SystemExit("datasheet_tables: code %d has %d held windows on the model and %d on the transistors"
                                 % (code, len(model.get(code, [])), len(transistors[code])))
            print("| %s | %d | %s | %s |" % (corner, code, ", ".join("%+.3f" % value for value in transistors[code]),
                                           ", ".join("%+.3f" % value for value in model[code])))
    print()

    print("| Corner | model.residual_max_deg | model.agreement_deg |")
    print("|---|---|---|")
    for corner in CORNERS:
        figures = logs[corner][2]
        print("| %s | %.3f | %.3f |" % (corner, figures["residual_max_deg"], figures["agreement_deg"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
