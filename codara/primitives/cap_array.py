"""MIM unit array"""

from dataclasses import dataclass, field

import klayout.db as db

from codara.layout.geometry import boxes, rect, snap

# kit spacings around a MIM bottom plate and the wires drawn here
KEEP_OUT = 1.2
STRIP = 0.5
GROUND_LINE = 0.4
TRACK_GAP = 0.8
EDGE_MARGIN = 0.8
WIRE = 0.3
WIRE_PITCH = 0.6
CUT_CLEARANCE = 0.55
VIA3 = 0.2
VIA3_PITCH = 2.0
TAP_INSET = 0.45
TAP_X = 6.75


@dataclass
class UnitCell:
    """A generated MIM cell and the shapes that the array connects to."""
    cell: object
    capm: db.DBox
    plate: db.DBox
    top_strip: db.DBox
    bottom_strip: db.DBox

    @classmethod
    def read(cls, cell):
        capm = boxes(cell, "capm")
        plate = boxes(cell, "met3")
        metal = boxes(cell, "met4")
        if len(capm) != 1 or len(plate) != 1 or len(metal) != 2:
            raise RuntimeError(f"{cell.name}: expected one capm, one plate and two metal4 strips")
        top = [box for box in metal if box.overlaps(capm[0])]
        bottom = [box for box in metal if not box.overlaps(capm[0])]
        if len(top) != 1 or len(bottom) != 1:
            raise RuntimeError(f"{cell.name}: cannot tell the top strip from the bottom strip")
        return cls(cell, capm[0], plate[0], top[0], bottom[0])


@dataclass
class Placed:
    """A unit at its site, with its shapes in the array's coordinates."""
    site: tuple
    unit: UnitCell
    offset: db.DVector
    top: str
    bottom: str
    role: str = ""

    def moved(self, box):
        return box.moved(self.offset)

    @property
    def capm(self):
        return self.moved(self.unit.capm)

    @property
    def plate(self):
        return self.moved(self.unit.plate)

    @property
    def top_strip(self):
        return self.moved(self.unit.top_strip)

    @property
    def bottom_strip(self):
        return self.moved(self.unit.bottom_strip)

    @property
    def zone(self):
        return self.plate.enlarged(KEEP_OUT, KEEP_OUT)


class UnitGrid:
    """Sites on a fixed pitch, each unit centred on its site by its capm."""

    def __init__(self, pitch_x, pitch_y, reference):
        self.pitch_x = pitch_x
        self.pitch_y = pitch_y
        self.reference = reference
        self.placed = {}

    def origin(self, site):
        column, row = site
        return db.DVector(self.pitch_x * column, self.pitch_y * row)

    def centre(self, site):
        return self.origin(site) + db.DVector(self.reference.capm.center().x, self.reference.capm.center().y)

    def place(self, top, site, unit, top_net, bottom_net, role=""):
        if site in self.placed:
            raise ValueError(f"site {site} is used twice")
        shift = self.reference.capm.center() - unit.capm.center()
        offset = self.origin(site) + db.DVector(snap(shift.x), snap(shift.y))
        top.insert(db.DCellInstArray(unit.cell.cell_index(), db.DTrans(offset)))
        placed = Placed(site, unit, offset, top_net, bottom_net, role)
        self.placed[site] = placed
        return placed


@dataclass
class Segment:
    net: str
    x0: float
    x1: float
    hops: list = field(default_factory=list)


