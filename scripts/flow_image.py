import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
ROUTING = {"M1": 0x505a64, "M2": 0x3c78d8, "M3": 0x38a838, "M4": 0xd8c030, "M5": 0xe07820, "M6": 0xd03030,
           "M7": 0xb040c0}
GDS = ROOT / "build" / "flow" / "results" / "asap7" / "pll_ctrl" / "base" / "6_final.gds"


def main():
    parser = argparse.ArgumentParser(description="picture of the routed pll_ctrl from the flow's GDS")
    parser.add_argument("--gds", type=Path, default=GDS)
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "flow_routed.png")
    parser.add_argument("--size", type=int, default=480)
    arguments = parser.parse_args()

    if not arguments.gds.exists():
        print(f"missing {arguments.gds}", file=sys.stderr)
        return 1
    layers = Path(os.environ.get("FLOW_HOME", "")) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"
    if not layers.exists():
        print(f"missing layer properties {layers}", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.load_layout(str(arguments.gds), True)
    view.load_layer_props(str(layers))
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    # routing metals only, solid, so that the wires read at this size
    iterator = view.begin_layers()
    while not iterator.at_end():
        layer = iterator.current()
        name = layer.name.split()
        shown = len(name) >= 4 and name[3] in ROUTING and name[4:] == ["drawing"]
        layer.visible = shown
        if shown:
            layer.fill_color = layer.frame_color = ROUTING[name[3]]
            layer.dither_pattern = 0
        view.set_layer_properties(iterator, layer)
        iterator.next()
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(arguments.output), arguments.size, arguments.size)
    print(f"wrote {arguments.output} ({arguments.output.stat().st_size} bytes)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
