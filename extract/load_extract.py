#!/usr/bin/env python3
# ==========================================================================
# load_extract.py   Own extraction of a cell that holds spirals
# ==========================================================================

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db

# --------------------------------------------------------------------------
# Layers (GDS number, datatype)
# --------------------------------------------------------------------------

MARKER      = (27, 0)
TOP_METAL2  = (134, 0)
TM2_LABEL   = (134, 25)
TM2_PIN     = (134, 2)

MAGICRC = "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
VARACTOR = "sg13_lv_nmos"
RF_PARAMETERS = "rfmode=1 pre_layout=0"


class ExtractError(Exception):
    pass


# --------------------------------------------------------------------------
# Layout
# --------------------------------------------------------------------------

def read_layout(path, cell_name):
    if not Path(path).is_file():
        raise ExtractError(f"layout {path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ExtractError(f"layout {path} cannot be read: {error}") from None
    top = layout.cell(cell_name)
    if top is None:
        raise ExtractError(f"layout {path} has no cell {cell_name}")
    return layout, top


def holds_marker(layout, cell, marker):
    return not db.Region(cell.begin_shapes_rec(marker)).is_empty()


def spiral_instances(layout, top):
    """Instances of the top cell whose cell holds a spiral marker."""
    marker = layout.find_layer(*MARKER)
    if marker is None:
        raise ExtractError(f"{top.name} holds no spiral marker (IND {MARKER[0]}/{MARKER[1]})")
    found = [instance for instance in top.each_inst() if holds_marker(layout, instance.cell, marker)]
    if not found:
        raise ExtractError(f"{top.name} holds no spiral cell")
    if not db.Region(top.shapes(marker)).is_empty():
        raise ExtractError(f"{top.name} draws a spiral marker in its own shapes; spirals must be cells")
    return found


def texts(layout, cell, layer, recursive):
    """(text, point) of a cell's texts on layer, in the cell's coordinates."""
    index = layout.find_layer(*layer)
    if index is None:
        return []
    found = []
    if recursive:
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                found.append((shape.text_string, shapes.itrans() * db.Point(0, 0) + shape.text.trans.disp))
            shapes.next()
    else:
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.append((shape.text_string, db.Point(0, 0) + shape.text.trans.disp))
    return found


def spiral_nets(layout, top, instances):
    """[(cell name, {LA: net, LB: net})] of each spiral instance, from the top
    cell's TopMetal2 labels on the metal that touches each spiral pin."""
    metal = layout.find_layer(*TOP_METAL2)
    marker = layout.find_layer(*MARKER)
    if metal is None:
        raise ExtractError(f"{top.name} has no TopMetal2")

    # TopMetal2 of everything but the spirals
    wiring = db.Region()
    wiring.insert(top.shapes(metal))
    spirals = {instance.cell_index for instance in instances}
    for instance in top.each_inst():
        if instance.cell_index in spirals:
            continue
        wiring.insert(db.Region(instance.cell.begin_shapes_rec(metal)).transformed(instance.cplx_trans))
    wiring.merge()
    labels = texts(layout, top, TM2_LABEL, False) + texts(layout, top, TM2_PIN, False)
    if not labels:
        raise ExtractError(f"{top.name} has no net label on TopMetal2")

    nets = []
    for instance in instances:
        cell = instance.cell
        pins = texts(layout, cell, TM2_LABEL, True) + texts(layout, cell, TM2_PIN, True)
        found = {}
        for name, point in pins:
            if name not in ("LA", "LB"):
                continue
            place = instance.cplx_trans * point
            probe = db.Region(db.Box(place.x - 1, place.y - 1, place.x + 1, place.y + 1))
            outside = db.Region(cell.begin_shapes_rec(metal)) - db.Region(cell.begin_shapes_rec(marker))
            foot = outside.transformed(instance.cplx_trans).merged().interacting(probe)
            touching = wiring.interacting(foot.sized(1))
            names = {label for label, spot in labels
                     for polygon in touching.each() if polygon.inside(spot) or polygon.bbox().contains(spot)}
            if len(names) != 1:
                raise ExtractError(f"pin {name} of {cell.name} at {place.x / 1000:g}, {place.y / 1000:g} um touches "
                                   f"metal labelled {', '.join(sorted(names)) or 'nowhere'}; it needs exactly one net label")
            found[name] = names.pop()
        if sorted(found) != ["LA", "LB"]:
            raise ExtractError(f"spiral cell {cell.name} has pins {', '.join(sorted(found)) or 'none'}; it needs LA and LB")
        if found["LA"] == found["LB"]:
            raise ExtractError(f"both pins of {cell.name} are on net {found['LA']}")
        pair = (found["LA"], found["LB"])
        if any(sorted(pair) == sorted((other["LA"], other["LB"])) for _, other in nets):
            raise ExtractError(f"two spirals join nets {' and '.join(pair)}")
        nets.append((cell.name, found))
    return nets


def without_spirals(layout, top, instances, path):
    """Writes the top cell flat, less the spiral instances."""
    for instance in instances:
        instance.delete()

    # Subcells' labels would name the top cell's nets after their own ports
    for cell in layout.each_cell():
        if cell.cell_index() == top.cell_index():
            continue
        for index in layout.layer_indexes():
            texts = [shape for shape in cell.shapes(index).each() if shape.is_text()]
            for shape in texts:
                cell.shapes(index).erase(shape)
    top.flatten(True)
    layout.write(str(path))


# --------------------------------------------------------------------------
# Magic
# --------------------------------------------------------------------------
# The same extraction as signoff's for a cell with parasitics "c"

MAGIC_SCRIPT = """crashbackups stop
if {{[catch {{
drc off
gds read "{gds}"
if {{[cellname list exists "{cell}"] eq 0}} {{ error {{the cell was not read}} }}
load "{cell}"
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o "{out}"
}} problem]}} {{ puts "Error: $problem" }} else {{ puts "\\nSCRIPT FINISHED" }}
quit -noprompt
"""


def magic_extract(gds, cell, work, pdk_root):
    script = work / "extract.tcl"
    out = work / f"{cell}.magic.spice"
    script.write_text(MAGIC_SCRIPT.format(gds=gds.resolve(), cell=cell, out=out.resolve()))
    rcfile = Path(pdk_root) / MAGICRC
    if not rcfile.is_file():
        raise ExtractError(f"Magic's start-up file {rcfile} is missing")
    try:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script.resolve())],
                                cwd=work, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=600)
    except FileNotFoundError:
        raise ExtractError("magic was not found on PATH") from None
    except subprocess.TimeoutExpired:
        raise ExtractError("Magic did not finish the extraction in 600 s") from None
    (work / "magic.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "SCRIPT FINISHED" not in result.stdout or not out.is_file():
        problem = re.search(r"Error: (.*)", result.stdout)
        raise ExtractError(f"Magic's extraction failed ({problem.group(1) if problem else 'no netlist'}), "
                           f"see {work / 'magic.log'}")
    return out


# --------------------------------------------------------------------------
# Netlist
# --------------------------------------------------------------------------

def subcircuit(text, name, path):
    """(ports, body lines) of subcircuit name, with continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    start = next((index for index, line in enumerate(lines)
                  if line.lower().startswith(".subckt ") and line.split()[1] == name), None)
    if start is None:
        raise ExtractError(f"{path} has no subcircuit {name}")
    end = next((index for index in range(start + 1, len(lines)) if lines[index].lower().startswith(".ends")), None)
    if end is None:
        raise ExtractError(f"{path}: subcircuit {name} has no .ends")
    ports = lines[start].split()[2:]
    body = [line for line in lines[start + 1:end] if line.strip() and not line.startswith("*")]
    return ports, body


def with_rf_model(line):
    """A varactor device line with the RF model and no fringe of its own."""
    words = [word for word in line.split() if not word.lower().startswith(("rfmode=", "pre_layout="))]
    return " ".join(words) + " " + RF_PARAMETERS


def spiral_lines(path, cell, nets, index, ground):
    if not Path(path).is_file():
        raise ExtractError(f"spiral netlist {path} of {cell} is missing; run the spiral device rule first")
    ports, body = subcircuit(Path(path).read_text(), cell, path)
    if sorted(ports) != ["LA", "LB"]:
        raise ExtractError(f"{path}: {cell} has ports {' '.join(ports)}, not LA and LB")
    renamed = []
    for line in body:
        words = line.split()
        out = [f"{words[0]}_s{index}"]
        for word in words[1:]:
            if word == "0":
                out.append(ground)
            elif "=" in word or re.fullmatch(r"[-+0-9.eE]+", word) or word in ("inductor2", "inductor3"):
                out.append(word)
            elif word in nets:
                out.append(nets[word])
            else:
                out.append(f"s{index}_{word}")
        renamed.append(" ".join(out))
    return renamed


SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def spice_number(text):
    """A SPICE number with its scale letter, or None."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)", text.lower())
    if not match:
        return None
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def capacitor_islands(body, ports, ground):
    """Magic gives a resistor's body a node of its own that only capacitors
    reach, which leaves the DC solution singular. Each such node is joined
    to the net that it couples to most, ground included: the kit's rppd
    model (postsim=0) already carries the body's capacitance to the
    substrate, so a body that couples most to ground goes with it and
    leaves only its coupling to other nets. Returns the body and one line
    of report per join."""
    devices, couplings = set(), {}
    for line in body:
        words = line.split()
        if words[0][0] in "Cc" and len(words) >= 4:
            first, second, value = words[1], words[2], words[3]
            farads = spice_number(value)
            if farads is None:
                raise ExtractError(f"Magic's capacitor line '{line}' has no value")
            for node, other in ((first, second), (second, first)):
                couplings.setdefault(node, {}).setdefault(other, 0.0)
                couplings[node][other] += farads
        else:
            devices.update(word for word in words[1:] if "=" not in word)
    joins, report = {}, []
    for node in sorted(couplings):
        if node in devices or node in ports or node == ground:
            continue
        choices = {other: farads for other, farads in couplings[node].items() if other != node}
        if not choices:
            raise ExtractError(f"node {node} of Magic's netlist is reached only by capacitors to itself")
        target = max(sorted(choices), key=lambda other: choices[other])
        joins[node] = target
        total = sum(couplings[node].values())
        report.append(f"node {node}, reached only by capacitors ({total * 1e15:.3g} fF), joined to {target}")
    if not joins:
        return body, report
    for node, target in list(joins.items()):
        while target in joins:
            target = joins[target]
        joins[node] = target
    joined = []
    for line in body:
        words = line.split()
        if words[0][0] in "Cc" and len(words) >= 4:
            first, second = joins.get(words[1], words[1]), joins.get(words[2], words[2])
            if first == second:
                continue
            words[1:3] = [first, second]
            line = " ".join(words)
        joined.append(line)
    return joined, report


