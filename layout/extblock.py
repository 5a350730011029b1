# ------------------------------------------------------------------
# extblock.py   Add EXTBlock over rppd resistors in a GDS
# ------------------------------------------------------------------

# Magic writes rppd bodies (PolyRes 128/0) and their poly heads but no
# EXTBlock (111/0), so the kit's LVS finds no resistor. The block is
# the resistor with its heads, grown 0.18 um and merged across gaps
# under 0.31 um (EXTB.c), as Magic's own output rule would draw it.
# The GDS is rewritten in place.

import sys

import klayout.db as db

POLY     = (5, 0)
POLYRES  = (128, 0)
EXTBLOCK = (111, 0)


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    dbu = layout.dbu

    poly    = db.Region(top.begin_shapes_rec(layout.layer(*POLY)))
    bodies  = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
    if bodies.is_empty():
        return 0
    resistors = (poly.merged().interacting(bodies) + bodies).merged()
    block = resistors.sized(int(round(0.18 / dbu)))
    merge = int(round(0.155 / dbu))
    block = block.sized(merge).sized(-merge)

    top.shapes(layout.layer(*EXTBLOCK)).insert(block)
    layout.write(path)
    return bodies.count()


def main(argv):
    if len(argv) < 2:
        sys.stderr.write("usage: extblock.py GDS ...\n")
        return 2
    for path in argv[1:]:
        try:
            count = add_extblock(path)
        except Exception as error:
            sys.stderr.write(f"extblock.py: {path}: {error}\n")
            return 1
        print(f"{path}: {count} rppd bodies")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
