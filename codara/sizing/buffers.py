"""Input buffer sizing"""

import math
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from codara.blocks.buffers import BITS, CONTROLS, INPUTS, NAME, buffers, outputs, plain
from codara.blocks.circuit import Subcircuit, expand
from codara.blocks.spice import netlist_text
from codara.blocks.switches import BIT_GROUPS, GROUPS, cell_name
from codara.schematic.xschem import FOLDER, check_netlist, generate_buffers, netlist
from codara.sizing.switches import BUFFER_ALLOWANCE_NS
from codara.spice import CORNERS, header, run, toggles

LENGTH = 0.15
MIN_WIDTH = 0.42
WIDTH_GRID = 0.01
# Fingers are wide and few, because the devices are drawn one finger to a copy and the row of
# thirteen pairs must stay narrow.
FINGER_MAX = {"nfet_01v8": 3.5, "pfet_01v8": 7.0}
P_RATIO = 2.0
STAGE_FANOUT = 5.0
FANOUT_RANGE = (4.0, 6.0)

# wiring in the core, in um of route at 0.3 fF/um
WIRE_FF_PER_UM = 0.3
WIRE_UM = {"sample_drive": 600, "sample_top_drive": 150, "latch_drive": 150, "bit_p": 250, "bit_n": 500}

LOAD_CORNER = "tt"
DELAY_CORNERS = ("tt", "ss_hot")
CHECKED_CORNER = "ss_hot"
EDGE_NS = 0.1
# load pins switch at 1 ns and 6 ns, and each edge's charge is summed over the 5 ns after it
LOAD_EDGES_NS = (1.0, 6.0)
LOAD_WINDOW_NS = 5.0
# controls switch at 1 ns and 6 ns, the bits at 11 ns and 16 ns while sample is low
CONTROL_EDGES_NS = (1.0, 6.0)
BIT_EDGES_NS = (11.0, 16.0)
DELAY_STOP_NS = 21.0
COMPARATOR_OFFSET_V = 0.01
IBIAS_A = 10e-6
TOP_PLATE_UNITS = 33

LOAD_CELLS = tuple(cell_name(group) for group in GROUPS) + ("dac_switch_dummy", "top_switch", "comparator")


def mos(model, width):
    """A device of total width `width` in fingers of at most FINGER_MAX, on the width grid."""
    width = max(MIN_WIDTH, width)
    fingers = math.ceil(width / FINGER_MAX[model] - 1e-9)
    finger = math.ceil(width / fingers / WIDTH_GRID - 1e-9) * WIDTH_GRID
    return {"model": model, "w": round(finger, 2), "l": LENGTH, "nf": fingers, "units": 1}


def total_width(size):
    return round(size["w"] * size["nf"], 6)


def stage(width_n):
    return {"n": mos("nfet_01v8", width_n), "p": mos("pfet_01v8", width_n * P_RATIO)}


def stage_width(load_fF, unit_fF):
    """NMOS width of an inverter that drives `load_fF` at STAGE_FANOUT."""
    if load_fF <= 0 or unit_fF <= 0:
        raise ValueError(f"a stage needs a positive load and unit capacitance, not {load_fF} and {unit_fF} fF")
    return load_fF / (STAGE_FANOUT * unit_fF)


def input_fF(size, unit_fF):
    """Input capacitance of one inverter from its NMOS width, the PMOS following at P_RATIO."""
    return unit_fF * total_width(size["n"])


def wire_fF(net):
    kind = net.split("[")[0]
    return WIRE_FF_PER_UM * WIRE_UM[kind]


# input capacitance of the loads

def netlist_loads(folder, log=print):
    """The schematic netlist of every load cell, written by xschem into `folder`, by cell."""
    paths = {name: netlist(FOLDER, folder, log=lambda text: None, cell=name) for name in LOAD_CELLS}
    log(f"netlisted {len(paths)} load schematics from {FOLDER.name}/")
    return paths


def charge_lines(probes):
    """Measures of the charge each source delivers on its rising and falling edge."""
    rise, fall = LOAD_EDGES_NS
    lines = []
    for probe in probes:
        lines += [f"meas tran q_{probe}_rise integ i(v{probe}) from={rise - 0.1}n to={rise + LOAD_WINDOW_NS - 0.1}n",
                  f"meas tran q_{probe}_fall integ i(v{probe}) from={fall - 0.1}n to={fall + LOAD_WINDOW_NS - 0.1}n"]
    lines.append("print " + " ".join(f"q_{probe}_rise q_{probe}_fall" for probe in probes))
    return lines


