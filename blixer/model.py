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
from scipy.interpolate import CubicSpline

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
# Channel-noise factor of the short-channel transconductors
GAMMA = 1.0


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


def core_transconductance(parameters):
    """The core's IF current per volt at the pin into held mixer nodes, from its small-signal parameters."""
    return CONVERSION * abs(rf_current(parameters))


def source_impedance(parameters, branch="i", frequency=F_IF):
    """Impedance from one mixer node to the IF common mode with the LO running.

    For the wanted sideband it is half the differential impedance that the
    core showed with its nodes loaded; at DC, where a step holds both
    sidebands, the lower one that a step showed.
    """
    if frequency == 0:
        return parameters["z_dc"] / 2
    return _complex(parameters[f"z_if_{branch}"]) / 2


def amplifier_gain(parameters, frequency):
    """Inverting gain of the IF stage's amplifier, loaded by its feedback, at a frequency."""
    table = np.array(parameters["amplifier"])
    log_f = np.log10(table[:, 0])
    where = math.log10(max(frequency, table[0, 0]))
    return -complex(np.interp(where, log_f, table[:, 1]), np.interp(where, log_f, table[:, 2]))


def feedback_impedance(parameters, frequency):
    """R_F in parallel with C_F."""
    return 1 / (1 / parameters["r_f"] + 2j * math.pi * frequency * parameters["c_f"])


def transimpedance(parameters, branch="i", frequency=F_IF):
    """Differential IF output per unit of differential current into the mixer nodes.

    v_out = -i Z_F / (1 + (1 + Z_F / Z_s) / A), with Z_s a node's source impedance.
    """
    z_f = feedback_impedance(parameters, frequency)
    gain = amplifier_gain(parameters, frequency)
    z_s = source_impedance(parameters, branch, frequency)
    return z_f / (1 + (1 + z_f / z_s) / gain)


def conversion_gain_db(parameters, branch="i"):
    """Differential IF voltage per volt at the pin, in dB."""
    return 20 * math.log10(core_transconductance(parameters) * abs(transimpedance(parameters, branch)))


def if_pole_hz(parameters):
    """The IF stage's feedback pole, 1 / (2 pi R_F C_F)."""
    return 1 / (2 * math.pi * parameters["r_f"] * parameters["c_f"])


# ----------------------------------------------------------------------------
# Large signals
# ----------------------------------------------------------------------------
def pin_amplitude(level_dbm):
    """Peak voltage at a matched pin for a level available from the 50 ohm source."""
    return math.sqrt(2 * R_SOURCE * 1e-3 * 10 ** (level_dbm / 10))


def if_output(parameters, current, branch="i"):
    """IF output for an IF current into the mixer nodes, along the stage's measured DC transfer.

    The transfer is scaled so that its slope at zero is the stage's
    transimpedance at the IF; only the IF stage's own limit is modelled, not
    the LNA's or the mixer's.
    """
    table = np.array(parameters["if_transfer"])
    middle = len(table) // 2
    slope = (table[middle + 1, 1] - table[middle - 1, 1]) / (table[middle + 1, 0] - table[middle - 1, 0])
    scaled = np.asarray(current) * abs(transimpedance(parameters, branch)) / slope
    inside = np.clip(scaled, table[0, 0], table[-1, 0])
    return CubicSpline(table[:, 0], table[:, 1])(inside)


def _line(samples, harmonic):
    """Peak amplitude of one harmonic of a periodic record."""
    return 2 * abs(np.fft.rfft(samples)[harmonic]) / len(samples)


def large_signal_gain_db(parameters, level_dbm, branch="i", points=256):
    """Gain at a tone's level: the IF fundamental per volt at the pin."""
    amplitude = pin_amplitude(level_dbm)
    phase = 2 * np.pi * np.arange(points) / points
    current = core_transconductance(parameters) * amplitude * np.cos(phase)
    return 20 * math.log10(_line(if_output(parameters, current, branch), 1) / amplitude)


