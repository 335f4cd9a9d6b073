"""Drawn geometry check"""

import argparse
import json
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from codara.layout.layers import LAYERS

CENTROID_LIMIT = 0.005
SIZE_TOLERANCE = 0.005
ZONE_MARGIN = 1.2
SIDE_REACH = 1.3
TERMINAL_MARGIN = 3.0
STRETCH_LIMIT = 0.02
HOP_GAP = 0.8
STRIP_END = 0.6
# the gap that spacing leaves in grounded metal around a dive's landing
LANDING_MARGIN = 0.4
NEAR = 1.5
METALS = ("met1", "met2", "met3", "met4")
LOWER_METALS = ("met1", "met2", "met3")
MATCHED_LAYERS = ("gate", "capm")
IMPLANTS = {"p": "psdm", "n": "nsdm"}
CAPACITOR_MODELS = ("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m4_2")
MANIFEST_KEYS = ("generated_by", "cell", "matched", "rings", "units", "shielded", "ground", "bridges")
OPTIONAL_KEYS = ("terminals", "exits")

# Via3 joins capm to metal4 inside a MIM and metal3 to metal4 elsewhere. Capm and metal3 are the
# two plates of the capacitor, so they never connect.
CONNECTIONS = (("met1", "via1"), ("via1", "met2"), ("met2", "via2"), ("via2", "met3"),
               ("met3", "via3.met3"), ("via3.met3", "met4"), ("capm", "via3.capm"), ("via3.capm", "met4"),
               ("met4", "via4"), ("via4", "met5"))

# layers close enough for extraction to couple two nets, capm lying between metal3 and metal4
NEIGHBOURS = (("met1", "met1"), ("met2", "met2"), ("met3", "met3"), ("capm", "capm"), ("met4", "met4"),
              ("met5", "met5"), ("met1", "met2"), ("met2", "met3"), ("met3", "capm"), ("met3", "met4"),
              ("capm", "met4"), ("met4", "met5"))

# Share of the 0.8 LSB dnl_corners limit allotted to one bottom-plate coupling and its twin. The
# cdac sizing keeps 0.2 LSB of the limit free for grid snapping of the bridge halves (up to
# 0.08 LSB) and route coupling, so coupling gets 0.1 LSB of the 0.12 LSB left.
COUPLING_SHARE_LSB = 0.1
MSB_UNIT_LSB = 32
CDAC_PREFIX = "xcdac_"
SIZING = Path(__file__).resolve().parents[2] / "design" / "sizing.json"
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}
SPICE_VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa]?)f?", re.I)

# terminal counts of the SPICE elements other than subcircuit instances
TERMINALS = {"c": 2, "r": 2, "l": 2, "d": 2, "v": 2, "i": 2, "b": 2, "f": 2, "h": 2,
             "j": 3, "q": 3, "m": 4, "e": 4, "g": 4, "k": 0}


class GeometryError(Exception):
    pass


@dataclass
class Group:
    name: str
    layer: str
    halves: dict


@dataclass
class Ring:
    name: str
    tap: str
    box: db.DBox


@dataclass
class Terminal:
    name: str
    box: db.DBox


@dataclass
class Unit:
    name: str
    box: db.DBox
    top: str
    bottom: str
    w: float
    l: float


@dataclass
class Manifest:
    generated_by: str
    cell: str
    matched: list
    rings: list
    units: list
    shielded: list
    ground: str
    bridges: list
    terminals: list = field(default_factory=list)
    exits: dict = field(default_factory=dict)


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def text_field(entry, key, where):
    value = entry.get(key) if isinstance(entry, dict) else None
    if not isinstance(value, str) or not value:
        raise GeometryError(f"{where}: '{key}' must be a non-empty string")
    return value


def list_field(entry, key, where):
    value = entry.get(key)
    if not isinstance(value, list):
        raise GeometryError(f"{where}: '{key}' must be a list")
    return value


def read_box(value, where):
    if not isinstance(value, list) or len(value) != 4 or not all(is_number(each) for each in value):
        raise GeometryError(f"{where}: a box is four numbers [x0, y0, x1, y1], not {value!r}")
    x0, y0, x1, y1 = value
    if not (x0 < x1 and y0 < y1):
        raise GeometryError(f"{where}: box {value} is empty or reversed")
    return db.DBox(x0, y0, x1, y1)


