#!/usr/bin/env bash
# Unit-swapped fault patch writer
source "$(dirname "$0")/common.sh"

# copy the file that the fault touches
copy_sources codara/cells/cdac.py

# exchange a P LSB unit with an N MSB unit of the same row
python3 - <<'PY'
from pathlib import Path

code = Path("codara/cells/cdac.py")
text = code.read_text()
anchor = "            placement[site] = (side,) + unit\n    return placement\n"
assert text.count(anchor) == 1, "the site map has changed shape"
fault = anchor.replace("    return placement\n",
                       "    placement[(0, 1)], placement[(4, 1)] = placement[(4, 1)], placement[(0, 1)]\n"
                       "    return placement\n")
code.write_text(text.replace(anchor, fault))
PY

# write the patch with its notice
write_patch cdac_unit_swapped <<'NOTICE'
Deliberate test bug: the P LSB unit at site (0, 1) and the N MSB unit at site (4, 1) exchange places.
Every net keeps its units, so LVS passes, but the P and N sides no longer share a centroid
and spec:centroid must catch it.
NOTICE
