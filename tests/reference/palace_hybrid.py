#!/usr/bin/env python3
# ==========================================================================
# palace_hybrid.py   Palace field-solver reference for the drawn hybrid
# ==========================================================================
# Runs outside CI. Set-up and the run of the committed case, from the
# repository root:
#
#   make build/em/venv/installed
#
#   make build/gds/rtps_hybrid.gds
#   build/em/venv/bin/python tests/reference/palace_hybrid.py \
#     build/gds/rtps_hybrid.gds rtps_hybrid -ranks 6 \
#     -work build/em/hybrid -out tests/cases/palace_rtps_hybrid.txt
#
# -model builds the mesh and the Palace configuration and stops before the
# solve. The run is stopped after -limit minutes (60), which
# keeps to one hour, and then reports how far Palace got instead of
# writing the case.

import argparse
import csv
import datetime
import math
import os
import re
import shlex
import signal
import subprocess
import sys
import time

import gdspy
import numpy

import gds2palace
from gds2palace import simulation_setup

import palace_solver

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir, os.pardir, "characterise"))
import palace_common  # noqa: E402
from palace_common import CONDUCTOR, STACKUP  # noqa: E402


# --------------------------------------------------------------------------
# Settings
# --------------------------------------------------------------------------

NODES          = ("IN", "THROUGH", "COUPLED", "OUT")
PORT_LAYERS    = (201, 202, 203, 204)
PORT_THICKNESS = 0.1
PIN_DATATYPE   = 2
TEXT_DATATYPE  = 25
PAD_METAL      = "TopMetal2"
PLATE_METAL    = "Metal5"
BETWEEN        = ("TopVia1", "MIM", "Vmim", "TopMetal1", "TopVia2")
Z0             = 50.0
FREQUENCIES    = (58e9, 60e9, 62e9)
MARGIN         = 50.0
OOM_SCORE      = 500
POLL           = 5
TERM_POLLS     = 12

# cap_cmim of the kit, per um2 of area and um of perimeter
CMIM_AREA_FF   = 1.5
CMIM_EDGE_FF   = 0.04


def fail(message):
    sys.exit(f"palace_hybrid: {message}")


def box_of(points):
    return (points[:, 0].min(), points[:, 1].min(), points[:, 0].max(), points[:, 1].max())


def inside(point, box):
    return box[0] <= point[0] <= box[2] and box[1] <= point[1] <= box[3]


# --------------------------------------------------------------------------
# Port places
# --------------------------------------------------------------------------
# The nodes are the top cell's own pins, since the spirals' pins overlap
# them. Each port is a vertical sheet from the top of the Metal5 that
# joins the node's capacitor to the hub up to the bottom of the node's
# TopMetal2 pad. It stands midway between the pad's edge at the hub and the
# MIM's edge on that side, across the whole of it, where nothing lies
# between the two metals, so the port and the capacitor are in parallel at
# the node. gds2palace stands the sheet on the left edge of the thin box
# drawn for it.

def port_places(shapes, top_shapes, labels, layer_of):
    pad_layer = layer_of[PAD_METAL]
    pins = [box_of(points) for points in top_shapes.get((pad_layer, PIN_DATATYPE), [])]
    pads = {}
    for name in NODES:
        found = [label for label in labels
                 if label.text == name and label.layer == pad_layer and label.texttype == TEXT_DATATYPE]
        if len(found) != 1:
            fail(f"{len(found)} labels {name} on {PAD_METAL}, not one")
        boxes = [box for box in pins if inside(found[0].position, box)]
        if len(boxes) != 1:
            fail(f"{len(boxes)} {PAD_METAL} pins under the label {name}, not one")
        pads[name] = boxes[0]
    hub_x = numpy.mean([(box[0] + box[2]) / 2 for box in pads.values()])

    mim_boxes = [box_of(points) for points in shapes.get((layer_of["MIM"], 0), [])]
    plate = merged(shapes, layer_of[PLATE_METAL])
    between = [(layer_name, merged(shapes, layer_of[layer_name])) for layer_name in BETWEEN]

    places = {}
    mims = {}
    for name, pad in pads.items():
        mine = [box for box in mim_boxes if inside(((box[0] + box[2]) / 2, (box[1] + box[3]) / 2), pad)]
        if len(mine) != 1:
            fail(f"{len(mine)} MIM shapes under the pad {name}, not one")
        mim = mine[0]
        if (pad[0] + pad[2]) / 2 > hub_x:
            pad_edge, mim_edge = pad[0], mim[0]
        else:
            pad_edge, mim_edge = pad[2], mim[2]
        if abs(mim_edge - hub_x) <= abs(pad_edge - hub_x):
            fail(f"the MIM of {name} reaches the pad's edge at the hub")
        x = round((pad_edge + mim_edge) / 2, 2)

        line = gdspy.Rectangle((x, pad[1]), (x + PORT_THICKNESS, pad[3]))
        y1, y2 = strip_span(plate, line, name)
        for layer_name, polygons in between:
            if gdspy.boolean(polygons, line, "and", precision=1e-4) is not None:
                fail(f"{layer_name} lies in the port of {name}")
        places[name] = (x, y1, y2)
        mims[name] = (mim[2] - mim[0], mim[3] - mim[1])
    return places, mims


