#!/usr/bin/env python3
# ==========================================================================
# palace_spiral.py   Two-port field solve of one drawn spiral
# ==========================================================================
# Run by make em with the Python of build/em/venv, which holds
# palace-solver and gds2palace. The GDS is the generator's cell and the
# geometry is the device rule's netlist of it, both made by make em.

import argparse
import csv
import datetime
import math
import os
import re
import signal
import subprocess
import sys
import time

import gdspy
import numpy

import gds2palace
from gds2palace import simulation_setup

import palace_solver

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import palace_common  # noqa: E402
from palace_common import CONDUCTOR, STACKUP, PalaceError  # noqa: E402


# --------------------------------------------------------------------------
# Settings
# --------------------------------------------------------------------------

PORT_LAYERS   = (201, 202)
PORT_INSET    = 1.0
PORT_DEPTH    = 0.1
PLATE_LENGTH  = 2.0
SHORT_BAR     = 2.0
Z0            = 50.0
FREQUENCIES   = (50e9, 55e9, 60e9, 65e9, 70e9)
MARGIN        = 50.0
GROUNDS       = ("Metal1", "Metal5")
LEAD_METALS   = {"m7": "TopMetal2", "m6": "TopMetal1"}
POLL          = 5


def fail(message):
    sys.exit(f"palace_spiral: {message}")


# --------------------------------------------------------------------------
# Geometry
# --------------------------------------------------------------------------

def rule_geometry(path):
    """nr_r, w, s, d and lead as the device rule measures them: from the
    inductor2 line of its netlist, or from its --features report, which
    gives a geometry outside the fitted range too."""
    try:
        text = open(path).read()
    except OSError as error:
        fail(f"cannot read the device rule's output {path}: {error.strerror}")
    found = re.findall(r"^L\S+ \S+ \S+ 0 inductor2 (.*)$", text, re.MULTILINE)
    measured = re.findall(r"turns (\d+), w (\S+) um, s (\S+) um, d (\S+) um; leads (\S+) \+ (\S+) um;", text)
    if len(found) + len(measured) != 1:
        fail(f"{path} holds {len(found) + len(measured)} spirals, not one")
    if measured:
        turns, width, space, diameter, lead_a, lead_b = measured[0]
        try:
            return {"nr_r": float(turns), "w": float(width), "s": float(space), "d": float(diameter),
                    "lead": (float(lead_a) + float(lead_b)) / 2}
        except ValueError:
            fail(f"{path}: the spiral's geometry holds a value that is no number")
    values = dict(item.split("=") for item in found[0].split())
    geometry = {}
    for key in ("nr_r", "w", "s", "d", "lead"):
        if key not in values:
            fail(f"{path}: the inductor2 device has no {key}")
        geometry[key] = float(values[key].rstrip("u"))
    return geometry


# --------------------------------------------------------------------------
# Model GDS
# --------------------------------------------------------------------------
# The metals are merged per layer so that the mesh is not seeded at every
# seam. The ground is a plate on the ground metal under both lead ends,
# PLATE_LENGTH long, and each port a vertical sheet across its lead,
# PORT_INSET in from the lead's end, from the lead down to the plate.

