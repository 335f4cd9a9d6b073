"""Capacitor DAC circuit table"""

from codara.blocks.circuit import KIT, Element, Subcircuit, load_sizing

MIM = KIT + "cap_mim_m3_1"
SIDES = ("p", "n")

# units per bit of each 5-bit array, the LSB array's dummy unit last
LSB_BITS = {0: 1, 1: 2, 2: 4, 3: 8, 4: 16}
MSB_BITS = {5: 1, 6: 2, 7: 4, 8: 8, 9: 16}
BRIDGE_HALVES = 2


def ports():
    names = ["top_p", "top_n"]
    for side in SIDES:
        names += [f"bottom_{side}{bit}" for bit in range(10)] + [f"dummy_{side}"]
    return tuple(names + ["vss"])


PORTS = ports()


def side_units(side):
    """(top net, bottom net) of every unit of one side, MSB array first."""
    units = []
    for bit, count in sorted(MSB_BITS.items(), reverse=True):
        units += [(f"top_{side}", f"bottom_{side}{bit}")] * count
    for bit, count in sorted(LSB_BITS.items(), reverse=True):
        units += [(f"bridge_{side}", f"bottom_{side}{bit}")] * count
    units.append((f"bridge_{side}", f"dummy_{side}"))
    return units


def cdac(sizing=None):
    """The split DAC of both sides: every unit and bridge half a MIM of its own, top plate first."""
    size = (sizing or load_sizing())["cdac"]
    unit, half = size["unit_um"], size["bridge_half_um"]
    cell = Subcircuit("cdac", PORTS)
    for side in SIDES:
        count = {}
        for top, bottom in side_units(side):
            key = bottom.removeprefix("bottom_")
            count[key] = count.get(key, 0) + 1
            cell.elements.append(Element(f"c{key}_{count[key]}", MIM, (top, bottom), unit, unit, role=side))
        for index in range(1, BRIDGE_HALVES + 1):
            cell.elements.append(Element(f"cbridge_{side}_{index}", MIM, (f"bridge_{side}", f"top_{side}"),
                                         half, half, role=f"bridge_{side}"))
    return [cell]
