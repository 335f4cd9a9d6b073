#!/usr/bin/env bash
# MSB-unit-missing fault patch writer
source "$(dirname "$0")/common.sh"

# find the site of the last P unit of bit 9 in the unpatched tree
found=$(cd "$root" && PYTHONDONTWRITEBYTECODE=1 python3 - <<'PY'
from codara.blocks.cdac import MSB_BITS
from codara.cells.cdac import sites

found = [site for site, unit in sites().items() if unit == ("p", "top_p", "bottom_p9")]
assert len(found) == MSB_BITS[9], f"{len(found)} P units of bit 9, {MSB_BITS[9]} expected"
print(len(found), found[-1])
PY
)
read -r count site <<<"$found"
echo "the P unit of bit 9 at site $site is left out, $((count - 1)) of $count stay"

# copy the files that the fault touches
copy_sources codara/blocks/cdac.py codara/cells/cdac.py

# drop one bit 9 unit from the P side of the circuit table and leave its site to a dummy
python3 - <<'PY'
from pathlib import Path

table = Path("codara/blocks/cdac.py")
text = table.read_text()
anchor = '    units.append((f"bridge_{side}", f"dummy_{side}"))\n    return units\n'
assert text.count(anchor) == 1, "the circuit table has changed shape"
table.write_text(text.replace(anchor, anchor.replace(
    "    return units\n",
    '    if side == "p":\n'
    '        units.remove(("top_p", "bottom_p9"))\n'
    "    return units\n")))

cell = Path("codara/cells/cdac.py")
text = cell.read_text()
imports = "from codara.blocks.cdac import MIM, cdac, side_units\n"
check = "        if len(lsb_sites) != len(lsb) or len(msb_sites) != len(msb):\n"
assert text.count(imports) == 1 and text.count(check) == 1, "the site map has changed shape"
text = text.replace(imports, "from codara.blocks.cdac import MIM, MSB_BITS, cdac, side_units\n")
cell.write_text(text.replace(check, '        if side == "p":\n'
                                    "            del msb_sites[MSB_BITS[9] - 1]\n" + check))
PY

# write the patch with its notice
write_patch msb_unit_missing <<NOTICE
Deliberate test bug: one of the $count units of bit 9 on the P side is left out of the capacitor DAC.
The circuit table loses the unit, so the schematic holds $((count - 1)) units on bottom_p9, and its site
$site becomes a dummy with both plates on vss, while every other unit keeps its site. LVS drops
the shorted dummy and passes. Bit 9 of the P side weighs $((count - 1)) units instead of $count, and
spec:dnl_corners must catch the error near mid-scale. The P side loses a capm, so spec:centroid
fails as well.
NOTICE
