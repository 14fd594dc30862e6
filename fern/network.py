import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import sparse
from scipy.sparse.linalg import spsolve

from fern import ngspice
from fern.figures import largest
from fern.netlist import NAME, subckt_name, write_full
from fern.window import WindowModel

DECK = Path(__file__).resolve().parent.parent / "decks" / "ac_ports.sp"
QUIET_SIGNAL_OHMS = 50.0
SIDES = ("near", "far")


@dataclass(frozen=True)
class PortNetwork:
    """Connection of every line end while one port is driven.

    An end is "port", "ground", "open", ("res", ohms) to ground, or
    ("node", (net, side)) when it is shorted to another line end.
    """

    port: str
    driven: str
    ret: str
    ends: dict


def terminations(case, port) -> PortNetwork:
    kinds = {line.net: line.kind for line in case.lines}
    if port.line not in kinds:
        raise ValueError(f"case {case.name}: port {port.name} drives {port.line!r}, "
                         "which is not a line of the case")
    if port.ret != "0":
        if port.ret not in kinds or port.ret == port.line:
            raise ValueError(f"case {case.name}: port {port.name} returns through {port.ret!r}, "
                             "which is neither node 0 nor another line of the case")
        if kinds[port.ret] != "power":
            raise ValueError(f"case {case.name}: port {port.name} returns through signal line "
                             f"{port.ret}, a loop port returns through a power bus")

    ends = {}
    for net, kind in kinds.items():
        if net == port.line:
            far = "ground" if port.ret == "0" else ("node", (port.ret, "far"))
            ends[net] = ("port", far)
        elif net == port.ret:
            ends[net] = ("ground", ("node", (port.line, "far")))
        elif kind == "signal":
            ends[net] = (("res", QUIET_SIGNAL_OHMS), "open")
        elif kind == "power":
            ends[net] = ("ground", "ground")
        else:
            raise ValueError(f"case {case.name}: line {net} is of kind {kind!r}, "
                             "neither signal nor power")
    return PortNetwork(port.name, port.line, port.ret, ends)


def port_node(port: str) -> str:
    return f"port_{port}"


def end_nodes(network: PortNetwork) -> dict[tuple[str, str], str]:
    """Node name of every line end, "0" for ground, with shorted ends merged."""
    parent = {}

    def find(item):
        while parent.setdefault(item, item) != item:
            item = parent[item]
        return item

    def join(first, second):
        parent[find(first)] = find(second)

    ground = ("ground",)
    driven = ("port",)
    for net, connections in network.ends.items():
        for side, connection in zip(SIDES, connections):
            end = (net, side)
            find(end)
            if connection == "ground":
                join(end, ground)
            elif connection == "port":
                join(end, driven)
            elif isinstance(connection, tuple) and connection[0] == "node":
                other = connection[1]
                if not (isinstance(other, tuple) and len(other) == 2
                        and other[0] in network.ends and other[1] in SIDES):
                    raise ValueError(f"port {network.port}: end {net} {side} is shorted to "
                                     f"{other!r}, which is not a line end")
                join(end, other)
            elif connection == "open" or (isinstance(connection, tuple) and connection[0] == "res"):
                pass
            else:
                raise ValueError(f"port {network.port}: end {net} {side} has connection "
                                 f"{connection!r}")

    if find(ground) == find(driven):
        raise ValueError(f"port {network.port}: the port node is shorted to ground")
    names = {}
    for net in network.ends:
        for side in SIDES:
            root = find((net, side))
            if root == find(ground):
                names[(net, side)] = "0"
            elif root == find(driven):
                names[(net, side)] = port_node(network.port)
            else:
                names[(net, side)] = f"{port_node(network.port)}_{root[0]}_{root[1]}"
    return names


def _resistors(network: PortNetwork) -> list[tuple[str, str, float]]:
    found = []
    for net, connections in network.ends.items():
        for side, connection in zip(SIDES, connections):
            if isinstance(connection, tuple) and connection[0] == "res":
                ohms = float(connection[1])
                if not ohms > 0 or not math.isfinite(ohms):
                    raise ValueError(f"port {network.port}: end {net} {side} has resistance {ohms}")
                found.append((net, side, ohms))
    return found


def _nets(case, nets) -> tuple[str, ...]:
    lines = tuple(line.net for line in case.lines)
    if nets is None:
        return lines
    nets = tuple(nets)
    if sorted(nets) != sorted(lines):
        raise ValueError(f"case {case.name}: model nets {', '.join(nets)} differ from case lines "
                         f"{', '.join(lines)}")
    return nets


def circuit_name(port: str) -> str:
    return f"port_{port}.cir"


def port_circuits(case, model_path, subckt: str, nets=None) -> dict[str, str]:
    """Circuit of every port, by file name, each with its own copy of the model.

    The subcircuit pins are the near and far end of each line in the order of
    nets, which defaults to the order of the case lines.
    """
    nets = _nets(case, nets)
    circuits = {}
    for port in case.ports:
        if not NAME.match(port.name):
            raise ValueError(f"case {case.name}: port name {port.name!r} is not a SPICE name")
        network = terminations(case, port)
        names = end_nodes(network)
        node = port_node(port.name)
        pins = " ".join(f"{names[(net, 'near')]} {names[(net, 'far')]}" for net in nets)
        ret = "node 0" if port.ret == "0" else f"bus {port.ret}"

        # klu runs the dense model about 1.5 times faster than the default sparse 1.3
        lines = [f"FERN port {port.name} of {subckt}, {port.line} driven, return through {ret}",
                 f'.include "{model_path}"',
                 ".options klu",
                 f"I{port.name} 0 {node} DC 0 AC 1",
                 f"X{port.name} {pins} {subckt}"]
        for net, side, ohms in _resistors(network):
            lines.append(f"R{port.name}_{net}_{side} {names[(net, side)]} 0 {ohms:.12g}")
        lines += [f".save v({node})", ".end"]
        circuits[circuit_name(port.name)] = "\n".join(lines) + "\n"
    return circuits


