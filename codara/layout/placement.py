"""Rows of placed devices"""

from dataclasses import dataclass

import klayout.db as db

from codara.layout.devices import cell_name
from codara.layout.geometry import snap
from codara.layout.router import Pin

MOS_PINS = ("d", "g", "s")
RES_PINS = ("r0", "r1")


@dataclass
class Placed:
    element: object
    device: object
    trans: db.DTrans
    above: bool

    def nets(self):
        names = RES_PINS if self.device.kind == "res" else MOS_PINS
        return dict(zip(names, self.element.pins))

    def pins(self):
        result = []
        for pin, net in self.nets().items():
            terminal = self.device.terminals[pin]
            y = self.trans * db.DPoint(terminal.x0, terminal.y)
            shift = self.trans.disp.x
            result.append(Pin(net, terminal.metal, snap(terminal.x0 + shift), snap(terminal.x1 + shift),
                              snap(y.y), self.above, self.element.name))
        return result

    def box(self):
        return self.trans * self.device.cell.dbbox()

    def gates(self, dbu):
        return self.device.gates.transformed(db.ICplxTrans(self.trans.to_itype(dbu)))

    def insert(self, cell):
        cell.insert(db.DCellInstArray(self.device.cell.cell_index(), self.trans))


def transform(device, x, level, above, centre=None):
    """Trans for a device in a row.

    Below the channel a device hangs from `level` with its gate side up. Above it a MOS is
    mirrored so that its gate side sits on `level`. With `centre`, the diffusion is centred
    on that height instead.
    """
    mirror = above and device.kind == "mos"
    if centre is not None:
        middle = device.diff.center().y
        dy = centre + middle if mirror else centre - middle
    elif not above:
        dy = level - device.top
    elif mirror:
        dy = level + device.top
    else:
        dy = level - device.bottom
    return db.DTrans(db.DTrans.M0 if mirror else db.DTrans.R0, db.DVector(snap(x), snap(dy)))


def place_row(elements, devices, x, level, above, gap=0.0):
    """Devices side by side from `x`; returns the placements and the next free x."""
    placed = []
    for element in elements:
        device = devices[cell_name(element)]
        placed.append(Placed(element, device, transform(device, x, level, above), above))
        x = snap(x + device.width + gap)
    return placed, x