def assemble(cell, ports, body, spirals, source, varactors=True):
    devices = 0
    lines = []
    for line in body:
        words = line.split()
        if len(words) > 5 and words[0][0] in "Xx" and VARACTOR in words:
            lines.append(with_rf_model(line))
            devices += 1
        else:
            lines.append(line)
    if varactors and devices == 0:
        raise ExtractError(f"Magic's netlist of {cell} holds no {VARACTOR} device")
    if not varactors and devices:
        raise ExtractError(f"Magic's netlist of {cell} holds {devices} {VARACTOR} devices where none are drawn")
    text = [f"* {cell}, extracted by extract/load_extract.py from {source}",
            "* Magic's devices and wiring capacitance without the spirals, every",
            f"* {VARACTOR} with {RF_PARAMETERS}, and each spiral from its device rule.",
            f".subckt {cell} {' '.join(ports)}", *lines]
    for name, spiral in spirals:
        text.append(f"* {name}")
        text.extend(spiral)
    text += [f".ends {cell}", ""]
    return "\n".join(text), devices


def varactor_lines(text):
    """Device lines of the varactor model in a netlist, and those without the RF model."""
    lines = [line for line in text.splitlines() if line[:1] in "Xx" and VARACTOR in line.split()]
    missing = [line for line in lines if "rfmode=1" not in line.split()]
    return lines, missing


