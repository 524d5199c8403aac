# ----------------------------------------------------------------------------
# test_sequencer_reset.py  Reset count and summary of the sequencer testbench
# ----------------------------------------------------------------------------
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import sequencer_reset  # noqa: E402

BENCH = os.path.join(os.path.dirname(__file__), "..", "benches", "sequencer_reset.py")

LOG = """\
reset_known          1518 evaluated,   15 violations
reset_values           11 evaluated,    3 violations
start_ignored           1 evaluated,    0 violations
failures = 2
reset_unknowns = 3
16 passed, 2 failed
"""


# ---------------------------------------------------------------- parsers
def test_count_known_answer():
    assert sequencer_reset.reset_unknowns(LOG) == 3
    assert sequencer_reset.failed_checks(LOG) == 2


def test_clean_summary():
    assert sequencer_reset.failed_checks("18 passed, 0 failed\n") == 0


def test_count_missing_raises():
    with pytest.raises(ValueError):
        sequencer_reset.reset_unknowns(LOG.replace("reset_unknowns = 3\n", ""))


@pytest.mark.parametrize("line", ["reset_unknowns = x", "reset_unknowns =", "reset_unknowns = 3 4",
                                  "reset_unknowns = -1"])
def test_count_garbled_raises(line):
    with pytest.raises(ValueError):
        sequencer_reset.reset_unknowns(LOG.replace("reset_unknowns = 3", line))


def test_count_twice_raises():
    with pytest.raises(ValueError):
        sequencer_reset.reset_unknowns(LOG + "reset_unknowns = 0\n")


def test_summary_missing_raises():
    with pytest.raises(ValueError):
        sequencer_reset.failed_checks(LOG.replace("16 passed, 2 failed\n", ""))


# ---------------------------------------------------------------- new outputs counted
def test_sense_precharge_and_stale_are_counted(tmp_path, monkeypatch):
    with open(sequencer_reset.SOURCES[0]) as handle:
        rtl = handle.read()
    for old, new in (("SENSE      <= 8'd0;", "SENSE      <= 8'bx;"),
                     ("PRECHARGE  <= 1'b0;", "PRECHARGE  <= 1'bx;"),
                     ("STALE <= 1'b0;", "STALE <= 1'bx;")):
        assert old in rtl
        rtl = rtl.replace(old, new, 1)
    unreset = tmp_path / "sequencer.sv"
    unreset.write_text(rtl)
    monkeypatch.setattr(sequencer_reset, "SOURCES", [str(unreset), sequencer_reset.SOURCES[1]])
    assert sequencer_reset.reset_unknowns(sequencer_reset.simulate(str(tmp_path))) == 10


# ---------------------------------------------------------------- whole bench
def bench(folder, **changes):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    environment.update(changes)
    return subprocess.run([sys.executable, BENCH, str(folder)], capture_output=True, text=True, env=environment)


def test_bench_on_the_rtl(tmp_path):
    run = bench(tmp_path)
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines() == ["reset_unknowns = 0"]


def test_bench_without_icarus_fails(tmp_path):
    run = bench(tmp_path, PATH=str(tmp_path))
    assert run.returncode != 0
    assert run.stdout.splitlines() == ["reset_unknowns = 99"]
