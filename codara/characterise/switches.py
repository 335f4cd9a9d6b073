"""DAC and top-plate switch characterisation"""

import argparse
import datetime
import math
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from codara import ROOT
from codara.blocks.circuit import load_sizing
from codara.blocks.switches import GROUPS, cell_name
from codara.sizing.switches import (SETTLE_LSB, TOP_PLATE_UNITS, TOP_STEP_FRACTION, TOP_TRACK_NS,
                                    TRACK_TAU_NS)
from codara.characterise.crossings import spec_limit
from codara.spice import CORNERS, CROSSINGS, figures, header, pwl, run, toggles

EXTRACTED = ROOT / "build" / "extracted"
SCHEMATIC = ROOT / "build" / "netlists"
RUNS = ROOT / "build" / "characterise" / "switches"
REPORT = ROOT / "doc" / "switch_characterisation.md"
COMMAND = "python3 -m codara.characterise.switches"

DUMMY = "dac_switch_dummy"
TOP = "top_switch"
CELLS = tuple(cell_name(group) for group in GROUPS) + (DUMMY, TOP)
STUDY_CORNERS = ("tt", "ss_hot", "ff_cold", "sf_hot", "fs_hot", "sf_cold", "fs_cold")
WORKERS = 2
# A 10 ps limit on the time step keeps the gaps within 1 ps of a 2 ps run, at half the cost of 5 ps
TRAN_STEP = "10p"

# A gate 0.35 V from its source rail passes at most 2.3 % of its full-drive conductance (1 um with
# 50 mV across) at every corner of the study: pfet_01v8 at fs_hot, nfet_01v8_lvt 0.2 % and
# nfet_01v8 0.03 %. A path is therefore off while its gate stays inside that level and conducts
# from the moment the gate passes it. The input gate is judged against the rail that is worst for
# it, vss for its NMOS and vdd for its PMOS, so the definition holds at every input level.
GATE_LEVEL_V = 0.35

# conversion sequence at 2 MS/s, in ns
EDGE_NS = 0.1
PROBE_EDGE_NS = 0.01
CONVERSION_NS = 500.0
SAMPLE_TOP_RISE_NS, SAMPLE_TOP_FALL_NS = 0.0, 109.0
SAMPLE_RISE_NS, SAMPLE_FALL_NS = 5.0, 114.0
FIRST_LATCH_FALL_NS = 146.0
CYCLE_NS = 32.0
REGISTER_NS = 1.5
INPUT_SWAP_NS = 300.0

# bit edges of the two conversions: up and down in the first, then high through reset,
# low from the first trial of the second conversion
BIT_RISE_NS = FIRST_LATCH_FALL_NS + REGISTER_NS
BIT_FALL_NS = BIT_RISE_NS + CYCLE_NS
BIT_HIGH_NS = BIT_FALL_NS + CYCLE_NS
BIT_LOW_NS = CONVERSION_NS + BIT_RISE_NS

# input gate time constant, a small step at each of eleven levels with the gate on
TAU_LEVELS = 11
TAU_STEP_V = 0.02
TAU_START_NS = 2 * CONVERSION_NS + 20.0
TAU_SETTLE_NS = 30.0
TAU_WINDOW_NS = 20.0
# The plate must drift by less than 1 % of the step over the last 5 ns before and after each step.
# It is measured against its own levels, because leakage leaves it a little off the input.
TAU_RESIDUAL = 0.01
DRIFT_NS = 5.0
TOP_TAU_START_NS = 2 * CONVERSION_NS + 100.0
TOP_TAU_WINDOW_NS = 100.0

# ground and vref path time constants from the tail of a bit edge, between 50 mV and 5 mV
# from the rail, where the channel sees the 50 mV at which the sizing measured its resistance
TAIL_V = (0.05, 0.005)

# A rising bit draws at least C_group vref, with the plate's junction and wiring charge on top.
# Less than that means the plate did not reach vref or the charge was not all counted.
RISE_CHARGE_LEAST = 1.0
# A falling bit should draw nothing from vref while its edge passes. Over all 22 DAC cells,
# each bit falling at most twice in a conversion, the charge in the edge window must stay under
# a hundredth of the core current row at 2 MS/s. Beyond the window vref only feeds the off
# vref PMOS's leakage, which is printed apart.
CROWBAR_WINDOW_NS = 2.0
CROWBAR_SHARE = 0.01
SAMPLE_RATE_HZ = 2e6
FALLS_PER_CONVERSION = 2 * 22
CORE_CURRENT_UA = spec_limit("core_current")
CROWBAR_LIMIT_FC = CROWBAR_SHARE * CORE_CURRENT_UA * 1e-6 / (SAMPLE_RATE_HZ * FALLS_PER_CONVERSION) * 1e15
LEAKAGE_AT_NS = 1.0
TOP_TAU_BOUND_NS = TOP_TRACK_NS / math.log(TOP_STEP_FRACTION * 1024 / SETTLE_LSB)


class BenchError(RuntimeError):
    pass


