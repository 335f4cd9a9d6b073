"""Common-centroid input pair"""

import klayout.db as db

from codara.layout.devices import cell_name
from codara.layout.geometry import snap
from codara.layout.placement import Placed, transform


def arrange(half_a, half_b, dummies):
    """Two rows, dummy A B B A dummy over dummy B A A B dummy, units taken in order."""
    if len(half_a) != len(half_b) or len(half_a) % 4 or len(dummies) != 4:
        raise ValueError("the pair needs a multiple of four units in each half and four dummies")
    units_a, units_b = list(half_a), list(half_b)
    rows = ([dummies[0]], [dummies[2]])
    for _ in range(len(half_a) // 4):
        rows[0].extend([units_a.pop(0), units_b.pop(0), units_b.pop(0), units_a.pop(0)])
        rows[1].extend([units_b.pop(0), units_a.pop(0), units_a.pop(0), units_b.pop(0)])
    rows[0].append(dummies[1])
    rows[1].append(dummies[3])
    return rows


def pair(half_a, half_b, dummies, devices, x, lower_level, upper_level):
    """Place both rows on a common slot pitch, row 1 below the channel and row 2 mirrored above.

    Every unit is centred in its slot, and its diffusion on its row's centre line, so the two
    halves share a centroid even when their finger widths differ.
    """
    rows = arrange(half_a, half_b, dummies)
    members = [devices[cell_name(element)] for element in half_a + half_b + dummies]
    slot = snap(max(device.width for device in members))
    reach = max(device.top - device.diff.center().y for device in members)
    centres = (snap(lower_level - reach), snap(upper_level + reach))

    placed = []
    for row, (elements, centre) in enumerate(zip(rows, centres)):
        for index, element in enumerate(elements):
            device = devices[cell_name(element)]
            left = snap(x + index * slot + (slot - device.width) / 2)
            trans = transform(device, left, None, row == 1, centre)
            placed.append(Placed(element, device, trans, row == 1))
    return placed, snap(x + len(rows[0]) * slot)


def centroid(placed, role, dbu=0.001):
    """Area centroid of the gates (poly over diffusion) of one half."""
    area, x, y = 0.0, 0.0, 0.0
    for each in placed:
        if each.element.role != role:
            continue
        for polygon in each.gates(dbu).each():
            box = polygon.bbox()
            weight = polygon.area()
            area += weight
            x += weight * (box.left + box.right) / 2
            y += weight * (box.bottom + box.top) / 2
    return db.DPoint(x / area * dbu, y / area * dbu)
