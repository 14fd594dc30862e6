import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from fern.common import tool_start
from fern.tech import TechError, _kit_file, _kit_root, _magic_path

SUBSTRATE = "SUB"
HAND_BOUND = 0.02
TECH_LEF = "{kit}/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
MAGIC_TIMEOUT = 120

# SPICE scale suffixes that Magic writes on a capacitance
SUFFIXES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)\Z", re.IGNORECASE)
CAPACITOR = re.compile(r"C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*(\*\*.*)?\Z", re.IGNORECASE)
MAGIC_VERSION = re.compile(r"Magic (\d+\.\d+) revision (\d+)")
MAGIC_FAULT = re.compile(r"^(error|.*\berror\b.*:)|couldn't|not found|unknown|invalid|failed", re.IGNORECASE)

EXTRACT_SCRIPT = """\
gds read {gds}
load {cell}
extract all
ext2spice cthresh 0
ext2spice
quit -noprompt
"""


class CapacitanceError(Exception):
    pass


@dataclass(frozen=True)
class Extraction:
    """Capacitance of a case's nets from Magic, in F: to ground (Magic's SUB)
    per net, and between nets per pair."""

    case: str
    ground: dict
    coupling: dict
    magic: str = ""
    tech: str = ""
    folder: str = ""

    def coupled(self, net: str) -> dict:
        partners = {}
        for (first, second), value in self.coupling.items():
            if net in (first, second):
                other = second if first == net else first
                partners[other] = partners.get(other, 0.0) + value
        return partners

    def total(self, net: str) -> float:
        return self.ground[net] + sum(self.coupled(net).values())

    def sum(self) -> float:
        return sum(self.ground.values()) + sum(self.coupling.values())


@dataclass(frozen=True)
class NodeCapacitance:
    """Extraction split over segment nodes: ground capacitance by node and
    coupling capacitance by node pair, nodes named as in the netlists."""

    ground: dict
    coupling: dict

    def sum(self) -> float:
        return sum(self.ground.values()) + sum(self.coupling.values())


def farads(text: str) -> float:
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"{text!r} is not a capacitance")
    value = float(match.group(1)) * SUFFIXES.get(match.group(2).lower(), 1.0)
    if not (math.isfinite(value) and value >= 0):
        raise ValueError(f"{text!r} is not a capacitance of 0 F or more")
    return value


def parse_spice(text: str, nets, where: str, substrate: str = SUBSTRATE) -> tuple[dict, dict]:
    """Ground and coupling capacitance from Magic's ext2spice output of a flat
    cell, the substrate node (SUB, or VSUBS under the kit's start-up file)
    taken as ground."""
    nets = tuple(nets)
    if substrate in nets:
        raise CapacitanceError(f"{where}: the substrate node {substrate} has the name of a net of the case")
    ground = {}
    coupling = {}
    seen = set()
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        lowered = line.lower()
        if re.match(r"\.options?\s+scale=\S+\Z", lowered) or lowered == ".end":
            continue
        match = CAPACITOR.match(line)
        if not match:
            raise CapacitanceError(f"{where}, line {number}: {line!r} is not a line that the reader knows")
        first, second, value = match.group(1), match.group(2), match.group(3)
        try:
            value = farads(value)
        except ValueError as error:
            raise CapacitanceError(f"{where}, line {number}: {error}") from None
        for net in (first, second):
            if net != substrate and net not in nets:
                raise CapacitanceError(f"{where}, line {number}: net {net} is not a net of the case "
                                       f"({', '.join(nets)})")
        if first == second:
            raise CapacitanceError(f"{where}, line {number}: capacitor from {first} to itself")
        if substrate in (first, second):
            net = second if first == substrate else first
            ground[net] = ground.get(net, 0.0) + value
            seen.add(net)
        else:
            pair = tuple(sorted((first, second), key=nets.index))
            coupling[pair] = coupling.get(pair, 0.0) + value
            seen.update(pair)
    missing = [net for net in nets if net not in seen]
    if missing:
        raise CapacitanceError(f"{where}: no capacitance for net{'s' if len(missing) > 1 else ''} "
                               f"{', '.join(missing)} of the case")
    # Magic lists its capacitors in no fixed order, so pairs are sorted by the case's line order
    ordered = {pair: coupling[pair] for pair in sorted(coupling, key=lambda pair: [nets.index(net) for net in pair])}
    return {net: ground.get(net, 0.0) for net in nets}, ordered


