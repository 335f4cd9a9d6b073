"""MIM unit array"""

import math
from dataclasses import dataclass, field

import klayout.db as db

from codara.layout.geometry import boxes, layer, rect, snap

# kit spacings around a MIM bottom plate and the wires drawn here
KEEP_OUT = 1.2
STRIP = 0.5
GROUND_LINE = 0.4
TRACK_GAP = 0.8
EDGE_MARGIN = 0.8
WIRE = 0.3
WIRE_PITCH = 0.6
VIA3 = 0.2
VIA3_PITCH = 2.0
TAP_INSET = 0.45
TAP_X = 6.75
METAL4_SPACE = 0.3
WIDE_METAL3_SPACE = 0.4
ISLAND = (0.6, 0.4)
SPINE_INSET = 0.3
DBU = 0.001

# centre to centre of neighbouring metal4 lines, half the width of a cut in a ground line where a
# route passes through it, and how far a track must end from a link through its channel
LINE_PITCH = snap((STRIP + GROUND_LINE) / 2 + TRACK_GAP)
CUT = snap(STRIP / 2 + TRACK_GAP)
LINK_CLEARANCE = snap(CUT + GROUND_LINE + METAL4_SPACE + TRACK_GAP + GROUND_LINE)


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
    dives: list = field(default_factory=list)
    open_left: bool = True
    open_right: bool = True


