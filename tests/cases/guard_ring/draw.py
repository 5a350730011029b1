# ------------------------------------------------------------------
# draw.py   Draws the guard-ring test layouts with KLayout
# ------------------------------------------------------------------

import os
import sys

import klayout.db as db

LAYERS = {
    "activ":     (1, 0),
    "poly":      (5, 0),
    "cont":      (6, 0),
    "nsd":       (7, 0),
    "metal1":    (8, 0),
    "metal1pin": (8, 2),
    "metal1txt": (8, 25),
    "psd":       (14, 0),
    "nwell":     (31, 0),
}

TOP    = "guard_case"
OFFSET = (1.25, -0.75)

PSD_MARGIN   = 0.1
NWELL_MARGIN = 0.3
CONT_SIZE    = 0.16
CONT_PITCH   = 0.36

# Single ring, p+ or n+
SINGLE_OUTER = (0.0, 0.0, 10.0, 10.0)
SINGLE_INNER = (0.5, 0.5, 9.5, 9.5)

# Two rings, p+ inside n+
P_OUTER = (2.0, 2.0, 12.0, 12.0)
P_INNER = (2.5, 2.5, 11.5, 11.5)
N_OUTER = (0.0, 0.0, 14.0, 14.0)
N_INNER = (0.5, 0.5, 13.5, 13.5)


# ------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------
# Top cell with one child, shapes given in the top cell's frame
class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top   = self.layout.create_cell(TOP)
        self.child = self.layout.create_cell("guard_ring_body")
        self.top.insert(db.DCellInstArray(self.child.cell_index(), db.DTrans(*OFFSET)))
        self.layers = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}

    # Ring shapes go into the child, placed off the origin, so the check
    # has to flatten and move them.
    def box(self, layer, x1, y1, x2, y2, top=False):
        if top:
            self.top.shapes(self.layers[layer]).insert(db.DBox(x1, y1, x2, y2))
            return
        dx, dy = OFFSET
        self.child.shapes(self.layers[layer]).insert(db.DBox(x1 - dx, y1 - dy, x2 - dx, y2 - dy))

    def text(self, layer, label, x, y):
        self.top.shapes(self.layers[layer]).insert(db.DText(label, db.DTrans(x, y)))

    def save(self, folder, name):
        self.layout.write(os.path.join(folder, name + ".gds"))


def grow(box, margin):
    x1, y1, x2, y2 = box
    return (x1 - margin, y1 - margin, x2 + margin, y2 + margin)


def band_sides(outer, inner):
    ox1, oy1, ox2, oy2 = outer
    ix1, iy1, ix2, iy2 = inner
    return {
        "bottom": (ox1, oy1, ox2, iy1),
        "top":    (ox1, iy2, ox2, oy2),
        "left":   (ox1, iy1, ix1, iy2),
        "right":  (ix2, iy1, ox2, iy2),
    }


# A gap is (side, start, size), with start measured along the side in um.
def draw_band(drawing, layer, outer, inner, gap=None, left_out=None, top=False):
    for side, (x1, y1, x2, y2) in band_sides(outer, inner).items():
        if side == left_out:
            continue
        if gap is None or gap[0] != side:
            drawing.box(layer, x1, y1, x2, y2, top)
            continue
        _, start, size = gap
        if side in ("left", "right"):
            drawing.box(layer, x1, y1, x2, start, top)
            drawing.box(layer, x1, start + size, x2, y2, top)
        else:
            drawing.box(layer, x1, y1, start, y2, top)
            drawing.box(layer, start + size, y1, x2, y2, top)


def draw_contacts(drawing, outer, inner, left_out=None):
    for side, (x1, y1, x2, y2) in band_sides(outer, inner).items():
        if side == left_out:
            continue
        along = (y1, y2) if side in ("left", "right") else (x1, x2)
        steps = int((along[1] - along[0] - CONT_SIZE) / CONT_PITCH)
        for step in range(steps):
            low = along[0] + CONT_SIZE + step * CONT_PITCH
            if side in ("left", "right"):
                middle = (x1 + x2) / 2
                drawing.box("cont", middle - CONT_SIZE / 2, low, middle + CONT_SIZE / 2, low + CONT_SIZE)
            else:
                middle = (y1 + y2) / 2
                drawing.box("cont", low, middle - CONT_SIZE / 2, low + CONT_SIZE, middle + CONT_SIZE / 2)


def p_ring(drawing, outer, inner, activ_gap=None, metal_gap=None, left_out=None,
           contacts_left_out=None):
    draw_band(drawing, "activ", outer, inner, activ_gap, left_out)
    draw_band(drawing, "psd", grow(outer, PSD_MARGIN), grow(inner, -PSD_MARGIN), None, left_out)
    draw_band(drawing, "metal1", outer, inner, metal_gap, left_out, top=True)
    if left_out is None:
        draw_contacts(drawing, outer, inner, contacts_left_out)


