"""Capacitor DAC sizing"""

import math
import re
import tomllib
from pathlib import Path

from codara import ROOT
from codara.sizing import kit
from codara.sizing.comparator import BOLTZMANN
from codara.spice import CORNERS, CROSSINGS, LIBRARY, pdk_root

MODEL = "cap_mim_m3_1"
CAPACITOR_MODELS = "sky130A/libs.tech/combined/continuous/models_capacitors.spice"
CAPACITOR_PARAMETERS = "sky130A/libs.tech/combined/continuous/parameters_cap_{}.spice"
GENERATORS = "sky130A/libs.tech/magic/sky130A.tcl"
LIMITS = ROOT / "signoff" / "adc_core.limits.toml"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

BITS = 10
MSB_UNITS = [1, 2, 4, 8, 16]
LSB_UNITS = [1, 2, 4, 8, 16]
LSB_DUMMY_UNITS = 1
BRIDGE_HALVES = 2
SAMPLE_RATE = 2e6

NOISE_SHARE = 0.1
MATCHING_SHARE = 0.6
# Every one of 30 samples stays within 3.5 sigma in about 99 % of runs.
SAMPLE_SIGMAS = 3.5
# Keep a quarter of the dnl_corners limit free, because snapping the bridge halves to the grid
# moves the boundary DNL by up to about 0.08 LSB and the hand model leaves route coupling out.
DRIFT_SHARE = 0.75
C_P_LIMIT_UNITS = 1.5
UNIT_STEP = 0.5
BRIDGE_GRID = 0.01

METAL4_COVERAGE = 20


def lsb_units():
    return sum(LSB_UNITS) + LSB_DUMMY_UNITS


def sampled_units():
    """Input weight of one side in MSB units. Through the bridge the whole LSB array weighs one MSB unit."""
    return sum(MSB_UNITS) + 1


def spec_limit(name, path=LIMITS):
    """The max of one row of the locked specification."""
    rows = {row["name"]: row for row in tomllib.loads(Path(path).read_text())["spec"]}
    return float(rows[name]["max"])


def library_parameter(name, root=None):
    """A .param that the kit's combined library sets to one value in every section."""
    text = ((root or pdk_root()) / LIBRARY).read_text()
    values = set(re.findall(rf"^\.param\s+{name}\s*=\s*({NUMBER})\s*$", text, re.M))
    if len(values) != 1:
        raise ValueError(f"{name} is set to {sorted(values) or 'nothing'} in the kit's library, not to one value")
    return float(values.pop())


def mim_model(root=None):
    """How the kit's MIM model grows the plate and scales its mismatch, read from the model card."""
    text = ((root or pdk_root()) / CAPACITOR_MODELS).read_text()
    found = re.search(rf"^\.subckt\s+sky130_fd_pr__{MODEL}\s.*?^\.ends", text, re.S | re.M)
    if not found:
        raise ValueError(f"no {MODEL} subcircuit in the kit's capacitor models")
    body = re.sub(r"\s+", "", found[0].replace("\n+", ""))
    number = f"({NUMBER})"
    grown = re.search(rf"wc={{w\+sw_cap_mim_dw\*{number}}}lc={{l\+sw_cap_mim_dw\*{number}}}", body)
    value = re.search(r"carea={sw_cap_mim_ca\*wc\*lc\*\(1\+mismatch_factor\*MC_MM_SWITCH\*"
                      rf"AGAUSS\(0,{number},{number}\)\*sw_mm_cmim/sqrt\(wc\*lc\*mult\)\)}}", body)
    if not grown or not value or grown[1] != grown[2]:
        raise ValueError(f"the kit's {MODEL} card has a form that the sizing does not know")
    return {"dw_scale": float(grown[1]), "mismatch_sigmas": float(value[1]) / float(value[2])}


def capacitance_parameters(corner, root=None):
    """Area capacitance in F/um^2 and edge growth in um of one capacitance corner (nom, low or high)."""
    root = root or pdk_root()
    text = (root / CAPACITOR_PARAMETERS.format(corner)).read_text()
    factor = library_parameter("corner_factor", root)
    values = {}
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        found = re.search(rf"^\.param\s+{name}\s*=\s*{{\s*({NUMBER})\s*\+\s*corner_factor\s*\*\s*({NUMBER})\s*}}",
                          text, re.M)
        if not found:
            raise ValueError(f"{name} missing from the kit's {corner} capacitance parameters")
        values[name] = float(found[1]) + factor * float(found[2])
    model = mim_model(root)
    return {"ca": values["sw_cap_mim_ca"], "dw": values["sw_cap_mim_dw"] * model["dw_scale"]}


