# ------------------------------------------------------------------
# draw.py   Draws the shield test layouts with KLayout
# ------------------------------------------------------------------

import os
import sys

import klayout.db as db

LAYERS = {
    "metal1":    (8, 0),
    "metal1pin": (8, 2),
    "metal1txt": (8, 25),
    "ind":       (27, 0),
    "indpin":    (27, 2),
    "indtxt":    (27, 25),
}

TOP   = "shield_case"
LEAF  = "spiral_leaf"
GRID  = "shield_grid"

# Octagon of 60 um flat to flat, corners cut on the 5 nm grid
HALF   = 30.0
CORNER = 17.575

# Coil centres in the top cell, and the shield cell's own origin
CENTRES     = ((10.0, 40.0), (110.0, 40.0))
GRID_OFFSET = (5.0, -5.0)

# Square spine around each octagon, inner half-width and width
SPINE_INNER = 36.0
SPINE_WIDTH = 2.0

# Metal1 of other wiring, outside the shield region
STRAY = (60.0, 0.0, 62.0, 80.0)


# ------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------
# Top cell with the coil leaf placed once per centre and the shield in a
# cell of its own, so the check has to flatten and move both.
class Drawing:
    def __init__(self, coils=1, shield=True):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top    = self.layout.create_cell(TOP)
        self.leaf   = self.layout.create_cell(LEAF)
        self.grid   = self.layout.create_cell(GRID)
        self.layers = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}
        self.draw_leaf()
        for x, y in CENTRES[:coils]:
            self.top.insert(db.DCellInstArray(self.leaf.cell_index(), db.DTrans(x, y - HALF)))
        if shield:
            self.top.insert(db.DCellInstArray(self.grid.cell_index(), db.DTrans(*GRID_OFFSET)))

    # Kit's frame: octagon standing on y = 0, centred on x = 0
    def draw_leaf(self):
        side   = HALF - CORNER
        points = [(side, 0.0), (HALF, CORNER), (HALF, 2 * HALF - CORNER), (side, 2 * HALF),
                  (-side, 2 * HALF), (-HALF, 2 * HALF - CORNER), (-HALF, CORNER), (-side, 0.0)]
        octagon = db.DPolygon([db.DPoint(x, y) for x, y in points])
        self.leaf.shapes(self.layers["ind"]).insert(octagon)
        self.leaf.shapes(self.layers["indpin"]).insert(db.DBox(-HALF, HALF - 1.0, -HALF + 10.0, HALF + 1.0))
        self.leaf.shapes(self.layers["indtxt"]).insert(db.DText("LA", db.DTrans(-HALF + 5.0, HALF)))

    def box(self, layer, x1, y1, x2, y2, top=False):
        if top:
            self.top.shapes(self.layers[layer]).insert(db.DBox(x1, y1, x2, y2))
            return
        dx, dy = GRID_OFFSET
        self.grid.shapes(self.layers[layer]).insert(db.DBox(x1 - dx, y1 - dy, x2 - dx, y2 - dy))

    def text(self, layer, label, x, y):
        self.top.shapes(self.layers[layer]).insert(db.DText(label, db.DTrans(x, y)))

    def save(self, folder, name):
        self.layout.write(os.path.join(folder, name + ".gds"))


# Box in a coil's frame, turned by quarter turns about its centre
def place(drawing, centre, box, turns=0, layer="metal1"):
    u1, v1, u2, v2 = box
    corners = [(u1, v1), (u2, v2)]
    for _ in range(turns % 4):
        corners = [(-v, u) for u, v in corners]
    (a, b), (c, d) = corners
    x, y = centre
    drawing.box(layer, x + min(a, c), y + min(b, d), x + max(a, c), y + max(b, d))


# ------------------------------------------------------------------
# Shield pattern
# ------------------------------------------------------------------
# Stripes of one triangle in the coil's frame, running along u out to the
# spine. A stripe keeps a slot of clearance from the diagonal and is left
# out when shorter than its own width.
def triangle_stripes(stripe, slot):
    pitch   = stripe + slot
    count   = int(SPINE_INNER / pitch) + 1
    stripes = []
    for k in range(-count, count + 1):
        v1    = -stripe / 2 + k * pitch
        v2    = v1 + stripe
        inner = max(abs(v1), abs(v2)) + slot
        if inner + stripe <= SPINE_INNER:
            stripes.append((round(inner, 4), round(v1, 4), SPINE_INNER, round(v2, 4)))
    return stripes


# Square spine, open at the corner where the first and second triangles
# meet, unless closed
def spine_boxes(stripe, slot, closed=False):
    inner = SPINE_INNER
    outer = SPINE_INNER + SPINE_WIDTH
    end   = inner - slot - stripe
    boxes = [
        (-outer, -outer, outer, -inner),
        (-outer, -inner, -inner, outer),
        (-inner, inner, end, outer),
        (inner, -outer, outer, end),
    ]
    if closed:
        boxes.append((end, inner, outer, outer))
        boxes.append((inner, end, outer, inner))
    return boxes