def parse_manifest(data, where="manifest"):
    if not isinstance(data, dict):
        raise GeometryError(f"{where}: not a JSON object")
    unknown = sorted(set(data) - set(MANIFEST_KEYS) - set(OPTIONAL_KEYS))
    if unknown:
        raise GeometryError(f"{where}: unknown keys {unknown}")
    generated_by = text_field(data, "generated_by", where)
    cell = text_field(data, "cell", where)

    # read the matched halves
    matched = []
    for index, entry in enumerate(list_field(data, "matched", where)):
        place = f"{where}: matched[{index}]"
        name = text_field(entry, "name", place)
        layer = entry.get("layer")
        if layer not in MATCHED_LAYERS:
            raise GeometryError(f"{place} ({name}): unknown layer {layer!r}, expected one of {MATCHED_LAYERS}")
        halves = entry.get("halves")
        if not isinstance(halves, dict) or len(halves) != 2:
            raise GeometryError(f"{place} ({name}): 'halves' must name exactly two halves")
        boxes = {}
        for half, values in halves.items():
            if not isinstance(values, list) or not values:
                raise GeometryError(f"{place} ({name}): half {half} has no boxes")
            boxes[half] = [read_box(value, f"{place} ({name}) half {half}") for value in values]
        matched.append(Group(name, layer, boxes))

    # read the guard rings
    rings = []
    for index, entry in enumerate(list_field(data, "rings", where)):
        place = f"{where}: rings[{index}]"
        name = text_field(entry, "name", place)
        tap = entry.get("tap")
        if tap not in IMPLANTS:
            raise GeometryError(f"{place} ({name}): tap must be 'p' or 'n', not {tap!r}")
        rings.append(Ring(name, tap, read_box(entry.get("box"), f"{place} ({name})")))

    # read the capacitor units
    units = []
    for index, entry in enumerate(list_field(data, "units", where)):
        place = f"{where}: units[{index}]"
        name = text_field(entry, "name", place)
        place = f"{place} ({name})"
        sizes = [entry.get(key) for key in ("w", "l")]
        if not all(is_number(size) and size > 0 for size in sizes):
            raise GeometryError(f"{place}: w and l must be positive numbers, not {sizes}")
        units.append(Unit(name, read_box(entry.get("box"), place), text_field(entry, "top", place),
                          text_field(entry, "bottom", place), *sizes))
    names = [unit.name for unit in units]
    if len(set(names)) != len(names):
        raise GeometryError(f"{where}: unit names repeat")

    # read the net lists
    nets = {}
    for key in ("shielded", "bridges"):
        nets[key] = list_field(data, key, where)
        if not all(isinstance(each, str) and each for each in nets[key]):
            raise GeometryError(f"{where}: '{key}' must list net names")
    ground = data.get("ground", "")
    if not isinstance(ground, str):
        raise GeometryError(f"{where}: 'ground' must be a net name")
    if (units or nets["shielded"]) and not ground:
        raise GeometryError(f"{where}: units and shielded nets need a ground net")

    # read the terminal boxes
    terminals = []
    for index, entry in enumerate(list_field(data, "terminals", where) if "terminals" in data else []):
        place = f"{where}: terminals[{index}]"
        name = text_field(entry, "name", place)
        extra = sorted(set(entry) - {"name", "box"})
        if extra:
            raise GeometryError(f"{place} ({name}): unknown keys {extra}")
        terminals.append(Terminal(name, read_box(entry.get("box"), f"{place} ({name})")))
    if len({terminal.name for terminal in terminals}) != len(terminals):
        raise GeometryError(f"{where}: terminal names repeat")

    # check the exit points
    exits = data.get("exits", {})
    if not isinstance(exits, dict):
        raise GeometryError(f"{where}: 'exits' must map net names to points")
    for net, point in exits.items():
        if not net or not isinstance(point, list) or len(point) != 2 or not all(is_number(each) for each in point):
            raise GeometryError(f"{where}: exit {net!r} must be a point [x, y], not {point!r}")
    return Manifest(generated_by, cell, matched, rings, units, nets["shielded"], ground, nets["bridges"], terminals,
                    {net: tuple(point) for net, point in exits.items()})


def read_manifest(path):
    path = Path(path)
    if not path.is_file():
        raise GeometryError(f"{path}: no manifest")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise GeometryError(f"{path}: not JSON ({error})") from None
    return parse_manifest(data, str(path))