def prepare(gds_path, cell_name, metals, ground, path, short=False):
    library = gdspy.GdsLibrary(infile=gds_path)
    if cell_name not in library.cells:
        fail(f"{gds_path} has no cell {cell_name}")
    cell = library.cells[cell_name].copy(cell_name + "_model", deep_copy=True)
    cell.flatten()
    shapes = cell.get_polygons(by_spec=True)
    metal_layers = set(metals.getlayernumbers())

    # Lead ends: the generator's port labels LA and LB sit on the leads
    leads = {}
    for label in cell.get_labels():
        if label.text in ("LA", "LB") and label.layer in metal_layers:
            leads[label.text] = (label.layer, label.position)
    if sorted(leads) != ["LA", "LB"]:
        fail(f"{cell_name} has port labels {' '.join(sorted(leads)) or 'none'}, not LA and LB")

    boxes = {}
    for name, (layer, position) in leads.items():
        found = [polygon for polygon in shapes.get((layer, 0), [])
                 if polygon[:, 0].min() <= position[0] <= polygon[:, 0].max()
                 and polygon[:, 1].min() <= position[1] <= polygon[:, 1].max()]
        if not found:
            fail(f"{cell_name}: no metal under the label {name}")
        # The lead's end is the lowest metal there, and its width is the
        # metal's across the plate's length above that
        bottom = min(polygon[:, 1].min() for polygon in found)
        band = gdspy.Rectangle((position[0] - 1e3, bottom), (position[0] + 1e3, bottom + PLATE_LENGTH))
        end = gdspy.boolean(found, band, "and", precision=1e-4)
        if end is None:
            fail(f"{cell_name}: no metal at the end of the lead under {name}")
        (x1, y1), (x2, y2) = end.get_bounding_box()
        boxes[name] = (x1, y1, x2, y2)
    if abs(boxes["LA"][1] - boxes["LB"][1]) > 1e-3 or leads["LA"][0] != leads["LB"][0]:
        fail(f"{cell_name}: the leads end at different levels or on different metals")

    bottom = boxes["LA"][1]
    left = min(box[0] for box in boxes.values())
    right = max(box[2] for box in boxes.values())
    model = gdspy.Cell(cell_name, exclude_from_current=True)
    if short:
        # Short standard: the leads' ends over the plate, joined by a bar of
        # their metal just beyond it, and no spiral
        lead_layer = leads["LA"][0]
        for box in boxes.values():
            model.add(gdspy.Rectangle((box[0], bottom), (box[2], bottom + PLATE_LENGTH), layer=lead_layer, datatype=0))
        model.add(gdspy.Rectangle((left, bottom + PLATE_LENGTH), (right, bottom + PLATE_LENGTH + SHORT_BAR),
                                  layer=lead_layer, datatype=0))
    else:
        for (layer, datatype), polygons in sorted(shapes.items()):
            if layer not in metal_layers or datatype != 0:
                continue
            merged = gdspy.boolean(polygons, None, "or", precision=1e-4, layer=layer, datatype=0)
            if merged is not None:
                model.add(merged)

    plate = metals.getbylayername(ground)
    model.add(gdspy.Rectangle((left, bottom), (right, bottom + PLATE_LENGTH), layer=int(plate.layernum), datatype=0))
    for name, layer in zip(("LA", "LB"), PORT_LAYERS):
        x1, _, x2, _ = boxes[name]
        y = bottom + PORT_INSET
        model.add(gdspy.Rectangle((x1, y), (x2, y + PORT_DEPTH), layer=layer, datatype=0))
    output = gdspy.GdsLibrary(unit=1e-6, precision=1e-9)
    output.add(model)
    output.write_gds(path)
    return leads["LA"][0], boxes


# --------------------------------------------------------------------------
# Palace model
# --------------------------------------------------------------------------

def build(model_gds, cell_name, work, cellsize, lead_metal, ground):
    ports = simulation_setup.all_simulation_ports()
    for number, layer in enumerate(PORT_LAYERS, start=1):
        ports.add_port(simulation_setup.simulation_port(
            portnumber=number, voltage=1, port_Z0=Z0, source_layernum=layer,
            from_layername=lead_metal, to_layername=ground, direction="-z"))
    return palace_common.create(ports, model_gds, cell_name, work, cellsize, FREQUENCIES, MARGIN)


# --------------------------------------------------------------------------
# Solve
# --------------------------------------------------------------------------
# A run past the limit is stopped with the launcher and every rank.

def solve(config, ranks, limit_s):
    command = [os.path.join(os.path.dirname(sys.executable), "palace"),
               "-np", str(ranks), "-nt", "1", os.path.basename(config)]
    log_path = os.path.join(os.path.dirname(config), "palace.log")
    deadline = time.monotonic() + limit_s
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=os.path.dirname(config), stdout=log,
                                   stderr=subprocess.STDOUT, start_new_session=True)
        while process.poll() is None:
            if time.monotonic() > deadline:
                os.killpg(process.pid, signal.SIGTERM)
                process.wait()
                fail(f"palace stopped at the limit of {limit_s:.0f} s, see {log_path}")
            time.sleep(POLL)
    if process.returncode != 0:
        fail(f"palace exited {process.returncode}, see {log_path}")


# --------------------------------------------------------------------------
# Scattering matrix
# --------------------------------------------------------------------------
# Palace writes |S| in dB and its angle in degrees for every excited port,
# one column pair per element.

def scattering(output):
    path = os.path.join(output, "port-S.csv")
    try:
        handle = open(path)
    except OSError:
        fail(f"palace wrote no {path}")
    with handle:
        reader = csv.reader(handle)
        header = [name.strip() for name in next(reader)]
        columns = {}
        for index, name in enumerate(header):
            match = re.match(r"\|S\[(\d)\]\[(\d)\]\| \(dB\)", name)
            if match:
                columns[(int(match.group(1)), int(match.group(2)))] = index
        if sorted(columns) != [(1, 1), (1, 2), (2, 1), (2, 2)]:
            fail(f"{path} holds S elements {sorted(columns)}, not the four of two ports")
        rows = []
        for row in reader:
            matrix = numpy.zeros((2, 2), complex)
            for (i, j), index in columns.items():
                magnitude = 10 ** (float(row[index]) / 20)
                matrix[i - 1, j - 1] = magnitude * numpy.exp(1j * math.radians(float(row[index + 1])))
            rows.append((float(row[0]), matrix))
    if sorted(round(freq) for freq, _ in rows) != [round(freq / 1e9) for freq in FREQUENCIES]:
        fail(f"{path} holds {[freq for freq, _ in rows]} GHz, not {[freq / 1e9 for freq in FREQUENCIES]}")
    return sorted(rows, key=lambda row: row[0])


