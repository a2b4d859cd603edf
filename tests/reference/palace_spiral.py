#!/usr/bin/env python3
# ==========================================================================
# palace_spiral.py   Palace field-solver reference for a drawn spiral
# ==========================================================================
# Runs outside CI. Set-up and the runs of the committed cases, from the
# repository root:
#
#   make build/em/venv/installed
#
#   mkdir -p build/em/reference/gds
#   for cell in "ref_spiral_l1|-turns 1 -width 9.0 -space 2.1 -diameter 50.95" \
#               "ref_spiral_hs|-turns 1 -width 5.0 -space 2.1 -diameter 30.24" \
#               "ref_spiral_kit_em|-turns 2 -width 5.0 -space 4.0 -diameter 55.0"; do
#     name=${cell%%|*}; options=${cell#*|}
#     printf 'source layout/spiral.tcl\nspiral::write %s build/em/reference/gds {%s}\n' \
#       "$name" "$options" > build/em/reference/draw_$name.tcl
#     magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#       build/em/reference/draw_$name.tcl </dev/null
#     build/em/venv/bin/python tests/reference/palace_spiral.py \
#       build/em/reference/gds/$name.gds $name -options "$options" \
#       -work build/em/reference/$name -out tests/cases/palace_$name.txt
#   done
#
# At half the cell size (-cellsize 1), ref_spiral_hs gave 0.8 % more L,
# 1.7 % less R and 2.5 % more Q at 60 GHz, so the Q of these cases is a
# little low.

import argparse
import csv
import datetime
import math
import os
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

PORT_LAYER    = 201
PIN_DATATYPE  = 2
Z0            = 50.0
FREQUENCIES   = (50e9, 60e9, 70e9)
MARGIN        = 50.0
HERE          = os.path.dirname(os.path.abspath(__file__))
ROOT          = os.path.dirname(os.path.dirname(HERE))

# What each committed case is, for its case file
NOTES = {
    "ref_spiral_l1": [
        "Drawn: load spiral rtps_spiral_l1 of run size-2026-12-22",
    ],
    "ref_spiral_hs": [
        "Drawn: hybrid spiral rtps_spiral_hs of run size-2026-12-22",
    ],
    "ref_spiral_kit_em": [
        "Drawn: the kit's EM example, EM Simulation Overview, \"Inductor 400pH @ 40 GHz\", pages 24-25",
        "(two-turn TopMetal2 octagon, w 5 um, s 4 um, about 0.43 nH at 40 GHz, peak Q 16.5 to 19 near 42 GHz).",
        "The document gives no diameter and its figures carry no dimensions. Its layout figure, scaled by the",
        "stated 5 um width and 4 um space, shows an inner diameter of 54.4 to 56.0 um, so d is 55 um.",
        "The kit's example has a centre tap (LC) and a Metal1 ground ring, which layout/spiral.tcl does not draw.",
        "Its leads are TopMetal2 and meet the outer turn, while the generator's leads of two turns run on",
        "TopMetal1 under the outer turn to the inner one, 46 um long against 32 um for one turn.",
    ],
}


def fail(message):
    sys.exit(f"palace_spiral: {message}")


# --------------------------------------------------------------------------
# Geometry from the project's generator
# --------------------------------------------------------------------------

def generator_geometry(options):
    script = (
        f"source {{{os.path.join(ROOT, 'layout', 'spiral.tcl')}}}\n"
        f"set shapes [spiral::geometry {options}]\n"
        "puts [join [dict get $shapes leads] \\n]\n"
        "puts [dict get $shapes lead_layer]\n")
    result = subprocess.run(["tclsh"], input=script, capture_output=True, text=True)
    if result.returncode != 0:
        fail(f"spiral::geometry {options}: {result.stderr.strip()}")
    lines = result.stdout.split("\n")
    leads = [[float(value) for value in line.split()] for line in lines[:2]]
    return leads, lines[2].strip()


# --------------------------------------------------------------------------
# Model GDS
# --------------------------------------------------------------------------
# Magic writes each metal as many rectangles. They are merged per layer so
# that the mesh is not seeded at every seam, and the lumped port is drawn
# across the gap between the two pin shapes at the lead ends.