def charge_capacitance(values, probe, vdd):
    """The larger of the charges on the two edges over vdd, in fF; the source delivers the rising edge's."""
    try:
        rise, fall = -values[f"q_{probe}_rise"], values[f"q_{probe}_fall"]
    except KeyError as error:
        raise RuntimeError(f"the load run printed no {error}") from None
    if rise <= 0 or fall <= 0:
        raise RuntimeError(f"{probe}: charge of {rise:.3e} C and {fall:.3e} C on the edges, expected both positive")
    return max(rise, fall) / vdd * 1e15


def load_deck(cell, path, corner, plate_fF):
    """The input pins of one load cell, each driven by a source that toggles it.

    A DAC switch's sample pin is driven with its bit low and with it high, and its bit pin with
    sample low, as in conversion.
    """
    wave = toggles(LOAD_EDGES_NS, corner.vdd, EDGE_NS)
    lines = [f"* input capacitance of {cell}", header(corner), f".include {path}",
             "vdd vdd 0 {vdd}", "vref vref 0 {vref}", "vcm vcm 0 {vcm}"]
    if cell.startswith("dac_switch_") and cell != "dac_switch_dummy":
        probes = ("sample_low", "sample_high", "bit")
        lines += [f"vsample_low sample_low 0 {wave}", f"xsample_low vcm 0 sample_low plate_a vref vdd 0 {cell}",
                  f"vsample_high sample_high 0 {wave}", f"xsample_high vcm vdd sample_high plate_b vref vdd 0 {cell}",
                  f"vbit bit 0 {wave}", f"xbit vcm bit 0 plate_c vref vdd 0 {cell}"]
        lines += [f"c{plate} {plate} 0 {plate_fF}f" for plate in ("plate_a", "plate_b", "plate_c")]
    elif cell == "dac_switch_dummy":
        probes = ("sample",)
        lines += [f"vsample sample 0 {wave}", f"xsample vcm sample plate vdd 0 {cell}", f"cplate plate 0 {plate_fF}f"]
    elif cell == "top_switch":
        probes = ("sample_top",)
        lines += [f"vsample_top sample_top 0 {wave}", f"xsample_top top vcm sample_top vdd 0 {cell}",
                  f"ctop top 0 {plate_fF}f"]
    elif cell == "comparator":
        probes = ("latch",)
        lines += [f"vlatch latch 0 {wave}", f"vinp inp 0 {{vcm + {COMPARATOR_OFFSET_V}}}",
                  f"xlatch inp vcm latch ibias outp outn vdd 0 {cell}", f"ibias vdd ibias {IBIAS_A}"]
    else:
        raise ValueError(f"no load deck for {cell}")
    stop = LOAD_EDGES_NS[1] + LOAD_WINDOW_NS
    lines += [".control", f"tran 2p {stop}n"] + charge_lines(probes) + [".endc", ".end"]
    return "\n".join(lines) + "\n", probes


def unit_deck(corner):
    """A unit inverter (1 um NMOS) driving a copy of itself, that driving a third."""
    cell = Subcircuit("unit_inverter", ("in", "out", "vdd", "vss"))
    size = stage(1.0)
    cell.elements.extend(expand("mn", size["n"], ("out", "in", "vss", "vss")))
    cell.elements.extend(expand("mp", size["p"], ("out", "in", "vdd", "vdd")))
    wave = toggles(LOAD_EDGES_NS, corner.vdd, EDGE_NS)
    lines = [f"* unit inverter input capacitance at {corner.name}", header(corner), netlist_text([cell], cell.name),
             "vdd vdd 0 {vdd}", f"vunit in 0 {wave}", "x1 in a vdd 0 unit_inverter", "x2 a b vdd 0 unit_inverter",
             "x3 b c vdd 0 unit_inverter", ".control", f"tran 2p {LOAD_EDGES_NS[1] + LOAD_WINDOW_NS}n"]
    lines += charge_lines(("unit",)) + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def plate_loads(unit_fF):
    """Capacitance on each load cell's plate or top plate, in fF."""
    plates = {cell_name(group): units * unit_fF for group, units in GROUPS.items()}
    plates["dac_switch_dummy"] = unit_fF
    plates["top_switch"] = TOP_PLATE_UNITS * unit_fF
    plates["comparator"] = 0.0
    return plates