# paths of a cell: gate net, device type and the sense in which it conducts
PATHS = {"gate_n": ("sample_n", "n"), "gate_p": ("sample_p", "p"),
         "ground": ("ground_on", "n"), "reference": ("reference_b", "p")}
INPUT_GATE = ("gate_n", "gate_p")
# the device of each path by its model and the terminal it joins to the plate, which finds the
# gate net in a drawn or an extracted netlist whatever the net is called
DEVICES = {"gate_n": ("nfet_01v8_lvt", "in"), "gate_p": ("pfet_01v8", "in"),
           "ground": ("nfet_01v8", "vss"), "reference": ("pfet_01v8", "vref")}


@dataclass(frozen=True)
class Edge:
    name: str
    at_ns: float
    opening: tuple
    closing: tuple


DAC_EDGES = (
    Edge("sample_fall_bit0", SAMPLE_FALL_NS, INPUT_GATE, ("ground",)),
    Edge("bit_rise", BIT_RISE_NS, ("ground",), ("reference",)),
    Edge("bit_fall", BIT_FALL_NS, ("reference",), ("ground",)),
    Edge("sample_rise_bit1", CONVERSION_NS + SAMPLE_RISE_NS, ("reference",), INPUT_GATE),
    Edge("sample_fall_bit1", CONVERSION_NS + SAMPLE_FALL_NS, INPUT_GATE, ("reference",)),
    Edge("sample_rise_bit0", 2 * CONVERSION_NS + SAMPLE_RISE_NS, ("ground",), INPUT_GATE),
)
DUMMY_EDGES = (
    Edge("sample_fall_bit0", SAMPLE_FALL_NS, INPUT_GATE, ("ground",)),
    Edge("sample_rise_bit0", CONVERSION_NS + SAMPLE_RISE_NS, ("ground",), INPUT_GATE),
)


def kind(cell):
    return "top" if cell == TOP else "dummy" if cell == DUMMY else "dac"


def group(cell):
    return "dummy" if cell == DUMMY else cell.removeprefix("dac_switch_")


def units(cell):
    if cell == TOP:
        return TOP_PLATE_UNITS
    return 1 if cell == DUMMY else GROUPS[group(cell)]


def capacitance_fF(cell, corner, sizing=None):
    """The plate's capacitance: the group's units of the MIM unit at the corner's capacitance."""
    unit = (sizing or load_sizing())["cdac_figures"]["unit_fF"][corner.cap]
    return units(cell) * unit


def lsb_v(corner):
    return 2 * corner.params["vref"] / 1024


def edges(cell):
    return {"dac": DAC_EDGES, "dummy": DUMMY_EDGES, "top": ()}[kind(cell)]


def paths(cell):
    return {"dac": tuple(PATHS), "dummy": ("gate_n", "gate_p", "ground"), "top": ()}[kind(cell)]


# deck

def tau_levels(vdd, count=TAU_LEVELS, step=TAU_STEP_V):
    """(low, high) of the small step at each level from 0 to vdd."""
    levels = []
    for index in range(count):
        low = min(max(0.0, index / (count - 1) * vdd - step / 2), vdd - step)
        levels.append((round(low, 6), round(low + step, 6)))
    return levels


def tau_step_ns(index):
    return TAU_START_NS + index * (TAU_SETTLE_NS + TAU_WINDOW_NS) + TAU_SETTLE_NS


def cards(text, cell):
    """The device cards of one subcircuit, continuation lines joined, as lists of words."""
    found = re.search(rf"^\.subckt\s+{cell}\s.*?$(.*?)^\.ends\b", text, re.M | re.S | re.I)
    if not found:
        raise BenchError(f"no subcircuit {cell} in the netlist")
    joined = re.sub(r"\n\+", " ", found[1])
    return [line.split() for line in joined.splitlines() if line[:1].lower() == "x"]


def gate_nets(text, cell):
    """The gate net of every path of a cell, from the devices between the plate and the path's
    terminal; every such device must share one gate."""
    devices = cards(text, cell)
    nets = {}
    for path in paths(cell):
        model, terminal = DEVICES[path]
        gates = {card[2].lower() for card in devices if len(card) > 5
                 and card[5].lower().rsplit("__", 1)[-1] == model
                 and {card[1].lower(), card[3].lower()} == {"plate", terminal}}
        if len(gates) != 1:
            raise BenchError(f"{cell} has {len(gates)} gate nets on its {model} devices from plate to {terminal}")
        nets[path] = gates.pop()
    return nets


def conduction_level(path, corner):
    """The gate level at which a path starts to conduct, and the crossing that turns it on."""
    rail = corner.params["vdd"] if path != "reference" else corner.params["vref"]
    polarity = PATHS[path][1]
    return (GATE_LEVEL_V, "rise") if polarity == "n" else (round(rail - GATE_LEVEL_V, 6), "fall")


def crossing(path, corner, nets, turning_on, after_ns):
    net = nets[path]
    level, sense = conduction_level(path, corner)
    if not turning_on:
        sense = "fall" if sense == "rise" else "rise"
    return f"when v(xcell.{net})={level} {sense}=1 td={after_ns:.4f}n"