def prepare(gds_path, cell_name, metal_layers, path):
    library = gdspy.GdsLibrary(infile=gds_path)
    if cell_name not in library.cells:
        fail(f"{gds_path} has no cell {cell_name}")
    cell = library.cells[cell_name].copy(cell_name + "_model", deep_copy=True)
    cell.flatten()
    shapes = cell.get_polygons(by_spec=True)

    pins = [(layer, box) for (layer, datatype), boxes in shapes.items()
            if layer in metal_layers and datatype == PIN_DATATYPE for box in boxes]
    if len(pins) != 2 or pins[0][0] != pins[1][0]:
        fail(f"{cell_name} needs exactly two pin shapes on one metal, found {len(pins)}")
    pin_layer = pins[0][0]
    left, right = sorted((box for _, box in pins), key=lambda box: box[:, 0].min())
    gap = (left[:, 0].max(), max(left[:, 1].min(), right[:, 1].min()),
           right[:, 0].min(), min(left[:, 1].max(), right[:, 1].max()))
    if gap[2] <= gap[0] or gap[3] <= gap[1]:
        fail(f"{cell_name}: the pin shapes leave no gap for the port")

    model = gdspy.Cell(cell_name, exclude_from_current=True)
    for (layer, datatype), polygons in sorted(shapes.items()):
        if layer not in metal_layers or datatype != 0:
            continue
        merged = gdspy.boolean(polygons, None, "or", precision=1e-4, layer=layer, datatype=0)
        if merged is not None:
            model.add(merged)
    model.add(gdspy.Rectangle(gap[:2], gap[2:], layer=PORT_LAYER, datatype=0))
    output = gdspy.GdsLibrary(unit=1e-6, precision=1e-9)
    output.add(model)
    output.write_gds(path)
    return pin_layer, gap


# --------------------------------------------------------------------------
# Palace model
# --------------------------------------------------------------------------

def build(model_gds, cell_name, work, cellsize, port_layer_name):
    ports = simulation_setup.all_simulation_ports()
    ports.add_port(simulation_setup.simulation_port(
        portnumber=1, voltage=1, port_Z0=Z0, source_layernum=PORT_LAYER,
        target_layername=port_layer_name, direction="x"))
    return palace_common.create(ports, model_gds, cell_name, work, cellsize, FREQUENCIES, MARGIN)