# The boolean can cut one strip into touching pieces, so pieces are joined
# where they meet.
def strip_span(plate, line, name):
    strip = gdspy.boolean(plate, line, "and", precision=1e-4)
    if strip is None:
        fail(f"no {PLATE_METAL} under the port of {name}")
    spans = sorted((box_of(points)[1], box_of(points)[3]) for points in strip.polygons)
    low, high = spans[0]
    for start, end in spans[1:]:
        if start > high + 1e-3:
            fail(f"{PLATE_METAL} under the port of {name} is not one strip")
        high = max(high, end)
    return low, high


def merged(shapes, layer):
    polygons = shapes.get((layer, 0), [])
    if not polygons:
        return None
    return gdspy.boolean(polygons, None, "or", precision=1e-4)


# --------------------------------------------------------------------------
# Model GDS
# --------------------------------------------------------------------------
# Metals are merged per layer as in palace_spiral.py. The bleed's rppd body
# is left out, because only metal layers are copied and the stack-up
# derives its RPPD sheet from GatPoly, pSD and SalBlock. Its metal stays as
# two open stubs, and 20 kohm is nearly an open at 60 GHz.

def prepare(gds_path, cell_name, metals, path):
    library = gdspy.GdsLibrary(infile=gds_path)
    if cell_name not in library.cells:
        fail(f"{gds_path} has no cell {cell_name}")
    top = library.cells[cell_name]
    top_shapes = top.get_polygons(by_spec=True, depth=0)
    cell = top.copy(cell_name + "_model", deep_copy=True)
    cell.flatten()
    shapes = cell.get_polygons(by_spec=True)
    metal_layers = set(metals.getlayernumbers())
    layer_of = {}
    for layer_name in (PAD_METAL, PLATE_METAL) + BETWEEN:
        metal = metals.getbylayername(layer_name)
        if metal is None:
            fail(f"{STACKUP} has no layer {layer_name}")
        layer_of[layer_name] = int(metal.layernum)

    places, mims = port_places(shapes, top_shapes, top.labels, layer_of)

    model = gdspy.Cell(cell_name, exclude_from_current=True)
    for (layer, datatype), polygons in sorted(item for item in shapes.items() if isinstance(item[0], tuple)):
        if layer not in metal_layers or datatype != 0:
            continue
        union = gdspy.boolean(polygons, None, "or", precision=1e-4, layer=layer, datatype=0)
        if union is not None:
            model.add(union)
    for name, layer in zip(NODES, PORT_LAYERS):
        x, y1, y2 = places[name]
        model.add(gdspy.Rectangle((x, y1), (x + PORT_THICKNESS, y2), layer=layer, datatype=0))
    output = gdspy.GdsLibrary(unit=1e-6, precision=1e-9)
    output.add(model)
    output.write_gds(path)

    return places, mims


# --------------------------------------------------------------------------
# Palace model
# --------------------------------------------------------------------------

def build(model_gds, cell_name, work, cellsize):
    ports = simulation_setup.all_simulation_ports()
    for number, layer in enumerate(PORT_LAYERS, start=1):
        ports.add_port(simulation_setup.simulation_port(
            portnumber=number, voltage=1, port_Z0=Z0, source_layernum=layer,
            from_layername=PAD_METAL, to_layername=PLATE_METAL, direction="-z"))
    return palace_common.create(ports, model_gds, cell_name, work, cellsize, FREQUENCIES, MARGIN)