def conducting(path, corner, nets):
    """A 1-or-0 vector expression: the path conducts."""
    net = nets[path]
    level, sense = conduction_level(path, corner)
    return f"(v(xcell.{net}) {'gt' if sense == 'rise' else 'lt'} {level})"


class Deck:
    def __init__(self, title):
        self.lines = [title]
        self.measures = []
        self.printed = []

    def measure(self, name, expression, scale, offset=0.0):
        """One meas and the figure it gives: (result + offset) * scale."""
        self.measures.append(f"meas tran m_{name} {expression}")
        self.measures.append(f"let {name} = (m_{name} + {offset!r}) * {scale!r}")
        self.printed.append(name)

    def small_step(self, name, node, step_ns, window_ns, lag=None, scale=1.0):
        """Time from the middle of a small step at step_ns to 63.2 % of the node's own move, the
        node's drift before and after, and optionally the lag it leaves before the step."""
        end = step_ns + window_ns
        for label, at in (("start", step_ns), ("early", step_ns - DRIFT_NS), ("end", end), ("late", end - DRIFT_NS)):
            self.measures.append(f"meas tran m_{label}_{name} find v({node}) at={at:.4f}n")
        self.measures += [
            f"let target_{name} = m_start_{name} + 0.632 * (m_end_{name} - m_start_{name})",
            f"meas tran m_cross_{name} when v({node})=$&target_{name} rise=1 td={step_ns:.4f}n",
            f"let tau_{name}_ns = (m_cross_{name} - {(step_ns + PROBE_EDGE_NS / 2) * 1e-9!r}) * 1e9",
            f"let before_{name}_mv = (m_start_{name} - m_early_{name}) * 1e3",
            f"let after_{name}_mv = (m_end_{name} - m_late_{name}) * 1e3",
        ]
        self.printed += [f"tau_{name}_ns", f"before_{name}_mv", f"after_{name}_mv"]
        if lag:
            self.measure(f"offset_{name}_lsb", f"find {lag} at={step_ns:.4f}n", scale)

    def derived(self, name, expression):
        self.measures.append(f"let {name} = {expression}")
        self.printed.append(name)

    def text(self, stop_ns):
        control = [".control", f"tran {TRAN_STEP} {stop_ns:.4f}n", "set numdgt=12", *self.measures]
        control += [f"print {name}" for name in self.printed]
        control += [".endc", ".end"]
        return "\n".join(self.lines + control) + "\n"