def iip3_dbm(parameters, level_dbm, branch="i", points=512):
    """IIP3 from two equal tones at the level, 2 and 3 units apart on one period: P + (fund - IM3) / 2."""
    amplitude = pin_amplitude(level_dbm)
    phase = 2 * np.pi * np.arange(points) / points
    current = core_transconductance(parameters) * amplitude * (np.cos(2 * phase) + np.cos(3 * phase))
    output = if_output(parameters, current, branch)
    fundamental, product = _line(output, 2), _line(output, 1)
    if not product > 0:
        return math.inf
    return level_dbm + 20 * math.log10(fundamental / product) / 2


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------
def rf_side_noise_units(parameters, gamma=GAMMA):
    """RF-side noise in units of the source's own, folded by the 25% mixer.

    The mixer takes rf_p's current less rf_n's. N_CG's channel noise reaches
    both, through the pad to P_CS's gate in the same phase, so it leaves
    (1 - g_cs R_s) / (1 + g_cg R_s) of itself; P_CS's noise reaches rf_n in
    full. The signal is (g_cg + g_cs) v_s / 2 with the input matched.
    """
    g_cg = parameters["gm_cg"] + parameters["gmb_cg"]
    g_cs = parameters["gm_cs"] * abs(_complex(parameters["gate"]))
    common_gate = g_cg * ((1 - g_cs * R_SOURCE) / (1 + g_cg * R_SOURCE)) ** 2
    signal = ((g_cg + g_cs) / 2) ** 2 * R_SOURCE
    return FOLDING * gamma * (common_gate + g_cs) / signal


def if_side_noise_units(parameters, branch="i"):
    """IF-side noise in units of the source's own over both sidebands, 2 G^2 kT R_s at the output.

    The amplifier's input noise (its output noise with the inputs held,
    over its loaded gain) at the operating noise gain 1 + Z_F/Z_s, and
    R_F's current noise through Z_F.
    """
    kelvin = parameters["temperature_c"] + 273.15
    z_f = feedback_impedance(parameters, F_IF)
    amplifier = parameters["amplifier_noise_v2"] / abs(amplifier_gain(parameters, F_IF)) ** 2
    amplifier *= abs(1 + z_f / source_impedance(parameters, branch)) ** 2
    resistor = 2 * 4 * BOLTZMANN * kelvin / parameters["r_f"] * abs(z_f) ** 2
    gain = 10 ** (conversion_gain_db(parameters, branch) / 20)
    return (amplifier + resistor) / (2 * gain ** 2 * BOLTZMANN * kelvin * R_SOURCE)


def noise_figure_db(parameters, branch="i"):
    """DSB noise figure, 10 log(1 + units)."""
    return 10 * math.log10(1 + rf_side_noise_units(parameters) + if_side_noise_units(parameters, branch))


# ----------------------------------------------------------------------------
# Offset and calibration
# ----------------------------------------------------------------------------
def dac_step(parameters):
    """IF step of one LSB: a unit moves from one mixer node to the other, at DC."""
    return 2 * parameters["i_unit"] * abs(transimpedance(parameters, "i", 0.0))


def lo_offset_per_second(parameters):
    """IF offset per second of pulse-width difference between opposite phases.

    A longer pulse on one phase lets its mixer nodes take the stack current
    for longer each period, so one node gains and its partner loses
    I f_LO for each second of difference.
    """
    stack = (parameters["id_cg"] + abs(parameters["id_cs"])) / 2
    return 2 * stack * parameters["f_lo"] * abs(transimpedance(parameters, "i", 0.0))


def gain_bandwidth(parameters, frequency=10e6):
    """The amplifier's gain-bandwidth product, |A| f where its gain falls at 20 dB a decade."""
    return abs(amplifier_gain(parameters, frequency)) * frequency


def settle_tau(parameters):
    """Time constant of the IF after a trim change, 1 / (2 pi GBW beta) at the DC source resistance."""
    z_s = source_impedance(parameters, "i", 0.0)
    return (1 + parameters["r_f"] / z_s) / (2 * math.pi * gain_bandwidth(parameters))


def offset_sigma(parameters):
    """Sigma of the uncalibrated IF offset: the stages' own DC terms and the LO pulse-width term."""
    lo_term = lo_offset_per_second(parameters) * parameters["lo_pulse_sigma_s"]
    return math.hypot(parameters["dc_offset_sigma_v"], lo_term)


def offset_gain(parameters, z_dc):
    """The IF stage's gain for its own input offset, 1 + R_F / Z_s, at a DC source resistance across the pair."""
    return 1 + parameters["r_f"] / (z_dc / 2)