# Heights of the stack-up that the case reports: the port's span and the
# MIM dielectric between Metal5 and the MIM plate
def stack_figures(materials, dielectrics, metals):
    plate = metals.getbylayername(PLATE_METAL)
    mim = metals.getbylayername("MIM")
    gap = mim.zmin - plate.zmax
    around = [layer for layer in dielectrics.dielectrics if layer.zmin <= mim.zmin <= layer.zmax]
    if gap <= 0 or len(around) != 1:
        fail(f"{STACKUP} holds no dielectric between {PLATE_METAL} and MIM")
    return {
        "port_um": metals.getbylayername(PAD_METAL).zmin - plate.zmax,
        "gap_um": gap,
        "material": around[0].material,
        "permittivity": materials.get_by_name(around[0].material).eps,
    }


# --------------------------------------------------------------------------
# Solve
# --------------------------------------------------------------------------
# The time limit stops the launcher, mpiexec and every rank together. The
# OOM score is raised so that the kernel picks this run, not a
# neighbour's, if the machine runs out of memory.

def raise_oom_score():
    with open("/proc/self/oom_score_adj", "w") as handle:
        handle.write(str(OOM_SCORE))


# A process and all its descendants, with their resident memory. The MPI
# launcher may put the ranks in sessions of their own, so they are found by
# parent, not by session.
def process_tree(root):
    parents = {}
    resident = {}
    for entry in os.listdir("/proc"):
        if not entry.isdigit():
            continue
        try:
            with open(f"/proc/{entry}/stat") as handle:
                fields = handle.read().rsplit(")", 1)[1].split()
        except OSError:
            continue
        parents[int(entry)] = int(fields[1])
        resident[int(entry)] = int(fields[21]) * os.sysconf("SC_PAGE_SIZE")
    tree = {root}
    grown = True
    while grown:
        grown = False
        for pid, parent in parents.items():
            if parent in tree and pid not in tree:
                tree.add(pid)
                grown = True
    return {pid: resident.get(pid, 0) for pid in tree}


def solve(config, ranks, deadline):
    command = [os.path.join(os.path.dirname(sys.executable), "palace"),
               "-np", str(ranks), "-nt", "1", os.path.basename(config)]
    log_path = os.path.join(os.path.dirname(config), "palace.log")
    peak = 0
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=os.path.dirname(config), stdout=log,
                                   stderr=subprocess.STDOUT,
                                   preexec_fn=raise_oom_score)
        while process.poll() is None:
            peak = max(peak, sum(process_tree(process.pid).values()))
            if time.monotonic() > deadline:
                stop(process)
                return None, peak
            time.sleep(POLL)
    if process.returncode != 0:
        fail(f"palace exited {process.returncode}, see {log_path}")
    return process.returncode, peak


# The tree is taken once, before the first signal, because ranks whose
# mpiexec has gone are handed to init and no longer found by parent.
def stop(process):
    tree = set(process_tree(process.pid))
    for signal_number in (signal.SIGTERM, signal.SIGKILL):
        for pid in tree:
            try:
                os.kill(pid, signal_number)
            except ProcessLookupError:
                pass
        for _ in range(TERM_POLLS):
            process.poll()
            tree = {pid for pid in tree if running(pid)}
            if not tree:
                return
            time.sleep(1)
    process.wait()


def running(pid):
    try:
        with open(f"/proc/{pid}/stat") as handle:
            return handle.read().rsplit(")", 1)[1].split()[0] != "Z"
    except OSError:
        return False


# How far Palace got, from its log
def progress(work):
    with open(os.path.join(work, "palace.log")) as handle:
        text = handle.read()
    unknowns = re.search(r"ND \(p = \d\): (\d+)", text)
    steps = re.findall(r"ω/2π = (\S+) GHz .*solve (\d+)/(\d+)\)", text)
    solved = len(re.findall(r"GMRES solver converged", text))
    residual = re.findall(r"(\d+) \(restart \d+\) KSP residual norm (\S+)", text)
    words = [f"{unknowns.group(1) if unknowns else 'no'} unknowns",
             f"{solved} of {len(FREQUENCIES) * len(NODES)} solves converged"]
    if steps:
        frequency, step, total = steps[-1]
        excitation = (int(step) - 1) // len(FREQUENCIES) + 1
        words.append(f"in solve {step} of {total} (port {excitation} at {float(frequency):g} GHz)")
    if residual:
        words.append(f"GMRES iteration {residual[-1][0]}, residual {residual[-1][1]}")
    return ", ".join(words)


