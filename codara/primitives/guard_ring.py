"""Guard rings and tap strips"""

import math
from dataclasses import dataclass

import klayout.db as db

from codara.layout.geometry import centred, rect, snap

TAP_WIDTH = 0.6
IMPLANT_MARGIN = 0.13
NWELL_MARGIN = 0.2
LI_WIDTH = 0.33
MET1_WIDTH = 0.4
CONTACT = 0.17
PITCH = 0.37


@dataclass
class Ring:
    outer: db.DBox
    inner: db.DBox
    tap: str
    contacts: int

    @property
    def width(self):
        return snap(self.inner.left - self.outer.left)


def implant(tap):
    if tap not in ("p", "n"):
        raise ValueError(f"tap type must be p or n, not {tap}")
    return "psdm" if tap == "p" else "nsdm"


def contact_points(start, end):
    """Evenly spaced contact centres from start to end, both included."""
    count = max(1, math.floor((end - start) / PITCH))
    step = (end - start) / count
    return [snap(start + index * step) for index in range(count + 1)]


def segment(cell, tap, x0, y0, x1, y1):
    """Tap, implant, contacts and metal along one straight piece of ring or strip."""
    rect(cell, "tap", x0, y0, x1, y1)
    margin = IMPLANT_MARGIN
    rect(cell, implant(tap), x0 - margin, y0 - margin, x1 + margin, y1 + margin)
    if tap == "n":
        rect(cell, "nwell", x0 - NWELL_MARGIN, y0 - NWELL_MARGIN, x1 + NWELL_MARGIN, y1 + NWELL_MARGIN)

    # centre line of contacts with li and metal1 over it
    horizontal = (x1 - x0) >= (y1 - y0)
    middle = snap((y0 + y1) / 2 if horizontal else (x0 + x1) / 2)
    half = TAP_WIDTH / 2
    start, end = (x0 + half, x1 - half) if horizontal else (y0 + half, y1 - half)
    points = [(each, middle) if horizontal else (middle, each) for each in contact_points(start, end)]
    for x, y in points:
        centred(cell, "licon", x, y, CONTACT, CONTACT)
        centred(cell, "mcon", x, y, CONTACT, CONTACT)
    for name, width in (("li", LI_WIDTH), ("met1", MET1_WIDTH)):
        extra = (width - CONTACT) / 2 + CONTACT / 2
        if horizontal:
            rect(cell, name, start - extra, middle - width / 2, end + extra, middle + width / 2)
        else:
            rect(cell, name, middle - width / 2, start - extra, middle + width / 2, end + extra)
    return points


def tap_strip(cell, tap, x0, y0, x1, y1):
    """A straight tap with contacts along its length; returns its contact centres."""
    return segment(cell, tap, x0, y0, x1, y1)


def guard_ring(cell, box, tap="p", width=TAP_WIDTH):
    """A closed tap ring whose inner edge is `box`, contacted along its whole length."""
    if width != TAP_WIDTH:
        raise ValueError(f"ring width is fixed at {TAP_WIDTH} um")
    inner = db.DBox(snap(box.left), snap(box.bottom), snap(box.right), snap(box.top))
    outer = inner.enlarged(width, width)

    # draw bottom and top across the full width, then the sides between them
    seen = set()
    pieces = [
        (outer.left, outer.bottom, outer.right, inner.bottom),
        (outer.left, inner.top, outer.right, outer.top),
        (outer.left, outer.bottom, inner.left, outer.top),
        (inner.right, outer.bottom, outer.right, outer.top),
    ]
    for piece in pieces:
        seen.update(segment(cell, tap, *piece))
    ring = Ring(outer, inner, tap, len(seen))
    print(f"guard ring: {tap}+ tap, outer {outer}, inner {inner}, {ring.contacts} contacts")
    return ring
