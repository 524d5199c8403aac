# ----------------------------------------------------------------------------
# test_char_storage.py  Known answers for the storage characterisation
# ----------------------------------------------------------------------------
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model import char_storage  # noqa: E402
from model.spice import SimulationError  # noqa: E402

FREQUENCY = np.logspace(5, 9, 41)
OMEGA = 2 * np.pi * FREQUENCY

GOOD = {
    "c_ctrl": 240e-15, "c_out": 92e-15, "c_bus": 182e-15, "r_filt": 8.5e3, "c_entry": 2.06e-12,
    "r_on_lo": 261.0, "r_on_mid": 368.0, "r_on_hi": 685.0, "r_pre": 373.0, "v_pre": 0.532,
    "g_off": 1.5e-12, "g_junction": 3.1e-12,
    "q_sw_lo": -1.8e-15, "q_sw_mid": 0.7e-15, "q_sw_hi": 1.9e-15,
    "q_sw_bus": -1.2e-15, "q_en_fall_lo": -0.5e-15, "q_en_fall_mid": -3e-15, "q_en_fall_hi": -4e-15,
    "q_sel_rise_lo": 1.1e-15, "q_sel_rise_mid": 0.4e-15, "q_sel_rise_hi": -0.8e-15,
    "q_en_rise_lo": 2.5e-15, "q_en_rise_mid": 3.1e-15, "q_en_rise_hi": 4.2e-15, "q_pre_fall": -11e-15,
    "pc_vos_lo": -2e-3, "pc_vos_mid": 1e-3, "pc_vos_hi": 3e-3, "pc_gm": 1.2e-4, "pc_i_up": 2e-5,
    "pc_i_down": 1.8e-5, "q_pc_fall": -0.8e-15, "q_sense_cold": -30e-15,
    "r_vpre": 6.4e3, "c_vpre": 9.8e-12, "i_vpre": 38e-6, "v_rest_entry": 0.036, "v_rest_bus": 0.066,
}


def bus(farad=182e-15, conductance=1 / 8.5e3):
    return conductance + 1j * OMEGA * farad


def entry(resistance, farad):
    return 1.0 / (resistance + 1.0 / (1j * OMEGA * farad))


# ---------------------------------------------------------------- capacitance and filter
def test_capacitance_known_answer():
    assert char_storage.capacitance(FREQUENCY, bus(182e-15)) == pytest.approx(182e-15, rel=1e-9)
    assert char_storage.capacitance(FREQUENCY, bus(364e-15)) == pytest.approx(364e-15, rel=1e-9)
    assert char_storage.capacitance(FREQUENCY, np.conj(bus())) == pytest.approx(-182e-15, rel=1e-9)


def test_capacitance_needs_a_point_near_the_probe():
    far = np.logspace(7, 9, 21)
    with pytest.raises(ValueError):
        char_storage.capacitance(far, 1j * 2 * np.pi * far * 1e-13)


def test_capacitance_garbled_sweep():
    values = bus()
    values[3] = np.nan
    with pytest.raises(ValueError):
        char_storage.capacitance(FREQUENCY, values)
    with pytest.raises(ValueError):
        char_storage.capacitance(FREQUENCY[:-1], bus())


def test_series_resistance_known_answer():
    through = 1.0 / (8.5e3 - 1j * 20.0) * np.ones_like(FREQUENCY)
    assert char_storage.series_resistance(FREQUENCY, through) == pytest.approx(8.5e3, rel=1e-9)
    assert char_storage.series_resistance(FREQUENCY, -through) == pytest.approx(-8.5e3, rel=1e-9)
    with pytest.raises(ValueError):
        char_storage.series_resistance(FREQUENCY, np.zeros_like(through))


# ---------------------------------------------------------------- switched entry
@pytest.mark.parametrize("resistance", [261.0, 2860.0])
def test_switch_branch_known_answer(resistance):
    deselected = bus()
    selected = deselected + entry(resistance, 2.06e-12)
    found, farad, frequency = char_storage.switch_branch(FREQUENCY, selected, deselected)
    assert found == pytest.approx(resistance, rel=1e-6)
    assert farad == pytest.approx(2.06e-12, rel=1e-6)
    product = 2 * np.pi * frequency * resistance * 2.06e-12
    assert 0.3 / 1.2 < product < 0.3 * 1.2


