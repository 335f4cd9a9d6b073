"""DAC and top-plate switch sizing"""

import math
from concurrent.futures import ThreadPoolExecutor

from codara.blocks.circuit import KIT
from codara.blocks.spice import netlist_text
from codara.blocks.switches import GROUPS, dac_switch
from codara.spice import CORNERS, CROSSINGS, header, run

LENGTH = 0.15
MIN_WIDTH = 0.42
FINGER_MAX = 2.0
WIDTH_GRID = 0.01
PROBE_V = 0.05
INPUT_LEVELS = 11

# conversion timing at 2 MS/s, in ns
LATCH_HALF_NS = 16.0
REGISTER_DELAY_NS = 1.5
# The core's input buffers are drawn with the whole core, so they get a fixed share here.
BUFFER_ALLOWANCE_NS = 0.5
TRACK_NS = 109.0 - 5.0
TOP_TRACK_NS = 109.0 - 5.0

SETTLE_LSB = 0.1
# largest steps at the top plate, in LSB: the MSB trial moves it by up to half the full scale,
# a later MSB-array trial by a quarter, and the whole LSB array by one MSB unit
MSB_TRIAL_STEP = 512
BIT_TRIAL_STEP = 256
LSB_ARRAY_STEP = 32
TRACK_TAU_NS = 1.0
# sized a tenth under the bound, because the extracted cell adds junction and wiring capacitance
TRACK_TAU_TARGET_NS = 0.9
# At ss and -40 C with 1.62 V both gate devices are near threshold around 0.6 vdd, and a gate
# of 1 ns there would need about 12 times the width, so that crossing is held to track settling only.
TRACK_TAU_EXCEPTIONS = ("ss_cold",)
DRIVER_FANOUT = 6
# Allow for wiring and junctions on a cell's plate. The input gates of the extracted cells of
# commit d1e03d0 settled as if each plate carried 20 fF to 47 fF beside its group, whatever the group.
PLATE_PARASITIC_FF = 40.0
# A grounded plate rises by the input gate's off-state leakage times the ground path's
# resistance, and a plate at vref falls likewise. The error follows the input and the code.
HOLD_LSB = 0.1
# an LSB-array plate reaches the top plate through the bridge, divided by about 32
BRIDGE_DIVISION = 32
DELAY_TOLERANCE_NS = 0.02
# the top plate of one side: 31 MSB units, the bridge in series with the LSB array, and the comparator input
TOP_PLATE_UNITS = 33
TOP_STEP_FRACTION = 0.9 / 2
LOGIC = {
    "inverter_n": ("nfet_01v8", 0.65), "inverter_p": ("pfet_01v8", 1.0),
    "nand2_n": ("nfet_01v8", 0.65), "nand2_p": ("pfet_01v8", 1.0),
    "nand3_n": ("nfet_01v8", 1.0), "nand3_p": ("pfet_01v8", 1.0),
    "nor2_n": ("nfet_01v8", 0.65), "nor2_p": ("pfet_01v8", 2.0),
    "nor3_n": ("nfet_01v8", 0.65), "nor3_p": ("pfet_01v8", 2.0),
    "sense_low_n": ("nfet_01v8", 2.0), "sense_low_p": ("pfet_01v8", 0.42),
    "sense_high_n": ("nfet_01v8", 0.42), "sense_high_p": ("pfet_01v8", 2.0),
}
MODELS = {"gate_n": "nfet_01v8_lvt", "gate_p": "pfet_01v8", "ground": "nfet_01v8", "reference": "pfet_01v8"}


def all_corners():
    return {**CORNERS, **CROSSINGS}


def mos(model, width):
    """A device of total width `width` in fingers of at most FINGER_MAX, on the width grid."""
    width = max(MIN_WIDTH, width)
    fingers = math.ceil(width / FINGER_MAX - 1e-9)
    finger = math.ceil(width / fingers / WIDTH_GRID - 1e-9) * WIDTH_GRID
    return {"model": model, "w": round(finger, 2), "l": LENGTH, "nf": fingers, "units": 1}


