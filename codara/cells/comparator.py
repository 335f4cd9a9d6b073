"""Comparator layout"""

import json
import re
from pathlib import Path
from dataclasses import replace

import klayout.db as db

from codara import ROOT
from codara.blocks.comparator import PORTS, comparator
from codara.layout.devices import DEVICES, generate, load_devices
from codara.layout.geometry import label, rect, snap, via
from codara.layout.placement import place_row
from codara.layout.router import CHANNEL_MARGIN, TRACK_PITCH, Channel, Pin
from codara.primitives import diff_pair
from codara.primitives.guard_ring import guard_ring, tap_strip
from codara.spice import pdk_root

OUTPUT = ROOT / "build" / "gds" / "comparator.gds"
GROUP_GAP = 3.0
TAP_GAP = 0.8
TAP_HEIGHT = 0.6
RING_MARGIN = 1.0

# Each differential pair of nets runs on two neighbouring tracks between quiet ones, and the
# clocks run at the far end of the channel. Unequal coupling from the latch clock into the
# preamp outputs gave 7.8 mV of systematic offset after extraction when the tracks were in
# name order.
QUIET_FIRST = ("vss", "pre_p", "pre_n", "vdd", "inp", "inn", "ibias", "xpre_tail",
               "xlat_dn", "xlat_dp", "xlat_tl", "setb", "resetb")
CLOCKS_LAST = ("latch", "xlat_clkb", "xlat_clk")
PAIRS = (("pre_p", "pre_n"), ("inp", "inn"), ("xlat_dn", "xlat_dp"), ("setb", "resetb"))


def flatten(cells):
    """Elements of the top cell with nets mapped through every instance."""
    *leaves, top = cells
    library = {cell.name: cell for cell in leaves}
    elements = []
    for instance in top.instances:
        cell = library[instance.cell]
        mapping = dict(zip(cell.ports, instance.pins))
        for element in cell.elements:
            pins = tuple(mapping.get(net, f"{instance.name}_{net}") for net in element.pins)
            elements.append(replace(element, name=f"{instance.name}_{element.name}", pins=pins))
    return elements


def device_elements(sizing=None):
    return flatten(comparator(sizing))


def build_devices(sizing=None, folder=DEVICES):
    return generate(device_elements(sizing), pdk_root(), folder)


def groups(elements):
    by_role = {}
    for element in elements:
        if element.role.startswith("pair"):
            by_role.setdefault(element.role, []).append(element)
    resistors = [element for element in elements if element.kind == "res"]
    pmos = [element for element in elements if "pfet" in element.model]
    nmos = [element for element in elements if "nfet" in element.model and not element.role.startswith("pair")]
    return by_role, resistors, pmos, nmos


def corners(box):
    return [round(value, 3) for value in (box.left, box.bottom, box.right, box.top)]


def write_manifest(output, placed, ring):
    """Matched halves and the ring that the geometry check measures, next to the GDS."""
    halves = {half: [corners(each.box()) for each in placed if each.element.role == f"pair_{half}"]
              for half in ("a", "b")}
    manifest = {
        "generated_by": "codara.cells.comparator",
        "cell": "comparator",
        "matched": [{"name": "input_pair", "layer": "gate", "halves": halves}],
        "rings": [{"name": "comparator", "tap": "p", "box": corners(ring.inner)}],
        "units": [],
        "shielded": [],
        "ground": "vss",
        "bridges": [],
    }
    # keep each box on one line
    text = json.dumps(manifest, indent=2)
    text = re.sub(r"\[\s+([^\[\]{}]*?)\s+\]", lambda match: "[" + re.sub(r",\s+", ", ", match.group(1)) + "]", text)
    path = output.with_name(f"{output.stem}.manifest.json")
    path.write_text(text + "\n")
    print(f"wrote {path}")
    return path


def build(output=OUTPUT, sizing=None, folder=DEVICES):
    output = Path(output)
    elements = flatten(comparator(sizing))
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("comparator")
    devices = load_devices(layout, elements, folder)
    pair, resistors, pmos, nmos = groups(elements)
    nets = {net for element in elements for net in element.pins[:3]}
    print(f"layout: {len(elements)} elements, {len(devices)} device cells, {len(nets)} nets")

    # levels of the two rows on either side of the routing channel
    lower = 0.0
    upper = snap(lower + 2 * CHANNEL_MARGIN + (len(nets) - 1) * TRACK_PITCH)

    # input pair at the left of both rows
    placed, x = diff_pair.pair(pair["pair_a"], pair["pair_b"], pair["pair_dummy"], devices, 0.0, lower, upper)
    pair_right = x

    # remaining NMOS below the channel
    row, _ = place_row(nmos, devices, x, lower, False)
    placed += row

    # loads and PMOS above the channel
    row, x = place_row(resistors, devices, pair_right + GROUP_GAP, upper, True)
    placed += row
    pmos_left = x + GROUP_GAP
    row, pmos_right = place_row(pmos, devices, pmos_left, upper, True)
    placed += row
    pmos_boxes = [each.box() for each in row]
    for each in placed:
        each.insert(top)
    print(f"placement: {len(placed)} devices")

    # substrate tap above the upper pair row and well tap above the PMOS
    pins = [pin for each in placed for pin in each.pins()]
    pair_top = max(each.box().top for each in placed if each.above and each.element.role.startswith("pair"))
    y = snap(pair_top + TAP_GAP)
    tap_strip(top, "p", 0.2, y, pair_right - 0.2, y + TAP_HEIGHT)
    pins.append(Pin("vss", "met1", 0.2, pair_right - 0.2, snap(y + TAP_HEIGHT / 2), True, "pair tap"))
    well_top = max(box.top for box in pmos_boxes)
    y = snap(well_top + TAP_GAP)
    tap_strip(top, "n", pmos_left + 0.2, y, pmos_right - 0.2, y + TAP_HEIGHT)
    pins.append(Pin("vdd", "met1", pmos_left + 0.2, pmos_right - 0.2, snap(y + TAP_HEIGHT / 2), True, "well tap"))

    # nwell over the PMOS group and its tap
    well = db.DBox()
    for box in pmos_boxes:
        well += box
    rect(top, "nwell", well.left + 0.3, well.bottom - 0.3, well.right - 0.3, y + TAP_HEIGHT + 0.3)

    # route every net in the channel
    channel = Channel(lower, pins)
    channel.order_tracks(QUIET_FIRST, CLOCKS_LAST)
    if channel.top > upper + 1e-6:
        raise RuntimeError("channel taller than planned")
    channel.assign()
    channel.draw(top, PAIRS)
    print(f"routing: {len(channel.tracks)} tracks, {len(channel.risers)} risers")

    # guard ring on vss around everything
    inside = top.dbbox().enlarged(RING_MARGIN, RING_MARGIN)
    ring = guard_ring(top, inside, "p")
    edge = ring.outer.left
    middle = snap((ring.outer.left + ring.inner.left) / 2)
    via(top, "via1", middle, channel.tracks["vss"])

    # ports on metal2 at the left edge
    for port in PORTS:
        y = channel.tracks[port]
        start = min(riser.x for riser in channel.risers if riser.net == port)
        rect(top, "met2", edge, y - 0.185, start, y + 0.185)
        label(top, "met2", port, edge + 0.2, y, 0.3, 0.37)

    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    box = top.dbbox()
    print(f"wrote {output}: {box.width():.2f} x {box.height():.2f} um")
    write_manifest(output, placed, ring)
    return layout, top, placed, ring, channel
