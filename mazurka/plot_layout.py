# ==============================================================================
# plot_layout.py  picture of a drawn block's layout
# ==============================================================================
"""PNG of a GDS layout on its drawing layers.

    python3 -m mazurka.plot_layout build/layout/ring.gds doc/plots/ring_layout.png
"""

import sys
from pathlib import Path

WIDTH       = 1200
MOST_HEIGHT = 1600
MOST_BYTES  = 300_000

# ------------------------------------------------------------------------------
# Layers, bottom to top
# ------------------------------------------------------------------------------

# name, GDS layer, datatype, colour, KLayout dither pattern
LAYERS = (
    ("nwell",     64, 20, 0x8ccf8c, 5),
    ("diff",      65, 20, 0x00a650, 2),
    ("tap",       65, 44, 0x00a650, 2),
    ("poly",      66, 20, 0xe02020, 0),
    ("li",        67, 20, 0xa050e0, 4),
    ("met1",      68, 20, 0x2060ff, 8),
    ("met2",      69, 20, 0xe040c0, 4),
    ("met3",      70, 20, 0x00b8c8, 8),
    ("met4",      71, 20, 0xff9020, 4),
    ("capm",      89, 44, 0x905020, 12),
)


def fail(message):
    print(f"plot_layout: {message}", file=sys.stderr)
    raise SystemExit(1)


def load_modules():
    try:
        import klayout.db as db
        import klayout.lay as lay
    except ImportError as error:
        fail(f"the klayout module is missing from {sys.executable} ({error}); "
             "run this with an interpreter that has it (the EDA one, $PYTHON_EXE)")
    if not hasattr(lay, "LayoutView"):
        fail(f"klayout.lay of {sys.executable} has no LayoutView, so it cannot draw")
    return db, lay


def top_cell(db, gds):
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        fail(f"{gds} cannot be read as a layout ({error})")
    tops = layout.top_cells()
    if len(tops) != 1:
        named = [cell for cell in tops if cell.name == gds.stem]
        if len(named) != 1:
            fail(f"{gds} has {len(tops)} top cells and none is named {gds.stem}")
        tops = named
    top = tops[0]

    drawn = 0
    for _, layer, datatype, _, _ in LAYERS:
        index = layout.find_layer(layer, datatype)
        if index is not None and not top.bbox(index).empty():
            drawn += 1
    if drawn == 0:
        fail(f"{gds} has no shape on any plotted layer under {top.name}")
    return top.name, top.dbbox()


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def plot(gds, output):
    gds, output = Path(gds), Path(output)
    db, lay = load_modules()
    if not gds.is_file():
        fail(f"no layout at {gds}; draw it first (make layout)")
    name, box = top_cell(db, gds)
    if box.width() <= 0 or box.height() <= 0:
        fail(f"{gds}: cell {name} is empty")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), False)
    view.cellview(0).set_cell_name(name)
    view.max_hier()
    view.clear_layers()

    # KLayout draws the head of its layer list on top, so every layer goes in
    # at the head.
    for label, layer, datatype, colour, dither in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.name = label
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = dither
        node.width = 1
        view.insert_layer(view.begin_layers(), node)

    height = max(200, min(MOST_HEIGHT, round(WIDTH * box.height() / box.width())))
    margin = 0.02 * max(box.width(), box.height())
    frame = box.enlarged(margin, margin)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.unlink(missing_ok=True)
    view.save_image_with_options(str(output), WIDTH, height, 1, 1, 0, frame, False)

    if not output.is_file():
        fail(f"KLayout wrote no image to {output}")
    size = output.stat().st_size
    if size > MOST_BYTES:
        fail(f"{output} is {size} bytes, over {MOST_BYTES}")
    print(f"{output}: {name}, {box.width():.2f} x {box.height():.2f} um, {WIDTH} x {height} px, {size} bytes")


def main(argv):
    if len(argv) != 2:
        fail("usage: python3 -m mazurka.plot_layout LAYOUT.gds OUTPUT.png")
    plot(*argv)


if __name__ == "__main__":
    main(sys.argv[1:])
