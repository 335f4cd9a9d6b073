"""Whole core layout"""

import json
from pathlib import Path

import klayout.db as db

from codara import ROOT
from codara.blocks.adc_core import PORTS
from codara.blocks.switches import BIT_GROUPS
from codara.layout.geometry import centred, label, rect, snap
from codara.layout.layers import LAYERS
from codara.primitives.cap_array import via3_along
from codara.primitives.guard_ring import guard_ring

GDS = ROOT / "build" / "gds"
OUTPUT = GDS / "adc_core.gds"
GENERATOR = "python3 -m codara.cells layout (codara/cells/adc_core.py)"

BITS = 10

CELL_GAP = 0.6
CHANNEL_GAP = 1.5
LINE_WIDTH = 0.4
LINE_PITCH = 0.8
SUPPLY_WIDTH = 1.2
RING_MARGIN = 1.5
LABEL_LAYERS = ("met1.label", "met2.label", "met3.label", "met4.label", "met1.pin", "met2.pin", "met3.pin", "met4.pin")


def load(layout, name):
    """One signed-off cell and its subcells copied into the core, renamed apart and without labels.

    The cells' own port names (in, plate, bit, vdd) repeat from instance to instance, so their labels
    are left out and only the core's nets are named.
    """
    path = GDS / f"{name}.gds"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; run make layout")
    source = db.Layout()
    source.read(str(path))
    tops = source.top_cells()
    if len(tops) != 1:
        raise RuntimeError(f"{path}: expected one top cell")
    for cell in source.each_cell():
        if cell.cell_index() != tops[0].cell_index():
            cell.name = f"{name}__{cell.name}"
    ports = {}
    for layer_name in LABEL_LAYERS:
        index = source.find_layer(*LAYERS[layer_name])
        if index is None:
            continue
        if layer_name.endswith(".label"):
            for shape in tops[0].shapes(index).each():
                if shape.is_text():
                    ports.setdefault(shape.text_string, []).append(
                        (layer_name.split(".")[0], shape.dtext.x, shape.dtext.y))
        for cell in source.each_cell():
            cell.shapes(index).clear()
    target = layout.create_cell(name)
    target.copy_tree(tops[0])
    return target, ports


# via cuts and the pads drawn around them, (cut, lower pad, upper pad)
VIAS = {"via1": ("met1", "met2", 0.15, 0.32, 0.32), "via2": ("met2", "met3", 0.2, 0.37, 0.5),
        "via3": ("met3", "met4", 0.2, 0.5, 0.5), "via4": ("met4", "met5", 0.8, 1.18, 1.6)}
METALS = ("met1", "met2", "met3", "met4", "met5")


def stack(cell, x, y, bottom, top):
    """Vias from one metal up to another at a point, with pads big enough to stand alone."""
    for index in range(METALS.index(bottom), METALS.index(top)):
        name = f"via{index + 1}"
        lower, upper, cut, lower_pad, upper_pad = VIAS[name]
        centred(cell, name, x, y, cut, cut)
        centred(cell, lower, x, y, lower_pad, lower_pad)
        centred(cell, upper, x, y, upper_pad, upper_pad)


def tap_line(cell, x, y):
    """Via2 from a metal2 stub onto a narrow metal3 line, its pad drawn along the line."""
    centred(cell, "via2", x, y, 0.2, 0.2)
    centred(cell, "met2", x, y, 0.37, 0.37)
    rect(cell, "met3", x - 0.17, y - 0.25, x + 0.17, y + 0.25)


def vertical(cell, metal, x, y0, y1, width=LINE_WIDTH):
    return rect(cell, metal, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))


def horizontal(cell, metal, y, x0, x1, width=LINE_WIDTH):
    return rect(cell, metal, min(x0, x1), y - width / 2, max(x0, x1), y + width / 2)


class Placed:
    """A cell instance and its port points in the core's coordinates."""

    def __init__(self, top, cell, ports, transform):
        self.cell = cell
        self.transform = transform
        top.insert(db.DCellInstArray(cell.cell_index(), transform))
        self.box = cell.dbbox().transformed(transform)
        self.ports = {name: [transform * db.DPoint(x, y) for _, x, y in points] for name, points in ports.items()}

    def port(self, name):
        points = self.ports.get(name)
        if not points:
            raise RuntimeError(f"{self.cell.name}: no port {name}")
        return points[0]


