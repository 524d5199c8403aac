# ----------------------------------------------------------------------------
# test_char_signal.py  Known answers for the signal path fits
# ----------------------------------------------------------------------------
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model import char_signal as signal  # noqa: E402

CYCLE = signal.CYCLE_S


def good_parameters():
    values = {name: 0.5 * (low + high) for name, (low, high) in signal.PLAUSIBLE.items()}
    values.update(gm=40e-6)
    return values


# ---------------------------------------------------------------- detector
@pytest.mark.parametrize("gain, null", [(0.2, -0.4), (0.4, -0.4), (-0.2, 1.5)])
def test_sine_fit_known_answer(gain, null):
    error = np.arange(-30.0, 30.1, 10.0)
    output = gain * np.sin(np.radians(error - null))
    fitted_gain, fitted_null = signal.sine_fit(error, output)
    assert fitted_gain == pytest.approx(gain, rel=1e-9)
    assert fitted_null == pytest.approx(null, abs=1e-9)


def test_sine_fit_rejects_short_or_garbled_input():
    with pytest.raises(ValueError):
        signal.sine_fit([0.0, 10.0], [0.0, 0.03])
    with pytest.raises(ValueError):
        signal.sine_fit([0.0, 10.0, 20.0], [0.0, np.nan, 0.06])
    with pytest.raises(ValueError):
        signal.sine_fit([0.0, 10.0, 20.0], [0.0, 0.0, 0.0])


def test_rise_time_of_a_pole_and_of_a_falling_step():
    time = np.linspace(0, 200e-9, 20001)
    origin = 20e-9
    rising = np.where(time < origin, 0.0, 1 - np.exp(-(time - origin) / 15e-9))
    assert signal.rise_time(time, rising, origin, 0.0, 1.0) == pytest.approx(15e-9, rel=1e-3)
    slower = np.where(time < origin, 0.0, 1 - np.exp(-(time - origin) / 30e-9))
    assert signal.rise_time(time, slower, origin, 0.0, 1.0) == pytest.approx(30e-9, rel=1e-3)
    falling = 0.3 - 0.5 * rising
    assert signal.rise_time(time, falling, origin, 0.3, -0.2) == pytest.approx(15e-9, rel=1e-3)


def test_rise_time_fails_without_a_step():
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(ValueError):
        signal.rise_time(time, np.zeros_like(time), 10e-9, 0.0, 1.0)
    with pytest.raises(ValueError):
        signal.rise_time(time, np.zeros_like(time), 10e-9, 0.5, 0.5)


def test_sliding_mean_removes_the_carrier():
    time = np.linspace(0, 40 * CYCLE, 40 * 200 + 1)
    values = 0.1 + 0.3 * np.sin(2 * np.pi * time / CYCLE)
    centres, means = signal.sliding_mean(time, values, 5 * CYCLE, 30 * CYCLE)
    assert centres[0] == pytest.approx(5.5 * CYCLE)
    assert np.allclose(means, 0.1, atol=1e-4)
    with pytest.raises(ValueError):
        signal.sliding_mean(time, values, 30 * CYCLE, 50 * CYCLE)


def test_error_follows_the_loop_definition():
    time = np.linspace(0, 20 * CYCLE, 20 * 256 + 1)
    omega = 2 * np.pi * signal.CARRIER_HZ
    reference = 0.9 + 0.9 * np.sin(omega * time + np.radians(140))
    for error in (5.0, -12.0):
        feedback = 0.2 * np.sin(omega * time + np.radians(140 - 90 + error))
        found = signal.error_deg(time, feedback, reference, time[-1], 10)
        assert found == pytest.approx(error, abs=0.01)


# ---------------------------------------------------------------- OTA
@pytest.mark.parametrize("slope, offset", [(25e-6, 1.3e-3), (50e-6, 1.3e-3), (-25e-6, -0.7e-3)])
def test_zero_crossing_gives_offset_and_gm(slope, offset):
    drive = np.arange(-16e-3, 16.1e-3, 2e-3)
    current = 1.7e-6 * np.tanh(slope * (drive - offset) / 1.7e-6)
    found_offset, found_slope = signal.zero_crossing(drive, current)
    assert found_offset == pytest.approx(offset, abs=1e-6)
    assert found_slope == pytest.approx(slope, rel=0.01)


