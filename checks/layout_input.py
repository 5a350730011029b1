# ------------------------------------------------------------------
# layout_input.py   Manifest, netlist and GDS readers of the checks
# ------------------------------------------------------------------

import math
import os
import sys

# GDS HEADER record, or a gzip stream that KLayout unpacks
STREAM_STARTS = (b"\x00\x06\x00\x02", b"\x1f\x8b")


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


def read_lines(path, what):
    if not os.path.isfile(path):
        raise CheckError(f"no {what} at {path}")
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"cannot read {what} {path}: {error}") from None


# Key and value lines with a usable cell name and every key in keys
def read_entries(path, keys):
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

    for key in ("cell", *keys):
        if key not in entries:
            raise CheckError(f"manifest {path} has no {key} key")
    cell = entries["cell"]
    if not cell or any(letter.isspace() for letter in cell):
        raise CheckError(f"manifest {path}: cell name {cell!r} is not usable")
    return entries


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
def load_klayout():
    try:
        import klayout.db as db
    except ImportError as error:
        raise CheckError(f"no klayout.db in {sys.executable}: {error}") from None
    return db


# Named layers of one cell, flattened
def read_layers(db, path, cell_name, layers, min_coherence=False):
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
    for name, (layer, datatype) in layers.items():
        index  = layout.find_layer(db.LayerInfo(layer, datatype))
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        region.min_coherence = min_coherence
        regions[name] = region
    return layout, regions


def to_box(db, box, dbu):
    return db.Box(*(int(round(value / dbu)) for value in box))


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------
# measure returns the report lines and the count printed last
def run_check(name, usage, total, measure, arguments):
    netlist = None
    if arguments[:1] == ["-netlist"]:
        if len(arguments) < 2:
            print(usage, file=sys.stderr)
            return 1
        netlist   = arguments[1]
        arguments = arguments[2:]
    if len(arguments) != 2:
        print(usage, file=sys.stderr)
        return 1

    try:
        lines, count = measure(*arguments, netlist)
    except CheckError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        message = " ".join(str(error).split())
        print(f"{name}: {type(error).__name__}: {message}", file=sys.stderr)
        return 1

    for line in lines:
        print(line)
    print(f"{total} = {count}")
    return 0
