"""Geometry check tests"""

import json
import math
import subprocess
import sys

import klayout.db as db
import pytest

from codara import ROOT
from codara.checks import geometry
from codara.checks.geometry import CENTROID_LIMIT, GeometryError
from codara.layout.layers import LAYERS
from codara.primitives.guard_ring import guard_ring


class Sketch:
    """A layout of one top cell; the cell alone would not keep its layout alive."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def shapes(self, name):
        return self.top.shapes(self.layout.layer(*LAYERS[name]))


def draw(cell, name, x0, y0, x1, y1):
    cell.shapes(name).insert(db.DBox(x0, y0, x1, y1))
    return [x0, y0, x1, y1]


def label(cell, metal, text, x, y):
    cell.shapes(f"{metal}.label").insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def manifest(cell="sample", **entries):
    data = {"generated_by": "tests/test_geometry.py", "cell": cell, "matched": [], "rings": [], "units": [],
            "shielded": [], "ground": "vss", "bridges": []}
    data.update(entries)
    return data


def save(folder, cell, data, stem="sample"):
    path = folder / stem
    cell.layout.write(str(path.with_name(f"{stem}.gds")))
    path.with_name(f"{stem}.manifest.json").write_text(json.dumps(data))
    print(f"wrote {path}.gds and its manifest")
    return path


def check(folder, cell, data, stem="sample"):
    path = save(folder, cell, data, stem)
    return geometry.check_cell(path.with_name(f"{stem}.gds"), path.with_name(f"{stem}.manifest.json"))


def gate(cell, x, y, width, length=0.5):
    """A poly stripe across a diffusion, gate centred at (x, y + width / 2); returns its device box."""
    draw(cell, "diff", x - length / 2 - 0.5, y, x + length / 2 + 0.5, y + width)
    draw(cell, "poly", x - length / 2, y - 0.2, x + length / 2, y + width + 0.2)
    return [x - 1.0, y - 0.3, x + 1.0, y + width + 0.3]


def pair(cell, y, shift, name="pair"):
    """Two gates a side, the B half's second gate moved by 2 shift, so the centroids are shift apart."""
    halves = {"a": [gate(cell, 1.0, y, 2.0), gate(cell, 9.0, y, 2.0)],
              "b": [gate(cell, 3.0, y, 2.0), gate(cell, round(7.0 + 2 * shift, 3), y, 2.0)]}
    return {"name": name, "layer": "gate", "halves": halves}


# centroid offset

def test_pair_offset_against_hand_figure(tmp_path):
    cell = Sketch("sample")
    halves = {"a": [gate(cell, 1.0, 0.0, 2.0), gate(cell, 9.0, 0.0, 2.0)],
              "b": [gate(cell, 4.0, 0.0, 2.0), gate(cell, 7.0, 0.0, 4.0)]}
    figures = check(tmp_path, cell, manifest(matched=[{"name": "pair", "layer": "gate", "halves": halves}]))

    # A at (5, 1), B at ((4 x 1 + 7 x 2) / 3, (1 x 1 + 2 x 2) / 3) = (6, 5/3)
    assert figures["centroid_offset_um"] == pytest.approx(math.sqrt(13) / 3, abs=1e-6)
    assert figures["missing_guard_rings"] == figures["missing_shields"] == figures["capm_size_mismatches"] == 0


@pytest.mark.parametrize("shift, fails", [(0.0055, True), (0.0045, False)])
def test_pair_offset_at_the_limit(tmp_path, shift, fails):
    cell = Sketch("sample")
    figures = check(tmp_path, cell, manifest(matched=[pair(cell, 0.0, shift)]))
    print(f"shift {shift}: offset {figures['centroid_offset_um']}")
    assert figures["centroid_offset_um"] == pytest.approx(shift, abs=1e-6)
    assert (figures["centroid_offset_um"] > CENTROID_LIMIT) == fails


def test_largest_offset_in_either_order(tmp_path):
    cell = Sketch("sample")
    small, large = pair(cell, 0.0, 0.0045, "small"), pair(cell, 10.0, 0.0055, "large")
    for order in ([small, large], [large, small]):
        figures = check(tmp_path, cell, manifest(matched=order))
        assert figures["centroid_offset_um"] == pytest.approx(0.0055, abs=1e-6)

    # the same across two cells given in either order
    stems = []
    for stem, shift in (("small", 0.0045), ("large", 0.0055)):
        cell = Sketch(stem)
        stems.append(save(tmp_path, cell, manifest(stem, matched=[pair(cell, 0.0, shift)]), stem))
    for order in (stems, stems[::-1]):
        assert geometry.check(order)["centroid_offset_um"] == pytest.approx(0.0055, abs=1e-6)


def capacitor(cell, x, y, size):
    """A capm square centred at (x, y); returns a box around it."""
    half = size / 2
    draw(cell, "capm", x - half, y - half, x + half, y + half)
    return [x - half - 0.5, y - half - 0.5, x + half + 0.5, y + half + 0.5]


def test_bridge_larger_than_a_unit(tmp_path):
    pitch, unit = 9.0, 6.0
    sites = [(1, 1), (1, -1), (-2, 0), (-1, 2), (-1, -2), (-1, 0)]
    assert [sum(site) for site in zip(*sites)] == [-3, 0]

    # P bridge on the site that brings the P sum to zero, N mirrored about the centre
    cell = Sketch("sample")
    halves = {"p": [capacitor(cell, i * pitch, j * pitch, unit) for i, j in sites],
              "n": [capacitor(cell, -i * pitch, -j * pitch, unit) for i, j in sites]}
    halves["p"].append(draw(cell, "capm", 23.888, -3.112, 30.113, 3.113))
    halves["n"].append(draw(cell, "capm", -30.113, -3.113, -23.888, 3.112))
    figures = check(tmp_path, cell, manifest(matched=[{"name": "sides", "layer": "capm", "halves": halves}]))

    # P at (36 x -27 + 6.225^2 x 27.0005) / (6 x 36 + 6.225^2), N at its negative
    bridge = 6.225 ** 2
    expected = 2 * math.hypot((36 * -27 + bridge * 27.0005) / (216 + bridge), 0.0005 * bridge / (216 + bridge))
    print(f"single bridges: {figures['centroid_offset_um']:.4f} um, hand figure {expected:.4f} um")
    assert figures["centroid_offset_um"] == pytest.approx(expected, abs=1e-5)
    assert figures["centroid_offset_um"] > CENTROID_LIMIT

    # two equal halves at b and -b for each bridge, on a P set that sums to zero by itself
    sites = [(1, 1), (1, -1), (-2, 0), (2, 1), (0, -2), (-2, 1)]
    cell = Sketch("sample")
    halves = {"p": [capacitor(cell, i * pitch, j * pitch, unit) for i, j in sites],
              "n": [capacitor(cell, -i * pitch, -j * pitch, unit) for i, j in sites]}
    halves["p"] += [capacitor(cell, 3 * pitch, 0.0, 4.4), capacitor(cell, -3 * pitch, 0.0, 4.4)]
    halves["n"] += [capacitor(cell, 0.0, 3 * pitch, 4.4), capacitor(cell, 0.0, -3 * pitch, 4.4)]
    figures = check(tmp_path, cell, manifest(matched=[{"name": "sides", "layer": "capm", "halves": halves}]))
    print(f"split bridges: {figures['centroid_offset_um']:.6f} um")
    assert figures["centroid_offset_um"] < CENTROID_LIMIT