def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise GeometryError(f"{path}: no GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GeometryError(f"{path}: cannot be read ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise GeometryError(f"{path}: expected one top cell, found {len(tops)}")
    return layout, tops[0]


class Drawing:
    """Flat, merged shapes of one top cell, layer by layer."""

    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.dbu = layout.dbu
        self.cache = {}

    def index(self, name):
        if name not in LAYERS:
            raise GeometryError(f"unknown layer {name}")
        return self.layout.find_layer(*LAYERS[name])

    def region(self, name):
        if name not in self.cache:
            index = self.index(name)
            shapes = db.Region() if index is None else db.Region(self.top.begin_shapes_rec(index))
            self.cache[name] = shapes.merged()
        return self.cache[name]

    def texts(self, metal):
        """Net names on a metal, from the top cell only."""
        result = db.Texts()
        for suffix in ("label", "pin"):
            index = self.index(f"{metal}.{suffix}")
            if index is not None:
                result += db.Texts(self.top.shapes(index))
        return result

    def gates(self):
        return self.region("poly") & self.region("diff")

    def boxes(self, boxes):
        region = db.Region()
        for box in boxes:
            region.insert(box.to_itype(self.dbu))
        return region.merged()

    def um(self, box):
        return box.to_dtype(self.dbu)


def centroid(region, dbu):
    """Area-weighted centroid of a region, in um."""
    area, moment_x, moment_y = 0.0, 0.0, 0.0
    for polygon in region.each_merged():
        for part in polygon.decompose_trapezoids():
            points = list(part.each_point())
            signed, cx, cy = 0.0, 0.0, 0.0
            for first, second in zip(points, points[1:] + points[:1]):
                cross = first.x * second.y - second.x * first.y
                signed += cross
                cx += (first.x + second.x) * cross
                cy += (first.y + second.y) * cross
            if signed:
                area += abs(signed) / 2
                moment_x += cx / (3 * signed) * abs(signed) / 2
                moment_y += cy / (3 * signed) * abs(signed) / 2
    if not area:
        raise GeometryError("centroid of an empty region")
    return db.DPoint(moment_x / area * dbu, moment_y / area * dbu)


def group_offset(drawing, group):
    """Distance between the centroids of the two halves of one matched group."""
    shapes = drawing.gates() if group.layer == "gate" else drawing.region("capm")
    taken = db.Region()
    centres = []
    for half, boxes in group.halves.items():
        area = drawing.boxes(boxes)
        inside = shapes & area
        if inside.is_empty():
            raise GeometryError(f"{group.name}: half {half} has no drawn {group.layer} shapes")

        # refuse cut or shared shapes
        cut = shapes.overlapping(area) - shapes.inside(area)
        if not cut.is_empty():
            raise GeometryError(f"{group.name}: a box of half {half} cuts the {group.layer} shape "
                                f"at {drawing.um(cut.bbox())}")
        if not (inside & taken).is_empty():
            raise GeometryError(f"{group.name}: half {half} shares {group.layer} shapes with the other half")
        taken += inside
        centres.append((half, centroid(inside, drawing.dbu)))

    (first, a), (second, b) = centres
    offset = a.distance(b)
    print(f"  {group.name}: {group.layer} centroids {first} ({a.x:.4f}, {a.y:.4f}), "
          f"{second} ({b.x:.4f}, {b.y:.4f}), {offset:.6f} um apart")
    return offset


def encloses(polygon, box):
    """True when one hole of the polygon contains the whole box."""
    for index in range(polygon.holes()):
        hole = db.Region(db.Polygon(list(polygon.each_point_hole(index))))
        if (box - hole).is_empty():
            return True
    return False


def ring_closed(drawing, ring):
    box = drawing.boxes([ring.box])
    taps = drawing.region("tap") & drawing.region(IMPLANTS[ring.tap])
    metal = drawing.region("met1")
    for polygon in taps.each():
        if not encloses(polygon, box):
            continue
        on_ring = (metal & db.Region(polygon)).merged()
        if any(encloses(piece, box) for piece in on_ring.each()):
            return True
    return False


class Nets:
    """Metal nets from drawn connectivity, named by the texts of the top cell."""

    def __init__(self, drawing):
        self.drawing = drawing
        regions = {name: drawing.region(name)
                   for name in ("met1", "via1", "met2", "via2", "met3", "capm", "met4", "via4", "met5")}
        via3 = drawing.region("via3")
        regions["via3.capm"] = via3 & regions["capm"]
        regions["via3.met3"] = via3 - regions["capm"]
        self.regions = regions
        self.texts = {metal: drawing.texts(metal) for metal in METALS}

        self.extractor = db.LayoutToNetlist(drawing.top.name, drawing.dbu)
        for name, region in regions.items():
            self.extractor.register(region, name)
            self.extractor.connect(region)
        for metal, texts in self.texts.items():
            self.extractor.register(texts, f"{metal}.text")
            self.extractor.connect(regions[metal], texts)
        for lower, upper in CONNECTIONS:
            self.extractor.connect(regions[lower], regions[upper])
        self.extractor.extract_netlist()

        # split names that KLayout joins with commas
        self.named = {}
        for net in self.extractor.netlist().top_circuit().each_net():
            for name in filter(None, net.name.split(",")):
                self.named.setdefault(name, []).append(net)
        self.cache = {}

    def names(self, net_name):
        if net_name not in self.named:
            raise GeometryError(f"no label names net {net_name} in the top cell")
        return {name for net in self.named[net_name] for name in net.name.split(",")}

    def shapes(self, net_name, layer):
        key = (net_name, layer)
        if key not in self.cache:
            if net_name not in self.named:
                raise GeometryError(f"no label names net {net_name} in the top cell")
            result = db.Region()
            for net in self.named[net_name]:
                result += self.extractor.shapes_of_net(net, self.regions[layer], True)
            self.cache[key] = result.merged()
        return self.cache[key]


class BoxIndex:
    """Boxes on a coarse grid, to find the few near a probe."""

    def __init__(self, step):
        self.step = step
        self.cells = {}

    def keys(self, box):
        for column in range(box.left // self.step, box.right // self.step + 1):
            for row in range(box.bottom // self.step, box.top // self.step + 1):
                yield column, row

    def add(self, box, payload):
        item = (box, payload)
        for key in self.keys(box):
            self.cells.setdefault(key, []).append(item)

    def near(self, box):
        found = {}
        for key in self.keys(box):
            for item in self.cells.get(key, ()):
                if item[0].touches(box):
                    found[id(item)] = item
        return list(found.values())


def rectangles(region):
    """Boxes that tile a merged region, exact for Manhattan shapes."""
    for polygon in region.each():
        for part in polygon.decompose_trapezoids():
            yield part.bbox()


def concave_corners(region):
    """Corners where the metal turns inward, the inside lying right of every edge."""
    corners = []
    for polygon in region.each():
        contours = [list(polygon.each_point_hull())]
        contours += [list(polygon.each_point_hole(index)) for index in range(polygon.holes())]
        for points in contours:
            for before, corner, after in zip(points[-1:] + points[:-1], points, points[1:] + points[:1]):
                first, second = corner - before, after - corner
                if first.x * second.y - first.y * second.x > 0:
                    corners.append(corner)
    return corners


def subtract(intervals, cut):
    low, high = cut
    result = []
    for start, end in intervals:
        if high <= start or low >= end:
            result.append((start, end))
            continue
        if start < low:
            result.append((start, low))
        if high < end:
            result.append((high, end))
    return result


def intersect(intervals, others):
    result = []
    for start, end in intervals:
        for low, high in others:
            if min(end, high) > max(start, low):
                result.append((max(start, low), min(end, high)))
    return result


def joined(intervals):
    result = []
    for start, end in sorted(intervals):
        if result and start <= result[-1][1]:
            result[-1] = (result[-1][0], max(result[-1][1], end))
        else:
            result.append((start, end))
    return result


class SideWalk:
    """Unshielded stretches along the edges of one net's metal4."""

    def __init__(self, dbu, metal4, own, ground, excluded):
        self.dbu = dbu
        self.reach = round(SIDE_REACH / dbu)
        step = round(20.0 / dbu)
        good = (own + ground).merged()
        self.shields = BoxIndex(step)
        for box in rectangles(good):
            self.shields.add(box, True)
        for box in rectangles(metal4 - good):
            self.shields.add(box, False)
        self.zones = BoxIndex(step)
        for polygon in excluded.each():
            self.zones.add(polygon.bbox(), polygon)
        self.corners = BoxIndex(step)
        for corner in concave_corners(own):
            self.corners.add(db.Box(corner, corner), corner)
        self.own = own

    def stretches(self, edge):
        """Unshielded stretches of one edge as (start, end) in dbu along it, or None for a slanted edge."""
        if edge.dx() and edge.dy():
            return None
        ux, uy = (edge.dx() > 0) - (edge.dx() < 0), (edge.dy() > 0) - (edge.dy() < 0)
        nx, ny = -uy, ux
        start = edge.p1
        length = abs(edge.dx()) + abs(edge.dy())

        def local(point):
            x, y = point.x - start.x, point.y - start.y
            return x * ux + y * uy, x * nx + y * ny

        # leave out the zones, the terminal boxes and the reach of concave corners
        judged = [(0, length)]
        inside = [polygon for _, polygon in self.zones.near(edge.bbox())]
        if inside:
            for piece in db.Edges([edge]).inside_part(db.Region(inside)).each():
                ends = sorted((local(piece.p1)[0], local(piece.p2)[0]))
                judged = subtract(judged, ends)
        probe = db.Box(edge.p1, edge.p2 + db.Vector(nx * self.reach, ny * self.reach))
        for _, corner in self.corners.near(probe.enlarged(self.reach, self.reach)):
            along, out = local(corner)
            if 0 <= out <= self.reach:
                half = math.sqrt(self.reach ** 2 - out ** 2)
                judged = subtract(judged, (along - half, along + half))
        if not judged:
            return []

        # find the nearest metal4 looking outward from each part of the edge
        covers = []
        for box, good in self.shields.near(probe):
            first, second = local(box.p1), local(box.p2)
            low, high = max(min(first[0], second[0]), 0), min(max(first[0], second[0]), length)
            near, far = min(first[1], second[1]), max(first[1], second[1])
            if high > low and far > 0 and near <= self.reach:
                covers.append((low, high, max(near, 0), good))
        marks = sorted({0, length} | {cover[0] for cover in covers} | {cover[1] for cover in covers})
        bare = []
        for low, high in zip(marks, marks[1:]):
            hits = [cover for cover in covers if cover[0] <= low and cover[1] >= high]
            if not hits or not min(hits, key=lambda cover: (cover[2], cover[3]))[3]:
                bare.append((low, high))
        return joined(intersect(joined(bare), judged))

    def place(self, edge, stretch):
        direction = db.Vector((edge.dx() > 0) - (edge.dx() < 0), (edge.dy() > 0) - (edge.dy() < 0))
        first = edge.p1 + direction * round(stretch[0])
        second = edge.p1 + direction * round(stretch[1])
        return db.Box(first, second).to_dtype(self.dbu)

    def count(self, name):
        limit = STRETCH_LIMIT / self.dbu + 1e-6
        count = 0
        for polygon in self.own.each():
            for edge in polygon.each_edge():
                stretches = self.stretches(edge)
                where = edge.bbox().to_dtype(self.dbu)
                if stretches is None:
                    count += 1
                    print(f"  {name}: metal4 edge at {where} is slanted, so its shields cannot be judged")
                    continue
                long = [stretch for stretch in stretches if stretch[1] - stretch[0] > limit]
                if long:
                    count += 1
                    worst = max(long, key=lambda stretch: stretch[1] - stretch[0])
                    print(f"  {name}: metal4 edge at {where} has no grounded metal4 beside it for "
                          f"{(worst[1] - worst[0]) * self.dbu:.3f} um at {self.place(edge, worst)}"
                          + (f" and {len(long) - 1} more stretches" if len(long) > 1 else ""))
        return count


def metal3_below(drawing, nets, ground, name, excluded):
    """Pieces of the net's metal4 that are not over grounded metal3 or its own via3 landings."""
    landing = nets.shapes(name, "met3").interacting(nets.shapes(name, "via3.met3"))
    cover = nets.shapes(ground, "met3") + landing
    count = 0
    for piece in (nets.shapes(name, "met4") - excluded).each():
        bare = db.Region(piece) - cover
        if not bare.is_empty():
            count += 1
            print(f"  {name}: metal4 at {drawing.um(piece.bbox())} is not over {ground} metal3 "
                  f"(bare at {drawing.um(bare.bbox())})")
    return count


def other_layers(drawing, nets, ground, name, excluded):
    """Shapes of the net below metal4 that are neither via landings nor a dive under the ground
    plane, and metal5 hops not over ground."""
    own = nets.shapes(name, "met4")
    grounded = nets.shapes(ground, "met3") + nets.shapes(ground, "met4")
    reach = round(SIDE_REACH / drawing.dbu)
    count = 0
    for layer in LOWER_METALS:
        # A dive runs under grounded metal with no other wire of its layer beside it, so the
        # ground lies between it and the route it passes under.
        cover = own if layer == "met3" else own.sized(round(LANDING_MARGIN / drawing.dbu)) + grounded
        strangers = drawing.region(layer) - nets.shapes(name, layer) - nets.shapes(ground, layer)
        for piece in (nets.shapes(name, layer) - excluded).each():
            bare = db.Region(piece) - cover
            beside = (db.Region(piece) - own).sized(reach) & strangers if layer != "met3" else db.Region()
            if not bare.is_empty():
                count += 1
                print(f"  {name}: {layer} at {drawing.um(piece.bbox())} is neither under its own metal4 nor "
                      f"under {ground} metal (bare at {drawing.um(bare.bbox())})")
            elif not beside.is_empty():
                count += 1
                print(f"  {name}: {layer} at {drawing.um(piece.bbox())} dives under the plane beside another "
                      f"net's {layer} at {drawing.um(beside.bbox())}")

    # DRC keeps a hop's pads apart from the grounded metal4 below it, so gaps up to HOP_GAP pass
    shield = own + nets.shapes(ground, "met4")
    for piece in (nets.shapes(name, "met5") - excluded).each():
        rest = db.Region(piece) - shield
        foreign = rest & drawing.region("met4")
        wide = rest.sized(-round(HOP_GAP / 2 / drawing.dbu))
        if not foreign.is_empty():
            count += 1
            print(f"  {name}: metal5 at {drawing.um(piece.bbox())} crosses metal4 of another net "
                  f"at {drawing.um(foreign.bbox())}")
        elif not wide.is_empty():
            count += 1
            print(f"  {name}: metal5 at {drawing.um(piece.bbox())} is not over grounded metal4 "
                  f"at {drawing.um(rest.interacting(wide).bbox())}")
    return count


def missing_shields(drawing, manifest):
    units = manifest.units
    if not units and not manifest.shielded:
        return 0
    nets = Nets(drawing)

    # refuse shorts between listed nets
    listed = set(manifest.shielded) | {unit.top for unit in units} | {unit.bottom for unit in units}
    if manifest.shielded:
        listed.add(manifest.ground)
    for name in sorted(listed):
        shorted = (nets.names(name) & listed) - {name}
        if shorted:
            raise GeometryError(f"net {name} is shorted to {sorted(shorted)}")

    # grow each plate into its zone
    zones = {}
    capms = {}
    margin = round(ZONE_MARGIN / drawing.dbu)
    for unit in units:
        box = drawing.boxes([unit.box])
        plate = drawing.region("met3") & box
        if plate.is_empty():
            raise GeometryError(f"unit {unit.name}: no metal3 plate in its box")
        zones[unit.name] = plate.sized(margin)
        capms[unit.name] = drawing.region("capm") & box
    every_zone = db.Region()
    for zone in zones.values():
        every_zone += zone
    every_zone.merge()
    terminals = drawing.boxes([terminal.box for terminal in manifest.terminals])
    terminals = terminals.sized(round(TERMINAL_MARGIN / drawing.dbu))

    # A route continues in the parent cell past its exit, so its end face there is not judged.
    exit_size = STRIP_END / 2
    exits = drawing.boxes([db.DBox(x - exit_size, y - exit_size, x + exit_size, y + exit_size)
                           for x, y in manifest.exits.values()])
    count = 0

    # count unshielded top-plate routes below, beside and on other layers
    for name in manifest.shielded:
        excluded = terminals.dup()
        excluded += exits
        for unit in units:
            if name in (unit.top, unit.bottom):
                excluded += zones[unit.name]
        excluded.merge()
        below = metal3_below(drawing, nets, manifest.ground, name, excluded)
        walk = SideWalk(drawing.dbu, drawing.region("met4"), nets.shapes(name, "met4"),
                        nets.shapes(manifest.ground, "met4"), excluded)
        beside = walk.count(name)
        others = other_layers(drawing, nets, manifest.ground, name, excluded)
        print(f"  {name}: {below} without metal3 below, {beside} edges without metal4 beside, "
              f"{others} shapes on other layers")
        count += below + beside + others

    # count stray metal4 over units
    metal4 = drawing.region("met4")
    for unit in units:
        top_metal = nets.shapes(unit.top, "met4")
        foreign = (metal4 & capms[unit.name]) - top_metal
        if not foreign.is_empty():
            count += 1
            print(f"  unit {unit.name}: metal4 of another net over its capm at {drawing.um(foreign.bbox())}")
            continue

        # Follow the top metal only inside the zones, because a route that leaves every zone is
        # judged as a shielded route above.
        reach = (top_metal & every_zone).overlapping(capms[unit.name]) - zones[unit.name]
        if not reach.is_empty():
            count += 1
            print(f"  unit {unit.name}: its {unit.top} metal4 leaves its zone at {drawing.um(reach.bbox())}")

    # count bottom routes in foreign zones
    for bottom in sorted({unit.bottom for unit in units}):
        # A bridge unit's bottom plate can sit on a top-plate net, which is then at home in its zone.
        home = db.Region()
        for unit in units:
            if bottom in (unit.bottom, unit.top):
                home += zones[unit.name]
        for metal in METALS:
            route = nets.shapes(bottom, metal) - home
            for unit in units:
                if bottom in (unit.bottom, unit.top):
                    continue
                for piece in (route & zones[unit.name]).each():
                    count += 1
                    print(f"  unit {unit.name}: {bottom} {metal} route inside its zone at {drawing.um(piece.bbox())}")
    return count


def capm_mismatches(drawing, units):
    count = 0
    for unit in units:
        capm = drawing.region("capm") & drawing.boxes([unit.box])
        shapes = list(capm.each())
        if not shapes:
            raise GeometryError(f"unit {unit.name}: no capm inside its box {unit.box}")
        if len(shapes) != 1 or not shapes[0].is_box():
            count += 1
            print(f"  unit {unit.name}: {len(shapes)} capm shapes, not one rectangle")
            continue

        # compare w in x, l in y
        box = drawing.um(shapes[0].bbox())
        if abs(box.width() - unit.w) > SIZE_TOLERANCE or abs(box.height() - unit.l) > SIZE_TOLERANCE:
            count += 1
            print(f"  unit {unit.name}: capm {box.width():.3f} x {box.height():.3f} um, "
                  f"manifest {unit.w} x {unit.l} um")
    return count


def check_cell(gds_path, manifest):
    """Figures of one cell: the largest centroid offset (None without matched groups) and three counts."""
    if not isinstance(manifest, Manifest):
        manifest = read_manifest(manifest) if isinstance(manifest, (str, Path)) else parse_manifest(manifest)
    layout, top = read_layout(gds_path)
    if top.name != manifest.cell:
        raise GeometryError(f"{gds_path}: top cell {top.name}, manifest names {manifest.cell}")
    drawing = Drawing(layout, top)
    print(f"geometry: {manifest.cell}: matched groups {len(manifest.matched)}, rings {len(manifest.rings)}, "
          f"units {len(manifest.units)}")

    offsets = [group_offset(drawing, group) for group in manifest.matched]

    missing_rings = 0
    for ring in manifest.rings:
        closed = ring_closed(drawing, ring)
        missing_rings += not closed
        print(f"  ring {ring.name}: {ring.tap} tap around {ring.box} {'closed' if closed else 'missing or open'}")

    mismatches = capm_mismatches(drawing, manifest.units)
    shields = missing_shields(drawing, manifest)
    print(f"  {manifest.cell}: {shields} missing shields, {mismatches} capm size mismatches")
    return {
        "centroid_offset_um": max(offsets) if offsets else None,
        "missing_guard_rings": missing_rings,
        "missing_shields": shields,
        "capm_size_mismatches": mismatches,
    }


def logical_lines(path):
    """SPICE lines with comments dropped and continuations joined."""
    path = Path(path)
    if not path.is_file():
        raise GeometryError(f"{path}: no netlist")
    lines = []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = re.split(r"\s[$;]", raw)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise GeometryError(f"{path}:{number}: continuation with nothing to continue")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def elements(path):
    """Every element of a SPICE netlist as (name, model, nodes)."""
    result = []
    depth = 0
    for line in logical_lines(path):
        tokens = re.sub(r"\s*=\s*", "=", line).split()
        card = tokens[0].lower()
        if card.startswith("."):
            if card == ".subckt":
                depth += 1
            elif card == ".ends":
                depth -= 1
                if depth < 0:
                    raise GeometryError(f"{path}: .ends without .subckt")
            continue

        # take nodes before the model or value
        positional = [token for token in tokens if "=" not in token]
        letter = card[0]
        if letter == "x":
            if len(positional) < 3:
                raise GeometryError(f"{path}: cannot read instance '{line}'")
            result.append((tokens[0], positional[-1].lower(), positional[1:-1]))
        elif letter in TERMINALS:
            count = TERMINALS[letter]
            if len(positional) < count + 1:
                raise GeometryError(f"{path}: cannot read element '{line}'")
            result.append((tokens[0], letter, positional[1:count + 1]))
        else:
            raise GeometryError(f"{path}: unknown element '{line}'")
    if depth:
        raise GeometryError(f"{path}: .subckt without .ends")
    if not result:
        raise GeometryError(f"{path}: no elements")
    return result


def bridge_node_devices(netlist, bridges):
    """Device terminals on the bridge nets that are not capacitor terminals."""
    if not bridges:
        raise GeometryError("no bridge nets to look for")
    wanted = {bridge.lower() for bridge in bridges}

    # join NET__N pieces from resistance extraction
    def bridge_of(node):
        base = node.lower().split("__")[0]
        return base if base in wanted else None

    seen = set()
    count = 0
    for name, model, nodes in elements(netlist):
        touched = [bridge_of(node) for node in nodes]
        seen.update(filter(None, touched))
        capacitor = model == "c" or model in CAPACITOR_MODELS
        wire = model == "r" and touched[0] is not None and touched[0] == touched[1]
        if capacitor or wire:
            continue
        for node, bridge in zip(nodes, touched):
            if bridge:
                count += 1
                print(f"  {name} ({model}) has a terminal on bridge net {node}")
    absent = sorted(wanted - seen)
    if absent:
        raise GeometryError(f"{netlist}: bridge nets {absent} are not in the netlist")
    return count


def spice_value(word, where):
    found = SPICE_VALUE.fullmatch(word)
    if not found:
        raise GeometryError(f"{where}: cannot read the value '{word}'")
    return float(found[1]) * SCALES[found[2].lower()]


def node_base(node):
    """A net's name without the __N of its pieces after resistance extraction."""
    return node.lower().split("__")[0]


def capacitor_cards(path):
    """Capacitor cards of a flat netlist as (name, node, node, farads) and kit MIMs as (name, node, node)."""
    elements(path)
    cards, mims, subcircuits = [], [], 0
    for line in logical_lines(path):
        tokens = re.sub(r"\s*=\s*", "=", line).split()
        head = tokens[0].lower()
        if head == ".subckt":
            subcircuits += 1
        if head.startswith("."):
            continue
        positional = [token for token in tokens if "=" not in token]
        keywords = dict(token.lower().split("=", 1) for token in tokens if "=" in token)
        if head[0] == "x" and positional[-1].lower() in CAPACITOR_MODELS:
            mims.append((tokens[0], node_base(positional[1]), node_base(positional[2])))
        if head[0] != "c":
            continue

        # a bare value or c=, and an optional m=
        where = f"{path}: '{line}'"
        if set(keywords) - {"c", "m"} or len(positional) + ("c" in keywords) != 4:
            raise GeometryError(f"{where}: not a capacitor card of two nets and a value")
        farads = spice_value(keywords["c"] if "c" in keywords else positional[3], where)
        farads *= spice_value(keywords.get("m", "1"), where)
        cards.append((tokens[0], node_base(positional[1]), node_base(positional[2]), farads))
    if subcircuits > 1:
        raise GeometryError(f"{path}: {subcircuits} subcircuits, so the netlist is not flat")
    return cards, mims


def bottom_couplings(netlist, manifest, prefix=""):
    """Capacitance from each bottom-plate net to each shielded net of the cdac manifest, in F, largest first.

    Parallel cards are summed. The two plates of one unit are left out, because the MIM's own
    extracted coverage capacitance lies between them.
    """
    shielded = list(manifest.shielded)
    bottoms = sorted({unit.bottom for unit in manifest.units} - set(shielded))
    if not bottoms or not shielded:
        raise GeometryError(f"{manifest.cell}: the manifest lists no bottom-plate or no shielded nets")
    cards, mims = capacitor_cards(netlist)

    # map the cdac's nets onto the netlist's, with or without the instance prefix
    known = {node_base(node) for _, _, nodes in elements(netlist) for node in nodes}
    names = {}
    for net in bottoms + shielded:
        found = [name for name in dict.fromkeys((net.lower(), f"{prefix}{net}".lower())) if name in known]
        if not found:
            raise GeometryError(f"{netlist}: cannot map the cdac net {net}, which is not in the netlist")
        if len(found) > 1:
            raise GeometryError(f"{netlist}: cannot map the cdac net {net}, because both {' and '.join(found)} are in it")
        names[found[0]] = net

    plates = {frozenset((unit.top, unit.bottom)) for unit in manifest.units}
    for name, first, second in mims:
        pair = {names.get(first), names.get(second)}
        if pair & set(bottoms) and pair & set(shielded) and frozenset(pair) not in plates:
            raise GeometryError(f"{netlist}: MIM {name} lies between {sorted(pair)}, the plates of no unit")

    # sum the cards of each bottom and shielded pair
    pairs = {}
    for _, first, second, farads in cards:
        pair = (names.get(first), names.get(second))
        if pair[0] in shielded:
            pair = pair[::-1]
        if pair[0] in bottoms and pair[1] in shielded and frozenset(pair) not in plates:
            pairs[pair] = pairs.get(pair, 0.0) + farads
    return sorted(pairs.items(), key=lambda item: (-item[1], item[0]))


def smallest_unit(sizing=SIZING):
    """The cdac unit at its smallest capacitance corner, in F."""
    path = Path(sizing)
    if not path.is_file():
        raise GeometryError(f"{path}: no sizing report")
    try:
        units = json.loads(path.read_text())["cdac_figures"]["unit_fF"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise GeometryError(f"{path}: no cdac_figures.unit_fF ({error})") from None
    if not isinstance(units, dict) or not units or not all(is_number(value) and value > 0 for value in units.values()):
        raise GeometryError(f"{path}: cdac_figures.unit_fF must give positive capacitances, not {units!r}")
    return min(units.values()) * 1e-15


def pair_weight(manifest, net):
    """LSB that one unit of coupling into a shielded net adds to its bit's weight, twin included."""
    return 1 if net in manifest.bridges else MSB_UNIT_LSB


def coupling_bound(weight, sizing=SIZING):
    """Largest coupling from one bottom-plate net into a net of this weight that the share allows, in F.

    A coupling C from a bottom plate into the other side's MSB top plate takes 16 C / C_unit LSB
    from its bit's weight, and the bit's twin couples as much into the other top plate, so a pair
    with its twin costs 32 C / C_unit LSB. Into a bridge node the cost is divided by 32. The unit
    is taken at its smallest capacitance corner, where the same coupling weighs most.
    """
    return COUPLING_SHARE_LSB * smallest_unit(sizing) / weight


def coupling_places(drawing, nets, units, first, second):
    """Places where the metals of two nets come within NEAR of each other on the same or neighbouring
    layers, as (area, box in um, layer pairs, units beside), largest first."""
    near = round(NEAR / drawing.dbu)
    close = {}
    for lower, upper in NEIGHBOURS:
        orders = [(first, second)] if lower == upper else [(first, second), (second, first)]
        for one, other in orders:
            a, b = nets.shapes(one, lower), nets.shapes(other, upper)
            found = ((a.sized(near) & b) + (b.sized(near) & a)).merged()
            if not found.is_empty():
                close[f"{one} {lower} to {other} {upper}"] = found
    every = db.Region()
    for found in close.values():
        every += found
    every.merge()

    # join the two sides of each meeting into one place
    places = []
    for group in every.sized(near // 2 + 1).merged().each():
        area = db.Region(group)
        parts = every & area
        box = drawing.um(parts.bbox())
        layers = [name for name, found in close.items() if not (found & area).is_empty()]
        beside = [unit.name for unit in units if unit.box.enlarged(NEAR, NEAR).overlaps(box)]
        places.append((parts.area(), box, layers, beside))
    return sorted(places, key=lambda place: (-place[0], place[1].left, place[1].bottom))


def report_coupling(netlist, manifest, prefix="", gds=None, shown=3):
    """Print the largest bottom-plate couplings and where they arise.

    Returns the largest coupling in fF and the largest cost in LSB, each over every pair.
    """
    pairs = bottom_couplings(netlist, manifest, prefix)
    unit = smallest_unit()
    print(f"geometry: couplings from {manifest.cell} bottom plates to shielded nets in {netlist}, "
          f"{COUPLING_SHARE_LSB} LSB allowed for one pair and its twin: {coupling_bound(MSB_UNIT_LSB) * 1e15:.4f} fF "
          f"into a top plate, {coupling_bound(1) * 1e15:.4f} fF into a bridge node")
    if not pairs:
        print("  no capacitor joins a bottom-plate net to a shielded net")
        return 0.0, 0.0
    costs = [(pair_weight(manifest, other) * farads / unit, (bottom, other)) for (bottom, other), farads in pairs]
    worst = max(costs, key=lambda cost: (cost[0], cost[1]))
    print(f"  largest coupling {pairs[0][0][0]} to {pairs[0][0][1]}, {pairs[0][1] * 1e15:.4f} fF; "
          f"largest cost {worst[1][0]} to {worst[1][1]}, {worst[0]:.4f} LSB")
    nets = None
    if gds is not None:
        layout, top = read_layout(gds)
        drawing = Drawing(layout, top)
        nets = Nets(drawing)
    listed = pairs[:shown] + [pair for pair in pairs[shown:] if pair[0] == worst[1]]
    for (bottom, other), farads in listed:
        print(f"  {bottom} to {other}: {farads * 1e15:.4f} fF, "
              f"{pair_weight(manifest, other) * farads / unit:.4f} LSB with its twin")
        if nets is None:
            continue
        places = coupling_places(drawing, nets, manifest.units, bottom, other)
        for _, box, layers, beside in places[:8]:
            print(f"    within {NEAR} um at {box}, {', '.join(layers)}"
                  + (f", beside units {' '.join(beside)}" if beside else ""))
        if len(places) > 8:
            print(f"    and {len(places) - 8} more places")
        if not places:
            print(f"    no metals within {NEAR} um in {gds}")
    return pairs[0][1] * 1e15, worst[0]


def subcircuit_name(path):
    """Name of the one subcircuit that a flat extracted netlist defines."""
    names = [line.split()[1] for line in logical_lines(path) if line.lower().startswith(".subckt") and len(line.split()) > 1]
    if len(names) != 1:
        raise GeometryError(f"{path}: expected one subcircuit, found {len(names)}")
    return names[0]


def check(stems, netlist=None, cdac_netlist=None, core_netlist=None):
    """Figures over every cell, each given as a path stem with .gds and .manifest.json beside it."""
    if not stems:
        raise GeometryError("no cells given")
    figures = {"centroid_offset_um": None, "missing_guard_rings": 0, "missing_shields": 0,
               "capm_size_mismatches": 0}
    manifests = {}
    for stem in stems:
        stem = Path(stem)
        manifest = read_manifest(stem.with_name(stem.name + ".manifest.json"))
        cell = check_cell(stem.with_name(stem.name + ".gds"), manifest)
        manifests[manifest.cell] = (stem, manifest)
        for key, value in cell.items():
            if key == "centroid_offset_um":
                if value is not None:
                    figures[key] = value if figures[key] is None else max(figures[key], value)
            else:
                figures[key] += value
    if figures["centroid_offset_um"] is None:
        raise GeometryError("no matched group in any manifest, so there is no centroid to measure")

    # the bridge nets of the cell that the netlist holds, under its own names
    if netlist is not None:
        name = subcircuit_name(netlist)
        if name not in manifests:
            raise GeometryError(f"{netlist} holds {name}, which is not among the cells given")
        bridges = manifests[name][1].bridges
        print(f"geometry: bridge nets {bridges} in {netlist}")
        figures["bridge_node_devices"] = bridge_node_devices(netlist, bridges)

    # couplings are counted against the units of the array, the cdac where the core is given too
    if cdac_netlist is not None or core_netlist is not None:
        arrays = [name for name, (_, manifest) in manifests.items() if manifest.units]
        if "cdac" in arrays:
            arrays = ["cdac"]
        if len(arrays) != 1:
            raise GeometryError(f"couplings need one cell with capacitor units, found {len(arrays)}")
        stem, manifest = manifests[arrays[0]]
        if cdac_netlist is not None:
            found = report_coupling(cdac_netlist, manifest, gds=stem.with_name(stem.name + ".gds"))
            figures["coupling_ff"], figures["coupling_lsb"] = found
        if core_netlist is not None:
            found = report_coupling(core_netlist, manifest, prefix=CDAC_PREFIX)
            figures["coupling_core_ff"], figures["coupling_core_lsb"] = found
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m codara.checks.geometry")
    parser.add_argument("stems", nargs="+", type=Path, help="build/gds/CELL, with CELL.gds and CELL.manifest.json")
    parser.add_argument("--netlist", type=Path, help="flat extracted netlist holding the bridge nets")
    parser.add_argument("--cdac-netlist", type=Path, help="flat extracted cdac netlist, for coupling_ff")
    parser.add_argument("--core-netlist", type=Path, help="flat extracted adc_core netlist, for coupling_core_ff")
    arguments = parser.parse_args(argv)
    try:
        figures = check(arguments.stems, arguments.netlist, arguments.cdac_netlist, arguments.core_netlist)
    except GeometryError as error:
        print(f"geometry: error: {error}", file=sys.stderr)
        return 1
    print(f"centroid_offset_um = {figures.pop('centroid_offset_um'):.6f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