def measure_pins(paths, unit_fF, log=print):
    """Input capacitance of every load pin and of the unit inverter at LOAD_CORNER, in fF."""
    corner = CORNERS[LOAD_CORNER]
    plates = plate_loads(unit_fF)

    def measure(cell):
        text, probes = load_deck(cell, paths[cell], corner, plates[cell])
        values = run(text)
        return {probe: charge_capacitance(values, probe, corner.vdd) for probe in probes}

    with ThreadPoolExecutor(4) as pool:
        found = dict(zip(LOAD_CELLS, pool.map(measure, LOAD_CELLS)))
    unit = charge_capacitance(run(unit_deck(corner)), "unit", corner.vdd)
    pins = pin_table(found)
    log(f"pins at {LOAD_CORNER}: sample {min(pins['sample'].values()):.2f} to {max(pins['sample'].values()):.2f} fF, "
        f"bit {min(pins['bit'].values()):.2f} to {max(pins['bit'].values()):.2f} fF, "
        f"sample_top {pins['sample_top']:.2f} fF, latch {pins['latch']:.2f} fF, unit inverter {unit:.3f} fF/um")
    return pins, unit


def pin_table(found):
    """Capacitance of each kind of load pin from the figures of every load cell, a DAC switch's
    sample pin taking the larger of its two bit states."""
    pins = {"sample": {}, "bit": {}}
    for group in GROUPS:
        values = found[cell_name(group)]
        pins["sample"][group] = max(values["sample_low"], values["sample_high"])
        pins["bit"][group] = values["bit"]
    pins["sample"]["dummy"] = found["dac_switch_dummy"]["sample"]
    pins["sample_top"] = found["top_switch"]["sample_top"]
    pins["latch"] = found["comparator"]["latch"]
    return pins


def net_loads(pins):
    """Pin and wiring capacitance on every buffered net but the second inverter's input, in fF."""
    sample = 2 * sum(pins["sample"][group] for group in GROUPS) + 2 * pins["sample"]["dummy"]
    loads = {"sample_drive": sample, "sample_top_drive": 2 * pins["sample_top"], "latch_drive": pins["latch"]}
    for bit in BITS:
        loads[f"bit_p[{bit}]"] = pins["bit"][BIT_GROUPS[bit]]
        loads[f"bit_n[{bit}]"] = pins["bit"][BIT_GROUPS[bit]]
    return {net: {"pins": pin, "wire": wire_fF(net), "total": pin + wire_fF(net)} for net, pin in loads.items()}


def size_pairs(loads, unit_fF):
    """Each pair's second inverter for its load at STAGE_FANOUT, then the first for that inverter
    and, on a bit, the complement's own load."""
    sizes, fanouts = {}, {}
    for source in INPUTS:
        first_net, second_net = outputs(source)
        second = stage(stage_width(loads[second_net]["total"], unit_fF))
        first_load = input_fF(second, unit_fF) + (loads[first_net]["total"] if first_net in loads else 0.0)
        first = stage(stage_width(first_load, unit_fF))
        sizes[source] = {"first_n": first["n"], "first_p": first["p"], "second_n": second["n"], "second_p": second["p"]}
        fanouts[source] = {"first": first_load / input_fF(first, unit_fF),
                           "second": loads[second_net]["total"] / input_fF(second, unit_fF)}
    check_fanouts(fanouts)
    return sizes, fanouts


def check_fanouts(fanouts):
    """Refuse a stage whose fanout after rounding lies outside FANOUT_RANGE."""
    low, high = FANOUT_RANGE
    outside = [f"{source} {stage} {value:.3f}" for source, values in fanouts.items() for stage, value in values.items()
               if not low <= value <= high]
    if outside:
        raise ValueError(f"stage fanouts outside {low} to {high}: {', '.join(outside)}")


# delay of the pairs in the core

def schematic(sizes, folder, log=print):
    """The schematic netlist of the buffers at `sizes`, drawn and netlisted in `folder`.

    It must agree with the circuit table, since the committed schematic is drawn the same way.
    """
    cell = buffers({NAME: sizes})
    generate_buffers(folder, {NAME: sizes})
    path = netlist(folder, folder, log=lambda text: None, cell=NAME)
    problems = check_netlist(path, [cell])
    if problems:
        raise RuntimeError(f"the buffers schematic disagrees with its table: {'; '.join(problems)}")
    log(f"netlisted the buffers schematic of {len(cell.elements)} devices")
    return cell, path


