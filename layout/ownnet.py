# ------------------------------------------------------------------
# ownnet.py   Own extracted netlist of a varicap cell
# ------------------------------------------------------------------

# Magic writes each gate comb of a drawn svaricap as a two-terminal
# device (gate and well), which matches neither the kit's four-terminal
# sg13_hv_svaricap nor the schematic. The netlist that signoff simulates
# is built here instead: the devices as the kit's KLayout LVS deck
# recognises them (G1, W, G2, substrate, with w, l and Nx), and every
# wiring capacitance that Magic extracts. Magic's two-terminal devices
# are kept only as a cross-check: two combs per kit device, on its G1
# and G2 nets, over its well, with its gate length.

import os
import re
import subprocess
import sys

USAGE = ("usage: $PYTHON_EXE layout/ownnet.py build CELL GDS SCHEMATIC OUT\n"
         "       $PYTHON_EXE layout/ownnet.py merge CELL KLAYOUT_CIR MAGIC_SPICE SCHEMATIC OUT")

MODEL     = "sg13_hv_svaricap"
RECOGNISE = "SVaricap"
UNITS     = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER    = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


class NetlistError(Exception):
    pass


# ------------------------------------------------------------------
# SPICE reading
# ------------------------------------------------------------------
def read_text(path):
    if not os.path.isfile(path):
        raise NetlistError(f"no file at {path}")
    with open(path) as handle:
        text = handle.read()
    if not text.strip():
        raise NetlistError(f"{path} is empty")
    return text


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing before it: {raw}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def value(word, where):
    match = NUMBER.match(word)
    if not match:
        raise NetlistError(f"{where}: not a number: {word}")
    scale = UNITS.get(match.group(2).lower())
    if scale is None:
        raise NetlistError(f"{where}: unknown unit in {word}")
    return float(match.group(1)) * scale


def parameters(words, where):
    found = {}
    for word in words:
        if "=" not in word:
            raise NetlistError(f"{where}: expected name=value, got {word}")
        name, text = word.split("=", 1)
        found[name.lower()] = value(text, where)
    return found


def net_name(name, ports):
    # KLayout joins the labels of a net with |; the recognition text
    # sits on the well and is not a net name
    names = [part for part in name.split("|") if part != RECOGNISE]
    chosen = [part for part in names if part in ports]
    if len(chosen) == 1:
        return chosen[0]
    if len(names) == 1:
        return names[0]
    raise NetlistError(f"net {name} carries no single port name")


# ------------------------------------------------------------------
# The three inputs
# ------------------------------------------------------------------
def read_schematic(path, cell):
    ports, devices = None, []
    for line in logical_lines(read_text(path)):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == cell:
            ports = words[2:]
        elif head.startswith("x") and ports is not None and MODEL in words:
            at = words.index(MODEL)
            devices.append(parameters(words[at + 1:], path))
        elif head == ".ends" and ports is not None:
            break
    if ports is None:
        raise NetlistError(f"{path} holds no subcircuit {cell}")
    if not devices:
        raise NetlistError(f"{path} holds no {MODEL}")
    return ports, devices


def read_klayout(path, ports):
    devices, seen_subckt = [], False
    for line in logical_lines(read_text(path)):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            seen_subckt = True
        elif head == ".ends":
            continue
        elif head.startswith("c$") or head.startswith("x"):
            if len(words) < 6 or words[5] != MODEL:
                raise NetlistError(f"{path}: not an {MODEL}: {line}")
            nets = [net_name(word, ports) for word in words[1:5]]
            found = parameters(words[6:], path)
            for key in ("w", "l", "nx"):
                if key not in found:
                    raise NetlistError(f"{path}: no {key} in {line}")
            devices.append({"g1": nets[0], "w_net": nets[1], "g2": nets[2],
                            "bn": nets[3], **found})
        else:
            raise NetlistError(f"{path}: unread line: {line}")
    if not seen_subckt:
        raise NetlistError(f"{path} holds no subcircuit")
    return devices


def read_magic(path, ports):
    combs, capacitors = [], []
    for line in logical_lines(read_text(path)):
        words = line.split()
        head = words[0].upper()
        if head.startswith("."):
            continue
        if head.startswith("N"):
            if len(words) < 4 or words[3] != MODEL:
                raise NetlistError(f"{path}: not an {MODEL} comb: {line}")
            found = parameters(words[4:], path)
            combs.append({"gate": net_name(words[1], ports),
                          "well": net_name(words[2], ports), **found})
        elif head.startswith("C"):
            if len(words) != 4:
                raise NetlistError(f"{path}: capacitor needs two nets and a value: {line}")
            first, second = (net_name(word, ports) for word in words[1:3])
            capacitors.append((first, second, value(words[3], path)))
        else:
            raise NetlistError(f"{path}: unread line: {line}")
    return combs, capacitors


