"""Whole core circuit table"""

from codara.blocks.buffers import buffers
from codara.blocks.cdac import PORTS as CDAC_PORTS
from codara.blocks.cdac import cdac
from codara.blocks.circuit import Instance, Subcircuit, load_sizing
from codara.blocks.comparator import comparator
from codara.blocks.switches import BIT_GROUPS, cell_name, switch_cells

BITS = tuple(range(9, -1, -1))
SIDES = ("p", "n")
INPUTS = {"p": "vinp", "n": "vinn"}
CONTROLS = ("sample", "sample_top", "latch")


def bus(name):
    return tuple(f"{name}[{bit}]" for bit in BITS)


PORTS = ("vinp", "vinn", "vref", "vcm", "ibias", "sample_top", "sample", "latch", *bus("d"), "outp", "outn",
         "vdd", "vss")
BUFFER_PORTS = (*CONTROLS, *bus("d"), *(f"{name}_drive" for name in CONTROLS), *bus("bit_p"), *bus("bit_n"),
                "vdd", "vss")


def core():
    """The adc_core cell: buffers, cdac, comparator, top-plate gates and both switch columns."""
    cell = Subcircuit("adc_core", PORTS)
    add = cell.instances.append
    add(Instance("xbuffers", "buffers", BUFFER_PORTS))
    add(Instance("xcdac", "cdac", CDAC_PORTS))

    # inp on top_n, so outp is high when the sampled input lies above the trial level
    add(Instance("xcomparator", "comparator",
                 ("top_n", "top_p", "latch_drive", "ibias", "outp", "outn", "vdd", "vss")))
    for side in SIDES:
        add(Instance(f"xtop_{side}", "top_switch", (f"top_{side}", "vcm", "sample_top_drive", "vdd", "vss")))

    # each bit's cell sized for its group, and the LSB dummy
    for side in SIDES:
        for bit in BITS:
            add(Instance(f"xswitch_{side}{bit}", cell_name(BIT_GROUPS[bit]),
                         (INPUTS[side], f"bit_{side}[{bit}]", "sample_drive", f"bottom_{side}{bit}", "vref", "vdd",
                          "vss")))
        add(Instance(f"xdummy_{side}", "dac_switch_dummy",
                     (INPUTS[side], "sample_drive", f"dummy_{side}", "vdd", "vss")))
    return cell


def adc_core(sizing=None, buffer_cells=None):
    """Every subcircuit of the core, leaves first and the top cell last.

    A test passes `buffer_cells` in place of the table of codara.blocks.buffers.
    """
    sizing = sizing or load_sizing()
    if buffer_cells is None:
        buffer_cells = [buffers(sizing)]
    return [*comparator(sizing), *cdac(sizing), *switch_cells(sizing), *buffer_cells, core()]