def port_deck(case, freq: float, raw_name: str) -> str:
    if not (freq > 0 and math.isfinite(freq)):
        raise ValueError(f"case {case.name}: frequency {freq} must be positive")
    circuits = " ".join(circuit_name(port.name) for port in case.ports)
    return ngspice.fill(DECK, circuits=circuits, freq=f"{freq:.12g}", raw=raw_name)


def solve_ports(model, case) -> dict[str, complex]:
    """Port impedances by modified nodal analysis in numpy: dense with the full
    model's Z, sparse with the windowed model's branch equations K v = (K R + j omega) i."""
    nets = _nets(case, model.nets)
    windowed = isinstance(model, WindowModel)
    if windowed:
        left, right = model.branch_equations()
    count = len(model.segments)

    results = {}
    for port in case.ports:
        network = terminations(case, port)
        names = end_nodes(network)
        index = {}

        def unknown(name):
            return -1 if name == "0" else index.setdefault(name, len(index))

        near = np.empty(count, dtype=int)
        far = np.empty(count, dtype=int)
        for net in nets:
            segments = model.line_segments(net)
            labels = ([names[(net, "near")]] + [("inner", net, k) for k in range(1, len(segments))]
                      + [names[(net, "far")]])
            for k, segment in enumerate(segments):
                near[segment.index] = unknown(labels[k])
                far[segment.index] = unknown(labels[k + 1])
        conductance = [(unknown(names[(net, side)]), 1.0 / ohms)
                       for net, side, ohms in _resistors(network)]
        drive = unknown(port_node(port.name))
        size = len(index)
        source = np.zeros(size + count, dtype=complex)
        source[drive] = 1.0

        # branch incidence, +1 at the near node and -1 at the far node
        branches, nodes, signs = [], [], []
        for branch in range(count):
            for node, sign in ((near[branch], 1.0), (far[branch], -1.0)):
                if node >= 0:
                    branches.append(branch)
                    nodes.append(node)
                    signs.append(sign)
        incidence = sparse.csr_array((signs, (branches, nodes)), shape=(count, size))
        grounded = [(node, value) for node, value in conductance if node >= 0]
        shunt = sparse.csr_array(([value for _, value in grounded],
                                  ([node for node, _ in grounded], [node for node, _ in grounded])),
                                 shape=(size, size))

        if windowed:
            system = sparse.block_array([[shunt, incidence.T], [left @ incidence, -right]], format="csc")
            solution = spsolve(system, source)
        else:
            # modified nodal analysis, node voltages then branch currents
            system = np.zeros((size + count, size + count), dtype=complex)
            system[:size, :size] = shunt.toarray()
            system[:size, size:] = incidence.T.toarray()
            system[size:, :size] = incidence.toarray()
            system[size:, size:] = -model.impedance()
            solution = np.linalg.solve(system, source)
        results[port.name] = complex(solution[drive])
    return results


def spice_ports(model, case, run_dir, writer=write_full, form: str = "full") -> dict[str, complex]:
    """Port impedances from one ngspice run on the netlist that writer(model, path, subckt) gives."""
    if model.case != case.name:
        raise ValueError(f"model of case {model.case} given with case {case.name}")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    subckt = subckt_name(model, form)
    model_file = run_dir / f"{subckt}.sp"
    writer(model, model_file, subckt)
    for name, text in port_circuits(case, model_file.name, subckt, nets=model.nets).items():
        (run_dir / name).write_text(text)

    raw = ngspice.read_raw(ngspice.run(port_deck(case, model.freq, "ports.raw"), run_dir, "ports"))
    results = {}
    for port in case.ports:
        node = port_node(port.name)
        axis = ngspice.frequency(raw, node)
        if axis.size != 1 or not math.isclose(axis[0], model.freq, rel_tol=1e-9):
            raise ngspice.NgspiceError(f"run folder {run_dir}: frequency axis {axis} of port "
                                       f"{port.name} is not the model frequency {model.freq:.12g} Hz")
        results[port.name] = complex(ngspice.ac_voltage(raw, node)[0])
    return results


def compare(spice: dict, numpy: dict) -> list[tuple[str, float]]:
    if set(spice) != set(numpy):
        missing = sorted(set(numpy) - set(spice))
        extra = sorted(set(spice) - set(numpy))
        raise ValueError(f"port sets differ, missing from spice: {missing}, "
                         f"missing from numpy: {extra}")
    rows = []
    for port, reference in numpy.items():
        if not (abs(reference) > 0 and np.isfinite(reference) and np.isfinite(spice[port])):
            raise ValueError(f"port {port}: impedance {spice[port]} against {reference} "
                             "gives no relative difference")
        rows.append((port, abs(spice[port] - reference) / abs(reference)))
    return rows


def worst(rows) -> tuple[str, float]:
    port, value = largest(rows, lambda row: row[1], lambda row: f"port {row[0]}")
    return port, float(value)