def total_width(size):
    return size["w"] * size["nf"]


# on-resistance of one micron of width at every corner

def resistance_deck(corner):
    """On-resistances of 1 um devices with PROBE_V across the channel.

    The ground NMOS and the vref PMOS conduct at their rail. Each transmission gate device is
    probed alone at INPUT_LEVELS input levels across the range, and at vcm for the top plate.
    """
    lines = [f"* switch on-resistance at {corner.name}", header(corner), "vdd vdd 0 {vdd}", "vref vref 0 {vref}"]
    probe = f"{{{PROBE_V}}}"
    lines += [f"xground dground vdd 0 0 {KIT}nfet_01v8 w=1 l={LENGTH} nf=1",
              f"vground dground 0 {probe}",
              f"xreference dreference 0 vref vdd {KIT}pfet_01v8 w=1 l={LENGTH} nf=1",
              f"vreference vref dreference {probe}"]
    for level in range(INPUT_LEVELS):
        fraction = level / (INPUT_LEVELS - 1)
        low = f"{{max(0, min(vdd - {PROBE_V}, {fraction} * vdd - {PROBE_V / 2}))}}"
        lines += [f"vlow{level} low{level} 0 {low}",
                  f"vhigh{level} high{level} low{level} {probe}",
                  f"xgn{level} high{level} vdd low{level} 0 {KIT}nfet_01v8_lvt w=1 l={LENGTH} nf=1",
                  f"vlowp{level} lowp{level} 0 {low}",
                  f"vhighp{level} highp{level} lowp{level} {probe}",
                  f"xgp{level} highp{level} 0 lowp{level} vdd {KIT}pfet_01v8 w=1 l={LENGTH} nf=1"]
    lines += ["vlowcm lowcm 0 {vcm - 0.025}", f"vhighcm highcm lowcm {probe}",
              f"xtn highcm vdd lowcm 0 {KIT}nfet_01v8_lvt w=1 l={LENGTH} nf=1",
              "vlowcmp lowcmp 0 {vcm - 0.025}", f"vhighcmp highcmp lowcmp {probe}",
              f"xtp highcmp 0 lowcmp vdd {KIT}pfet_01v8 w=1 l={LENGTH} nf=1"]
    lines += [f"vleakn leakn 0 {{vdd}}", f"xleakn leakn 0 0 0 {KIT}nfet_01v8_lvt w=1 l={LENGTH} nf=1",
              f"vleakp leakp 0 0", f"xleakp leakp vdd vdd vdd {KIT}pfet_01v8 w=1 l={LENGTH} nf=1"]
    printed = ["ground", "reference"] + [f"gn{level}" for level in range(INPUT_LEVELS)] \
        + [f"gp{level}" for level in range(INPUT_LEVELS)] + ["tn", "tp"]
    sources = {"ground": "vground", "reference": "vreference", "tn": "vhighcm", "tp": "vhighcmp"}
    sources.update({f"gn{level}": f"vhigh{level}" for level in range(INPUT_LEVELS)})
    sources.update({f"gp{level}": f"vhighp{level}" for level in range(INPUT_LEVELS)})
    control = [".control", "op"]
    for name in printed:
        control.append(f"let r_{name} = {PROBE_V} / abs(i({sources[name]})) / 1000")
    control += ["let leak_n = abs(i(vleakn)) * 1e9", "let leak_p = abs(i(vleakp)) * 1e9"]
    control.append("print " + " ".join(f"r_{name}" for name in printed) + " leak_n leak_p")
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def resistances(corner):
    """On-resistance of 1 um in kohm, with the gate devices as lists over the input range, and the
    off-state leakage of 1 um of each gate device with vdd across it, in nA."""
    values = run(resistance_deck(corner))
    try:
        return {"ground": values["r_ground"], "reference": values["r_reference"],
                "gate_n": [values[f"r_gn{level}"] for level in range(INPUT_LEVELS)],
                "gate_p": [values[f"r_gp{level}"] for level in range(INPUT_LEVELS)],
                "top_n": values["r_tn"], "top_p": values["r_tp"],
                "leak_n": values["leak_n"], "leak_p": values["leak_p"]}
    except KeyError as error:
        raise RuntimeError(f"the on-resistance run at {corner.name} printed no {error}") from None


