"""Layout build"""

import argparse
import json
from pathlib import Path

from codara.layout.comparator import OUTPUT, build, build_devices

parser = argparse.ArgumentParser(prog="python3 -m codara.layout")
parser.add_argument("steps", nargs="*", help="devices, layout or both (the default)")
parser.add_argument("--sizing", type=Path, help="sizing file in place of design/sizing.json")
parser.add_argument("--output", type=Path, default=OUTPUT)
arguments = parser.parse_args()
sizing = json.loads(arguments.sizing.read_text()) if arguments.sizing else None
steps = arguments.steps or ["devices", "layout"]
if set(steps) - {"devices", "layout"}:
    parser.error(f"unknown step in {steps}")

if "devices" in steps:
    build_devices(sizing)
if "layout" in steps:
    build(arguments.output, sizing)
