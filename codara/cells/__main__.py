"""Block layout build"""

import argparse
import json
from pathlib import Path

from codara.cells import adc_core, buffers, cdac, comparator, switches

parser = argparse.ArgumentParser(prog="python3 -m codara.cells")
parser.add_argument("steps", nargs="*", help="devices, layout or both (the default)")
parser.add_argument("--sizing", type=Path, help="sizing file in place of design/sizing.json")
arguments = parser.parse_args()
sizing = json.loads(arguments.sizing.read_text()) if arguments.sizing else None
steps = arguments.steps or ["devices", "layout"]
if set(steps) - {"devices", "layout"}:
    parser.error(f"unknown step in {steps}")

if "devices" in steps:
    comparator.build_devices(sizing)
    cdac.build_devices(sizing)
    switches.build_devices(sizing)
    buffers.build_devices(sizing)
if "layout" in steps:
    comparator.build(comparator.OUTPUT, sizing)
    cdac.build(cdac.OUTPUT, sizing)
    switches.build(switches.OUTPUT, sizing)
    buffers.build(buffers.OUTPUT, sizing)
    adc_core.build(adc_core.OUTPUT)
