# ============================================================================
# test_model.py : the model's equations on parameters with known answers
# ============================================================================
import math

import numpy as np
import pytest

from blixer import model


def pi_network(node, switch, mixer):
    """Impedance matrix of an RF node's shunt, a switch and a mixer node's shunt, given as admittances."""
    y = np.array([[node + switch, -switch], [-switch, mixer + switch]], dtype=complex)
    z = np.linalg.inv(y)
    return {name: [z[row, col].real, z[row, col].imag] for name, (row, col) in
            {"z11": (0, 0), "z12": (0, 1), "z21": (1, 0), "z22": (1, 1)}.items()}


def ideal(**changes):
    """Parameters of an ideal front end: lossless RF nodes, an amplifier of huge gain, no source load."""
    parameters = {
        "f_rf": 2.44e9, "f_lo": 2.438e9, "temperature_c": 27.0,
        "pad": [1.0, 0.0], "gate": [1.0, 0.0],
        "gm_cg": 0.02, "gmb_cg": 0.0, "gm_cs": 0.02, "id_cg": 2e-3, "id_cs": 2e-3,
        # RF node open, a 1 ohm switch, a mixer node that is a short: the whole current passes
        "two_port_p": pi_network(1e-9, 1.0, 1e9),
        "two_port_n": pi_network(1e-9, 1.0, 1e9),
        "r_f": 1200.0, "c_f": 1e-18,
        "amplifier": [[1e3, -1e9, 0.0], [1e10, -1e9, 0.0]],
        "z_if_i": [1e12, 0.0], "z_if_q": [1e12, 0.0], "z_dc": 1e12,
        "i_unit": 1e-6, "amplifier_noise_v2": 0.0,
        "lo_pulse_sigma_s": 0.0, "dc_offset_sigma_v": 1e-3, "comparator_sigma_v": 0.0,
        "comparator_filter_f": 1e-13, "strobe_delay_s": 93.75e-9,
        "mute_currents_a": [[0.0, 0.0], [0.0, 0.0]],
        "z_dc_i_unmuted": 1e12, "z_dc_i_muted": 1e12, "z_dc_q_unmuted": 1e12, "z_dc_q_muted": 1e12,
    }
    return parameters | changes


def test_ideal_gain_is_the_architecture_formula():
    # (sqrt 2 / pi) (g_cg + g_cs) R_F = (2 sqrt 2 / pi) g_m R_F: 26.67 dB at 20 mS and 1.2 kohm
    assert model.conversion_gain_db(ideal()) == pytest.approx(20 * math.log10(2 * math.sqrt(2) / math.pi * 0.02 * 1200), abs=0.01)
    assert model.conversion_gain_db(ideal(r_f=600.0)) == pytest.approx(model.conversion_gain_db(ideal()) - 6.02, abs=0.01)


def test_source_impedance_loads_the_stage():
    # Z_s equal to Z_F with a gain of 10: 1 + (1 + 1) / 10 = 1.2
    parameters = ideal(amplifier=[[1e3, -10.0, 0.0], [1e10, -10.0, 0.0]], z_if_i=[2400.0, 0.0], z_if_q=[4800.0, 0.0])
    assert abs(model.transimpedance(parameters, "i")) == pytest.approx(1200 / 1.2, rel=1e-3)
    assert abs(model.transimpedance(parameters, "q")) == pytest.approx(1200 / (1 + 1.5 / 10), rel=1e-3)
    assert model.conversion_gain_db(parameters, "q") > model.conversion_gain_db(parameters, "i")


def test_amplifier_sign_and_phase_are_kept():
    # an inverting gain of 10 at -90 degrees gives |1 + 2 / (-10j)| = |1 + 0.2j|
    parameters = ideal(amplifier=[[1e3, 0.0, 10.0], [1e10, 0.0, 10.0]], z_if_i=[2400.0, 0.0])
    assert abs(model.transimpedance(parameters, "i")) == pytest.approx(1200 / abs(1 + 0.2j), rel=1e-3)


