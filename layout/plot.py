#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot.py    PNG of the channel layout
# ---------------------------------------------------------------------------

# Run with $PYTHON_EXE, whose klayout module renders the views.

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
WIDTH = 1200

# panels: whole channel, then the drivers with the first cells, then the
# switches and the amplifier
PANELS = [None, (0.0, 0.25), (0.83, 1.0)]


def view_of(gds):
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
    return view


def panel(view, box):
    height = max(int(WIDTH * box.height() / box.width()), 40)
    view.zoom_box(box)
    return view.get_pixels_with_options(WIDTH, height)


def plot(gds, png):
    view = view_of(gds)
    whole = view.active_cellview().layout().top_cell().dbbox()
    rows = []
    for part in PANELS:
        box = whole if part is None else db.DBox(whole.left + part[0] * whole.width(), whole.bottom,
                                                 whole.left + part[1] * whole.width(), whole.top)
        rows.append(panel(view, box.enlarged(1.0, 1.0)))
    image = lay.PixelBuffer(WIDTH, sum(row.height() for row in rows) + 8 * (len(rows) - 1))
    image.fill(0xffffffff)
    top = 0
    for row in rows:
        for y in range(row.height()):
            for x in range(WIDTH):
                image.set_pixel(x, top + y, row.pixel(x, y))
        top += row.height() + 8
    image.write_png(png)


if __name__ == "__main__":
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/sca_channel.gds"
    png = sys.argv[2] if len(sys.argv) > 2 else "doc/sca_channel_layout.png"
    plot(gds, png)