def solve(config, ranks):
    command = [os.path.join(os.path.dirname(sys.executable), "palace"),
               "-np", str(ranks), "-nt", "1", os.path.basename(config)]
    with open(os.path.join(os.path.dirname(config), "palace.log"), "w") as log:
        result = subprocess.run(command, cwd=os.path.dirname(config),
                                stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        fail(f"palace exited {result.returncode}, see {log.name}")


# --------------------------------------------------------------------------
# One-port impedance
# --------------------------------------------------------------------------
# S11 is read as magnitude in dB and angle in degrees and referred to the
# port's own resistance, so Z = Z0 (1 + S11) / (1 - S11).

def impedance(output):
    path = os.path.join(output, "port-S.csv")
    rows = []
    with open(path) as handle:
        reader = csv.reader(handle)
        next(reader)
        for row in reader:
            freq_ghz, magnitude_db, angle_deg = (float(value) for value in row[:3])
            s11 = 10 ** (magnitude_db / 20) * numpy.exp(1j * math.radians(angle_deg))
            rows.append((freq_ghz, Z0 * (1 + s11) / (1 - s11)))
    if len(rows) != len(FREQUENCIES):
        fail(f"{path} holds {len(rows)} frequencies, not {len(FREQUENCIES)}")
    return sorted(rows)


# --------------------------------------------------------------------------
# Case file
# --------------------------------------------------------------------------

def write_case(path, args, leads, lead_layer, pin_layer, gap, rows, elements, figures, seconds):
    values = dict(zip(args.options.split()[0::2], args.options.split()[1::2]))
    lead_length = leads[0][3] - leads[0][1]
    layer_names = {"m7": "TopMetal2", "m6": "TopMetal1"}
    unknowns, memory = figures
    day = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
    lines = [
        f"# {args.cell}: Palace reference of a spiral drawn by layout/spiral.tcl",
        "# Produced by tests/reference/palace_spiral.py; the commands are in its top comment.",
        *(f"# {note}" for note in NOTES.get(args.cell, [])),
        f"# Generator options: {args.options}",
        f"# Geometry: w {values.get('-width')} um, s {values.get('-space')} um, "
        f"d {values.get('-diameter')} um, turns {values.get('-turns')}",
        f"# Leads: two of {lead_length:g} um on {layer_names[lead_layer]}, "
        f"from the pins up to the first turn, counted in the device",
        f"# Port: lumped, {Z0:g} ohm, across the {gap[2] - gap[0]:g} um gap between LA and LB "
        f"at the lead ends ({gap[3] - gap[1]:g} um wide, at the bottom of layer {pin_layer})",
        f"# Tools: gds2palace {gds2palace.__version__} with its {STACKUP}, "
        f"palace-solver {palace_solver.__version__}, gmsh, Magic",
        f"# Conductors: {CONDUCTOR} (solid metal with skin layers at 0.4 and 1 skin depth "
        f"at {max(FREQUENCIES) / 1e9:g} GHz), "
        "substrate and EPI conductive, absorbing boundary",
        f"# Mesh: refined_cellsize {args.cellsize:g} um, order 2, margin {MARGIN:g} um, "
        f"{elements} gmsh elements, {unknowns} unknowns",
        f"# Run: {day}, {seconds:.0f} s wall for gds2palace and Palace on {args.ranks} MPI ranks, "
        f"Palace peak memory {memory}",
        "# L = Im(Z)/w, R = Re(Z), Q = Im(Z)/Re(Z) of the one-port Z at the pins",
        "# freq_ghz  l_ph      r_ohm    q",
    ]
    with open(path, "w") as handle:
        for line in lines:
            handle.write(line + "\n")
        for freq_ghz, z in rows:
            omega = 2 * math.pi * freq_ghz * 1e9
            handle.write(f"{freq_ghz:<9g} {z.imag / omega * 1e12:<9.2f} "
                         f"{z.real:<8.4f} {z.imag / z.real:.2f}\n")


# --------------------------------------------------------------------------
# Main
# --------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(prog="palace_spiral.py")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("-options", required=True, help="spiral::geometry options the GDS was drawn with")
    parser.add_argument("-out", required=True)
    parser.add_argument("-work", default=None)
    parser.add_argument("-cellsize", type=float, default=2.0)
    parser.add_argument("-ranks", type=int, default=4)
    args = parser.parse_args()

    work = os.path.abspath(args.work or os.path.join("build", "em", "reference", args.cell))
    os.makedirs(work, exist_ok=True)
    leads, lead_layer = generator_geometry(args.options)

    started = time.monotonic()
    _, _, metals = palace_common.stack()
    metal_layers = set(metals.getlayernumbers())
    model_gds = os.path.join(work, args.cell + "_model.gds")
    pin_layer, gap = prepare(args.gds, args.cell, metal_layers, model_gds)
    port_metal = metals.getbylayernumber(pin_layer)
    config, output = build(model_gds, args.cell, work, args.cellsize, port_metal.name)
    elements = palace_common.mesh_size(work, args.cell)
    solve(config, args.ranks)
    seconds = time.monotonic() - started

    rows = impedance(output)
    figures = palace_common.log_figures(work)
    write_case(args.out, args, leads, lead_layer, port_metal.name, gap, rows, elements, figures, seconds)
    for freq_ghz, z in rows:
        omega = 2 * math.pi * freq_ghz * 1e9
        print(f"{freq_ghz:g} GHz  L {z.imag / omega * 1e12:.2f} pH  R {z.real:.4f} ohm  Q {z.imag / z.real:.2f}")
    print(f"{seconds:.0f} s, {elements} elements, {figures[0]} unknowns, peak memory {figures[1]}")


if __name__ == "__main__":
    main()
