"""Transmission gate"""

from codara.layout.devices import cell_name
from codara.layout.geometry import snap
from codara.layout.placement import Placed, transform

ENDS = {"d": 0, "s": 2}


def shared(nmos, pmos):
    """Pins of the two devices that meet on one net, as {net: [(element, pin), ...]}.

    A transmission gate joins its NMOS and PMOS at both ends and drives their gates apart, so
    anything else is refused.
    """
    if "nfet" not in nmos.model or "pfet" not in pmos.model:
        raise ValueError(f"{nmos.name} and {pmos.name} are not an NMOS and a PMOS")
    ends = {}
    for element in (nmos, pmos):
        for pin, index in ENDS.items():
            ends.setdefault(element.pins[index], []).append((element.name, pin))
    if len(ends) != 2 or any(len(pins) != 2 for pins in ends.values()):
        raise ValueError(f"{nmos.name} and {pmos.name} do not share both ends")
    if nmos.pins[1] == pmos.pins[1]:
        raise ValueError(f"{nmos.name} and {pmos.name} share their gate {nmos.pins[1]}")
    return ends


def place(nmos, pmos, devices, x, lower_level, upper_level):
    """The NMOS below the channel and the PMOS mirrored above it, both centred on one slot.

    Returns the two placements and the x at which the slot ends.
    """
    shared(nmos, pmos)
    members = [(nmos, False, lower_level), (pmos, True, upper_level)]
    slot = snap(max(devices[cell_name(element)].width for element, *_ in members))
    placed = []
    for element, above, level in members:
        device = devices[cell_name(element)]
        left = snap(x + (slot - device.width) / 2)
        placed.append(Placed(element, device, transform(device, left, level, above), above))
    return placed, snap(x + slot)