def test_half_without_shapes_or_unknown_layer(tmp_path):
    cell = Sketch("sample")
    group = pair(cell, 0.0, 0.0)
    group["halves"]["b"] = [[50.0, 50.0, 52.0, 52.0]]
    with pytest.raises(GeometryError, match="no drawn gate"):
        check(tmp_path, cell, manifest(matched=[group]))
    group = pair(cell, 0.0, 0.0)
    group["layer"] = "met5"
    with pytest.raises(GeometryError, match="unknown layer"):
        check(tmp_path, cell, manifest(matched=[group]))

    # a box that cuts a gate or claims the other half's gates is refused
    group = pair(cell, 0.0, 0.0)
    group["halves"]["b"].append([8.9, -1.0, 9.5, 3.0])
    with pytest.raises(GeometryError):
        check(tmp_path, cell, manifest(matched=[group]))


# guard rings

def ring_cell(tap="p"):
    cell = Sketch("sample")
    ring = guard_ring(cell.top, db.DBox(0.0, 0.0, 20.0, 10.0), tap)
    return cell, {"name": "core", "tap": "p", "box": [0.0, 0.0, 20.0, 10.0]}, ring


def cut(cell, names, box):
    for name in names:
        shapes = cell.shapes(name)
        kept = db.Region(shapes) - db.Region(db.DBox(*box).to_itype(cell.layout.dbu))
        shapes.clear()
        shapes.insert(kept)


def test_closed_ring(tmp_path):
    cell, ring, _ = ring_cell()
    group = pair(cell, 2.0, 0.0)
    assert check(tmp_path, cell, manifest(matched=[group], rings=[ring]))["missing_guard_rings"] == 0


@pytest.mark.parametrize("case", ["tap gap", "metal1 gap", "n tap", "box outside the ring"])
def test_open_or_wrong_ring_is_missing(tmp_path, case):
    cell, ring, drawn = ring_cell("n" if case == "n tap" else "p")
    group = pair(cell, 2.0, 0.0)
    gap = [20.0, 4.0, 21.0, 4.5]
    if case == "tap gap":
        cut(cell, ["tap", "psdm", "li", "licon", "mcon", "met1"], gap)
    elif case == "metal1 gap":
        cut(cell, ["met1"], gap)
    elif case == "box outside the ring":
        ring["box"] = [0.0, 0.0, 20.0, 10.4]
    print(f"{case}: ring drawn {drawn.outer}")
    assert check(tmp_path, cell, manifest(matched=[group], rings=[ring]))["missing_guard_rings"] == 1


# shielded top-plate routes

def draw_unit(cell, x, y, top, bottom, mirrored=False, capm=(6.0, 6.0)):
    """A 6 um MIM unit as the kit's generator draws it, capm lower left at (x, y); returns its manifest entry."""
    w, l = capm
    if mirrored:
        plate = draw(cell, "met3", x - 1.66, y - 0.2, x + 6.2, y + 6.2)
    else:
        plate = draw(cell, "met3", x - 0.2, y - 0.2, x + 7.66, y + 6.2)
    draw(cell, "capm", x, y, x + w, y + l)

    # top plate strip on the capm, bottom plate tie beside it
    middle = x + 3.0
    tie = plate[0] + 0.73 if mirrored else plate[2] - 0.73
    draw(cell, "met4", middle - 0.5, y + 0.2, middle + 0.5, y + 5.8)
    draw(cell, "met4", tie - 0.24, y, tie + 0.24, y + 6.0)
    for row in (1.0, 3.0, 5.0):
        draw(cell, "via3", middle - 0.1, y + row - 0.1, middle + 0.1, y + row + 0.1)
        draw(cell, "via3", tie - 0.1, y + row - 0.1, tie + 0.1, y + row + 0.1)
    label(cell, "met4", top, middle, y + 3.0)
    label(cell, "met3", bottom, tie, y + 3.0)
    return {"name": f"u_{x:g}_{y:g}", "box": plate, "top": top, "bottom": bottom, "w": 6.0, "l": 6.0}


