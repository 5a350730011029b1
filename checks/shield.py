# ------------------------------------------------------------------
# shield.py   Patterned ground shield under each coil footprint
# ------------------------------------------------------------------

import os
import sys

# Put this folder on the path for layout_input, because python -I
# leaves it off.
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from layout_input import (CheckError, load_klayout, read_box, read_entries, read_layers,
                          read_number, run_check, split_dict, split_list, subckt_ports,
                          to_box)

USAGE = "usage: $PYTHON_EXE checks/shield.py ?-netlist NETLIST? GDS MANIFEST"

LAYERS = {
    "metal1": (8, 0),
    "ind":    (27, 0),
}

SHIELD_FIELDS = ("net", "stripe", "slot", "stripes", "region")

FOOTPRINT_TOLERANCE = 0.01
COVERAGE_MIN        = 40.0
COVERAGE_MAX        = 90.0


# ------------------------------------------------------------------
# Manifest
# ------------------------------------------------------------------
def read_count(text, where):
    try:
        value = int(text)
    except ValueError:
        raise CheckError(f"{where}: {text!r} is no whole number") from None
    if value < 1:
        raise CheckError(f"{where}: stripe count {text} is not positive")
    return value


# A zero slot is accepted, because the solid-shield fault sets it so and
# must be caught on its coverage and joins, not refused as a bad manifest.
def read_shield(text, where, footprints):
    if text == "none":
        return None

    fields = split_dict(text, where)
    for field in SHIELD_FIELDS:
        if field not in fields:
            raise CheckError(f"{where}: no {field}")

    net = fields["net"]
    if not net or "=" in net or any(letter.isspace() for letter in net):
        raise CheckError(f"{where}: net name {net!r} is not usable")
    stripe = read_number(fields["stripe"], f"{where} stripe")
    if stripe <= 0:
        raise CheckError(f"{where}: stripe width {fields['stripe']} is not positive")
    slot = read_number(fields["slot"], f"{where} slot")
    if slot < 0:
        raise CheckError(f"{where}: slot width {fields['slot']} is negative")

    counts = [read_count(word, f"{where} stripes")
              for word in split_list(fields["stripes"], f"{where} stripes")]
    if len(counts) != len(footprints):
        raise CheckError(f"{where}: {len(counts)} stripe counts for {len(footprints)} footprints")

    region = read_box(fields["region"], f"{where} region")
    for index, box in enumerate(footprints, 1):
        if not (region[0] <= box[0] and region[1] <= box[1]
                and box[2] <= region[2] and box[3] <= region[3]):
            raise CheckError(f"{where}: footprint {index} is not inside the shield region")

    return {"net": net, "stripe": stripe, "slot": slot, "stripes": counts, "region": region}


def read_manifest(path):
    entries = read_entries(path, ("footprints", "shield"))

    footprint_texts = split_list(entries["footprints"], f"{path} footprints")
    if not footprint_texts:
        raise CheckError(f"manifest {path} lists no footprint")
    footprints = [read_box(text, f"{path} footprint {index}")
                  for index, text in enumerate(footprint_texts, 1)]
    shield = read_shield(entries["shield"], f"{path} shield", footprints)
    return entries["cell"], footprints, shield


# ------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------
def box_text(box):
    return "{" + " ".join(f"{value:.3f}" for value in box) + "}"