def dac_deck(cell, corner, netlist, sizing=None):
    """Two conversions and the input gate's staircase on one DAC switch cell."""
    vdd, vref = corner.params["vdd"], corner.params["vref"]
    capacitance = capacitance_fF(cell, corner, sizing)
    deck = Deck(f"* switch bench: {cell} at {corner.name}")
    dummy = kind(cell) == "dummy"
    text = Path(netlist).read_text()
    nets = gate_nets(text, cell)

    # drive sample through three tracks, the bit through both conversions, the input at vref then 0
    sample_edges = [SAMPLE_RISE_NS, SAMPLE_FALL_NS, CONVERSION_NS + SAMPLE_RISE_NS, CONVERSION_NS + SAMPLE_FALL_NS,
                    2 * CONVERSION_NS + SAMPLE_RISE_NS]
    levels = tau_levels(vdd)
    inputs = [(0.0, vref), (INPUT_SWAP_NS, vref), (INPUT_SWAP_NS + EDGE_NS, 0.0)]
    for index, (low, high) in enumerate(levels):
        start = tau_step_ns(index) - TAU_SETTLE_NS
        inputs += [(start, inputs[-1][1]), (start + EDGE_NS, low), (tau_step_ns(index), low),
                   (tau_step_ns(index) + PROBE_EDGE_NS, high)]
    stop = tau_step_ns(len(levels) - 1) + TAU_WINDOW_NS + 1.0
    deck.lines += [
        header(corner),
        text,
        f"vdd vdd 0 {vdd}",
        f"vsample sample 0 {toggles(sample_edges, vdd)}",
        f"vin in 0 {pwl(inputs)}",
        f"cplate plate 0 {capacitance:.4f}f",
    ]
    if dummy:
        deck.lines.append(f"xcell in sample plate vdd 0 {cell}")
    else:
        deck.lines += [f"vref vref 0 {vref}",
                       f"vbit bit 0 {toggles([BIT_RISE_NS, BIT_FALL_NS, BIT_HIGH_NS, BIT_LOW_NS], vdd)}",
                       f"xcell in bit sample plate vref vdd 0 {cell}"]

    # time every gate that opens or closes at an edge, from the edge
    for edge in edges(cell):
        for path in edge.opening:
            deck.measure(f"t_{edge.name}_{path}_off", crossing(path, corner, nets, False, edge.at_ns), 1e9,
                         -edge.at_ns * 1e-9)
        for path in edge.closing:
            deck.measure(f"t_{edge.name}_{path}_on", crossing(path, corner, nets, True, edge.at_ns), 1e9,
                         -edge.at_ns * 1e-9)

    # integrate the time during which two paths conduct at once
    names = paths(cell)
    flags = {"gate": f"({conducting('gate_n', corner, nets)} or {conducting('gate_p', corner, nets)})"}
    flags.update({path: conducting(path, corner, nets) for path in names if path not in INPUT_GATE})
    keys = list(flags)
    pairs = " + ".join(f"{flags[a]} * {flags[b]}" for index, a in enumerate(keys) for b in keys[index + 1:])
    deck.measures.append(f"let overlap = {pairs}")
    deck.measure("overlap_ns", f"integ overlap from=0 to={stop:.4f}n", 1e9)

    # read the track error after a full-scale step, and after the reverse step where the cell holds vref
    lsb = lsb_v(corner)
    deck.measures.append("let lag = v(in) - v(plate)")
    deck.measure("track_up_lsb", f"find lag at={SAMPLE_TOP_FALL_NS:.4f}n", 1 / lsb)
    if not dummy:
        deck.measure("track_down_lsb", f"find lag at={CONVERSION_NS + SAMPLE_TOP_FALL_NS:.4f}n", 1 / lsb)

        # integrate the charge from vref while the bit rises and while it falls
        deck.measure("charge_rise_fc", f"integ i(vref) from={BIT_RISE_NS:.4f}n to={BIT_FALL_NS:.4f}n", -1e15)
        deck.measure("charge_fall_fc", f"integ i(vref) from={BIT_FALL_NS:.4f}n to={BIT_FALL_NS + CROWBAR_WINDOW_NS:.4f}n",
                     -1e15)
        deck.measure("leakage_ua", f"find i(vref) at={BIT_HIGH_NS - LEAKAGE_AT_NS:.4f}n", -1e6)
        deck.derived("charge_full_fc", f"{capacitance * vref:.6g}")

        # time the tails of the bit edges for the path time constants
        far, near = TAIL_V
        deck.measure("t_reference_far", f"when v(plate)={vref - far:.6g} rise=1 td={BIT_RISE_NS:.4f}n", 1e9)
        deck.measure("t_reference_near", f"when v(plate)={vref - near:.6g} rise=1 td={BIT_RISE_NS:.4f}n", 1e9)
        deck.measure("t_ground_far", f"when v(plate)={far:.6g} fall=1 td={BIT_FALL_NS:.4f}n", 1e9)
        deck.measure("t_ground_near", f"when v(plate)={near:.6g} fall=1 td={BIT_FALL_NS:.4f}n", 1e9)

    # step the input at every level with the gate on
    for index in range(len(levels)):
        deck.small_step(f"level{index}", "plate", tau_step_ns(index), TAU_WINDOW_NS, "lag", 1 / lsb)
    return deck.text(stop)


def top_deck(corner, netlist, sizing=None):
    """The top-plate gate: a step of 0.45 vref up at the first track and down at the second,
    then a small step of vcm."""
    vdd, vref, vcm = corner.params["vdd"], corner.params["vref"], corner.params["vcm"]
    capacitance = capacitance_fF(TOP, corner, sizing)
    deck = Deck(f"* switch bench: {TOP} at {corner.name}")
    kick = TOP_STEP_FRACTION * vref
    low, high = vcm - TAU_STEP_V / 2, vcm + TAU_STEP_V / 2
    step = TOP_TAU_START_NS
    stop = step + TOP_TAU_WINDOW_NS + 1.0
    hold = [(0.0, vcm), (2 * CONVERSION_NS, vcm), (2 * CONVERSION_NS + EDGE_NS, low), (step, low),
            (step + PROBE_EDGE_NS, high)]
    kicks = [(0.0, 0.0), (SAMPLE_RISE_NS, 0.0), (SAMPLE_RISE_NS + EDGE_NS, kick),
             (CONVERSION_NS + SAMPLE_RISE_NS, kick), (CONVERSION_NS + SAMPLE_RISE_NS + EDGE_NS, 0.0)]
    sample_top = [SAMPLE_TOP_RISE_NS, SAMPLE_TOP_FALL_NS, CONVERSION_NS + SAMPLE_TOP_RISE_NS,
                  CONVERSION_NS + SAMPLE_TOP_FALL_NS, 2 * CONVERSION_NS + SAMPLE_TOP_RISE_NS]
    deck.lines += [
        header(corner),
        Path(netlist).read_text(),
        f"vdd vdd 0 {vdd}",
        f"vhold hold 0 {pwl(hold)}",
        f"vsample_top sample_top 0 {toggles(sample_top, vdd)}",
        f"vkick kick 0 {pwl(kicks)}",
        f"xcell top hold sample_top vdd 0 {TOP}",
        f"ctop top kick {capacitance:.4f}f",
        f".ic v(top)={vcm}",
    ]

    # read the track error at the fall of sample_top after each step
    lsb = lsb_v(corner)
    deck.measures.append("let lag = v(hold) - v(top)")
    deck.measure("track_up_lsb", f"find lag at={SAMPLE_TOP_FALL_NS:.4f}n", 1 / lsb)
    deck.measure("track_down_lsb", f"find lag at={CONVERSION_NS + SAMPLE_TOP_FALL_NS:.4f}n", 1 / lsb)

    # step the hold level at vcm
    deck.small_step("vcm", "top", step, TOP_TAU_WINDOW_NS)
    return deck.text(stop)


