"""Capacitor DAC layout"""

import json
from pathlib import Path

import klayout.db as db

from codara import ROOT
from codara.blocks.cdac import MIM, cdac, side_units
from codara.blocks.circuit import Element, load_sizing
from codara.layout.devices import DEVICES, cell_name, generate, read_device
from codara.layout.geometry import label, rect, snap, stack
from codara.primitives import cap_array
from codara.primitives.cap_array import KEEP_OUT, Channel, Segment, Spine, UnitCell, UnitGrid
from codara.primitives.guard_ring import guard_ring
from codara.spice import pdk_root

OUTPUT = ROOT / "build" / "gds" / "cdac.gds"
FOLDER = DEVICES / "cdac"
GENERATOR = "python3 -m codara.cells layout (codara/cells/cdac.py)"

COLUMNS = 6
ROWS = 5
PITCH_X = 9.0
EDGE_PLANE = 3.5
EXIT_MARGIN = 0.5
BUS_PITCH = 0.8
BUS_WIDTH = 0.4
RING_MARGIN = 1.0

# Columns of the P LSB units in rows 1 to 5 and of the P MSB units in rows -1 to -5. Every N unit sits
# at the negative of its P twin's site, so the N LSB units take the same columns in rows -1 to -5
# and the N MSB units the same columns in rows 1 to 5. Both sets are symmetric in x, and the P rows
# sum to zero in y (7+14+18+24+30 against 6+12+21+24+30), so both sides share the array's centre.
LSB_COLUMNS = {1: (0, -1, 1, -2, 2, -3, 3), 2: (0, -1, 1, -2, 2, -3, 3), 3: (-1, 1, -2, 2, -3, 3),
               4: (-1, 1, -2, 2, -3, 3), 5: (-1, 1, -2, 2, -3, 3)}
MSB_COLUMNS = {1: (-4, 4, -5, 5, -6, 6), 2: (-4, 4, -5, 5, -6, 6), 3: (0, -4, 4, -5, 5, -6, 6),
               4: (-4, 4, -5, 5, -6, 6), 5: (-4, 4, -5, 5, -6, 6)}

# bridge halves in row 0, each side's pair at b and -b
BRIDGE_COLUMNS = {"p": (-1, 1), "n": (-2, 2)}

# bridge-node links, lower site first: through the channels between LSB rows (the P links and
# their N twins), and from each bridge half to the LSB unit next to it
LINKS = (((2, 2), (2, 3)), ((2, 4), (2, 5)), ((-2, -3), (-2, -2)), ((-2, -5), (-2, -4)),
         ((-1, 0), (-1, 1)), ((1, 0), (1, 1)), ((-2, -1), (-2, 0)), ((2, -1), (2, 0)))


def sites():
    """Site of every unit: {site: (side, top net, bottom net)}."""
    placement = {}
    for side, sign in (("p", 1), ("n", -1)):
        units = side_units(side)
        msb = [unit for unit in units if unit[0].startswith("top")]
        lsb = [unit for unit in units if unit[0].startswith("bridge")]
        lsb_sites = [(column, row) for row in range(1, ROWS + 1) for column in LSB_COLUMNS[row]]
        msb_sites = [(column, -row) for row in range(1, ROWS + 1) for column in MSB_COLUMNS[row]]
        if len(lsb_sites) != len(lsb) or len(msb_sites) != len(msb):
            raise RuntimeError("site count differs from the unit count")
        for (column, row), unit in zip(lsb_sites + msb_sites, lsb + msb):
            site = (sign * column, sign * row)
            if site in placement:
                raise RuntimeError(f"site {site} is taken twice")
            placement[site] = (side,) + unit
    return placement


def exits_up(side, row):
    """P units in odd rows and N units in even rows run their top plates up, the rest down, so
    that the LSB rows pair up on one bridge-node track and the MSB rows between them share one."""
    return (abs(row) % 2 == 1) == (side == "p")


