# ============================================================================
# model.py : behavioural model of the receive front end
# ============================================================================
"""The front end's figures from its block parameters, one function an effect.

Parameters come from the model bench's block runs at one corner (see
blixer/model_bench.py); every quantity is in SI units unless its name
says otherwise.
"""

import json
import math
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
F_IF = 2e6
R_SOURCE = 50.0
CODES = 32
PARAMETERS = Path(__file__).resolve().parent / "parameters"

# 25% LO: fundamental of one phase less its opposite, (2 sqrt 2 / pi), halved
# by the mixing product
CONVERSION = math.sqrt(2) / math.pi
# Noise folded from the LO harmonics of a 25% mixer
FOLDING = math.pi ** 2 / 8


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------
def load_parameters(corner="tt", folder=PARAMETERS):
    path = Path(folder) / f"{corner}.json"
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no model parameters for corner {corner}")
    return json.loads(path.read_text())


def _complex(pair):
    return complex(pair[0], pair[1])


def two_port(parameters, side):
    """Impedance matrix between an RF node and the mixer node that its lo0 switch reaches."""
    z = parameters[f"two_port_{side}"]
    return np.array([[_complex(z["z11"]), _complex(z["z12"])], [_complex(z["z21"]), _complex(z["z22"])]])


# ----------------------------------------------------------------------------
# Conversion gain
# ----------------------------------------------------------------------------
def rf_node(parameters, side):
    """Shunt admittance of the RF node, the switch, and the mixer node's own shunt, from the two-port."""
    y = np.linalg.inv(two_port(parameters, side))
    switch = -(y[0, 1] + y[1, 0]) / 2
    return y[0, 0] - switch, switch, y[1, 1] - switch


def switch_share(parameters, side):
    """Share of the transconductor's RF current that passes the conducting switch.

    Over an LO period the four mixer nodes take the current in turn, so
    the mixer-side RF impedance that the RF node sees is a quarter of one
    node's.
    """
    node, switch, mixer = rf_node(parameters, side)
    path = 1 / switch + 1 / (4 * mixer)
    return (1 / node) / (1 / node + path)


def rf_current(parameters):
    """Signal current through the switches, rf_p's less rf_n's, per volt at the pin."""
    pad = _complex(parameters["pad"])
    gate = _complex(parameters["gate"])
    common_gate = (parameters["gm_cg"] + parameters["gmb_cg"]) * pad
    common_source = parameters["gm_cs"] * gate * pad
    return common_gate * switch_share(parameters, "p") + common_source * switch_share(parameters, "n")


def source_impedance(parameters):
    """Impedance from one mixer node to the IF common mode with the LO running.

    Each RF node's capacitance is switched to every mixer node once a period
    (C f_LO each), and each node's conductance reaches a mixer node a
    quarter of the time.
    """
    omega = 2 * math.pi * parameters["f_rf"]
    conductance = capacitance = 0.0
    for side in ("p", "n"):
        node = rf_node(parameters, side)[0]
        capacitance += node.imag / omega
        conductance += node.real / 4
    return 1 / (parameters["f_lo"] * capacitance + conductance)


def amplifier_gain(parameters, frequency):
    """Differential gain of the IF stage's amplifier, loaded by its feedback, at a frequency."""
    table = np.array(parameters["amplifier"])
    log_f = np.log10(table[:, 0])
    real = np.interp(math.log10(frequency), log_f, table[:, 1])
    imag = np.interp(math.log10(frequency), log_f, table[:, 2])
    return complex(real, imag)


def feedback_impedance(parameters, frequency):
    """R_F in parallel with C_F."""
    return 1 / (1 / parameters["r_f"] + 2j * math.pi * frequency * parameters["c_f"])


def transimpedance(parameters, frequency=F_IF):
    """IF output per unit of current into a mixer node, with the amplifier's finite gain.

    v_out = -i Z_F / (1 + (1 + Z_F / Z_s) / A), with Z_s the node's source impedance.
    """
    z_f = feedback_impedance(parameters, frequency)
    gain = amplifier_gain(parameters, frequency)
    z_s = source_impedance(parameters)
    return z_f / (1 + (1 + z_f / z_s) / abs(gain))


def conversion_gain_db(parameters):
    """Differential IF voltage per volt at the pin, in dB."""
    current = CONVERSION * abs(rf_current(parameters))
    return 20 * math.log10(current * abs(transimpedance(parameters)))


def if_pole_hz(parameters):
    """The IF stage's feedback pole, 1 / (2 pi R_F C_F)."""
    return 1 / (2 * math.pi * parameters["r_f"] * parameters["c_f"])


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------
def rf_side_noise_units(parameters, gamma=1.0):
    """RF-side noise in units of the source's own, folded by the 25% mixer.

    N_CG's channel noise reaches rf_p and, through the pad, P_CS's gate in
    opposite phase, so it cancels to the extent g_m,CS R_s matches one;
    P_CS's own noise is divided by its gain g_m,CS R_s.
    """
    g_cg = parameters["gm_cg"] + parameters["gmb_cg"]
    g_cs = parameters["gm_cs"] * abs(_complex(parameters["gate"]))
    cancelled = gamma * g_cg * R_SOURCE * (1 - g_cs * R_SOURCE) ** 2 / (1 + g_cs * R_SOURCE) ** 2
    common_source = gamma / (g_cs * R_SOURCE) * 4 / (1 + g_cs * R_SOURCE) ** 2 * 2
    return FOLDING * (cancelled + common_source)


