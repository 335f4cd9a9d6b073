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


def shield_cell(strip=True, intruder=None, foreign=False, landing=None):
    """Two units at 9 um pitch joined by a top-plate route in a channel below them."""
    cell = Sketch("sample")
    units = [draw_unit(cell, 0.0, 0.0, "top_p", "bottom_p7", mirrored=True),
             draw_unit(cell, 9.0, 0.0, "top_p", "bottom_p6")]

    # route down from both strips and along the channel, over a grounded metal3 strip
    draw(cell, "met4", 2.5, -3.0, 3.5, 0.2)
    draw(cell, "met4", 11.5, -3.0, 12.5, 0.2)
    draw(cell, "met4", 2.5, -3.0, 12.5, -2.0)
    if strip:
        draw(cell, "met3", 1.5, -4.0, 13.5, -1.4)
        label(cell, "met3", "vss", 7.0, -3.5)
    else:
        draw(cell, "met3", 20.0, -4.0, 22.0, -1.4)
        label(cell, "met3", "vss", 21.0, -3.5)
    if intruder is not None:
        draw(cell, "met2", 0.5, 3.0, intruder, 3.4)
        label(cell, "met2", "bottom_p7", 1.0, 3.2)
    if foreign:
        draw(cell, "met4", 13.5, 1.0, 14.5, 2.0)

    # a stub that leaves the zone upwards onto its own metal3, which shields it only under its via3
    if landing is not None:
        draw(cell, "met4", 11.5, 5.8, 12.5, 8.5)
        draw(cell, "met3", 11.3, 7.4, 12.7, 9.0)
        label(cell, "met3", "top_p", 12.5, 8.8)
        if landing:
            draw(cell, "via3", 11.9, 7.9, 12.1, 8.1)
    return cell, manifest(units=units, shielded=["top_p"], ground="vss")


@pytest.mark.parametrize("case, options, expected", [
    ("shielded", {}, 0),
    ("strip removed", {"strip": False}, 1),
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
    assert run("--netlist", netlist, stem).returncode != 0, "a netlist with no bridge nets to look for passed"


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
