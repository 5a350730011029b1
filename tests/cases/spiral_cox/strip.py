# ------------------------------------------------------------------
# strip.py   Spiral leaf reduced to its coil metals for Magic
# ------------------------------------------------------------------

# Run as $PYTHON_EXE strip.py bare|plate|whole LEAF.gds OUT.gds
#
# bare keeps TopMetal2, TopMetal1 and TopVia2 only, plate adds a solid
# Metal1 plate over the bounding box of the IND outline, on its own net
# (label plate), and whole keeps every layer of the leaf. Each labels
# the coil's net coil at the centre of the LC pin.

import sys

import klayout.db as db

COIL_LAYERS = [(134, 0), (126, 0), (133, 0)]
IND         = (27, 0)
LC_PIN      = (134, 2)
TM2_TEXT    = (134, 25)
METAL1      = (8, 0)
METAL1_TEXT = (8, 25)
MODES       = ("bare", "plate", "whole")
LABEL_INSET = 1.0


class StripError(Exception):
    pass


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def read_leaf(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise StripError(f"cannot read {path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise StripError(f"{path} has {len(tops)} top cells, not 1")
    return layout, tops[0]


def strip(mode, source, target):
    layout, leaf = read_leaf(source)
    pins = region(layout, leaf, LC_PIN)
    outline = region(layout, leaf, IND)
    if pins.count() != 1 or outline.count() != 1:
        raise StripError(f"{source}: {pins.count()} LC pins and {outline.count()} IND outlines, not 1 and 1")
    for layer in COIL_LAYERS:
        if region(layout, leaf, layer).is_empty():
            raise StripError(f"{source}: no shapes on {layer[0]}/{layer[1]}")
    centre = pins.bbox().center()

    # The whole leaf only gains the label
    if mode == "whole":
        leaf.shapes(layout.layer(*TM2_TEXT)).insert(db.Text("coil", centre.x, centre.y))
        layout.write(target)
        return

    stripped = db.Layout()
    stripped.dbu = layout.dbu
    cell = stripped.create_cell(leaf.name)
    for layer in COIL_LAYERS:
        cell.shapes(stripped.layer(*layer)).insert(region(layout, leaf, layer))
    cell.shapes(stripped.layer(*TM2_TEXT)).insert(db.Text("coil", centre.x, centre.y))

    if mode == "plate":
        box = outline.bbox()
        inset = int(round(LABEL_INSET / layout.dbu))
        cell.shapes(stripped.layer(*METAL1)).insert(box)
        cell.shapes(stripped.layer(*METAL1_TEXT)).insert(
            db.Text("plate", box.left + inset, box.bottom + inset))
    stripped.write(target)


def main():
    if len(sys.argv) != 4 or sys.argv[1] not in MODES:
        raise StripError("usage: strip.py bare|plate|whole LEAF.gds OUT.gds")
    strip(*sys.argv[1:])


try:
    main()
except StripError as error:
    print(f"strip.py: {error}", file=sys.stderr)
    sys.exit(1)