def deck(cell, corner, netlist, sizing=None):
    return top_deck(corner, netlist, sizing) if cell == TOP else dac_deck(cell, corner, netlist, sizing)


# figures from the printed values

def expected(cell):
    """Every name the deck of a cell prints."""
    names = []
    for edge in edges(cell):
        names += [f"t_{edge.name}_{path}_off" for path in edge.opening]
        names += [f"t_{edge.name}_{path}_on" for path in edge.closing]
    if kind(cell) == "top":
        return ["track_up_lsb", "track_down_lsb", "tau_vcm_ns", "before_vcm_mv", "after_vcm_mv"]
    names += ["overlap_ns", "track_up_lsb"]
    if kind(cell) == "dac":
        names += ["track_down_lsb", "charge_rise_fc", "charge_fall_fc", "charge_full_fc", "leakage_ua",
                  "t_reference_far", "t_reference_near", "t_ground_far", "t_ground_near"]
    for index in range(TAU_LEVELS):
        names += [f"tau_level{index}_ns", f"before_level{index}_mv", f"after_level{index}_mv",
                  f"offset_level{index}_lsb"]
    return names


def require(values, names):
    """The printed values of names, each present and finite."""
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"the run printed no {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(values[name])]
    if bad:
        raise BenchError(f"the run printed no finite {', '.join(bad)}")
    return {name: values[name] for name in names}


def parse(text, cell):
    """The printed values of one cell's deck from an ngspice log; a garbled number fails."""
    try:
        values = figures(text)
    except ValueError as error:
        raise BenchError(f"garbled figure in the log: {error}") from None
    return require(values, expected(cell))


def latest(times):
    """The last of the crossing times, at which every one of the devices has turned off."""
    if not times:
        raise BenchError("no crossing to pick from")
    return max(times)


def earliest(times):
    """The first of the crossing times, at which one of the devices starts to conduct."""
    if not times:
        raise BenchError("no crossing to pick from")
    return min(times)


def worst_level(values, key=lambda value: value):
    """(index, value) with the greatest key over the input levels."""
    if not values:
        raise BenchError("no input level was measured")
    index = max(range(len(values)), key=lambda each: key(values[each]))
    return index, values[index]


def settled(values, names, step_mv):
    """Fail when the node was still moving before or after a small step."""
    late = {name: values[name] for name in names if abs(values[name]) > TAU_RESIDUAL * step_mv}
    if late:
        raise BenchError("the probe steps had not settled: " + ", ".join(f"{name} {value:.3f} mV"
                                                                         for name, value in late.items()))


def derive(cell, corner, values):
    """The bench figures of one run from its printed values."""
    values = require(values, expected(cell))
    step_mv = TAU_STEP_V * 1e3
    result = {}
    if kind(cell) == "top":
        settled(values, ("before_vcm_mv", "after_vcm_mv"), step_mv)
        return {"track_up_lsb": values["track_up_lsb"], "track_down_lsb": values["track_down_lsb"],
                "top_tau_ns": values["tau_vcm_ns"]}
    for edge in edges(cell):
        off = latest([values[f"t_{edge.name}_{path}_off"] for path in edge.opening])
        on = earliest([values[f"t_{edge.name}_{path}_on"] for path in edge.closing])
        result[f"gap_{edge.name}_ns"] = on - off
    result["overlap_ns"] = values["overlap_ns"]
    result["track_up_lsb"] = values["track_up_lsb"]
    if kind(cell) == "dac":
        result["track_down_lsb"] = values["track_down_lsb"]
        result["crowbar_fc"] = values["charge_fall_fc"]
        result["crowbar_limit_fc"] = CROWBAR_LIMIT_FC
        result["leakage_ua"] = values["leakage_ua"]
        result["rise_charge_ratio"] = values["charge_rise_fc"] / values["charge_full_fc"]
        decade = math.log(TAIL_V[0] / TAIL_V[1])
        result["reference_tau_ns"] = (values["t_reference_near"] - values["t_reference_far"]) / decade
        result["ground_tau_ns"] = (values["t_ground_near"] - values["t_ground_far"]) / decade
    settled(values, [f"{when}_level{index}_mv" for index in range(TAU_LEVELS) for when in ("before", "after")],
            step_mv)
    index, worst = worst_level([values[f"tau_level{index}_ns"] for index in range(TAU_LEVELS)])
    result["gate_tau_ns"] = worst
    result["gate_tau_level_v"] = sum(tau_levels(corner.params["vdd"])[index]) / 2
    index, worst = worst_level([values[f"offset_level{index}_lsb"] for index in range(TAU_LEVELS)], abs)
    result["track_offset_lsb"] = worst
    result["track_offset_level_v"] = tau_levels(corner.params["vdd"])[index][0]
    return result


