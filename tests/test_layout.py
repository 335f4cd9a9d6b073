"""Comparator layout tests"""

import copy

import klayout.db as db
import pytest

from codara.blocks.circuit import load_sizing
from codara.blocks.comparator import PORTS
from codara.cells.comparator import build, build_devices
from codara.layout.geometry import layer
from codara.primitives.diff_pair import centroid


def half_width_sizing():
    sizing = copy.deepcopy(load_sizing())
    sizing["comparator"]["preamp"]["input_n"]["w"] /= 2
    return sizing


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    folder = tmp_path_factory.mktemp("layout")
    cells = {}
    for case, sizing in (("design", None), ("half_width", half_width_sizing())):
        devices = folder / case
        print(f"\ngenerating devices for {case} in {devices}")
        build_devices(sizing, devices)
        cells[case] = build(folder / f"{case}.gds", sizing, devices)
    return cells


def test_guard_ring_closed(layouts):
    layout, top, _, ring, _ = layouts["design"]
    print(f"checking ring {ring.outer}")
    taps = db.Region(top.shapes(layer(layout, "tap"))).merged()
    outer = ring.outer.to_itype(layout.dbu)
    pieces = [polygon for polygon in taps.each() if polygon.bbox() == outer]
    assert len(pieces) == 1, "no tap polygon spans the whole ring"
    assert pieces[0].holes() == 1, "the ring is not closed"
    inner = ring.inner.to_itype(layout.dbu)
    assert all(instance.bbox().inside(inner) for instance in top.each_inst()), "a device is outside the ring"

    metal = db.Region(top.shapes(layer(layout, "met1"))).merged()
    closed = [polygon for polygon in metal.each() if polygon.holes() == 1 and inner.inside(polygon.bbox())]
    assert closed and all(polygon.bbox().inside(outer) for polygon in closed), "the ring's metal1 is not closed"
    assert ring.contacts > 0


def test_port_labels(layouts):
    layout, top, *_ = layouts["design"]
    texts = {}
    for shape in top.shapes(layer(layout, "met2.label")).each():
        if shape.is_text():
            texts[shape.text.string] = shape.text.trans.disp
    metal = db.Region(top.shapes(layer(layout, "met2"))).merged()
    for port in PORTS:
        print(f"checking port {port}")
        assert port in texts, f"no label for {port}"
        point = texts[port]
        assert metal.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))), \
            f"label {port} is not on metal2"


@pytest.mark.parametrize("case", ["design", "half_width"])
def test_pair_centroid(layouts, case):
    placed = layouts[case][2]
    half_a, half_b = centroid(placed, "pair_a"), centroid(placed, "pair_b")
    print(f"{case}: A gates at {half_a}, B gates at {half_b}")
    assert half_a.distance(half_b) <= 0.005