def n_ring(drawing, outer, inner, activ_gap=None, metal_gap=None, psd=False):
    draw_band(drawing, "nwell", grow(outer, NWELL_MARGIN), grow(inner, -NWELL_MARGIN))
    draw_band(drawing, "activ", outer, inner, activ_gap)
    draw_band(drawing, "metal1", outer, inner, metal_gap, top=True)
    draw_contacts(drawing, outer, inner)
    if psd:
        draw_band(drawing, "psd", grow(outer, PSD_MARGIN), grow(inner, -PSD_MARGIN))


def p_tap(drawing, x1, y1, x2, y2):
    drawing.box("activ", x1, y1, x2, y2)
    drawing.box("psd", *grow((x1, y1, x2, y2), PSD_MARGIN))


# ------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------
def single_p(folder, name, **options):
    drawing = Drawing()
    p_ring(drawing, SINGLE_OUTER, SINGLE_INNER, **options)
    drawing.save(folder, name)


def two_rings(folder, name, p_gap=None, n_gap=None):
    drawing = Drawing()
    p_ring(drawing, P_OUTER, P_INNER, activ_gap=p_gap)
    n_ring(drawing, N_OUTER, N_INNER, metal_gap=n_gap)
    drawing.save(folder, name)


def draw_all(folder):
    single_p(folder, "closed")
    single_p(folder, "side_missing", left_out="right")
    single_p(folder, "diffusion_gap", activ_gap=("right", 5.0, 0.2))
    single_p(folder, "grid_gap", activ_gap=("right", 5.0, 0.005))
    single_p(folder, "side_uncontacted", contacts_left_out="right")

    # Pin and label shapes over the gap sit on Metal1 datatypes 2 and 25,
    # which must not close the ring.
    drawing = Drawing()
    p_ring(drawing, SINGLE_OUTER, SINGLE_INNER, metal_gap=("right", 5.0, 0.2))
    drawing.box("metal1pin", 9.5, 4.9, 10.0, 5.3, top=True)
    drawing.text("metal1txt", "vss", 9.75, 5.1)
    drawing.save(folder, "metal_gap")

    # Straps into the guarded box, and one out of the ring
    drawing = Drawing()
    p_ring(drawing, SINGLE_OUTER, SINGLE_INNER)
    drawing.box("metal1", 4.5, 0.0, 5.5, 6.0, top=True)
    drawing.box("metal1", 9.0, 4.0, 12.0, 4.5, top=True)
    drawing.save(folder, "strap_metal")

    drawing = Drawing()
    p_ring(drawing, SINGLE_OUTER, SINGLE_INNER)
    p_tap(drawing, 4.5, 0.0, 5.5, 6.0)
    drawing.box("metal1", 4.5, 0.0, 5.5, 6.0, top=True)
    drawing.save(folder, "strap_tap")

    drawing = Drawing()
    n_ring(drawing, SINGLE_OUTER, SINGLE_INNER)
    drawing.save(folder, "n_ring")

    # The substrate tie keeps some tap diffusion in the cell, so the
    # n+ ring is missed as a ring and not as an empty layout.
    drawing = Drawing()
    n_ring(drawing, SINGLE_OUTER, SINGLE_INNER, psd=True)
    p_tap(drawing, 12.0, 0.0, 13.0, 1.0)
    drawing.save(folder, "n_ring_psd")

    two_rings(folder, "two_rings")
    two_rings(folder, "two_rings_first_open",  p_gap=("left", 6.0, 0.2))
    two_rings(folder, "two_rings_second_open", n_gap=("top", 7.0, 0.2))
    two_rings(folder, "two_rings_both_open",   p_gap=("left", 6.0, 0.2), n_gap=("top", 7.0, 0.2))

    # Device diffusion only: n+ in the substrate and p+ in a well
    drawing = Drawing()
    drawing.box("activ", 2.0, 2.0, 8.0, 4.0)
    drawing.box("nsd", 1.9, 1.9, 8.1, 4.1)
    drawing.box("poly", 4.9, 1.5, 5.1, 4.5)
    drawing.box("nwell", 1.0, 5.0, 9.0, 9.0)
    drawing.box("activ", 2.0, 6.0, 8.0, 8.0)
    drawing.box("psd", 1.9, 5.9, 8.1, 8.1)
    drawing.box("metal1", 2.0, 2.0, 3.0, 8.0, top=True)
    drawing.save(folder, "no_ring")

    with open(os.path.join(folder, "garbled.gds"), "w", encoding="utf-8") as handle:
        handle.write("this is no GDS stream\n")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: $PYTHON_EXE tests/cases/guard_ring/draw.py OUTDIR", file=sys.stderr)
        sys.exit(1)
    os.makedirs(sys.argv[1], exist_ok=True)
    draw_all(sys.argv[1])
