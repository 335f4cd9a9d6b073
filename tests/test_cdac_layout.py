"""Capacitor DAC placement and layout tests"""

import json

import klayout.db as db
import pytest

from codara.blocks.cdac import PORTS, cdac
from codara.blocks.circuit import load_sizing
from codara.cells import cdac as cell
from codara.layout.geometry import layer, region
from codara.primitives import cap_array


def twin(net):
    return net.replace("_p", "_n") if "_p" in net else net.replace("_n", "_p")


def test_every_n_unit_is_its_p_twin_negated():
    sites = cell.sites()
    p_sites = {site: entry for site, entry in sites.items() if entry[0] == "p"}
    print(f"\nchecking {len(p_sites)} P sites against their N twins")
    for (column, row), (_, top, bottom) in p_sites.items():
        other = sites.get((-column, -row))
        assert other is not None, f"no N unit at {(-column, -row)}"
        assert other == ("n", twin(top), twin(bottom)), f"{(-column, -row)} holds {other}"
    assert len(sites) == 2 * len(p_sites)


def test_sites_are_distinct_and_sum_to_zero():
    sites = cell.sites()
    assert (0, 0) not in sites, "the centre site must be a dummy"
    p_sites = [site for site, entry in sites.items() if entry[0] == "p"]
    assert sum(column for column, _ in p_sites) == 0
    assert sum(row for _, row in p_sites) == 0
    opposite = [site for site in p_sites if (-site[0], -site[1]) in p_sites]
    assert not opposite, f"P units opposite each other: {opposite}"
    for side, columns in cell.BRIDGE_COLUMNS.items():
        assert sorted(columns) == sorted(-column for column in columns), f"{side} bridge halves not at b and -b"
        assert not any((column, 0) in sites for column in columns)


def test_bridge_columns_do_not_overlap():
    assert not set(cell.BRIDGE_COLUMNS["p"]) & set(cell.BRIDGE_COLUMNS["n"])


def test_site_map_matches_the_circuit_table():
    table = cdac()[0]
    units = [element for element in table.elements if not element.name.startswith("cbridge")]
    counted = {}
    for _, top, bottom in cell.sites().values():
        counted[(top, bottom)] = counted.get((top, bottom), 0) + 1
    expected = {}
    for element in units:
        expected[element.pins] = expected.get(element.pins, 0) + 1
    assert counted == expected


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cdac")
    sizing = load_sizing()
    print(f"\ngenerating MIM cells in {folder}")
    cell.build_devices(sizing, folder / "devices")
    layout, top, placed, channels = cell.build(folder / "cdac.gds", sizing, folder / "devices")
    manifest = json.loads((folder / "cdac.manifest.json").read_text())
    return layout, top, placed, channels, manifest, sizing


def test_capm_count_and_sizes(built):
    layout, top, placed, _, _, sizing = built
    capm = list(region(top, "capm").each())
    dummies = sum(1 for each in placed.values() if each.role == "dummy")
    print(f"{len(capm)} capm shapes, {dummies} dummies")
    assert len(capm) == len(placed)
    unit = sizing["cdac"]["unit_um"]
    half = sizing["cdac"]["bridge_half_um"]
    sizes = sorted({round(polygon.bbox().width() * layout.dbu, 3) for polygon in capm})
    assert sizes == sorted({unit, half})


def test_port_and_bridge_labels(built):
    layout, top, *_ = built
    texts = set()
    for metal in ("met3", "met4"):
        for shape in top.shapes(layer(layout, f"{metal}.label")).each():
            if shape.is_text():
                texts.add(shape.text.string)
    missing = (set(PORTS) | {"bridge_p", "bridge_n"}) - texts
    assert not missing, f"labels missing: {sorted(missing)}"


def test_manifest_lists_both_sides_and_the_ring(built):
    *_, manifest, _ = built
    halves = manifest["matched"][0]["halves"]
    print(f"P side {len(halves['p'])} shapes, N side {len(halves['n'])}")
    assert len(halves["p"]) == len(halves["n"]) == 65
    assert manifest["rings"] and manifest["bridges"] == ["bridge_p", "bridge_n"]


def test_no_diffusion_near_the_bridge_halves(built):
    layout, top, placed, *_ = built
    halves = [each for each in placed.values() if each.role.startswith("bridge")]
    assert len(halves) == 4
    diffusion = region(top, "diff") + region(top, "tap")
    for each in halves:
        assert not diffusion.interacting(db.Region(each.zone.to_itype(layout.dbu))), f"diffusion near {each.site}"


def test_top_plates_leave_at_the_top_edge_in_one_bundle(built):
    layout, top, *_, manifest, _ = built
    exits = manifest["exits"]
    box = top.dbbox()
    print(f"exits {exits}, cell top at {box.top}")
    assert set(exits) == {"top_p", "top_n"}
    assert exits["top_p"][1] == exits["top_n"][1] == box.top
    assert abs(exits["top_n"][0] - exits["top_p"][0] - 2 * cap_array.LINE_PITCH) < 1e-6

    # ground, top_p, ground, top_n, ground across the top edge, each line over metal3
    band = db.Region(db.DBox(box.left, box.top - 0.2, box.right, box.top).to_itype(layout.dbu))
    metal4 = region(top, "met4") & band
    metal3 = region(top, "met3")
    y = box.top - 0.1
    for offset, width in ((-1, cap_array.GROUND_LINE), (0, cap_array.STRIP), (1, cap_array.GROUND_LINE),
                          (2, cap_array.STRIP), (3, cap_array.GROUND_LINE)):
        x = exits["top_p"][0] + offset * cap_array.LINE_PITCH
        probe = db.Region(db.DBox(x - 0.01, y - 0.01, x + 0.01, y + 0.01).to_itype(layout.dbu))
        line = metal4.interacting(probe)
        assert line.count() == 1, f"no metal4 line at x = {x} on the top edge"
        assert abs(line.bbox().width() * layout.dbu - width) < 1e-6, f"line at x = {x} is not {width} um wide"
        assert not (probe & metal3).is_empty(), f"no metal3 under the line at x = {x}"

    # the port labels sit on the exits
    labels = {shape.text.string: shape.text for shape in top.shapes(layer(layout, "met4.label")).each()
              if shape.is_text()}
    for net, (x, y) in exits.items():
        text = labels[net]
        assert abs(text.x * layout.dbu - x) < 1e-6 and y - 0.5 < text.y * layout.dbu <= y


def test_no_metal5_hop(built):
    layout, top, *_ = built
    for name in ("via4", "met5"):
        assert region(top, name).is_empty(), f"{name} drawn in the cdac"
