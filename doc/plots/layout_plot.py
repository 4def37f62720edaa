#!/usr/bin/env python3
# ============================================================================
# layout_plot.py   Plots the drawn cells from their extracted GDS
# ============================================================================

# Run with the Python that carries the klayout module, after
# `signoff extract signoff/discriminator.toml latch preamp`:
#     $PYTHON_EXE doc/plots/layout_plot.py [CELL ...]

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[2]
SOURCES = ROOT / "build" / "extracted"
PLOTS = Path(__file__).resolve().parent
CELLS = ["latch", "preamp"]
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
    ("capm",   89, 44, 0xbcbd22),
    ("met4",   71, 20, 0xe377c2),
]


def plot(cell):
    source = SOURCES / f"{cell}.gds"
    target = PLOTS / f"{cell}_layout.png"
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
        props.dither_pattern = 5 if name in ("met2", "met3", "met4") else 1
        props.transparent = True
        view.insert_layer(view.end_layers(), props)

    view.zoom_fit()
    view.save_image(str(target), WIDTH, height)
    print(f"wrote {target.relative_to(ROOT)} ({target.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    for name in sys.argv[1:] or CELLS:
        plot(name)