# The unknowns of the Nedelec space and the total of the peak memory table
# --------------------------------------------------------------------------
# S-matrix
# --------------------------------------------------------------------------
# Palace writes |S[i][j]| in dB and arg S[i][j] in degrees per frequency,
# one column pair for every port i and excitation j.

def s_matrix(output):
    path = os.path.join(output, "port-S.csv")
    count = len(NODES)
    matrices = {}
    with open(path) as handle:
        reader = csv.reader(handle, skipinitialspace=True)
        header = [name.strip() for name in next(reader)]
        columns = {}
        for index, name in enumerate(header):
            found = re.fullmatch(r"\|S\[(\d+)\]\[(\d+)\]\| \(dB\)", name)
            if found:
                columns[(int(found.group(1)), int(found.group(2)))] = index
        if len(columns) != count * count:
            fail(f"{path} holds {len(columns)} S-parameters, not {count * count}")
        for row in reader:
            if not row:
                continue
            freq_ghz = float(row[0])
            matrix = numpy.zeros((count, count), dtype=complex)
            for (i, j), index in columns.items():
                try:
                    magnitude_db, angle_deg = float(row[index]), float(row[index + 1])
                except (ValueError, IndexError):
                    fail(f"{path}: S[{i}][{j}] at {freq_ghz:g} GHz is not a number")
                matrix[i - 1, j - 1] = 10 ** (magnitude_db / 20) * numpy.exp(1j * math.radians(angle_deg))
            matrices[freq_ghz] = matrix
    expected = sorted(round(freq / 1e9, 6) for freq in FREQUENCIES)
    if sorted(round(freq, 6) for freq in matrices) != expected:
        fail(f"{path} holds {sorted(matrices)} GHz, not {expected}")
    return sorted(matrices.items())


def db(value):
    return 20 * math.log10(abs(value))


def degrees(value):
    return math.degrees(numpy.angle(value))


# --------------------------------------------------------------------------
# Case file
# --------------------------------------------------------------------------

def write_case(path, args, places, mims, stack, matrices, elements, figures, seconds):
    unknowns, memory = figures
    eps0 = 8.8541878128e-12
    stack_ff = eps0 * stack["permittivity"] / (stack["gap_um"] * 1e-6) * 1e3
    day = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
    # Paths as given from the repository's root, so the case names no
    # folder of the machine
    command = shlex.join([os.path.relpath(sys.executable)]
                         + [os.path.relpath(word) if os.path.isabs(word) else word for word in sys.argv])
    lines = [
        f"# {args.cell}: Palace reference of the drawn quadrature hybrid",
        "# Produced by tests/reference/palace_hybrid.py; the commands are in its top comment.",
        f"# Command: {command}",
        f"# Drawn: {args.gds} by layout/rtps_hybrid.tcl, with the spiral cells rtps_spiral_hs and rtps_spiral_hp",
        "# Ports: lumped, 50 ohm, each a vertical sheet from the top of Metal5 up to the bottom of the",
        "# node's TopMetal2 pad, across the Metal5 that joins the node's capacitor to the hub,",
        "# midway between the pad's edge at the hub and the MIM; the same direction at every port",
    ]
    for number, name in enumerate(NODES, start=1):
        x, y1, y2 = places[name]
        lines.append(f"#   {number} {name:<8} x {x:g} um, y {y1:g} to {y2:g} um "
                     f"({y2 - y1:g} um wide, {stack['port_um']:.2f} um high)")
    lines += [
        f"# MIM: as drawn; the stack-up's MIM plate lies {stack['gap_um'] * 1e3:.1f} nm over Metal5 "
        f"in {stack['material']} (er {stack['permittivity']:g}), {stack_ff:.3f} fF/um2 of plate",
        f"# against the kit's {CMIM_AREA_FF:g} fF/um2 and {CMIM_EDGE_FF:g} fF/um. Kit C of the drawn MIM: " +
        ", ".join(f"{name} {w:.3f} x {l:.3f} um {kit_capacitance(w, l):.1f} fF" for name, (w, l) in mims.items()),
        "# Bleed: the rppd body is left out (its poly is not in the model), and its metal stays as open stubs",
        f"# Tools: gds2palace {gds2palace.__version__} with its {STACKUP}, "
        f"palace-solver {palace_solver.__version__}, gmsh",
        f"# Conductors: {CONDUCTOR} (solid metal, with skin layers at 0.4 and 1 skin depth "
        f"at {max(FREQUENCIES) / 1e9:g} GHz in TopMetal1 and TopMetal2), substrate and EPI conductive,",
        "# absorbing boundary",
        f"# Mesh: refined_cellsize {args.cellsize:g} um, order 2, margin {MARGIN:g} um, "
        f"{elements} gmsh elements, {unknowns} unknowns",
        f"# Run: {day}, {seconds:.0f} s wall for gds2palace and Palace on {args.ranks} MPI ranks, "
        f"Palace peak memory {memory}",
        "# S[row][column] in dB and degrees, ports numbered as above",
        "# freq_ghz  row  " + "  ".join(f"s{column}_db    s{column}_deg " for column in range(1, len(NODES) + 1)),
    ]
    with open(path, "w") as handle:
        for line in lines:
            handle.write(line.rstrip() + "\n")
        for freq_ghz, matrix in matrices:
            for row in range(len(NODES)):
                cells = "  ".join(f"{db(matrix[row, column]):<9.3f} {degrees(matrix[row, column]):<9.2f}"
                                  for column in range(len(NODES)))
                handle.write(f"{freq_ghz:<9g} {row + 1:<4d} {cells}".rstrip() + "\n")


