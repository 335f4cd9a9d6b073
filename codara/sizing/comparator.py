"""Comparator sizing"""

import copy
import math
from concurrent.futures import ThreadPoolExecutor

from codara.blocks.comparator import comparator
from codara.blocks.spice import netlist_text
from codara.sizing import kit
from codara.spice import CORNERS, CROSSINGS, header, run

BOLTZMANN = 1.380649e-23
IBIAS = 10e-6
GAIN_FLOOR = 8.0
GAIN_TARGET = 10.0
# Low poly resistance at 125 C costs about a quarter of the gain, so the crossings have a target of their own.
CROSSING_GAIN_TARGET = 9.0
PREAMP_OFFSET_TARGET = 1.25e-3
LATCH_OFFSET_SHARE = 0.75e-3
DECISION_TARGET_NS = 3.0
# The kit's BSIM4 cards give this pair a drain noise of about 1.5 times 4kT gm at tt (read off a
# .noise run at 1 MHz), well above the long-channel 2/3, so the hand estimate uses 1.5.
NOISE_GAMMA = 1.5
LOAD_LENGTHS = [float(length) for length in range(16, 33)]
# Latch integration node, input pair overdrive and the swing that ends integration, for its noise estimate
LATCH_NODE_F = 10e-15
LATCH_OVERDRIVE = 0.25
LATCH_SWING = 0.5


def mos(model, w, l, nf=1, units=1):
    return {"model": model, "w": w, "l": l, "nf": nf, "units": units}


def pelgrom_pair(constant, w, l):
    """Sigma of the threshold difference of two devices of total width w and length l, in V."""
    return math.sqrt(2) * constant / math.sqrt(w * l)


def pair_units(constant, target, finger_w, finger_l, fingers):
    """Fewest units of the pair's unit device that keep its threshold offset under target."""
    area = 2 * (constant / target) ** 2
    return max(1, math.ceil(area / (finger_w * finger_l * fingers)))


def load_offset(constant, w, l, drop, gain):
    """Input-referred offset from the two load resistors' mismatch, in V."""
    relative = math.sqrt(2) * constant / math.sqrt(w * l)
    return relative * drop / gain


def preamp_noise(temperature, gm, resistance, bandwidth, gamma=NOISE_GAMMA):
    """Input-referred rms noise of the preamp, both devices and loads, over pi/2 times its bandwidth."""
    kt4 = 4 * BOLTZMANN * (temperature + 273.15)
    density = 2 * (kt4 * gamma / gm + kt4 / (gm ** 2 * resistance))
    return math.sqrt(density * math.pi / 2 * bandwidth)


def latch_noise(temperature, node=LATCH_NODE_F, overdrive=LATCH_OVERDRIVE, swing=LATCH_SWING,
                gamma=NOISE_GAMMA):
    """Input-referred rms noise of the latch alone, from its input pair's current noise over the integration.

    Both devices integrate their noise on the node until it has fallen by the swing, which gives
    4kT gamma / (gm T) with gm T = 2 C swing / overdrive.
    """
    kt = BOLTZMANN * (temperature + 273.15)
    return math.sqrt(2 * kt * gamma * overdrive / (node * swing))


def worst_gain(corners):
    """Least preamp gain over the corners."""
    if not corners:
        raise ValueError("no corner was characterised")
    return min(figures["gain"] for figures in corners.values())


def meets_gain(corners):
    """True when the gain reaches its target at the three corners and at the crossings."""
    spec = {name: figures for name, figures in corners.items() if name in CORNERS}
    crossings = {name: figures for name, figures in corners.items() if name not in CORNERS}
    if len(spec) != len(CORNERS):
        raise ValueError("a corner of the specification was not characterised")
    return worst_gain(spec) >= GAIN_TARGET and (not crossings or worst_gain(crossings) >= CROSSING_GAIN_TARGET)


def shortest_load(lengths, trial, meets=meets_gain):
    """The first load length whose trial reaches the gain targets."""
    for length in lengths:
        size, corners = trial(length)
        if meets(corners):
            return size, corners
    raise RuntimeError(f"no load length reaches a gain of {GAIN_TARGET} at the corners "
                       f"and {CROSSING_GAIN_TARGET} at the crossings")