def delay_deck(cell, path, paths, corner, unit_fF):
    """Every pair of the schematic netlist at `path` driving its own loads: the switch cells,
    top-plate gates and comparator of their schematic netlists, with the wiring as one capacitor
    on each net."""
    vdd = corner.vdd
    lines = [f"* input buffer delay at {corner.name}", header(corner), f".include {path}"]
    lines += [f".include {paths[name]}" for name in LOAD_CELLS]
    lines += ["vdd vdd 0 {vdd}", "vref vref 0 {vref}", "vcm vcm 0 {vcm}", f"vinp inp 0 {{vcm + {COMPARATOR_OFFSET_V}}}",
              f"ibias vdd ibias {IBIAS_A}"]

    # sources on the inputs
    for source in INPUTS:
        edges = CONTROL_EDGES_NS if source in CONTROLS else BIT_EDGES_NS
        lines.append(f"vin_{plain(source)} in_{plain(source)} 0 {toggles(edges, vdd, EDGE_NS)}")
    pins = [f"in_{plain(port)}" if port in INPUTS else plain(port) for port in cell.ports[:-2]]
    lines.append(f"xbuffers {' '.join(pins)} vdd 0 {NAME}")

    # loads
    plates = plate_loads(unit_fF)
    for bit in BITS:
        group = cell_name(BIT_GROUPS[bit])
        for side in "pn":
            net = plain(f"bit_{side}[{bit}]")
            lines += [f"xswitch_{side}{bit} vcm {net} sample_drive plate_{side}{bit} vref vdd 0 {group}",
                      f"cplate_{side}{bit} plate_{side}{bit} 0 {plates[group]}f"]
    for side in "pn":
        lines += [f"xdummy_{side} vcm sample_drive dummy_{side} vdd 0 dac_switch_dummy",
                  f"cdummy_{side} dummy_{side} 0 {plates['dac_switch_dummy']}f",
                  f"xtop_{side} top_{side} vcm sample_top_drive vdd 0 top_switch",
                  f"ctop_{side} top_{side} 0 {plates['top_switch']}f"]
    lines.append("xcomparator inp vcm latch_drive ibias outp outn vdd 0 comparator")
    for port in cell.ports[len(INPUTS):-2]:
        lines.append(f"cwire_{plain(port)} {plain(port)} 0 {wire_fF(port)}f")

    # delays of both edges, input to output at half the supply, saving only the nets measured
    saved, measures, printed = [], [], []
    for source in INPUTS:
        edges = CONTROL_EDGES_NS if source in CONTROLS else BIT_EDGES_NS
        saved += [f"in_{plain(source)}", f"vin_{plain(source)}#branch"]
        for net, inverting in zip(outputs(source), (True, False)):
            probe = plain(net) if net in cell.ports else f"xbuffers.{plain(net)}"
            saved.append(probe)
            for edge in ("rise", "fall"):
                trigger = {"rise": "fall", "fall": "rise"}[edge] if inverting else edge
                name = f"t_{plain(net)}_{edge}"
                measures.append(f"meas tran {name} trig v(in_{plain(source)}) val={vdd / 2} {trigger}=1 "
                                f"targ v({probe}) val={vdd / 2} {edge}=1")
                printed.append(name)
        name = f"q_{plain(source)}"
        measures += [f"meas tran {name}_rise integ i(vin_{plain(source)}) from={edges[0] - 0.1}n to={edges[1] - 0.1}n",
                     f"meas tran {name}_fall integ i(vin_{plain(source)}) from={edges[1] - 0.1}n to={edges[1] + 4.9}n"]
        printed += [f"{name}_rise", f"{name}_fall"]
    lines += [".control", "save " + " ".join(saved), f"tran 5p {DELAY_STOP_NS}n"] + measures
    for index in range(0, len(printed), 8):
        lines.append("print " + " ".join(printed[index:index + 8]))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure_delays(cell, path, paths, unit_fF, corners=DELAY_CORNERS):
    """Input to output delays in ns, by corner and net, and the input capacitance in fF."""

    def measure(name):
        corner = CORNERS[name]
        values = run(delay_deck(cell, path, paths, corner, unit_fF))
        delays, inputs = {}, {}
        for source in INPUTS:
            for net in outputs(source):
                try:
                    delays[net] = {edge: values[f"t_{plain(net)}_{edge}"] * 1e9 for edge in ("rise", "fall")}
                except KeyError as error:
                    raise RuntimeError(f"the delay run at {name} printed no {error}") from None
            inputs[source] = charge_capacitance(values, plain(source), corner.vdd)
        return delays, inputs

    with ThreadPoolExecutor(2) as pool:
        return dict(zip(corners, pool.map(measure, corners)))


