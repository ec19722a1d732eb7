#!/usr/bin/env python3
"""Plot of the routed dahtex_ctrl from the flow's 6_final.gds, in the platform's layer colours."""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "flow" / "run" / "results" / "asap7" / "dahtex" / "base" / "6_final.gds"
LAYERS = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"
OUTPUT = ROOT / "doc" / "plots" / "logic_layout.png"

# Metals and the die area by GDS layer and datatype. The platform's colours are all near white,
# so each metal is given its own here.
COLOURS = {(19, 0): 0x808080, (20, 0): 0x3060ff, (30, 0): 0xe03030, (40, 0): 0x20b040, (50, 0): 0xff9900,
           (60, 0): 0xb040e0, (70, 0): 0xe0e000, (235, 5): 0xffffff}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", type=Path, default=GDS)
    parser.add_argument("--output", type=Path, default=OUTPUT)
    parser.add_argument("--size", type=int, default=640, help="width and height in pixels")
    arguments = parser.parse_args()
    if not arguments.gds.is_file():
        print(f"plot: no {arguments.gds}", file=sys.stderr)
        return 1

    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(arguments.gds), True)
    if LAYERS.is_file():
        view.load_layer_props(str(LAYERS))
    layers = view.begin_layers()
    while not layers.at_end():
        properties = layers.current()
        source = (properties.source_layer, properties.source_datatype)
        properties.visible = source in COLOURS
        if properties.visible:
            properties.fill_color = properties.frame_color = COLOURS[source]
            properties.dither_pattern = 0
        view.set_layer_properties(layers, properties)
        layers.next()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(arguments.output), arguments.size, arguments.size)
    print(f"plot: {arguments.output} ({arguments.output.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
