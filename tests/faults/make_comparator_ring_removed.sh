#!/usr/bin/env bash
# Comparator ring fault patch writer
source "$(dirname "$0")/common.sh"

# copy the file that the fault touches
copy_sources codara/cells/comparator.py

# draw the ring into a cell that is deleted before the GDS is written
python3 - <<'PY'
from pathlib import Path

code = Path("codara/cells/comparator.py")
text = code.read_text()
anchor = '    # guard ring on vss around everything\n'
line = '    ring = guard_ring(top, inside, "p")\n'
assert text.count(anchor) == 1 and text.count(line) == 1, "the comparator layout has changed shape"
text = text.replace(anchor, '    # ring geometry only, its shapes deleted\n')
code.write_text(text.replace(line, '    scratch = layout.create_cell("scratch")\n'
                                   '    ring = guard_ring(scratch, inside, "p")\n'
                                   '    layout.delete_cell(scratch.cell_index())\n'))
PY

# write the patch with its notice
write_patch comparator_ring_removed <<'NOTICE'
Deliberate test bug: the comparator's guard ring is left out of its layout.
The ring is still computed, so the ports and the manifest keep their places, and the manifest
still asks for the ring, so the geometry check must count it missing and spec:guard_rings must fail.
NOTICE
