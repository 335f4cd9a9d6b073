#!/usr/bin/env bash
# Shield-removed fault patch writer
source "$(dirname "$0")/common.sh"

# copy the file that the fault touches
copy_sources codara/primitives/cap_array.py

# leave the metal3 under the track of one bridge-node channel out, keeping it under the ground lines
python3 - <<'PY'
from pathlib import Path

code = Path("codara/primitives/cap_array.py")
text = code.read_text()
anchor = '        rect(cell, "met3", self.left, self.bottom, self.right, self.top)\n'
assert text.count(anchor) == 1, "the channel drawing has changed shape"
fault = ('        if self.name == "channel 1/2":\n'
         '            rect(cell, "met3", self.left, self.bottom, self.right, self.track - 0.6)\n'
         '            rect(cell, "met3", self.left, self.track + 0.6, self.right, self.top)\n'
         '        else:\n'
         '    ' + anchor)
code.write_text(text.replace(anchor, fault))
PY

# write the patch with its notice
write_patch cdac_shield_removed <<'NOTICE'
Deliberate test bug: the metal3 shield strip under the bridge_p track of the channel between
rows 1 and 2 is left out, while the metal3 under both grounded metal4 lines stays.
The circuit is unchanged, so LVS passes, and spec:shields must catch the unshielded route.
NOTICE