def unit_cells(layout, sizing, folder):
    """The unit and the bridge half as drawn by the kit's generator."""
    size = sizing["cdac"]
    elements = [Element("unit", MIM, ("a", "b"), size["unit_um"], size["unit_um"]),
                Element("half", MIM, ("a", "b"), size["bridge_half_um"], size["bridge_half_um"])]
    return [UnitCell.read(read_device(layout, cell_name(element), folder)) for element in elements]


def device_elements(sizing=None):
    return list(cdac(sizing)[0].elements)


def build_devices(sizing=None, folder=FOLDER):
    return generate(device_elements(sizing), pdk_root(), folder)


def place(grid, top, unit, half, site_map):
    """Every site of the array and its dummy ring, with the bridge halves in row 0."""
    ring = COLUMNS + 1
    placed = {}
    for column in range(-ring, ring + 1):
        for row in range(-ROWS - 1, ROWS + 2):
            site = (column, row)
            bridge = [side for side, columns in BRIDGE_COLUMNS.items() if row == 0 and column in columns]
            if site in site_map:
                side, top_net, bottom_net = site_map[site]
                placed[site] = grid.place(top, site, unit, top_net, bottom_net, side)
            elif bridge:
                side = bridge[0]
                placed[site] = grid.place(top, site, half, f"bridge_{side}", f"top_{side}", f"bridge_{side}")
            else:
                placed[site] = grid.place(top, site, unit, "vss", "vss", "dummy")
    return placed


