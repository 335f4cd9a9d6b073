"""Built capacitor DAC figures"""

import os
import re
from pathlib import Path

import klayout.db as db

from codara import ROOT
from codara.checks import geometry
from codara.layout.layers import LAYERS
from codara.sizing import parasitic

GDS = ROOT / "build" / "gds" / "cdac"
EXTRACTED = ROOT / "build" / "extracted" / "cdac.spice"
TECH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"
SPACING = 0.8


def test_built_cdac_figures():
    assert GDS.with_suffix(".gds").is_file(), "no cdac layout; run make layout"
    figures = geometry.check_cell(GDS.with_suffix(".gds"), GDS.with_suffix(".manifest.json"))
    print(f"\n{figures}")
    assert figures["centroid_offset_um"] <= geometry.CENTROID_LIMIT
    assert figures["missing_guard_rings"] == 0
    assert figures["missing_shields"] == 0
    assert figures["capm_size_mismatches"] == 0


def test_bridge_nodes_touch_capacitors_only():
    assert EXTRACTED.is_file(), "no extracted cdac; run make test, which extracts it"
    count = geometry.bridge_node_devices(EXTRACTED, ["bridge_p", "bridge_n"])
    print(f"bridge_node_devices = {count}")
    assert count == 0


def tech_value(pattern):
    found = re.search(pattern, TECH.read_text(), re.MULTILINE)
    assert found, f"{pattern} is not in {TECH}"
    return [float(each) for each in found.groups()]


def test_bridge_parasitic_against_a_hand_estimate():
    # Magic's own metal4 coefficients, in aF per um^2 and aF per um
    area, = tech_value(r"^\s*defaultoverlap\s+allm4 metal4 allm3 metal3\s+([\d.]+)")
    fringe, = tech_value(r"^\s*defaultsideoverlap\s+allm4 metal4 allm3 metal3\s+([\d.]+)")
    sidewall, offset = tech_value(r"^\s*defaultsidewall\s+allm4 metal4\s+([\d.]+)\s+([\d.]+)")

    # bridge_p metal4 over the grounded plane, read from the drawn shapes
    layout = db.Layout()
    layout.read(str(GDS.with_suffix(".gds")))
    top = layout.top_cell()
    metal4 = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["met4"]))).merged()
    metal3 = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["met3"]))).merged()
    capm = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["capm"]))).merged()
    label = next(shape.text for shape in top.shapes(layout.layer(*LAYERS["met4.label"])).each()
                 if shape.is_text() and shape.text.string == "bridge_p")
    net = metal4.interacting(db.Region(db.Box(label.x - 1, label.y - 1, label.x + 1, label.y + 1)))
    assert net.count() == 1, "the bridge_p metal4 is not one piece"

    # keep the routing over the grounded plane, leaving out the metal4 over the units' own plates
    plane = net & metal3.not_interacting(capm)
    dbu = layout.dbu
    surface = plane.area() * dbu * dbu
    edges = plane.perimeter() * dbu
    length = edges / 2
    estimate = (surface * area + edges * fringe + 2 * length * sidewall / (SPACING + offset)) * 1e-3
    print(f"bridge_p over the plane: {surface:.1f} um^2, {edges:.1f} um of edge, hand estimate {estimate:.1f} fF")

    extracted = parasitic.figures(EXTRACTED)["sides"]["p"]["c_p_fF"]
    print(f"extracted C_p of bridge_p {extracted:.1f} fF, ratio {extracted / estimate:.2f}")
    assert 0.67 <= extracted / estimate <= 1.5
