"""Switch layout tests"""

from collections import Counter

import klayout.db as db
import pytest

from codara.blocks.circuit import load_sizing
from codara.blocks.switches import switch_cells, tg_switch
from codara.cells.switches import build, build_devices
from codara.layout.devices import cell_name, generate, load_devices
from codara.layout.geometry import layer, region
from ring_checks import assert_ring_closed
from codara.layout.router import Channel, Pin
from codara.primitives import tg_switch as gate_primitive
from codara.spice import pdk_root

CELLS = {cell.name: cell for cell in switch_cells()}


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    folder = tmp_path_factory.mktemp("switches")
    print(f"\ngenerating switch devices in {folder / 'devices'}")
    build_devices(None, folder / "devices")
    return build(folder / "gds", None, folder / "devices")


def test_every_cell_built(layouts):
    print(f"built {sorted(layouts)}")
    assert set(layouts) == set(CELLS)
    for name, (layout, top, *_) in layouts.items():
        assert top.name == name
        assert layout.top_cell().name == name


@pytest.mark.parametrize("name", CELLS)
def test_port_labels(layouts, name):
    layout, top, *_ = layouts[name]
    texts = {}
    for shape in top.shapes(layer(layout, "met2.label")).each():
        if shape.is_text():
            texts[shape.text.string] = shape.text.trans.disp
    metal = db.Region(top.shapes(layer(layout, "met2"))).merged()
    for port in CELLS[name].ports:
        print(f"{name}: checking port {port}")
        assert port in texts, f"no label for {port}"
        point = texts[port]
        probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        assert metal.interacting(probe), f"label {port} is not on metal2 of the top cell"


@pytest.mark.parametrize("name", CELLS)
def test_guard_ring_closed(layouts, name):
    layout, top, _, ring, _ = layouts[name]
    print(f"{name}: checking ring {ring.outer}")
    assert_ring_closed(layout, top, ring)


@pytest.mark.parametrize("name", CELLS)
def test_devices_placed_once(layouts, name):
    layout, top, placed, *_ = layouts[name]
    elements = CELLS[name].elements
    names = Counter(each.element.name for each in placed)
    print(f"{name}: {len(placed)} placements for {len(elements)} devices")
    assert names == Counter(element.name for element in elements)
    assert all(count == 1 for count in names.values())

    # one instance of the right device cell for every device
    drawn = Counter(layout.cell(instance.cell_index).name for instance in top.each_inst())
    assert drawn == Counter(cell_name(element) for element in elements)

    # every finger drawn once, the PMOS ones inside the nwell
    gates = (region(top, "poly") & region(top, "diff")).merged()
    well = region(top, "nwell")
    pmos = sum(element.nf for element in elements if "pfet" in element.model)
    nmos = sum(element.nf for element in elements if "nfet" in element.model)
    print(f"{name}: {gates.count()} gates, {pmos} PMOS and {nmos} NMOS fingers in the table")
    assert gates.inside(well).count() == pmos
    assert gates.outside(well).count() == nmos


def test_unknown_cell_refused(tmp_path):
    print("building a cell that the table does not hold")
    with pytest.raises(ValueError):
        build({"nocell": tmp_path / "nocell.gds"})


def gate_elements():
    return tg_switch(load_sizing()["switches"]["groups"]["msb4"]).elements


def test_gate_shares_both_ends():
    nmos, pmos = gate_elements()
    shared = gate_primitive.shared(nmos, pmos)
    print(f"shared pins {shared}")
    assert shared == {"b": [("mgate_n", "d"), ("mgate_p", "d")], "a": [("mgate_n", "s"), ("mgate_p", "s")]}


@pytest.mark.parametrize("change", ["two_nmos", "other_end", "same_gate"])
def test_gate_refused(change):
    nmos, pmos = gate_elements()
    print(f"gate with {change}")
    if change == "two_nmos":
        pmos = nmos
    elif change == "other_end":
        pmos = type(pmos)(pmos.name, pmos.model, ("b", "on_b", "c", "vdd"), pmos.w, pmos.l, pmos.nf)
    else:
        pmos = type(pmos)(pmos.name, pmos.model, ("b", "on", "a", "vdd"), pmos.w, pmos.l, pmos.nf)
    with pytest.raises(ValueError):
        gate_primitive.shared(nmos, pmos)


def test_gate_placement(tmp_path):
    elements = gate_elements()
    print(f"generating the gate devices in {tmp_path}")
    generate(elements, pdk_root(), tmp_path)
    layout = db.Layout()
    layout.dbu = 0.001
    devices = load_devices(layout, elements, tmp_path)
    placed, right = gate_primitive.place(*elements, devices, 1.0, 0.0, 10.0)
    nmos, pmos = (each.box() for each in placed)
    print(f"NMOS {nmos}, PMOS {pmos}, slot ends at {right}")
    assert [each.above for each in placed] == [False, True]
    assert nmos.top <= 0.0 + 1e-6 and pmos.bottom >= 10.0 - 1e-6
    assert abs(nmos.center().x - pmos.center().x) < 0.006
    assert right == pytest.approx(1.0 + max(device.width for device in devices.values()))


def pin(net, x0, x1):
    return Pin(net, "met2", x0, x1, -2.0, False)


@pytest.mark.parametrize("start, shares", [(4.35, True), (4.33, False)])
def test_tracks_shared_past_spacing(start, shares):
    # net a reaches 4.1 um, so net b shares its track from 0.14 um beyond
    channel = Channel(0.0, [pin("a", 0.0, 4.0), pin("b", start, 8.0)])
    tracks = channel.pack_tracks()
    print(f"b from {start}: tracks {tracks}")
    assert (tracks["a"] == tracks["b"]) == shares


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_edge_net_keeps_its_left(order):
    pins = {"a": pin("a", 0.0, 4.0), "b": pin("b", 10.0, 14.0)}
    channel = Channel(0.0, [pins[net] for net in order])
    tracks = channel.pack_tracks(edge=("b",))
    print(f"pins in order {order}, b on the edge: tracks {tracks}")
    assert tracks["a"] != tracks["b"]
    tracks = channel.pack_tracks(edge=("a",))
    assert tracks["a"] == tracks["b"]