# bounds

@dataclass(frozen=True)
class Bound:
    rule: str
    low: float = -math.inf
    high: float = math.inf
    magnitude: bool = False
    strict: bool = False

    def holds(self, value):
        if not math.isfinite(value):
            return False
        value = abs(value) if self.magnitude else value
        if self.strict:
            return self.low < value < self.high
        return self.low <= value <= self.high

    def excess(self, value):
        """How far a value lies past the bound, in the figure's unit; infinite when not finite."""
        if not math.isfinite(value):
            return math.inf
        value = abs(value) if self.magnitude else value
        return max(self.low - value, value - self.high)


def bounds(cell, figures_):
    """The bound of every judged figure of a cell."""
    rules = {}
    if kind(cell) == "top":
        return {"track_up_lsb": Bound(f"|x| <= {SETTLE_LSB}", high=SETTLE_LSB, magnitude=True),
                "track_down_lsb": Bound(f"|x| <= {SETTLE_LSB}", high=SETTLE_LSB, magnitude=True),
                "top_tau_ns": Bound(f"<= {TOP_TAU_BOUND_NS:.2f}", high=TOP_TAU_BOUND_NS)}
    for edge in edges(cell):
        rules[f"gap_{edge.name}_ns"] = Bound("> 0", low=0.0, strict=True)
    rules["overlap_ns"] = Bound("= 0", low=0.0, high=0.0)
    rules["track_up_lsb"] = Bound(f"|x| <= {SETTLE_LSB}", high=SETTLE_LSB, magnitude=True)
    if kind(cell) == "dac":
        rules["track_down_lsb"] = Bound(f"|x| <= {SETTLE_LSB}", high=SETTLE_LSB, magnitude=True)
        limit = figures_["crowbar_limit_fc"]
        rules["crowbar_fc"] = Bound(f"<= {limit:.2f}", high=limit)
        rules["rise_charge_ratio"] = Bound(f">= {RISE_CHARGE_LEAST}", low=RISE_CHARGE_LEAST)
    rules["track_offset_lsb"] = Bound(f"|x| <= {SETTLE_LSB}", high=SETTLE_LSB, magnitude=True)
    rules["gate_tau_ns"] = Bound(f"<= {TRACK_TAU_NS}", high=TRACK_TAU_NS)
    return rules


def misses(results):
    """For every figure that misses somewhere: the runs that miss it and the (cell, corner, value)
    that lies furthest past its bound."""
    found = {}
    for (cell, corner), figures_ in results.items():
        for name, bound in bounds(cell, figures_).items():
            if name in figures_ and not bound.holds(figures_[name]):
                count, worst = found.get(name, (0, None))
                excess = bound.excess(figures_[name])
                if worst is None or excess > worst[0]:
                    worst = (excess, cell, corner, figures_[name])
                found[name] = (count + 1, worst)
    return {name: (count, worst[1:]) for name, (count, worst) in found.items()}


def judge(cell, figures_):
    """The judged figures that miss their bound, as 'name value (rule)'."""
    missed = []
    for name, bound in bounds(cell, figures_).items():
        if name not in figures_:
            raise BenchError(f"{cell} has no figure {name}")
        if not bound.holds(figures_[name]):
            missed.append(f"{name} {figures_[name]:.4g} ({bound.rule})")
    return missed


# runs

def netlist_path(folder, cell):
    path = Path(folder) / f"{cell}.spice"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    return path


def measure(cell, corner, netlist, folder, sizing=None):
    """One run: the figures of a cell at a corner, and the seconds it took."""
    begin = time.monotonic()
    values = run(deck(cell, corner, netlist, sizing), folder=folder)
    return derive(cell, corner, values), time.monotonic() - begin


def characterise(cells, corners, netlists, runs=RUNS, log=print, workers=WORKERS):
    """Figures of every cell at every corner, keyed by (cell, corner name)."""
    paths_ = {cell: netlist_path(netlists, cell) for cell in cells}
    sizing = load_sizing()
    jobs = [(cell, corner) for cell in cells for corner in corners]

    def one(job):
        cell, corner = job
        figures_, seconds = measure(cell, corner, paths_[cell], Path(runs) / f"{cell}_{corner.name}", sizing)
        log(f"switches: {cell} at {corner.name} ({seconds:.1f} s): "
            + ", ".join(f"{name} {value:.4g}" for name, value in figures_.items()))
        return figures_

    with ThreadPoolExecutor(workers) as pool:
        return {(cell, corner.name): result for (cell, corner), result in zip(jobs, pool.map(one, jobs))}


# report