class Channel:
    """The routing channel between two unit rows: a grounded metal3 plane with two grounded metal4
    lines, one metal4 track between them for top plates, and metal2 tracks under the plane for
    bottom plates."""

    def __init__(self, name, bottom, top, left, right):
        self.name = name
        self.bottom = bottom
        self.top = top
        self.left = left
        self.right = right
        middle = snap((bottom + top) / 2)
        self.track = middle
        self.ground_lines = (snap(middle - TRACK_GAP - (STRIP + GROUND_LINE) / 2),
                             snap(middle + TRACK_GAP + (STRIP + GROUND_LINE) / 2))
        self.ground_span = (left, right)
        self.segments = []
        self.crossings = []
        self.exits = []
        self.wires = []

    @property
    def height(self):
        return self.top - self.bottom

    def wire_levels(self):
        count = int((self.height - 2 * 0.15 - WIRE) / WIRE_PITCH) + 1
        return [snap(self.bottom + 0.15 + WIRE / 2 + index * WIRE_PITCH) for index in range(count)]

    def cross(self, x):
        """A vertical metal4 wire through the whole channel at x."""
        self.crossings.append(x)

    def land(self, x, side, net):
        """A top-plate exit from the row below or above that stops on the track."""
        self.exits.append((x, side, net))

    def check(self):
        for x, side, net in self.exits:
            covering = [segment for segment in self.segments if segment.x0 <= x <= segment.x1]
            if len(covering) != 1 or covering[0].net != net:
                raise RuntimeError(f"{self.name}: the {net} exit at x = {x} lands on no {net} track")

    def add(self, segment):
        for x in self.crossings:
            if segment.x0 - CUT_CLEARANCE < x < segment.x1 + CUT_CLEARANCE and x not in segment.hops:
                raise RuntimeError(f"{self.name}: {segment.net} track crosses a wire at x = {x}")
        for other in self.segments:
            if other.x0 < segment.x1 + 1.0 and segment.x0 < other.x1 + 1.0:
                raise RuntimeError(f"{self.name}: {segment.net} overlaps {other.net} on the track")
        self.segments.append(segment)

    def draw(self, cell):
        self.check()
        rect(cell, "met3", self.left, self.bottom, self.right, self.top)

        # top-plate track, with a metal5 hop over each listed crossing
        for segment in self.segments:
            pieces = [[segment.x0, segment.x1]]
            for x in segment.hops:
                pad = x - STRIP / 2 - 0.3 - 0.59
                pieces[-1][1] = pad + 0.59
                pieces.append([x + STRIP / 2 + 0.3, segment.x1])
                hop(cell, pad, x + STRIP / 2 + 0.3 + 0.59, self.track)
            for x0, x1 in pieces:
                rect(cell, "met4", x0, self.track - STRIP / 2, x1, self.track + STRIP / 2)

        # ground lines cut around every vertical wire that passes
        cuts = sorted(self.crossings)
        for y in self.ground_lines:
            passing = sorted(set(cuts + self.exits_at(y)))
            start = self.ground_span[0] + 0.5
            spans = []
            for x in passing:
                spans.append((start, x - STRIP / 2 - 0.3))
                start = x + STRIP / 2 + 0.3
            spans.append((start, self.ground_span[1] - 0.5))
            for x0, x1 in spans:
                if x1 - x0 < 1.0:
                    continue
                rect(cell, "met4", x0, y - GROUND_LINE / 2, x1, y + GROUND_LINE / 2)
                count = max(1, int((x1 - x0 - 0.6) / VIA3_PITCH) + 1)
                step = (x1 - x0 - 0.6) / max(count - 1, 1)
                for index in range(count):
                    x = snap(x0 + 0.3 + index * step) if count > 1 else snap((x0 + x1) / 2)
                    rect(cell, "via3", x - VIA3 / 2, y - VIA3 / 2, x + VIA3 / 2, y + VIA3 / 2)

        # bottom-plate wires on metal2
        for net, level, x0, x1 in self.wires:
            rect(cell, "met2", x0, level - WIRE / 2, x1, level + WIRE / 2)

    def exits_at(self, y):
        """Exits that stop at the track cross the ground line on their side."""
        found = []
        for x, side, _ in self.exits:
            if (side == "below" and y < self.track) or (side == "above" and y > self.track):
                found.append(x)
        return found


def hop(cell, x0, x1, y):
    """A metal5 bridge between two metal4 pads, over a metal4 wire that runs across."""
    for x in (x0, x1):
        rect(cell, "met4", x - 0.59, y - 0.59, x + 0.59, y + 0.59)
        rect(cell, "via4", x - 0.4, y - 0.4, x + 0.4, y + 0.4)
    rect(cell, "met5", x0 - 0.71, y - 0.8, x1 + 0.71, y + 0.8)


def vertical(cell, x, y0, y1, width=STRIP):
    rect(cell, "met4", x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))


def via3_at(cell, x, y):
    rect(cell, "via3", x - VIA3 / 2, y - VIA3 / 2, x + VIA3 / 2, y + VIA3 / 2)


def tap(cell, placed, side, level):
    """Bottom plate down to a metal2 wire: via2 in the plate beside the capm, a metal1 drop."""
    plate = placed.plate
    x = snap(placed.offset.x + TAP_X)
    y = plate.top - TAP_INSET if side == "above" else plate.bottom + TAP_INSET
    for name, size, pad in (("via2", 0.2, 0.37), ("via1", 0.15, 0.32)):
        rect(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        rect(cell, "met2", x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
    rect(cell, "met1", x - WIRE / 2, min(y, level) - 0.16, x + WIRE / 2, max(y, level) + 0.16)
    rect(cell, "via1", x - 0.075, level - 0.075, x + 0.075, level + 0.075)
    rect(cell, "met2", x - 0.16, level - WIRE / 2, x + 0.16, level + WIRE / 2)
    return x


def tie_dummy(cell, placed, side, ground_y):
    """Both plates of a dummy to the ground line of the channel on one side."""
    top_strip, bottom_strip = placed.top_strip, placed.bottom_strip
    plate = placed.plate
    if side == "above":
        bar = (plate.top + 0.2, plate.top + 0.6)
        vertical(cell, top_strip.center().x, top_strip.top - 0.1, bar[1], top_strip.width())
        rect(cell, "met4", top_strip.left, bar[0], bottom_strip.right, bar[1])
        rect(cell, "met4", bottom_strip.left, bottom_strip.top - 0.1, bottom_strip.right,
             ground_y + GROUND_LINE / 2)
    else:
        bar = (plate.bottom - 0.6, plate.bottom - 0.2)
        vertical(cell, top_strip.center().x, top_strip.bottom + 0.1, bar[0], top_strip.width())
        rect(cell, "met4", top_strip.left, bar[0], bottom_strip.right, bar[1])
        rect(cell, "met4", bottom_strip.left, ground_y - GROUND_LINE / 2, bottom_strip.right,
             bottom_strip.bottom + 0.1)
    return bottom_strip.center().x


def pack_wires(intervals, levels):
    """Assign (net, x0, x1) intervals to metal2 levels, sharing a level only with room between."""
    used = [[] for _ in levels]
    placed = []
    for net, x0, x1 in sorted(intervals, key=lambda item: (item[2] - item[1]), reverse=True):
        for index, spans in enumerate(used):
            if all(x1 + 1.0 < a or b + 1.0 < x0 for a, b in spans):
                spans.append((x0, x1))
                placed.append((net, levels[index], x0, x1))
                break
        else:
            raise RuntimeError(f"no metal2 level left for {net}")
    return placed
