# ------------------------------------------------------------------
# spiral.py   Kit inductor3 PCell written as a spiral leaf
# ------------------------------------------------------------------

# Run as
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#   klayout -zz -rd coil=vco -rd coils=layout/spiral/coils.tcl \
#       -rd out=build/spiral [-rd segments=FILE] -r layout/spiral/spiral.py
#
# Writes OUT/COIL.gds, one cell spiral_COIL with the PCell's shapes and
# no PCell context, and OUT/COIL.tcl, the leaf's description for the
# Magic assembly and the spiral model. With segments, every centre line
# of the model's segment list must lie inside the drawn metal.

import math
import os
import sys

import pya

GRID_NM = 5
PCELL_GRID = 0.01

LAYERS = {
    "tm2":     (134, 0),
    "tm1":     (126, 0),
    "tv2":     (133, 0),
    "tm2_pin": (134, 2),
    "tm1_pin": (126, 2),
    "ind":     (27, 0),
}
SEGMENT_LAYERS = {"TopMetal2": "tm2", "TopMetal1": "tm1"}
KEYS = ("width", "space", "diameter", "turns")


class LeafError(Exception):
    pass


# ------------------------------------------------------------------
# Coil dictionary
# ------------------------------------------------------------------
def split_words(text, where):
    words, position, length = [], 0, len(text)
    while True:
        while position < length and text[position].isspace():
            position += 1
        if position >= length:
            return words
        if text[position] == "{":
            depth, start = 1, position + 1
            position += 1
            while position < length and depth:
                depth += {"{": 1, "}": -1}.get(text[position], 0)
                position += 1
            if depth:
                raise LeafError(f"{where}: unbalanced braces")
            words.append(text[start:position - 1])
        else:
            start = position
            while position < length and not text[position].isspace():
                if text[position] in "{}\"\\":
                    raise LeafError(f"{where}: stray {text[position]!r}")
                position += 1
            words.append(text[start:position])


def read_coils(path):
    if not os.path.isfile(path):
        raise LeafError(f"no coil dictionary at {path}")
    with open(path, encoding="utf-8") as handle:
        lines = [line for line in handle.read().splitlines()
                 if not line.lstrip().startswith("#")]
    words = split_words("\n".join(lines), path)
    if len(words) % 2:
        raise LeafError(f"{path}: odd number of words")
    coils = {}
    for name, body in zip(words[0::2], words[1::2]):
        fields = split_words(body, f"{path} {name}")
        if len(fields) % 2:
            raise LeafError(f"{path} {name}: odd number of words")
        values = dict(zip(fields[0::2], fields[1::2]))
        for key in KEYS:
            if key not in values:
                raise LeafError(f"{path} {name}: no {key}")
        try:
            coil = {key: float(values[key]) for key in KEYS}
        except ValueError:
            raise LeafError(f"{path} {name}: a value is no number") from None
        if coil["turns"] != int(coil["turns"]) or coil["turns"] < 2:
            raise LeafError(f"{path} {name}: inductor3 needs a whole number of 2 or more turns")
        for key in ("width", "space", "diameter"):
            if not coil[key] > 0:
                raise LeafError(f"{path} {name}: {key} must be positive")
        coils[name] = coil
    return coils


# The PCell's own floor on the diameter (inductor_minD of the kit's
# utility functions). A diameter under it is raised to an unrounded
# value, which puts the coil off the 5 nm grid.
def grid_fix(value):
    return math.floor(value / PCELL_GRID + 0.5) * PCELL_GRID


def minimum_diameter(width, space, turns):
    cross = grid_fix(width / math.sqrt(2) + space / 2) + grid_fix(space * 0.4143)
    if turns == 2:
        return grid_fix((cross + 0.02 + width) * 2 * (1 + math.sqrt(2)) + 0.01)
    return grid_fix((cross * 2 + 2 * space + 4 * width) * (1 + math.sqrt(2)))