TABLES = {
    "dac": (("Break-before-make", ("gap_sample_fall_bit0_ns", "gap_sample_fall_bit1_ns", "gap_sample_rise_bit0_ns",
                                   "gap_sample_rise_bit1_ns", "gap_bit_rise_ns", "gap_bit_fall_ns", "overlap_ns")),
            ("Charge, tracking and time constants", ("crowbar_fc", "crowbar_limit_fc", "leakage_ua", "rise_charge_ratio",
                                                     "track_up_lsb", "track_down_lsb", "track_offset_lsb",
                                                     "track_offset_level_v", "gate_tau_ns", "gate_tau_level_v",
                                                     "reference_tau_ns", "ground_tau_ns"))),
    "dummy": (("LSB dummy", ("gap_sample_fall_bit0_ns", "gap_sample_rise_bit0_ns", "overlap_ns", "track_up_lsb",
                             "track_offset_lsb", "track_offset_level_v", "gate_tau_ns", "gate_tau_level_v")),),
    "top": (("Top-plate gate", ("track_up_lsb", "track_down_lsb", "top_tau_ns")),),
}
HEADINGS = {
    "gap_sample_fall_bit0_ns": "sample falls, bit 0 (ns)", "gap_sample_fall_bit1_ns": "sample falls, bit 1 (ns)",
    "gap_sample_rise_bit0_ns": "sample rises, bit 0 (ns)", "gap_sample_rise_bit1_ns": "sample rises, bit 1 (ns)",
    "gap_bit_rise_ns": "bit rises (ns)", "gap_bit_fall_ns": "bit falls (ns)", "overlap_ns": "overlap (ns)",
    "crowbar_fc": "vref charge, bit falls (fC)", "crowbar_limit_fc": "its limit (fC)",
    "leakage_ua": "vref leakage, plate grounded (uA)",
    "rise_charge_ratio": "vref charge, bit rises, over C vref", "track_up_lsb": "track error, step up (LSB)",
    "track_down_lsb": "track error, step down (LSB)", "track_offset_lsb": "settled track error, worst (LSB)",
    "track_offset_level_v": "at input (V)", "gate_tau_ns": "input gate tau, worst (ns)",
    "gate_tau_level_v": "at input (V)", "reference_tau_ns": "vref path tau (ns)",
    "ground_tau_ns": "ground path tau (ns)", "top_tau_ns": "tau at vcm (ns)",
}


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        return "of unknown commit"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return result.stdout.strip() + (" with uncommitted changes" if dirty else "")


def number(value):
    if value == 0:
        return "0"
    return f"{value:.2e}" if abs(value) < 1e-3 else f"{value:.4g}"


def table(results, cells, corners, columns):
    lines = ["| cell | corner | " + " | ".join(HEADINGS[column] for column in columns) + " | missed |",
             "|---|---|" + "---|" * len(columns) + "---|"]
    for cell in cells:
        for corner in corners:
            figures_ = results[(cell, corner.name)]
            judged = bounds(cell, figures_)
            missed = [name for name in columns if name in judged and not judged[name].holds(figures_[name])]
            values = " | ".join(number(figures_[column]) for column in columns)
            lines.append(f"| {cell} | {corner.name} | {values} | {', '.join(missed) or 'none'} |")
    return lines


