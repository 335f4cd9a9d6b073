"""Layout picture"""

import argparse
import sys
from pathlib import Path

import klayout.lay as lay

from codara.spice import pdk_root

WIDTH = 1600
MARGIN = 1.05


def render(layout, output, width=WIDTH):
    """Draw a GDS with the kit's layer colours into a PNG, every level of hierarchy shown."""
    layout, output = Path(layout), Path(output)
    if not layout.is_file():
        raise FileNotFoundError(f"{layout} is missing; run make layout")
    colours = Path(pdk_root()) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if not colours.is_file():
        raise FileNotFoundError(f"{colours} is missing")

    view = lay.LayoutView()
    view.load_layout(str(layout), True)
    view.load_layer_props(str(colours))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()
    view.zoom_fit()

    # size the picture to the cell's aspect ratio
    box = view.active_cellview().layout().top_cell().dbbox()
    if box.empty() or box.width() == 0:
        raise RuntimeError(f"{layout} holds no shapes")
    height = round(width * box.height() / box.width() * MARGIN)

    output.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(output), width, height)
    if not output.is_file() or output.stat().st_size == 0:
        raise RuntimeError(f"KLayout wrote no picture to {output}")
    return output


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw a layout into a PNG")
    parser.add_argument("layout")
    parser.add_argument("output")
    arguments = parser.parse_args(argv)
    path = render(arguments.layout, arguments.output)
    print(f"picture: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
