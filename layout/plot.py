#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot.py    PNG of the channel layout
# ---------------------------------------------------------------------------

# Run with $PYTHON_EXE, whose klayout module renders the view.

import sys

import klayout.db as db
import klayout.lay as lay

STYLE = [
    (64, 20, 0xb0b0b0, 1),
    (65, 20, 0x2e8b57, 0),
    (65, 44, 0x7fbf7f, 0),
    (66, 20, 0xd62728, 0),
    (67, 20, 0x9467bd, 2),
    (68, 20, 0x1f77b4, 2),
    (69, 20, 0xe377c2, 3),
    (70, 20, 0x17becf, 3),
    (89, 44, 0x8c564b, 5),
    (71, 20, 0xff7f0e, 5),
]


def plot(gds, png, window=None, width=1400):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, False)
    view.clear_layers()
    for layer, kind, color, pattern in STYLE:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{kind}@1"
        props.fill_color = color
        props.frame_color = color
        props.dither_pattern = pattern
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    if window:
        view.zoom_box(db.DBox(*window))
    else:
        view.zoom_fit()
    box = view.box()
    height = max(int(width * box.height() / box.width()), 120)
    view.save_image(png, width, height)


if __name__ == "__main__":
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/sca_channel.gds"
    png = sys.argv[2] if len(sys.argv) > 2 else "doc/sca_channel_layout.png"
    window = tuple(map(float, sys.argv[3].split(","))) if len(sys.argv) > 3 else None
    plot(gds, png, window)