# A cut is (turn, index, u1, u2) and a bridge (turn, index, u1, u2), with
# index counting stripes of that triangle from the lowest v; a bridge sits
# in the slot above that stripe.
def draw_shield(drawing, centre, stripe=1.0, slot=1.0, closed=False, cuts=(), bridges=()):
    stripes = triangle_stripes(stripe, slot)
    for turn in range(4):
        for index, (u1, v1, u2, v2) in enumerate(stripes):
            pieces = [(u1, u2)]
            for cut_turn, cut_index, cut_u1, cut_u2 in cuts:
                if (cut_turn, cut_index) == (turn, index):
                    pieces = [(u1, cut_u1), (cut_u2, u2)]
            for low, high in pieces:
                place(drawing, centre, (low, v1, high, v2), turn)

    for turn, index, u1, u2 in bridges:
        v2 = stripes[index][3]
        place(drawing, centre, (u1, v2, u2, v2 + slot), turn)

    for box in spine_boxes(stripe, slot, closed):
        place(drawing, centre, box)


def stripe_index(stripe, slot, v_low):
    for index, (_, v1, _, _) in enumerate(triangle_stripes(stripe, slot)):
        if abs(v1 - v_low) < 1e-6:
            return index
    raise ValueError(f"no stripe starts at v = {v_low}")


# ------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------
def single(folder, name, stray=True, **options):
    drawing = Drawing()
    draw_shield(drawing, CENTRES[0], **options)
    if stray:
        drawing.box("metal1", *STRAY, top=True)
    drawing.save(folder, name)


def two_coils(folder, name, first=(), second=()):
    drawing = Drawing(coils=2)
    draw_shield(drawing, CENTRES[0], bridges=first)
    draw_shield(drawing, CENTRES[1], bridges=second)

    # Strap between the two spines along their bottom sides
    x1 = CENTRES[0][0] + SPINE_INNER + SPINE_WIDTH
    x2 = CENTRES[1][0] - SPINE_INNER - SPINE_WIDTH
    y  = CENTRES[0][1] - SPINE_INNER - SPINE_WIDTH
    drawing.box("metal1", x1, y, x2, y + SPINE_WIDTH)
    drawing.save(folder, name)


def draw_all(folder):
    # The slot above the stripe at v = 1.5 um runs from v = 2.5 to 3.5 um,
    # inside the octagon's straight side at u = 30 um.
    above = stripe_index(1.0, 1.0, 1.5)

    single(folder, "clean")
    single(folder, "coverage_39", stripe=1.0, slot=1.3)
    single(folder, "coverage_41", stripe=1.0, slot=1.2)
    single(folder, "coverage_89", stripe=2.0, slot=0.1)
    single(folder, "coverage_91", stripe=2.0, slot=0.065)
    single(folder, "solid", slot=0.0)
    single(folder, "bridge", bridges=[(0, above, 10.0, 11.0)])
    single(folder, "bridge_outside", bridges=[(0, above, 32.0, 33.0)])
    single(folder, "closed_spine", closed=True)
    single(folder, "cut_stripe", cuts=[(0, above, 32.0, 33.0)])

    # Metal1 pin and label over a slot are no bridge
    drawing = Drawing()
    draw_shield(drawing, CENTRES[0])
    x, y = CENTRES[0]
    drawing.box("metal1pin", x + 10.0, y + 2.5, x + 11.0, y + 3.5)
    drawing.text("metal1txt", "vss", x + 10.5, y + 3.0)
    drawing.save(folder, "pin_over_slot")

    two_coils(folder, "two_coils")
    two_coils(folder, "two_coils_first",  first=[(0, above, 10.0, 11.0)])
    two_coils(folder, "two_coils_second", second=[(0, above, 12.0, 13.0)])

    # Plate over the bottom 20 um of the octagon and three 2 um stripes
    # across its straight sides, joined by a spine on the left
    drawing = Drawing()
    x, y   = CENTRES[0]
    bottom = y - HALF
    drawing.box("metal1", x - 38.0, bottom - 8.0, x + 34.0, bottom + 20.0)
    for low in (26.0, 30.0, 34.0):
        drawing.box("metal1", x - 38.0, bottom + low, x + 34.0, bottom + low + 2.0)
    drawing.box("metal1", x - 38.0, bottom - 8.0, x - 36.0, bottom + 36.0)
    drawing.save(folder, "hand")

    drawing = Drawing(shield=False)
    drawing.box("metal1", *STRAY, top=True)
    drawing.save(folder, "bare")

    # Shield and stray wiring without the coil leaf
    drawing = Drawing(coils=0)
    draw_shield(drawing, CENTRES[0])
    drawing.save(folder, "no_ind")

    with open(os.path.join(folder, "garbled.gds"), "w", encoding="utf-8") as handle:
        handle.write("this is no GDS stream\n")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: $PYTHON_EXE tests/cases/shield/draw.py OUTDIR", file=sys.stderr)
        sys.exit(1)
    os.makedirs(sys.argv[1], exist_ok=True)
    draw_all(sys.argv[1])
