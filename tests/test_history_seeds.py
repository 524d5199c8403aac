# ----------------------------------------------------------------------------
# test_history_seeds.py  Known answers for the seed spread of the history run
# ----------------------------------------------------------------------------
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import history_seeds  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return str(path)


def test_spread_known_answer():
    figures = history_seeds.spread([1.0, 2.0, 3.0, 4.0])
    assert figures["mean"] == pytest.approx(2.5)
    assert figures["sigma"] == pytest.approx(1.2909944, rel=1e-6)
    assert figures["mean_3sigma"] == pytest.approx(2.5 + 3 * 1.2909944, rel=1e-6)
    assert figures["worst"] == 4.0 and figures["failures"] == 1 and figures["count"] == 4


def test_spread_worst_in_either_order():
    assert history_seeds.spread([3.5, 0.2, 1.0])["worst"] == 3.5
    assert history_seeds.spread([0.2, 1.0, 3.5])["worst"] == 3.5


def test_samples_reads_only_the_row(tmp_path):
    path = write(tmp_path, ["history_max,slow,0.9,deg,schematic",
                            "history_mismatch,slow sample 1,0.5,deg,schematic",
                            "history_mismatch,slow sample 2,1.5,deg,schematic",
                            "history_settle,slow sample 1,12,ns,schematic"])
    assert history_seeds.samples(path) == {1: 0.5, 2: 1.5}


def test_samples_garbled_or_missing(tmp_path):
    with pytest.raises(ValueError):
        history_seeds.samples(write(tmp_path, ["history_mismatch,slow sample 1,0.5,deg,schematic"]))
    with pytest.raises(ValueError):
        history_seeds.samples(write(tmp_path, ["history_mismatch,slow sample 1,nan,deg,schematic",
                                               "history_mismatch,slow sample 2,0.5,deg,schematic"]))
    with pytest.raises(ValueError):
        history_seeds.samples(write(tmp_path, ["history_mismatch,slow sample 1,abc,deg,schematic",
                                               "history_mismatch,slow sample 2,0.5,deg,schematic"]))
    with pytest.raises(OSError):
        history_seeds.samples(str(tmp_path / "absent.csv"))


# ---------------------------------------------------------------- history bench sources
def test_committed_sources_match_the_rtl():
    import history_sources
    path = os.path.join(os.path.dirname(__file__), "..", "benches", "history_sources.spice")
    with open(path) as handle:
        committed = handle.read()
    assert committed == history_sources.deck(history_sources.schedule(history_sources.rtl_counts()))


def test_sources_follow_the_cycle_counts():
    import history_sources
    counts = {"PRESET_CYCLES": 3, "PRECHARGE_CYCLES": 2, "SETTLE_CYCLES": 2, "LOCK_CYCLES": 20,
              "MIN_REFRESH_CYCLES": 15}
    cycles = history_sources.schedule(counts)
    # three presets of four cycles, three locks of 26 and three revisits of 21
    assert len(cycles) == 3 * 4 + 3 * 26 + 3 * 21
    longer = history_sources.schedule(dict(counts, PRECHARGE_CYCLES=3))
    assert len(longer) == len(cycles) + 6
    precharged = [index for index, levels in enumerate(cycles) if levels.get("precharge")]
    assert all(cycles[index].get("sense%d" % sum(cycles[index].get("code%d" % bit, 0) << bit for bit in range(3)))
               for index in precharged)
    assert not any(levels.get("precharge") and any(levels.get("sel%d" % code) for code in range(8))
                   for levels in cycles)


def test_sources_need_every_count(tmp_path):
    import history_sources
    path = tmp_path / "sequencer.sv"
    path.write_text("parameter int PRESET_CYCLES = 3,\nparameter int SETTLE_CYCLES = 2,\n")
    with pytest.raises(ValueError):
        history_sources.rtl_counts(str(path))
