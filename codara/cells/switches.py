"""DAC and top-plate switch layouts"""

import re
from pathlib import Path

import klayout.db as db

from codara import ROOT
from codara.blocks.spice import netlist_text
from codara.blocks.switches import switch_cells, tg_switch as transmission_gate
from codara.layout.devices import DEVICES, generate, load_devices
from codara.layout.geometry import label, rect, snap, via
from codara.layout.placement import place_row
from codara.layout.router import TRACK_PITCH, Channel, Pin
from codara.primitives import tg_switch
from codara.primitives.guard_ring import guard_ring, tap_strip
from codara.spice import pdk_root

OUTPUT = ROOT / "build" / "gds"
FOLDER = DEVICES / "switches"
PRIMITIVE = DEVICES / "tg_switch"
GATE = ("mgate_n", "mgate_p")
TAP_GAP = 0.3
TAP_HEIGHT = 0.6
RING_MARGIN = 0.5

# The channel keeps half the comparator's margin to hold the cells short. That still leaves
# 0.43 um of metal2 spacing between the outer tracks and the via pads on the gate bars.
CHANNEL_MARGIN = 0.5


def device_elements(sizing=None):
    return [element for cell in switch_cells(sizing) for element in cell.elements]


def build_devices(sizing=None, folder=FOLDER):
    return generate(device_elements(sizing), pdk_root(), folder)


def stages(cell):
    """Devices grouped by the net that they drive, in table order, as {net: (nmos, pmos)}.

    A series device drives a stack node, which counts as the output of its gate.
    """
    result = {}
    for element in cell.elements:
        if element.name in GATE:
            continue
        net = re.sub(r"_stack\d+$", "", element.pins[0])
        nmos, pmos = result.setdefault(net, ([], []))
        (pmos if "pfet" in element.model else nmos).append(element)
    return result


def place(cell, devices, lower, upper):
    """The gate at the left, then every stage with its NMOS below and its PMOS above the channel."""
    names = {element.name: element for element in cell.elements}
    placed, x = tg_switch.place(names[GATE[0]], names[GATE[1]], devices, 0.0, lower, upper)
    for nmos, pmos in stages(cell).values():
        row, below = place_row(nmos, devices, x, lower, False)
        placed += row
        row, above = place_row(pmos, devices, x, upper, True)
        placed += row
        x = max(below, above)
    return placed


def well_tap(placed):
    """Level and reach of the n-tap strip above the PMOS row, and its pin."""
    boxes = [each.box() for each in placed if each.above]
    well = db.DBox()
    for box in boxes:
        well += box
    y = snap(well.top + TAP_GAP)
    pin = Pin("vdd", "met1", well.left + 0.2, well.right - 0.2, snap(y + TAP_HEIGHT / 2), True, "well tap")
    return well, y, pin


def route(cell, placed, bottom):
    pins = [pin for each in placed for pin in each.pins()]
    pins.append(well_tap(placed)[2])
    channel = Channel(bottom, pins, margin=CHANNEL_MARGIN)
    channel.pack_tracks(("vss",), ("vdd",), cell.ports)
    return channel


def build_cell(cell, output, folder=FOLDER):
    output = Path(output)
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell.name)
    devices = load_devices(layout, cell.elements, folder)
    nets = {net for element in cell.elements for net in element.pins[:3]}
    print(f"{cell.name}: {len(cell.elements)} elements, {len(devices)} device cells, {len(nets)} nets")

    # plan the channel from a first placement, since only x decides which nets share a track
    lower = 0.0
    upper = route(cell, place(cell, devices, lower, lower), lower).top
    placed = place(cell, devices, lower, upper)
    for each in placed:
        each.insert(top)

    # draw the well tap above the PMOS row, in one nwell with the PMOS
    well, y, _ = well_tap(placed)
    tap_strip(top, "n", well.left + 0.2, y, well.right - 0.2, y + TAP_HEIGHT)
    rect(top, "nwell", well.left + 0.3, well.bottom - 0.3, well.right - 0.3, y + TAP_HEIGHT + 0.3)

    # route every net in the channel
    channel = route(cell, placed, lower)
    if channel.top > upper + 1e-6:
        raise RuntimeError(f"{cell.name}: channel taller than planned")
    channel.assign()
    channel.draw(top)
    print(f"{cell.name}: {len(placed)} devices, {len(set(channel.tracks.values()))} tracks, "
          f"{len(channel.risers)} risers")

    # surround everything with a guard ring on vss
    inside = top.dbbox().enlarged(RING_MARGIN, RING_MARGIN)
    ring = guard_ring(top, inside, "p")
    edge = ring.outer.left
    middle = snap((ring.outer.left + ring.inner.left) / 2)

    # label the ports on metal2 at the left edge, vss on the ring where no device source reaches it
    for port in cell.ports:
        if port in channel.tracks:
            y = channel.tracks[port]
            start = min(riser.x for riser in channel.risers if riser.net == port)
        elif port == "vss":
            y = snap(lower - TRACK_PITCH)
            start = ring.inner.left
        else:
            raise RuntimeError(f"{cell.name}: port {port} reaches no device")
        if port == "vss":
            via(top, "via1", middle, y)
        rect(top, "met2", edge, y - 0.185, start, y + 0.185)
        label(top, "met2", port, edge + 0.2, y, 0.3, 0.37)

    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    box = top.dbbox()
    print(f"wrote {output}: {box.width():.2f} x {box.height():.2f} um")
    return layout, top, placed, ring, channel


def build(folder_or_outputs=OUTPUT, sizing=None, devices=FOLDER):
    """Every switch cell into FOLDER/CELL.gds, or only the cells of a {cell: path} mapping."""
    cells = {cell.name: cell for cell in switch_cells(sizing)}
    if isinstance(folder_or_outputs, dict):
        unknown = set(folder_or_outputs) - set(cells)
        if unknown:
            raise ValueError(f"no switch cell named {sorted(unknown)}")
        outputs = folder_or_outputs
    else:
        outputs = {name: Path(folder_or_outputs) / f"{name}.gds" for name in cells}
    return {name: build_cell(cells[name], path, devices) for name, path in outputs.items()}


def build_primitive(output, size, folder=PRIMITIVE, name="tg_switch"):
    """The bare transmission gate as a cell of its own, with the netlist of its table beside the GDS."""
    output = Path(output)
    cell = transmission_gate(size, name)
    generate(cell.elements, pdk_root(), folder)
    result = build_cell(cell, output, folder)
    netlist = output.with_suffix(".spice")
    netlist.write_text(netlist_text([cell], f"{name} transmission gate from the circuit table"))
    print(f"wrote {netlist}")
    return result