def read_kit(root=None):
    root = root or pdk_root()
    model = mim_model(root)
    corners = {"nom": capacitance_parameters("nom", root)}
    for corner in [*CORNERS.values(), *CROSSINGS.values()]:
        corners.setdefault(corner.cap, capacitance_parameters(corner.cap, root))
    constant = kit.mismatch_parameters(root / kit.GLOBALS)["sw_mm_cmim"]
    factor = library_parameter("mismatch_factor", root)
    generator = generator_limits(root)
    return {"corners": corners, "mismatch": constant * factor * model["mismatch_sigmas"], **generator}


def generator_limits(root=None):
    """Smallest and largest plate side that the kit's Magic generator draws, in um."""
    text = ((root or pdk_root()) / GENERATORS).read_text()
    found = re.search(rf"proc sky130::sky130_fd_pr__{MODEL}_defaults {{}} {{\s*return {{(.*?)}}", text, re.S)
    if not found:
        raise ValueError(f"no defaults for {MODEL} in the kit's Magic generators")
    words = found[1].replace("\\", " ").split()
    defaults = dict(zip(words[::2], words[1::2]))
    return {"smallest_um": float(defaults["wmin"]), "largest_um": float(defaults["wmax"])}


def capacitance(w, l, corner):
    """Plate formula of the kit's model, in F."""
    return corner["ca"] * (w + corner["dw"]) * (l + corner["dw"])


def unit_sigma(w, l, constants):
    """Relative mismatch sigma of one plate."""
    grow = constants["corners"]["nom"]["dw"]
    return constants["mismatch"] / math.sqrt((w + grow) * (l + grow))


def figure(value, digits=4):
    """A rounded figure for the sizing file, never a negative zero."""
    return round(value, digits) + 0.0


def snap(value, grid=BRIDGE_GRID):
    return round(round(value / grid) * grid, 6)


def sampled_bound(temperature, vref, share=NOISE_SHARE):
    """Least sampled capacitance of one side, in F, that keeps 2kT/C within share of LSB^2/12."""
    lsb = 2 * vref / 2 ** BITS
    return 2 * BOLTZMANN * (temperature + 273.15) / (share * lsb ** 2 / 12)


def least(values):
    """Name and value of the least entry."""
    if not values:
        raise ValueError("nothing to compare")
    name = min(values, key=values.get)
    return name, values[name]


def greatest(values):
    """Name and value of the entry of largest magnitude."""
    if not values:
        raise ValueError("nothing to compare")
    name = max(values, key=lambda key: abs(values[key]))
    return name, values[name]


def noise_margins(width, constants, corners=None):
    """Sampled capacitance of one side over its kT/C bound, at each corner."""
    corners = corners or {**CORNERS, **CROSSINGS}
    return {name: sampled_units() * capacitance(width, width, constants["corners"][corner.cap])
            / sampled_bound(corner.temp, corner.params["vref"]) for name, corner in corners.items()}


def midscale_sigma(unit, bridge, c_p_units=0.0):
    """Sigma in LSB of the differential DNL at mid-scale, from the relative sigmas of a unit and of the whole bridge.

    On one side the step from code 511 to 512 trades the 16 MSB units of bit 9 against the 15 of
    bits 5 to 8, each worth 32 LSB, and against the 31 LSB units, each worth one LSB through the
    bridge ratio r = Cb / (Cb + C_LSB + C_p). The LSB units also set r, which moves the 31 LSB of
    the LSB array by 31 dr/r with dr/r = (1 - r) e_b - (r Cu / Cb) sum(e_j) over all 32 LSB units.
    With g = 31 r Cu / Cb = 961 / (32 (32 + p)) the variance of one side is

        s^2 = (32^2 (16 + 15) + 31 (1 - g)^2 + g^2) su^2 + (31 (1 - r))^2 sb^2

    The differential weight of a bit is the mean of its P and N weights, which have mismatch of
    their own, so the differential sigma is s / sqrt(2).
    """
    scale = lsb_units()
    switching = sum(LSB_UNITS)
    ratio = 1 / scale
    g = switching * ratio * (scale - 1) / (scale + c_p_units)
    msb = scale ** 2 * (MSB_UNITS[-1] + sum(MSB_UNITS[:-1]))
    lsb = switching * (1 - g) ** 2 + LSB_DUMMY_UNITS * g ** 2
    side = (msb + lsb) * unit ** 2 + (switching * (1 - ratio)) ** 2 * bridge ** 2
    return math.sqrt(side / 2)


