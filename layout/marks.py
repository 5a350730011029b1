# ------------------------------------------------------------------
# marks.py   Add the kit's recognition layers that Magic leaves out
# ------------------------------------------------------------------

# Two marks that the kit's KLayout decks need and Magic does not write.
#
# EXTBlock over rppd resistors. Magic writes rppd bodies (PolyRes
# 128/0) and their poly heads but no EXTBlock (111/0), so the kit's LVS
# finds no resistor. The block is the resistor with its heads, grown
# 0.18 um and merged across gaps under 0.31 um (EXTB.c), as Magic's own
# output rule would draw it.
#
# The text SVaricap over each svaricap. The kit's DRC and LVS decks know
# an sg13_hv_svaricap by the text SVaricap (TEXT 63/0) on its active
# area: gate poly on n+ active inside NWell and nBuLay. Without it the
# gate contacts on active fail Cnt.j and the LVS finds no device. The
# text is put at the centre of every such active region.
#
# The GDS is rewritten in place.

import sys

import klayout.db as db

ACTIV    = (1, 0)
POLY     = (5, 0)
PSD      = (14, 0)
NWELL    = (31, 0)
NBULAY   = (32, 0)
TEXT     = (63, 0)
POLYRES  = (128, 0)
EXTBLOCK = (111, 0)


def region(layout, top, layer):
    return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()


def add_extblock(layout, top):
    dbu = layout.dbu
    poly   = region(layout, top, POLY)
    bodies = region(layout, top, POLYRES)
    if bodies.is_empty():
        return 0
    resistors = (poly.interacting(bodies) + bodies).merged()
    block = resistors.sized(int(round(0.18 / dbu)))
    merge = int(round(0.155 / dbu))
    block = block.sized(merge).sized(-merge)
    top.shapes(layout.layer(*EXTBLOCK)).insert(block)
    return bodies.count()


def add_svaricap_text(layout, top):
    activ = region(layout, top, ACTIV)
    nactiv = activ - region(layout, top, PSD)
    gate = nactiv & region(layout, top, POLY)
    isolated = region(layout, top, NWELL) & region(layout, top, NBULAY)
    varactors = nactiv.interacting(gate & isolated).inside(isolated)
    shapes = top.shapes(layout.layer(*TEXT))
    count = 0
    for polygon in varactors.each():
        centre = polygon.bbox().center()
        shapes.insert(db.Text("SVaricap", db.Trans(centre)))
        count += 1
    return count


def mark(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    resistors = add_extblock(layout, top)
    varactors = add_svaricap_text(layout, top)
    layout.write(path)
    return resistors, varactors


def main(argv):
    if len(argv) < 2:
        sys.stderr.write("usage: marks.py GDS ...\n")
        return 2
    for path in argv[1:]:
        try:
            resistors, varactors = mark(path)
        except Exception as error:
            sys.stderr.write(f"marks.py: {path}: {error}\n")
            return 1
        print(f"{path}: {resistors} rppd bodies, {varactors} svaricaps")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