# Each IND shape is taken as drawn, not merged, so two coils placed on
# top of each other still count as two.
def match_footprints(footprints, ind, dbu):
    polygons = sorted(ind.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
    if not polygons:
        raise CheckError("no IND (27/0) polygon in the layout")
    drawn = [tuple(value * dbu for value in (polygon.bbox().left, polygon.bbox().bottom,
                                             polygon.bbox().right, polygon.bbox().top))
             for polygon in polygons]

    matched = []
    for index, box in enumerate(footprints, 1):
        hits = [number for number, outline in enumerate(drawn)
                if all(abs(a - b) <= FOOTPRINT_TOLERANCE + 1e-9 for a, b in zip(outline, box))]
        if len(hits) != 1:
            raise CheckError(f"footprint {index} {box_text(box)} matches {len(hits)} IND polygons, not one")
        matched.append(hits[0])

    if len(polygons) != len(footprints) or len(set(matched)) != len(matched):
        extra = [box_text(drawn[number]) for number in range(len(drawn)) if number not in matched]
        raise CheckError(f"{len(polygons)} IND polygons for {len(footprints)} footprints, "
                         f"not in the manifest: {' '.join(extra) or 'none'}")
    return [polygons[number] for number in matched]


# ------------------------------------------------------------------
# Shield
# ------------------------------------------------------------------
# Corner-touching pieces are kept apart, since a diagonal contact between
# two stripes joins nothing.
def merged(region):
    result = region.merged(True, 0)
    result.min_coherence = True
    return result


def holes(db, shield):
    found = []
    for polygon in shield.each():
        for hole in range(polygon.holes()):
            found.append(db.Polygon(list(polygon.each_point_hole(hole))))
    return sorted(found, key=lambda outline: (outline.bbox().bottom, outline.bbox().left))


def check_footprint(db, polygon, expected, shield, shield_holes, dbu):
    footprint = db.Region(polygon)
    covered   = merged(shield & footprint)
    stripes   = covered.count()
    coverage  = 100.0 * covered.area() / polygon.area()
    joins     = max(0, expected - stripes)

    loops = []
    for outline in shield_holes:
        inside = db.Region(outline) & footprint
        if inside.area() > 0:
            loops.append((inside.area() * dbu * dbu, outline.perimeter() * dbu))
    return coverage, stripes, joins, loops


def measure(gds_path, manifest_path, netlist_path=None):
    cell_name, footprints, shield = read_manifest(manifest_path)

    # The shield's net must be a port of the extracted cell, so the
    # manifest and the signed-off netlist describe the same layout.
    if netlist_path is not None:
        ports = subckt_ports(netlist_path, cell_name)
        if shield is not None and shield["net"] not in ports:
            raise CheckError(f"shield net {shield['net']} is no port of {cell_name} in {netlist_path}")

    db = load_klayout()

    # Keep the layout referenced until the last region is used, because
    # regions from a recursive shape iterator turn empty once it is freed.
    layout, regions = read_layers(db, gds_path, cell_name, LAYERS, min_coherence=True)
    dbu      = layout.dbu
    polygons = match_footprints(footprints, regions["ind"], dbu)

    if shield is None:
        for index, polygon in enumerate(polygons, 1):
            if not (regions["metal1"] & db.Region(polygon)).is_empty():
                raise CheckError(f"manifest says shield none, but Metal1 lies inside footprint {index}")
        shield_region = db.Region()
        expected      = [0] * len(polygons)
    else:
        shield_region = merged(regions["metal1"] & db.Region(to_box(db, shield["region"], dbu)))
        expected      = shield["stripes"]
    shield_holes = holes(db, shield_region)

    lines      = []
    violations = 0
    for index, (polygon, count) in enumerate(zip(polygons, expected), 1):
        coverage, stripes, joins, loops = check_footprint(db, polygon, count, shield_region,
                                                          shield_holes, dbu)
        if shield is not None and stripes == 0:
            raise CheckError(f"footprint {index}: manifest lists {count} stripes, "
                             f"no shield Metal1 found in it")

        lines.append(f"footprint {index} coverage_pct {coverage:.2f} stripes {stripes} "
                     f"joins {joins} loops {len(loops)}")
        for number, (area, perimeter) in enumerate(loops, 1):
            lines.append(f"loop {number} footprint {index} area_um2 {area:.3f} "
                         f"perimeter_um {perimeter:.3f}")
        violations += len(loops) + joins
        violations += int(coverage < COVERAGE_MIN or coverage > COVERAGE_MAX)

    pieces = shield_region.count()
    if shield is not None:
        violations += int(pieces != 1)
    lines.append(f"shield_pieces {pieces}")
    return lines, violations


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------
def main(arguments):
    return run_check("shield", USAGE, "shield_violations", measure, arguments)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
