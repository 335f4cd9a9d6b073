"""Kit mismatch parameters"""

import re

from codara.spice import pdk_root

GLOBALS = "sky130A/libs.tech/combined/continuous/models_global.spice"


def mismatch_parameters(path=None):
    """The sw_mm_* parameters of the kit's global model file, by name."""
    text = (path or pdk_root() / GLOBALS).read_text()
    values = dict(re.findall(r"^\+\s*(sw_mm_\w+)\s*=\s*([-+0-9.eE]+)", text, re.M))
    if not values:
        raise ValueError("no sw_mm_ parameters found in the kit's global model file")
    return {name: float(value) for name, value in values.items()}


def threshold_constant(model, parameters=None):
    """Threshold mismatch per device in V um (sigma of one device is this over sqrt(W L))."""
    parameters = parameters or mismatch_parameters()
    return parameters[f"sw_mm_vth0_sky130_fd_pr__{model}"]


def resistor_constant(model, parameters=None):
    """Relative body mismatch of a poly resistor in um (sigma is this over sqrt(W L))."""
    parameters = parameters or mismatch_parameters()
    family = re.sub(r"_\d+p\d+$", "", model)
    return parameters[f"sw_mm_sky130_fd_pr__{family}"]