def extract(gds, cell, ports, spiral_folder, out, work, ground, pdk_root, varactors=True):
    layout, top = read_layout(gds, cell)
    instances = spiral_instances(layout, top)
    nets = sorted(spiral_nets(layout, top, instances), key=lambda item: (item[0], item[1]["LA"], item[1]["LB"]))

    work.mkdir(parents=True, exist_ok=True)
    flat = work / f"{cell}.flat.gds"
    without_spirals(layout, top, instances, flat)
    netlist = magic_extract(flat, cell, work, pdk_root)
    found, body = subcircuit(netlist.read_text(), cell, netlist)
    if missing := [port for port in ports if port not in found]:
        raise ExtractError(f"Magic's netlist of {cell} has no net {', '.join(missing)}; it has {' '.join(found)}")
    if ground not in ports:
        raise ExtractError(f"the ground {ground} is not one of the ports {' '.join(ports)}")

    body, joins = capacitor_islands(body, ports, ground)

    spirals = [(name, spiral_lines(Path(spiral_folder) / f"{name}.spice", name, found, index, ground))
               for index, (name, found) in enumerate(nets, 1)]
    text, devices = assemble(cell, ports, body, spirals, gds, varactors)
    _, missing = varactor_lines(text)
    if missing:
        raise ExtractError(f"{len(missing)} {VARACTOR} devices lack rfmode=1")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text)
    report = [f"load_extract: {cell}: {devices} {VARACTOR} devices with {RF_PARAMETERS}"]
    report += [f"load_extract: {cell}: {line}" for line in joins]
    report += [f"load_extract: {cell}: {name} LA on {found['LA']}, LB on {found['LB']}" for name, found in nets]
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(description="Extract a cell with Magic less its spirals, add each spiral from its "
                                     "device rule, and give every varactor device the RF model.")
    parser.add_argument("gds", help="layout to read")
    parser.add_argument("--cell", required=True, help="cell to extract")
    parser.add_argument("--ports", required=True, help="the schematic's ports in order, as one word list")
    parser.add_argument("--spirals", required=True, help="folder of the spiral cells' netlists from spiral_rule.py")
    parser.add_argument("--out", required=True, help="netlist to write")
    parser.add_argument("--work", help="folder for Magic's files (default: beside the netlist)")
    parser.add_argument("--ground", default="VSS", help="port that the spirals' substrate node joins (default VSS)")
    parser.add_argument("--no-varactors", action="store_true", help="the cell holds no varactor, and Magic must find none")
    args = parser.parse_args(argv)
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    work = Path(args.work) if args.work else Path(args.out).parent / f"{args.cell}.work"
    try:
        report = extract(args.gds, args.cell, args.ports.split(), args.spirals, args.out, work, args.ground, pdk_root,
                         not args.no_varactors)
    except ExtractError as error:
        print(f"load_extract: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(report))
    return 0


if __name__ == "__main__":
    sys.exit(main())