def column_order(side):
    """Switch cells of one side from the bottom of its column up: the cells of the lower half of
    the array first, since their bottom-plate buses reach only that far."""
    if side == "p":
        bits = (9, 8, 7, 6, 5, 4, 3, 2, 1, 0)
    else:
        bits = (4, 3, 2, 1, 0, 9, 8, 7, 6, 5)
    cells = [(f"dac_switch_{BIT_GROUPS[bit]}", bit) for bit in bits]
    return cells + [("dac_switch_dummy", None)] if side == "p" else [("dac_switch_dummy", None)] + cells


def place_column(top, cells, side, edge, ceiling, clear):
    """Stack a side's switch cells from `ceiling` down, ports towards the array (`edge` is the
    column's inner edge), each moved down until `clear(bus, y)` accepts its plate wire."""
    placed = []
    y = ceiling
    for name, bit in reversed(column_order(side)):
        cell, ports = cells[name]
        box = cell.dbbox()
        plate = ports["plate"][0]
        bus = f"bottom_{side}{bit}" if bit is not None else f"dummy_{side}"
        while not clear(bus, snap(y - box.top + plate[2])):
            y = snap(y - 0.05)
        if side == "p":
            transform = db.DTrans(db.DTrans.M90, db.DVector(snap(edge + box.left), snap(y - box.top)))
        else:
            transform = db.DTrans(db.DVector(snap(edge - box.left), snap(y - box.top)))
        each = Placed(top, cell, ports, transform)
        each.bit = bit
        placed.append(each)
        y = snap(each.box.bottom - CELL_GAP)
    return placed


# top-plate bundle: line widths and the gap between a line and its neighbour
STRIP = 0.5
GROUND_LINE = 0.4
TRACK_GAP = 0.8
BUNDLE_PITCH = 1.25
PLANE_MARGIN = 0.5
OUTER_PLANE_MARGIN = 1.4
TERMINAL_INSET = 1.5

P_LINES = ["vss", "vdd", "vinp", "vref", "vcm", "ibias"] + [f"bit_p[{bit}]" for bit in reversed(range(BITS))] \
    + ["sample_drive", "sample_top_drive"]
N_LINES = ["vss", "vdd", "vinn", "vref"] + [f"bit_n[{bit}]" for bit in reversed(range(BITS))] + ["sample_drive"]
SUPPLIES = ("vss", "vdd", "vref")
# levels of the channel under the buffers, from the top down
LEVELS = [f"bit_n[{bit}]" for bit in reversed(range(BITS))] + [f"bit_p[{bit}]" for bit in reversed(range(BITS))] \
    + ["sample_drive", "sample_top_drive", "latch_drive"]


def width_of(net):
    return SUPPLY_WIDTH if net in SUPPLIES else LINE_WIDTH


def line_positions(nets, start, direction):
    """Centres of a channel's vertical lines, packed from `start` in `direction` (+1 or -1)."""
    positions = {}
    x = start
    for net in nets:
        width = width_of(net)
        positions[net] = snap(x + direction * width / 2)
        x += direction * (width + LINE_PITCH - LINE_WIDTH)
    return positions, x


def ground_line(cell, metal_box, inset=0.3):
    """A grounded metal4 line with via3 to the plane under it along its length, none within
    `inset` of its ends."""
    rect(cell, "met4", metal_box.left, metal_box.bottom, metal_box.right, metal_box.top)
    shift = inset - 0.3
    if metal_box.width() >= metal_box.height():
        via3_along(cell, metal_box.left + shift, metal_box.right - shift, metal_box.center().y)
    else:
        via3_along(cell, metal_box.bottom + shift, metal_box.top - shift, metal_box.center().x, along_y=True)


