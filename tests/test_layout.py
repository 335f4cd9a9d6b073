"""Comparator layout tests"""

import copy

import klayout.db as db
import pytest

from codara.blocks.circuit import load_sizing
from codara.blocks.comparator import PORTS
from codara.cells.comparator import build, build_devices
from codara.layout.geometry import layer
from ring_checks import assert_ring_closed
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
    assert_ring_closed(layout, top, ring)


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
