# ----------------------------------------------------------------------------
# test_measure.py  Known answers for the measurement library
# ----------------------------------------------------------------------------
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from measure import codes, phase, raw, step  # noqa: E402

CARRIER = 0.9e9


def carrier(amplitude, degrees, end=40e-9, points=4001, jitter=False, offset=0.0):
    time = np.linspace(0.0, end, points)
    if jitter:
        rng = np.random.default_rng(7)
        time[1:-1] += rng.uniform(-0.3, 0.3, points - 2) * (end / points)
        time.sort()
    return time, offset + amplitude * np.cos(2 * np.pi * CARRIER * time + math.radians(degrees))


# ---------------------------------------------------------------- phase
def test_fundamental_known_answer():
    time, values = carrier(0.3, 37.0, offset=0.4)
    amplitude, degrees = phase.fundamental(time, values, CARRIER, 30e-9, 20)
    assert amplitude == pytest.approx(0.3, rel=2e-3)
    assert degrees == pytest.approx(37.0, abs=0.1)


def test_fundamental_uneven_steps():
    time, values = carrier(0.12, -122.0, points=9001, jitter=True)
    amplitude, degrees = phase.fundamental(time, values, CARRIER, 35e-9, 27)
    assert amplitude == pytest.approx(0.12, rel=2e-3)
    assert degrees == pytest.approx(-122.0, abs=0.1)


def test_relative_both_orders():
    time, signal = carrier(0.2, 30.0)
    _, reference = carrier(1.0, -60.0)
    assert phase.relative(time, signal, reference, CARRIER, 30e-9, 10) == pytest.approx(90.0, abs=0.1)
    assert phase.relative(time, reference, signal, CARRIER, 30e-9, 10) == pytest.approx(-90.0, abs=0.1)


def test_wrap():
    assert phase.wrap(190.0) == pytest.approx(-170.0)
    assert phase.wrap(-180.0) == pytest.approx(180.0)
    assert phase.wrap(-541.0) == pytest.approx(179.0)


def test_track_follows_a_ramp():
    time = np.linspace(0, 100e-9, 20001)
    drift = 20.0 * time / 100e-9
    signal = np.cos(2 * np.pi * CARRIER * time + np.radians(drift))
    reference = np.cos(2 * np.pi * CARRIER * time)
    ends, track = phase.track(time, signal, reference, CARRIER, 0.0, 100e-9, cycles=9)
    assert track[-1] == pytest.approx(20.0 * (ends[-1] - 5e-9) / 100e-9, abs=0.3)
    assert np.all(np.diff(track) > 0)


@pytest.mark.parametrize("end,cycles", [(50e-9, 10), (5e-9, 10)])
def test_fundamental_window_outside_record(end, cycles):
    time, values = carrier(0.3, 0.0)
    with pytest.raises(ValueError):
        phase.fundamental(time, values, CARRIER, end, cycles)


def test_fundamental_garbled_input():
    time, values = carrier(0.3, 0.0)
    values[100] = np.nan
    with pytest.raises(ValueError):
        phase.fundamental(time, values, CARRIER, 30e-9, 10)
    with pytest.raises(ValueError):
        phase.fundamental(time[:-1], values[:-5], CARRIER, 30e-9, 10)
    with pytest.raises(ValueError):
        phase.fundamental(time, values, CARRIER, 30e-9, 2.5)


# ---------------------------------------------------------------- raw files
def write_raw(path, names, table, binary=True, points=None):
    rows, columns = table.shape
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              "No. Variables: %d" % columns, "No. Points: %d" % (points or rows), "Variables:"]
    header += ["\t%d\t%s\t%s" % (index, name, "time" if index == 0 else "voltage")
               for index, name in enumerate(names)]
    with open(path, "wb") as handle:
        if binary:
            handle.write(("\n".join(header) + "\nBinary:\n").encode())
            handle.write(table.astype("<f8").tobytes())
        else:
            handle.write(("\n".join(header) + "\nValues:\n").encode())
            for row, values in enumerate(table):
                handle.write(("%d\t%.17g\n" % (row, values[0])).encode())
                for value in values[1:]:
                    handle.write(("\t%.17g\n" % value).encode())


@pytest.mark.parametrize("binary", [True, False])
def test_raw_round_trip(tmp_path, binary):
    table = np.array([[0.0, 0.1, 1.5], [1e-9, 0.2, 1.25], [2e-9, 0.3, 1.0]])
    path = tmp_path / "run.raw"
    write_raw(path, ["time", "v(fb)", "v(ref_p)"], table, binary)
    plot = raw.read(path)[0]
    assert raw.trace(plot, "fb") == pytest.approx([0.1, 0.2, 0.3])
    assert raw.trace(plot, "v(ref_p)") == pytest.approx([1.5, 1.25, 1.0])
    with pytest.raises(raw.RawError):
        raw.trace(plot, "ctrl")


def test_raw_truncated(tmp_path):
    table = np.array([[0.0, 0.1], [1e-9, 0.2]])
    path = tmp_path / "short.raw"
    write_raw(path, ["time", "v(fb)"], table, points=5)
    with pytest.raises(raw.RawError):
        raw.read(path)


