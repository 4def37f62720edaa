#!/usr/bin/env python3
# ============================================================================
# layout_plot.py   Generates latch_layout.png from the extracted GDS
# ============================================================================

# Run with the Python that carries the klayout module, after
# `signoff extract signoff/discriminator.toml latch`:
#     $PYTHON_EXE doc/plots/layout_plot.py [build/extracted/latch.gds]

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[2]
SOURCE = ROOT / "build" / "extracted" / "latch.gds"
TARGET = Path(__file__).resolve().parent / "latch_layout.png"
WIDTH = 900

# ----------------------------------------------------------------------------
# Layers drawn, GDS layer/datatype and colour
# ----------------------------------------------------------------------------

LAYERS = [
    ("nwell",  64, 20, 0xa0a0a0),
    ("diff",   65, 20, 0x2ca02c),
    ("tap",    65, 44, 0x98df8a),
    ("poly",   66, 20, 0xd62728),
    ("li1",    67, 20, 0x9467bd),
    ("met1",   68, 20, 0x1f77b4),
    ("met2",   69, 20, 0xff7f0e),
    ("met3",   70, 20, 0x17becf),
]


def main(source):
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    height = int(WIDTH * top.dbbox().height() / top.dbbox().width())

    view = lay.LayoutView()
    view.load_layout(str(source), False)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.clear_layers()

    for name, layer, datatype, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5 if name in ("met2", "met3") else 1
        props.transparent = True
        view.insert_layer(view.end_layers(), props)

    view.zoom_fit()
    view.save_image(str(TARGET), WIDTH, height)
    print(f"wrote {TARGET.relative_to(ROOT)} ({TARGET.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else SOURCE)