def test_zero_crossing_needs_exactly_one():
    drive = np.arange(-16e-3, 16.1e-3, 2e-3)
    with pytest.raises(ValueError):
        signal.zero_crossing(drive, np.full_like(drive, 1e-7))
    with pytest.raises(ValueError):
        signal.zero_crossing(drive, np.cos(drive / 4e-3))


def test_current_limits_in_both_orders():
    assert signal.current_limits(1.7e-6, -2.1e-6) == (1.7e-6, 2.1e-6)
    assert signal.current_limits(-2.1e-6, 1.7e-6) == (1.7e-6, 2.1e-6)
    with pytest.raises(ValueError):
        signal.current_limits(1.7e-6, 0.2e-6)


def test_window_edges_of_a_tanh():
    centre, width = 1.55, 0.04
    voltage = np.arange(1.27, 1.70, 0.005)
    current = 1.7e-6 * 0.5 * (1 - np.tanh((voltage - centre) / width))
    reference = 1.7e-6
    upper = signal.window_edge(voltage, current, reference)
    assert upper[1] == pytest.approx(centre, abs=2e-4)
    low = np.arange(0.25, -0.2, -0.005)
    sinking = -1.7e-6 * 0.5 * (1 + np.tanh((low - 0.05) / (2 * width)))
    lower = signal.window_edge(low, sinking, -reference)
    assert lower[1] == pytest.approx(0.05, abs=2e-4)
    assert signal.window_width(upper, lower) == pytest.approx(1.5 * width, rel=0.02)


def test_window_edge_fails_outside_the_sweep():
    voltage = np.arange(1.27, 1.70, 0.01)
    flat = np.full_like(voltage, 1.7e-6)
    with pytest.raises(ValueError):
        signal.window_edge(voltage, flat, 1.7e-6)
    with pytest.raises(ValueError):
        signal.window_edge(voltage, 0.5 * flat, 1.7e-6)


@pytest.mark.parametrize("tau", [20e-9, 40e-9])
def test_pole_from_lag_of_a_single_pole(tau):
    frequency = np.logspace(3, 8, 101)
    response = -25e-6 / (1 + 2j * np.pi * frequency * tau)
    assert signal.pole_from_lag(frequency, response, 3e6) == pytest.approx(tau, rel=1e-3)


def test_pole_from_lag_rejects_bad_sweeps():
    frequency = np.logspace(3, 8, 101)
    with pytest.raises(ValueError):
        signal.pole_from_lag(frequency, 1 / (1 + 2j * np.pi * frequency * 1e-5), 3e6)
    with pytest.raises(ValueError):
        signal.pole_from_lag(frequency[80:], np.ones(21, dtype=complex), 3e6)


def test_cubic_fit_known_answer():
    x = np.linspace(-0.27, 0.33, 25)
    r = -3.0 - 435.0 * x - 12.0 * x ** 2 + 2700.0 * x ** 3
    assert signal.polynomial(x, r, 3) == pytest.approx([-3.0, -435.0, -12.0, 2700.0], rel=1e-6)
    with pytest.raises(ValueError):
        signal.polynomial([0.1, 0.2, 0.3], [1.0, 2.0, 3.0], 3)


def test_schedules_cover_the_spans():
    plateaus = signal.detector_schedule()
    assert [plateau[3] for plateau in plateaus[:13]] == list(signal.SNAKE_DEG)
    assert sorted({plateau[2] for plateau in plateaus}) == list(signal.SOURCE_AMPLITUDES_V)
    assert all(b[0] == pytest.approx(a[1]) for a, b in zip(plateaus, plateaus[1:]))
    levels = sorted(plateau[2] for plateau in signal.shifter_schedule())
    assert levels[0] == pytest.approx(0.25) and levels[-1] == pytest.approx(0.85)
    assert np.allclose(np.diff(levels), 0.025)
    lengths = [(end - start) / CYCLE for start, end, _ in signal.shifter_schedule()]
    assert all(round(length) % 9 for length in lengths)


def test_stimulus_lines_are_taken_whole():
    text = "\n".join([".param ref_phase = 140", ".param fc = 0.9g", "VDD vdd 0 {vdd}",
                      "VREFP p 0 sin(0 1 {fc})", "VREFN n 0 sin(0 1 {fc})",
                      "RREFP p ref_p 50", "RREFN n ref_n 50", "VCLK clk 0 pulse(0 1 5n)"])
    lines = signal.stimulus_lines(text)
    assert "VCLK" not in lines and lines.splitlines()[0] == ".param ref_phase = 140"
    with pytest.raises(ValueError):
        signal.stimulus_lines(text.replace("RREFN", "* RREFN"))


