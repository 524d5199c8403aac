# ----------------------------------------------------------------------------
# test_history.py  Known answers for the history and precharge measures
# ----------------------------------------------------------------------------
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from measure import history, precharge  # noqa: E402

SUPPLY = 1.8


def staircase(changes, skew=0.0, stop=100e-9):
    """CODE bit traces stepping to each (time, code), bit k moving k * skew late."""
    time = np.linspace(0.0, stop, 10001)
    bits = []
    for bit in range(3):
        level = np.zeros_like(time)
        for when, code in changes:
            level = np.where(time >= when + bit * skew, ((code >> bit) & 1) * SUPPLY, level)
        bits.append(level)
    return time, bits


# ---------------------------------------------------------------- code edges
def test_code_edges_known_answer():
    time, bits = staircase([(10e-9, 5), (40e-9, 2), (70e-9, 6)])
    edges = history.code_edges(time, bits, SUPPLY)
    assert [code for _, code in edges] == [5, 2, 6]
    assert [when for when, _ in edges] == pytest.approx([10e-9, 40e-9, 70e-9], abs=2e-11)


def test_code_edges_bit_order():
    # code 1 and code 4 differ only in which bit is high
    time, bits = staircase([(10e-9, 1), (50e-9, 4)])
    assert [code for _, code in history.code_edges(time, bits, SUPPLY)] == [1, 4]
    assert [code for _, code in history.code_edges(time, bits[::-1], SUPPLY)] == [4, 1]


def test_code_edges_merges_skewed_bits():
    time, bits = staircase([(10e-9, 7), (50e-9, 0)], skew=0.5e-9)
    edges = history.code_edges(time, bits, SUPPLY)
    assert [code for _, code in edges] == [7, 0]
    assert edges[0][0] == pytest.approx(10e-9, abs=2e-11)


def test_code_edges_garbled():
    time, bits = staircase([(10e-9, 3)])
    with pytest.raises(ValueError):
        history.code_edges(time, bits[:2], SUPPLY)
    bits[1] = bits[1].copy()
    bits[1][5] = np.nan
    with pytest.raises(ValueError):
        history.code_edges(time, bits, SUPPLY)
    with pytest.raises(ValueError):
        history.code_edges(time[:-1], bits, SUPPLY)


# ---------------------------------------------------------------- settling
def decaying(start_deg, tau, held=0.4):
    """Per-cycle track that decays from held + start_deg to held with tau."""
    def track_of(edge, rise):
        ends = np.arange(edge + 1.1e-9, rise + 1e-15, 1.1e-9)
        return ends, held + start_deg * np.exp(-(ends - edge) / tau)
    return track_of


def visit(code, start, rise):
    return {"code": code, "start": start, "end": rise + 300e-9, "enable_rise": rise, "enable_fall": rise + 300e-9}


def test_settle_known_answer():
    track_of = decaying(40.0, 3.5e-9)
    results = history.settle_times([(100e-9, 7)], [visit(7, 160e-9, 200e-9)], track_of, lambda rise: 0.4)
    (code, edge, seconds), = results
    assert code == 7 and edge == pytest.approx(100e-9)
    # 40 deg decays to 1 deg after 3.5 ns x ln(40), read on a 1.1 ns grid
    assert seconds == pytest.approx(3.5e-9 * math.log(40.0), abs=1.2e-9)


def test_settle_picks_each_visit_edge_in_either_order():
    slow, fast = decaying(-30.0, 6e-9), decaying(30.0, 2e-9)

    def track_of(edge, rise):
        return (slow if edge < 300e-9 else fast)(edge, rise)

    visits = [visit(0, 160e-9, 200e-9), visit(3, 460e-9, 500e-9)]
    edges = [(100e-9, 0), (400e-9, 3)]
    forward = history.settle_times(edges, visits, track_of, lambda rise: 0.4)
    backward = history.settle_times(edges, visits[::-1], track_of, lambda rise: 0.4)
    assert sorted(forward) == sorted(backward)
    durations = {code: seconds for code, _, seconds in forward}
    assert durations[0] > 2 * durations[3]


def test_settle_outside_band_reads_whole_time():
    results = history.settle_times([(100e-9, 7)], [visit(7, 160e-9, 200e-9)], decaying(40.0, 3.5e-9), lambda rise: 5.0)
    assert results[0][2] == pytest.approx(100e-9)


def test_settle_skips_a_visit_without_its_own_edge():
    # the edge 140 ns before the second visit belongs to an earlier step
    visits = [visit(7, 160e-9, 200e-9), visit(7, 640e-9, 680e-9)]
    results = history.settle_times([(100e-9, 7), (500e-9, 7)], visits, decaying(40.0, 3.5e-9), lambda rise: 0.4)
    assert [edge for _, edge, _ in results] == pytest.approx([100e-9])


def test_settle_missing_edge_fails():
    with pytest.raises(ValueError):
        history.settle_times([(300e-9, 7)], [visit(7, 160e-9, 200e-9)], decaying(40.0, 3.5e-9), lambda rise: 0.4)
    with pytest.raises(ValueError):
        history.settle_times([(100e-9, 7)], [], decaying(40.0, 3.5e-9), lambda rise: 0.4)


# ---------------------------------------------------------------- precharge
def test_precharge_settle_known_answer():
    time = np.linspace(0.0, 100e-9, 20001)
    values = 0.75 - 0.45 * np.exp(-np.clip(time - 20e-9, 0.0, None) / 2e-9)
    seconds = precharge.settle_time(time, values, 20e-9, 80e-9, 2.5e-3)
    assert seconds == pytest.approx(2e-9 * math.log(0.45 / 2.5e-3), abs=2e-11)


def test_precharge_settle_garbled():
    time = np.linspace(0.0, 100e-9, 101)
    with pytest.raises(ValueError):
        precharge.settle_time(time, np.full(101, np.nan), 20e-9, 80e-9, 2.5e-3)
    with pytest.raises(ValueError):
        precharge.settle_time(time, np.zeros(101), 80e-9, 20e-9, 2.5e-3)
    with pytest.raises(ValueError):
        precharge.settle_time(time, np.zeros(101), 20e-9, 200e-9, 2.5e-3)
    with pytest.raises(ValueError):
        precharge.settle_time(time + 30e-9, np.zeros(101), 20e-9, 80e-9, 2.5e-3)


def test_select_step_outside_record_fails():
    time = np.linspace(0.0, 300e-9, 3001)
    with pytest.raises(ValueError):
        precharge.select_step(time, np.zeros_like(time), np.zeros_like(time), 179e-9, 400e-9)


def test_select_step_signs():
    time = np.linspace(0.0, 300e-9, 3001)
    entry = np.where(time < 180e-9, 0.7468, 0.7464)
    bus = np.full_like(time, 0.7461)
    error, step = precharge.select_step(time, entry, bus, 179e-9, 290e-9)
    assert error == pytest.approx(-0.7e-3, abs=1e-6)
    assert step == pytest.approx(-0.4e-3, abs=1e-6)
    error, step = precharge.select_step(time, bus, entry, 179e-9, 290e-9)
    assert error == pytest.approx(0.7e-3, abs=1e-6)
    assert step == pytest.approx(0.0, abs=1e-9)