def magic_tech(kit: str = "sky130A", pdk_root: str | None = None) -> str:
    return _kit_file(_kit_root(kit, pdk_root), _magic_path(kit))


def extract(case, gds, run_dir, kit: str = "sky130A", pdk_root: str | None = None) -> Extraction:
    """Magic's extraction of one case GDS, run in run_dir on a copy of the GDS,
    because Magic writes its .ext files beside the layout it reads."""
    run_dir = Path(run_dir)
    tech = magic_tech(kit, pdk_root)
    program = shutil.which("magic")
    if program is None:
        raise CapacitanceError(f"magic is not on PATH, run folder {run_dir}")
    run_dir.mkdir(parents=True, exist_ok=True)
    for stale in list(run_dir.glob("*.ext")) + list(run_dir.glob("*.spice")):
        stale.unlink()
    shutil.copyfile(gds, run_dir / f"{case.name}.gds")
    (run_dir / "extract.tcl").write_text(EXTRACT_SCRIPT.format(gds=f"{case.name}.gds", cell=case.name))

    environment = dict(os.environ, HOME=str(run_dir.resolve()))
    command = [program, "-dnull", "-noconsole", "-rcfile", "/dev/null", "-T", tech, "extract.tcl"]
    try:
        result = subprocess.run(command, cwd=run_dir, env=environment, stdin=subprocess.DEVNULL,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                errors="replace", timeout=MAGIC_TIMEOUT, preexec_fn=tool_start())
    except subprocess.TimeoutExpired:
        raise CapacitanceError(f"magic did not finish in {MAGIC_TIMEOUT} s, run folder {run_dir}") from None
    (run_dir / "magic.log").write_text(result.stdout)

    faults = [line.strip() for line in result.stdout.splitlines() if MAGIC_FAULT.search(line)]
    if result.returncode != 0 or faults:
        said = f": {faults[0]}" if faults else ""
        raise CapacitanceError(f"magic exited with {result.returncode}, run folder {run_dir}, see magic.log{said}")
    version = MAGIC_VERSION.search(result.stdout)
    if not version:
        raise CapacitanceError(f"magic printed no version line, run folder {run_dir}, see magic.log")
    spice = run_dir / f"{case.name}.spice"
    if not spice.is_file():
        raise CapacitanceError(f"magic wrote no {spice.name}, run folder {run_dir}, see magic.log")

    nets = [line.net for line in case.lines]
    substrate = substrate_name(run_dir / f"{case.name}.ext", run_dir)
    ground, coupling = parse_spice(spice.read_text(), nets, f"{spice} (run folder {run_dir})", substrate)
    return Extraction(case=case.name, ground=ground, coupling=coupling,
                      magic=f"{version.group(1)}.{version.group(2)}", tech=tech, folder=str(run_dir))


def substrate_name(ext, run_dir) -> str:
    """Name of the substrate node in Magic's .ext file, which the start-up
    file decides."""
    ext = Path(ext)
    if not ext.is_file():
        raise CapacitanceError(f"magic wrote no {ext.name}, run folder {run_dir}, see magic.log")
    names = re.findall(r'^substrate "([^"]+)"', ext.read_text(errors="replace"), re.MULTILINE)
    if len(names) != 1:
        raise CapacitanceError(f"{ext.name} names {len(names)} substrate nodes, one is needed, run folder {run_dir}")
    return names[0]


def split(extraction: Extraction, model) -> NodeCapacitance:
    """Each net's ground capacitance and each pair's coupling capacitance over
    its segments by length, half of a segment's share at each of its nodes.
    Coupling joins nodes at the same axial position."""
    from fern.netlist import line_nodes

    nodes = line_nodes(model)
    ground = {}
    coupling = {}

    def shares(net):
        segments = model.line_segments(net)
        length = sum(segment.length for segment in segments)
        weights = [0.0] * (len(segments) + 1)
        for k, segment in enumerate(segments):
            weights[k] += segment.length / length / 2
            weights[k + 1] += segment.length / length / 2
        return weights

    for net in model.nets:
        if net not in extraction.ground:
            raise CapacitanceError(f"case {extraction.case}: the extraction has no net {net}")
        for node, weight in zip(nodes[net], shares(net)):
            ground[node] = extraction.ground[net] * weight

    for (first, second), value in extraction.coupling.items():
        if first not in nodes or second not in nodes:
            raise CapacitanceError(f"case {extraction.case}: coupling {first} to {second} names a net "
                                   "that the model does not hold")
        positions = [_node_positions(model, net) for net in (first, second)]
        if len(positions[0]) != len(positions[1]) or any(
                not math.isclose(a, b, rel_tol=0, abs_tol=1e-12) for a, b in zip(*positions)):
            raise CapacitanceError(f"case {extraction.case}: lines {first} and {second} have nodes at different "
                                   "axial positions, so their coupling cannot join nodes at one position")
        for node_a, node_b, weight in zip(nodes[first], nodes[second], shares(first)):
            coupling[node_a, node_b] = value * weight
    return NodeCapacitance(ground=ground, coupling=coupling)