def measure_resistances(corners=None):
    corners = corners or all_corners()
    with ThreadPoolExecutor(4) as pool:
        return dict(zip(corners, pool.map(resistances, corners.values())))


# settling of two poles in cascade

def cascade_error(time, tau_dac, tau_preamp):
    """Remaining fraction of a step through two real poles after `time`."""
    if tau_dac <= 0:
        return math.exp(-time / tau_preamp)
    if abs(tau_dac - tau_preamp) < 1e-9 * tau_preamp:
        return (1 + time / tau_dac) * math.exp(-time / tau_dac)
    return (tau_dac * math.exp(-time / tau_dac) - tau_preamp * math.exp(-time / tau_preamp)) / (tau_dac - tau_preamp)


def largest_tau(time, tau_preamp, fraction):
    """The largest DAC time constant whose cascade with the preamp leaves at most `fraction` after `time`."""
    if cascade_error(time, 0.0, tau_preamp) > fraction:
        raise ValueError(f"the preamp alone ({tau_preamp:.3f} ns) leaves more than {fraction:.2e} after {time:.2f} ns")
    low, high = 0.0, time
    for _ in range(60):
        middle = (low + high) / 2
        if cascade_error(time, middle, tau_preamp) <= fraction:
            low = middle
        else:
            high = middle
    return low


# transmission gate over the input range

def gate_resistance(width_n, width_p, unit_n, unit_p):
    """Worst parallel on-resistance over the input levels, in kohm."""
    return max(1 / (width_n / rn + width_p / rp) for rn, rp in zip(unit_n, unit_p))


def gate_widths(group_pF, corners):
    """The least total width of lvt NMOS and PMOS that keeps the gate's time constant within
    TRACK_TAU_TARGET_NS over the input range, and within the track settling bound, at every corner."""
    load_pF = group_pF + PLATE_PARASITIC_FF * 1e-3
    best = None
    for tenths in range(0, 81):
        ratio = tenths / 10
        width_n = MIN_WIDTH
        for name, values in corners.items():
            bound = track_settling_tau() if name in TRACK_TAU_EXCEPTIONS else min(TRACK_TAU_TARGET_NS, track_settling_tau())
            unit = gate_resistance(1.0, ratio, values["gate_n"], values["gate_p"])
            width_n = max(width_n, unit * load_pF / bound)
        width_p = max(MIN_WIDTH, width_n * ratio) if ratio else 0.0
        if width_p and width_p < width_n * ratio:
            continue
        if best is None or width_n + width_p < best[0] + best[1]:
            best = (width_n, width_p)
    return best


def track_settling_tau():
    """Time constant that settles a step of half the full scale to SETTLE_LSB within the track."""
    return TRACK_NS / math.log(MSB_TRIAL_STEP / SETTLE_LSB)


def driver_sizes(gate_n, gate_p, inputs):
    """Drivers of the input gate's two gates, a fanout of DRIVER_FANOUT from the gate widths."""
    kind = f"nand{inputs}"
    nand_width = max(LOGIC[f"{kind}_p"][1], total_width(gate_p) / DRIVER_FANOUT)
    inverter_width = max(LOGIC["inverter_n"][1], total_width(gate_n) / DRIVER_FANOUT)
    return {f"{kind}_p": mos("pfet_01v8", nand_width), f"{kind}_n": mos("nfet_01v8", nand_width),
            "inverter_n": mos("nfet_01v8", inverter_width), "inverter_p": mos("pfet_01v8", inverter_width)}


