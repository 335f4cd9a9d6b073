"""Input buffer circuit table"""

from codara.blocks.circuit import Subcircuit, expand, load_sizing

NAME = "buffers"
CONTROLS = ("sample", "sample_top", "latch")
BITS = tuple(range(9, -1, -1))
INPUTS = CONTROLS + tuple(f"d[{bit}]" for bit in BITS)
PORTS = (INPUTS + tuple(f"{name}_drive" for name in CONTROLS) + tuple(f"bit_p[{bit}]" for bit in BITS)
         + tuple(f"bit_n[{bit}]" for bit in BITS) + ("vdd", "vss"))
STAGES = ("first", "second")


def outputs(source):
    """The nets that the first and the second inverter on `source` drive.

    A bit's first inverter gives the complement that the N cell takes, and the second the bit itself.
    """
    if source in CONTROLS:
        return f"{source}_b", f"{source}_drive"
    if source not in INPUTS:
        raise ValueError(f"no buffered input named {source}")
    bit = source[2:-1]
    return f"bit_n[{bit}]", f"bit_p[{bit}]"


def plain(net):
    """A net name without brackets, for device names: bit_n[9] gives bit_n9."""
    return net.replace("[", "").replace("]", "")


def inverter(add, size, stage, output, source):
    add(expand(f"mn_{plain(output)}", size[f"{stage}_n"], (output, source, "vss", "vss")))
    add(expand(f"mp_{plain(output)}", size[f"{stage}_p"], (output, source, "vdd", "vdd")))


def pair(add, size, source):
    first, second = outputs(source)
    inverter(add, size, "first", first, source)
    inverter(add, size, "second", second, first)


def buffers(sizing=None):
    """An inverter pair on every digital input of the core, in port order."""
    size = (sizing or load_sizing())["buffers"]
    cell = Subcircuit(NAME, PORTS)
    add = cell.elements.extend
    for source in INPUTS:
        if source not in size:
            raise KeyError(f"the buffer sizing has no pair for {source}")
        pair(add, size[source], source)
    return cell
