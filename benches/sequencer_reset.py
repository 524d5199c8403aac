# ----------------------------------------------------------------------------
# sequencer_reset.py  Sequencer outputs left unknown by reset, in Icarus
# ----------------------------------------------------------------------------
import os
import re
import subprocess
import sys

ROOT    = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
SOURCES = [os.path.join(ROOT, "rtl", "sequencer.sv"), os.path.join(ROOT, "tests", "sequencer_tb.sv")]

FAILING_COUNT = 99

# A hung simulation is stopped well before the bench's own limit
VVP_SECONDS = 120


def reset_unknowns(log):
    """Output bits left unknown by reset, from the testbench's count line."""
    lines = [line.strip() for line in log.splitlines() if line.startswith("reset_unknowns")]
    if len(lines) != 1:
        raise ValueError("testbench printed %d reset_unknowns lines" % len(lines))
    match = re.fullmatch(r"reset_unknowns = (\d+)", lines[0])
    if not match:
        raise ValueError("garbled count line: %r" % lines[0])
    return int(match.group(1))


def failed_checks(log):
    """Checks that failed, from the testbench's closing summary."""
    found = re.findall(r"^(\d+) passed, (\d+) failed$", log, re.MULTILINE)
    if len(found) != 1:
        raise ValueError("testbench printed %d summary lines" % len(found))
    return int(found[0][1])


def simulate(folder):
    """Compile and run the testbench in folder and return its output."""
    image = os.path.join(folder, "sequencer_tb.vvp")
    with open(os.path.join(folder, "sequencer_tb.log"), "w") as log:
        subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", image] + SOURCES,
                       cwd=folder, stdout=log, stderr=subprocess.STDOUT, check=True)
        run = subprocess.run(["vvp", "-n", image], cwd=folder, capture_output=True, text=True,
                             timeout=VVP_SECONDS, check=False)
        log.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise RuntimeError("vvp exited with status %d" % run.returncode)
    return run.stdout


def main():
    try:
        folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else None)
        if not folder:
            raise ValueError("no run folder: set SIGNOFF_DIR or name one")
        os.makedirs(folder, exist_ok=True)
        log = simulate(os.path.abspath(folder))
        count = reset_unknowns(log)
        failed = failed_checks(log)
    except (OSError, ValueError, RuntimeError, subprocess.SubprocessError) as error:
        print("sequencer_reset: %s" % error, file=sys.stderr)
        print("reset_unknowns = %d" % FAILING_COUNT)
        sys.exit(1)

    # The testbench's other checks are judged by the Icarus run of make test
    # and by the model bench, so a failure here is reported, not fatal.
    print("reset_unknowns = %d" % count)
    if failed:
        for line in log.splitlines():
            if line.startswith("FAIL"):
                print(line, file=sys.stderr)
        print("sequencer_reset: %d testbench checks failed" % failed, file=sys.stderr)


if __name__ == "__main__":
    main()
