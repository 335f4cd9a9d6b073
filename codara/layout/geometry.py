"""Wires, vias and labels"""

import klayout.db as db

from codara.layout.layers import LAYERS

GRID = 0.005

# via cut sizes and the metal pads drawn around them
VIA = {
    "via1": {"cut": 0.15, "below": ("met1", 0.26, 0.32), "above": ("met2", 0.32, 0.32)},
    "via2": {"cut": 0.20, "below": ("met2", 0.37, 0.37), "above": ("met3", 0.34, 0.34)},
}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def rect(cell, name, x0, y0, x1, y1):
    box = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
    cell.shapes(layer(cell.layout(), name)).insert(box)
    return box


def centred(cell, name, x, y, width, height):
    return rect(cell, name, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def via(cell, name, x, y, pads=True):
    rule = VIA[name]
    centred(cell, name, x, y, rule["cut"], rule["cut"])
    if pads:
        for metal, width, height in (rule["below"], rule["above"]):
            centred(cell, metal, x, y, width, height)


def stack(cell, x, y, bottom, top):
    """Vias from metal `bottom` up to metal `top` at one point, with pads."""
    order = ["met1", "met2", "met3"]
    for index in range(order.index(bottom), order.index(top)):
        via(cell, f"via{index + 1}", x, y)


def label(cell, metal, text, x, y, width=0.3, height=0.3):
    centred(cell, f"{metal}.pin", x, y, width, height)
    position = db.DTrans(db.DVector(snap(x), snap(y)))
    cell.shapes(layer(cell.layout(), f"{metal}.label")).insert(db.DText(text, position))


def region(cell, name):
    return db.Region(cell.begin_shapes_rec(layer(cell.layout(), name))).merged()


def boxes(cell, name):
    dbu = cell.layout().dbu
    return sorted((polygon.bbox().to_dtype(dbu) for polygon in region(cell, name).each()),
                  key=lambda box: (box.left, box.bottom))
