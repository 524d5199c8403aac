# ----------------------------------------------------------------------------
# run.py  Sequencer through the stock flow, with its figures
# ----------------------------------------------------------------------------
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time

ROOT   = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow", "config.mk")
SDC    = os.path.join(ROOT, "flow", "constraint.sdc")
TIMING = os.path.join(ROOT, "flow", "timing.tcl")

# Liberty variable of the flow and extraction rules for each corner, with
# the maximum RC at the slow corner and the minimum at the fast one
CORNERS = {
    "slow": ("SLOW_LIB_FILES", "rules.openrcx.sky130A.max.calibre"),
    "fast": ("FAST_LIB_FILES", "rules.openrcx.sky130A.min.calibre"),
}

# The kit's KLayout deck asks for four threads, and a run is held to two cores
DRC_THREADS = 2

FAILING = {
    "violations":     9999,
    "setup_slack_ns": -999,
    "hold_slack_ns":  -999,
}


# ---------------------------------------------------------------- report readers
def route_drc_count(text):
    """Violations listed in the detailed router's DRC report."""
    count = sum(1 for line in text.splitlines() if line.startswith("violation type:"))
    if count == 0 and text.strip():
        raise ValueError("route DRC report holds no violation entries but is not empty")
    return count


def antenna_count(text):
    """Nets that break an antenna rule after routing, from the route metrics."""
    value = json.loads(text).get("detailedroute__antenna__violating__nets")
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise ValueError("route metrics give no antenna count")
    return value


def layout_drc_count(text):
    """Markers in the flow's KLayout DRC count."""
    if not re.fullmatch(r"\s*\d+\s*", text):
        raise ValueError("KLayout DRC count is not a whole number")
    return int(text)


def worst_slacks(text):
    """Worst setup and hold slack in ns from one corner's timing report."""
    slacks = {}
    for side in ("max", "min"):
        found = re.findall(r"^worst slack %s (\S+)$" % side, text, re.MULTILINE)
        if len(found) != 1:
            raise ValueError("timing report has %d worst %s slacks" % (len(found), side))
        value = float(found[0])
        if not math.isfinite(value) or abs(value) > 1e6:
            raise ValueError("worst %s slack %s is not a timed path" % (side, found[0]))
        slacks[side] = value
    return slacks["max"], slacks["min"]


def worst_over_corners(slacks):
    """Worst setup and hold slack over a {corner: (setup, hold)} table."""
    if not slacks:
        raise ValueError("no corner was timed")
    return min(setup for setup, _ in slacks.values()), min(hold for _, hold in slacks.values())


def read(path):
    with open(path) as handle:
        return handle.read()


# ---------------------------------------------------------------- flow
def make_command(work, *goals):
    return ["make", "--no-print-directory", "--file", os.path.join(os.environ["FLOW_HOME"], "Makefile"),
            "DESIGN_CONFIG=" + CONFIG, "WORK_HOME=" + work] + list(goals)


def make_environment():
    # A make that calls this script would otherwise pass its flags to the flow
    environment = dict(os.environ)
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):
        environment.pop(name, None)
    return environment


def flow_variables(work, names):
    output = subprocess.run(make_command(work, *("print-" + name for name in names)),
                            cwd=work, env=make_environment(), capture_output=True, text=True, check=True).stdout
    found = dict(line.split(": ", 1) for line in output.splitlines() if ": " in line)
    return {name: found[name].strip() for name in names}


def drc_deck(work):
    """Run-time copy of the kit's KLayout deck on two threads."""
    with open(os.path.join(os.environ["FLOW_HOME"], "platforms", "sky130hd", "drc", "sky130hd.lydrc")) as handle:
        deck, replaced = re.subn(r"^threads\(\d+\)", "threads(%d)" % DRC_THREADS, handle.read(), flags=re.MULTILINE)
    if replaced != 1:
        raise ValueError("KLayout deck has no single threads() line")
    path = os.path.join(work, "sky130hd.lydrc")
    with open(path, "w") as handle:
        handle.write(deck)
    return path


def run_flow(work, log):
    subprocess.run(make_command(work, "finish", "drc", "KLAYOUT_DRC_FILE=" + drc_deck(work)),
                   cwd=work, env=make_environment(), stdout=log, stderr=subprocess.STDOUT, check=True)


def time_corner(odb, corner, library, rules, folder, log):
    """Time the final database at one corner and return its report."""
    environment = dict(os.environ,
                       SEQUENCER_ODB=odb,
                       SEQUENCER_LIB=library,
                       SEQUENCER_SDC=SDC,
                       SEQUENCER_RCX_RULES=rules,
                       SEQUENCER_SPEF=os.path.join(folder, corner + ".spef"))
    report = os.path.join(folder, corner + ".rpt")
    with open(report, "w") as handle:
        subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", TIMING],
                       cwd=folder, env=environment, stdout=handle, stderr=log, check=True)
    return read(report)


# ---------------------------------------------------------------- figures
def figures(work, log):
    names = ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"] + [variable for variable, _ in CORNERS.values()]
    places = flow_variables(work, names)
    run_flow(work, log)

    # Routing and DRC: the detailed router's report (5_route_drc.rpt), the
    # antenna check after routing (5_2_route.json) and KLayout's count on
    # the final GDS (6_drc_count.rpt)
    violations = (route_drc_count(read(os.path.join(places["REPORTS_DIR"], "5_route_drc.rpt")))
                  + antenna_count(read(os.path.join(places["LOG_DIR"], "5_2_route.json")))
                  + layout_drc_count(read(os.path.join(places["REPORTS_DIR"], "6_drc_count.rpt"))))

    # Timing, one corner at a time
    odb = os.path.join(places["RESULTS_DIR"], "6_final.odb")
    rule_folder = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "openlane")
    folder = os.path.join(work, "timing")
    os.makedirs(folder, exist_ok=True)
    slacks = {}
    for corner, (variable, rules) in CORNERS.items():
        libraries = places[variable].split()
        if len(libraries) != 1:
            raise ValueError("%s names %d Liberty files" % (variable, len(libraries)))
        report = time_corner(odb, corner, libraries[0], os.path.join(rule_folder, rules), folder, log)
        slacks[corner] = worst_slacks(report)
    setup, hold = worst_over_corners(slacks)

    return {"violations": violations, "setup_slack_ns": setup, "hold_slack_ns": hold}


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else None)
    if not folder:
        raise ValueError("no run folder: set SIGNOFF_DIR or name one")
    return os.path.abspath(folder)


def main():
    start = time.monotonic()
    status = 0
    try:
        folder = run_folder()
        work = os.path.join(folder, "orfs")

        # make does not track post_cts.tcl, so every run starts from an empty
        # folder rather than reuse the stages of an earlier run.
        shutil.rmtree(work, ignore_errors=True)
        os.makedirs(work)

        with open(os.path.join(folder, "flow.log"), "w") as log:
            result = figures(work, log)
    except Exception as error:
        print("run.py: %s: %s" % (type(error).__name__, error), file=sys.stderr)
        result = FAILING
        status = 1

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("flow time: %.0f s wall, %.0f s CPU" % (time.monotonic() - start, used.ru_utime + used.ru_stime))
    print("violations = %d" % result["violations"])
    print("setup_slack_ns = %.4f" % result["setup_slack_ns"])
    print("hold_slack_ns = %.4f" % result["hold_slack_ns"])
    sys.exit(status)


if __name__ == "__main__":
    main()