def initial():
    n, p, lvt = "nfet_01v8", "pfet_01v8", "nfet_01v8_lvt"
    return {
        "preamp": {
            "bias": mos(n, 2.0, 1.0, 2), "tail": mos(n, 2.0, 1.0, 8),
            "input_p": mos(lvt, 5.0, 1.0, 2), "input_n": mos(lvt, 5.0, 1.0, 2),
            "pair_dummy": mos(lvt, 5.0, 1.0, 1, 4),
            "load": {"model": "res_xhigh_po_1p41", "w": 1.41, "l": LOAD_LENGTHS[0]},
        },
        "latch": {
            "buffer1_n": mos(n, 1.0, 0.15), "buffer1_p": mos(p, 2.0, 0.15),
            "buffer2_n": mos(n, 1.0, 0.15, 2), "buffer2_p": mos(p, 2.0, 0.15, 2),
            "tail": mos(n, 2.0, 0.15, 2), "input": mos(n, 2.0, 0.5, 4),
            "cross_n": mos(n, 2.0, 0.5, 2), "cross_p": mos(p, 2.0, 0.5, 2),
            "reset": mos(p, 1.0, 0.15),
        },
        "srlatch": {
            "input_n": mos(n, 1.0, 0.15), "input_p": mos(p, 1.0, 0.15),
            "nand_n": mos(n, 1.0, 0.15), "nand_p": mos(p, 1.0, 0.15),
        },
    }


def preamp_deck(size, corner):
    """Operating point and small-signal gain of the preamp inside the comparator, with the latch in reset."""
    model = size["preamp"]["input_p"]["model"]
    return f"""* preamp gain
{header(corner)}
{netlist_text(comparator({"comparator": size}), "comparator")}
vdd vdd 0 {{vdd}}
ib vdd ibias {IBIAS}
vinp inp 0 {{vcm}} ac 0.5
vinn inn 0 {{vcm}} ac -0.5
vlatch latch 0 0
xdut inp inn latch ibias outp outn vdd 0 comparator
.control
op
let itail = @m.xdut.xpre.xmtail.msky130_fd_pr__{size["preamp"]["tail"]["model"]}[id]
let vout = v(xdut.pre_p)
let gm_pair = @m.xdut.xpre.xminp_1.msky130_fd_pr__{model}[gm]
print itail vout gm_pair
ac dec 40 1k 100g
let gain = mag(v(xdut.pre_p) - v(xdut.pre_n))
meas ac gain_dc find gain at=10k
let edge = gain - gain_dc / sqrt(2)
meas ac bandwidth when edge=0
.endc
.end
"""


def characterise_preamp(size, corners=None):
    corners = corners or {**CORNERS, **CROSSINGS}
    units = size["preamp"]["input_p"].get("units", 1)

    def measure(corner):
        values = run(preamp_deck(size, corner))
        return {"gain": values["gain_dc"], "bandwidth_hz": values["bandwidth"],
                "tail_ua": values["itail"] * 1e6, "output_v": values["vout"],
                "gm_ms": values["gm_pair"] * units * 1e3}

    with ThreadPoolExecutor(4) as pool:
        return dict(zip(corners, pool.map(measure, corners.values())))


def decision_deck(size, corner):
    """Decision time at half an LSB of input, both edges, from the latch clock to the SR latch output."""
    return f"""* latch decision time
{header(corner)}
{netlist_text(comparator({"comparator": size}), "comparator")}
vdd vdd 0 {{vdd}}
ib vdd ibias {IBIAS}
vcm cm 0 {{vcm}}
vsign sign 0 pwl(0 -1 24n -1 24.1n 1 56n 1 56.1n -1)
binp inp 0 v = v(cm) + {{vref / 2048}} * v(sign)
binn inn 0 v = v(cm) - {{vref / 2048}} * v(sign)
vlatch latch 0 pulse(0 {{vdd}} 8n 100p 100p 15.9n 32n)
xdut inp inn latch ibias outp outn vdd 0 comparator
cloadp outp 0 10f
cloadn outn 0 10f
.control
tran 10p 90n
meas tran clock2 when v(latch) = {{vdd/2}} rise=2
meas tran clock3 when v(latch) = {{vdd/2}} rise=3
meas tran rising when v(outp) = {{vdd/2}} rise=1 from=40n
meas tran falling when v(outp) = {{vdd/2}} fall=1 from=72n
let rise_ns = (rising - clock2) * 1e9
let fall_ns = (falling - clock3) * 1e9
print rise_ns fall_ns
.endc
.end
"""