def build(output=OUTPUT, sizing=None, folder=FOLDER):
    output = Path(output)
    sizing = sizing or load_sizing()
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("cdac")
    unit, half = unit_cells(layout, sizing, folder)
    site_map = sites()
    ring = COLUMNS + 1

    # taps per channel set the row pitch
    taps = {}
    for (column, row), (side, top_net, bottom_net) in site_map.items():
        channel = row if row > 0 else row - 1
        taps.setdefault(channel, set()).add(bottom_net)
    wires = max(len(nets) for nets in taps.values())
    plane = max(4.5, 0.3 + wires * cap_array.WIRE_PITCH)
    pitch_y = snap(unit.plate.height() + 2 * KEEP_OUT + plane)
    grid = UnitGrid(PITCH_X, pitch_y, unit)
    print(f"cdac: unit {unit.capm.width():.2f} um, half {half.capm.width():.2f} um, "
          f"pitch {PITCH_X} x {pitch_y} um, {wires} metal2 wires at most in a channel")
    placed = place(grid, top, unit, half, site_map)

    # outline of the array, the spines beside it and the buses outside them
    left = grid.origin((-ring, 0)).x + unit.plate.left - KEEP_OUT
    right = grid.origin((ring, 0)).x + unit.plate.right + KEEP_OUT
    bottom_edge = grid.origin((0, -ROWS - 1)).y + unit.plate.bottom - KEEP_OUT
    top_edge = grid.origin((0, ROWS + 1)).y + unit.plate.top + KEEP_OUT
    low, high = snap(bottom_edge - EDGE_PLANE), snap(top_edge + EDGE_PLANE)
    ground_bottom = snap(low + cap_array.SPINE_INSET)
    spines = {"left": Spine("left spine", left, -1, 2, ground_bottom),
              "right": Spine("right spine", right, 1, 1, ground_bottom)}
    spine_left = (spines["left"].outer, left)
    spine_right = (right, spines["right"].outer)
    for x0, x1 in (spine_left, spine_right):
        rect(top, "met3", x0, low, x1, high)
    rect(top, "met3", spine_left[0], low, spine_right[1], bottom_edge)
    rect(top, "met3", spine_left[0], top_edge, spine_right[1], high)

    # one channel above every row but the top ring row, its plane clear of both rows' zones, and
    # one along each edge of the array
    channels = {}
    for row in range(-ROWS - 1, ROWS + 1):
        bottom = snap(grid.origin((0, row)).y + unit.plate.top + KEEP_OUT)
        top_y = snap(grid.origin((0, row + 1)).y + unit.plate.bottom - KEEP_OUT)
        channels[row] = Channel(f"channel {row}/{row + 1}", bottom, top_y, spine_left[0], spine_right[1])
    edges = {"top_p": Channel("bottom edge", low, bottom_edge, spine_left[0], spine_right[1]),
             "top_n": Channel("top edge", top_edge, high, spine_left[0], spine_right[1])}

    def channel_of(site, up):
        return channels[site[1] if up else site[1] - 1]

    # links between bridge-node units and through the bridge halves
    links = []
    for lower, upper in LINKS:
        a, b = placed[lower], placed[upper]
        if a.top != b.top:
            raise RuntimeError(f"link {lower} to {upper} joins {a.top} and {b.top}")
        x = a.top_strip.center().x
        if abs(x - b.top_strip.center().x) > 1e-6:
            raise RuntimeError(f"link {lower} to {upper} is not straight")
        channel = channels[lower[1]]
        channel.cross(x, a.zone.top, b.zone.bottom)
        links.append((channel, x, a, b))

    # top-plate exits of the units
    for site, each in placed.items():
        if each.role == "dummy":
            continue
        column, row = site
        if each.role.startswith("bridge"):
            # the bridge half's bottom plate is the MSB top plate, reached by its own strip
            side = each.role[-1]
            up = side == "n"
            strip = each.bottom_strip
            net = each.bottom
        else:
            up = exits_up(each.role, row)
            strip = each.top_strip
            net = each.top
        channel = channel_of(site, up)
        x = strip.center().x
        if up:
            cap_array.vertical(top, x, strip.top - 0.1, channel.track + cap_array.STRIP / 2)
            channel.land(x, "below", net, each.zone.top)
        else:
            cap_array.vertical(top, x, channel.track - cap_array.STRIP / 2, strip.bottom + 0.1)
            channel.land(x, "above", net, each.zone.bottom)

    # one net on each channel's track: bridge nodes locally, MSB top plates out to the spines
    lanes = {"top_p": {"left": spines["left"].lane_x(1), "right": spines["right"].lane_x(0)},
             "top_n": {"left": spines["left"].lane_x(0), "right": spines["right"].lane_x(0)}}
    joins = {}
    for row, channel in channels.items():
        found = [(x, net) for x, _, net, _ in channel.exits]
        if not found:
            continue
        nets = {net for _, net in found}
        if len(nets) != 1:
            raise RuntimeError(f"{channel.name}: more than one net lands, {sorted(nets)}")
        net = nets.pop()
        xs = sorted(x for x, _ in found)
        if net.startswith("bridge"):
            channel.add(Segment(net, xs[0] - 0.25, xs[-1] + 0.25))
        else:
            for segment in outward(channel, net, xs, lanes[net]):
                channel.add(segment)
                for end, is_open in (("left", segment.open_left), ("right", segment.open_right)):
                    if not is_open:
                        joins.setdefault((net, end), []).append(channel.track)
        if net in ("bridge_p", "bridge_n") and row in (1, -2):
            segment = channel.segments[0]
            label(top, "met4", net, snap((segment.x0 + segment.x1) / 2), channel.track, 0.4, 0.4)

    # edge tracks join the spines below and above the array
    for net, channel in edges.items():
        channel.add(Segment(net, lanes[net]["left"], lanes[net]["right"], open_left=False, open_right=False))
        for end in ("left", "right"):
            joins.setdefault((net, end), []).append(channel.track)

    # The left spine carries top_p in its outer lane over the whole height and top_n in its inner
    # lane over the upper half, both up to the top edge of the cell. The right spine has one lane,
    # top_p below the array's middle and top_n above it.
    lane_of = {("top_p", "left"): 1, ("top_n", "left"): 0, ("top_p", "right"): 0, ("top_n", "right"): 0}
    for (net, end), ys in joins.items():
        to_top = end == "left"
        spines[end].occupy(lane_of[(net, end)], net, min(ys), None if to_top else max(ys))
    for (net, end), ys in joins.items():
        for y in ys:
            spines[end].join(lane_of[(net, end)], y)
    for channel in list(channels.values()) + list(edges.values()):
        channel.ground_ends = {y: (spines["left"].reach(y), spines["right"].reach(y)) for y in channel.ground_lines}
        channel.via_span = (left, right)

    # dummies: both plates to the ground line of their channel
    for site, each in placed.items():
        if each.role != "dummy":
            continue
        row = site[1]
        up = row == -ROWS - 1 or 0 <= row <= ROWS
        channel = channel_of(site, up)
        ground = channel.ground_lines[0] if up else channel.ground_lines[1]
        cap_array.tie_dummy(top, each, "above" if up else "below", ground)

    # bottom plates: a metal1 drop to a metal2 wire, P wires out to the left, N wires to the right
    buses = {}
    for side, edge, sign in (("p", spine_left[0], -1), ("n", spine_right[1], 1)):
        names = [f"dummy_{side}"] + [f"bottom_{side}{bit}" for bit in range(10)]
        for index, net in enumerate(names):
            buses[net] = snap(edge + sign * (1.0 + BUS_WIDTH / 2 + index * BUS_PITCH))
    bus_span = {}
    for row, channel in channels.items():
        tapping = [(site, each) for site, each in placed.items() if each.role in ("p", "n")
                   and (site[1] == row if site[1] > 0 else site[1] - 1 == row)]
        if not tapping:
            continue
        levels = channel.wire_levels()
        intervals = {}
        for site, each in tapping:
            x = snap(each.offset.x + cap_array.TAP_X)
            low_x, high_x = intervals.get(each.bottom, (x, x))
            intervals[each.bottom] = (min(low_x, x), max(high_x, x))
        spans = []
        for net, (x0, x1) in intervals.items():
            if net == "dummy_p" or net.startswith("bottom_p"):
                spans.append((net, buses[net] - BUS_WIDTH / 2, x1 + 0.16))
            else:
                spans.append((net, x0 - 0.16, buses[net] + BUS_WIDTH / 2))
        wires = cap_array.pack_wires(spans, levels)
        level_of = {net: level for net, level, _, _ in wires}
        channel.wires = wires
        for site, each in tapping:
            cap_array.tap(top, each, "above" if site[1] > 0 else "below", level_of[each.bottom])
        for net, level, _, _ in wires:
            rect(top, "via2", buses[net] - 0.1, level - 0.1, buses[net] + 0.1, level + 0.1)
            rect(top, "met2", buses[net] - 0.185, level - 0.185, buses[net] + 0.185, level + 0.185)
            bus_span.setdefault(net, []).append(level)

    # The bridge halves' smaller plates leave room beyond their keep-out zones, so the plane reaches
    # down to each zone's edge there and no exit crosses bare substrate.
    for site, each in placed.items():
        if each.role.startswith("bridge"):
            x = grid.origin(site).x
            gap = PITCH_X - unit.plate.width()
            x0, x1 = snap(x - gap + KEEP_OUT), snap(x + PITCH_X - KEEP_OUT)
            rect(top, "met3", x0, each.plate.top + KEEP_OUT, x1, channels[site[1]].bottom)
            rect(top, "met3", x0, channels[site[1] - 1].top, x1, each.plate.bottom - KEEP_OUT)

    # channels drawn once every exit and wire is known, then the links, split where they dive
    for channel in list(channels.values()) + list(edges.values()):
        channel.draw(top)
    for channel, x, a, b in links:
        crossing = next(each for each in channel.crossings if each.x == x)
        if crossing.dive:
            low_top, high_bottom = channel.landings()
            cap_array.vertical(top, x, a.top_strip.top - 0.1, low_top)
            cap_array.vertical(top, x, high_bottom, b.top_strip.bottom + 0.1)
        else:
            cap_array.vertical(top, x, a.top_strip.top - 0.1, b.top_strip.bottom + 0.1)

    # buses down to the ports at the bottom edge
    port_y = snap(low - 1.0)
    for net, x in buses.items():
        if net not in bus_span:
            raise RuntimeError(f"no unit taps {net}")
        rect(top, "met3", x - BUS_WIDTH / 2, port_y - 0.5, x + BUS_WIDTH / 2, max(bus_span[net]) + 0.185)
        label(top, "met3", net, x, port_y - 0.2, BUS_WIDTH, 0.4)
    label(top, "met3", "vss", snap((spine_left[0] + spine_left[1]) / 2), snap((low + bottom_edge) / 2), 0.6, 0.6)

    # Tie the substrate under the array to vss with a closed ring, so that no node of the
    # extracted netlist is left floating on the substrate alone.
    ring = guard_ring(top, top.dbbox().enlarged(RING_MARGIN, RING_MARGIN), "p")
    y = snap((ring.outer.bottom + ring.inner.bottom) / 2)
    rect(top, "met3", spine_left[0], y - 0.2, spine_right[1], low)
    x = spine_left[0] + 1.0
    while x < spine_right[1] - 1.0:
        stack(top, snap(x), y, "met1", "met3")
        x += 2.0

    # spines, the left one up past the ring to the top edge of the cell
    spines["left"].top = snap(ring.outer.top + EXIT_MARGIN)
    spines["right"].top = snap(edges["top_n"].ground_lines[1] + cap_array.GROUND_LINE / 2)
    for spine in spines.values():
        spine.draw(top, low)
    exits = {}
    for net in ("top_p", "top_n"):
        x = lanes[net]["left"]
        exits[net] = [x, spines["left"].top]
        label(top, "met4", net, x, snap(spines["left"].top - 0.2), 0.4, 0.4)

    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    write_manifest(output, placed, sizing, ring, exits)
    box = top.dbbox()
    print(f"cdac: top_p leaves at x = {exits['top_p'][0]}, top_n at x = {exits['top_n'][0]}, y = {exits['top_p'][1]}")
    print(f"cdac: wrote {output}: {box.width():.2f} x {box.height():.2f} um")
    return layout, top, placed, channels