def report(results, cells, corners, netlists, command, seconds, workers=WORKERS):
    folder = Path(netlists).resolve()
    shown = folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder
    runs = len(cells) * len(corners)
    missing = [(cell, corner.name, row) for cell in cells for corner in corners
               for row in judge(cell, results[(cell, corner.name)])]
    budget = load_sizing()["switch_figures"]
    lines = [
        "# Switch characterisation",
        "",
        "Each DAC switch cell drives an ideal capacitor of its group's units of the MIM unit, at the "
        "capacitance setting of the corner, and goes through two conversions at 2 MS/s. In the first it "
        "samples vref onto a plate that was at ground, its bit rises at 147.5 ns, falls at 179.5 ns and rises "
        "again to stay high through reset. In the second it samples 0 V onto the plate held at vref and its bit "
        "falls at the first trial and stays low. A third track then holds the input gate on while the input "
        f"takes a {TAU_STEP_V * 1e3:g} mV step at each of {TAU_LEVELS} levels from 0 V to vdd. The LSB dummy "
        "has no bit and no vref path, so it samples vref from ground only. The top-plate gate holds a top "
        f"plate of {TOP_PLATE_UNITS} units at vcm while the plate takes a step of {TOP_STEP_FRACTION} vref at "
        f"{SAMPLE_RISE_NS:g} ns, up in the first track and down in the second.",
        "",
        f"The tables were generated by `{command}` (codara/characterise/switches.py) on "
        f"{datetime.date.today()} from a tree at commit {commit()}, on the netlists {shown}/CELL.spice, with "
        f"ngspice and the kit's models and without mismatch. The {runs} runs took {seconds / 60:.1f} minutes "
        f"on {workers} workers, and {len({(cell, corner) for cell, corner, _ in missing})} of them miss a bound.",
        "",
        "## Definitions",
        "",
        f"A path is off while its gate is within {GATE_LEVEL_V} V of its source rail, so an NMOS gate below "
        f"{GATE_LEVEL_V} V or a PMOS gate above its rail less {GATE_LEVEL_V} V, and it conducts from the moment "
        "its gate passes that level. At this level every switch device passes at most 2.3 % of its full-drive "
        "conductance at the corners of the study (pfet_01v8 at fs_hot). The input gate's NMOS is judged "
        "against vss and its PMOS against vdd, the rails that are worst for each at any input. The gate of each path is the gate net of "
        "the devices that join the plate to the path's own terminal, so the bench reads drawn and extracted "
        "netlists alike.",
        "",
        "| figure | definition | bound |",
        "|---|---|---|",
        "| break-before-make gap | from the last device of the opening path turning off to the first device "
        "of the closing path starting to conduct, positive when the path breaks first | above 0 |",
        "| overlap | time over the whole run during which two paths conduct at once | 0 |",
        f"| vref charge, bit falls | charge drawn from vref in the {CROWBAR_WINDOW_NS:g} ns after the falling bit "
        f"edge, while the plate discharges to ground | {CROWBAR_LIMIT_FC:.1f} fC |",
        f"| vref leakage | current from vref {LEAKAGE_AT_NS:g} ns before the next bit edge, with the plate at "
        "ground | not judged here |",
        "| vref charge, bit rises | charge drawn from vref from the rising bit edge to the next edge, over "
        f"C_group vref | at least {RISE_CHARGE_LEAST:g} |",
        f"| track error | input less plate at {SAMPLE_TOP_FALL_NS:g} ns after a full-scale step, in LSB of "
        f"2 vref / 1024 | {SETTLE_LSB} LSB either way |",
        "| settled track error | input less plate just before each small step, worst over the levels | "
        f"{SETTLE_LSB} LSB either way |",
        "| input gate tau | time from the middle of each small step to 63.2 % of the plate's own move, worst "
        f"over the levels | {TRACK_TAU_NS} ns |",
        "| vref and ground path tau | from the tails of the bit edges, between 50 mV and 5 mV from the rail | "
        f"not judged here (budget {budget['tau_msb_ns']} ns for the MSB array, {budget['tau_lsb_ns']} ns for the "
        "LSB array) |",
        f"| top-plate gate tau | as the input gate's, at vcm | {TOP_TAU_BOUND_NS:.2f} ns, which settles the "
        f"step to {SETTLE_LSB} LSB in {TOP_TRACK_NS:g} ns |",
        "",
        f"The crowbar limit keeps the charge that 22 cells draw from vref at two falling bits each in a "
        f"conversion under {CROWBAR_SHARE:.0%} of the core current row ({CORE_CURRENT_UA:g} uA) at 2 MS/s. "
        "Coupling from the falling plate into the vref wiring counts in it too. A negative charge means that vref took back the charge of the vref "
        "device's gate overlap. The gaps are measured with a 10 ps limit on the time step, and a 2 ps limit "
        "moves them by less than 1 ps.",
        "",
    ]
    for kind_ in ("dac", "dummy", "top"):
        chosen = [cell for cell in cells if kind(cell) == kind_]
        if not chosen:
            continue
        for title, columns in TABLES[kind_]:
            lines += [f"## {title}", "", *table(results, chosen, corners, columns), ""]
    lines += ["## Misses", ""]
    summary = misses(results)
    if summary:
        lines += ["| figure | runs that miss | furthest past the bound | cell | corner |", "|---|---|---|---|---|"]
        for name, (count, (cell, corner, value)) in summary.items():
            lines.append(f"| {name} | {count} of {runs} | {number(value)} | {cell} | {corner} |")
    else:
        lines.append("Every figure meets its bound.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--netlists", default=str(EXTRACTED), help="folder of CELL.spice netlists")
    parser.add_argument("--cells", nargs="*", default=list(CELLS))
    parser.add_argument("--corners", nargs="*", default=list(STUDY_CORNERS))
    parser.add_argument("--report", default=str(REPORT))
    parser.add_argument("--workers", type=int, default=WORKERS, help="ngspice runs at once, one thread each")
    parser.add_argument("--list-cells", action="store_true", help="print the switch cell names and stop")
    args = parser.parse_args(argv)
    if args.list_cells:
        print(" ".join(CELLS))
        return 0
    every = {**CORNERS, **CROSSINGS}
    unknown = [name for name in args.cells if name not in CELLS] + [name for name in args.corners if name not in every]
    if unknown:
        parser.error(f"unknown cell or corner: {', '.join(unknown)}")
    corners = [every[name] for name in args.corners]
    begin = time.monotonic()
    try:
        results = characterise(args.cells, corners, args.netlists, workers=args.workers)
    except FileNotFoundError as error:
        print(f"switches: {error}; the extracted cells come from signoff extract (make characterise)")
        return 1
    seconds = time.monotonic() - begin
    command = " ".join([COMMAND, *(argv if argv is not None else sys.argv[1:])])
    Path(args.report).write_text(report(results, args.cells, corners, args.netlists, command, seconds, args.workers))
    print(f"switches: wrote {args.report} after {seconds:.0f} s")
    missed = {key: judge(key[0], figures_) for key, figures_ in results.items()}
    for (cell, corner), rows in missed.items():
        if rows:
            print(f"switches: {cell} at {corner} misses {', '.join(rows)}")
    return 1 if any(missed.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