def test_rf_node_division():
    # 50 ohm switch into a shorted mixer node beside an RF node of 50 ohm: half the current passes
    node = pi_network(1 / 50, 1 / 50, 1e9)
    parameters = ideal(two_port_p=node, two_port_n=node)
    assert abs(model.switch_share(parameters, "p")) == pytest.approx(0.5, rel=0.02)
    assert model.conversion_gain_db(parameters) == pytest.approx(model.conversion_gain_db(ideal()) - 6.02, abs=0.1)


def test_if_pole():
    assert model.if_pole_hz(ideal(c_f=2e-12)) == pytest.approx(1 / (2 * math.pi * 1200 * 2e-12))


def test_dac_step_and_lo_term():
    assert model.dac_step(ideal()) == pytest.approx(2 * 1e-6 * 1200, rel=1e-3)
    # 2 I f_LO R_F a second: 2 * 2 mA * 2.438 GHz * 1 ps * 1.2 kohm = 11.7 mV
    assert 1e-12 * model.lo_offset_per_second(ideal()) == pytest.approx(2 * 2e-3 * 2.438e9 * 1e-12 * 1200, rel=1e-3)
    assert model.offset_sigma(ideal(lo_pulse_sigma_s=0.0, dc_offset_sigma_v=3e-3)) == pytest.approx(3e-3)


def test_search_ends_within_half_a_step_on_the_right_side():
    step = 2e-3
    offsets = np.array([-40e-3, -9.3e-3, -0.9e-3, 0.9e-3, 9.3e-3, 40e-3])
    codes, residual = model.calibrate(offsets, step, 0.0, 0.0, 0.0, np.random.default_rng(1))
    inside = np.abs(offsets) < 15 * step
    assert np.all(np.abs(residual[inside]) <= step / 2 + 1e-12)
    assert codes[0] == 31 and codes[-1] == 0
    # a positive offset needs a lower code: -9.3 mV ends on 21, +9.3 mV on 11
    assert codes[1] == 21 and codes[4] == 11


def test_comparator_offset_moves_the_residual():
    step = 2e-3
    _, clean = model.calibrate(np.array([0.3e-3]), step, 0.0, 0.0, 0.0, np.random.default_rng(1))
    _, shifted = model.calibrate(np.array([0.3e-3]), step, 3e-3, 0.0, 0.0, np.random.default_rng(1))
    assert abs(clean[0]) <= step / 2
    assert shifted[0] < -1.5e-3


def test_unsettled_decisions_leave_a_larger_residual():
    offsets = np.linspace(-25e-3, 25e-3, 201)
    _, settled = model.calibrate(offsets, 2e-3, 0.0, 0.0, 0.0, np.random.default_rng(1))
    _, unsettled = model.calibrate(offsets, 2e-3, 0.0, 0.0, 0.5, np.random.default_rng(1))
    assert np.max(np.abs(unsettled)) > np.max(np.abs(settled)) + 0.5e-3


def test_strike_recovery_through_the_if_pole():
    parameters = ideal(c_f=2e-12)
    tau = 1200 * 2e-12
    # 0.96 pC on 2 pF is 480 mV, back within 10 mV after tau ln 48
    assert model.strike_recovery(parameters, 0.96e-12) == pytest.approx(tau * math.log(48))
    assert model.strike_recovery(parameters, 1e-15) == 0.0


def test_noise_of_a_noise_cancelling_lna():
    # g_cg = g_cs = 1 / R_s: the CG noise cancels and the CS adds gamma, folded by pi^2 / 8
    matched = ideal(gm_cg=0.02, gm_cs=0.02)
    assert model.rf_side_noise_units(matched, gamma=1.0) == pytest.approx(math.pi ** 2 / 8, rel=1e-6)
    assert model.rf_side_noise_units(matched, gamma=2.0) == pytest.approx(math.pi ** 2 / 4, rel=1e-6)
    # the CG noise cancels where g_cs R_s is one, whatever g_cg: 0.02 / (0.03^2 50) = 0.444
    assert model.rf_side_noise_units(ideal(gm_cg=0.04, gm_cs=0.02), gamma=1.0) == pytest.approx(
        math.pi ** 2 / 8 * (0.04 * (0.0 / 3) ** 2 + 0.02) / (0.03 ** 2 * 50), rel=1e-6)


