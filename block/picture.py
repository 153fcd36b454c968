#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# picture.py           KLayout picture of a routed block GDS
# ------------------------------------------------------------------------------

import os
import sys

try:
    import klayout.lay as lay
except ImportError as error:
    sys.exit(f"picture: no KLayout Python module ({error}), run with $PYTHON_EXE")

USAGE = "usage: picture.py BLOCK.gds PICTURE.png ?WIDTH?"

# Implant, thick-oxide and well layers cover whole rows and bury the devices
# and routing, so they are hidden.
HIDDEN = {
    (14, 0): "pSD",
    (31, 0): "NWell",
    (31, 2): "NWell.pin",
    (44, 0): "ThickGateOx",
}

# Every filler and tap draws its own prBoundary, which stripes the rows, so
# the boundary is drawn for the top cell only.
TOP_ONLY = {
    (189, 0): "prBoundary",
    (189, 4): "prBoundary.boundary",
}

# A picture with under MIN_PAINTED of its sampled pixels off the background is
# taken as blank and fails.
MARGIN      = 0.02
MIN_WIDTH   = 100
MAX_WIDTH   = 4000
MIN_PAINTED = 0.05
BACKGROUND  = "#ffffff"


def fail(message):
    sys.exit(f"picture: {message}")


# ------------------------------------------------------------------------------
# Arguments
# ------------------------------------------------------------------------------

def arguments(argv):
    if len(argv) not in (3, 4):
        fail(USAGE)
    gds, png = argv[1], argv[2]
    width = 800
    if len(argv) == 4:
        try:
            width = int(argv[3])
        except ValueError:
            fail(f"width is not an integer: {argv[3]}")
    if not MIN_WIDTH <= width <= MAX_WIDTH:
        fail(f"width {width} is outside {MIN_WIDTH} to {MAX_WIDTH} pixels")
    if not os.path.isfile(gds):
        fail(f"no GDS at {gds}")
    return gds, png, width


def layer_properties():
    pdk_root = os.environ.get("PDK_ROOT", "")
    if not pdk_root:
        fail("PDK_ROOT is not set")
    path = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.isfile(path):
        fail(f"no layer properties at {path}")
    return path


# ------------------------------------------------------------------------------
# View
# ------------------------------------------------------------------------------

def open_view(gds, lyp):
    view = lay.LayoutView()
    view.set_config("background-color", BACKGROUND)
    view.set_config("grid-visible", "false")
    view.set_config("cell-box-visible", "false")

    # Pin labels overlap into a smear at block scale, so texts are not drawn.
    view.set_config("text-visible", "false")

    try:
        index = view.load_layout(gds, True)
    except RuntimeError as error:
        fail(f"cannot read {gds}: {error}")
    layout = view.cellview(index).layout()
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{gds} has {len(tops)} top cells, expected one")
    top = tops[0]
    if top.bbox().empty():
        fail(f"top cell {top.name} of {gds} is empty")
    view.cellview(index).cell_name = top.name

    try:
        view.load_layer_props(lyp)
    except RuntimeError as error:
        fail(f"cannot read {lyp}: {error}")
    view.add_missing_layers()
    view.max_hier()
    return view, layout, top.name


def hide_clutter(view, layout):
    shown = []
    hidden = []
    drawn = {(info.layer, info.datatype) for info in layout.layer_infos()}

    node = view.begin_layers()
    while not node.at_end():
        properties = node.current()
        key = (properties.source_layer, properties.source_datatype)
        if key in HIDDEN:
            properties.visible = False
            view.set_layer_properties(node, properties)
        elif key in TOP_ONLY:
            properties.set_upper_hier_level(1, False)
            view.set_layer_properties(node, properties)
        if key in drawn:
            (shown if properties.visible else hidden).append(properties.name or f"{key[0]}/{key[1]}")
        node.next()
    return shown, hidden


# ------------------------------------------------------------------------------
# Picture
# ------------------------------------------------------------------------------

def write_picture(view, png, width):
    top_box = view.active_cellview().cell.dbbox()
    frame = top_box.enlarged(top_box.width() * MARGIN, top_box.height() * MARGIN)
    height = max(1, round(width * frame.height() / frame.width()))
    pixels = view.get_pixels_with_options(width, height, 1, 1, 1, frame)

    # blank picture check
    background = int(BACKGROUND[1:], 16)
    painted = sum(
        1
        for y in range(0, height, 2)
        for x in range(0, width, 2)
        if pixels.pixel(x, y) & 0xffffff != background
    )
    if painted < MIN_PAINTED * (width // 2) * (height // 2):
        fail(f"picture of {width} x {height} pixels is blank")

    try:
        if os.path.exists(png):
            os.remove(png)
        os.makedirs(os.path.dirname(os.path.abspath(png)), exist_ok=True)
        pixels.write_png(png)
    except (OSError, RuntimeError) as error:
        fail(f"cannot write {png}: {error}")
    if not os.path.isfile(png) or os.path.getsize(png) == 0:
        fail(f"no image written to {png}")
    return height


def main(argv):
    gds, png, width = arguments(argv)
    view, layout, top = open_view(gds, layer_properties())
    shown, hidden = hide_clutter(view, layout)
    if not shown:
        fail(f"no drawn layer of {gds} is shown")
    height = write_picture(view, png, width)
    print(f"picture: {top} to {png}, {width} x {height} pixels, {os.path.getsize(png)} bytes")
    print(f"picture: shown {' '.join(shown)}")
    print(f"picture: hidden {' '.join(hidden)}")


if __name__ == "__main__":
    main(sys.argv)
