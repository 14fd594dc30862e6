import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from fern.model import ORIGIN
from fern.netlist import NAME, line_nodes
from fern.provenance import fern_commit, fern_version

GPIO = "sky130_fd_io__top_gpiov2"

# SPEF units and their value in SI units
UNITS = {"T_UNIT": ("1 NS", 1e-9), "C_UNIT": ("1 FF", 1e-15), "R_UNIT": ("1 OHM", 1.0),
         "L_UNIT": ("1 HENRY", 1.0)}

SUPPLIES = {"supply1": ("vccd", "vddio", "vdda"), "supply0": ("vssd", "vssio", "vssa")}
HD_SUPPLY_PINS = {"VPWR": "vccd", "VPB": "vccd", "VGND": "vssd", "VNB": "vssd"}
GPIO_SUPPLY_PINS = {"VDDIO": "vddio", "VDDIO_Q": "vddio", "VSWITCH": "vddio", "VDDA": "vdda", "VCCD": "vccd",
                    "VCCHIB": "vccd", "VSSIO": "vssio", "VSSIO_Q": "vssio", "VSSA": "vssa", "VSSD": "vssd"}

# gpiov2 pins tied per mode to a supply of their own domain, DM as [2:0]
GPIO_MODES = {
    "input": {"DM": ("vssd", "vssd", "vccd"), "INP_DIS": "vssd", "OE_N": "vccd", "OUT": "vssd"},
    "output": {"DM": ("vccd", "vccd", "vssd"), "INP_DIS": "vccd", "OE_N": "vssd"},
}
GPIO_TIES = {"ENABLE_H": "vddio", "ENABLE_INP_H": "vddio", "HLD_H_N": "vddio", "ENABLE_VDDIO": "vccd",
             "IB_MODE_SEL": "vssd", "VTRIP_SEL": "vssd", "SLOW": "vssd", "HLD_OVR": "vssd", "ANALOG_EN": "vssd",
             "ANALOG_SEL": "vssd", "ANALOG_POL": "vssd", "ENABLE_VDDA_H": "vssio", "ENABLE_VSWITCH_H": "vssio"}


@dataclass(frozen=True)
class PathKind:
    """Cells of one path kind. Each line runs from the driver's output pin
    (line node 0) to the load's input pin (last line node). Source and sink
    are the cell pins that the harness brings out as ports."""

    name: str
    driver: str
    driver_pin: str
    load: str
    load_pin: str
    source: tuple
    sink: tuple
    mode: str
    clock: str | None = None


PATH_KINDS = {kind.name: kind for kind in (
    PathKind("in_clk", GPIO, "IN", "sky130_fd_sc_hd__clkbuf_8", "A", ("PAD", "pad"), ("X", "out"), "input"),
    PathKind("in_inv", GPIO, "IN", "sky130_fd_sc_hd__inv_4", "A", ("PAD", "pad"), ("Y", "out"), "input"),
    PathKind("in_dff", GPIO, "IN", "sky130_fd_sc_hd__dfxtp_1", "D", ("PAD", "pad"), ("Q", "out"), "input",
             clock="CLK"),
    PathKind("out_pad", "sky130_fd_sc_hd__buf_16", "X", GPIO, "OUT", ("A", "in"), ("PAD", "pad"), "output"),
)}
CLOCK_PORT = "clk"


def path_kind(name) -> PathKind:
    if name not in PATH_KINDS:
        raise ValueError(f"path kind {name!r} is not known, the path kinds are {', '.join(PATH_KINDS)}")
    return PATH_KINDS[name]


def design_name(case, kind) -> str:
    return f"{case.name}_{path_kind(kind).name}"


def signal_nets(case, model) -> list[str]:
    """Signal lines of the case in case order, checked against the model."""
    if model.case != case.name:
        raise ValueError(f"model of case {model.case!r} given with case {case.name!r}, both must be one case")
    lines = [line.net for line in case.lines]
    if sorted(lines) != sorted(model.nets):
        raise ValueError(f"case {case.name}: model nets {', '.join(model.nets)} are not the case's lines "
                         f"{', '.join(lines)}")
    nets = [line.net for line in case.lines if line.kind == "signal"]
    if not nets:
        raise ValueError(f"case {case.name} has no signal line, so it has no harness and no SPEF")
    reserved = {CLOCK_PORT, *SUPPLIES["supply0"], *SUPPLIES["supply1"]}
    for net in nets:
        if not NAME.match(net) or net in reserved:
            raise ValueError(f"case {case.name}: line {net!r} cannot be a harness net, a line name must be a "
                             f"plain identifier other than {', '.join(sorted(reserved))}")
    return nets


