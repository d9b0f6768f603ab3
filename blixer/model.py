# ============================================================================
# model.py : behavioural model of the receive front end
# ============================================================================
"""The front end's figures from its block parameters, one function an effect."""

import json
import math
from pathlib import Path

BOLTZMANN = 1.380649e-23
PARAMETERS = Path(__file__).resolve().parent / "parameters"


def load_parameters(corner="tt", folder=PARAMETERS):
    path = Path(folder) / f"{corner}.json"
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no model parameters for corner {corner}")
    return json.loads(path.read_text())


def comparator_noise_mv(parameters):
    """Differential kT/C noise held on the comparator's last filter capacitors, in mV rms."""
    kelvin = parameters["temperature_c"] + 273.15
    return 1e3 * math.sqrt(2 * BOLTZMANN * kelvin / parameters["comparator_filter_f"])


def logic_numbers(parameters):
    """The front-end figures that the logic bench's model of the analog side uses."""
    return {
        "step_i_mv": parameters["step_i_mv"],
        "step_q_mv": parameters["step_q_mv"],
        "half_step_i_mv": parameters["half_step_fraction"] * parameters["step_i_mv"],
        "half_step_q_mv": parameters["half_step_fraction"] * parameters["step_q_mv"],
        "comparator_sigma_mv": parameters["comparator_sigma_mv"],
        "comparator_noise_mv": comparator_noise_mv(parameters),
        "settle_tau_ns": parameters["settle_tau_ns"],
        "offset_sigma_i_mv": parameters["offset_sigma_i_mv"],
        "offset_sigma_q_mv": parameters["offset_sigma_q_mv"],
    }
