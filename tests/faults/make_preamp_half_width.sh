#!/usr/bin/env bash
# Half-width fault patch writer
source "$(dirname "$0")/common.sh"

# copy the files that the fault touches
copy_sources codara/sizing/comparator.py design/sizing.json

# halve input_n in the sizing code and in its output
python3 - <<'PY'
import json
from pathlib import Path

code = Path("codara/sizing/comparator.py")
text = code.read_text()
anchor = "    figures = {\n"
assert text.count(anchor) == 1, "the sizing code has changed shape"
code.write_text(text.replace(anchor, '    size["preamp"]["input_n"]["w"] /= 2\n\n' + anchor))

sizing = Path("design/sizing.json")
data = json.loads(sizing.read_text())
data["comparator"]["preamp"]["input_n"]["w"] /= 2
sizing.write_text(json.dumps(data, indent=2) + "\n")
PY

# write the patch with its notice
write_patch preamp_half_width <<'NOTICE'
Deliberate test bug: one preamp input device (input_n) is drawn at half width.
The sizing code and design/sizing.json both carry it, so the layout and the schematic agree
and LVS passes, while the pair gains a systematic offset that spec:comparator_offset_3sigma must catch.
NOTICE
