"""Input buffer layout"""

from pathlib import Path

import klayout.db as db

from codara import ROOT
from codara.blocks.buffers import INPUTS, buffers, outputs, plain
from codara.layout.devices import DEVICES, generate, load_devices
from codara.layout.geometry import label, rect, snap, via
from codara.layout.placement import place_row
from codara.layout.router import Channel, Pin
from codara.primitives.guard_ring import TAP_WIDTH, guard_ring, tap_strip
from codara.spice import pdk_root

OUTPUT = ROOT / "build" / "gds" / "buffers.gds"
FOLDER = DEVICES / "buffers"
TAP_GAP = 0.3
TAP_HEIGHT = 0.6
RING_MARGIN = 0.5
CHANNEL_MARGIN = 0.5
PAD = 0.37
EDGE_NETS = ("vss", "vdd")


def build_devices(sizing=None, folder=FOLDER):
    return generate(buffers(sizing).elements, pdk_root(), folder)


def stages(cell):
    """The inverters of every pair in port order, as (input, output, nmos, pmos)."""
    names = {element.name: element for element in cell.elements}
    result = []
    for source in INPUTS:
        for net, driver in zip(outputs(source), (source, outputs(source)[0])):
            result.append((driver, net, names[f"mn_{plain(net)}"], names[f"mp_{plain(net)}"]))
    return result


def place(cell, devices, lower, upper):
    """Each inverter's NMOS below the channel and its PMOS above it, pair after pair from the left.

    Returns the placements and the x range of every inverter by the net it drives.
    """
    placed, spans, x = [], {}, 0.0
    for _, net, nmos, pmos in stages(cell):
        row, below = place_row([nmos], devices, x, lower, False)
        placed += row
        row, above = place_row([pmos], devices, x, upper, True)
        placed += row
        spans[net] = (x, max(below, above))
        x = max(below, above)
    return placed, spans


def well_tap(placed):
    """Box of the PMOS row, level of the n-tap strip above it, and the strip's pin."""
    well = db.DBox()
    for each in placed:
        if each.above:
            well += each.box()
    y = snap(well.top + TAP_GAP)
    pin = Pin("vdd", "met1", well.left + 0.2, well.right - 0.2, snap(y + TAP_HEIGHT / 2), True, "well tap")
    return well, y, pin


def ring_box(placed):
    """Inner edge of the guard ring around the devices, the n-tap strip and its well."""
    well, y, _ = well_tap(placed)
    inside = db.DBox(well.left + 0.3, well.bottom - 0.3, well.right - 0.3, y + TAP_HEIGHT + 0.3)
    for each in placed:
        inside += each.box()
    inside = inside.enlarged(RING_MARGIN, RING_MARGIN)
    return db.DBox(snap(inside.left), snap(inside.bottom), snap(inside.right), snap(inside.top))


def port_pins(cell, spans, inner):
    """A pin for every input in the ring's top side and every output in its bottom side.

    An input is reached over its first inverter and an output over the inverter that drives it,
    so the ports keep the order of the pairs along both edges.
    """
    top = snap(inner.top + TAP_WIDTH / 2)
    bottom = snap(inner.bottom - TAP_WIDTH / 2)
    pins = []
    for source in INPUTS:
        first, second = outputs(source)
        x0, x1 = spans[first]
        pins.append(Pin(source, "met2", x0, x1, top, True, "top edge"))
        for net in (first, second):
            if net in cell.ports:
                x0, x1 = spans[net]
                pins.append(Pin(net, "met2", x0, x1, bottom, False, "bottom edge"))
    return pins


def route(cell, placed, spans, bottom):
    inner = ring_box(placed)
    pins = [pin for each in placed for pin in each.pins()]
    pins.append(well_tap(placed)[2])
    pins += port_pins(cell, spans, inner)
    channel = Channel(bottom, pins, margin=CHANNEL_MARGIN)
    channel.pack_tracks(("vss",), ("vdd",), EDGE_NETS)
    return channel


def label_edges(top, cell, channel, ring):
    """Metal2 port labels: inputs on the top edge, outputs on the bottom, supplies on the left."""
    middle = snap((ring.outer.left + ring.inner.left) / 2)
    for port in cell.ports:
        if port in EDGE_NETS:
            if port not in channel.tracks:
                raise RuntimeError(f"{cell.name}: port {port} reaches no device")
            y = channel.tracks[port]
            start = min(riser.x for riser in channel.risers if riser.net == port)
            if port == "vss":
                via(top, "via1", middle, y)
            rect(top, "met2", ring.outer.left, y - PAD / 2, start, y + PAD / 2)
            label(top, "met2", port, ring.outer.left + 0.2, y, 0.3, PAD)
            continue
        risers = [riser for riser in channel.risers if riser.net == port and riser.pin.owner.endswith("edge")]
        if len(risers) != 1:
            raise RuntimeError(f"{cell.name}: port {port} has {len(risers)} edge risers")
        riser = risers[0]
        edge = ring.outer.top if riser.pin.above else ring.outer.bottom
        y = riser.pin.y
        rect(top, "met2", riser.x - PAD / 2, y - PAD / 2 if riser.pin.above else y + PAD / 2, riser.x + PAD / 2, edge)
        inward = -0.2 if riser.pin.above else 0.2
        label(top, "met2", port, riser.x, edge + inward, PAD, 0.3)


def build(output=OUTPUT, sizing=None, folder=FOLDER):
    output = Path(output)
    cell = buffers(sizing)
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell.name)
    devices = load_devices(layout, cell.elements, folder)
    print(f"{cell.name}: {len(cell.elements)} elements, {len(devices)} device cells, {len(INPUTS)} pairs")

    # plan the channel from a first placement, since only x decides which nets share a track
    lower = 0.0
    upper = route(cell, *place(cell, devices, lower, lower), lower).top
    placed, spans = place(cell, devices, lower, upper)
    for each in placed:
        each.insert(top)

    # draw the well tap above the PMOS row, in one nwell with the PMOS
    well, y, _ = well_tap(placed)
    tap_strip(top, "n", well.left + 0.2, y, well.right - 0.2, y + TAP_HEIGHT)
    rect(top, "nwell", well.left + 0.3, well.bottom - 0.3, well.right - 0.3, y + TAP_HEIGHT + 0.3)

    # route every net in the channel, the ports out to the ring
    channel = route(cell, placed, spans, lower)
    if channel.top > upper + 1e-6:
        raise RuntimeError(f"{cell.name}: channel taller than planned")
    channel.assign()
    channel.draw(top)
    print(f"{cell.name}: {len(placed)} devices, {len(set(channel.tracks.values()))} tracks, "
          f"{len(channel.risers)} risers")

    # surround everything with a guard ring on vss and label the ports on its edges
    ring = guard_ring(top, ring_box(placed), "p")
    label_edges(top, cell, channel, ring)

    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    box = top.dbbox()
    print(f"wrote {output}: {box.width():.2f} x {box.height():.2f} um")
    return layout, top, placed, ring, channel
