# ------------------------------------------------------------------
# bars.py   Straight TopMetal2 bars for the extraction hand check
# ------------------------------------------------------------------

# Run as $PYTHON_EXE bars.py one|two OUT.gds
#
# one is a single bar 1000 um by 10 um. two is two such bars 2.1 um
# apart, the coils' turn spacing, joined at their left end by a 2 um
# strap. The net is labelled coil.

import sys

import klayout.db as db

TM2      = (134, 0)
TM2_TEXT = (134, 25)
LENGTH   = 1000.0
WIDTH    = 10.0
SPACE    = 2.1
STRAP    = 2.0


def main():
    if len(sys.argv) != 3 or sys.argv[1] not in ("one", "two"):
        print("usage: bars.py one|two OUT.gds", file=sys.stderr)
        sys.exit(1)
    mode, target = sys.argv[1:]

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("bars")
    metal = cell.shapes(layout.layer(*TM2))
    metal.insert(db.DBox(0.0, 0.0, LENGTH, WIDTH))
    if mode == "two":
        metal.insert(db.DBox(0.0, WIDTH + SPACE, LENGTH, 2.0 * WIDTH + SPACE))
        metal.insert(db.DBox(0.0, 0.0, STRAP, 2.0 * WIDTH + SPACE))
    cell.shapes(layout.layer(*TM2_TEXT)).insert(db.DText("coil", LENGTH / 2.0, WIDTH / 2.0))
    layout.write(target)


main()