def decode_deck(cell, corner, load_fF):
    """Delays from a bit edge and from the fall of sample to the reference and ground gates."""
    vdd = "{vdd}"
    return f"""* switch decode delay at {corner.name}
{header(corner)}
{netlist_text([cell], cell.name)}
vdd vdd 0 {vdd}
vref vref 0 {{vref}}
vin in 0 {{vcm}}
vsample sample 0 pwl(0 {vdd} 10n {vdd} 10.05n 0)
vbit bit 0 pwl(0 0 30n 0 30.05n {vdd} 60n {vdd} 60.05n 0)
xcell in bit sample plate vref vdd 0 {cell.name}
cplate plate 0 {load_fF}f
.control
tran 5p 90n
meas tran sample_edge when v(sample) = {{vdd/2}} fall=1
meas tran ground_closed when v(xcell.ground_on) = {{vdd/2}} rise=1
meas tran rise_edge when v(bit) = {{vdd/2}} rise=1
meas tran reference_closed when v(xcell.reference_b) = {{vdd/2}} fall=1
meas tran fall_edge when v(bit) = {{vdd/2}} fall=1
meas tran ground_again when v(xcell.ground_on) = {{vdd/2}} rise=2
let sample_ns = (ground_closed - sample_edge) * 1e9
let rise_ns = (reference_closed - rise_edge) * 1e9
let fall_ns = (ground_again - fall_edge) * 1e9
print sample_ns rise_ns fall_ns
.endc
.end
"""


def decode_delays(cell, load_fF, corners):
    def measure(corner):
        values = run(decode_deck(cell, corner, load_fF))
        return {"sample_ns": values["sample_ns"], "bit_ns": max(values["rise_ns"], values["fall_ns"])}

    with ThreadPoolExecutor(4) as pool:
        return dict(zip(corners, pool.map(measure, corners.values())))


def size_groups(unit_high_fF, tau_msb_ns, tau_lsb_ns, worst):
    """Every group's paths, each resistance inversely proportional to its capacitance."""
    groups = {}
    for group, units in list(GROUPS.items()) + [("dummy", 1)]:
        load = units * unit_high_fF * 1e-3
        tau = tau_lsb_ns if group.startswith("lsb") or group == "dummy" else tau_msb_ns
        width_n, width_p = gate_widths(load, worst["gate"])
        size = {"gate_n": mos(MODELS["gate_n"], width_n), "gate_p": mos(MODELS["gate_p"], width_p)}
        hold = hold_widths(size["gate_n"], size["gate_p"], worst["gate"], 1 if group.startswith("msb") else BRIDGE_DIVISION)
        size["ground"] = mos(MODELS["ground"], max(worst["ground"] * load / tau, hold["ground"]))
        if group != "dummy":
            size["reference"] = mos(MODELS["reference"], max(worst["reference"] * load / tau, hold["reference"]))
            size["path_drivers"] = path_driver_sizes(size["ground"], size["reference"])
        size["drivers"] = driver_sizes(size["gate_n"], size["gate_p"], 2 if group == "dummy" else 3)
        groups[group] = size
    return groups


def hold_widths(gate_n, gate_p, corners, division=1):
    """Ground and vref widths that keep the plate within HOLD_LSB against the gate's leakage.

    The leakage is taken with the whole supply across both gate devices, at every corner, and
    the path resistance from the same corner's on-resistance. A plate whose step reaches the top
    plate divided by `division` may move that much more.
    """
    widths = {"ground": MIN_WIDTH, "reference": MIN_WIDTH}
    for corner, values in corners.items():
        vref = all_corners()[corner].vdd
        allowed = HOLD_LSB * division * 2 * vref / 1024
        leakage = (total_width(gate_n) * values["leak_n"] + total_width(gate_p) * values["leak_p"]) * 1e-9
        for path in widths:
            widths[path] = max(widths[path], values[path] * 1e3 * leakage / allowed)
    return widths