@dataclass
class Crossing:
    """A vertical metal4 link through a channel, between the zone edges low and high."""
    x: float
    low: float
    high: float
    dive: bool = False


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
        self.ground_lines = (snap(middle - LINE_PITCH), snap(middle + LINE_PITCH))
        self.ground_ends = {y: (left + 0.5, right - 0.5) for y in self.ground_lines}
        self.via_span = (left, right)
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

    def cross(self, x, low=None, high=None):
        """A vertical metal4 link through the whole channel at x, from zone edge to zone edge."""
        low = self.bottom if low is None else low
        high = self.top if high is None else high
        if low > self.bottom + 1e-6 or high < self.top - 1e-6:
            raise RuntimeError(f"{self.name}: the link at x = {x} stops inside the channel")
        self.crossings.append(Crossing(x, low, high))

    def land(self, x, side, net, edge=None):
        """A top-plate exit from the row below or above that stops on the track, leaving the zone
        of its unit at edge."""
        if edge is None:
            edge = self.bottom if side == "below" else self.top
        self.exits.append((x, side, net, edge))

    def check(self):
        for x, side, net, _ in self.exits:
            covering = [segment for segment in self.segments if segment.x0 <= x <= segment.x1]
            if len(covering) != 1 or covering[0].net != net:
                raise RuntimeError(f"{self.name}: the {net} exit at x = {x} lands on no {net} track")

    def add(self, segment):
        for crossing in self.crossings:
            x = crossing.x
            if segment.x0 - LINK_CLEARANCE < x < segment.x1 + LINK_CLEARANCE and x not in segment.dives:
                raise RuntimeError(f"{self.name}: {segment.net} track crosses a link at x = {x}")
        for other in self.segments:
            if other.x0 < segment.x1 + 1.0 and segment.x0 < other.x1 + 1.0:
                raise RuntimeError(f"{self.name}: {segment.net} overlaps {other.net} on the track")
        for crossing in self.crossings:
            if crossing.x in segment.dives:
                crossing.dive = True
        self.segments.append(segment)

    def landings(self):
        """Where a diving link's metal4 stops below the track and starts again above it."""
        return snap(self.bottom + ISLAND[1]), snap(self.top - ISLAND[1])

    def crowded(self):
        """The ground lines too close to a diving link's islands for the plane to pass between."""
        low_top, high_bottom = self.landings()
        lower, upper = self.ground_lines
        rooms = ((lower, lower - GROUND_LINE / 2 - low_top), (upper, high_bottom - upper - GROUND_LINE / 2))
        return [y for y, room in rooms if room < WIDE_METAL3_SPACE - 1e-6]

    def routes(self):
        """The metal4 of every net that the channel carries, for the spacing check."""
        wires = db.Region()
        for segment in self.segments:
            wires.insert(box(segment.x0, self.track - STRIP / 2, segment.x1, self.track + STRIP / 2))
        for x, side, _, edge in self.exits:
            wires.insert(box(x - STRIP / 2, edge, x + STRIP / 2, self.track))
        low_top, high_bottom = self.landings()
        for crossing in self.crossings:
            x = crossing.x
            if crossing.dive:
                wires.insert(box(x - ISLAND[0] / 2, crossing.low, x + ISLAND[0] / 2, low_top))
                wires.insert(box(x - ISLAND[0] / 2, high_bottom, x + ISLAND[0] / 2, crossing.high))
            else:
                wires.insert(box(x - STRIP / 2, crossing.low, x + STRIP / 2, crossing.high))
        return wires

    def draw(self, cell):
        self.check()
        rect(cell, "met3", self.left, self.bottom, self.right, self.top)

        # top-plate track
        for segment in self.segments:
            rect(cell, "met4", segment.x0, self.track - STRIP / 2, segment.x1, self.track + STRIP / 2)

        # ground lines, cut where an exit or a link passes
        lower, upper = self.ground_lines
        lines = db.Region()
        for y in self.ground_lines:
            x0, x1 = self.ground_ends[y]
            lines.insert(box(x0, y - GROUND_LINE / 2, x1, y + GROUND_LINE / 2))
        cuts = db.Region()
        for x, side, _, _ in self.exits:
            y = lower if side == "below" else upper
            cuts.insert(box(x - CUT, y - GROUND_LINE, x + CUT, y + GROUND_LINE))
        for crossing in self.crossings:
            if not crossing.dive:
                cuts.insert(box(crossing.x - CUT, self.bottom, crossing.x + CUT, self.top))
            for y in self.crowded() if crossing.dive else []:
                cuts.insert(box(crossing.x - CUT, y - GROUND_LINE, crossing.x + CUT, y + GROUND_LINE))
        lines -= cuts

        # fingers beside exits and links, from the zone edge to the ground line
        fingers = db.Region()
        for x, side, _, edge in self.exits:
            if side == "below":
                fingers += beside(x, edge, lower + GROUND_LINE / 2)
            else:
                fingers += beside(x, upper - GROUND_LINE / 2, edge)
        for crossing in self.crossings:
            if crossing.dive:
                fingers += beside(crossing.x, crossing.low, lower + GROUND_LINE / 2)
                fingers += beside(crossing.x, upper - GROUND_LINE / 2, crossing.high)
            else:
                fingers += beside(crossing.x, crossing.low, crossing.high)

        # a bar across the channel beyond every track end that no spine takes
        for segment in self.segments:
            ends = [(segment.x0, -1)] * segment.open_left + [(segment.x1, 1)] * segment.open_right
            for x, sign in ends:
                fingers.insert(box(x + sign * TRACK_GAP, lower - GROUND_LINE / 2,
                                   x + sign * (TRACK_GAP + GROUND_LINE), upper + GROUND_LINE / 2))

        # ground metal4 and its vias into the plane
        ground = (lines + fingers).merged()
        close = ground.sized(round(METAL4_SPACE / DBU) - 1) & self.routes()
        if not close.is_empty():
            raise RuntimeError(f"{self.name}: ground metal4 too close to a route at {close.bbox().to_dtype(DBU)}")
        cell.shapes(layer(cell.layout(), "met4")).insert(ground)
        for piece in lines.each():
            span = piece.bbox().to_dtype(DBU)
            x0, x1 = max(span.left, self.via_span[0]), min(span.right, self.via_span[1])
            via3_along(cell, x0, x1, span.center().y)

        # diving links
        for crossing in self.crossings:
            if crossing.dive:
                self.dive(cell, crossing)

        # bottom-plate wires on metal2
        for net, level, x0, x1 in self.wires:
            rect(cell, "met2", x0, level - WIRE / 2, x1, level + WIRE / 2)

    def dive(self, cell, crossing):
        """A link under the track: metal4 down onto a metal3 island cut from the plane on each side,
        and metal2 between the islands under the plane."""
        x = crossing.x
        low_top, high_bottom = self.landings()
        width = ISLAND[0]
        islands = [db.DBox(x - width / 2, crossing.low, x + width / 2, low_top),
                   db.DBox(x - width / 2, high_bottom, x + width / 2, crossing.high)]
        carve(cell, "met3", [island.enlarged(WIDE_METAL3_SPACE, WIDE_METAL3_SPACE) for island in islands])
        centres = [snap(low_top - ISLAND[1] / 2), snap(high_bottom + ISLAND[1] / 2)]
        for island, y in zip(islands, centres):
            for name in ("met3", "met4"):
                rect(cell, name, island.left, island.bottom, island.right, island.top)
            for name in ("via2", "via3"):
                rect(cell, name, x - VIA3 / 2, y - VIA3 / 2, x + VIA3 / 2, y + VIA3 / 2)
        rect(cell, "met2", x - WIRE / 2, centres[0] - 0.185, x + WIRE / 2, centres[1] + 0.185)