def cdac_exits(cdac_box, manifest):
    """Centres of the top_p and top_n lines where they leave the cdac at its top edge."""
    exits = manifest.get("exits")
    if not exits:
        raise RuntimeError("the cdac manifest gives no top-plate exits; rebuild the cdac")
    (x_p, y_p), (x_n, y_n) = exits["top_p"], exits["top_n"]
    if abs(x_n - x_p - 2 * BUNDLE_PITCH) > 1e-3 or abs(y_p - y_n) > 1e-3:
        raise RuntimeError(f"the cdac's exits {exits} are not two bundle pitches apart at one height")
    return x_p, x_n, y_p


def bundle(top, x_p, x_n, y_exit, y_n, x_end, branches):
    """The two top-plate routes from the cdac to the comparator: up from the exit, then right, in
    the order ground, top_p, ground, top_n, ground, over a grounded metal3 plane. `branches` gives
    the taps to the top-plate gates: ("n", y) off the rising part of top_n, ("p", x) off the level
    part of top_p. Returns the plane's outline."""
    y_p = snap(y_n + 2 * BUNDLE_PITCH)
    grounds_x = [snap(x_p - BUNDLE_PITCH), snap(x_p + BUNDLE_PITCH), snap(x_n + BUNDLE_PITCH)]
    grounds_y = [snap(y_p + BUNDLE_PITCH), snap(y_n + BUNDLE_PITCH), snap(y_n - BUNDLE_PITCH)]
    ground_end = snap(x_end - 1.45)
    half_strip, half_ground = STRIP / 2, GROUND_LINE / 2

    # plane under the rising and the level parts
    # The plane reaches further out on the far side, where the nets of the top region pass under
    # it, so that they stay covered to a clock's clearance from top_p.
    rise = db.DBox(grounds_x[0] - half_ground - OUTER_PLANE_MARGIN, y_exit, grounds_x[2] + half_ground + PLANE_MARGIN,
                   grounds_y[0] + half_ground + PLANE_MARGIN)
    level = db.DBox(rise.left, grounds_y[2] - half_ground - PLANE_MARGIN, snap(x_end - 1.45), rise.top)
    for box in (rise, level):
        rect(top, "met3", box.left, box.bottom, box.right, box.top)

    # top-plate lines as nested corners
    vertical(top, "met4", x_p, y_exit, y_p + half_strip, STRIP)
    horizontal(top, "met4", y_p, x_p - half_strip, x_end + half_strip, STRIP)
    vertical(top, "met4", x_n, y_exit, y_n + half_strip, STRIP)
    horizontal(top, "met4", y_n, x_n - half_strip, x_end + half_strip, STRIP)

    # ground lines, cut where a branch passes
    cuts_rise = [y for side, y in branches if side == "n"]
    cuts_level = [x for side, x in branches if side == "p"]
    for index, (x, y) in enumerate(zip(grounds_x, grounds_y)):
        pieces = [(y_exit, y + half_ground)]
        if index == 2:
            for cut in sorted(cuts_rise):
                start, end = pieces.pop()
                pieces += [(start, cut - half_strip - 0.3), (cut + half_strip + 0.3, end)]
        for y0, y1 in pieces:
            ground_line(top, db.DBox(x - half_ground, y0, x + half_ground, y1))
        pieces = [(x - half_ground, ground_end)]
        if index == 0:
            for cut in sorted(cuts_level):
                start, end = pieces.pop()
                pieces += [(start, cut - half_strip - 0.3), (cut + half_strip + 0.3, end)]
        for x0, x1 in pieces:
            ground_line(top, db.DBox(x0, y - half_ground, x1, y + half_ground), inset=0.8)
    return rise, level, y_p, grounds_x, grounds_y


def plate_to_bus(top, pin, bus_point, bus):
    """A switch cell's plate over to its bottom-plate bus in the array, on metal2, with the bus
    carried on in metal3 to the wire's height."""
    x = bus_point.x
    stub(top, pin.x, x, pin.y)
    stack(top, x, pin.y, "met2", "met3")
    vertical(top, "met3", x, bus_point.y, pin.y)
    label(top, "met2", bus, snap((pin.x + x) / 2), pin.y, 0.3, 0.37)


def stub(top, start, x_end, y, metal="met2", width=0.37):
    """A pin's metal2 carried sideways from its point in the cell to x_end."""
    horizontal(top, metal, y, start, x_end, width)


