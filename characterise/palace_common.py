#!/usr/bin/env python3
# ==========================================================================
# palace_common.py   Palace model set-up shared by the field-solve scripts
# ==========================================================================

import json
import os
import re

from gds2palace import gds_reader, simulation_setup, stackup_reader, utilities

STACKUP       = "SG13G2_FEM_200um.xml"
VIA_MERGE     = 1.2
CONDUCTOR     = "solve_inside_skin"
ESTIMATOR_TOL = 1e-2
ESTIMATOR_ITS = 100


class PalaceError(Exception):
    pass


def stack():
    """Materials, dielectrics and metals of the stack-up."""
    return stackup_reader.read_substrate(utilities.get_stackup_path(STACKUP))


def create(ports, model_gds, cell_name, work, cellsize, frequencies, margin):
    """Palace configuration of the model GDS with its ports, order 2 on a
    mesh refined to cellsize, every frequency solved on its own. Returns
    the configuration file and the output folder."""
    materials, dielectrics, metals = stack()
    polygons = gds_reader.read_gds(
        model_gds, metals.getlayernumbers() + ports.portlayers, purposelist=[0],
        metals_list=metals, merge_polygon_size=VIA_MERGE, cellname=cell_name)
    settings = {
        "unit": 1e-6,
        "margin": margin,
        "fpoint": list(frequencies),
        "refined_cellsize": cellsize,
        "conductor_model": CONDUCTOR,
        "fill_factor_correction": True,
        "order": 2,
        "adaptive_sweep": False,
        "boundary": ["ABC"] * 6,
        # The coarse solve on the real part alone keeps the large cells under
        # 4 GB. It costs more GMRES iterations and moved S11 of a two-turn
        # cell by under 1e-4 dB.
        "complex_coarse_solve": False,
        "simulation_ports": ports,
        "materials_list": materials,
        "dielectrics_list": dielectrics,
        "metals_list": metals,
        "allpolygons": polygons,
        "sim_path": work,
        "model_basename": cell_name,
        "no_gui": True,
    }
    config, output = simulation_setup.create_palace(ports.all_active_excitations(), settings)

    # The error estimate only steers mesh refinement, which is not used, and at
    # its default tolerance it takes half the run.
    with open(config) as handle:
        data = json.load(handle)
    data["Solver"]["Linear"].update({"EstimatorTol": ESTIMATOR_TOL, "EstimatorMaxIts": ESTIMATOR_ITS})
    with open(config, "w") as handle:
        json.dump(data, handle, indent=4)
    return config, os.path.join(work, output)


def mesh_size(work, cell_name):
    """Elements of the gmsh mesh."""
    with open(os.path.join(work, cell_name + ".msh")) as handle:
        for line in handle:
            if line.startswith("$Elements"):
                return int(next(handle))
    raise PalaceError(f"{handle.name} has no elements section")


def log_figures(work):
    """Unknowns of the Nedelec space and the total of the peak memory table."""
    with open(os.path.join(work, "palace.log")) as handle:
        text = handle.read()
    unknowns = re.search(r"ND \(p = \d\): (\d+)", text)
    memory = re.search(r"^Peak Memory.*?^Total +(\S+)", text, re.MULTILINE | re.DOTALL)
    if unknowns is None or memory is None:
        raise PalaceError(f"{handle.name} gives no unknowns or peak memory")
    return int(unknowns.group(1)), memory.group(1)