def instance_name(role, net) -> str:
    return f"{role}_{net}"


def _instance(cell, name, groups, width=6) -> list[str]:
    rows = []
    for pins in groups:
        pins = list(pins.items())
        for start in range(0, len(pins), width):
            rows.append(", ".join(f".{pin}({net})" for pin, net in pins[start:start + width]))
    return [f"  {cell} {name} ("] + [f"    {row}," for row in rows[:-1]] + [f"    {rows[-1]});"]


def _cell_groups(cell, kind, signals) -> list[dict]:
    if cell != GPIO:
        return [signals, HD_SUPPLY_PINS]
    ties = {pin: "{" + ", ".join(net) + "}" if isinstance(net, tuple) else net
            for pin, net in GPIO_MODES[kind.mode].items()}
    return [signals, ties, GPIO_TIES, GPIO_SUPPLY_PINS]


def harness_text(case, model, kind) -> str:
    """Verilog harness: for every signal line a driver and a load cell with
    the line net between them, and ports at the path's source and sink."""
    kind = path_kind(kind)
    nets = signal_nets(case, model)
    inputs = [CLOCK_PORT] if kind.clock else []
    outputs = []
    instances = []
    for net in nets:
        source, sink = f"{kind.source[1]}_{net}", f"{kind.sink[1]}_{net}"
        inputs.append(source)
        outputs.append(sink)
        driver = {kind.source[0]: source, kind.driver_pin: net}
        load = {kind.load_pin: net, kind.sink[0]: sink}
        if kind.clock:
            load[kind.clock] = CLOCK_PORT
        instances += _instance(kind.driver, instance_name("driver", net), _cell_groups(kind.driver, kind, driver))
        instances += _instance(kind.load, instance_name("load", net), _cell_groups(kind.load, kind, load))

    text = [f"// FERN harness of case {case.name}, path kind {kind.name}: {kind.driver} {kind.driver_pin} "
            f"drives {kind.load} {kind.load_pin} through each signal line",
            f"module {design_name(case, kind.name)} ({', '.join(inputs + outputs)});",
            f"  input {', '.join(inputs)};",
            f"  output {', '.join(outputs)};"]
    text += [f"  {declaration} {', '.join(names)};" for declaration, names in SUPPLIES.items()]
    text.append(f"  wire {', '.join(nets)};")
    text += ["", *instances, "endmodule"]
    return "\n".join(text) + "\n"


def _number(value, unit) -> str:
    return f"{value / UNITS[unit][1]:.9g}"


def _spef_nodes(kind, model, nets) -> dict:
    """SPEF name of every node of the signal lines: the driver pin at line
    node 0, the load pin at the last, NET:k between them."""
    names = {}
    for net, nodes in line_nodes(model).items():
        if net not in nets:
            continue
        for k, node in enumerate(nodes):
            if k == 0:
                names[node] = f"{instance_name('driver', net)}:{kind.driver_pin}"
            elif k == len(nodes) - 1:
                names[node] = f"{instance_name('load', net)}:{kind.load_pin}"
            else:
                names[node] = f"{net}:{k}"
    return names


def net_capacitance(case, model) -> tuple[dict, dict]:
    """Ground capacitance by signal node, coupling to a bus folded in, and the
    coupling entries of each signal line as (own node, other node, F) in case
    and node order."""
    nets = signal_nets(case, model)
    capacitance = getattr(model, "capacitance", None)
    if capacitance is None:
        raise ValueError(f"case {model.case}: the model carries no capacitance, and a SPEF needs it")
    nodes = line_nodes(model)
    order = {node: (line, k) for line, net in enumerate(model.nets) for k, node in enumerate(nodes[net])}
    owner = {node: net for net, names in nodes.items() for node in names}
    parts = {node: [] for net in nets for node in nodes[net]}
    coupling = {net: [] for net in nets}

    def known(node, value, other):
        if node not in owner:
            raise ValueError(f"case {model.case}: capacitance at node {node}, which is not a segment node")
        if not (np.isfinite(value) and value >= 0):
            raise ValueError(f"case {model.case}: capacitance {value!r} F between {node} and {other}, "
                             "it must be finite and 0 F or more")
        return node in parts

    for node, value in capacitance.ground.items():
        if known(node, value, "ground"):
            parts[node].append(value)
    for (first, second), value in capacitance.coupling.items():
        signal = [known(first, value, second), known(second, value, first)]
        if all(signal):
            coupling[owner[first]].append((first, second, value))
            coupling[owner[second]].append((second, first, value))
        elif signal[0]:
            parts[first].append(value)
        elif signal[1]:
            parts[second].append(value)

    # Magic lists its capacitors in no fixed order, so entries are sorted and
    # sums rounded once, to write the same file on every run
    ground = {node: math.fsum(values) for node, values in parts.items()}
    for entries in coupling.values():
        entries.sort(key=lambda entry: (order[entry[1]], order[entry[0]]))
    return ground, coupling