def outward(channel, net, xs, lanes):
    """Segments from the landings out to the spines, passing the fewest links, each of which dives
    under the track."""
    best = None
    for split in range(len(xs) + 1):
        left, right = xs[:split], xs[split:]
        segments, dives = [], 0
        if left:
            inside = [crossing.x for crossing in channel.crossings if lanes["left"] < crossing.x < left[-1] + 0.25]
            segments.append(Segment(net, lanes["left"], left[-1] + 0.25, inside, open_left=False))
            dives += len(inside)
        if right:
            inside = [crossing.x for crossing in channel.crossings if right[0] - 0.25 < crossing.x < lanes["right"]]
            segments.append(Segment(net, right[0] - 0.25, lanes["right"], inside, open_right=False))
            dives += len(inside)
        if best is None or dives < best[0]:
            best = (dives, segments)
    return best[1]


def write_manifest(output, placed, sizing, ring, exits):
    size = sizing["cdac"]
    units, halves = [], {"p": [], "n": []}
    for site, each in sorted(placed.items()):
        if each.role == "dummy":
            continue
        capm = each.capm
        side = each.role[-1]
        halves[side].append([capm.left, capm.bottom, capm.right, capm.top])
        plate = each.plate
        width = size["bridge_half_um"] if each.role.startswith("bridge") else size["unit_um"]
        units.append({"name": f"u_{site[0]}_{site[1]}", "box": [plate.left, plate.bottom, plate.right, plate.top],
                      "top": each.top, "bottom": each.bottom, "w": width, "l": width})
    manifest = {"generated_by": GENERATOR, "cell": "cdac",
                "matched": [{"name": "sides", "layer": "capm", "halves": halves}],
                "rings": [{"name": "cdac", "tap": "p", "box": [ring.inner.left, ring.inner.bottom,
                                                               ring.inner.right, ring.inner.top]}],
                "units": units,
                "shielded": ["top_p", "top_n", "bridge_p", "bridge_n"], "ground": "vss",
                "bridges": ["bridge_p", "bridge_n"], "exits": exits}
    path = output.with_suffix(".manifest.json")
    path.write_text(json.dumps(manifest, indent=1) + "\n")
    return path
