# Generates doc/core_layout.png from build/gds/core.gds (make layout first)
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent

# layers shown, lower ones first, with their fill colours
SHOWN = [
    ((64, 20), 0xd8d8a0),
    ((65, 20), 0x6aa84f),
    ((66, 20), 0xcc4125),
    ((68, 20), 0x3d85c6),
    ((69, 20), 0xe69138),
    ((70, 20), 0x8e7cc3),
    ((89, 44), 0xc27ba0),
    ((71, 20), 0x45818e),
]


def main():
    gds = Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/gds/core.gds")
    out = Path(sys.argv[2] if len(sys.argv) > 2 else ROOT / "doc/core_layout.png")
    view = lay.LayoutView()
    view.load_layout(str(gds), False)
    view.clear_layers()
    for (layer, datatype), color in SHOWN:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = color
        props.frame_color = color
        props.dither_pattern = 0
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(out), 1600, 210)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