# ------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------
def draw(coil_name, coil):
    if coil["diameter"] < minimum_diameter(coil["width"], coil["space"], int(coil["turns"])) - 1e-9:
        raise LeafError(f"coil {coil_name}: diameter {coil['diameter']} is under the PCell's "
                        f"minimum {minimum_diameter(coil['width'], coil['space'], int(coil['turns'])):.2f}")
    if abs(coil["diameter"] / PCELL_GRID - round(coil["diameter"] / PCELL_GRID)) > 1e-6:
        raise LeafError(f"coil {coil_name}: diameter {coil['diameter']} is not on the 10 nm grid")

    scratch = pya.Layout()
    scratch.technology_name = "sg13g2"
    parameters = {"w": f"{coil['width']}u", "s": f"{coil['space']}u",
                  "d": f"{coil['diameter']}u", "nr_r": int(coil["turns"])}
    pcell = scratch.create_cell("inductor3", "SG13_dev", parameters)
    if pcell is None:
        raise LeafError("the kit's PCell library SG13_dev has no inductor3; "
                        "is KLAYOUT_PATH set to the kit's klayout folder?")

    layout = pya.Layout()
    layout.dbu = scratch.dbu
    leaf = layout.create_cell(f"spiral_{coil_name}")
    leaf.copy_tree(pcell)
    return layout, leaf


def grid_faults(layout, leaf):
    off_grid = angled = 0
    for index in layout.layer_indexes():
        for shape in leaf.shapes(index).each():
            if not (shape.is_polygon() or shape.is_box() or shape.is_path()):
                continue
            points = list(shape.polygon.each_point_hull())
            for point in points:
                if point.x % GRID_NM or point.y % GRID_NM:
                    off_grid += 1
            for first, second in zip(points, points[1:] + points[:1]):
                dx, dy = abs(second.x - first.x), abs(second.y - first.y)
                if dx and dy and dx != dy:
                    angled += 1
    return off_grid, angled