def if_side_noise_units(parameters):
    """IF-side noise in units of the source's own over both sidebands.

    R_F's current noise and the amplifier's input noise at its operating
    noise gain 1 + Z_F/Z_s, against 2 G^2 kT R_s at the output.
    """
    kelvin = parameters["temperature_c"] + 273.15
    z_s = source_impedance(parameters)
    r_f = parameters["r_f"]
    gain = 10 ** (conversion_gain_db(parameters) / 20)
    resistor = 2 * 4 * BOLTZMANN * kelvin * r_f
    amplifier = parameters["amplifier_noise_v2"] * (1 + r_f / z_s) ** 2
    return (resistor + amplifier) / (2 * gain ** 2 * 4 * BOLTZMANN * kelvin * R_SOURCE)


def noise_figure_db(parameters):
    return 10 * math.log10(1 + rf_side_noise_units(parameters) + if_side_noise_units(parameters))


# ----------------------------------------------------------------------------
# Offset and calibration
# ----------------------------------------------------------------------------
def dac_step(parameters):
    """IF step of one LSB: a unit moves from one mixer node to the other."""
    return 2 * parameters["i_unit"] * abs(transimpedance(parameters, 0.0 + 1.0))


def lo_offset_per_second(parameters):
    """IF offset per second of pulse-width difference between opposite phases.

    A longer pulse on one phase lets that phase's mixer nodes take the stack
    current for longer each period, so one node gains and its partner loses
    I f_LO for each second of difference.
    """
    stack = (parameters["id_cg"] + abs(parameters["id_cs"])) / 2
    return 2 * stack * parameters["f_lo"] * abs(transimpedance(parameters, 1.0))


def offset_sigma(parameters):
    """Sigma of the uncalibrated IF offset: the DC terms and the LO pulse-width term."""
    lo_term = lo_offset_per_second(parameters) * parameters["lo_pulse_sigma_s"]
    return math.hypot(parameters["dc_offset_sigma_v"], lo_term)


def calibrate(offset, step, comparator_offset, noise, settling, rng):
    """Final code and residual of the 5-bit search with the half step, for arrays of parts.

    Each decision sees the trial code's IF less half a step, with the
    comparator's own offset, a noise draw and the part of the last trim
    change that has not settled by the strobe.
    """
    offset = np.asarray(offset, dtype=float)
    code = np.full(offset.shape, CODES // 2)
    previous = offset + (code - CODES // 2) * step
    for bit in range(4, -1, -1):
        trial = offset + (code - CODES // 2) * step - step / 2
        seen = trial + settling * (previous - trial)
        decision = seen + comparator_offset + noise * rng.standard_normal(offset.shape) > 0
        code = np.where(decision, code - (1 << bit), code)
        previous = trial
        if bit:
            code = code + (1 << (bit - 1))
    residual = offset + (code - CODES // 2) * step
    return code, residual


def residual_yield(parameters, parts=10000, limit=5e-3, seed=1):
    """Share of modelled parts whose residual after calibration is within the limit, and the residuals."""
    rng = np.random.default_rng(seed)
    offset = rng.normal(0.0, offset_sigma(parameters), parts)
    comparator = rng.normal(0.0, parameters["comparator_sigma_v"], parts)
    settling = math.exp(-parameters["strobe_delay_s"] / parameters["settle_tau_s"])
    _, residual = calibrate(offset, dac_step(parameters), comparator, comparator_noise(parameters), settling, rng)
    return float(np.mean(np.abs(residual) <= limit)), residual


def comparator_noise(parameters):
    """Differential kT/C noise held on the comparator's last filter capacitors, in V rms."""
    kelvin = parameters["temperature_c"] + 273.15
    return math.sqrt(2 * BOLTZMANN * kelvin / parameters["comparator_filter_f"])


# ----------------------------------------------------------------------------
# Strike recovery
# ----------------------------------------------------------------------------
def strike_recovery(parameters, charge, tolerance=10e-3):
    """Time for the IF to return within a tolerance after a charge enters the RF node.

    The charge reaches a mixer node through the switch and the IF stage
    moves by Q / C_F at most, then decays with the IF pole.
    """
    tau = parameters["r_f"] * parameters["c_f"]
    step = charge / parameters["c_f"]
    return 0.0 if step <= tolerance else tau * math.log(step / tolerance)


# ----------------------------------------------------------------------------
# Logic bench numbers
# ----------------------------------------------------------------------------
def logic_numbers(parameters):
    """The front-end figures that the logic bench's model of the analog side uses, in mV and ns."""
    return {
        "step_i_mv": parameters["step_i_mv"],
        "step_q_mv": parameters["step_q_mv"],
        "half_step_i_mv": parameters["half_step_fraction"] * parameters["step_i_mv"],
        "half_step_q_mv": parameters["half_step_fraction"] * parameters["step_q_mv"],
        "comparator_sigma_mv": parameters["comparator_sigma_mv"],
        "comparator_noise_mv": 1e3 * comparator_noise(parameters),
        "settle_tau_ns": parameters["settle_tau_ns"],
        "offset_sigma_i_mv": parameters["offset_sigma_i_mv"],
        "offset_sigma_q_mv": parameters["offset_sigma_q_mv"],
    }
