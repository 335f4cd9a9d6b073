"""Core layout tests"""

import klayout.db as db
import pytest

from codara.cells import adc_core
from codara.checks.geometry import Drawing, Nets, read_layout
from codara.layout.geometry import layer
from ring_checks import assert_ring_closed

CLOCKS = ("sample", "sample_top", "latch", "sample_drive", "sample_top_drive", "latch_drive")
BITS = tuple(f"d[{bit}]" for bit in range(10)) + tuple(f"bit_{side}[{bit}]" for side in "pn" for bit in range(10))
BOTTOMS = tuple(f"bottom_{side}{bit}" for side in "pn" for bit in range(10)) + ("dummy_p", "dummy_n")
TOPS = ("top_p", "top_n")
METALS = ("met1", "met2", "met3", "met4", "met5")
# Nearest a clock or bit line may come to a top-plate route outside the blocks it ends in: one
# track beyond the ground line beside the route. Where it passes under the grounded plane, the
# plane lies between them.
CLEARANCE = 2.5


@pytest.fixture(scope="module")
def core(tmp_path_factory):
    path = tmp_path_factory.mktemp("core") / "adc_core.gds"
    print(f"\nbuilding adc_core into {path}")
    layout, top, ring, placed, info = adc_core.build(path)
    drawing = Drawing(*read_layout(path))
    return layout, top, ring, placed, info, drawing, Nets(drawing)


def test_ports_on_metal_at_the_top_edge(core):
    layout, top, *_ = core
    edge = top.dbbox().top
    found = {}
    for metal in ("met2", "met3", "met4"):
        shapes = db.Region(top.shapes(layer(layout, metal))).merged()
        for shape in top.shapes(layer(layout, f"{metal}.label")).each():
            if shape.is_text() and shape.text.string in adc_core.PORTS:
                point = shape.dtext.position()
                probe = db.Region(db.DBox(point.x - 0.05, point.y - 0.05, point.x + 0.05, point.y + 0.05).to_itype(layout.dbu))
                assert shapes.interacting(probe), f"{shape.text.string} is not on {metal} of the top cell"
                found[shape.text.string] = point.y
    print(f"ports found: {sorted(found)}")
    assert set(found) == set(adc_core.PORTS)
    assert all(edge - y < 1.0 for y in found.values()), "a port is not at the top edge"


def test_ring_around_everything(core):
    layout, top, ring, *_ = core
    print(f"core ring {ring.outer}")
    assert_ring_closed(layout, top, ring)


def test_no_labelled_nets_shorted(core):
    *_, nets = core
    joined = sorted({name for name, found in nets.named.items() for net in found if "," in net.name})
    print(f"{len(nets.named)} labelled nets, joined: {joined}")
    assert not joined


def test_bundle_order(core):
    layout, top, ring, placed, info, drawing, nets = core
    x_p, x_n, y_exit = info["exit"]
    y = y_exit + 3.0
    probe = db.Region(db.DBox(x_p - 2.0, y - 0.01, x_n + 2.0, y + 0.01).to_itype(layout.dbu))
    order = []
    for name in ("vss",) + TOPS:
        for polygon in (nets.shapes(name, "met4") & probe).each():
            order.append((polygon.bbox().left, name))
    found = [name for _, name in sorted(order)]
    print(f"metal4 across the bundle at y = {y:.2f}: {found}")
    assert found == ["vss", "top_p", "vss", "top_n", "vss"]


def near(nets, names, others, reach, keep_out, shield=None):
    """Places where metal of `names` comes within `reach` of metal of `others`, outside `keep_out`
    and not under `shield`."""
    grow = round(reach * 1000)
    theirs = db.Region()
    for name in others:
        for metal in METALS:
            theirs += nets.shapes(name, metal)
    theirs = (theirs - keep_out).merged().sized(grow)
    found = []
    for name in names:
        if name not in nets.named:
            continue
        for metal in METALS:
            close = (nets.shapes(name, metal) - keep_out) & theirs
            if shield is not None and metal in ("met1", "met2"):
                close -= shield
            if not close.is_empty():
                found.append((name, metal, close.bbox().to_dtype(0.001)))
    return found


def blocks(placed, *names):
    region = db.Region()
    for name in names:
        region.insert(placed[name].box.to_itype(0.001))
    return region


def test_no_clock_or_bit_line_beside_the_top_plates(core):
    layout, top, ring, placed, info, drawing, nets = core
    keep_out = blocks(placed, "comparator", "top_switch_p", "top_switch_n").sized(3000)
    found = near(nets, CLOCKS + BITS, TOPS, CLEARANCE, keep_out, nets.shapes("vss", "met3"))
    print(f"clock and bit metal within {CLEARANCE} um of a top-plate route: {found}")
    assert not found


def test_bottom_plates_never_cross_the_top_plates(core):
    layout, top, ring, placed, info, drawing, nets = core
    array = blocks(placed, "cdac")
    found = near(nets, BOTTOMS, TOPS, 0.0, array)
    print(f"bottom-plate metal over or under a top-plate route outside the array: {found}")
    assert not found


def test_inputs_between_quiet_lines(core):
    *_, info, drawing, nets = core
    for side, net in (("p", "vinp"), ("n", "vinn")):
        lines = info["lines"][side]
        order = sorted(lines, key=lines.get)
        index = order.index(net)
        neighbours = {order[index - 1], order[index + 1]}
        print(f"{net} runs between {sorted(neighbours)}")
        assert neighbours <= {"vss", "vdd", "vref", "vcm"}


def test_top_plate_routes(core):
    layout, top, ring, placed, info, drawing, nets = core
    lengths = {}
    for name in TOPS:
        metal = (nets.shapes(name, "met4") - blocks(placed, "cdac")).merged()
        lengths[name] = sum(polygon.area() for polygon in metal.each()) / 0.5 / 1e6
    print(f"top-plate metal4 outside the array, as length of a 0.5 um line: {lengths}")

    # top_p takes the outside of both bends, each of which adds two bundle pitches to it
    assert abs(lengths["top_p"] - lengths["top_n"]) <= 4 * adc_core.BUNDLE_PITCH