def test_missing_parameter_fails():
    parameters = ideal()
    del parameters["r_f"]
    with pytest.raises(KeyError):
        model.conversion_gain_db(parameters)
    with pytest.raises(FileNotFoundError):
        model.load_parameters("nokit_corner")


def cubic(a=1000.0, b=2e9, span=4e-4, points=401):
    """A stage transfer v = a i - b i^3 over +-span, as the model bench tabulates it."""
    current = np.linspace(-span, span, points)
    return [[float(i), float(a * i - b * i ** 3)] for i in current]


def test_large_signal_of_a_cubic_stage():
    # ideal() has a transimpedance of 1200 ohm at the IF; the table's slope is rescaled to it
    parameters = ideal(if_transfer=cubic())
    g = model.core_transconductance(parameters)
    # the current is scaled by 1.2 so that the slope is 1200 ohm: v = 1200 i - b 1.2^3 i^3
    a, b = 1200.0, 2e9 * 1.2 ** 3
    amplitude = math.sqrt(4 / 3 * a / b) / g
    expected = 10 * math.log10(amplitude ** 2 / (2 * 50) / 1e-3)
    assert model.iip3_dbm(parameters, -60.0) == pytest.approx(expected, abs=0.2)
    assert model.large_signal_gain_db(parameters, -60.0) == pytest.approx(model.conversion_gain_db(parameters), abs=0.01)
    # a cubic term four times as large lowers the intercept by 6 dB
    stronger = ideal(if_transfer=cubic(b=8e9))
    assert model.iip3_dbm(stronger, -60.0) == pytest.approx(expected - 6.02, abs=0.2)
    assert model.large_signal_gain_db(parameters, -25.0) < model.large_signal_gain_db(parameters, -60.0)


def test_pin_amplitude():
    # -50 dBm available from 50 ohm is 2 mV of EMF, 1 mV at a matched pin
    assert model.pin_amplitude(-50.0) == pytest.approx(1e-3, rel=1e-6)


def test_mute_shift_known_answer():
    # stage: 1 mV at G = 1 + 1200 / 100 = 13 unmuted, 25 muted, moves 1 mV x 12 / 13 = 0.923 mV
    # core: 1.414 uA sigma of moved current through 1.2 kohm, 1.697 mV
    parameters = ideal(mute_currents_a=[[1e-6, 5e-6], [-1e-6, -5e-6]], z_dc_i_unmuted=200.0, z_dc_i_muted=100.0)
    expected = math.hypot(1200 * math.sqrt(2) * 1e-6, 1e-3 * 12 / 13)
    assert model.mute_shift_sigma(parameters, "i") == pytest.approx(expected, rel=1e-3)
    # the same move the other way round, and Q from its own column
    swapped = ideal(mute_currents_a=[[1e-6, 5e-6], [-1e-6, -5e-6]], z_dc_i_unmuted=100.0, z_dc_i_muted=200.0)
    assert model.mute_shift_sigma(swapped, "i") == pytest.approx(math.hypot(1200 * math.sqrt(2) * 1e-6, 1e-3 * 12 / 25),
                                                                 rel=1e-3)
    assert model.mute_shift_sigma(parameters, "q") == pytest.approx(1200 * math.sqrt(2) * 5e-6, rel=1e-3)


def test_mute_shift_widens_the_residual():
    quiet = ideal(if_transfer=[[-1.0, -1.0], [0.0, 0.0], [1.0, 1.0]], dc_offset_sigma_v=5e-3)
    moving = quiet | {"mute_currents_a": [[3e-6, 0.0], [-3e-6, 0.0]]}
    assert model.residual_yield(moving)[0] < model.residual_yield(quiet)[0]


@pytest.mark.parametrize("currents", [[[1e-6, 0.0]], [[1e-6], [2e-6]], []])
def test_mute_shift_needs_two_draws_of_both_branches(currents):
    with pytest.raises(ValueError):
        model.mute_shift_sigma(ideal(mute_currents_a=currents), "i")