def line_capacitance(case, model) -> dict:
    """Total capacitance of each signal line in F: ground, coupling to a bus
    and coupling to other signal lines."""
    ground, coupling = net_capacitance(case, model)
    nodes = line_nodes(model)
    return {net: math.fsum([ground[node] for node in nodes[net]] + [value for _, _, value in entries])
            for net, entries in coupling.items()}


def spef_text(case, model, kind) -> str:
    """SPEF of the signal lines of a case as the harness of a path kind wires
    them, with R_DC at the model's corner."""
    kind = path_kind(kind)
    nets = signal_nets(case, model)
    r_dc = np.asarray(model.r_dc, dtype=float)
    if r_dc.shape != (len(model.segments),) or not np.all(np.isfinite(r_dc)) or np.any(r_dc <= 0):
        raise ValueError(f"case {model.case}: R_DC must be one positive value per segment")
    ground, coupling = net_capacitance(case, model)
    total = line_capacitance(case, model)
    names = _spef_nodes(kind, model, nets)
    nodes = line_nodes(model)
    info = model.info
    missing = [key for key in ORIGIN if key not in info]
    if missing:
        raise ValueError(f"case {model.case}: the model does not give its {', '.join(missing)}, "
                         "so its SPEF could not be traced")

    text = ['*SPEF "IEEE 1481-1998"',
            f'*DESIGN "{design_name(case, kind.name)}"',
            # no date, so that every run of one commit writes the same file
            '*DATE "none"',
            '*VENDOR "FERN"',
            '*PROGRAM "fern"',
            f'*VERSION "{fern_version()}, commit {fern_commit()}"',
            '*DESIGN_FLOW "MISSING_NETS" "PIN_CAP NONE"',
            "*DIVIDER /",
            "*DELIMITER :",
            "*BUS_DELIMITER [ ]",
            *(f"*{key} {unit}" for key, (unit, _) in UNITS.items()),
            "",
            f"// case {case.name}, path kind {kind.name}, signal lines {', '.join(nets)}",
            f"// corner {info['corner']} ({info['kit']}, {info['temp']:g} C, resistor setting "
            f"{info['res_setting']}), R_DC per segment, capacitance from Magic split over segment nodes",
            "// coupling to a power bus is written as ground capacitance, because a bus is no net of the harness",
            ""]
    for net in nets:
        line = nodes[net]
        text += [f"*D_NET {net} {_number(total[net], 'C_UNIT')}",
                 "*CONN",
                 f"*I {names[line[0]]} O *D {kind.driver}",
                 f"*I {names[line[-1]]} I",
                 "*CAP"]
        entries = [(names[node], ground[node]) for node in line]
        entries += [(f"{names[own]} {names[other]}", value) for own, other, value in coupling[net]]
        text += [f"{number} {nodes_of} {_number(value, 'C_UNIT')}"
                 for number, (nodes_of, value) in enumerate(entries, 1)]
        text.append("*RES")
        for k, segment in enumerate(model.line_segments(net)):
            text.append(f"{k + 1} {names[line[k]]} {names[line[k + 1]]} {_number(r_dc[segment.index], 'R_UNIT')}")
        text += ["*END", ""]
    return "\n".join(text)


def write_harness(case, model, kind, path) -> Path:
    path = Path(path)
    path.write_text(harness_text(case, model, kind))
    return path


def write_spef(case, model, kind, path) -> Path:
    path = Path(path)
    path.write_text(spef_text(case, model, kind))
    return path


def write_design(case, model, kind, folder):
    """Harness and SPEF of one case and path kind, named by the design, and
    what the read check needs to know of them."""
    from fern.timing.sta import Harness

    kind = path_kind(kind)
    design = design_name(case, kind.name)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    verilog = write_harness(case, model, kind.name, folder / f"{design}.v")
    spef = write_spef(case, model, kind.name, folder / f"{design}.spef")
    drivers = {net: f"{instance_name('driver', net)}/{kind.driver_pin}" for net in signal_nets(case, model)}
    return Harness(design, verilog, spef, drivers, line_capacitance(case, model))