def ground(cell, x0, y0, x1, y1):
    """A grounded metal4 line, tied down to the metal3 plane below it by a row of via3."""
    draw(cell, "met4", x0, y0, x1, y1)
    horizontal = x1 - x0 >= y1 - y0
    span = (x0, x1) if horizontal else (y0, y1)
    count = max(1, int((span[1] - span[0] - 0.4) / 2.0) + 1)
    for index in range(count):
        at = (span[0] + span[1]) / 2 if count == 1 else span[0] + 0.2 + index * (span[1] - span[0] - 0.4) / (count - 1)
        x, y = (at, (y0 + y1) / 2) if horizontal else ((x0 + x1) / 2, at)
        draw(cell, "via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def plane(cell, x0, y0, x1, y1):
    draw(cell, "met3", x0, y0, x1, y1)
    label(cell, "met3", "vss", x0 + 0.3, y0 + 0.3)


def shield_cell(strip=True, lines=("below", "above"), fingers=True, intruder=None, foreign=False, landing=None):
    """Two units joined by a top-plate track in the channel below them: a 0.5 um track, 0.4 um
    ground lines 0.8 um away and cut where the exit stubs pass, fingers beside the stubs up to the
    zones' edge (1.2 um below the plates), and bars across both track ends."""
    cell = Sketch("sample")
    units = [draw_unit(cell, 0.0, 0.0, "top_p", "bottom_p7", mirrored=True),
             draw_unit(cell, 9.0, 0.0, "top_p", "bottom_p6")]

    # stubs down from both strips onto the track
    draw(cell, "met4", 2.75, -3.65, 12.25, -3.15)
    for x in (3.0, 12.0):
        draw(cell, "met4", x - 0.25, -3.15, x + 0.25, 0.4)

    # plane, or only strips under the ground lines when the strip under the track is left out
    if strip:
        plane(cell, 1.3, -5.2, 13.7, -1.4)
    else:
        plane(cell, 1.3, -5.2, 13.7, -4.1)
        draw(cell, "met3", 1.3, -2.7, 13.7, -1.4)
        draw(cell, "met3", 1.3, -5.2, 1.95, -1.4)
        draw(cell, "met3", 13.05, -5.2, 13.7, -1.4)

    # ground lines, end bars and fingers
    if "below" in lines:
        ground(cell, 1.55, -4.85, 13.45, -4.45)
    if "above" in lines:
        for x0, x1 in ((1.55, 2.45), (3.55, 11.45), (12.55, 13.45)):
            ground(cell, x0, -2.35, x1, -1.95)
    ground(cell, 1.55, -4.85, 1.95, -1.95)
    ground(cell, 13.05, -4.85, 13.45, -1.95)
    if fingers:
        for x0 in (2.05, 3.55, 11.05, 12.55):
            draw(cell, "met4", x0, -1.95, x0 + 0.4, -1.4)

    if intruder is not None:
        draw(cell, "met2", 0.5, 3.0, intruder, 3.4)
        label(cell, "met2", "bottom_p7", 1.0, 3.2)
    if foreign:
        draw(cell, "met4", 13.5, 1.0, 14.5, 2.0)

    # A stub that leaves the zone upwards onto a metal3 landing under it, shielded by a grounded U
    # of metal4. Without the via3 the landing is another net that only shares the name.
    if landing is not None:
        draw(cell, "met4", 11.75, 5.8, 12.25, 8.2)
        draw(cell, "met3", 11.75, 7.4, 12.25, 8.2)
        label(cell, "met3", "top_p", 12.0, 8.1)
        if landing:
            draw(cell, "via3", 11.9, 7.9, 12.1, 8.1)
        draw(cell, "met4", 10.95, 6.5, 11.35, 9.4)
        draw(cell, "met4", 12.65, 6.5, 13.05, 9.4)
        draw(cell, "met4", 10.95, 9.0, 13.05, 9.4)
        label(cell, "met4", "vss", 11.15, 9.2)
    return cell, manifest(units=units, shielded=["top_p"], ground="vss")


@pytest.mark.parametrize("case, options, expected", [
    ("shielded", {}, 0),
    ("strip removed", {"strip": False}, 1),
    ("line below missing", {"lines": ("above",)}, 1),
    ("exit stubs without fingers", {"fingers": False}, 4),
    ("bottom-plate route in the other zone", {"intruder": 9.5}, 1),
    ("bottom-plate route 1.2 um from the other plate", {"intruder": 7.6}, 0),
    ("bottom-plate route 1.199 um from the other plate", {"intruder": 7.601}, 1),
    ("other metal4 over a capm", {"foreign": True}, 1),
    ("landing through its own via3", {"landing": True}, 0),
    ("landing without a via3", {"landing": False}, 1),
])
def test_shields(tmp_path, case, options, expected):
    cell, data = shield_cell(**options)
    figures = check(tmp_path, cell, data)
    print(f"{case}: {figures['missing_shields']} missing shields")
    assert figures["missing_shields"] == expected
    assert figures["capm_size_mismatches"] == 0


def route_cell(shielded=("top_p",)):
    cell = Sketch("sample")
    return cell, manifest(shielded=list(shielded), ground="vss")


def straight(cell, top_gap=0.8, short=0.0):
    """A 20 um track at y = 0 with ground lines on both sides and bars across both ends. The line
    above stands top_gap off the track, and stops short of the right end by short while the right
    bar reaches only the track's own height."""
    plane(cell, -1.5, -1.75, 21.5, top_gap + 1.0)
    draw(cell, "met4", 0.0, -0.25, 20.0, 0.25)
    label(cell, "met4", "top_p", 10.0, 0.0)
    top = 0.25 + top_gap
    ground(cell, -1.2, -1.45, 21.2, -1.05)
    ground(cell, -1.2, top, 20.0 - short if short else 21.2, top + 0.4)
    ground(cell, -1.2, -1.45, -0.8, top + 0.4)
    ground(cell, 20.8, -1.45, 21.2, 0.75 if short else top + 0.4)


@pytest.mark.parametrize("gap, expected", [(0.8, 0), (1.3, 0), (1.305, 1)])
def test_side_reach(tmp_path, gap, expected):
    cell, data = route_cell()
    straight(cell, top_gap=gap)
    figures = check(tmp_path, cell, data)
    print(f"line {gap} um from the track: {figures['missing_shields']} missing shields")
    assert figures["missing_shields"] == expected


@pytest.mark.parametrize("short, expected", [(0.015, 0), (0.02, 0), (0.025, 1)])
def test_unshielded_stretch(tmp_path, short, expected):
    cell, data = route_cell()
    straight(cell, short=short)
    figures = check(tmp_path, cell, data)
    print(f"line {short} um short of the end: {figures['missing_shields']} missing shields")
    assert figures["missing_shields"] == expected


def tee(cell, cut=None, branch_lines=True):
    """A track along y = 0 from 0 to 20 um with a branch up from x = 10 um, lines 0.8 um beside the
    branch joining the line above the track. With cut, the branch's lines run 0.3 um beside it from
    0.3 um above the track instead, and the line above the track stops at x = cut on the left."""
    plane(cell, -1.5, -1.75, 21.5, 11.5)
    draw(cell, "met4", 0.0, -0.25, 20.0, 0.25)
    draw(cell, "met4", 9.75, 0.25, 10.25, 10.0)
    label(cell, "met4", "top_p", 5.0, 0.0)
    ground(cell, -1.2, -1.45, 21.2, -1.05)
    ground(cell, -1.2, -1.45, -0.8, 1.45)
    ground(cell, 20.8, -1.45, 21.2, 1.45)
    if cut is None:
        ground(cell, -1.2, 1.05, 8.95, 1.45)
        ground(cell, 11.05, 1.05, 21.2, 1.45)
        lines, bottom = ((8.55, 8.95), (11.05, 11.45)), 1.05
    else:
        ground(cell, -1.2, 1.05, cut, 1.45)
        ground(cell, 11.25, 1.05, 21.2, 1.45)
        lines, bottom = ((9.05, 9.45), (10.55, 10.95)), 0.55
    if branch_lines:
        for x0, x1 in lines:
            ground(cell, x0, bottom, x1, 11.2)
    ground(cell, lines[0][0], 10.8, lines[1][1], 11.2)


def ell(cell):
    """A track along y = 0 that turns up at x = 10 um, lines 0.8 um off on both sides, meeting at the corners."""
    plane(cell, -1.5, -1.75, 11.75, 11.5)
    draw(cell, "met4", 0.0, -0.25, 10.25, 0.25)
    draw(cell, "met4", 9.75, 0.25, 10.25, 10.0)
    label(cell, "met4", "top_p", 5.0, 0.0)
    ground(cell, -1.2, -1.45, 11.45, -1.05)
    ground(cell, 11.05, -1.45, 11.45, 11.2)
    ground(cell, -1.2, 1.05, 8.95, 1.45)
    ground(cell, 8.55, 1.05, 8.95, 11.2)
    ground(cell, -1.2, -1.45, -0.8, 1.45)
    ground(cell, 8.55, 10.8, 11.45, 11.2)


@pytest.mark.parametrize("case, expected", [("T", 0), ("L", 0), ("T without branch lines", 2),
                                            ("T, line cut 1.32 um from the corner", 0),
                                            ("T, line cut 1.325 um from the corner", 1)])
def test_junctions(tmp_path, case, expected):
    cell, data = route_cell()
    if case == "L":
        ell(cell)
    elif case.startswith("T,"):
        tee(cell, cut=round(9.75 - float(case.split()[3]), 3))
    else:
        tee(cell, branch_lines=case == "T")
    figures = check(tmp_path, cell, data)
    print(f"{case}: {figures['missing_shields']} missing shields")
    assert figures["missing_shields"] == expected


def hop_cell(wire, gap=1.1):
    """A track that hops on metal5 over x = 10 um, its pads gap apart, over a vertical metal4 wire
    0.3 um from both pads, or over nothing."""
    cell, data = route_cell()
    plane(cell, -1.5, -3.5, 21.5, 3.5)
    label(cell, "met4", "top_p", 4.0, 0.0)
    pads = (round(10.0 - gap / 2 - 0.59, 4), round(10.0 + gap / 2 + 0.59, 4))
    draw(cell, "met4", 0.0, -0.25, pads[0], 0.25)
    draw(cell, "met4", pads[1], -0.25, 20.0, 0.25)
    for x in pads:
        draw(cell, "met4", x - 0.59, -0.59, x + 0.59, 0.59)
        draw(cell, "via4", x - 0.4, -0.4, x + 0.4, 0.4)
    draw(cell, "met5", pads[0] - 0.71, -0.8, pads[1] + 0.71, 0.8)

    # ground lines, whole over a grounded wire, cut around another net's wire
    for y in (-1.45, 1.05):
        if wire == "sig":
            ground(cell, -1.2, y, 9.45, y + 0.4)
            ground(cell, 10.55, y, 21.2, y + 0.4)
        else:
            ground(cell, -1.2, y, 21.2, y + 0.4)
    ground(cell, -1.2, -1.45, -0.8, 1.45)
    ground(cell, 20.8, -1.45, 21.2, 1.45)
    if wire == "vss":
        ground(cell, 9.75, -1.45, 10.25, 1.45)
    elif wire == "sig":
        draw(cell, "met4", 9.75, -3.0, 10.25, 3.0)
        label(cell, "met4", "sig", 10.0, 2.5)
    return cell, data


@pytest.mark.parametrize("wire, gap, expected", [("vss", 1.1, 0), ("sig", 1.1, 3), (None, 1.1, 1), (None, 0.8, 0),
                                                 (None, 0.805, 1)])
def test_metal5_hop(tmp_path, wire, gap, expected):
    cell, data = hop_cell(wire, gap)
    figures = check(tmp_path, cell, data)

    # over another net: the metal5 and both pads' inner edges; over nothing: the gap under the metal5
    print(f"hop over {wire}, pads {gap} um apart: {figures['missing_shields']} missing shields")
    assert figures["missing_shields"] == expected


def terminal_cell(reach, terminals=True):
    """A shielded track whose right end drops to metal2 inside a terminal box from 11 to 15 um,
    the metal2 reaching x = reach."""
    cell, data = route_cell()
    straight(cell)
    cut(cell, ["met3"], [19.0, -0.6, 21.0, 0.6])
    draw(cell, "met3", 19.5, -0.25, 20.0, 0.25)
    draw(cell, "via3", 19.65, -0.1, 19.85, 0.1)
    draw(cell, "via2", 19.65, -0.1, 19.85, 0.1)
    draw(cell, "met2", 19.6, -0.15, reach, 0.15)
    if terminals:
        data["terminals"] = [{"name": "comparator", "box": [21.0, -2.0, 25.0, 2.0]}]
    return cell, data


@pytest.mark.parametrize("reach, terminals, expected", [(27.995, True, 0), (28.005, True, 1), (27.0, False, 2)])
def test_terminal_boxes(tmp_path, reach, terminals, expected):
    cell, data = terminal_cell(reach, terminals)
    figures = check(tmp_path, cell, data)

    # without a box: the track over the hole in the plane, and its metal2
    print(f"metal2 to {reach} um, terminals {terminals}: {figures['missing_shields']} missing shields")
    assert figures["missing_shields"] == expected


def exit_cell(listed):
    """A shielded track whose right end stops open at the cell's edge, where a parent would take it on."""
    cell, data = route_cell()
    plane(cell, -1.5, -1.75, 20.0, 1.75)
    draw(cell, "met4", 0.0, -0.25, 20.0, 0.25)
    label(cell, "met4", "top_p", 10.0, 0.0)
    ground(cell, -1.2, -1.45, 20.0, -1.05)
    ground(cell, -1.2, 1.05, 20.0, 1.45)
    ground(cell, -1.2, -1.45, -0.8, 1.45)
    if listed:
        data["exits"] = {"top_p": list(listed)}
    return cell, data


# The 0.6 um exit box covers the 0.5 um end face until it stands 0.05 um off, and an uncovered
# stretch counts once it passes 0.02 um, so the listed point may stand 0.07 um off.
@pytest.mark.parametrize("listed, expected", [((20.0, 0.0), 0), (None, 1), ((20.0, 0.07), 0), ((20.0, 0.075), 1),
                                              ((20.0, 0.35), 1), ((20.35, 0.0), 1)])
def test_exit_end_face(tmp_path, listed, expected):
    cell, data = exit_cell(listed)
    figures = check(tmp_path, cell, data)

    # the open end face counts unless an exit is listed on it
    print(f"exit at {listed}: {figures['missing_shields']} missing shields")
    assert figures["missing_shields"] == expected


def dive_cell(cover, neighbour=None):
    """A bridge link that dives under a shielded track: metal4 down onto metal3 islands at both
    sides, metal2 between them under grounded metal3 that reaches within `cover` of the landings."""
    cell, data = route_cell(("top_p", "bridge_p"))
    straight(cell)
    cut(cell, ["met3"], [9.4, -3.0, 10.6, 3.0])
    draw(cell, "met3", 9.4, -0.7, 10.6, 0.7)
    for y in (-3.0, 2.6):
        draw(cell, "met3", 9.7, y, 10.3, y + 0.4)
        draw(cell, "met4", 9.7, y, 10.3, y + 0.4)
        draw(cell, "via3", 9.9, y + 0.1, 10.1, y + 0.3)
        draw(cell, "via2", 9.9, y + 0.1, 10.1, y + 0.3)
    label(cell, "met4", "bridge_p", 10.0, 2.8)
    draw(cell, "met2", 9.85, -2.9, 10.15, 2.9)
    draw(cell, "met3", 9.4, -2.6 + cover, 10.6, 2.6 - cover)
    if neighbour is not None:
        draw(cell, "met2", 10.15 + neighbour, -0.5, 10.45 + neighbour, 0.5)
        label(cell, "met2", "bottom_p3", 10.3 + neighbour, 0.0)
    return cell, data


@pytest.mark.parametrize("cover, neighbour, expected", [(0.4, None, 0), (0.405, None, 1), (0.4, 1.3, 0),
                                                         (0.4, 1.295, 1)])
def test_dive_under_the_plane(tmp_path, cover, neighbour, expected):
    cell, data = dive_cell(cover, neighbour)
    path = save(tmp_path, cell, data)
    drawing = geometry.Drawing(*geometry.read_layout(path.with_name("sample.gds")))
    nets = geometry.Nets(drawing)
    found = geometry.other_layers(drawing, nets, "vss", "bridge_p", db.Region())

    # metal2 uncovered beyond the landing's margin, or another net's metal2 within reach of the dive
    print(f"plane {cover} um off the landings, neighbour {neighbour}: {found} shapes on other layers")
    assert found == expected


def bundle(cell, order):
    """Horizontal 0.5 um lines on a 1.25 um pitch in the given order, bars across both ends."""
    plane(cell, -1.5, -1.75, 21.5, 1.25 * len(order))
    top = 0.0
    for index, net in enumerate(order):
        y = index * 1.25
        if net == "vss":
            ground(cell, -1.2, y - 0.2, 21.2, y + 0.2)
        else:
            draw(cell, "met4", 0.0, y - 0.25, 20.0, y + 0.25)
            label(cell, "met4", net, 10.0, y)
        top = y
    ground(cell, -1.2, -0.2, -0.8, top + 0.2)
    ground(cell, 20.8, -0.2, 21.2, top + 0.2)


def test_finding_21_top_plate_routes_need_ground_between(tmp_path):
    # the pair on neighbouring tracks, 0.8 um apart, with ground only outside
    cell, data = route_cell(("top_p", "top_n"))
    plane(cell, -1.5, -1.75, 21.5, 3.2)
    ground(cell, -1.2, -1.45, 21.2, -1.05)
    draw(cell, "met4", 0.0, -0.25, 20.0, 0.25)
    draw(cell, "met4", 0.0, 1.05, 20.0, 1.55)
    ground(cell, -1.2, 2.35, 21.2, 2.75)
    ground(cell, -1.2, -1.45, -0.8, 2.75)
    ground(cell, 20.8, -1.45, 21.2, 2.75)
    label(cell, "met4", "top_p", 10.0, 0.0)
    label(cell, "met4", "top_n", 10.0, 1.3)
    figures = check(tmp_path, cell, data)
    print(f"pair side by side: {figures['missing_shields']} missing shields")
    assert figures["missing_shields"] == 2

    # ground, top_p, ground, top_n, ground
    cell, data = route_cell(("top_p", "top_n"))
    bundle(cell, ["vss", "top_p", "vss", "top_n", "vss"])
    figures = check(tmp_path, cell, data)
    print(f"bundle: {figures['missing_shields']} missing shields")
    assert figures["missing_shields"] == 0


def test_top_metal_leaving_its_zone_into_a_neighbour(tmp_path):
    cell = Sketch("sample")
    units = [draw_unit(cell, 0.0, 0.0, "top_p", "bottom_p7"), draw_unit(cell, 9.06, 0.0, "top_p", "bottom_p7")]
    assert check(tmp_path, cell, manifest(units=units))["missing_shields"] == 0

    # a strap from one top strip straight across to the next unit's strip, inside both zones
    draw(cell, "met4", 2.5, 5.8, 3.5, 7.0)
    draw(cell, "met4", 11.56, 5.8, 12.56, 7.0)
    draw(cell, "met4", 2.5, 6.5, 12.56, 7.0)
    assert check(tmp_path, cell, manifest(units=units))["missing_shields"] == 2


def test_unlabelled_or_shorted_nets_refused(tmp_path):
    cell, data = shield_cell()
    data["shielded"].append("top_n")
    with pytest.raises(GeometryError, match="top_n"):
        check(tmp_path, cell, data)
    cell, data = shield_cell()
    draw(cell, "met3", 5.5, -1.4, 6.0, -0.2)
    with pytest.raises(GeometryError, match="shorted"):
        check(tmp_path, cell, data)


def test_terminals_and_exits_in_the_manifest():
    data = manifest(terminals=[{"name": "comparator", "box": [0, 0, 10, 5]}], exits={"top_p": [1.0, 2.0]})
    parsed = geometry.parse_manifest(data)
    assert [(each.name, each.box) for each in parsed.terminals] == [("comparator", db.DBox(0, 0, 10, 5))]
    assert geometry.parse_manifest(manifest()).terminals == []
    for garbled in ({"terminals": {"name": "comparator"}}, {"terminals": [{"box": [0, 0, 10, 5]}]},
                    {"terminals": [{"name": "comparator", "box": [0, 0, 10]}]},
                    {"terminals": [{"name": "comparator", "box": [10, 0, 0, 5]}]},
                    {"terminals": [{"name": "comparator", "box": [0, 0, 10, 5], "margin": 3}]},
                    {"terminals": [{"name": "gate", "box": [0, 0, 1, 1]}, {"name": "gate", "box": [2, 0, 3, 1]}]},
                    {"terminals": ["comparator"]}, {"exits": [1.0, 2.0]}, {"exits": {"top_p": [1.0]}},
                    {"exits": {"top_p": ["x", 2.0]}}):
        with pytest.raises(GeometryError):
            geometry.parse_manifest(manifest(**garbled))
        print(f"refused {garbled}")


# the present cdac

CDAC = ROOT / "build" / "gds" / "cdac"
EXTRACTED = ROOT / "build" / "extracted" / "cdac.spice"


def test_present_cdac_shields():
    if not CDAC.with_suffix(".gds").is_file():
        pytest.fail("no cdac layout; run make layout")
    figures = geometry.check_cell(CDAC.with_suffix(".gds"), CDAC.with_suffix(".manifest.json"))
    print(f"present cdac: {figures['missing_shields']} missing shields")
    assert figures["missing_shields"] == 0


# capm sizes

@pytest.mark.parametrize("size, expected", [((6.006, 6.0), 1), ((6.004, 6.0), 0), ((6.0, 5.994), 1), ((6.0, 5.996), 0)])
def test_capm_size(tmp_path, size, expected):
    cell = Sketch("sample")
    units = [draw_unit(cell, 0.0, 0.0, "top_p", "bottom_p7", capm=size)]
    assert check(tmp_path, cell, manifest(units=units))["capm_size_mismatches"] == expected


def test_capm_count_per_unit(tmp_path):
    cell = Sketch("sample")
    units = [draw_unit(cell, 0.0, 0.0, "top_p", "bottom_p7")]
    draw(cell, "capm", 6.3, 0.0, 6.6, 0.3)
    assert check(tmp_path, cell, manifest(units=units))["capm_size_mismatches"] == 1

    cell = Sketch("sample")
    units = [draw_unit(cell, 0.0, 0.0, "top_p", "bottom_p7")]
    units[0]["box"] = [20.0, 0.0, 27.0, 6.0]
    draw(cell, "met3", 20.0, 0.0, 27.0, 6.0)
    with pytest.raises(GeometryError, match="no capm"):
        check(tmp_path, cell, manifest(units=units))


# bridge nets in the extracted netlist

NETLIST = """* cdac, extracted
.subckt cdac top_p bridge_p bottom_p0 vss
X0 bridge_p bottom_p0 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
X1 top_p bridge_p sky130_fd_pr__cap_mim_m3_1
+ w=6.225 l=6.225
Cw0 bridge_p vss 1.2e-15
R0 bridge_p bridge_p__1 3.5
C1 bridge_p__1 0 1e-16
{extra}.ends
"""


def test_bridge_node_devices(tmp_path):
    netlist = tmp_path / "cdac.spice"
    netlist.write_text(NETLIST.format(extra=""))
    assert geometry.bridge_node_devices(netlist, ["bridge_p"]) == 0

    netlist.write_text(NETLIST.format(extra="X9 bridge_p__1 top_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"))
    assert geometry.bridge_node_devices(netlist, ["bridge_p"]) == 1

    with pytest.raises(GeometryError, match="bridge_n"):
        geometry.bridge_node_devices(netlist, ["bridge_p", "bridge_n"])


def test_netlist_missing_or_garbled(tmp_path):
    netlist = tmp_path / "cdac.spice"
    with pytest.raises(GeometryError):
        geometry.bridge_node_devices(netlist, ["bridge_p"])
    for text in ("+ w=6\n" + NETLIST.format(extra=""), NETLIST.format(extra="").replace(".ends", ""),
                 NETLIST.format(extra="Z1 bridge_p vss\n"), "* empty\n"):
        netlist.write_text(text)
        with pytest.raises(GeometryError):
            geometry.bridge_node_devices(netlist, ["bridge_p"])


# bottom-plate couplings in the extracted netlist

UNITS = [("top_p", "bottom_p9"), ("bridge_p", "bottom_p0"), ("bridge_p", "top_p"),
         ("top_n", "bottom_n9"), ("bridge_n", "bottom_n0"), ("bridge_n", "top_n")]


def coupled_manifest():
    units = [{"name": f"u{index}", "box": [10.0 * index, 0.0, 10.0 * index + 7.0, 7.0], "top": top,
              "bottom": bottom, "w": 6.0, "l": 6.0} for index, (top, bottom) in enumerate(UNITS)]
    return geometry.parse_manifest(manifest("cdac", units=units, shielded=["top_p", "top_n", "bridge_p", "bridge_n"],
                                            bridges=["bridge_p", "bridge_n"]))


def coupled_netlist(folder, cards, prefix="", name="cdac.spice"):
    """A flat netlist with one MIM per unit and the given capacitor cards."""
    lines = ["* cdac, extracted", ".subckt cdac top_p top_n bottom_p9 bottom_p0 bottom_n9 bottom_n0 vss"]
    for index, (top, bottom) in enumerate(UNITS):
        top = prefix + top if top.startswith("bridge") else top
        lines.append(f"X{index} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 w=6 l=6")
    lines += cards + [".ends"]
    path = folder / name
    path.write_text("\n".join(lines) + "\n")
    return path


def test_largest_coupling_in_either_order(tmp_path):
    small, large = "C1 bottom_p0 top_n 0.2f", "C2 top_p bottom_n9 3e-16"
    for cards in ([small, large], [large, small]):
        pairs = geometry.bottom_couplings(coupled_netlist(tmp_path, cards), coupled_manifest())
        print(f"{cards}: {pairs}")
        assert pairs[0][0] == ("bottom_n9", "top_p")
        assert pairs[0][1] == pytest.approx(0.3e-15)
        assert pairs[1][1] == pytest.approx(0.2e-15)

    # parallel cards add up, in either node order
    pairs = geometry.bottom_couplings(coupled_netlist(tmp_path, [small, large, "C3 top_n bottom_p0 0.15f"]),
                                      coupled_manifest())
    assert pairs[0][0] == ("bottom_p0", "top_n")
    assert pairs[0][1] == pytest.approx(0.35e-15)


def test_own_plates_and_other_nets_left_out(tmp_path):
    cards = ["C1 bottom_p9 top_p 5f", "C2 bottom_p0 bridge_p 2f", "C3 top_p bridge_p 1f", "C4 bottom_p0 vss 9f",
             "C5 bottom_p0 bottom_n0 4f", "C6 bottom_n0 bridge_p 0.1f", "C7 top_n top_p 3f"]
    pairs = geometry.bottom_couplings(coupled_netlist(tmp_path, cards), coupled_manifest())
    print(pairs)
    assert pairs == [(("bottom_n0", "bridge_p"), pytest.approx(0.1e-15))]

    # a MIM between a bottom plate and a shielded net that no unit explains is refused
    path = coupled_netlist(tmp_path, ["X9 bottom_p9 top_n sky130_fd_pr__cap_mim_m3_1 w=6 l=6"])
    with pytest.raises(GeometryError, match="X9"):
        geometry.bottom_couplings(path, coupled_manifest())


def test_cost_picked_over_size(tmp_path):
    # into a bridge node a coupling weighs a 32nd of the same into a top plate
    bridge, top = "C1 bottom_p9 bridge_n 0.6f", "C2 bottom_n0 top_p 0.1f"
    unit = geometry.smallest_unit()
    for cards in ([bridge, top], [top, bridge]):
        largest, cost = geometry.report_coupling(coupled_netlist(tmp_path, cards), coupled_manifest())
        assert largest == pytest.approx(0.6)
        assert cost == pytest.approx(32 * 0.1e-15 / unit)


def test_coupling_bound(tmp_path):
    # 0.1 LSB at the smallest unit: 0.1 x 65.2602 / 32 fF into a top plate, 32 times that into a bridge node
    sizing = tmp_path / "sizing.json"
    sizing.write_text(json.dumps({"cdac_figures": {"unit_fF": {"nom": 75.645, "high": 86.9701, "low": 65.2602}}}))
    assert geometry.coupling_bound(32, sizing) == pytest.approx(0.1 * 65.2602e-15 / 32)
    assert geometry.coupling_bound(1, sizing) == pytest.approx(0.1 * 65.2602e-15)

    # a pair just under and just over the bound, in the cost the report prints
    bound = geometry.coupling_bound(32)
    for scale, within in ((0.999, True), (1.001, False)):
        card = f"C1 bottom_n9 top_p {bound * scale:.6e}"
        _, cost = geometry.report_coupling(coupled_netlist(tmp_path, [card]), coupled_manifest())
        print(f"{bound * scale * 1e15:.5f} fF: {cost:.5f} LSB")
        assert (cost <= geometry.COUPLING_SHARE_LSB) == within

    for text in ("{", json.dumps({"cdac_figures": {}}), json.dumps({"cdac_figures": {"unit_fF": {"nom": -1}}})):
        sizing.write_text(text)
        with pytest.raises(GeometryError):
            geometry.coupling_bound(32, sizing)
    with pytest.raises(GeometryError):
        geometry.coupling_bound(32, tmp_path / "absent.json")


def test_core_names_mapped(tmp_path):
    # in the flat core the bridge nodes carry the instance's prefix, the ports do not
    path = coupled_netlist(tmp_path, ["C1 bottom_p9 xcdac_bridge_n 0.2f", "C2 bottom_n0 xcdac_bridge_p__3 0.1f",
                                      "C3 xcdac_bridge_p__1 bottom_n0 0.05f", "R1 xcdac_bridge_p xcdac_bridge_p__1 2"],
                           prefix="xcdac_")
    pairs = geometry.bottom_couplings(path, coupled_manifest(), "xcdac_")
    print(pairs)
    assert pairs[0] == (("bottom_p9", "bridge_n"), pytest.approx(0.2e-15))
    assert pairs[1] == (("bottom_n0", "bridge_p"), pytest.approx(0.15e-15))

    # without the prefix, or with a name both ways, the nets cannot be mapped
    with pytest.raises(GeometryError, match="bridge_p"):
        geometry.bottom_couplings(path, coupled_manifest())
    cards = ["C1 bottom_p9 bridge_n 0.2f", "C2 bottom_p9 xcdac_bridge_n 0.1f"]
    path = coupled_netlist(tmp_path, cards, prefix="xcdac_")
    with pytest.raises(GeometryError, match="both"):
        geometry.bottom_couplings(path, coupled_manifest(), "xcdac_")


def test_coupling_netlist_missing_or_garbled(tmp_path):
    with pytest.raises(GeometryError):
        geometry.bottom_couplings(tmp_path / "absent.spice", coupled_manifest())
    for card in ("C1 bottom_p9 top_n", "C1 bottom_p9 top_n abc", "C1 bottom_p9 top_n 1f 2f",
                 "C1 bottom_p9 top_n 1f q=2", "Z1 bottom_p9 top_n"):
        with pytest.raises(GeometryError):
            geometry.bottom_couplings(coupled_netlist(tmp_path, [card]), coupled_manifest())
        print(f"refused {card}")

    # a second subcircuit makes the names ambiguous
    path = coupled_netlist(tmp_path, ["C1 bottom_p9 top_n 1f"])
    path.write_text(path.read_text() + ".subckt other a b\nC1 a b 1f\n.ends\n")
    with pytest.raises(GeometryError, match="not flat"):
        geometry.bottom_couplings(path, coupled_manifest())

    # values in other spellings
    path = coupled_netlist(tmp_path, ["C1 bottom_p9 top_n c=0.5fF m=2", "C2 bottom_p9 top_n 1e-16"])
    assert geometry.bottom_couplings(path, coupled_manifest())[0][1] == pytest.approx(1.1e-15)


def test_present_cdac_coupling_places():
    if not EXTRACTED.is_file():
        pytest.fail("no extracted cdac; run signoff extract signoff/adc_core.toml cdac")
    data = geometry.read_manifest(CDAC.with_suffix(".manifest.json"))
    largest, cost = geometry.report_coupling(EXTRACTED, data, gds=CDAC.with_suffix(".gds"))
    print(f"coupling_ff = {largest:.4f}, coupling_lsb = {cost:.4f}")
    assert largest > 0


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="the cdac couples 0.392 fF from bottom_p4 into top_n (0.19 LSB with its twin from "
                          "bottom_n4 into top_p), at the capm edges of top_n units beside bottom_p4 units, against "
                          "0.204 fF; listed as plan:adc_core:coupling")
