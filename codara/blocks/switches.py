"""DAC and top-plate switch circuit tables"""

from codara.blocks.circuit import Subcircuit, expand, load_sizing

DAC_PORTS = ("in", "bit", "sample", "plate", "vref", "vdd", "vss")
DUMMY_PORTS = ("in", "sample", "plate", "vdd", "vss")
TOP_PORTS = ("top", "vcm", "sample_top", "vdd", "vss")
TG_PORTS = ("a", "b", "on", "on_b", "vdd", "vss")

# switch groups of one side, bit by bit, with the units of their capacitor
GROUPS = {f"msb{units}": units for units in (16, 8, 4, 2, 1)}
GROUPS.update({f"lsb{units}": units for units in (16, 8, 4, 2, 1)})
# gate inputs, named as on a standard cell so that no device name ends in a unit number
PINS = "abc"
BIT_GROUPS = {9: "msb16", 8: "msb8", 7: "msb4", 6: "msb2", 5: "msb1",
              4: "lsb16", 3: "lsb8", 2: "lsb4", 1: "lsb2", 0: "lsb1"}


def cell_name(group):
    return f"dac_switch_{group}"


def skewed(logic, threshold):
    """Inverter sizes whose switching point sits near vss (low) or near vdd (high)."""
    return {"inverter_n": logic[f"sense_{threshold}_n"], "inverter_p": logic[f"sense_{threshold}_p"]}


def inverter(add, logic, output, source):
    add(expand(f"mn_{output}", logic["inverter_n"], (output, source, "vss", "vss")))
    add(expand(f"mp_{output}", logic["inverter_p"], (output, source, "vdd", "vdd")))


def nand(add, logic, output, inputs):
    """PMOS in parallel to vdd, NMOS in series to vss with the first input at the output."""
    kind = f"nand{len(inputs)}"
    for pin, net in zip(PINS, inputs):
        add(expand(f"mp_{output}_{pin}", logic[f"{kind}_p"], (output, net, "vdd", "vdd")))
    nodes = [output] + [f"{output}_stack{index}" for index in range(1, len(inputs))] + ["vss"]
    for index, (pin, net) in enumerate(zip(PINS, inputs)):
        add(expand(f"mn_{output}_{pin}", logic[f"{kind}_n"], (nodes[index], net, nodes[index + 1], "vss")))


def nor(add, logic, output, inputs):
    """NMOS in parallel to vss, PMOS in series to vdd with the first input at the output."""
    kind = f"nor{len(inputs)}"
    for pin, net in zip(PINS, inputs):
        add(expand(f"mn_{output}_{pin}", logic[f"{kind}_n"], (output, net, "vss", "vss")))
    nodes = [output] + [f"{output}_stack{index}" for index in range(1, len(inputs))] + ["vdd"]
    for index, (pin, net) in enumerate(zip(PINS, inputs)):
        add(expand(f"mp_{output}_{pin}", logic[f"{kind}_p"], (nodes[index], net, nodes[index + 1], "vdd")))


def gate(add, size, a, b, on, on_b):
    """Transmission gate between a and b, the lvt NMOS on `on` and the PMOS on `on_b`."""
    add(expand("mgate_n", size["gate_n"], (b, on, a, "vss")))
    add(expand("mgate_p", size["gate_p"], (b, on_b, a, "vdd")))


def dac_switch(group, size, logic):
    """One group's input gate, ground and vref paths and their decode.

    Each path waits for the gates of the others: the input gate closes only while the ground
    and vref gates are off, and each reference path closes only when the input gate's NMOS is
    off and the other reference gate is off, so break-before-make holds at every edge.
    """
    cell = Subcircuit(cell_name(group), DAC_PORTS)
    add = cell.elements.extend

    # paths to the plate
    gate(add, size, "in", "plate", "sample_n", "sample_p")
    add(expand("mground", size["ground"], ("plate", "ground_on", "vss", "vss")))
    add(expand("mreference", size["reference"], ("plate", "reference_b", "vref", "vdd")))

    # input gate while sampling, once both reference gates are off
    drivers = {**logic, **size["drivers"]}
    nand(add, drivers, "sample_p", ("sample", "ground_b", "reference_off"))
    inverter(add, drivers, "sample_n", "sample_p")

    # conversion once the input gate's NMOS is off
    nor(add, logic, "convert_on", ("sample", "sample_n"))
    inverter(add, logic, "convert_b", "convert_on")

    # ground for a low bit, once the vref gate is off
    nor(add, {**logic, **size["path_drivers"]}, "ground_on", ("convert_b", "bit", "reference_late"))
    inverter(add, {**logic, **skewed(logic, "low")}, "ground_b", "ground_on")

    # vref for a high bit, once the ground gate is off
    nand(add, {**logic, **size["path_drivers"]}, "reference_b", ("convert_on", "bit", "ground_b"))

    # Sense the vref gate with an inverter that switches near vdd, and wait two more stages
    # before the other paths may close, because a gate that sees reference_b at mid-rail acts
    # while the wide vref PMOS still conducts.
    inverter(add, {**logic, **skewed(logic, "high")}, "reference_on", "reference_b")
    inverter(add, logic, "reference_off", "reference_on")
    inverter(add, logic, "reference_late", "reference_off")
    return cell


def dummy_switch(size, logic):
    """The LSB dummy's input gate and ground path."""
    cell = Subcircuit("dac_switch_dummy", DUMMY_PORTS)
    add = cell.elements.extend
    gate(add, size, "in", "plate", "sample_n", "sample_p")
    add(expand("mground", size["ground"], ("plate", "ground_on", "vss", "vss")))

    # input gate once the ground gate is off, ground once the input gate's NMOS is off
    drivers = {**logic, **size["drivers"]}
    nand(add, drivers, "sample_p", ("sample", "ground_b"))
    inverter(add, drivers, "sample_n", "sample_p")
    nor(add, logic, "ground_on", ("sample", "sample_n"))
    inverter(add, logic, "ground_b", "ground_on")
    return cell


def top_switch(size, logic):
    """The gate that holds one MSB top plate at vcm while sample_top is high."""
    cell = Subcircuit("top_switch", TOP_PORTS)
    add = cell.elements.extend
    gate(add, size, "vcm", "top", "hold_n", "hold_p")
    inverter(add, logic, "hold_p", "sample_top")
    inverter(add, logic, "hold_n", "hold_p")
    return cell


def tg_switch(size, name="tg_switch"):
    """The bare transmission gate primitive."""
    cell = Subcircuit(name, TG_PORTS)
    gate(cell.elements.extend, size, "a", "b", "on", "on_b")
    return cell


def switch_cells(sizing=None):
    """Every switch cell of the core: the bit groups, the dummy and the top-plate gate."""
    size = (sizing or load_sizing())["switches"]
    logic = size["logic"]
    cells = [dac_switch(group, size["groups"][group], logic) for group in GROUPS]
    cells.append(dummy_switch(size["groups"]["dummy"], logic))
    cells.append(top_switch(size["top"], logic))
    return cells