def path_driver_sizes(ground, reference):
    """The NOR3 on the ground gate and the NAND3 on the vref gate, a fanout of DRIVER_FANOUT."""
    nor_width = max(LOGIC["nor3_p"][1], total_width(ground) / DRIVER_FANOUT * 2)
    nand_width = max(LOGIC["nand3_p"][1], total_width(reference) / DRIVER_FANOUT)
    return {"nor3_p": mos("pfet_01v8", nor_width), "nor3_n": mos("nfet_01v8", max(LOGIC["nor3_n"][1], nor_width / 3)),
            "nand3_p": mos("pfet_01v8", nand_width), "nand3_n": mos("nfet_01v8", nand_width)}


def logic_sizes():
    return {name: mos(model, width) for name, (model, width) in LOGIC.items()}


def size_switches(unit_high_fF, preamp, log=print):
    """Switch sizes and the figures behind them.

    unit_high_fF is the MIM unit at the high capacitance corner, and preamp the comparator
    sizing's preamp figures by corner, whose bandwidth gives the loaded preamp pole.
    """
    corners = all_corners()
    table = measure_resistances(corners)
    worst = {"ground": max(values["ground"] for values in table.values()),
             "reference": max(values["reference"] for values in table.values()),
             "gate": table}
    log(f"on-resistance of 1 um, worst over {len(corners)} corners: ground {worst['ground']:.2f} kohm, "
        f"vref {worst['reference']:.2f} kohm")

    # time constants from the settling budget, with a first guess of the decode delay
    logic = logic_sizes()
    delays = {name: {"sample_ns": 0.0, "bit_ns": 0.0} for name in corners}
    for attempt in range(4):
        taus = {}
        for name in corners:
            tau_preamp = 1e9 / (2 * math.pi * preamp[name]["bandwidth_hz"])
            msb_time = LATCH_HALF_NS - BUFFER_ALLOWANCE_NS - delays[name]["sample_ns"]
            bit_time = LATCH_HALF_NS - REGISTER_DELAY_NS - BUFFER_ALLOWANCE_NS - delays[name]["bit_ns"]
            msb = min(largest_tau(msb_time, tau_preamp, SETTLE_LSB / MSB_TRIAL_STEP),
                      largest_tau(bit_time, tau_preamp, SETTLE_LSB / BIT_TRIAL_STEP))
            lsb = min(largest_tau(msb_time, tau_preamp, SETTLE_LSB / LSB_ARRAY_STEP),
                      largest_tau(bit_time, tau_preamp, SETTLE_LSB / LSB_ARRAY_STEP))
            taus[name] = {"preamp_ns": tau_preamp, "msb_time_ns": msb_time, "bit_time_ns": bit_time,
                          "msb_ns": msb, "lsb_ns": lsb}
        tau_msb = min(values["msb_ns"] for values in taus.values())
        tau_lsb = min(values["lsb_ns"] for values in taus.values())
        groups = size_groups(unit_high_fF, tau_msb, tau_lsb, worst)
        cell = dac_switch("msb16", groups["msb16"], logic)
        measured = decode_delays(cell, GROUPS["msb16"] * unit_high_fF, corners)
        log(f"attempt {attempt + 1}: DAC time constant {tau_msb:.3f} ns (MSB array), {tau_lsb:.3f} ns (LSB array), "
            f"slowest decode {max(value['sample_ns'] for value in measured.values()):.3f} ns after sample, "
            f"{max(value['bit_ns'] for value in measured.values()):.3f} ns after a bit")
        settled = all(measured[name][key] <= delays[name][key] + DELAY_TOLERANCE_NS
                      for name in corners for key in ("sample_ns", "bit_ns"))
        if settled:
            break
        delays = {name: {key: max(delays[name][key], value) for key, value in measured[name].items()}
                  for name in corners}
    else:
        raise RuntimeError("the decode delay did not settle in four sizing passes")

    # top-plate gates for the track phase
    top_load = TOP_PLATE_UNITS * unit_high_fF * 1e-3
    top_tau = TOP_TRACK_NS / math.log(TOP_STEP_FRACTION * 1024 / SETTLE_LSB)
    top_resistance = top_tau / top_load
    ratio_best = None
    for tenths in range(0, 41):
        ratio = tenths / 10
        worst_top = max(1 / (1 / values["top_n"] + ratio / values["top_p"]) for values in table.values())
        width_n = max(MIN_WIDTH, worst_top / top_resistance)
        width_p = max(MIN_WIDTH, width_n * ratio) if ratio else 0.0
        if ratio_best is None or width_n + width_p < sum(ratio_best):
            ratio_best = (width_n, width_p)
    top = {"gate_n": mos(MODELS["gate_n"], ratio_best[0]), "gate_p": mos(MODELS["gate_p"], ratio_best[1])}

    size = {"logic": logic, "groups": groups, "top": top}
    gate_taus = {}
    for group, values in groups.items():
        load = GROUPS.get(group, 1) * unit_high_fF * 1e-3 + PLATE_PARASITIC_FF * 1e-3
        by_corner = {name: gate_resistance(total_width(values["gate_n"]), total_width(values["gate_p"]),
                                           entry["gate_n"], entry["gate_p"]) * load for name, entry in table.items()}
        slowest = max(by_corner, key=by_corner.get)
        bound_corners = [name for name in by_corner if name not in TRACK_TAU_EXCEPTIONS]
        gate_taus[group] = {"worst_ns": round(max(by_corner[name] for name in bound_corners), 4),
                            "slowest_corner": slowest, "slowest_ns": round(by_corner[slowest], 4)}
    figures = {
        "on_resistance_kohm_um": {name: {"ground": round(values["ground"], 4), "reference": round(values["reference"], 4),
                                         "gate_n": [round(each, 4) for each in values["gate_n"]],
                                         "gate_p": [round(each, 4) for each in values["gate_p"]],
                                         "top_n": round(values["top_n"], 4), "top_p": round(values["top_p"], 4),
                                         "leak_n_na": round(values["leak_n"], 4), "leak_p_na": round(values["leak_p"], 4)}
                                  for name, values in table.items()},
        "timing_ns": {name: {key: round(value, 4) for key, value in values.items()} for name, values in taus.items()},
        "decode_ns": {name: {key: round(value, 4) for key, value in values.items()} for name, values in measured.items()},
        "tau_msb_ns": round(tau_msb, 4),
        "tau_lsb_ns": round(tau_lsb, 4),
        "lsb_scale": round(tau_lsb / tau_msb, 4),
        "top_tau_ns": round(top_tau, 4),
        "track_settling_tau_ns": round(track_settling_tau(), 4),
        "gate_tau_ns": gate_taus,
        "rules": {
            "trial": f"the DAC pole in cascade with the loaded preamp pole leaves at most {SETTLE_LSB} LSB of a "
                     f"{MSB_TRIAL_STEP} LSB MSB trial step and of a {BIT_TRIAL_STEP} LSB later trial at the latch edge",
            "lsb": f"an LSB-array group moves the top plate by at most {LSB_ARRAY_STEP} LSB, so it may settle more slowly",
            "track": f"input gate time constant at most {TRACK_TAU_NS} ns over the input range at every corner but "
                     f"{', '.join(TRACK_TAU_EXCEPTIONS)}, and settling to {SETTLE_LSB} LSB within {TRACK_NS} ns everywhere",
            "hold": f"input gate leakage with vdd across it times the path resistance at most {HOLD_LSB} LSB on the plate at every corner",
            "plate_parasitic_fF": PLATE_PARASITIC_FF,
            "top": f"top plate of {TOP_PLATE_UNITS} units settles a step of {TOP_STEP_FRACTION} vref to {SETTLE_LSB} LSB "
                   f"within {TOP_TRACK_NS} ns at vcm",
            "budget_ns": {"latch_low": LATCH_HALF_NS, "register": REGISTER_DELAY_NS, "buffers": BUFFER_ALLOWANCE_NS},
        },
    }
    return size, figures