def region(layout, leaf, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return pya.Region()
    return pya.Region(leaf.begin_shapes_rec(index)).merged()


def um(value, dbu):
    return f"{value * dbu:.3f}"


def describe(coil_name, coil, layout, leaf):
    dbu = layout.dbu
    tm2 = region(layout, leaf, "tm2")
    tm1 = region(layout, leaf, "tm1")
    tv2 = region(layout, leaf, "tv2")
    ind = region(layout, leaf, "ind")
    if tm2.is_empty() or tm1.is_empty() or tv2.is_empty():
        raise LeafError(f"coil {coil_name}: the PCell drew no TopMetal2, TopMetal1 or TopVia2")
    if ind.count() != 1:
        raise LeafError(f"coil {coil_name}: {ind.count()} IND outlines, not 1")

    # Pins: LA and LB are the TopMetal1 pins left and right of LC
    pins = {}
    tm1_pins = sorted(region(layout, leaf, "tm1_pin").each(), key=lambda polygon: polygon.bbox().center().x)
    tm2_pins = list(region(layout, leaf, "tm2_pin").each())
    if len(tm1_pins) != 2 or len(tm2_pins) != 1:
        raise LeafError(f"coil {coil_name}: {len(tm1_pins)} TopMetal1 and {len(tm2_pins)} "
                        f"TopMetal2 pin shapes, not 2 and 1")
    for name, polygon, layer in (("LA", tm1_pins[0], "TopMetal1"), ("LB", tm1_pins[1], "TopMetal1"),
                                 ("LC", tm2_pins[0], "TopMetal2")):
        box = polygon.bbox()
        pins[name] = f"{{{um(box.left, dbu)} {um(box.bottom, dbu)} {um(box.right, dbu)} {um(box.top, dbu)} {layer}}}"

    outline = next(ind.each())
    footprint = " ".join(f"{um(point.x, dbu)} {um(point.y, dbu)}" for point in outline.each_point_hull())
    box = leaf.bbox()
    crossing = (tm1 & tm2).merged().not_interacting(tv2)

    return [
        ("coil",          coil_name),
        ("cell",          leaf.name),
        ("width",         f"{coil['width']}"),
        ("space",         f"{coil['space']}"),
        ("diameter",      f"{coil['diameter']}"),
        ("turns",         f"{int(coil['turns'])}"),
        ("footprint",     f"{{{footprint}}}"),
        ("bbox",          f"{{{um(box.left, dbu)} {um(box.bottom, dbu)} {um(box.right, dbu)} {um(box.top, dbu)}}}"),
        ("pins",          f"{{LA {pins['LA']} LB {pins['LB']} LC {pins['LC']}}}"),
        ("tm2_area",      f"{tm2.area() * dbu * dbu:.3f}"),
        ("tm2_perimeter", f"{tm2.perimeter() * dbu:.3f}"),
        ("tm1_area",      f"{tm1.area() * dbu * dbu:.3f}"),
        ("tm1_perimeter", f"{tm1.perimeter() * dbu:.3f}"),
        ("tm2_over_tm1",  f"{(tm1 & tm2).area() * dbu * dbu:.3f}"),
        ("crossing_area", f"{crossing.area() * dbu * dbu:.3f}"),
        ("vias",          f"{tv2.count()}"),
    ]


# ------------------------------------------------------------------
# Centre lines of the model's segments
# ------------------------------------------------------------------
def check_segments(path, layout, leaf):
    if not os.path.isfile(path):
        raise LeafError(f"no segment list at {path}")
    dbu = layout.dbu
    metal = {name: region(layout, leaf, name) for name in SEGMENT_LAYERS.values()}
    count = outside = 0
    with open(path, encoding="utf-8") as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            if len(words) != 7 or words[5] not in SEGMENT_LAYERS:
                raise LeafError(f"{path}:{number}: a segment needs x1 y1 x2 y2 width layer half")
            try:
                x1, y1, x2, y2 = (float(word) for word in words[:4])
            except ValueError:
                raise LeafError(f"{path}:{number}: a coordinate is no number") from None
            line_path = pya.DPath([pya.DPoint(x1, y1), pya.DPoint(x2, y2)], 0.02)
            piece = pya.Region(line_path.to_itype(dbu).polygon())
            if not (piece - metal[SEGMENT_LAYERS[words[5]]]).is_empty():
                outside += 1
                print(f"segment {number} off the drawn {words[5]}: {' '.join(words[:4])}")
            count += 1
    if count == 0:
        raise LeafError(f"{path} holds no segment")
    return count, outside


# ------------------------------------------------------------------
# Main
# ------------------------------------------------------------------
def main():
    names = globals()
    for key in ("coil", "coils", "out"):
        if key not in names:
            raise LeafError(f"no -rd {key}=...")
    coil_name = names["coil"]
    coils = read_coils(names["coils"])
    if coil_name not in coils:
        raise LeafError(f"no coil {coil_name} in {names['coils']}")
    coil = coils[coil_name]

    layout, leaf = draw(coil_name, coil)
    off_grid, angled = grid_faults(layout, leaf)
    if off_grid or angled:
        raise LeafError(f"coil {coil_name}: {off_grid} vertices off the 5 nm grid and "
                        f"{angled} edges not at 0, 45 or 90 degrees")
    lines = describe(coil_name, coil, layout, leaf)

    if "segments" in names:
        count, outside = check_segments(names["segments"], layout, leaf)
        if outside:
            raise LeafError(f"{outside} of {count} model segments leave the drawn metal")
        print(f"{count} model segments inside the drawn metal")

    os.makedirs(names["out"], exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(os.path.join(names["out"], f"{coil_name}.gds"), options)
    width = max(len(key) for key, _ in lines)
    with open(os.path.join(names["out"], f"{coil_name}.tcl"), "w", encoding="utf-8") as handle:
        handle.write("# generated by layout/spiral/spiral.py\n")
        for key, value in lines:
            handle.write(f"{key.ljust(width)} {value}\n")
    print(f"spiral_{coil_name}: written to {names['out']}")


try:
    main()
except LeafError as error:
    print(f"spiral.py: {error}", file=sys.stderr)
    sys.exit(1)
