#!/usr/bin/env python3
# ==========================================================================
# skrf_network.py   S-parameters of a lumped netlist with scikit-rf
# ==========================================================================
"""Reads a netlist of lumped elements and prints its S-matrix at the given
frequencies, from a scikit-rf Circuit.

Netlist lines (node 0 is ground, '#' starts a comment):
    L  n1 n2 henry  series_ohm
    C  n1 n2 farad  series_ohm
    RC n1 n2 farad  series_ohm
    R  n1 n2 ohm
    SUB n1 n2 cox_farad rsi_ohm csi_farad
    M  n1 n2 n3 n4 henry
    port n
An M line couples the inductor from n1 to n2 with the inductor from n3 to
n4, a positive value aiding currents that run in those directions. An
inductor named from its second node to its first takes the opposite sign.
Every inductor named by an M line joins one coupled group.

Output lines: 'freq_hz' and then the real and imaginary parts of S11,
S12, ... S1n, S21, ... Snn, the ports in the order of their lines.
"""

import os
import sys

# One BLAS thread, set before numpy loads, because the tests share the
# machine and a few small matrices gain nothing from more
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy
import skrf


def element(media, kind, values, name):
    if kind == "R":
        network = media.resistor(values[0])
    elif kind == "L":
        network = media.resistor(values[1]) ** media.inductor(values[0])
    elif kind in ("C", "RC"):
        network = media.resistor(values[1]) ** media.capacitor(values[0])
    elif kind == "SUB":
        # Cox, then Rsi parallel Csi as a series impedance
        cox, rsi, csi = values
        omega = media.frequency.w
        network = media.capacitor(cox) ** media.resistor(rsi / (1 + 1j * omega * rsi * csi))
    else:
        raise ValueError(f"unknown element kind '{kind}'")
    network.name = name
    return network


def coupled_group(frequency, z0, inductors, mutuals, name):
    """2n-port of n coupled inductors, its ports 2k and 2k+1 at the first
    and second node of inductor k.

    The branch impedance matrix is the differential-mode Z of n mixed-mode
    pairs. The common mode of a floating branch carries no current, so it
    is an open with no conversion to the differential mode, and gmm2se
    gives the single-ended 2n-port.
    """
    omega = frequency.w
    count = len(inductors)
    impedance = numpy.zeros((len(omega), count, count), dtype=complex)
    for index, (henry, ohm) in enumerate(inductors):
        impedance[:, index, index] = ohm + 1j * omega * henry
    for (first, second), henry in mutuals.items():
        impedance[:, first, second] = 1j * omega * henry
        impedance[:, second, first] = 1j * omega * henry
    mixed = numpy.zeros((len(omega), 2 * count, 2 * count), dtype=complex)
    mixed[:, :count, :count] = skrf.network.z2s(impedance, 2 * z0)
    mixed[:, count:, count:] = numpy.eye(count)
    network = skrf.Network(frequency=frequency, s=mixed,
                           z0=[2 * z0] * count + [z0 / 2] * count, name=name)
    network.gmm2se(count)
    return network


def read(path):
    elements, couplings, ports = [], [], []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split("#")[0].split()
            if not words:
                continue
            if words[0] == "port" and len(words) == 2:
                ports.append(int(words[1]))
                continue
            if words[0] == "M" and len(words) == 6:
                couplings.append(((int(words[1]), int(words[2])),
                                  (int(words[3]), int(words[4])), float(words[5]), number))
                continue
            wanted = {"R": 4, "SUB": 6}.get(words[0], 5)
            if words[0] not in ("R", "L", "C", "RC", "SUB") or len(words) != wanted:
                raise ValueError(f"{path}:{number}: unparsed line '{line.strip()}'")
            nodes = int(words[1]), int(words[2])
            elements.append((words[0], nodes, [float(word) for word in words[3:]]))
    if not ports:
        raise ValueError(f"{path}: has no port")
    if len(set(ports)) != len(ports):
        raise ValueError(f"{path}: a node carries more than one port")
    return elements, couplings, ports


def inductor(elements, nodes, path, number):
    """Index of the inductor between two nodes and the sign of its direction"""
    found = []
    for index, (kind, ends, values) in enumerate(elements):
        if kind == "L" and ends == nodes:
            found.append((index, 1))
        elif kind == "L" and ends == nodes[::-1]:
            found.append((index, -1))
    if len(found) != 1:
        raise ValueError(f"{path}:{number}: {len(found)} inductors between nodes {nodes[0]} and {nodes[1]}")
    return found[0]


def main():
    if len(sys.argv) < 4:
        sys.exit("usage: skrf_network.py NETLIST Z0 FREQ_HZ ...")
    path = sys.argv[1]
    elements, couplings, ports = read(path)
    z0 = float(sys.argv[2])
    frequency = skrf.Frequency.from_f([float(word) for word in sys.argv[3:]], unit="Hz")
    media = skrf.media.DefinedGammaZ0(frequency=frequency, z0_port=z0, z0=z0)

    # Coupled group
    members, mutuals = [], {}
    for first, second, henry, number in couplings:
        ends = []
        for nodes in (first, second):
            index, sign = inductor(elements, nodes, path, number)
            if index not in members:
                members.append(index)
            ends.append((members.index(index), sign))
        (one, one_sign), (other, other_sign) = ends
        key = (min(one, other), max(one, other))
        if one == other or key in mutuals:
            raise ValueError(f"{path}:{number}: inductor coupled to itself or coupled twice")
        mutuals[key] = one_sign * other_sign * henry

    # Networks and the nodes of their ports
    placed = []
    for index, (kind, nodes, values) in enumerate(elements):
        if index not in members:
            placed.append((element(media, kind, values, f"e{index}"), nodes))
    if members:
        inductors = [(elements[index][2][0], elements[index][2][1]) for index in members]
        group = coupled_group(frequency, z0, inductors, mutuals, "coupled")
        placed.append((group, [node for index in members for node in elements[index][1]]))

    connections = {}
    for number, (network, nodes) in enumerate(placed):
        for port, node in enumerate(nodes):
            if node == 0:
                ground = skrf.circuit.Circuit.Ground(frequency, name=f"g{number}_{port}", z0=z0)
                connections[("ground", number, port)] = [(network, port), (ground, 0)]
            else:
                connections.setdefault(node, []).append((network, port))
    for number, node in enumerate(ports):
        if node not in connections:
            raise ValueError(f"port node {node} has no element")
        connections[node].append((skrf.circuit.Circuit.Port(frequency, name=f"p{number}", z0=z0), 0))

    ordered = [connections[node] for node in ports] + [
        connection for key, connection in connections.items() if key not in ports]
    network = skrf.circuit.Circuit(ordered).network
    for index, freq in enumerate(frequency.f):
        words = [f"{freq:.6e}"]
        for value in network.s[index].flatten():
            words += [f"{value.real:.9e}", f"{value.imag:.9e}"]
        print(" ".join(words))


if __name__ == "__main__":
    main()
