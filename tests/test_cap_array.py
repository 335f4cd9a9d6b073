"""Unit array primitive tests"""

import json

import klayout.db as db
import pytest

from codara.blocks.circuit import KIT, Element
from codara.spice import pdk_root
from codara.checks import geometry
from codara.layout.devices import cell_name, generate, read_device
from codara.layout.geometry import label, layer
from codara.primitives import cap_array
from codara.primitives.cap_array import KEEP_OUT, Channel, Segment, Spine, UnitCell, UnitGrid

UNIT = Element("unit", KIT + "cap_mim_m3_1", ("top", "bottom"), 6.0, 6.0)


@pytest.fixture(scope="module")
def devices(tmp_path_factory):
    folder = tmp_path_factory.mktemp("devices")
    print(f"\ngenerating one MIM unit in {folder}")
    generate([UNIT], pdk_root(), folder)
    return folder


def two_units(folder, devices, strip=True):
    """Two units on one top net, their plates out to a shielded track above, the way the cdac does it."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("pair")
    unit = UnitCell.read(read_device(layout, cell_name(UNIT), devices))
    grid = UnitGrid(9.0, 20.0, unit)
    placed = [grid.place(top, (column, 0), unit, "top", f"bottom{column}") for column in (0, 1)]

    # channel above the row
    bottom = placed[0].plate.top + KEEP_OUT
    channel = Channel("above", bottom, bottom + 4.5, -2.0, 19.0)
    xs = []
    for each in placed:
        x = each.top_strip.center().x
        cap_array.vertical(top, x, each.top_strip.top - 0.1, channel.track + cap_array.STRIP / 2)
        channel.land(x, "below", "top")
        xs.append(x)
    channel.add(Segment("top", xs[0] - 0.25, xs[1] + 0.25))
    levels = channel.wire_levels()
    channel.wires = [(each.bottom, levels[index], each.offset.x + cap_array.TAP_X - 0.16,
                      each.offset.x + cap_array.TAP_X + 0.16 + 2.0) for index, each in enumerate(placed)]
    for (net, level, x0, x1), each in zip(channel.wires, placed):
        cap_array.tap(top, each, "above", level)
    channel.draw(top)

    # labels for the check
    label(top, "met4", "top", (xs[0] + xs[1]) / 2, channel.track, 0.4, 0.4)
    label(top, "met3", "vss", -1.5, channel.ground_lines[0], 0.4, 0.4)
    for net, level, x0, x1 in channel.wires:
        label(top, "met2", net, x1 - 0.3, level, 0.3, 0.3)

    # the strip under the track left out by cutting the plane around it
    if not strip:
        plane = db.Region(db.DBox(-2.0, channel.bottom, 19.0, channel.top).to_itype(layout.dbu))
        keep = db.Region(top.shapes(layer(layout, "met3"))) - plane
        under_ground = db.Region()
        for y in channel.ground_lines:
            box = db.DBox(-2.0, y - 0.4, 19.0, y + 0.4)
            under_ground += db.Region(box.to_itype(layout.dbu))
        top.shapes(layer(layout, "met3")).clear()
        top.shapes(layer(layout, "met3")).insert(keep + (plane & under_ground))

    stem = folder / ("pair" if strip else "pair_bare")
    layout.write(str(stem.with_suffix(".gds")))
    units = [{"name": f"u{index}", "box": [each.plate.left, each.plate.bottom, each.plate.right, each.plate.top],
              "top": "top", "bottom": each.bottom, "w": 6.0, "l": 6.0} for index, each in enumerate(placed)]
    manifest = {"generated_by": "tests/test_cap_array.py", "cell": "pair", "matched": [], "rings": [],
                "units": units, "shielded": ["top"], "ground": "vss", "bridges": []}
    stem.with_suffix(".manifest.json").write_text(json.dumps(manifest))
    return stem


@pytest.mark.parametrize("strip, expected", [(True, 0), (False, 1)])
def test_shield_strip(tmp_path, devices, strip, expected):
    stem = two_units(tmp_path, devices, strip)
    figures = geometry.check_cell(stem.with_suffix(".gds"), stem.with_suffix(".manifest.json"))
    print(f"strip {strip}: {figures['missing_shields']} missing shields")
    assert figures["missing_shields"] == expected


def test_site_used_twice(devices):
    layout = db.Layout()
    top = layout.create_cell("twice")
    unit = UnitCell.read(read_device(layout, cell_name(UNIT), devices))
    grid = UnitGrid(9.0, 20.0, unit)
    grid.place(top, (0, 0), unit, "top", "bottom")
    with pytest.raises(ValueError):
        grid.place(top, (0, 0), unit, "top", "bottom")


def test_track_crossing_refused():
    channel = Channel("test", 0.0, 4.5, 0.0, 50.0)
    channel.cross(20.0)
    with pytest.raises(RuntimeError):
        channel.add(Segment("top", 10.0, 30.0))
    with pytest.raises(RuntimeError):
        channel.add(Segment("top", 10.0, 20.0 - cap_array.LINK_CLEARANCE + 0.01))
    channel.add(Segment("top", 10.0, 20.0 - cap_array.LINK_CLEARANCE))
    print(f"a track may end {cap_array.LINK_CLEARANCE} um from a link")


def test_link_dives_under_a_listed_track():
    channel = Channel("test", 0.0, 4.5, 0.0, 50.0)
    channel.cross(20.0)
    channel.add(Segment("top", 10.0, 30.0, [20.0]))
    assert channel.crossings[0].dive
    low_top, high_bottom = channel.landings()
    lower, upper = channel.ground_lines
    print(f"dive landings end at {low_top} and start at {high_bottom}, ground lines at {lower} and {upper}")
    assert low_top + cap_array.METAL4_SPACE <= lower - cap_array.GROUND_LINE / 2
    assert high_bottom - cap_array.METAL4_SPACE >= upper + cap_array.GROUND_LINE / 2
    assert channel.crowded() == []

    # a channel too short for the islands cuts its ground lines where the link dives
    short = Channel("short", 0.0, 3.2, 0.0, 50.0)
    print(f"short channel: ground lines {short.ground_lines} cut at a dive")
    assert short.crowded() == list(short.ground_lines)


def test_link_must_span_the_channel():
    channel = Channel("test", 0.0, 4.5, 0.0, 50.0)
    with pytest.raises(RuntimeError):
        channel.cross(20.0, low=0.5)


def test_exit_without_track_refused():
    channel = Channel("test", 0.0, 4.5, 0.0, 50.0)
    channel.land(5.0, "below", "top")
    channel.add(Segment("other", 4.0, 6.0))
    with pytest.raises(RuntimeError):
        channel.check()


def test_metal2_levels_shared_only_with_room():
    wires = cap_array.pack_wires([("a", 0.0, 10.0), ("b", 12.0, 20.0), ("c", 5.0, 15.0)], [1.0, 2.0])
    levels = {net: level for net, level, _, _ in wires}
    print(f"levels {levels}")
    assert levels["a"] == levels["b"] != levels["c"]
    with pytest.raises(RuntimeError):
        cap_array.pack_wires([("a", 0.0, 10.0), ("b", 5.0, 15.0), ("c", 6.0, 7.0)], [1.0, 2.0])


def test_spine_lines_and_reach():
    spine = Spine("test", 0.0, -1, 2, -10.0)
    xs = [spine.line_x(index) for index in range(5)]
    print(f"spine lines at {xs}, plane out to {spine.outer}")
    assert xs[0] == -(cap_array.SPINE_INSET + cap_array.GROUND_LINE / 2)
    assert all(abs(a - b - cap_array.LINE_PITCH) < 1e-9 for a, b in zip(xs, xs[1:]))
    spine.occupy(1, "top_p", -5.0)
    spine.occupy(0, "top_n", 20.0)

    # a ground line runs out past an empty lane and stops at an occupied one
    assert spine.reach(0.0) == xs[2] - cap_array.GROUND_LINE / 2
    assert spine.reach(30.0) == xs[0] - cap_array.GROUND_LINE / 2
    assert spine.reach(-8.0) == xs[4] - cap_array.GROUND_LINE / 2

    # a track into the outer lane cuts both inner ground lines, and may not cross the inner lane
    spine.join(1, 0.0)
    assert sorted(spine.cuts) == [(0, 0.0), (2, 0.0)]
    with pytest.raises(RuntimeError):
        spine.join(1, 25.0)
