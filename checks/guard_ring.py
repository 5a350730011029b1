# ------------------------------------------------------------------
# guard_ring.py   Closure of tap rings around their guarded boxes
# ------------------------------------------------------------------

import math
import os
import sys

USAGE = "usage: $PYTHON_EXE checks/guard_ring.py ?-netlist NETLIST? GDS MANIFEST"

LAYERS = {
    "activ":  (1, 0),
    "metal1": (8, 0),
    "psd":    (14, 0),
    "nwell":  (31, 0),
}

# GDS HEADER record, or a gzip stream that KLayout unpacks
STREAM_STARTS = (b"\x00\x06\x00\x02", b"\x1f\x8b")

RING_FIELDS = ("net", "type", "width", "outer", "inner", "guards")
RING_TYPES  = {"p": "p+", "n": "n+"}


class CheckError(Exception):
    pass


# ------------------------------------------------------------------
# Tcl words
# ------------------------------------------------------------------
def split_list(text, where):
    words    = []
    length   = len(text)
    position = 0
    while True:
        while position < length and text[position].isspace():
            position += 1
        if position >= length:
            return words

        start = position
        if text[position] == "{":
            depth = 1
            position += 1
            while position < length and depth:
                if text[position] == "{":
                    depth += 1
                elif text[position] == "}":
                    depth -= 1
                position += 1
            if depth:
                raise CheckError(f"{where}: unbalanced braces")
            word = text[start + 1:position - 1]
        elif text[position] == '"':
            end = text.find('"', position + 1)
            if end < 0:
                raise CheckError(f"{where}: unbalanced double quotes")
            word     = text[position + 1:end]
            position = end + 1
        else:
            while position < length and not text[position].isspace():
                if text[position] in '{}"':
                    raise CheckError(f"{where}: stray {text[position]} in a bare word")
                position += 1
            word = text[start:position]

        if position < length and not text[position].isspace():
            raise CheckError(f"{where}: no space after the word at column {start + 1}")
        if "\\" in word:
            raise CheckError(f"{where}: backslash in a word")
        words.append(word)


def split_dict(text, where):
    words = split_list(text, where)
    if len(words) % 2:
        raise CheckError(f"{where}: odd number of words in a key and value list")
    result = {}
    for key, value in zip(words[0::2], words[1::2]):
        if key in result:
            raise CheckError(f"{where}: key {key} given twice")
        result[key] = value
    return result


# ------------------------------------------------------------------
# Manifest
# ------------------------------------------------------------------
def read_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise CheckError(f"{where}: {text!r} is no number") from None
    if not math.isfinite(value):
        raise CheckError(f"{where}: {text!r} is no finite number")
    return value


def read_box(text, where):
    words = split_list(text, where)
    if len(words) != 4:
        raise CheckError(f"{where}: a box needs four numbers, not {len(words)}")
    x1, y1, x2, y2 = (read_number(word, where) for word in words)
    if not (x1 < x2 and y1 < y2):
        raise CheckError(f"{where}: box {text} needs x1 < x2 and y1 < y2")
    return (x1, y1, x2, y2)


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


def read_lines(path, what):
    if not os.path.isfile(path):
        raise CheckError(f"no {what} at {path}")
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"cannot read {what} {path}: {error}") from None


def read_manifest(path):
    lines = read_lines(path, "manifest")

    entries = {}
    for number, line in enumerate(lines, 1):
        where = f"{path}:{number}"
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = split_list(line, where)
        if len(words) != 2:
            raise CheckError(f"{where}: a line needs a key and a value, not {len(words)} words")
        key, value = words
        if key in entries:
            raise CheckError(f"{where}: key {key} given twice")
        entries[key] = value

    for key in ("cell", "rings"):
        if key not in entries:
            raise CheckError(f"manifest {path} has no {key} key")
    cell = entries["cell"]
    if not cell or any(letter.isspace() for letter in cell):
        raise CheckError(f"manifest {path}: cell name {cell!r} is not usable")

    ring_texts = split_list(entries["rings"], f"{path} rings")
    if not ring_texts:
        raise CheckError(f"manifest {path} lists no ring")
    rings = [read_ring(text, f"{path} ring {index}")
             for index, text in enumerate(ring_texts, 1)]
    return cell, rings


# ------------------------------------------------------------------
# Extracted netlist
# ------------------------------------------------------------------
def subckt_ports(path, cell):
    lines = read_lines(path, "netlist")

    # Join continuation lines before looking for the header
    statements = []
    for line in lines:
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        else:
            statements.append(line)

    for statement in statements:
        words = statement.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return [word for word in words[2:] if "=" not in word]
    raise CheckError(f"netlist {path} holds no subcircuit {cell}")


# ------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------
def read_layers(db, path, cell_name):
    if not os.path.isfile(path):
        raise CheckError(f"no GDS at {path}")
    try:
        with open(path, "rb") as handle:
            start = handle.read(4)
    except OSError as error:
        raise CheckError(f"cannot read GDS {path}: {error}") from None
    if not start.startswith(STREAM_STARTS):
        raise CheckError(f"{path} is no GDS stream")

    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        message = str(error).splitlines()[0] if str(error) else type(error).__name__
        raise CheckError(f"cannot read GDS {path}: {message}") from None

    cell = layout.cell(cell_name)
    if cell is None:
        raise CheckError(f"GDS {path} has no cell {cell_name}")

    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index  = layout.find_layer(db.LayerInfo(layer, datatype))
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        regions[name] = region
    return layout, regions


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
def to_box(db, box, dbu):
    return db.Box(*(int(round(value / dbu)) for value in box))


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

    try:
        import klayout.db as db
    except ImportError as error:
        raise CheckError(f"no klayout.db in {sys.executable}: {error}") from None

    # Keep the layout referenced until the last region is used, because
    # regions from a recursive shape iterator turn empty once it is freed.
    layout, regions = read_layers(db, gds_path, cell_name)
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
    netlist = None
    if arguments[:1] == ["-netlist"]:
        if len(arguments) < 2:
            print(USAGE, file=sys.stderr)
            return 1
        netlist   = arguments[1]
        arguments = arguments[2:]
    if len(arguments) != 2:
        print(USAGE, file=sys.stderr)
        return 1

    try:
        lines, breaks = measure(*arguments, netlist)
    except CheckError as error:
        print(f"guard_ring: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        message = " ".join(str(error).split())
        print(f"guard_ring: {type(error).__name__}: {message}", file=sys.stderr)
        return 1

    for line in lines:
        print(line)
    print(f"guard_ring_breaks = {breaks}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