class Spine:
    """Top-plate lanes beside the array, each between two grounded metal4 lines over a grounded
    metal3 plane. Line 0 is a ground line next to the array at inner, and direction points away
    from the array."""

    def __init__(self, name, inner, direction, lanes, bottom):
        self.name = name
        self.inner = inner
        self.direction = direction
        self.lanes = lanes
        self.bottom = bottom
        self.top = None
        self.runs = {lane: [] for lane in range(lanes)}
        self.cuts = []

    def line_x(self, index):
        return snap(self.inner + self.direction * (SPINE_INSET + GROUND_LINE / 2 + index * LINE_PITCH))

    def lane_x(self, lane):
        return self.line_x(2 * lane + 1)

    @property
    def outer(self):
        return snap(self.line_x(2 * self.lanes) + self.direction * (GROUND_LINE / 2 + SPINE_INSET))

    def occupy(self, lane, net, y0, y1=None):
        """A top-plate line in a lane from the track at y0 to the track at y1, or to the top."""
        self.runs[lane].append((net, y0, y1))

    def free(self, lane, y, half):
        """True when a horizontal line of half-width half at y keeps the kit's spacing from the lane."""
        for _, y0, y1 in self.runs[lane]:
            top = math.inf if y1 is None else y1 + STRIP / 2
            if y - half - METAL4_SPACE < top and y0 - STRIP / 2 < y + half + METAL4_SPACE:
                return False
        return True

    def join(self, lane, y):
        """A track at y that runs through the inner lines into the lane."""
        for inner in range(lane):
            if not self.free(inner, y, STRIP / 2 + TRACK_GAP):
                raise RuntimeError(f"{self.name}: the track at y = {y} would cross lane {inner}")
        self.cuts += [(index, y) for index in range(0, 2 * lane + 1, 2)]

    def reach(self, y):
        """The far edge of the outermost ground line that a channel's ground line at y can run to."""
        last = 0
        for lane in range(self.lanes):
            if not self.free(lane, y, GROUND_LINE / 2):
                break
            last = 2 * lane + 2
        return snap(self.line_x(last) + self.direction * GROUND_LINE / 2)

    def draw(self, cell, plane_bottom):
        if self.top is None:
            raise RuntimeError(f"{self.name}: no top set")
        x0, x1 = sorted((self.inner, self.outer))
        rect(cell, "met3", x0, plane_bottom, x1, self.top)

        # top-plate lines
        for lane, runs in self.runs.items():
            for _, y0, y1 in runs:
                vertical(cell, self.lane_x(lane), y0 - STRIP / 2, self.top if y1 is None else y1 + STRIP / 2)

        # ground lines, cut where a track passes into an outer lane
        for index in range(0, 2 * self.lanes + 1, 2):
            x = self.line_x(index)
            start = self.bottom
            for y in sorted(y for line, y in self.cuts if line == index) + [None]:
                end = self.top if y is None else y - CUT
                if end > start:
                    rect(cell, "met4", x - GROUND_LINE / 2, start, x + GROUND_LINE / 2, end)
                    via3_along(cell, start, end, x, along_y=True)
                if y is not None:
                    start = y + CUT


def box(x0, y0, x1, y1):
    return db.DBox(snap(x0), snap(y0), snap(x1), snap(y1)).to_itype(DBU)


def beside(x, y0, y1):
    """Grounded metal4 fingers on both sides of a vertical route at x, a track gap away."""
    fingers = db.Region()
    for sign in (-1, 1):
        fingers.insert(box(x + sign * CUT, y0, x + sign * (CUT + GROUND_LINE), y1))
    return fingers


def carve(cell, name, holes):
    """Cut boxes out of the top cell's own shapes on one layer."""
    shapes = cell.shapes(layer(cell.layout(), name))
    region = db.Region(shapes)
    for hole in holes:
        region -= db.Region(hole.to_itype(cell.layout().dbu))
    shapes.clear()
    shapes.insert(region)


def via3_along(cell, start, end, at, along_y=False):
    """Via3 on a VIA3_PITCH along a ground line from start to end, at x (vertical) or y."""
    if end - start < 0.6:
        return
    count = max(1, int((end - start - 0.6) / VIA3_PITCH) + 1)
    step = (end - start - 0.6) / max(count - 1, 1)
    for index in range(count):
        along = snap(start + 0.3 + index * step) if count > 1 else snap((start + end) / 2)
        if along_y:
            via3_at(cell, at, along)
        else:
            via3_at(cell, along, at)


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
