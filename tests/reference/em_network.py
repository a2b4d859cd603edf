#!/usr/bin/env python3
# ==========================================================================
# em_network.py   Spiral-like pi networks as cases and netlists
# ==========================================================================
# Run with python3 (numpy).
#   em_network.py case OUT L_PH R_OHM CAB_FF CSHUNT_FF [KEY=VALUE ...]
#       writes a two-port case of the pi network: L and R in series with
#       Cab across them and Cshunt from each pin to ground; KEY=VALUE sets
#       a header field (set, ground, nr_r, w, s, d, lead)
#   em_network.py netlist OUT NAME L_PH R_OHM CAB_FF CSHUNT_FF
#       writes the same network as subcircuit NAME with ports LA LB

import math
import sys

import numpy as np

FREQUENCIES = (50.0, 55.0, 60.0, 65.0, 70.0)
Z0 = 50.0


def scattering(l_ph, r_ohm, cab_ff, cshunt_ff, freq_ghz):
    omega = 2 * math.pi * freq_ghz * 1e9
    series = 1 / (r_ohm + 1j * omega * l_ph * 1e-12) + 1j * omega * cab_ff * 1e-15
    shunt = 1j * omega * cshunt_ff * 1e-15
    y = np.array([[series + shunt, -series], [-series, series + shunt]])
    identity = np.eye(2)
    return np.linalg.solve(identity + Z0 * y, identity - Z0 * y)


def case(path, values, fields):
    header = {"set": "reference-1", "ground": "Metal1", "nr_r": "1", "w": "10", "s": "2.1", "d": "80", "lead": "32"}
    header.update(fields)
    lines = ["# network case written by tests/reference/em_network.py",
             f"# set {header['set']}", f"# ground {header['ground']}",
             "# geometry " + " ".join(f"{key} {header[key]}" for key in ("nr_r", "w", "s", "d", "lead")),
             "# freq_ghz s11_re s11_im s21_re s21_im s12_re s12_im s22_re s22_im"]
    for freq in FREQUENCIES:
        matrix = scattering(*values, freq)
        items = [matrix[0, 0], matrix[1, 0], matrix[0, 1], matrix[1, 1]]
        lines.append(f"{freq:g} " + " ".join(f"{item.real:.9f} {item.imag:.9f}" for item in items))
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def netlist(path, name, values):
    l_ph, r_ohm, cab_ff, cshunt_ff = values
    lines = [f"* {name}: network written by tests/reference/em_network.py", f".subckt {name} LA LB",
             f"Ls LA mid {l_ph}p", f"Rs mid LB {r_ohm}", f"Cab LA LB {cab_ff}f",
             f"Ca LA 0 {cshunt_ff}f", f"Cb LB 0 {cshunt_ff}f", f".ends {name}"]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main(argv):
    if len(argv) >= 6 and argv[0] == "case":
        values = [float(value) for value in argv[2:6]]
        fields = dict(item.split("=", 1) for item in argv[6:])
        case(argv[1], values, fields)
        return 0
    if len(argv) == 7 and argv[0] == "netlist":
        netlist(argv[1], argv[2], [float(value) for value in argv[3:7]])
        return 0
    print("usage: em_network.py case OUT L R CAB CSHUNT [KEY=VALUE ...] | netlist OUT NAME L R CAB CSHUNT",
          file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
