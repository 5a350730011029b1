# ------------------------------------------------------------------
# guard_ring.py   Closure of tap rings around their guarded boxes
# ------------------------------------------------------------------

import os
import sys

# Put this folder on the path for layout_input, because python -I
# leaves it off.
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from layout_input import (CheckError, load_klayout, read_box, read_entries, read_layers,
                          read_number, run_check, split_dict, split_list, subckt_ports,
                          to_box)

USAGE = "usage: $PYTHON_EXE checks/guard_ring.py ?-netlist NETLIST? GDS MANIFEST"

LAYERS = {
    "activ":  (1, 0),
    "metal1": (8, 0),
    "psd":    (14, 0),
    "nwell":  (31, 0),
}

RING_FIELDS = ("net", "type", "width", "outer", "inner", "guards")
RING_TYPES  = {"p": "p+", "n": "n+"}


# ------------------------------------------------------------------
# Manifest
# ------------------------------------------------------------------
def read_ring(text, where):
    fields = split_dict(text, where)
    for field in RING_FIELDS:
        if field not in fields:
            raise CheckError(f"{where}: no {field}")

    net = fields["net"]
    if not net or "=" in net or any(letter.isspace() for letter in net):
        raise CheckError(f"{where}: net name {net!r} is not usable")
    if fields["type"] not in RING_TYPES:
        raise CheckError(f"{where}: unknown type {fields['type']!r}")
    width = read_number(fields["width"], f"{where} width")
    if width <= 0:
        raise CheckError(f"{where}: width {fields['width']} is not positive")

    outer  = read_box(fields["outer"],  f"{where} outer")
    inner  = read_box(fields["inner"],  f"{where} inner")
    guards = read_box(fields["guards"], f"{where} guards")
    if not (outer[0] < inner[0] and outer[1] < inner[1]
            and inner[2] < outer[2] and inner[3] < outer[3]):
        raise CheckError(f"{where}: inner box is not strictly inside the outer box")

    return {"net": net, "type": fields["type"], "width": width,
            "outer": outer, "inner": inner, "guards": guards}


def read_manifest(path):
    entries = read_entries(path, ("rings",))

    ring_texts = split_list(entries["rings"], f"{path} rings")
    if not ring_texts:
        raise CheckError(f"manifest {path} lists no ring")
    rings = [read_ring(text, f"{path} ring {index}")
             for index, text in enumerate(ring_texts, 1)]
    return entries["cell"], rings


# ------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------
# nSD is not read, because the kit draws it only in rhigh resistors and a
# correct n+ ring carries none.
def tap_regions(regions):
    activ = regions["activ"]
    psd   = regions["psd"]
    nwell = regions["nwell"]
    return {
        "p": (activ & psd) - nwell,
        "n": (activ & nwell) - psd,
    }


# ------------------------------------------------------------------
# Rings
# ------------------------------------------------------------------
# Corner-touching pieces are kept apart, since a diagonal contact between
# two tap segments does not close the ring.
def hole_state(db, region, guards):
    guard_region = db.Region(guards)
    has_hole     = False
    for polygon in region.merged(True, 0).each():
        for hole in range(polygon.holes()):
            has_hole = True
            outline  = db.Polygon(list(polygon.each_point_hole(hole)))
            if (guard_region - db.Region(outline)).is_empty():
                return "closed"
    return "hole misses guards" if has_hole else "open"


def check_ring(db, ring, dbu, taps, metal1):
    band   = db.Region(to_box(db, ring["outer"], dbu)) - db.Region(to_box(db, ring["inner"], dbu))
    guards = to_box(db, ring["guards"], dbu)

    diffusion = taps[ring["type"]] & band
    metal     = metal1 & band
    found     = not diffusion.is_empty()

    diffusion_state = hole_state(db, diffusion, guards)
    metal_state     = hole_state(db, metal, guards)
    broken = diffusion_state != "closed" or metal_state != "closed"
    return found, diffusion_state, metal_state, broken


def measure(gds_path, manifest_path, netlist_path=None):
    cell_name, rings = read_manifest(manifest_path)

    # Each ring's net must be a port of the extracted cell, so the
    # manifest and the signed-off netlist describe the same layout.
    if netlist_path is not None:
        ports = subckt_ports(netlist_path, cell_name)
        for index, ring in enumerate(rings, 1):
            if ring["net"] not in ports:
                raise CheckError(f"ring {index} net {ring['net']} is no port of "
                                 f"{cell_name} in {netlist_path}")

    db = load_klayout()

    # Keep the layout referenced until the last region is used, because
    # regions from a recursive shape iterator turn empty once it is freed.
    layout, regions = read_layers(db, gds_path, cell_name, LAYERS)
    dbu  = layout.dbu
    taps = tap_regions(regions)
    if taps["p"].is_empty() and taps["n"].is_empty():
        raise CheckError(f"no ring: cell {cell_name} in {gds_path} holds no p+ or n+ tap diffusion")

    lines   = []
    missing = []
    breaks  = 0
    for index, ring in enumerate(rings, 1):
        found, diffusion_state, metal_state, broken = check_ring(db, ring, dbu, taps, regions["metal1"])
        label = f"ring {index} {ring['net']} {ring['type']}"
        if not found:
            missing.append(f"{label} (no {RING_TYPES[ring['type']]} tap diffusion in its band)")
            continue
        breaks += int(broken)
        lines.append(f"{label}: diffusion {diffusion_state}, metal1 {metal_state}")

    if missing:
        raise CheckError(f"{len(rings) - len(missing)} of {len(rings)} rings found, "
                         f"not found: {'; '.join(missing)}")
    return lines, breaks


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------
def main(arguments):
    return run_check("guard_ring", USAGE, "guard_ring_breaks", measure, arguments)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