# ------------------------------------------------------------------
# Cross-checks
# ------------------------------------------------------------------
def check(cell, ports, schematic, devices, combs, capacitors):
    if len(devices) != len(schematic):
        raise NetlistError(f"{cell}: the kit's deck finds {len(devices)} {MODEL}, "
                           f"the schematic holds {len(schematic)}")
    for device in devices:
        for key in ("g1", "w_net", "g2", "bn"):
            if device[key] not in ports:
                raise NetlistError(f"{cell}: device net {device[key]} is not a port")
        if device["bn"] != "vss":
            raise NetlistError(f"{cell}: substrate terminal on {device['bn']}, not vss")
    expected = sorted((round(d["l"] * 1e9), round(d["w"] * 1e9), round(d["nx"]))
                      for d in devices)
    wanted = sorted((round(d.get("l", 0) * 1e9), round(d.get("w", 0) * 1e9),
                     round(d.get("nx", 1))) for d in schematic)
    if expected != wanted:
        raise NetlistError(f"{cell}: device sizes {expected} differ from the schematic's {wanted}")

    per_gate = {}
    for device in devices:
        for gate in (device["g1"], device["g2"]):
            per_gate.setdefault((gate, device["w_net"], round(device["l"] * 1e9)), []).append(device)
    counted = {}
    for comb in combs:
        key = (comb["gate"], comb["well"], round(comb.get("l", 0) * 1e9))
        counted[key] = counted.get(key, 0) + 1
    if {key: len(value) for key, value in per_gate.items()} != counted:
        raise NetlistError(f"{cell}: Magic's gate combs {sorted(counted.items())} do not "
                           f"pair into the kit's devices {sorted(per_gate)}")
    for first, second, _ in capacitors:
        for net in (first, second):
            if net not in ports:
                raise NetlistError(f"{cell}: capacitance on {net}, which is not a port")


def write(path, cell, ports, devices, capacitors, sources):
    lines = [f"* {cell}: own extracted netlist, generated by layout/ownnet.py",
             f"* devices from the kit's KLayout LVS deck ({sources[0]})",
             f"* capacitance from Magic ({sources[1]})",
             "",
             f".subckt {cell} {' '.join(ports)}"]
    for index, device in enumerate(devices):
        lines.append(f"XV{index} {device['g1']} {device['w_net']} {device['g2']} {device['bn']} "
                     f"{MODEL} w={device['w'] * 1e6:.4g}u l={device['l'] * 1e6:.4g}u "
                     f"Nx={round(device['nx'])}")
    for index, (first, second, farads) in enumerate(capacitors):
        if first != second:
            lines.append(f"C{index} {first} {second} {farads * 1e15:.6g}f")
    lines.append(f".ends {cell}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def merge(cell, klayout_cir, magic_spice, schematic_path, out):
    ports, schematic = read_schematic(schematic_path, cell)
    devices = read_klayout(klayout_cir, ports)
    combs, capacitors = read_magic(magic_spice, ports)
    check(cell, ports, schematic, devices, combs, capacitors)
    write(out, cell, ports, devices, capacitors,
          (os.path.basename(klayout_cir), os.path.basename(magic_spice)))
    return len(devices), sum(farads for _, _, farads in capacitors)


# ------------------------------------------------------------------
# Extraction runs
# ------------------------------------------------------------------
def run(command, log, cwd):
    with open(log, "w") as handle:
        status = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, cwd=cwd).returncode
    if status != 0:
        raise NetlistError(f"{command[0]} exited {status}, see {log}")


def build(cell, gds, schematic, out):
    if os.path.exists(out):
        os.remove(out)
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech")
    work = os.path.abspath(out + ".work")
    os.makedirs(work, exist_ok=True)
    gds = os.path.abspath(gds)
    cir = os.path.join(work, cell + ".cir")
    magic_spice = os.path.join(work, cell + ".spice")
    for stale in (cir, magic_spice):
        if os.path.exists(stale):
            os.remove(stale)

    run(["klayout", "-b", "-r", os.path.join(kit, "klayout", "tech", "lvs", "sg13g2.lvs"),
         "-rd", f"input={gds}", "-rd", f"topcell={cell}", "-rd", f"target_netlist={cir}",
         "-rd", f"report={os.path.join(work, cell + '.lvsdb')}", "-rd", "log=/dev/null",
         "-rd", "run_mode=flat", "-rd", "thr=1", "-rd", "net_only=true",
         "-rd", "no_simplify=true", "-rd", "top_lvl_pins=true"],
        os.path.join(work, "klayout.out"), work)

    script = os.path.join(work, "extract.tcl")
    with open(script, "w") as handle:
        handle.write(f"gds read {gds}\nload {cell}\nselect top cell\nextract do local\n"
                     "extract all\next2spice cthresh 0\n"
                     f"if {{[catch {{ext2spice -f ngspice -o {magic_spice}}}]}} {{exit 1}}\n"
                     "exit 0\n")
    run(["magic", "-dnull", "-noconsole", "-rcfile",
         os.path.join(kit, "magic", "ihp-sg13g2.magicrc"), script],
        os.path.join(work, "magic.out"), work)
    return merge(cell, cir, magic_spice, schematic, out)


def main(argv):
    try:
        if len(argv) == 6 and argv[1] == "build":
            count, farads = build(*argv[2:])
        elif len(argv) == 7 and argv[1] == "merge":
            count, farads = merge(*argv[2:])
        else:
            sys.stderr.write(USAGE + "\n")
            return 2
    except (NetlistError, OSError, ValueError) as error:
        sys.stderr.write(f"ownnet.py: {error}\n")
        return 1
    print(f"{argv[2]}: {count} devices, {farads * 1e15:.3f} fF of wiring")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
