# ----------------------------------------------------------------------------
# sequencer.py  Sequencer reset test and self-checking model bench
# ----------------------------------------------------------------------------
import os
import re
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, ROOT)

from measure import raw, sequence  # noqa: E402
from model.spice import Runner, SimulationError  # noqa: E402

SUPPLY = 1.8
PERIOD = 20e-9
FIRST_EDGE = 5.5e-9
FAILING_COUNT = 999
REQUESTS = [5, 2, 6, 1, 7, 0, 3, 4, 3, 6, 2, 7, 0, 5, 1, 1, 4, 6, 0, 2, 7, 3, 5, 4]
PARAMETER = re.compile(r"parameter\s+int\s+(\w+)\s*=\s*(\d+)")

# A second image lets entries go stale within the 10 us record
SHORT_AGE_CYCLES = 100
COSIM = os.path.join("benches", "sequencer_cosim.spice")
IMAGE = "$ROOT/build/sim/sequencer.vvp"


def rtl_counts():
    """Cycle counts of the sequencer, read from its RTL defaults."""
    with open(os.path.join(ROOT, "rtl", "sequencer.sv")) as handle:
        found = dict((name, int(value)) for name, value in PARAMETER.findall(handle.read()))
    if any(name not in found for name in sequence.DEFAULT_COUNTS):
        raise ValueError("rtl/sequencer.sv lacks one of %s" % sorted(sequence.DEFAULT_COUNTS))
    return found


def short_age_deck(runner, deck):
    """The check deck around an image built with SHORT_AGE_CYCLES."""
    image = runner.path("sequencer_short_age.vvp")
    subprocess.run(["iverilog", "-g2012", "-Psequencer.MAX_AGE_CYCLES=%d" % SHORT_AGE_CYCLES, "-o", image,
                    os.path.join(ROOT, "rtl", "sequencer.sv")],
                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, check=True)
    with open(os.path.join(ROOT, COSIM)) as handle:
        cosim = handle.read()
    include = ".include ROOT/%s" % COSIM
    if cosim.count(IMAGE) != 1 or deck.count(include) != 1:
        raise ValueError("cannot place the short-age image in the check deck")
    return deck.replace(include, cosim.replace(IMAGE, image))


def simulated_cycles(runner, name, deck):
    runner.run(name, deck, blocks=False)
    plot = raw.read(runner.path(name + ".raw"))[0]
    names = (["sel%d" % k for k in range(8)] + ["sense%d" % k for k in range(8)]
             + ["preset", "ota_en", "cal_done", "precharge", "stale", "code0", "code1", "code2"])
    traces = {name: raw.trace(plot, name) for name in names}
    return plot, sequence.cycles_of(plot["time"], traces, FIRST_EDGE, PERIOD, SUPPLY)


def model_check(folder):
    counts = rtl_counts()
    runner = Runner(folder, supply=SUPPLY)
    runner.compile_model()
    with open(os.path.join(ROOT, "model", "decks", "sequencer_check.sp")) as handle:
        deck = handle.read()
    plot, state = simulated_cycles(runner, "sequencer_check", deck)
    time = plot["time"]
    failures = sequence.check(state, REQUESTS, counts)

    # stored phase of every code against its lock
    held = {code: raw.trace(plot, "held%d" % code) for code in range(8)}
    drift = sequence.stored_drift(time, held, sequence.lock_ends(state, FIRST_EDGE, PERIOD))
    for code in range(8):
        print("  stored phase of code %d drifts %.3f deg at most" % (code, drift[code]))
        if drift[code] > sequence.STORED_LIMIT_DEG:
            failures.append("stored phase of code %d drifts %.2f deg" % (code, drift[code]))

    # STALE against the entry ages with a short limit. Entry 7 passes the
    # limit during calibration, and codes 3 and 7 are not asked for after
    # it, so STALE must rise one cycle after CAL_DONE and stay high.
    deck = short_age_deck(runner, deck.replace("sequencer_check.raw", "sequencer_short_age.raw"))
    _, state = simulated_cycles(runner, "sequencer_short_age", deck)
    found = sequence.check(state, REQUESTS, dict(counts, MAX_AGE_CYCLES=SHORT_AGE_CYCLES))
    rises, falls = sequence.transitions(state["stale"])
    print("  STALE with a %d-cycle limit rises %d times and falls %d times" % (SHORT_AGE_CYCLES, rises, falls))
    if rises == 0:
        found.append("STALE never rises, so it is not exercised")
    failures += ["short-age image: " + failure for failure in found]
    return failures


def main():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else None)
    if not folder:
        print("failures = %d" % FAILING_COUNT)
        return 1
    status = 0

    # reset test in Icarus
    reset = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "sequencer_reset.py")],
                           cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    print(reset.stdout.decode("latin-1").rstrip())
    status |= reset.returncode != 0

    # timing rules and stored phase around the model
    try:
        failures = model_check(folder)
    except (SimulationError, OSError, subprocess.CalledProcessError) as error:
        print("sequencer bench failed: %s" % error)
        print("failures = %d" % FAILING_COUNT)
        return 1
    except (ValueError, KeyError, raw.RawError) as error:
        print("sequencer bench failed: %s" % error)
        print("failures = %d" % FAILING_COUNT)
        return status
    for failure in failures:
        print("  FAIL %s" % failure)
    print("failures = %d" % len(failures))
    return status


if __name__ == "__main__":
    sys.exit(main())