def test_switch_branch_swapped_states_fail():
    deselected = bus()
    selected = deselected + entry(368.0, 2.06e-12)
    with pytest.raises(ValueError):
        char_storage.switch_branch(FREQUENCY, deselected, selected)
    with pytest.raises(ValueError):
        char_storage.switch_branch(FREQUENCY, deselected, deselected)


def test_switch_branch_sweep_too_low():
    low = np.logspace(4, 5, 11)
    omega = 2 * np.pi * low
    selected = 1.0 / (368.0 + 1.0 / (1j * omega * 2.06e-12))
    with pytest.raises(ValueError):
        char_storage.switch_branch(low, selected, np.zeros_like(selected))


def test_path_resistance_to_a_live_node():
    switch = 373.0
    follower = 1.0 / (1.0 / 6.4e3 + 1j * OMEGA * 10e-12)
    deselected = bus()
    current = 1.0 / (switch + follower)
    far = follower * current
    found = char_storage.path_resistance(FREQUENCY, deselected + current, deselected, far)
    assert found == pytest.approx(switch, rel=1e-9)
    lumped = char_storage.path_resistance(FREQUENCY, deselected + current, deselected,
                                          np.zeros_like(far))
    assert lumped > 10 * switch


# ---------------------------------------------------------------- leakage
def test_slope_skips_the_start():
    time = np.linspace(0, 1e-6, 101)
    values = 0.75 - 1.1 * time
    values[:5] += 1e-6
    assert char_storage.slope(time, values, 0.2e-6) == pytest.approx(-1.1, rel=1e-9)
    with pytest.raises(ValueError):
        char_storage.slope(time, values, 2e-6)
    values[50] = np.inf
    with pytest.raises(ValueError):
        char_storage.slope(time, values, 0.2e-6)


REST = 0.04


def leaking(c_entry, g_off, g_junction, v_entry, v_bus):
    return (v_entry, v_bus, -(g_off * (v_entry - v_bus) + g_junction * (v_entry - REST)) / c_entry)


def test_leak_terms_known_answer_both_orders():
    first = leaking(2e-12, 4e-12, 20e-12, 0.75, 0.30)
    second = leaking(2e-12, 4e-12, 20e-12, 0.30, 0.75)
    for pair in ((first, second), (second, first)):
        g_off, g_junction = char_storage.leak_terms(2e-12, *pair, REST)
        assert g_off == pytest.approx(4e-12, rel=1e-9)
        assert g_junction == pytest.approx(20e-12, rel=1e-9)


def test_leak_terms_sign_and_scale():
    first = leaking(2e-12, 4e-12, 20e-12, 0.75, 0.30)
    second = leaking(2e-12, 4e-12, 20e-12, 0.30, 0.75)
    flipped = [(entry, level, -rate) for entry, level, rate in (first, second)]
    g_off, g_junction = char_storage.leak_terms(2e-12, *flipped, REST)
    assert g_off == 0.0
    assert g_junction < 0
    _, doubled = char_storage.leak_terms(4e-12, first, second, REST)
    assert doubled == pytest.approx(40e-12, rel=1e-9)


@pytest.mark.parametrize("order", [0, 1])
def test_leak_terms_never_negative_off_conductance(order):
    # -1 pS off, 20 pS junction: the junction alone is fitted to both
    # states, 11.2315 / 0.5717 pS by hand
    pair = [leaking(2e-12, -1e-12, 20e-12, 0.75, 0.30), leaking(2e-12, -1e-12, 20e-12, 0.30, 0.75)]
    if order:
        pair.reverse()
    g_off, g_junction = char_storage.leak_terms(2e-12, *pair, REST)
    assert g_off == 0.0
    assert g_junction == pytest.approx(19.646e-12, rel=1e-3)


def test_leak_terms_bad_input():
    first = leaking(2e-12, 4e-12, 20e-12, 0.75, 0.30)
    with pytest.raises(ValueError):
        char_storage.leak_terms(2e-12, first, first, REST)
    with pytest.raises(ValueError):
        char_storage.leak_terms(0.0, first, leaking(2e-12, 4e-12, 20e-12, 0.30, 0.75), REST)
    with pytest.raises(ValueError):
        char_storage.leak_terms(2e-12, first, (0.30, 0.75, float("nan")), REST)
    with pytest.raises(ValueError):
        char_storage.leak_terms(2e-12, first, (0.30, 0.75), REST)
    with pytest.raises(ValueError):
        char_storage.leak_terms(2e-12, first, leaking(2e-12, 4e-12, 20e-12, 0.30, 0.75), float("nan"))