def build(output=OUTPUT):
    output = Path(output)
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("adc_core")
    names = ["cdac", "comparator", "top_switch", "dac_switch_dummy", "buffers"] \
        + sorted({f"dac_switch_{group}" for group in BIT_GROUPS.values()})
    cells = {name: load(layout, name) for name in names}
    cdac_manifest = json.loads((GDS / "cdac.manifest.json").read_text())

    # array in place, and where its ports are
    cdac = Placed(top, *cells["cdac"], db.DTrans())
    x_p, x_n, y_exit = cdac_exits(cdac.box, cdac_manifest)
    buses = {name: points[0] for name, points in cdac.ports.items()
             if name.startswith(("bottom_", "dummy_"))}

    # The bridge nodes stay inside the array. Their names are repeated at the top so that the
    # geometry check can find them in the core.
    for name in ("bridge_p", "bridge_n"):
        point = cdac.port(name)
        label(top, "met4", name, point.x, point.y, 0.4, 0.4)

    # gate of top_n in the inner corner of the bundle, ports towards it
    gate_cell, gate_ports = cells["top_switch"]
    gate_box = gate_cell.dbbox()
    gap_lines = [snap(x_n + BUNDLE_PITCH + GROUND_LINE / 2 + PLANE_MARGIN + 0.65 + index * 0.7) for index in range(3)]
    left = snap(gap_lines[-1] + 0.4)
    gate_n = Placed(top, gate_cell, gate_ports,
                    db.DTrans(db.DVector(snap(left - gate_box.left), snap(y_exit + 1.0 - gate_box.bottom))))

    # comparator, its inputs level with the bundle
    comparator_cell, comparator_ports = cells["comparator"]
    comparator_box = comparator_cell.dbbox()
    y_comparator = snap(gate_n.box.top + 1.7)
    x_comparator = snap(gate_n.box.right + 6.0 - comparator_box.left)
    comparator = Placed(top, comparator_cell, comparator_ports, db.DTrans(db.DVector(x_comparator, y_comparator)))
    pins = {name: comparator.port(name) for name in ("inp", "inn", "vss", "vdd", "ibias", "latch", "outp", "outn")}
    y_n = pins["inp"].y
    x_end = snap(comparator.box.left - TERMINAL_INSET)

    # gate of top_p above the level part, rotated so its ports face down onto top_p
    top_pin = db.DPoint(*gate_ports["top"][0][1:])
    x_branch = snap(x_n + BUNDLE_PITCH + 2.0)
    y_gate = snap(y_n + 2 * BUNDLE_PITCH + BUNDLE_PITCH + 3.05)
    rotation = db.DTrans(db.DTrans.R90)
    turned = rotation * top_pin
    gate_p = Placed(top, gate_cell, gate_ports,
                    db.DTrans(db.DTrans.R90, db.DVector(snap(x_branch - turned.x), snap(y_gate - gate_box.left))))
    y_branch = gate_n.port("top").y
    planes = bundle(top, x_p, x_n, y_exit, y_n, x_end, [("n", y_branch), ("p", x_branch)])
    rise, level, y_p, grounds_x, grounds_y = planes

    # top plates down to the comparator's inputs at the end of the bundle
    x_stack = x_end
    stack(top, x_stack, y_n, "met2", "met4")
    stub(top, x_stack, pins["inp"].x, y_n)
    x_jog = snap(x_end - 0.8)
    stack(top, x_jog, y_p, "met3", "met4")
    vertical(top, "met3", x_jog, y_p, pins["inn"].y)
    stack(top, x_jog, pins["inn"].y, "met2", "met3")
    stub(top, x_jog, pins["inn"].x, pins["inn"].y)

    # branches to the two gates' top pins
    pin = gate_n.port("top")
    horizontal(top, "met4", pin.y, x_n, pin.x + 0.2, STRIP)
    stack(top, pin.x, pin.y, "met2", "met4")
    pin = gate_p.port("top")
    vertical(top, "met4", pin.x, y_p, pin.y - 0.2, STRIP)
    stack(top, pin.x, pin.y, "met2", "met4")
    label(top, "met4", "top_p", x_p, snap(y_exit + 2.0), 0.4, 0.4)
    label(top, "met4", "top_n", x_n, snap(y_exit + 2.0), 0.4, 0.4)

    # Every net that leaves the top region for the P channel runs left on metal2 at a height of its
    # own, under the bundle's plane where it passes it: (net, y, x where it starts).
    westward = []

    # the inner gate's other pins: up the gap beside the bundle, then west
    escapes = {"sample_top": "sample_top_drive", "vcm": "vcm", "vdd": "vdd"}
    for index, (pin_name, net) in enumerate(escapes.items()):
        pin = gate_n.port(pin_name)
        x = gap_lines[index]
        y = snap(gate_n.box.top + 0.6 + 0.7 * index)
        stub(top, x, pin.x + 0.2, pin.y)
        tap_line(top, x, pin.y)
        vertical(top, "met3", x, pin.y, y, 0.3)
        tap_line(top, x, y)
        westward.append((net, y, x))
    pin = gate_n.port("vss")
    stub(top, rise.right - 0.4, pin.x + 0.2, pin.y)
    stack(top, snap(rise.right - 0.4), pin.y, "met2", "met3")

    # the comparator's supplies and bias west under the bundle, its ground tied to the plane
    for name in ("vss", "vdd", "ibias"):
        westward.append((name, pins[name].y, pins[name].x + 0.2))
    stack(top, snap(rise.left + 0.5), pins["vss"].y, "met2", "met3")

    # the outer gate's ring down onto the plane, its vcm and vdd west and sample_top east
    plane_top = rise.top
    x = snap(gate_p.box.right - 1.0)
    y = snap(gate_p.box.bottom + 0.3)
    stack(top, x, y, "met1", "met3")
    vertical(top, "met3", x, plane_top - 0.2, y)
    for pin_name, net, offset in (("vcm", "vcm", 0.75), ("vdd", "vdd", 1.45)):
        pin = gate_p.port(pin_name)
        y = snap(plane_top + offset)
        vertical(top, "met2", pin.x, pin.y + 0.2, y - 0.185, 0.37)
        westward.append((net, y, pin.x + 0.185))
    pin = gate_p.port("sample_top")
    y_sample_top = snap(plane_top + 0.75)
    x_sample_top = snap(gate_p.box.right + 1.5)
    vertical(top, "met2", pin.x, pin.y + 0.2, y_sample_top - 0.185, 0.37)
    stub(top, pin.x - 0.185, x_sample_top, y_sample_top)
    stack(top, x_sample_top, y_sample_top, "met2", "met3")

    # comparator outputs up on metal4, latch down from the channel on metal3
    x_outn, x_outp, x_latch = (snap(comparator.box.left - offset) for offset in (1.2, 2.2, 3.2))
    for name, x in (("outn", x_outn), ("outp", x_outp), ("latch", x_latch)):
        stub(top, x, pins[name].x + 0.2, pins[name].y)
        stack(top, x, pins[name].y, "met2", "met4" if name != "latch" else "met3")

    # switch columns below the top region, with a channel of vertical lines on each side
    _, p_width = line_positions(P_LINES, 0.0, 1)
    _, n_width = line_positions(N_LINES, 0.0, -1)
    p_edge = snap(cdac.box.left - 2 * CHANNEL_GAP - p_width)
    n_edge = snap(cdac.box.right + 2 * CHANNEL_GAP - n_width)
    p_lines, _ = line_positions(P_LINES, p_edge + CHANNEL_GAP, 1)
    n_lines, _ = line_positions(N_LINES, n_edge - CHANNEL_GAP, -1)
    cdac_metal2 = db.Region(cdac.cell.begin_shapes_rec(layout.find_layer(*LAYERS["met2"]))).merged()
    metal2_boxes = [polygon.bbox().to_dtype(layout.dbu) for polygon in cdac_metal2.each()]

    def clear(bus, y):
        """A plate wire at y passes under the array or reaches its bus inside the array's outline
        without meeting its metal2."""
        if y < cdac.box.bottom - 0.5:
            return True
        if y > cdac.box.top - 2.0 or y < cdac.box.bottom + 2.0:
            return False
        x = buses[bus].x
        edge = cdac.box.left if bus.startswith(("bottom_p", "dummy_p")) else cdac.box.right
        wire = db.DBox(min(x, edge) - 0.34, y - 0.325, max(x, edge) + 0.34, y + 0.325)
        return not any(box.overlaps(wire) for box in metal2_boxes)

    ceiling = snap(gate_n.box.top - 0.5)
    columns = {"p": place_column(top, cells, "p", p_edge, ceiling, clear),
               "n": place_column(top, cells, "n", n_edge, ceiling, clear)}
    taps = {}

    # pins of the switch cells onto the channel's lines, plates into the array's buses
    for side, lines in (("p", p_lines), ("n", n_lines)):
        for each in columns[side]:
            for pin_name, points in each.ports.items():
                pin = points[0]
                if pin_name == "plate":
                    bus = f"bottom_{side}{each.bit}" if each.bit is not None else f"dummy_{side}"
                    plate_to_bus(top, pin, buses[bus], bus)
                    continue
                net = {"in": "vinp" if side == "p" else "vinn", "sample": "sample_drive",
                       "bit": f"bit_{side}[{each.bit}]"}.get(pin_name, pin_name)
                x = lines[net]
                stub(top, pin.x, x, pin.y)
                stack(top, x, pin.y, "met2", "met3")
                taps.setdefault((side, net), []).append(pin.y)

    # the nets from the top region onto the P channel's lines
    for net, y, x in westward:
        stub(top, x, p_lines[net], y)
        stack(top, p_lines[net], y, "met2", "met3")
        taps.setdefault(("p", net), []).append(y)

    # buffers above the comparator, and the channel of levels under them
    base = snap(comparator.box.top + 1.5)
    levels = {net: snap(base + (len(LEVELS) - 1 - index) * LINE_PITCH) for index, net in enumerate(LEVELS)}
    buffer_cell, buffer_ports = cells["buffers"]
    buffer_box = buffer_cell.dbbox()
    buffers = Placed(top, buffer_cell, buffer_ports,
                     db.DTrans(db.DVector(snap(cdac.box.right - 2.0 - buffer_box.right),
                                          snap(max(levels.values()) + 1.5 - buffer_box.bottom))))
    if buffers.box.left < p_lines["sample_top_drive"] + 2.0:
        raise RuntimeError("the buffers reach over the P channel")

    # each output down to its level, along it to its lines
    for net, y in levels.items():
        pin = buffers.port(net)
        vertical(top, "met2", pin.x, y - 0.185, pin.y + 0.2, 0.37)
        stack(top, pin.x, y, "met2", "met3")
        ends = [pin.x]
        if net in p_lines:
            ends.append(p_lines[net])
            taps.setdefault(("p", net), []).append(y)
        if net in n_lines:
            ends.append(n_lines[net])
            taps.setdefault(("n", net), []).append(y)
        if net == "latch_drive":
            ends.append(x_latch)
            vertical(top, "met3", x_latch, pins["latch"].y, y)
        if net == "sample_top_drive":
            ends.append(x_sample_top)
            vertical(top, "met3", x_sample_top, y_sample_top, y)
        horizontal(top, "met3", y, min(ends) - LINE_WIDTH / 2, max(ends) + LINE_WIDTH / 2)
        label(top, "met3", net, snap(pin.x + 0.6 if pin.x < max(ends) else pin.x - 0.6), y, 0.3, 0.3)

    # buffer supplies west onto the P channel's lines
    for name in ("vss", "vdd"):
        pin = buffers.port(name)
        stub(top, p_lines[name], pin.x + 0.2, pin.y)
        stack(top, p_lines[name], pin.y, "met2", "met3")

    # supply straps on metal5 above everything, joining the two channels
    y_inputs = snap(buffers.box.top + 1.0)
    straps = {}
    y = y_inputs
    for name in SUPPLIES:
        straps[name] = snap(y + 1.0)
        horizontal(top, "met5", straps[name], p_lines[name] - 1.0, n_lines[name] + 1.0, 2.0)
        for x in (p_lines[name], n_lines[name]):
            stack(top, x, straps[name], "met3", "met5")
        y = snap(y + 3.6)
    ring_inner_top = snap(y)

    # lines of both channels, from where they start down to their lowest tap
    edge_top = snap(ring_inner_top + 0.6 + 1.0)
    for side, lines in (("p", p_lines), ("n", n_lines)):
        for net, x in lines.items():
            found = taps.get((side, net))
            if not found:
                raise RuntimeError(f"nothing taps {net} on the {side} side")
            start = levels[net] if net in levels else edge_top
            vertical(top, "met3", x, min(found) - 0.3, start, width_of(net))

    # ring on vss around the core, every port carried out across it
    inside = top.dbbox()
    inside = db.DBox(inside.left - RING_MARGIN, inside.bottom - RING_MARGIN, inside.right + RING_MARGIN, ring_inner_top)
    ring = guard_ring(top, inside, "p")
    stack(top, p_lines["vss"], snap((ring.outer.top + ring.inner.top) / 2), "met1", "met3")
    for name in ("vss", "vdd", "vref", "vinp", "vcm", "ibias"):
        label(top, "met3", name, p_lines[name], snap(edge_top - 0.3), width_of(name), 0.4)
    label(top, "met3", "vinn", n_lines["vinn"], snap(edge_top - 0.3), LINE_WIDTH, 0.4)
    for name, x in (("outn", x_outn), ("outp", x_outp)):
        vertical(top, "met4", x, pins[name].y, edge_top)
        label(top, "met4", name, x, snap(edge_top - 0.3), LINE_WIDTH, 0.4)
    for name in ["sample", "sample_top", "latch"] + [f"d[{bit}]" for bit in reversed(range(BITS))]:
        pin = buffers.port(name)
        vertical(top, "met2", pin.x, pin.y - 0.2, edge_top, 0.37)
        label(top, "met2", name, pin.x, snap(edge_top - 0.3), 0.37, 0.4)

    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    terminals = {"comparator": comparator.box, "top_switch_p": gate_p.box, "top_switch_n": gate_n.box}
    write_manifest(output, {"cdac": cdac.transform, "comparator": comparator.transform}, ring, terminals)
    box = top.dbbox()
    print(f"adc_core: wrote {output}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")
    placed = {"cdac": cdac, "comparator": comparator, "buffers": buffers, "top_switch_p": gate_p, "top_switch_n": gate_n}
    return layout, top, ring, placed, {"exit": (x_p, x_n, y_exit), "lines": {"p": p_lines, "n": n_lines}}


