"""Sizing file writer"""

import argparse
import json
import sys

from codara.blocks.circuit import SIZING
from codara.sizing.comparator import size_comparator

GENERATOR = "python3 -m codara.sizing --write (codara/sizing/comparator.py)"


def build():
    size, figures = size_comparator(log=lambda text: print(f"sizing: {text}", flush=True))
    return {"generated_by": GENERATOR, "comparator": size, "comparator_figures": figures}


def main():
    parser = argparse.ArgumentParser(prog="python3 -m codara.sizing")
    parser.add_argument("--write", action="store_true", help="rewrite design/sizing.json")
    args = parser.parse_args()
    text = json.dumps(build(), indent=2) + "\n"
    if args.write:
        SIZING.write_text(text)
        print(f"sizing: wrote {SIZING}")
        return 0
    if not SIZING.is_file() or SIZING.read_text() != text:
        print("sizing: design/sizing.json differs from what the sizing code gives; run make sizing-write")
        return 1
    print("sizing: design/sizing.json agrees with the sizing code")
    return 0


if __name__ == "__main__":
    sys.exit(main())