# ---------------------------------------------------------------- switch charge
def test_step_charge_signed():
    time = np.linspace(0, 40e-9, 401)
    rise = 0.525 + 1.8e-3 * (time > 2.5e-9)
    fall = 0.525 - 1.8e-3 * (time > 2.5e-9)
    assert char_storage.step_charge(time, rise, 2e-12, 2e-9, 32e-9) == pytest.approx(3.6e-15, rel=1e-9)
    assert char_storage.step_charge(time, fall, 2e-12, 2e-9, 32e-9) == pytest.approx(-3.6e-15, rel=1e-9)


def test_step_charge_bad_input():
    time = np.linspace(0, 40e-9, 401)
    values = np.full_like(time, 0.525)
    with pytest.raises(ValueError):
        char_storage.step_charge(time, values, 2e-12, 2e-9, 50e-9)
    with pytest.raises(ValueError):
        char_storage.step_charge(time, values[:-1], 2e-12, 2e-9, 32e-9)
    with pytest.raises(ValueError):
        char_storage.step_charge(time, values, -2e-12, 2e-9, 32e-9)
    values[200] = np.nan
    with pytest.raises(ValueError):
        char_storage.step_charge(time, values, 2e-12, 2e-9, 32e-9)


def test_shared_charge_known_answer():
    # 2.2 pF from 0.50 V to 0.52 V while 0.1 pF at 0.60 V joins it
    found = char_storage.shared_charge(0.50, 0.52, 2.2e-12, 0.1e-12, 0.60)
    assert found == pytest.approx(2.3e-12 * 0.52 - 2.2e-12 * 0.50 - 0.1e-12 * 0.60, rel=1e-12)
    assert found == pytest.approx(36e-15, rel=1e-9)
    assert char_storage.shared_charge(0.52, 0.50, 2.2e-12, 0.0, 0.60) == pytest.approx(-44e-15, rel=1e-9)
    plain = (2.2e-12 * 0.50 + 0.1e-12 * 0.60) / 2.3e-12
    assert char_storage.shared_charge(0.50, plain, 2.2e-12, 0.1e-12, 0.60) == pytest.approx(0, abs=1e-20)


def test_shared_charge_bad_input():
    with pytest.raises(ValueError):
        char_storage.shared_charge(0.5, float("nan"), 2.2e-12, 0.1e-12, 0.6)
    with pytest.raises(ValueError):
        char_storage.shared_charge(0.5, 0.52, 0.0, 0.1e-12, 0.6)
    with pytest.raises(ValueError):
        char_storage.shared_charge(0.5, 0.52, 2.2e-12, -0.1e-12, 0.6)


# ---------------------------------------------------------------- precharge follower
def test_offsets_at_the_levels():
    entry = np.linspace(0.25, 0.80, 23)
    bus = entry + 0.004 * (entry - 0.525) / 0.225 + 0.001
    found = char_storage.offsets(entry, bus, (0.30, 0.525, 0.75))
    assert found == pytest.approx([-0.003, 0.001, 0.005], abs=1e-9)
    swapped = char_storage.offsets(entry, 2 * entry - bus, (0.30, 0.525, 0.75))
    assert swapped == pytest.approx([0.003, -0.001, -0.005], abs=1e-9)


def test_offsets_reject_bad_sweeps():
    entry = np.linspace(0.25, 0.80, 23)
    with pytest.raises(ValueError):
        char_storage.offsets(entry, entry, (0.20, 0.525))
    with pytest.raises(ValueError):
        char_storage.offsets(entry[::-1], entry, (0.30,))
    with pytest.raises(ValueError):
        char_storage.offsets(entry, entry[:-1], (0.30,))


@pytest.mark.parametrize("sign", [1, -1])
def test_step_response_of_a_pole(sign):
    time = np.linspace(0, 60e-9, 6001)
    tau = 4e-9
    values = 0.525 + sign * 0.01 * (time > 10e-9) * (1 - np.exp(-(time - 10e-9) / tau))
    found, steepest = char_storage.step_response(time, values, 10e-9)
    assert found == pytest.approx(tau, abs=0.02e-9)
    assert steepest == pytest.approx(0.01 / tau, rel=0.03)