def characterise_latch(size, corners=None):
    """Slower of the two decisions at each corner, in ns."""
    corners = corners or CORNERS

    def measure(corner):
        values = run(decision_deck(size, corner))
        return max(values["rise_ns"], values["fall_ns"])

    with ThreadPoolExecutor(4) as pool:
        return dict(zip(corners, pool.map(measure, corners.values())))


def size_comparator(log=print):
    size = initial()
    parameters = kit.mismatch_parameters()

    # input pair for offset
    pair = size["preamp"]["input_p"]
    pair_constant = kit.threshold_constant(pair["model"], parameters)
    units = pair_units(pair_constant, PREAMP_OFFSET_TARGET, pair["w"], pair["l"], pair["nf"])
    for side in ("input_p", "input_n"):
        size["preamp"][side]["units"] = units
    pair_w = pair["w"] * pair["nf"] * units
    log(f"input pair: {units} units of {pair['nf']} x {pair['w']} / {pair['l']} um per side")

    # loads for gain at every corner
    def trial(length):
        candidate = copy.deepcopy(size)
        candidate["preamp"]["load"]["l"] = length
        corners = characterise_preamp(candidate)
        log(f"load {length:g} um: worst gain {worst_gain(corners):.2f}")
        return candidate, corners

    size, corners = shortest_load(LOAD_LENGTHS, trial)

    # offset budget
    load = size["preamp"]["load"]
    typical = corners["tt"]
    drop = CORNERS["tt"].vdd - typical["output_v"]
    sigma_pair = pelgrom_pair(pair_constant, pair_w, pair["l"])
    sigma_load = load_offset(kit.resistor_constant(load["model"], parameters), load["w"], load["l"],
                             drop, typical["gain"])
    latch = size["latch"]
    latch_constant = kit.threshold_constant(latch["input"]["model"], parameters)
    cross_n = latch["cross_n"]
    cross_p = latch["cross_p"]
    sigma_latch = math.sqrt(
        pelgrom_pair(latch_constant, latch["input"]["w"] * latch["input"]["nf"], latch["input"]["l"]) ** 2
        + pelgrom_pair(kit.threshold_constant(cross_n["model"], parameters), cross_n["w"] * cross_n["nf"], cross_n["l"]) ** 2
        + pelgrom_pair(kit.threshold_constant(cross_p["model"], parameters), cross_p["w"] * cross_p["nf"], cross_p["l"]) ** 2)
    if sigma_latch / worst_gain({name: corners[name] for name in CORNERS}) > LATCH_OFFSET_SHARE:
        raise RuntimeError("latch offset referred to the input exceeds its share")
    sigma_total = math.sqrt(sigma_pair ** 2 + sigma_load ** 2 + (sigma_latch / typical["gain"]) ** 2)

    # latch speed at half an LSB
    decisions = characterise_latch(size)
    log("decision at half an LSB: " + ", ".join(f"{name} {value:.2f} ns" for name, value in decisions.items()))
    if max(decisions.values()) > DECISION_TARGET_NS:
        raise RuntimeError(f"the latch decides in more than {DECISION_TARGET_NS} ns")

    # noise estimate from the operating point
    resistance = drop / (typical["tail_ua"] * 1e-6 / 2)
    noise = preamp_noise(CORNERS["tt"].temp, typical["gm_ms"] * 1e-3, resistance, typical["bandwidth_hz"])

    figures = {
        "preamp": {name: {key: round(value, 4) for key, value in values.items()} for name, values in corners.items()},
        "offset_sigma_mv": {"pair": round(sigma_pair * 1e3, 4), "load": round(sigma_load * 1e3, 4),
                            "latch_at_input": round(sigma_latch / typical["gain"] * 1e3, 4),
                            "total": round(sigma_total * 1e3, 4)},
        "noise_mv_tt": {"preamp_hand": round(noise * 1e3, 4),
                        "latch_at_input": round(latch_noise(CORNERS["tt"].temp) / typical["gain"] * 1e3, 4),
                        "total": round(math.hypot(noise, latch_noise(CORNERS["tt"].temp) / typical["gain"]) * 1e3, 4)},
        "decision_ns": {name: round(value, 4) for name, value in decisions.items()},
        "gain_floor": GAIN_FLOOR,
    }
    return size, figures
