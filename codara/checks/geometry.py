"""Drawn geometry check"""

import argparse
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from codara.layout.layers import LAYERS

CENTROID_LIMIT = 0.005
SIZE_TOLERANCE = 0.005
ZONE_MARGIN = 1.2
METALS = ("met1", "met2", "met3", "met4")
MATCHED_LAYERS = ("gate", "capm")
IMPLANTS = {"p": "psdm", "n": "nsdm"}
CAPACITOR_MODELS = ("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m4_2")
MANIFEST_KEYS = ("generated_by", "cell", "matched", "rings", "units", "shielded", "ground", "bridges")

# Via3 joins capm to metal4 inside a MIM and metal3 to metal4 elsewhere. Capm and metal3 are the
# two plates of the capacitor, so they never connect.
CONNECTIONS = (("met1", "via1"), ("via1", "met2"), ("met2", "via2"), ("via2", "met3"),
               ("met3", "via3.met3"), ("via3.met3", "met4"), ("capm", "via3.capm"), ("via3.capm", "met4"))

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
    unknown = sorted(set(data) - set(MANIFEST_KEYS))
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
    return Manifest(generated_by, cell, matched, rings, units, nets["shielded"], ground, nets["bridges"])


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
        regions = {name: drawing.region(name) for name in ("met1", "via1", "met2", "via2", "met3", "capm", "met4")}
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
    count = 0

    # count unshielded top-plate routes
    for name in manifest.shielded:
        ground = nets.shapes(manifest.ground, "met3")
        own = db.Region()
        for unit in units:
            if name in (unit.top, unit.bottom):
                own += zones[unit.name]
        landing = nets.shapes(name, "met3").interacting(nets.shapes(name, "via3.met3"))
        cover = ground + landing
        for piece in (nets.shapes(name, "met4") - own).each():
            bare = db.Region(piece) - cover
            if not bare.is_empty():
                count += 1
                print(f"  {name}: metal4 at {drawing.um(piece.bbox())} is not over {manifest.ground} metal3 "
                      f"(bare at {drawing.um(bare.bbox())})")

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


def check(stems, netlist=None):
    """Figures over every cell, each given as a path stem with .gds and .manifest.json beside it."""
    if not stems:
        raise GeometryError("no cells given")
    figures = {"centroid_offset_um": None, "missing_guard_rings": 0, "missing_shields": 0,
               "capm_size_mismatches": 0}
    bridges = []
    for stem in stems:
        stem = Path(stem)
        manifest = read_manifest(stem.with_name(stem.name + ".manifest.json"))
        cell = check_cell(stem.with_name(stem.name + ".gds"), manifest)
        bridges += manifest.bridges
        for key, value in cell.items():
            if key == "centroid_offset_um":
                if value is not None:
                    figures[key] = value if figures[key] is None else max(figures[key], value)
            else:
                figures[key] += value
    if figures["centroid_offset_um"] is None:
        raise GeometryError("no matched group in any manifest, so there is no centroid to measure")
    if netlist is not None:
        print(f"geometry: bridge nets {bridges} in {netlist}")
        figures["bridge_node_devices"] = bridge_node_devices(netlist, bridges)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m codara.checks.geometry")
    parser.add_argument("stems", nargs="+", type=Path, help="build/gds/CELL, with CELL.gds and CELL.manifest.json")
    parser.add_argument("--netlist", type=Path, help="flat extracted netlist holding the bridge nets")
    arguments = parser.parse_args(argv)
    try:
        figures = check(arguments.stems, arguments.netlist)
    except GeometryError as error:
        print(f"geometry: error: {error}", file=sys.stderr)
        return 1
    print(f"centroid_offset_um = {figures.pop('centroid_offset_um'):.6f}")
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