def test_step_response_fails_without_a_step():
    time = np.linspace(0, 60e-9, 601)
    with pytest.raises(ValueError):
        char_storage.step_response(time, np.full_like(time, 0.5), 10e-9)
    with pytest.raises(ValueError):
        char_storage.step_response(time, np.full_like(time, 0.5), 80e-9)
    with pytest.raises(ValueError):
        char_storage.step_response(time, np.full(600, 0.5), 10e-9)


def test_slew_limit_known_answer():
    # 20 uA through tanh(1e-4 * 0.45 / 20 uA) gives 19.6 uA
    current = 20e-6 * np.tanh(1e-4 * 0.45 / 20e-6)
    assert char_storage.slew_limit(1e-4, 0.45, current) == pytest.approx(20e-6, rel=1e-6)
    assert char_storage.slew_limit(1e-4, 0.45, 44e-6) == pytest.approx(450e-6)
    with pytest.raises(ValueError):
        char_storage.slew_limit(1e-4, 0.45, -20e-6)
    with pytest.raises(ValueError):
        char_storage.slew_limit(float("nan"), 0.45, 20e-6)


# ---------------------------------------------------------------- ranges
def test_checked_passes_a_plausible_set():
    assert char_storage.checked(GOOD) == pytest.approx(GOOD)


@pytest.mark.parametrize("name,factor", [("c_entry", 2.0), ("c_bus", 0.5), ("r_filt", 2.0),
                                         ("v_pre", 2.0), ("g_off", -1.0)])
def test_checked_catches_a_lost_factor(name, factor):
    with pytest.raises(ValueError):
        char_storage.checked(dict(GOOD, **{name: GOOD[name] * factor}))


def test_checked_catches_ctrl_without_its_smoothing_capacitor():
    with pytest.raises(ValueError):
        char_storage.checked(dict(GOOD, c_ctrl=36e-15))


def test_checked_catches_a_first_sense_charge_of_the_wrong_scale():
    with pytest.raises(ValueError):
        char_storage.checked(dict(GOOD, q_sense_cold=-0.3e-12))


def test_checked_missing_or_not_finite():
    values = dict(GOOD)
    del values["q_sw_bus"]
    with pytest.raises(ValueError):
        char_storage.checked(values)
    with pytest.raises(ValueError):
        char_storage.checked(dict(GOOD, r_pre=float("nan")))
    with pytest.raises(ValueError):
        char_storage.checked(dict(GOOD, extra=1.0))


# ---------------------------------------------------------------- simulation wrapper
class StubRunner:
    """Writes an operating point in place of ngspice."""

    def __init__(self, folder, core_v):
        self.folder = str(folder)
        self.core_v = core_v

    def path(self, name):
        return os.path.join(self.folder, name)

    def run(self, name, body):
        assert "ROOT/" not in body and ".param level_low" in body
        if self.core_v is None:
            return ""
        lines = ["Title: stub", "Plotname: Operating Point", "Flags: real", "No. Variables: 3",
                 "No. Points: 1", "Variables:", "\t0\tv(vref)\tvoltage", "\t1\tv(vpre)\tvoltage",
                 "\t2\tv(xbias.ns)\tvoltage", "Values:", " 0\t0.528", "\t0.532",
                 "\t%g" % self.core_v]
        with open(self.path("storage_op.raw"), "w") as handle:
            handle.write("\n".join(lines) + "\n")
        return ""


def test_dead_bias_raises(tmp_path):
    with pytest.raises(SimulationError):
        char_storage.measure(StubRunner(tmp_path, 0.001), 0.57)


def test_missing_results_raise(tmp_path):
    with pytest.raises(SimulationError):
        char_storage.measure(StubRunner(tmp_path, None), 0.57)
    with pytest.raises((SimulationError, ValueError)):
        char_storage.measure(StubRunner(tmp_path, 0.046), 0.57)


def test_decks_probe_the_named_nodes():
    probes = {"storage_ac": ["xbias.ns", "i(vbus)", "i(vctrl)", "v(vpre)"],
              "storage_leak": ["fall3", "rise3", "xbias.ns"],
              "storage_edge": ["entry3", "ctrl_array", "xbias.ns", "sel_from", "en_to", "pre_from"],
              "storage_cold": ["entry3", "ctrl_array", "xbias.ns", "xmpt", "v(vpre)"],
              "storage_follower": ["entry3", "bus", "xbias.ns", "first_v", "load", "hold"]}
    for name, nodes in probes.items():
        body = char_storage._body(name, level_low=0.3, level_high=0.75)
        for node in nodes:
            assert node in body, (name, node)