def exact_half(width, c_p_units, constants):
    """Side of one square bridge half before snapping, in um."""
    nominal = constants["corners"]["nom"]
    unit = capacitance(width, width, nominal)
    bridge = bridge_capacitance(unit, c_p_units * unit)
    return math.sqrt(bridge / BRIDGE_HALVES / nominal["ca"]) - nominal["dw"]


def matching(width, constants):
    """Worst mid-scale DNL expected over the samples, in LSB, with the bridge sized for no C_p."""
    half = exact_half(width, 0.0, constants)
    bridge = unit_sigma(half, half, constants) / math.sqrt(BRIDGE_HALVES)
    return SAMPLE_SIGMAS * midscale_sigma(unit_sigma(width, width, constants), bridge)


def bridge_capacitance(unit, parasitic):
    """Bridge that makes an LSB unit weigh exactly 1/32 of an MSB unit."""
    return (lsb_units() * unit + parasitic) / (lsb_units() - 1)


def boundary_dnl(unit, bridge, parasitic):
    """DNL in LSB at every boundary between the arrays."""
    return 1 + (lsb_units() * unit + parasitic) / bridge - lsb_units()


def corner_dnl(width, half, parasitic, constants):
    """Boundary DNL at each capacitance corner for a drawn unit and bridge half, C_p fixed in F."""
    values = {}
    for corner in constants["corners"]:
        parameters = constants["corners"][corner]
        unit = capacitance(width, width, parameters)
        bridge = BRIDGE_HALVES * capacitance(half, half, parameters)
        values[corner] = boundary_dnl(unit, bridge, parasitic)
    return values


def drift(width, c_p_units, constants):
    """Boundary DNL at the low and high capacitance corners with the bridge exact at nominal."""
    half = exact_half(width, c_p_units, constants)
    parasitic = c_p_units * capacitance(width, width, constants["corners"]["nom"])
    values = corner_dnl(width, half, parasitic, constants)
    return {corner: values[corner] for corner in spec_capacitances()}


def spec_capacitances():
    """Capacitance corners of the specification's corners other than nominal, by corner name."""
    found = {corner.cap: name for name, corner in CORNERS.items() if corner.cap != "nom"}
    if not found:
        raise ValueError("no capacitance corner in the specification's corners")
    return found


def check_drift(values, limit):
    """Refuse a boundary DNL whose magnitude passes the limit at any corner."""
    corner, value = greatest(values)
    if abs(value) > limit:
        raise ValueError(f"boundary DNL of {value:.3f} LSB at {corner} passes {limit:.3f} LSB")
    return corner, value


def unit_bounds(width, constants, limits):
    """Whether a square unit of this width meets each bound."""
    return {
        "kt_c": least(noise_margins(width, constants))[1] >= 1,
        "matching": matching(width, constants) <= MATCHING_SHARE * limits["dnl"],
        "drift": abs(greatest(drift(width, C_P_LIMIT_UNITS, constants))[1]) <= DRIFT_SHARE * limits["dnl_corners"],
    }


def least_width(meets, constants, tolerance=1e-4):
    """Smallest width that a bound accepts, found on the unit grid and refined by bisection."""
    high = UNIT_STEP
    while not meets(high):
        high += UNIT_STEP
        if high > constants["largest_um"]:
            raise ValueError("no unit within the generator's range meets the bound")
    low = high - UNIT_STEP
    while high - low > tolerance:
        middle = (low + high) / 2
        low, high = (low, middle) if meets(middle) else (middle, high)
    return high


def choose_unit(constants, limits):
    """Smallest square unit on the grid that meets every bound."""
    width = math.ceil(constants["smallest_um"] / UNIT_STEP) * UNIT_STEP
    while width <= constants["largest_um"]:
        if all(unit_bounds(width, constants, limits).values()):
            return width
        width += UNIT_STEP
    raise ValueError("no unit within the generator's range meets every bound")


def chosen_unit(constants=None, limits=None):
    """Width in um and nominal capacitance in F of the unit that the rules choose."""
    constants = constants or read_kit()
    width = choose_unit(constants, limits or read_limits())
    return width, capacitance(width, width, constants["corners"]["nom"])