def mute_shift_sigma(parameters, branch="i"):
    """Sigma of the IF offset's move at the mute's release in one branch, in V.

    The core moves a DC current I into the branch (its held-node draws),
    which the stage turns into I Z_T. The stage's own offset V_os G is
    trimmed at the muted source resistance and kept at the unmuted one, so
    it moves by V_os (G_unmuted - G_muted).
    """
    index = "iq".index(branch)
    currents = np.array(parameters["mute_currents_a"], dtype=float)
    if currents.ndim != 2 or currents.shape[0] < 2 or currents.shape[1] != 2:
        raise ValueError("mute_currents_a holds no two or more draws of an I and a Q current")
    core = abs(transimpedance(parameters, branch, 0.0)) * float(np.std(currents[:, index], ddof=1))
    unmuted = offset_gain(parameters, parameters[f"z_dc_{branch}_unmuted"])
    muted = offset_gain(parameters, parameters[f"z_dc_{branch}_muted"])
    stage = parameters["dc_offset_sigma_v"] * abs(unmuted - muted) / unmuted
    return math.hypot(core, stage)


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
    """Share of modelled parts whose residual after calibration is within the limit, their residuals and offsets."""
    rng = np.random.default_rng(seed)
    offset = rng.normal(0.0, offset_sigma(parameters), parts)
    comparator = rng.normal(0.0, parameters["comparator_sigma_v"], parts)
    settling = math.exp(-parameters["strobe_delay_s"] / settle_tau(parameters))
    _, residual = calibrate(offset, dac_step(parameters), comparator, comparator_noise(parameters), settling, rng)
    # The search trims the muted offset; the larger branch's move at the release stays in receive
    shift = max(mute_shift_sigma(parameters, branch) for branch in ("i", "q"))
    residual = residual + rng.normal(0.0, shift, parts)
    return float(np.mean(np.abs(residual) <= limit)), residual, offset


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
    step = dac_step(parameters)
    sigma = offset_sigma(parameters)
    return {
        "step_i_mv": 1e3 * step,
        "step_q_mv": 1e3 * step,
        "half_step_i_mv": 1e3 * step / 2,
        "half_step_q_mv": 1e3 * step / 2,
        "comparator_sigma_mv": 1e3 * parameters["comparator_sigma_v"],
        "comparator_noise_mv": 1e3 * comparator_noise(parameters),
        "settle_tau_ns": 1e9 * settle_tau(parameters),
        "offset_sigma_i_mv": 1e3 * sigma,
        "offset_sigma_q_mv": 1e3 * sigma,
    }


# ----------------------------------------------------------------------------
# Predictions
# ----------------------------------------------------------------------------
def predictions(parameters, strike_charge=0.96e-12):
    """The model's figures beside the transistors, as the model bench prints them."""
    rate, residual, _ = residual_yield(parameters)
    return {
        "core_gm_model_ms": 1e3 * core_transconductance(parameters),
        "core_gm_held_i_ms": 1e3 * abs(_complex(parameters["g_mix_i"])),
        "core_gm_held_q_ms": 1e3 * abs(_complex(parameters["g_mix_q"])),
        "source_impedance_if_ohm": abs(source_impedance(parameters)),
        "source_impedance_dc_ohm": source_impedance(parameters, "i", 0.0),
        "if_pole_mhz": 1e-6 * if_pole_hz(parameters),
        "gain_bandwidth_mhz": 1e-6 * gain_bandwidth(parameters),
        "nf_dsb_db": noise_figure_db(parameters),
        "rf_side_units": rf_side_noise_units(parameters),
        "if_side_units": if_side_noise_units(parameters),
        "dac_step_mv": 1e3 * dac_step(parameters),
        "lo_offset_mv_per_ps": 1e3 * 1e-12 * lo_offset_per_second(parameters),
        "lo_pulse_sigma_ps": 1e12 * parameters["lo_pulse_sigma_s"],
        "dc_offset_sigma_mv": 1e3 * parameters["dc_offset_sigma_v"],
        "offset_sigma_mv": 1e3 * offset_sigma(parameters),
        "range_sigmas": 15.5 * dac_step(parameters) / offset_sigma(parameters),
        "comparator_sigma_mv": 1e3 * parameters["comparator_sigma_v"],
        "comparator_noise_mv": 1e3 * comparator_noise(parameters),
        "settle_tau_ns": 1e9 * settle_tau(parameters),
        "mute_shift_sigma_i_mv": 1e3 * mute_shift_sigma(parameters, "i"),
        "mute_shift_sigma_q_mv": 1e3 * mute_shift_sigma(parameters, "q"),
        "residual_yield": rate,
        "residual_worst_mv": 1e3 * float(np.max(np.abs(residual))),
        "strike_recovery_ns": 1e9 * strike_recovery(parameters, strike_charge),
        "iip3_dbm": iip3_dbm(parameters, -40.0),
    }