# ---------------------------------------------------------------- parameter set
def test_checked_passes_a_good_set():
    assert signal.checked(good_parameters())["gm"] == 40e-6


def test_checked_fails_missing_or_implausible():
    values = good_parameters()
    del values["tau_sh"]
    with pytest.raises(ValueError):
        signal.checked(values)
    values = good_parameters()
    values["gm"] = 2 * 150e-6
    with pytest.raises(ValueError):
        signal.checked(values)
    values = good_parameters()
    values["q_kick_mid"] = math.nan
    with pytest.raises(ValueError):
        signal.checked(values)
    values = good_parameters()
    values["sh_12"] = 400.0
    with pytest.raises(ValueError):
        signal.checked(values)


def test_checked_lets_a_reversed_loop_through():
    values = good_parameters()
    values["gm"] = -40e-6
    assert signal.checked(values)["gm"] == -40e-6


# ---------------------------------------------------------------- shifter table
def test_knot_values_follow_a_line_and_keep_its_sign():
    levels = np.linspace(0.25, 0.85, 25)
    for slope in (-400.0, 400.0, -800.0):
        values = signal.knot_values(levels[::-1], slope * (levels[::-1] - 0.525))
        assert values[0] == pytest.approx(slope * (0.25 - 0.525))
        assert values[12] == pytest.approx(slope * (0.55 - 0.525))
        assert len(values) == signal.SHIFTER_KNOTS


def test_knot_values_refuse_to_extrapolate_or_garbled_input():
    with pytest.raises(ValueError):
        signal.knot_values(np.linspace(0.30, 0.85, 23), np.zeros(23))
    with pytest.raises(ValueError):
        signal.knot_values([0.25, 0.5, 0.5, 0.85], [0.0, 1.0, 2.0, 3.0])
    with pytest.raises(ValueError):
        signal.knot_values(np.linspace(0.25, 0.85, 25), np.full(25, np.nan))


# ---------------------------------------------------------------- enable charge
# ---------------------------------------------------------------- current limit
@pytest.mark.parametrize("limit", [3.2e-6, 6.4e-6])
def test_tanh_limit_known_answer(limit):
    gm, drive = 38e-6, 0.12
    for sign in (1, -1):
        current = sign * limit * math.tanh(gm * drive / limit)
        assert signal.tanh_limit(gm, sign * drive, current) == pytest.approx(limit, rel=1e-6)


def test_tanh_limit_rejects_bad_input():
    with pytest.raises(ValueError):
        signal.tanh_limit(38e-6, 0.12, 5e-6)
    with pytest.raises(ValueError):
        signal.tanh_limit(38e-6, 0.12, 0.0)
    with pytest.raises(ValueError):
        signal.tanh_limit(math.nan, 0.12, 2e-6)


# ---------------------------------------------------------------- parked output branch
def test_parked_levels_known_answer():
    # 0.57 V at rest, up 60 mV with 3 uA into CTRL, down 30 mV with 2 uA out
    found = signal.parked_levels([-0.12, 0.0, 0.12], [0.54, 0.57, 0.63], 3e-6, 2e-6)
    assert found == pytest.approx((0.57, 2e4, 1.5e4))
    swapped = signal.parked_levels([-0.12, 0.0, 0.12], [0.63, 0.57, 0.54], 3e-6, 2e-6)
    assert swapped == pytest.approx((0.57, -1e4, -3e4))


def test_parked_levels_reject_bad_input():
    with pytest.raises(ValueError):
        signal.parked_levels([-0.12, 0.12], [0.54, 0.63], 3e-6, 2e-6)
    with pytest.raises(ValueError):
        signal.parked_levels([0.12, 0.0, -0.12], [0.54, 0.57, 0.63], 3e-6, 2e-6)
    with pytest.raises(ValueError):
        signal.parked_levels([-0.12, 0.0, 0.12], [0.54, np.nan, 0.63], 3e-6, 2e-6)
    with pytest.raises(ValueError):
        signal.parked_levels([-0.12, 0.0, 0.12], [0.54, 0.57, 0.63], 0.0, 2e-6)