def kit_capacitance(width, length):
    return CMIM_AREA_FF * width * length + CMIM_EDGE_FF * 2 * (width + length)


# --------------------------------------------------------------------------
# Main
# --------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(prog="palace_hybrid.py")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("-out", required=True)
    parser.add_argument("-work", default="build/em/hybrid")
    parser.add_argument("-cellsize", type=float, default=2.0)
    parser.add_argument("-ranks", type=int, default=6)
    parser.add_argument("-limit", type=float, default=60.0, help="minutes of wall time for the whole run")
    parser.add_argument("-model", action="store_true", help="build the model and stop before the solve")
    args = parser.parse_args()

    work = os.path.abspath(args.work)
    os.makedirs(work, exist_ok=True)
    started = time.monotonic()
    deadline = started + args.limit * 60

    stack = stack_figures(*palace_common.stack())
    _, _, metals = palace_common.stack()
    model_gds = os.path.join(work, args.cell + "_model.gds")
    places, mims = prepare(args.gds, args.cell, metals, model_gds)
    for number, name in enumerate(NODES, start=1):
        x, y1, y2 = places[name]
        print(f"port {number} {name}: x {x:g} um, y {y1:g} to {y2:g} um")
    config, output = build(model_gds, args.cell, work, args.cellsize)
    elements = palace_common.mesh_size(work, args.cell)
    print(f"{elements} gmsh elements, model built in {time.monotonic() - started:.0f} s")
    if args.model:
        return

    code, peak = solve(config, args.ranks, deadline)
    seconds = time.monotonic() - started
    if code is None:
        fail(f"stopped after {seconds / 60:.1f} minutes by the {args.limit:g} minute limit: "
             f"{elements} gmsh elements, {progress(work)}, {peak / 2 ** 30:.1f} GiB resident at most")

    matrices = s_matrix(output)
    figures = palace_common.log_figures(work)
    write_case(args.out, args, places, mims, stack, matrices, elements, figures, seconds)
    for freq_ghz, matrix in matrices:
        print(f"{freq_ghz:g} GHz  S11 {db(matrix[0, 0]):.2f}  S22 {db(matrix[1, 1]):.2f}  "
              f"S33 {db(matrix[2, 2]):.2f}  S44 {db(matrix[3, 3]):.2f}  "
              f"S21 {db(matrix[1, 0]):.2f} dB {degrees(matrix[1, 0]):.1f} deg  "
              f"S31 {db(matrix[2, 0]):.2f} dB {degrees(matrix[2, 0]):.1f} deg  "
              f"S41 {db(matrix[3, 0]):.2f}  S32 {db(matrix[2, 1]):.2f}")
    print(f"{seconds:.0f} s, {elements} elements, {figures[0]} unknowns, "
          f"peak memory {figures[1]}, {peak / 2 ** 30:.1f} GiB resident at most")


if __name__ == "__main__":
    main()