def read_limits(path=LIMITS):
    return {"dnl": spec_limit("dnl", path), "dnl_corners": spec_limit("dnl_corners", path)}


def unit_figures(width, constants, limits):
    """How the unit meets each bound, with the least width that each one accepts."""
    least_widths = {
        "kt_c": least_width(lambda w: unit_bounds(w, constants, limits)["kt_c"], constants),
        "matching": least_width(lambda w: unit_bounds(w, constants, limits)["matching"], constants),
        "drift": least_width(lambda w: unit_bounds(w, constants, limits)["drift"], constants),
    }
    corners = {**CORNERS, **CROSSINGS}
    name = least(noise_margins(width, constants))[0]
    corner = corners[name]
    vref = corner.params["vref"]
    sampled = sampled_units() * capacitance(width, width, constants["corners"][corner.cap])
    half = exact_half(width, 0.0, constants)
    bridge_sigma = unit_sigma(half, half, constants) / math.sqrt(BRIDGE_HALVES)
    exact = drift(width, C_P_LIMIT_UNITS, constants)
    return {
        "kt_c": {
            "rule": f"2kT/C of {sampled_units():g} sampled units on each side at most {NOISE_SHARE:g} of LSB^2/12",
            "corner": name,
            "temperature_c": corner.temp,
            "vref_v": vref,
            "sampled_bound_fF": figure(sampled_bound(corner.temp, vref) * 1e15, 3),
            "sampled_fF": figure(sampled * 1e15, 3),
            "least_unit_um": figure(least_widths["kt_c"], 3),
        },
        "matching": {
            "rule": f"{SAMPLE_SIGMAS:g} sigma of the differential mid-scale DNL at most "
                    f"{MATCHING_SHARE:g} of {limits['dnl']:g} LSB",
            "unit_sigma_pct": figure(unit_sigma(width, width, constants) * 100, 5),
            "bridge_sigma_pct": figure(bridge_sigma * 100, 5),
            "midscale_sigma_lsb": figure(matching(width, constants) / SAMPLE_SIGMAS),
            "worst_of_samples_lsb": figure(matching(width, constants)),
            "limit_lsb": figure(MATCHING_SHARE * limits["dnl"]),
            "least_unit_um": figure(least_widths["matching"], 3),
        },
        "drift": {
            "rule": f"boundary DNL at {C_P_LIMIT_UNITS:g} units of C_p with the bridge exact at nominal at most "
                    f"{DRIFT_SHARE:g} of {limits['dnl_corners']:g} LSB at both capacitance corners",
            "dnl_lsb": {spec_capacitances()[key]: figure(value) for key, value in exact.items()},
            "limit_lsb": figure(DRIFT_SHARE * limits["dnl_corners"]),
            "least_unit_um": figure(least_widths["drift"], 3),
        },
        "binding": max(least_widths, key=least_widths.get),
    }


def corner_figures(width, half, parasitic, constants):
    """Edge and C_p parts of the boundary DNL at each capacitance corner, in both views."""
    corners = constants["corners"]
    unit, bridge = capacitance(width, width, corners["nom"]), BRIDGE_HALVES * capacitance(half, half, corners["nom"])
    c_p_units = parasitic / unit
    figures = {}
    for corner, name in spec_capacitances().items():
        unit_c = capacitance(width, width, corners[corner])
        bridge_c = BRIDGE_HALVES * capacitance(half, half, corners[corner])
        weight = bridge / (bridge + lsb_units() * unit)
        weight_c = bridge_c / (bridge_c + lsb_units() * unit_c)
        figures[name] = {
            "capacitance": corner,
            "bridge_over_unit_change_pct": figure(((bridge_c / unit_c) / (bridge / unit) - 1) * 100),
            "bridge_ratio_change_pct": figure((weight_c / weight - 1) * 100),
            "edge_dnl_lsb": figure(lsb_units() * (unit_c / bridge_c - unit / bridge)),
            "c_p_dnl_lsb": figure(parasitic * (1 / bridge_c - 1 / bridge)),
            "c_p_dnl_per_unit_lsb": figure(unit * (1 / bridge_c - 1 / bridge)),
            "summed_dnl_lsb": figure(boundary_dnl(unit_c, bridge_c, parasitic)),
            "summed_dnl_exact_bridge_lsb": figure(drift(width, c_p_units, constants)[corner]),
        }
    return figures