def moved(box, transform):
    corners = db.DBox(*box).transformed(transform)
    return [round(value, 3) for value in (corners.left, corners.bottom, corners.right, corners.top)]


def write_manifest(output, blocks, ring, terminals):
    """The matched groups, rings and units of the blocks in the core's coordinates, and the
    top-plate nets with the blocks they end in."""
    matched, rings, units = [], [{"name": "adc_core", "tap": "p", "box": moved(
        [ring.inner.left, ring.inner.bottom, ring.inner.right, ring.inner.top], db.DTrans())}], []
    for name, transform in blocks.items():
        manifest = json.loads((GDS / f"{name}.manifest.json").read_text())
        for group in manifest["matched"]:
            halves = {half: [moved(box, transform) for box in boxes] for half, boxes in group["halves"].items()}
            matched.append({"name": f"{name}.{group['name']}", "layer": group["layer"], "halves": halves})
        for each in manifest["rings"]:
            rings.append({"name": f"{name}.{each['name']}", "tap": each["tap"], "box": moved(each["box"], transform)})
        for unit in manifest.get("units", []):
            units.append(dict(unit, box=moved(unit["box"], transform)))
    manifest = {"generated_by": GENERATOR, "cell": "adc_core", "matched": matched, "rings": rings, "units": units,
                "shielded": ["top_p", "top_n"], "ground": "vss", "bridges": ["xcdac_bridge_p", "xcdac_bridge_n"],
                "terminals": [{"name": name, "box": moved([box.left, box.bottom, box.right, box.top], db.DTrans())}
                              for name, box in terminals.items()]}
    path = output.with_suffix(".manifest.json")
    path.write_text(json.dumps(manifest, indent=1) + "\n")
    return path
