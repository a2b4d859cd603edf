#!/usr/bin/env python3
# ==========================================================================
# skrf_network.py   S-parameters of a lumped netlist with scikit-rf
# ==========================================================================
"""Reads a netlist of lumped elements and prints S21 and S11 at the given
frequencies, from a scikit-rf Circuit.

Netlist lines (node 0 is ground, '#' starts a comment):
    L  n1 n2 henry  series_ohm
    C  n1 n2 farad  series_ohm
    RC n1 n2 farad  series_ohm
    R  n1 n2 ohm
    port n
Output lines: 'freq_hz s21_re s21_im s11_re s11_im'.
"""

import sys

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


def read(path):
    elements, ports = [], []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split("#")[0].split()
            if not words:
                continue
            if words[0] == "port" and len(words) == 2:
                ports.append(int(words[1]))
                continue
            wanted = {"R": 4, "SUB": 6}.get(words[0], 5)
            if words[0] not in ("R", "L", "C", "RC", "SUB") or len(words) != wanted:
                raise ValueError(f"{path}:{number}: unparsed line '{line.strip()}'")
            nodes = int(words[1]), int(words[2])
            elements.append((words[0], nodes, [float(word) for word in words[3:]]))
    if len(ports) != 2:
        raise ValueError(f"{path}: needs exactly two ports, has {len(ports)}")
    return elements, ports


def main():
    if len(sys.argv) < 4:
        sys.exit("usage: skrf_network.py NETLIST Z0 FREQ_HZ ...")
    elements, ports = read(sys.argv[1])
    z0 = float(sys.argv[2])
    frequency = skrf.Frequency.from_f([float(word) for word in sys.argv[3:]], unit="Hz")
    media = skrf.media.DefinedGammaZ0(frequency=frequency, z0_port=z0, z0=z0)

    nodes = {}
    for index, (kind, (first, second), values) in enumerate(elements):
        network = element(media, kind, values, f"e{index}")
        for port, node in ((0, first), (1, second)):
            if node == 0:
                ground = skrf.circuit.Circuit.Ground(frequency, name=f"g{index}_{port}", z0=z0)
                nodes[("ground", index, port)] = [(network, port), (ground, 0)]
            else:
                nodes.setdefault(node, []).append((network, port))
    for number, node in enumerate(ports):
        if node not in nodes:
            raise ValueError(f"port node {node} has no element")
        nodes[node].append((skrf.circuit.Circuit.Port(frequency, name=f"p{number}", z0=z0), 0))

    ordered = [nodes[node] for node in ports] + [
        connection for key, connection in nodes.items() if key not in ports]
    network = skrf.circuit.Circuit(ordered).network
    for index, freq in enumerate(frequency.f):
        s21 = network.s[index, 1, 0]
        s11 = network.s[index, 0, 0]
        print(f"{freq:.6e} {s21.real:.9e} {s21.imag:.9e} {s11.real:.9e} {s11.imag:.9e}")


if __name__ == "__main__":
    main()