def _node_positions(model, net) -> list[float]:
    segments = model.line_segments(net)
    return [segments[0].x0] + [segment.x1 for segment in segments]


# hand calculation from the technology LEF

def lef_capacitance(layer: str, kit: str = "sky130A", pdk_root: str | None = None) -> tuple[float, float, str]:
    """Area capacitance in F/m2 and edge capacitance in F/m of a routing layer,
    from the LEF's CPERSQDIST (pF/um2) and EDGECAPACITANCE (pF/um)."""
    path = _kit_file(_kit_root(kit, pdk_root), TECH_LEF.format(kit=kit))
    return (*read_lef_capacitance(Path(path).read_text(), layer, path), path)


def read_lef_capacitance(text: str, layer: str, where: str) -> tuple[float, float]:
    block = re.search(rf"^\s*LAYER\s+{re.escape(layer)}\s*$(.*?)^\s*END\s+{re.escape(layer)}\s*$",
                      text, re.MULTILINE | re.DOTALL)
    if not block:
        raise TechError(f"{where}: no LAYER {layer} block")
    values = {}
    for key, pattern in (("area", r"CAPACITANCE\s+CPERSQDIST\s+(\S+)\s*;"),
                         ("edge", r"EDGECAPACITANCE\s+(\S+)\s*;")):
        found = re.findall(pattern, block.group(1))
        if len(found) != 1:
            raise TechError(f"{where}: LAYER {layer} has {len(found)} {key} capacitance statements, "
                            "one is needed")
        try:
            value = float(found[0])
        except ValueError:
            raise TechError(f"{where}: LAYER {layer} capacitance {found[0]!r} is not a number") from None
        if not (math.isfinite(value) and value > 0):
            raise TechError(f"{where}: LAYER {layer} capacitance {found[0]} must be above 0")
        values[key] = value
    # 1 pF/um2 is 1 F/m2, and 1 pF/um is 1e-6 F/m
    return values["area"], values["edge"] * 1e-6


def isolated_line(width: float, length: float, area: float, edge: float) -> float:
    """Plate and fringe capacitance of an isolated rectangle."""
    return area * width * length + edge * 2 * (width + length)


def hand_difference(extracted: float, hand: float, bound: float = HAND_BOUND) -> float:
    """Relative difference of an extracted capacitance from the hand
    calculation, an error past the bound."""
    if not (math.isfinite(extracted) and math.isfinite(hand) and extracted > 0 and hand > 0):
        raise CapacitanceError(f"capacitance {extracted!r} F against {hand!r} F by hand, both must be above 0")
    difference = (extracted - hand) / hand
    if abs(difference) > bound:
        raise CapacitanceError(f"extracted {extracted * 1e15:.6g} fF lies {100 * difference:+.3f} % from "
                               f"{hand * 1e15:.6g} fF by hand, past the bound of {100 * bound:g} %")
    return difference


def rc_limit(case, stack, segments, extraction):
    """RC limit of a case on its segments, with the extraction split over them."""
    from fern.netlist import rc_model

    model = rc_model(case, stack, segments, None)
    model.capacitance = split(extraction, model)
    return model


def case_rc(case, stack, gds, run_dir):
    """RC limit of a case at the stack's corner with Magic's capacitance, and
    the extraction it came from."""
    from fern.mesh import build_mesh

    extraction = extract(case, gds, run_dir)
    # the segments do not depend on the frequency that sizes the filaments
    return rc_limit(case, stack, build_mesh(case, stack, 1e9).segments, extraction), extraction
