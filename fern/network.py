import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy import sparse
from scipy.sparse.linalg import spsolve

from fern import ngspice
from fern.figures import largest
from fern.netlist import NAME, RCModel, subckt_name, write_full
from fern.window import WindowModel

DECK = Path(__file__).resolve().parent.parent / "decks" / "ac_ports.sp"
QUIET_SIGNAL_OHMS = 50.0
PIVOT_THRESHOLD = 0.1
SIDES = ("near", "far")
RESONANCE_STEP = 0.1e9


@dataclass(frozen=True)
class PortNetwork:
    """Connection of every line end while one port is driven.

    An end is "port", "ground", "open", ("res", ohms) to ground,
    ("res", ohms, (net, side)) to another line end, or ("node", (net, side))
    when it is shorted to another line end.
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
    ohms = port.far_end_ohms
    for net, kind in kinds.items():
        if net == port.line:
            if ohms is None:
                far = "ground" if port.ret == "0" else ("node", (port.ret, "far"))
            else:
                far = ("res", ohms) if port.ret == "0" else ("res", ohms, (port.ret, "far"))
            ends[net] = ("port", far)
        elif net == port.ret:
            ends[net] = ("ground", ("node", (port.line, "far")) if ohms is None else "open")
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


def _resistors(network: PortNetwork) -> list[tuple[str, str, float, tuple | None]]:
    """Resistors at line ends as (net, side, ohms, other end or None for ground)."""
    found = []
    for net, connections in network.ends.items():
        for side, connection in zip(SIDES, connections):
            if isinstance(connection, tuple) and connection[0] == "res":
                ohms = float(connection[1])
                if not ohms > 0 or not math.isfinite(ohms):
                    raise ValueError(f"port {network.port}: end {net} {side} has resistance {ohms}")
                other = connection[2] if len(connection) > 2 else None
                if other is not None and other not in {(name, end) for name in network.ends for end in SIDES}:
                    raise ValueError(f"port {network.port}: end {net} {side} has a resistor to {other!r}, "
                                     "which is not a line end")
                found.append((net, side, ohms, other))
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

        # klu runs the dense model about 1.5 times faster than the default sparse 1.3;
        # its default pivot threshold of 1e-3 put 1.2e-6 of error into the windowed
        # chain form of m5_bus_pair at 1 GHz, against 1e-11 at a threshold of 0.1
        lines = [f"FERN port {port.name} of {subckt}, {port.line} driven, return through {ret}",
                 f'.include "{model_path}"',
                 f".options klu pivrel={PIVOT_THRESHOLD:g}",
                 f"I{port.name} 0 {node} DC 0 AC 1",
                 f"X{port.name} {pins} {subckt}"]
        for net, side, ohms, other in _resistors(network):
            lines.append(f"R{port.name}_{net}_{side} {names[(net, side)]} {names[other] if other else 0} "
                         f"{ohms:.12g}")
        lines += [f".save v({node})", ".end"]
        circuits[circuit_name(port.name)] = "\n".join(lines) + "\n"
    return circuits


def port_deck(case, freq: float, raw_name: str) -> str:
    if not (freq > 0 and math.isfinite(freq)):
        raise ValueError(f"case {case.name}: frequency {freq} must be positive")
    circuits = " ".join(circuit_name(port.name) for port in case.ports)
    return ngspice.fill(DECK, circuits=circuits, freq=f"{freq:.12g}", raw=raw_name)


def _capacitor_stamps(model, nodes) -> list[tuple[int, int, float]]:
    """Capacitors of the model as (node, node, farad) on the unknowns of one
    port network, -1 for ground; nodes maps each segment node to its unknown."""
    capacitance = getattr(model, "capacitance", None)
    if capacitance is None:
        return []
    stamps = [(nodes[node], -1, value) for node, value in capacitance.ground.items()]
    stamps += [(nodes[first], nodes[second], value) for (first, second), value in capacitance.coupling.items()]
    return stamps


@dataclass(frozen=True)
class PortSystem:
    """Modified nodal analysis of one port network, the parts that do not
    depend on frequency: node conductance, node capacitance and branch incidence."""

    port: str
    drive: int
    conductance: sparse.csr_array
    capacitance: sparse.csr_array
    incidence: sparse.csr_array


def _stamp(pairs, size) -> sparse.csr_array:
    """Two-terminal elements (node, node or -1 for ground, value) as a node matrix."""
    entries = []
    for first, second, value in pairs:
        entries += [(first, first, value), (second, second, value), (first, second, -value), (second, first, -value)]
    entries = [(row, column, value) for row, column, value in entries if row >= 0 and column >= 0]
    return sparse.csr_array(([value for *_, value in entries],
                             ([row for row, _, _ in entries], [column for _, column, _ in entries])),
                            shape=(size, size), dtype=float)


def port_systems(model, case) -> list[PortSystem]:
    nets = _nets(case, model.nets)
    count = len(model.segments)
    systems = []
    for port in case.ports:
        network = terminations(case, port)
        names = end_nodes(network)
        index = {}

        def unknown(name):
            return -1 if name == "0" else index.setdefault(name, len(index))

        near = np.empty(count, dtype=int)
        far = np.empty(count, dtype=int)
        nodes = {}
        for net in nets:
            segments = model.line_segments(net)
            labels = ([names[(net, "near")]] + [("inner", net, k) for k in range(1, len(segments))]
                      + [names[(net, "far")]])
            for k, label in enumerate(labels):
                nodes[f"{net}_{k}"] = unknown(label)
            for k, segment in enumerate(segments):
                near[segment.index] = nodes[f"{net}_{k}"]
                far[segment.index] = nodes[f"{net}_{k + 1}"]
        resistors = [(unknown(names[(net, side)]), unknown(names[other]) if other else -1, 1.0 / ohms)
                     for net, side, ohms, other in _resistors(network)]
        drive = unknown(port_node(port.name))
        capacitors = _capacitor_stamps(model, nodes)
        size = len(index)

        # branch incidence, +1 at the near node and -1 at the far node
        branches, nodes, signs = [], [], []
        for branch in range(count):
            for node, sign in ((near[branch], 1.0), (far[branch], -1.0)):
                if node >= 0:
                    branches.append(branch)
                    nodes.append(node)
                    signs.append(sign)
        incidence = sparse.csr_array((signs, (branches, nodes)), shape=(count, size))
        systems.append(PortSystem(port.name, drive, _stamp(resistors, size), _stamp(capacitors, size), incidence))
    return systems


def branch_relation(model, freq):
    """The branches at freq: the windowed model's K and K R + j omega, or the
    dense impedance of the full model and the RC limit."""
    if isinstance(model, WindowModel):
        return model.branch_equations(freq)
    if isinstance(model, RCModel):
        return model.impedance()
    return model.resistance + 2j * np.pi * freq * model.inductance


def _solve(model, system: PortSystem, freq: float, branches) -> complex:
    count, size = system.incidence.shape
    shunt = system.conductance + 2j * np.pi * freq * system.capacitance
    source = np.zeros(size + count, dtype=complex)
    source[system.drive] = 1.0
    if isinstance(model, WindowModel):
        left, right = branches
        matrix = sparse.block_array([[shunt, system.incidence.T], [left @ system.incidence, -right]], format="csc")
        solution = spsolve(matrix, source)
    else:
        # modified nodal analysis, node voltages then branch currents
        matrix = np.zeros((size + count, size + count), dtype=complex)
        matrix[:size, :size] = shunt.toarray()
        matrix[:size, size:] = system.incidence.T.toarray()
        matrix[size:, :size] = system.incidence.toarray()
        matrix[size:, size:] = -branches
        solution = np.linalg.solve(matrix, source)
    return complex(solution[system.drive])


def solve_ports(model, case, freq: float | None = None) -> dict[str, complex]:
    """Port impedances by modified nodal analysis in numpy: dense with the full
    model's Z, sparse with the windowed model's branch equations K v = (K R + j omega) i.
    Capacitance at segment nodes, when the model carries it, is in the node
    admittance. The RC limit has no frequency of its own, so freq gives it one."""
    freq = model.freq if freq is None else freq
    branches = branch_relation(model, freq)
    return {system.port: _solve(model, system, freq, branches) for system in port_systems(model, case)}


def spice_ports(model, case, run_dir, writer=write_full, form: str = "full",
                freq: float | None = None) -> dict[str, complex]:
    """Port impedances from one ngspice run on the netlist that writer(model, path, subckt) gives."""
    freq = model.freq if freq is None else freq
    if model.case != case.name:
        raise ValueError(f"model of case {model.case} given with case {case.name}")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    subckt = subckt_name(model, form)
    model_file = run_dir / f"{subckt}.sp"
    writer(model, model_file, subckt)
    for name, text in port_circuits(case, model_file.name, subckt, nets=model.nets).items():
        (run_dir / name).write_text(text)

    raw = ngspice.read_raw(ngspice.run(port_deck(case, freq, "ports.raw"), run_dir, "ports"))
    results = {}
    for port in case.ports:
        node = port_node(port.name)
        axis = ngspice.frequency(raw, node)
        if axis.size != 1 or not math.isclose(axis[0], freq, rel_tol=1e-9):
            raise ngspice.NgspiceError(f"run folder {run_dir}: frequency axis {axis} of port "
                                       f"{port.name} is not the analysis frequency {freq:.12g} Hz")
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


def shorted(case):
    """The case with every port's far end shorted to its return."""
    return replace(case, ports=tuple(replace(port, far_end_ohms=None) for port in case.ports))


def resonances(model, case, low: float, high: float, step: float = RESONANCE_STEP) -> dict[str, list[float]]:
    """Frequencies from low to high at which the magnitude of each port's
    impedance has a local maximum, with the model's R, L and C held at the
    values of its own frequency."""
    if not (0 < low < high and step > 0):
        raise ValueError(f"resonance search from {low} to {high} Hz in steps of {step} Hz")
    # one step beyond each end, so that a maximum at an end is found
    freqs = np.arange(low - step, high + 1.5 * step, step)
    branches = [branch_relation(model, float(freq)) for freq in freqs]
    found = {}
    for system in port_systems(model, case):
        values = np.array([abs(_solve(model, system, float(freq), branch)) for freq, branch in zip(freqs, branches)])
        port = system.port
        peaks = np.flatnonzero((values[1:-1] > values[:-2]) & (values[1:-1] > values[2:])) + 1
        found[port] = [float(freqs[k]) for k in peaks if low <= freqs[k] <= high]
    return found