# --------------------------------------------------------------------------
# Case file
# --------------------------------------------------------------------------

GROUND_NOTES = {
    "Metal1": "a Metal1 plate under both lead ends, as the varactor arrays' substrate ring under the load's pins",
    "Metal5": "a Metal5 plate under both lead ends, as the plate under the hub's node capacitors",
}


def write_case(path, args, geometry, lead_metal, boxes, rows, elements, figures, seconds):
    unknowns, memory = figures
    day = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
    lines = [
        f"# {args.cell}: two-port field solve of a spiral drawn by layout/spiral.tcl"
        + (", short standard of its ports" if args.short else ""),
        "# Generated by characterise/palace_spiral.py (make em); do not edit.",
        f"# set {args.set}",
        f"# geometry nr_r {geometry['nr_r']:g} w {geometry['w']:g} s {geometry['s']:g} d {geometry['d']:g} "
        f"lead {geometry['lead']:g}",
        f"# ground {args.ground}",
        f"# Ground: {GROUND_NOTES[args.ground]}, {PLATE_LENGTH:g} um long",
        f"# Ports: 1 at LA, 2 at LB, lumped {Z0:g} ohm, each a sheet across its lead "
        f"({boxes['LA'][2] - boxes['LA'][0]:g} um) {PORT_INSET:g} um in from the lead's end, from "
        f"{lead_metal} down to {args.ground}",
        f"# Tools: gds2palace {gds2palace.__version__} with its {STACKUP}, palace-solver "
        f"{palace_solver.__version__}, gmsh, Magic",
        f"# Conductors: {CONDUCTOR}, substrate and EPI conductive, absorbing boundary",
        f"# Mesh: refined_cellsize {args.cellsize:g} um, order 2, margin {MARGIN:g} um, "
        f"{elements} gmsh elements, {unknowns} unknowns",
        f"# Run: {day}, {seconds:.0f} s wall on {args.ranks} MPI ranks, Palace peak memory {memory}",
        "# freq_ghz s11_re s11_im s21_re s21_im s12_re s12_im s22_re s22_im",
    ]
    with open(path + ".tmp", "w") as handle:
        for line in lines:
            handle.write(line + "\n")
        for freq_ghz, matrix in rows:
            values = [matrix[0, 0], matrix[1, 0], matrix[0, 1], matrix[1, 1]]
            handle.write(f"{freq_ghz:g} " + " ".join(f"{value.real:.7f} {value.imag:.7f}" for value in values) + "\n")
    os.replace(path + ".tmp", path)


# --------------------------------------------------------------------------
# Main
# --------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(prog="palace_spiral.py")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("-rule", required=True, help="the device rule's netlist of the cell, or its --features report")
    parser.add_argument("-ground", required=True, choices=GROUNDS)
    parser.add_argument("-set", required=True, help="the set the case belongs to, such as reference-1 or drawn")
    parser.add_argument("-out", required=True)
    parser.add_argument("-work", required=True)
    parser.add_argument("-cellsize", type=float, default=3.0)
    parser.add_argument("-ranks", type=int, default=4)
    parser.add_argument("-limit", type=float, default=60.0, help="minutes")
    parser.add_argument("-short", action="store_true",
                        help="solve the short standard of the cell's ports instead: the lead ends joined, no spiral")
    args = parser.parse_args()

    work = os.path.abspath(args.work)
    os.makedirs(work, exist_ok=True)
    geometry = rule_geometry(args.rule)

    started = time.monotonic()
    _, _, metals = palace_common.stack()
    model_gds = os.path.join(work, args.cell + "_model.gds")
    lead_layer, boxes = prepare(args.gds, args.cell, metals, args.ground, model_gds, args.short)
    lead_metal = metals.getbylayernumber(lead_layer).name
    config, output = build(model_gds, args.cell, work, args.cellsize, lead_metal, args.ground)
    try:
        elements = palace_common.mesh_size(work, args.cell)
        solve(config, args.ranks, args.limit * 60)
        seconds = time.monotonic() - started
        rows = scattering(output)
        figures = palace_common.log_figures(work)
    except PalaceError as error:
        fail(str(error))
    write_case(args.out, args, geometry, lead_metal, boxes, rows, elements, figures, seconds)
    print(f"palace_spiral: {args.cell}: {seconds:.0f} s, {elements} elements, {figures[0]} unknowns, "
          f"peak memory {figures[1]}")


if __name__ == "__main__":
    main()
