import sys
from pathlib import Path

import klayout.lay as lay

# Generates doc/mixer_core.png from build/layout/mixer_core.gds.
ROOT = Path(__file__).resolve().parent.parent
SOURCE = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/layout/mixer_core.gds"
TARGET = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc/mixer_core.png"
WIDTH = 420

# LAYER COLOURS
LAYERS = [
    ((64, 20), 0xc8c8a0, "nwell"),
    ((65, 20), 0x30a030, "diff"),
    ((66, 20), 0xd03030, "poly"),
    ((68, 20), 0x3050d0, "met1"),
    ((69, 20), 0xc040c0, "met2"),
    ((70, 20), 0x20a0a0, "met3"),
    ((71, 20), 0xe09020, "met4"),
    ((89, 44), 0x606060, "capm"),
]

if not SOURCE.exists():
    sys.exit(f"no layout at {SOURCE}; run make layout")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(str(SOURCE), False)
view.clear_layers()
for (layer, datatype), colour, name in LAYERS:
    node = lay.LayerProperties()
    node.source = f"{name} {layer}/{datatype}@{index + 1}"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 0
    node.transparent = False
    view.insert_layer(view.end_layers(), node)
view.max_hier()

box = view.cellview(index).layout().top_cell().dbbox().enlarged(2, 2)
height = round(WIDTH * box.height() / box.width())
view.save_image_with_options(str(TARGET), WIDTH, height, 0, 0, 0, box, False)
print(f"generated {TARGET} ({TARGET.stat().st_size // 1024} kB) from {SOURCE}")