def test_raw_missing_and_empty(tmp_path):
    with pytest.raises(OSError):
        raw.read(tmp_path / "absent.raw")
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(raw.RawError):
        raw.read(empty)


# ---------------------------------------------------------------- step response
def first_order(step_deg=30.0, tau=50e-9, ringing=0.0, locked=2.0, drift=0.0):
    times = np.arange(0, 1.5e-6, 1e-9)
    step_time = 300.5e-9
    elapsed = np.clip(times - step_time, 0, None)
    error = step_deg * np.exp(-elapsed / tau) * np.cos(ringing * elapsed)
    phase_track = locked + np.where(times > step_time, error, 0.0) + drift * (times > step_time)
    return times, phase_track, step_time


def test_step_first_order_known_answer():
    times, track, step_time = first_order(tau=50e-9)
    settle, overshoot, shift = step.response(times, track, step_time, 30.0)
    assert settle == pytest.approx(50 * math.log(30.0), abs=2.0)
    assert overshoot == pytest.approx(0.0, abs=1e-3)
    assert shift == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_step_ringing_both_signs(sign):
    omega = math.pi / 60e-9
    times, track, step_time = first_order(step_deg=sign * 30.0, tau=80e-9, ringing=omega)
    _, overshoot, _ = step.response(times, track, step_time, sign * 30.0)
    expected = 100.0 * math.exp(-60e-9 / 80e-9)
    assert overshoot == pytest.approx(expected, rel=0.05)


def test_step_without_return_fails():
    times, track, step_time = first_order(drift=-8.0)
    settle, overshoot, shift = step.response(times, track, step_time, 30.0)
    assert settle > 600.0 and overshoot > 20.0
    assert shift == pytest.approx(-8.0, abs=0.01)


def test_step_garbled():
    times, track, step_time = first_order()
    with pytest.raises(ValueError):
        step.response(times, track[:-3], step_time, 30.0)
    with pytest.raises(ValueError):
        step.response(times, track, 1.49e-6, 30.0)
    track[10] = np.nan
    with pytest.raises(ValueError):
        step.response(times, track, step_time, 30.0)


# ---------------------------------------------------------------- codes
def test_lowest_qualifying_both_orders():
    rising = {0: 0.05, 1: 0.1, 2: 0.16, 3: 0.21, 4: 0.26, 5: 0.31, 6: 0.36, 7: 0.41}
    falling = dict(reversed(list(rising.items())))
    assert codes.lowest_qualifying(rising) == 3
    assert codes.lowest_qualifying(falling) == 3
    assert codes.lowest_qualifying({2: 0.2, 3: 0.19}) == 2


def test_lowest_qualifying_rejects():
    with pytest.raises(ValueError):
        codes.lowest_qualifying({0: 0.1, 1: 0.15})
    with pytest.raises(ValueError):
        codes.lowest_qualifying({})
    with pytest.raises(ValueError):
        codes.lowest_qualifying({3: float("nan"), 4: 0.3})


def test_worst_both_orders():
    assert codes.code_residual([0.4, -2.5, 1.0]) == pytest.approx(2.5)
    assert codes.code_residual([-2.5, 0.4]) == pytest.approx(2.5)
    residuals = {3: 1.2, 7: 0.4}
    assert codes.worst(residuals, [3, 7]) == pytest.approx(1.2)
    assert codes.worst({3: 0.4, 7: 1.2}, [7, 3]) == pytest.approx(1.2)
    with pytest.raises(ValueError):
        codes.worst(residuals, [3, 4])
    with pytest.raises(ValueError):
        codes.code_residual([0.1, None])


# ---------------------------------------------------------------- time to band
def test_time_to_band_known_answer():
    times = np.linspace(0, 10e-6, 10001)
    current = 20e-6 * (1 - np.exp(-np.clip(times - 1e-6, 0, None) / 0.5e-6))
    elapsed = step.time_to_band(times, current, 20e-6, 0.05, 1e-6)
    assert elapsed == pytest.approx(0.5e-6 * math.log(20), rel=0.01)


def test_time_to_band_already_inside_and_never():
    times = np.linspace(0, 1e-6, 101)
    assert step.time_to_band(times, np.full(101, 10.2), 10.0, 0.05, 0.5e-6) == 0.0
    assert step.time_to_band(times, np.full(101, 1e-9), 10.0, 0.05, 0.5e-6) is None


def test_time_to_band_overshoot_from_above():
    times = np.linspace(0, 4e-6, 4001)
    current = 10.0 * (1 + 0.5 * np.exp(-times / 1e-6))
    assert step.time_to_band(times, current, 10.0, 0.05, 0.0) == pytest.approx(1e-6 * math.log(10), rel=0.01)


def test_time_to_band_garbled():
    times = np.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError):
        step.time_to_band(times, np.ones(10), 1.0, 0.05, 0.0)
    with pytest.raises(ValueError):
        step.time_to_band(times, np.ones(11), 0.0, 0.05, 0.0)
    with pytest.raises(ValueError):
        step.time_to_band(times, np.ones(11), 1.0, 0.05, 2e-6)