def slowest(delays, budget=BUFFER_ALLOWANCE_NS):
    """The net and edge of the largest delay and that delay, refused when over `budget` ns."""
    if not delays:
        raise ValueError("no delays to judge")
    net, edge = max(((net, edge) for net, values in delays.items() for edge in values),
                    key=lambda key: delays[key[0]][key[1]])
    worst = delays[net][edge]
    if not worst <= budget:
        raise RuntimeError(f"the buffer on {net} takes {worst:.3f} ns on its {edge} edge, over the {budget} ns "
                           f"that the switch sizing leaves")
    return net, edge, worst


def size_buffers(unit_fF, log=print):
    """Buffer sizes and the figures behind them; unit_fF is the MIM unit at nominal capacitance."""
    with tempfile.TemporaryDirectory(prefix="buffer-loads-") as scratch:
        paths = netlist_loads(Path(scratch), log)
        pins, unit = measure_pins(paths, unit_fF, log)
        loads = net_loads(pins)
        sizes, fanouts = size_pairs(loads, unit)
        cell, path = schematic(sizes, Path(scratch) / NAME, log)
        measured = measure_delays(cell, path, paths, unit_fF)

    # print each pair, then hold the slowest against the budget
    for source in INPUTS:
        widths = " ".join(f"{stage} {total_width(sizes[source][f'{stage}_n']):.2f}/{total_width(sizes[source][f'{stage}_p']):.2f}"
                          for stage in ("first", "second"))
        delays = ", ".join(f"{net} " + "/".join(f"{measured[name][0][net][edge]:.3f}" for name in DELAY_CORNERS
                                                for edge in ("rise", "fall"))
                           for net in outputs(source))
        log(f"{source}: {widths} um, fanouts {fanouts[source]['first']:.2f} and {fanouts[source]['second']:.2f}, "
            f"input {measured[LOAD_CORNER][1][source]:.2f} fF, delays (rise/fall at {' and '.join(DELAY_CORNERS)}) {delays} ns")
    net, edge, worst = slowest(measured[CHECKED_CORNER][0])
    log(f"slowest at {CHECKED_CORNER}: {net} {edge} {worst:.3f} ns against {BUFFER_ALLOWANCE_NS} ns")

    figures = {
        "pin_fF": {"sample": {group: round(value, 3) for group, value in pins["sample"].items()},
                   "bit": {group: round(value, 3) for group, value in pins["bit"].items()},
                   "sample_top": round(pins["sample_top"], 3), "latch": round(pins["latch"], 3)},
        "unit_inverter_fF_per_um": round(unit, 4),
        "load_fF": {net: {key: round(value, 3) for key, value in values.items()} for net, values in loads.items()},
        "fanout": {source: {key: round(value, 3) for key, value in values.items()} for source, values in fanouts.items()},
        "input_fF": {source: round(value, 3) for source, value in measured[LOAD_CORNER][1].items()},
        "delay_ns": {name: {net: {edge: round(value, 4) for edge, value in values.items()}
                            for net, values in measured[name][0].items()} for name in DELAY_CORNERS},
        "slowest": {"corner": CHECKED_CORNER, "net": net, "edge": edge, "ns": round(worst, 4)},
        "rules": {
            "loads": f"pin capacitance from the charge of a {EDGE_NS} ns edge on the schematic netlists at "
                     f"{LOAD_CORNER}, the larger edge, plus {WIRE_FF_PER_UM} fF/um of wiring",
            "wire_um": WIRE_UM,
            "stage_fanout": STAGE_FANOUT,
            "p_ratio": P_RATIO,
            "budget_ns": BUFFER_ALLOWANCE_NS,
        },
    }
    return sizes, figures