def size_cdac(c_p_fF=0.0, c_p_source="no extraction yet", constants=None, limits=None, log=print):
    constants = constants or read_kit()
    limits = limits or read_limits()
    nominal = constants["corners"]["nom"]

    # choose the unit
    width = choose_unit(constants, limits)
    unit = capacitance(width, width, nominal)
    bounds = unit_figures(width, constants, limits)
    log(f"unit {width:g} um ({unit * 1e15:.2f} fF), least widths: "
        + ", ".join(f"{name} {bounds[name]['least_unit_um']:.2f} um" for name in ("kt_c", "matching", "drift")))

    # size the bridge for C_p
    if not 0 <= c_p_fF:
        raise ValueError(f"C_p of {c_p_fF} fF is not a capacitance")
    parasitic = c_p_fF * 1e-15
    c_p_units = parasitic / unit
    if c_p_units > C_P_LIMIT_UNITS:
        raise ValueError(f"C_p of {c_p_fF:.2f} fF is {c_p_units:.3f} units, past the limit of {C_P_LIMIT_UNITS:g}")
    half = snap(exact_half(width, c_p_units, constants))
    if half < constants["smallest_um"]:
        raise ValueError(f"a bridge half of {half} um is under the generator's smallest plate")
    bridge = BRIDGE_HALVES * capacitance(half, half, nominal)
    log(f"C_p {c_p_fF:.2f} fF ({c_p_units:.3f} units), bridge {bridge * 1e15:.2f} fF as two {half:.2f} um halves")

    # add up the drift at each corner
    corners = corner_figures(width, half, parasitic, constants)
    for name, values in corners.items():
        log(f"{name}: edge {values['edge_dnl_lsb']:+.3f} LSB, C_p {values['c_p_dnl_lsb']:+.3f} LSB, "
            f"summed {values['summed_dnl_lsb']:+.3f} LSB")
    worst_corner, worst = check_drift({name: values["summed_dnl_lsb"] for name, values in corners.items()},
                                      limits["dnl_corners"])

    # compare the drawn ratio with the exact one
    ratio = {
        "ideal": figure((lsb_units() + c_p_units) / (lsb_units() - 1), 5),
        "drawn": figure(bridge / unit, 5),
    }

    # estimate area and switching current
    units_per_side = sum(MSB_UNITS) + lsb_units()
    side_area = units_per_side * width ** 2 + BRIDGE_HALVES * half ** 2
    side_capacitance = units_per_side * unit + bridge
    vref = CORNERS["tt"].params["vref"]

    size = {
        "model": MODEL,
        "unit_um": width,
        "bridge_half_um": half,
        "bridge_halves": BRIDGE_HALVES,
        "msb_units": MSB_UNITS,
        "lsb_units": LSB_UNITS,
        "lsb_dummy_units": LSB_DUMMY_UNITS,
        "metal4_coverage_pct": METAL4_COVERAGE,
        "c_p_fF": figure(c_p_fF),
        "c_p_source": c_p_source,
        "c_p_limit_fF": figure(C_P_LIMIT_UNITS * unit * 1e15, 3),
    }
    figures = {
        "unit_fF": {corner: figure(capacitance(width, width, values) * 1e15)
                    for corner, values in constants["corners"].items()},
        **bounds,
        "unit_um": width,
        "bridge": {
            "c_b_fF": figure(bridge * 1e15),
            "c_b_exact_fF": figure(bridge_capacitance(unit, parasitic) * 1e15),
            "c_b_32_over_31_unit_fF": figure(bridge_capacitance(unit, 0.0) * 1e15),
            "c_p_units": figure(c_p_units),
            "nominal_dnl_lsb": figure(boundary_dnl(unit, bridge, parasitic)),
        },
        "ratio": ratio,
        "corners": corners,
        "worst": {"corner": worst_corner, "summed_dnl_lsb": worst,
                  "margin_lsb": figure(limits["dnl_corners"] - abs(worst))},
        "area_um2": {"unit_plate": figure(width ** 2, 3), "one_side": figure(side_area, 2),
                     "both_sides": figure(2 * side_area, 2)},
        "switching": {
            "rule": "every plate charged once from vref in each conversion, 2 C_side vref f_s for both sides",
            "c_side_pF": figure(side_capacitance * 1e12),
            "vref_v": vref,
            "sample_rate_hz": SAMPLE_RATE,
            "current_ua": figure(2 * side_capacitance * vref * SAMPLE_RATE * 1e6, 3),
        },
    }
    return size, figures
