"""Largest voltage across each thin-oxide device's terminal pairs over a run.

The devices come from the leaf netlists that xschem writes, and their nets
are named as the function bench saves them (xdut.xcore.glink, xdut.p1).
"""

from pathlib import Path

import numpy as np

from jewel_tank.measure import WaveformError

# kit logic cells are skipped, because the only ones inside a judged cell are
# the banks' gate buffers, which sit between vdd and vss and off the tank
THIN_OXIDE = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8")

# instances of the top that sit on the tank or are driven by it, and the
# devices judged in each (None for all of them): of the detector, those
# with a terminal on the coupled follower gates
JUDGED = {
    "xcore": ("vco_core", None),
    "xbank1": ("cap_bank", None),
    "xbank2": ("cap_bank", None),
    "xvaractor1": ("varactor_pair", None),
    "xvaractor2": ("varactor_pair", None),
    "xbuffer": ("output_buffer", None),
    "xdetector": ("peak_detector", ("XM1", "XM2", "XM9", "XM10", "XM11", "XM14")),
}

# how the bench ties the top's ports
BENCH_PORTS = {"vss": "0"}

# the nets the function bench writes to function_nodes.txt, in that order
SAVED_NETS = (
    "xdut.p1", "xdut.n1", "xdut.p2", "xdut.n2", "xdut.tail1", "xdut.tail2",
    "vdd", "band", "vtune", "xdut.vbn", "xdut.det", "outp", "outn",
    "c0", "c1", "c2", "c3",
    "xdut.xcore.glink", "xdut.xcore.mp", "xdut.xcore.mn", "xdut.xcore.bandb", "xdut.xcore.vlo", "xdut.xcore.vhi",
    "xdut.xbank1.a0", "xdut.xbank1.a1", "xdut.xbank1.a2", "xdut.xbank1.a3",
    "xdut.xbank1.b0", "xdut.xbank1.b1", "xdut.xbank1.b2", "xdut.xbank1.b3",
    "xdut.xbank2.a0", "xdut.xbank2.a1", "xdut.xbank2.a2", "xdut.xbank2.a3",
    "xdut.xbank2.b0", "xdut.xbank2.b1", "xdut.xbank2.b2", "xdut.xbank2.b3",
    "xdut.xbank1.g0", "xdut.xbank1.g1", "xdut.xbank1.g2", "xdut.xbank1.g3",
    "xdut.xbank2.g0", "xdut.xbank2.g1", "xdut.xbank2.g2", "xdut.xbank2.g3",
    "xdut.xvaractor1.gp", "xdut.xvaractor1.gn", "xdut.xvaractor2.gp", "xdut.xvaractor2.gn",
    "xdut.xbuffer.src", "xdut.xdetector.gate_p", "xdut.xdetector.gate_n",
    "xdut.xdetector.clamp", "xdut.xdetector.pull_p1", "xdut.xdetector.pull_n1",
)


def _logical_lines(path):
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_subcircuits(path):
    """Subcircuits of a SPICE file: name to (ports, instance lines as word lists)."""
    subcircuits = {}
    current = None
    for line in _logical_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise WaveformError(f"{path}: .subckt without a name")
            current = words[1]
            ports = [word for word in words[2:] if "=" not in word]
            subcircuits[current] = (ports, [])
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            subcircuits[current][1].append(words)
    if not subcircuits:
        raise WaveformError(f"{path}: no subcircuit")
    return subcircuits


def _instance(words):
    """Nodes and cell of an instance line, parameters dropped."""
    plain = []
    for word in words[1:]:
        if "=" in word:
            break
        plain.append(word)
    if len(plain) < 2:
        raise WaveformError(f"instance {words[0]} has no nodes")
    return plain[:-1], plain[-1]


def device_terminals(top_path, netlist_folder, prefix="xdut"):
    """Each judged device's drain, gate and source as the nets the bench saves."""
    top_cells = read_subcircuits(top_path)
    if "jewel_tank" not in top_cells:
        raise WaveformError(f"{top_path}: no jewel_tank subcircuit")
    top_ports, top_instances = top_cells["jewel_tank"]

    def top_net(net):
        if net in top_ports:
            return BENCH_PORTS.get(net, net)
        return f"{prefix}.{net}"

    devices = {}
    found = set()
    for words in top_instances:
        name = words[0].lower()
        if name not in JUDGED:
            continue
        cell, chosen = JUDGED[name]
        nodes, instance_cell = _instance(words)
        if instance_cell != cell:
            raise WaveformError(f"{top_path}: {name} is a {instance_cell}, not a {cell}")
        cell_path = Path(netlist_folder) / f"{cell}.spice"
        ports, lines = read_subcircuits(cell_path)[cell]
        if len(ports) != len(nodes):
            raise WaveformError(f"{top_path}: {name} has {len(nodes)} nodes for {len(ports)} ports of {cell}")
        outside = dict(zip(ports, nodes))

        def net_of(local, name=name, outside=outside):
            if local in outside:
                return top_net(outside[local])
            return f"{prefix}.{name}.{local}"

        for device in lines:
            device_nodes, model = _instance(device)
            if model not in THIN_OXIDE:
                continue
            if chosen is not None and device[0] not in chosen:
                continue
            drain, gate, source = device_nodes[:3]
            devices[f"{name}.{device[0]}"] = tuple(net_of(net) for net in (drain, gate, source))
        found.add(name)
    missing = set(JUDGED) - found
    if missing:
        raise WaveformError(f"{top_path}: no instance {', '.join(sorted(missing))}")
    return devices


def largest_v(data, devices):
    """Largest |VGS|, |VGD| or |VDS| of any device over the run, and that device."""
    worst, worst_device = -1.0, None
    for device, nets in devices.items():
        for net in nets:
            if net != "0" and net not in data:
                raise WaveformError(f"{device}: net {net} was not saved")
        drain, gate, source = (np.zeros_like(data["time"]) if net == "0" else data[net] for net in nets)
        value = max(float(np.max(np.abs(gate - source))), float(np.max(np.abs(gate - drain))),
                    float(np.max(np.abs(drain - source))))
        if value > worst:
            worst, worst_device = value, device
    if worst_device is None:
        raise WaveformError("no device to judge")
    return worst, worst_device
