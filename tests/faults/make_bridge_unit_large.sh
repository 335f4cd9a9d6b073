#!/usr/bin/env bash
# Bridge-unit-large fault patch writer
source "$(dirname "$0")/common.sh"

# copy the files that the fault touches
copy_sources codara/sizing/cdac.py design/sizing.json codara/blocks/cdac.py codara/cells/cdac.py

# grow the bridge by one unit in the sizing, the circuit table and the layout, and describe the change
notice=$(PYTHONPATH="$root" PYTHONDONTWRITEBYTECODE=1 python3 - <<'PY'
import json
import math
import sys
from pathlib import Path

from codara.cells.cdac import PITCH_X
from codara.sizing.cdac import BRIDGE_HALVES, capacitance, capacitance_parameters, lsb_units, snap


def patch(path, changes, what):
    text = Path(path).read_text()
    for old, new in changes:
        assert text.count(old) == 1, f"{what} has changed shape"
        text = text.replace(old, new)
    Path(path).write_text(text)


# add the length beside the width, while every figure keeps the square halves' values
code = Path("codara/sizing/cdac.py")
head, found, body = code.read_text().partition("\ndef size_cdac(")
needed = ('    nominal = constants["corners"]["nom"]\n', "    width = choose_unit(constants, limits)\n",
          "    half = snap(exact_half(width, c_p_units, constants))\n")
anchor, entry = "    size = {\n", '        "bridge_half_um": half,\n'
assert found and all(body.count(line) == 1 for line in needed + (anchor, entry)), "the bridge sizing has changed shape"
assert "length" not in body, "the bridge sizing already uses a length"
fault = ('    # lengthen the bridge halves by one unit between them\n'
         '    grown = (half + nominal["dw"]) ** 2 + (width + nominal["dw"]) ** 2 / BRIDGE_HALVES\n'
         '    length = snap(grown / (half + nominal["dw"]) - nominal["dw"])\n\n')
body = body.replace(anchor, fault + anchor).replace(entry, entry + '        "bridge_half_length_um": length,\n')
code.write_text(head + found + body)

# draw the halves at that length in the circuit table and the layout
patch("codara/blocks/cdac.py", [
    ('    unit, half = size["unit_um"], size["bridge_half_um"]\n',
     '    unit, half, length = size["unit_um"], size["bridge_half_um"], size["bridge_half_length_um"]\n'),
    ('                                         half, half, role=f"bridge_{side}"))\n',
     '                                         half, length, role=f"bridge_{side}"))\n')],
      "the circuit table")
patch("codara/cells/cdac.py", [
    ('Element("half", MIM, ("a", "b"), size["bridge_half_um"], size["bridge_half_um"])]\n',
     'Element("half", MIM, ("a", "b"), size["bridge_half_um"], size["bridge_half_length_um"])]\n'),
    ("        bottom = snap(grid.origin((0, row)).y + unit.plate.top + KEEP_OUT)\n"
     "        top_y = snap(grid.origin((0, row + 1)).y + unit.plate.bottom - KEEP_OUT)\n",
     "        bottom = snap(max(each.plate.top for site, each in placed.items() if site[1] == row) + KEEP_OUT)\n"
     "        top_y = snap(min(each.plate.bottom for site, each in placed.items() if site[1] == row + 1) - KEEP_OUT)\n"),
    ("    for site, each in placed.items():\n        if each.role.startswith(\"bridge\"):\n"
     "            x = grid.origin(site).x\n",
     "    for site, each in placed.items():\n"
     "        if each.role.startswith(\"bridge\") and each.plate.height() < unit.plate.height():\n"
     "            x = grid.origin(site).x\n"),
    ('        width = size["bridge_half_um"] if each.role.startswith("bridge") else size["unit_um"]\n',
     '        width = size["bridge_half_um"] if each.role.startswith("bridge") else size["unit_um"]\n'
     '        length = size["bridge_half_length_um"] if each.role.startswith("bridge") else size["unit_um"]\n'),
    ('"w": width, "l": width})\n', '"w": width, "l": length})\n')],
      "the cdac layout")

# the same length in the sizing file, written as the sizing code writes it
sizing = Path("design/sizing.json")
data = json.loads(sizing.read_text())
assert json.dumps(data, indent=2) + "\n" == sizing.read_text(), "design/sizing.json is not as the sizing code writes it"
size = data["cdac"]
assert size["bridge_halves"] == BRIDGE_HALVES, "the bridge is no longer two halves"
assert "bridge_half_length_um" not in size, "design/sizing.json already holds a bridge length"
nominal = capacitance_parameters("nom")
dw = nominal["dw"]
unit, half = size["unit_um"], size["bridge_half_um"]
length = snap(((half + dw) ** 2 + (unit + dw) ** 2 / BRIDGE_HALVES) / (half + dw) - dw)
data["cdac"] = {}
for key, value in size.items():
    data["cdac"][key] = value
    if key == "bridge_half_um":
        data["cdac"]["bridge_half_length_um"] = length
sizing.write_text(json.dumps(data, indent=2) + "\n")

# check the growth against one unit
unit_fF = capacitance(unit, unit, nominal) * 1e15
before = BRIDGE_HALVES * capacitance(half, half, nominal) * 1e15
after = BRIDGE_HALVES * capacitance(half, length, nominal) * 1e15
assert abs(after - before - unit_fF) < 0.005 * unit_fF, f"the bridge grows by {after - before:.2f} fF"
print(f"bridge half {half:.2f} um square to {half:.2f} um by {length:.2f} um, {after - before:.2f} fF more",
      file=sys.stderr)

# the square half that the column pitch refuses
square = math.sqrt((half + dw) ** 2 + (unit + dw) ** 2 / BRIDGE_HALVES) - dw
assert square > unit, f"a square half of {square:.2f} um would fit, so the fault need not be rectangular"

# weight of an LSB unit through the bridge against its share
rest = lsb_units() * unit_fF + size["c_p_fF"]
share = (after / (after + rest)) / (before / (before + rest))

print(f"""Deliberate test bug: the bridge capacitor of both sides is drawn one unit too large, in both views.
Each of the two bridge halves keeps its width of {half:.2f} um and grows in length from {half:.2f} um
to {length:.2f} um, so the bridge grows from {before:.2f} fF to {after:.2f} fF, by {after - before:.2f} fF against
a {unit:g} um unit of {unit_fF:.2f} fF. The kit's nominal MIM formula
C = {nominal['ca'] * 1e15:g} fF/um^2 (W + {dw:g} um)(L + {dw:g} um) gives the length as
((h + {dw:g})^2 + ({unit:g} + {dw:g})^2 / 2) / (h + {dw:g}) - {dw:g} for the old side h, rounded to the
sizing's 0.01 um grid. Square halves of this capacitance would be {square:.2f} um wide, wider than
the unit, and at the {PITCH_X:.1f} um column pitch a capm wider than the unit's comes closer than 1.34 um
to the metal3 plate of the next MIM in row 0 (Magic's capm.11, seen on square halves of 6.09 um).
The new length goes into the row pitch instead. The halves stay centred on their sites in row 0,
each side's pair point-symmetric about the centre, and the channels above and below row 0 keep
their planes 1.2 um from the tallest plate of the row instead of from a unit's. The sizing code,
design/sizing.json (a new bridge_half_length_um), the circuit table and the layout all carry the
new size, so the schematic and the layout agree and LVS passes. Through the bridge an LSB unit
weighs {share:.2f} times its share, and spec:dnl_corners must catch it.""")
PY
)

# write the patch with its notice
write_patch bridge_unit_large <<<"$notice"
