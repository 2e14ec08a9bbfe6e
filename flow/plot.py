import argparse
import sys
from pathlib import Path

import klayout.lay as lay

DESIGN = Path("asap7") / "anktune_ctrl" / "base"
# Routing layers of the ASAP7 stack by GDS layer number, with their colours. M1 is left out,
# because the cells' rails and pins on it bury the routing.
SHOWN = {"M2": (20, 0x4a7dff), "M3": (30, 0x3cc05a), "M4": (40, 0xff5050), "M5": (50, 0xffd23c),
         "M6": (60, 0xd060ff), "M7": (70, 0x40e0e0)}


def main():
    parser = argparse.ArgumentParser(description="Picture of the routed logic from the flow's final GDS, for $PYTHON_EXE")
    parser.add_argument("run", type=Path, help="output folder of flow/run.sh")
    parser.add_argument("png", type=Path)
    parser.add_argument("--pixels", type=int, default=700)
    options = parser.parse_args()

    gds = options.run / "results" / DESIGN / "6_final.gds"
    if not gds.is_file():
        sys.exit(f"plot: {gds} does not exist")

    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds))
    view.clear_layers()
    for name, (number, colour) in SHOWN.items():
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/0@1"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 5
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()

    options.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(options.png), options.pixels, options.pixels)
    top = view.cellview(0).layout().top_cell()
    box = top.dbbox()
    print(f"{options.png}: {top.name}, {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