def test_present_cdac_coupling_within_bound():
    if not EXTRACTED.is_file():
        pytest.fail("no extracted cdac; run signoff extract signoff/adc_core.toml cdac")
    data = geometry.read_manifest(CDAC.with_suffix(".manifest.json"))
    largest, cost = geometry.report_coupling(EXTRACTED, data)
    assert cost <= geometry.COUPLING_SHARE_LSB


# missing or garbled inputs

def run(*arguments):
    result = subprocess.run([sys.executable, "-m", "codara.checks.geometry", *map(str, arguments)],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result


def test_command_line(tmp_path):
    cell = Sketch("sample")
    stem = save(tmp_path, cell, manifest(matched=[pair(cell, 0.0, 0.0055)]))
    result = run(stem)
    assert result.returncode == 0
    assert "centroid_offset_um = 0.005500" in result.stdout
    assert "missing_guard_rings = 0" in result.stdout
    assert "bridge_node_devices" not in result.stdout

    netlist = tmp_path / "cdac.spice"
    netlist.write_text(NETLIST.format(extra=""))
    assert run("--netlist", netlist, stem).returncode != 0, "a netlist of a cell that was not given passed"


def bridge_cell(tmp_path, name):
    """A cell named `name` whose manifest lists bridge_p as its bridge net."""
    cell = Sketch(name)
    return save(tmp_path, cell, manifest(cell=name, matched=[pair(cell, 0.0, 0.0)], bridges=["bridge_p"]), name)


def test_bridge_nets_of_the_netlists_cell(tmp_path):
    # the netlist's one subcircuit picks the manifest whose bridge nets are looked up
    other = bridge_cell(tmp_path, "other")
    cdac = bridge_cell(tmp_path, "cdac")
    netlist = tmp_path / "cdac.spice"
    netlist.write_text(NETLIST.format(extra=""))
    figures = geometry.check([other, cdac], netlist)
    print(f"bridge_node_devices = {figures['bridge_node_devices']}")
    assert figures["bridge_node_devices"] == 0
    with pytest.raises(GeometryError, match="not among the cells"):
        geometry.check([other], netlist)

    # a netlist with a second subcircuit is not flat
    netlist.write_text(NETLIST.format(extra="") + ".subckt spare a b\n.ends\n")
    with pytest.raises(GeometryError, match="one subcircuit"):
        geometry.check([cdac], netlist)


def test_command_line_coupling(tmp_path):
    cell = Sketch("sample")
    matched = save(tmp_path, cell, manifest(matched=[pair(cell, 0.0, 0.0)]))

    # a third unit on top_n beside the bottom_p6 unit, its capm 1.34 um from that plate
    cell, data = shield_cell()
    data["units"].append(draw_unit(cell, 18.0, 0.0, "top_n", "bottom_n9"))
    data["shielded"].append("top_n")
    array = save(tmp_path, cell, data, "array")
    netlist = tmp_path / "array.spice"
    netlist.write_text("* array\nC1 bottom_p6 top_n 0.3f\nC2 top_p bottom_p7 5f\nC3 bottom_n9 vss 1f\n")
    result = run("--cdac-netlist", netlist, matched, array)
    assert result.returncode == 0
    assert "coupling_ff = 0.3000" in result.stdout
    assert f"coupling_lsb = {32 * 0.3e-15 / geometry.smallest_unit():.4f}" in result.stdout
    assert "beside units u_9_0 u_18_0" in result.stdout
    assert "coupling_core_ff" not in result.stdout

    # the core's netlist names the same nets, ports without a prefix
    result = run("--cdac-netlist", netlist, "--core-netlist", netlist, matched, array)
    assert result.returncode == 0
    assert "coupling_core_ff = 0.3000" in result.stdout

    # a missing netlist, a net it lacks, an unreadable card, or no cell with units fails
    assert run("--cdac-netlist", tmp_path / "absent.spice", matched, array).returncode != 0
    netlist.write_text("* array\nC1 bottom_p6 top_n 0.3f\n")
    assert run("--cdac-netlist", netlist, matched, array).returncode != 0
    netlist.write_text("* array\nC1 bottom_p6 top_n 0.3f\nC2 top_p bottom_p7 5f\nC3 bottom_n9 vss\n")
    assert run("--cdac-netlist", netlist, matched, array).returncode != 0
    netlist.write_text("* array\nC1 bottom_p6 top_n 0.3f\nC2 top_p bottom_p7 5f\nC3 bottom_n9 vss 1f\n")
    assert run("--cdac-netlist", netlist, matched).returncode != 0


def test_missing_or_garbled_inputs(tmp_path):
    cell = Sketch("sample")
    stem = save(tmp_path, cell, manifest(matched=[pair(cell, 0.0, 0.0)]))
    gds, manifest_path = stem.with_name("sample.gds"), stem.with_name("sample.manifest.json")
    assert run(stem).returncode == 0

    # missing files
    assert run(tmp_path / "absent").returncode != 0
    manifest_path.rename(tmp_path / "aside.json")
    assert run(stem).returncode != 0
    (tmp_path / "aside.json").rename(manifest_path)
    gds.rename(tmp_path / "aside.gds")
    assert run(stem).returncode != 0
    (tmp_path / "aside.gds").rename(gds)

    # garbled manifests
    good = json.loads(manifest_path.read_text())
    for garbled in ("{", "[]", json.dumps({**good, "extra": 1}), json.dumps({**good, "cell": "other"}),
                    json.dumps({key: value for key, value in good.items() if key != "rings"}),
                    json.dumps({**good, "units": [{"name": "u", "box": [0, 0, 1], "top": "t", "bottom": "b",
                                                   "w": 6, "l": 6}]})):
        manifest_path.write_text(garbled)
        assert run(stem).returncode != 0, f"passed with manifest {garbled[:60]}"
    manifest_path.write_text(json.dumps(good))

    # garbled GDS
    gds.write_bytes(b"\x00\x06\x00\x02garbage" * 10)
    assert run(stem).returncode != 0
    with pytest.raises(GeometryError):
        geometry.check_cell(gds, manifest_path)

    # no matched group anywhere
    cell = Sketch("sample")
    stem = save(tmp_path, cell, manifest(rings=[]))
    assert run(stem).returncode != 0
