import argparse
import json
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from fern import ngspice
from fern.parasitics.spef import GPIO, GPIO_SUPPLY_PINS, HD_SUPPLY_PINS
from fern.paths.cellpath import (AMUX_LEAK, HOLD, OPERATING_POINT, OUT_LOAD, PAD_LOAD, PIVOT, Corner,
                                 corner_values, gpio_connections, nodeset_text, supplies)
from fern.paths.cells import instance, kit_cells, prepare
from fern.paths.gpio import DEFAULT_SUBSTITUTE
from fern.provenance import project_file

DECK = project_file("decks/cell_arc.sp")
COMMAND = "python -m fern.paths.arcs"

CORNERS = ("tt", "ss", "ff")
NETLISTS = ("plain", "extracted")
FIGURES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
EDGES = ("rise", "fall")
HD_PREFIX = "sky130_fd_sc_hd__"
GPIO_NAME = "gpiov2"

# an extracted netlist that misses one figure of an arc by more than this is listed
MISS_SHARE = 0.10

# run timeline
START = 0.2e-9
SETTLE_FACTOR = 4.0
SETTLE_FLOOR = 0.2e-9
MAX_STEP = 10e-12
STEPS_PER_EDGE = 20
TAIL = 0.1
# the pin capacitance runs hold each level this long after the ramp; the extracted gpiov2's OUT at ss
# still drew 2.5 % of its charge 10 ns after the ramp, while PAD and its 5 pF were still moving
PIN_SETTLE = {"hd": 1e-9, GPIO: 20e-9}

HIGH_NETS = ("vccd", "vddio", "vdda")

# The operating point is found with the source behind 100 ohm, because at ff with the source right
# on the gpiov2's OUT gmin and source stepping failed and the transient operating point had not
# ended after 7 minutes. No DC current flows into the input, so the point is the same.
SOURCE_NODE = "in_source"
SOURCE_OHMS = 100.0


class ArcError(ValueError):
    pass


@dataclass(frozen=True)
class KitArc:
    """One timing arc of a kit cell, and the input slew and output load of
    the table near which FERN's paths operate it."""

    cell: str
    related_pin: str
    pin: str
    mode: str | None
    slew: float
    load: float

    @property
    def name(self) -> str:
        return f"{short_name(self.cell)}/{self.related_pin}_{self.pin}"

    @property
    def key(self) -> str:
        return f"{short_name(self.cell)}_{self.related_pin}_{self.pin}".lower()


@dataclass(frozen=True)
class LoadPin:
    """An input pin that a path loads its line with, the slew of its ramp,
    and the pins tied for the run (the flip-flop's clock held low)."""

    cell: str
    pin: str
    mode: str | None
    slew: float
    ties: tuple = ()

    @property
    def name(self) -> str:
        return f"{short_name(self.cell)}/{self.pin}"

    @property
    def key(self) -> str:
        return f"{short_name(self.cell)}_{self.pin}".lower()


ARCS = (
    KitArc(GPIO, "PAD", "IN", "input", 0.6e-9, 0.1e-12),
    KitArc(GPIO, "OUT", "PAD", "output", 0.1e-9, 6e-12),
    KitArc(f"{HD_PREFIX}clkbuf_8", "A", "X", None, 0.15e-9, 5e-15),
    KitArc(f"{HD_PREFIX}inv_4", "A", "Y", None, 0.15e-9, 5e-15),
    KitArc(f"{HD_PREFIX}buf_16", "A", "X", None, 0.06e-9, 0.1e-12),
)
PINS = (
    LoadPin(f"{HD_PREFIX}clkbuf_8", "A", None, 0.15e-9),
    LoadPin(f"{HD_PREFIX}inv_4", "A", None, 0.15e-9),
    LoadPin(f"{HD_PREFIX}dfxtp_1", "D", None, 0.15e-9, (("CLK", "vssd"),)),
    LoadPin(f"{HD_PREFIX}buf_16", "A", None, 0.06e-9),
    LoadPin(GPIO, "OUT", "output", 0.1e-9),
)


def short_name(cell) -> str:
    if cell == GPIO:
        return GPIO_NAME
    return cell[len(HD_PREFIX):] if cell.startswith(HD_PREFIX) else cell


def gpio_states(mode) -> dict:
    """Logic state of every tied gpiov2 pin in a mode, for the Liberty's when."""
    return {pin: net in HIGH_NETS for pin, net in gpio_connections(mode, {}).items() if pin not in GPIO_SUPPLY_PINS}


def swing(cell, pin, corner) -> tuple[float, float]:
    return (0.0, corner.vddio) if (cell, pin) == (GPIO, "PAD") else (0.0, corner.vdd)


# Liberty side

@dataclass(frozen=True)
class Thresholds:
    """Fractions of a library's thresholds, per edge, and its slew derating."""

    input: dict
    output: dict
    lower: dict
    upper: dict
    derate: float

    def text(self) -> str:
        def pair(values):
            return "/".join(f"{100 * values[edge]:g}" for edge in EDGES)

        return (f"delay from the input's {pair(self.input)} % to the output's {pair(self.output)} % "
                f"(rise/fall), transitions from {pair(self.lower)} % to {pair(self.upper)} %, "
                f"slew_derate_from_library {self.derate:g}")


THRESHOLD_KEYS = {"input": "input_threshold_pct_{}", "output": "output_threshold_pct_{}",
                  "lower": "slew_lower_threshold_pct_{}", "upper": "slew_upper_threshold_pct_{}"}


def thresholds_of(library) -> Thresholds:
    """The thresholds of a Library as fractions, each of which must be given
    and lie between 0 and 1, with lower below upper."""
    found = {}
    for role, pattern in THRESHOLD_KEYS.items():
        found[role] = {}
        for edge in EDGES:
            key = pattern.format(edge)
            value = library.thresholds.get(key) if library.thresholds else None
            if value is None or not (math.isfinite(value) and 0 < value < 1):
                raise ArcError(f"{library.path}: {key} is {value!r}, a fraction above 0 and below 1 is needed")
            found[role][edge] = float(value)
        if role == "upper":
            for edge in EDGES:
                if not found["lower"][edge] < found["upper"][edge]:
                    raise ArcError(f"{library.path}: slew thresholds of the {edge} edge "
                                   f"{found['lower'][edge]:g} and {found['upper'][edge]:g} must rise")
    derate = library.slew_derate
    if derate is None or not (math.isfinite(derate) and derate > 0):
        raise ArcError(f"{library.path}: slew_derate_from_library is {derate!r}, a number above 0 is needed")
    return Thresholds(found["input"], found["output"], found["lower"], found["upper"], float(derate))


def ramp_time(slew, thresholds, edge) -> float:
    """0 to 100 % time of a straight ramp whose lower-to-upper threshold time,
    divided by the slew derating, is the table's input transition slew."""
    if not (math.isfinite(slew) and slew > 0):
        raise ArcError(f"input transition {slew!r} s must be finite and above 0")
    return slew * thresholds.derate / (thresholds.upper[edge] - thresholds.lower[edge])


def check_library(library, corner):
    """The Library must be characterized at the corner's vdd and temperature."""
    for what, value, wanted in (("voltage", library.voltage, corner.vdd),
                                ("temperature", library.temperature, corner.temp)):
        if value is None or not math.isclose(float(value), wanted, rel_tol=1e-6, abs_tol=1e-9):
            raise ArcError(f"{library.path}: nominal {what} {value!r} is not corner {corner.name}'s {wanted:g}")


def arc_states(arc):
    return gpio_states(arc.mode) if arc.cell == GPIO else None


def arc_tables(library, arc) -> tuple:
    """The Liberty arc of a KitArc under the path's pin states, and its four
    tables, which must share one grid."""
    from fern.timing.liberty import find_arc

    found = find_arc(library, arc.cell, arc.pin, arc.related_pin, arc_states(arc))
    missing = [kind for kind in FIGURES if kind not in found.tables]
    if missing:
        raise ArcError(f"{library.path}: arc {arc.name} has no {', '.join(missing)} table")
    tables = {kind: found.tables[kind] for kind in FIGURES}
    first = tables[FIGURES[0]]
    for kind, table in tables.items():
        if tuple(table.slews) != tuple(first.slews) or tuple(table.loads) != tuple(first.loads):
            raise ArcError(f"{library.path}: arc {arc.name}: the {kind} table's grid is not the "
                           f"{FIGURES[0]} table's")
    if found.timing_sense not in ("positive_unate", "negative_unate"):
        raise ArcError(f"{library.path}: arc {arc.name} is {found.timing_sense!r}, a positive_unate or "
                       f"negative_unate arc is needed")
    return found, tables


# points of a table

@dataclass(frozen=True)
class Point:
    label: str
    slew: float
    load: float


def _interval(axis, value, name) -> tuple[float, float]:
    axis = [float(entry) for entry in axis]
    if len(axis) < 2:
        raise ArcError(f"a table with {len(axis)} {name} value{'s' if len(axis) != 1 else ''} has no point "
                       f"between grid points")
    for low, high in zip(axis, axis[1:]):
        if low < value < high:
            return low, high
    raise ArcError(f"{name} {value:g} is not between two grid points of the table's {name}s "
                   f"{', '.join(f'{entry:g}' for entry in axis)}")


def table_points(table, slew, load) -> tuple[Point, Point, Point]:
    """The grid point below and left of (slew, load), the point itself, which
    must lie between grid points in both axes, and the grid point above and
    right of it."""
    low_slew, high_slew = _interval(table.slews, slew, "slew")
    low_load, high_load = _interval(table.loads, load, "load")
    return (Point("lower grid", low_slew, low_load), Point("between", float(slew), float(load)),
            Point("upper grid", high_slew, high_load))


# errors and worst

def error_percent(simulated, liberty) -> float:
    """ngspice above Liberty in percent of Liberty's size, positive when
    ngspice is the larger, also where a table's delay is negative."""
    if not (math.isfinite(simulated) and math.isfinite(liberty)) or liberty == 0:
        raise ArcError(f"ngspice {simulated!r} against Liberty {liberty!r} gives no error, both must be finite "
                       f"and Liberty's not 0")
    return 100.0 * (simulated - liberty) / abs(liberty)


def worst_of(entries):
    """The entry whose error lies furthest from 0 in either sense, the first
    of equal ones; entries are (error in percent, anything)."""
    entries = list(entries)
    if not entries:
        raise ArcError("no figure was judged, so there is no worst error")
    return max(entries, key=lambda entry: abs(entry[0]))


def miss_row(arc_name, corner, plain, extracted) -> str | None:
    """Pending row of an arc whose extracted netlist misses a figure by more
    than MISS_SHARE. extracted and plain are worst errors, each (percent,
    where); plain may instead be a text that says why it has none."""
    error, where = extracted
    if abs(error) <= 100 * MISS_SHARE:
        return None
    if isinstance(plain, str):
        plain_text = plain
    else:
        plain_text = f"on the plain netlists its worst error is {plain[0]:+.1f} % ({plain[1]})"
    return (f"miss:arc:{arc_name}/{corner}  {arc_name} at {corner} on the extracted netlists misses the kit's "
            f"Liberty by {error:+.1f} % ({where}), more than {100 * MISS_SHARE:g} %; {plain_text}")


# decks

@dataclass(frozen=True)
class Timeline:
    rise_start: float
    rise_ramp: float
    fall_start: float
    fall_ramp: float
    stop: float
    step: float

    def source(self, high) -> str:
        rise_end = self.rise_start + self.rise_ramp
        fall_end = self.fall_start + self.fall_ramp
        return (f"pwl(0 0 {self.rise_start:.12g} 0 {rise_end:.12g} {high:g} {self.fall_start:.12g} {high:g} "
                f"{fall_end:.12g} 0)")

    def spans(self) -> dict:
        return {"rise": (self.rise_start, self.fall_start), "fall": (self.fall_start, self.stop)}


def timeline(ramps, settles, shortest) -> Timeline:
    """Rising then falling edge, each ramp followed by its settle time. The
    maximum step resolves shortest, the quickest edge to be measured; an arc
    leaves out its source's ramps, whose corners are breakpoints and whose
    samples lie on a straight line."""
    rise_start = START
    fall_start = rise_start + ramps["rise"] + settles["rise"]
    stop = fall_start + ramps["fall"] + settles["fall"]
    step = min(MAX_STEP, shortest / STEPS_PER_EDGE)
    return Timeline(rise_start, ramps["rise"], fall_start, ramps["fall"], stop, step)


def cell_card(cell, ports, signals, mode, ties=()) -> tuple[str, list[str]]:
    """Instance card of a cell with its signal pins on the given nodes, the
    gpiov2's other pins tied as in mode, and the loads its open pins need."""
    loads = []
    if cell == GPIO:
        connections = gpio_connections(mode, signals)
        for port in ports:
            if port not in connections:
                connections[port] = f"open_{port.lower().replace('[', '_').replace(']', '')}"
                if port.startswith("AMUXBUS"):
                    loads.append(f"r{connections[port]} {connections[port]} 0 {AMUX_LEAK:g}")
    else:
        connections = {**HD_SUPPLY_PINS, **dict(ties), **signals}
        for port in ports:
            if port not in connections:
                connections[port] = f"open_{port.lower()}"
                loads.append(f"c{connections[port]} {connections[port]} 0 {OUT_LOAD:.12g}")
    return instance("cell", cell, ports, connections), loads


def fill_deck(cells, corner, title, description, source, cards, saved, line, nodeset=None,
              operating_point=False, raw="arc.raw") -> str:
    if cells.corner != corner.name:
        raise ArcError(f"the cells' models are of corner {cells.corner} and the supplies of corner "
                       f"{corner.name}, both must be one corner")
    analysis = OPERATING_POINT
    card = f"vin {SOURCE_NODE} 0 {source}\nr{SOURCE_NODE} {SOURCE_NODE} in {SOURCE_OHMS:g}"
    if not operating_point:
        analysis = (f"tran {line.step:.12g} {line.stop:.12g} 0 {line.step:.12g}\n"
                    f"write {raw} {' '.join(saved)}")
        card = f"vin in 0 {source}"
    return ngspice.fill(DECK, title=title, description=description, models=cells.models, cells=cells.path,
                        nodeset=f'.include "{nodeset}"' if nodeset else "", pivot=f"{PIVOT[corner.name]:g}",
                        supplies="\n".join(supplies(corner)), source=card, instances="\n".join(cards),
                        analysis=analysis)


@dataclass(frozen=True)
class ArcJob:
    """One ngspice run of one arc at one point of its table."""

    arc: KitArc
    corner: Corner
    netlist: str
    point: Point
    cells: object
    thresholds: Thresholds
    inverting: bool
    capacitor: float
    expected: dict
    folder: Path

    @property
    def name(self) -> str:
        return f"{self.arc.name} {self.corner.name} {self.netlist} {self.point.label}"

    def output_edge(self, edge) -> str:
        return ("fall" if edge == "rise" else "rise") if self.inverting else edge

    def timeline(self) -> Timeline:
        ramps = {edge: ramp_time(self.point.slew, self.thresholds, edge) for edge in EDGES}
        settles, transitions = {}, []
        for edge in EDGES:
            out = self.output_edge(edge)
            delay, transition = self.expected[f"cell_{out}"], self.expected[f"{out}_transition"]
            settles[edge] = SETTLE_FACTOR * (delay + transition) + SETTLE_FLOOR
            transitions.append(transition * self.thresholds.derate
                               * (self.thresholds.upper[out] - self.thresholds.lower[out]))
        return timeline(ramps, settles, min(transitions))

    def deck(self, nodeset=None, operating_point=False) -> str:
        arc = self.arc
        card, loads = cell_card(arc.cell, self.cells.ports[arc.cell], {arc.related_pin: "in", arc.pin: "out"},
                                arc.mode)
        line = self.timeline()
        high = swing(arc.cell, arc.related_pin, self.corner)[1]
        description = (f"* {arc.related_pin} ramps 0 to {high:g} V and back, {arc.pin} drives "
                       f"{self.capacitor * 1e15:.6g} fF, {self.point.label} point of the table")
        return fill_deck(self.cells, self.corner, f"{arc.name} {self.corner.name} {self.netlist} {self.point.label}",
                         description, line.source(high),
                         [card, f"cout out 0 {self.capacitor:.12g}"] + loads, ("v(in)", "v(out)"), line,
                         nodeset=nodeset, operating_point=operating_point)


def check_levels(raw, line, nodes):
    """Every node must hold its level from the start to the rising edge and
    over the last tenth of each edge's span; nodes gives each node's swing
    and whether it starts high."""
    from fern.paths.waveform import holds

    for node, ((low, high), starts_high) in nodes.items():
        first = high if starts_high else low
        second = low if starts_high else high
        holds(raw, node, first, low, high, 0.0, line.rise_start, HOLD)
        for edge, level in (("rise", second), ("fall", first)):
            start, end = line.spans()[edge]
            holds(raw, node, level, low, high, end - TAIL * (end - start), end, HOLD)


def measure_arc(raw, job) -> dict:
    """The four figures of one run, each a waveform Figure, transitions
    divided by the slew derating."""
    from fern.paths.waveform import delay, slew

    arc, line, limits = job.arc, job.timeline(), job.thresholds
    input_swing = swing(arc.cell, arc.related_pin, job.corner)
    output_swing = swing(arc.cell, arc.pin, job.corner)
    check_levels(raw, line, {"in": (input_swing, False), "out": (output_swing, job.inverting)})
    figures = {}
    for edge in EDGES:
        out = job.output_edge(edge)
        span = {"until": line.fall_start} if edge == "rise" else {"after": line.fall_start}
        figures[f"cell_{out}"] = delay(raw, "in", "out", edge, *input_swing, fraction=limits.input[edge],
                                       far_swing=output_swing, far_edge=out, far_fraction=limits.output[out],
                                       **span)
        figures[f"{out}_transition"] = slew(raw, "out", out, *output_swing,
                                            thresholds=(limits.lower[out], limits.upper[out]), **span)
    return figures


def needs_operating_point(cell) -> bool:
    return cell == GPIO


def run_arc(job) -> dict:
    started = time.perf_counter()
    raw = _run(job)
    figures = measure_arc(raw, job)
    derate = job.thresholds.derate
    result = {"figures": {}, "methods": {}}
    for kind in FIGURES:
        figure = figures[kind]
        value = figure.value / derate if kind.endswith("transition") else figure.value
        result["figures"][kind] = value
        result["methods"][kind] = figure.describe()
    result["seconds"] = time.perf_counter() - started
    return result


def start_cards(raw) -> str:
    """.nodeset cards of an operating point for the transient, which has no
    source node."""
    cards = [card for card in nodeset_text(raw).splitlines()
             if not card.lower().startswith(f".nodeset v({SOURCE_NODE})=")]
    return "\n".join(cards) + "\n"


def _run(job) -> Path:
    folder = Path(job.folder)
    prepare(folder)
    nodeset = None
    if needs_operating_point(job_cell(job)):
        operating_point = ngspice.run(job.deck(operating_point=True), folder, "op")
        (folder / "nodeset.spice").write_text(start_cards(operating_point))
        nodeset = "nodeset.spice"
    return ngspice.run(job.deck(nodeset=nodeset), folder, "arc", timeout=3600)


def job_cell(job) -> str:
    return job.arc.cell if isinstance(job, ArcJob) else job.pin.cell


# pin capacitance

@dataclass(frozen=True)
class PinJob:
    """One ngspice run that ramps a load pin up and down from a voltage source."""

    pin: LoadPin
    corner: Corner
    netlist: str
    cells: object
    thresholds: Thresholds
    folder: Path

    @property
    def name(self) -> str:
        return f"{self.pin.name} {self.corner.name} {self.netlist}"

    def timeline(self) -> Timeline:
        ramps = {edge: ramp_time(self.pin.slew, self.thresholds, edge) for edge in EDGES}
        settle = PIN_SETTLE[GPIO if self.pin.cell == GPIO else "hd"]
        return timeline(ramps, {edge: settle for edge in EDGES}, min(ramps.values()))

    def deck(self, nodeset=None, operating_point=False) -> str:
        pin = self.pin
        signals = {pin.pin: "in"}
        loads = []
        if pin.cell == GPIO:
            signals["PAD"] = "pad"
            loads.append(f"cpad pad 0 {PAD_LOAD:.12g}")
        card, open_loads = cell_card(pin.cell, self.cells.ports[pin.cell], signals, pin.mode, pin.ties)
        line = self.timeline()
        high = swing(pin.cell, pin.pin, self.corner)[1]
        tied = "".join(f", {name} tied to {net}" for name, net in pin.ties)
        description = f"* {pin.pin} ramps 0 to {high:g} V and back from source vin{tied}"
        return fill_deck(self.cells, self.corner, f"{pin.name} capacitance {self.corner.name} {self.netlist}",
                         description, line.source(high), [card] + loads + open_loads, ("v(in)", "i(vin)"), line,
                         nodeset=nodeset, operating_point=operating_point)


def charge(raw, start, end) -> tuple[float, float]:
    """Charge that source vin delivers into node in from start to end, in C,
    and the largest current over the last tenth of that span times the span,
    the charge still to come if it went on that long."""
    import numpy as np
    from scipy.integrate import trapezoid

    from fern.paths.waveform import read_traces

    time_axis, (current,) = read_traces(raw, ["i(vin)"])
    inside = (time_axis >= start) & (time_axis <= end)
    if np.count_nonzero(inside) < 2:
        raise ArcError(f"run folder {Path(raw).resolve().parent}: fewer than two samples of i(vin) from "
                       f"{start * 1e12:.4g} to {end * 1e12:.4g} ps")
    # ngspice counts a source's current into its positive node from outside, so charge delivered is minus that
    delivered = -float(trapezoid(current[inside], time_axis[inside]))
    tail = inside & (time_axis >= end - TAIL * (end - start))
    remaining = float(np.max(np.abs(current[tail]))) * (end - start) if np.any(tail) else math.inf
    return delivered, remaining


def measure_pin(raw, job) -> dict:
    """Capacitance in F over each edge, the charge over the swing; the current
    must have died down by the end of each edge's span."""
    line = job.timeline()
    low, high = swing(job.pin.cell, job.pin.pin, job.corner)
    found = {}
    for edge, sign in (("rise", 1.0), ("fall", -1.0)):
        start, end = line.spans()[edge]
        delivered, remaining = charge(raw, start, end)
        capacitance = sign * delivered / (high - low)
        if not (math.isfinite(capacitance) and capacitance > 0):
            raise ArcError(f"run folder {Path(raw).resolve().parent}: the {edge} edge of {job.pin.name} took "
                           f"{sign * delivered:.4g} C, which gives no capacitance")
        if not remaining <= HOLD * abs(delivered):
            raise ArcError(f"run folder {Path(raw).resolve().parent}: the current into {job.pin.name} has not died "
                           f"down by the end of the {edge} edge's span ({remaining:.3g} C still to come against "
                           f"{abs(delivered):.3g} C, allowed {100 * HOLD:g} %)")
        found[edge] = capacitance
    return found


def run_pin(job) -> dict:
    started = time.perf_counter()
    raw = _run(job)
    values = measure_pin(raw, job)
    return {"capacitance": values, "raw": str(raw), "seconds": time.perf_counter() - started}


def run_job(job) -> dict:
    """A job's result, or its error as one line, so that the pool finishes
    every other job."""
    from fern.common import error_text

    started = time.perf_counter()
    try:
        result = run_arc(job) if isinstance(job, ArcJob) else run_pin(job)
        result["error"] = None
        return result
    except Exception as error:
        return {"error": error_text(error), "seconds": time.perf_counter() - started}


# study

def netlist_cells(run_dir, corner, netlist):
    """The path cells of one corner from the plain or extracted netlists."""
    if netlist not in NETLISTS:
        raise ArcError(f"netlists {netlist!r} are not known, the netlists are {', '.join(NETLISTS)}")
    return kit_cells(run_dir, corner.name, corner.temp, DEFAULT_SUBSTITUTE, netlists=netlist)


def pin_capacitance(library, cell, pin) -> dict:
    """Liberty's rise and fall capacitance of a pin in F, or its capacitance
    for both where it gives no edge of its own."""
    pins = library.cells.get(cell)
    if pins is None or pin not in pins:
        raise ArcError(f"{library.path}: cell {cell} has no pin {pin}")
    found = pins[pin]
    values = {"rise": found.rise_capacitance, "fall": found.fall_capacitance}
    for edge, value in values.items():
        if value is None:
            values[edge] = found.capacitance
        if values[edge] is None or not (math.isfinite(values[edge]) and values[edge] > 0):
            raise ArcError(f"{library.path}: pin {cell}/{pin} has no {edge} capacitance above 0")
    return values


def output_capacitor(library, arc, load) -> float:
    """Capacitor on the output for a table load. An inout pin's tables count
    its own capacitance in the load (the gpiov2 PAD's first load is its pin
    capacitance plus 10 fF), and the netlist carries that capacitance, so it
    is taken off."""
    pin = library.cells[arc.cell][arc.pin]
    own = pin.capacitance if pin.direction == "inout" else 0.0
    if own is None or not (math.isfinite(own) and load - own > 0):
        raise ArcError(f"{library.path}: table load {load:g} F of {arc.name} less the pin's own {own!r} F leaves "
                       f"no capacitor")
    return load - own


@dataclass
class Setting:
    """What a corner's Liberty gives one arc: the arc, its tables and points."""

    arc: KitArc
    library: object
    liberty: object
    tables: dict
    points: tuple
    thresholds: Thresholds


def liberty_of(corner, kit="sky130A", pdk_root=None) -> dict:
    """The hd and gpiov2 Library of a corner, by cell, checked against its
    vdd and temperature."""
    from fern.timing.liberty import read_library
    from fern.timing.sta import corner_liberty

    hd_path, io_path = corner_liberty(corner.name, kit, pdk_root)
    hd_cells = sorted({arc.cell for arc in ARCS if arc.cell != GPIO} | {pin.cell for pin in PINS if pin.cell != GPIO})
    libraries = {GPIO: read_library(io_path, [GPIO])}
    hd = read_library(hd_path, hd_cells)
    libraries.update({cell: hd for cell in hd_cells})
    for library in {id(library): library for library in libraries.values()}.values():
        check_library(library, corner)
    return libraries


def settings(libraries) -> list[Setting]:
    found = []
    for arc in ARCS:
        library = libraries[arc.cell]
        liberty, tables = arc_tables(library, arc)
        points = table_points(tables[FIGURES[0]], arc.slew, arc.load)
        found.append(Setting(arc, library, liberty, tables, points, thresholds_of(library)))
    return found


def build_jobs(corners, netlists, runs, kit="sky130A", pdk_root=None) -> tuple[list, dict]:
    """Every run of the study, and per corner what its Liberty gave."""
    runs = Path(runs)
    jobs, context = [], {}
    for name in corners:
        corner = corner_values(name)
        if name not in PIVOT:
            raise ArcError(f"corner {name!r} has no pivot setting, the corners are {', '.join(PIVOT)}")
        libraries = liberty_of(corner, kit, pdk_root)
        found = settings(libraries)
        pins = {pin.name: pin_capacitance(libraries[pin.cell], pin.cell, pin.pin) for pin in PINS}
        context[name] = {"corner": corner, "settings": found, "pins": pins, "libraries": libraries}
        for netlist in netlists:
            base = runs / netlist / name
            cells = netlist_cells(base, corner, netlist)
            for setting in found:
                for point in setting.points:
                    expected = {kind: setting.tables[kind].lookup(point.slew, point.load) for kind in FIGURES}
                    folder = base / setting.arc.key / point.label.replace(" ", "_")
                    jobs.append(ArcJob(setting.arc, corner, netlist, point, cells, setting.thresholds,
                                       setting.liberty.timing_sense == "negative_unate",
                                       output_capacitor(setting.library, setting.arc, point.load), expected,
                                       folder))
            for pin in PINS:
                jobs.append(PinJob(pin, corner, netlist, cells, thresholds_of(libraries[pin.cell]),
                                   base / f"pin_{pin.key}"))
    return jobs, context


def run_jobs(jobs, workers, progress=None) -> list[dict]:
    """Results in the order of the jobs, the gpiov2's long runs started first."""
    from concurrent.futures import ProcessPoolExecutor, as_completed

    order = sorted(range(len(jobs)), key=lambda index: job_cell(jobs[index]) != GPIO)
    results = [None] * len(jobs)
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run_job, jobs[index]): index for index in order}
        for future in as_completed(futures):
            index = futures[future]
            results[index] = future.result()
            if progress is not None:
                outcome = "failed" if results[index]["error"] else "done"
                progress(f"{jobs[index].name}: {outcome} in {results[index]['seconds']:.1f} s")
    return results


def arc_records(jobs, results, context) -> list[dict]:
    records = []
    for job, result in zip(jobs, results):
        if not isinstance(job, ArcJob):
            continue
        setting = next(entry for entry in context[job.corner.name]["settings"] if entry.arc == job.arc)
        record = {"arc": job.arc.name, "corner": job.corner.name, "netlist": job.netlist, "point": job.point.label,
                  "slew": job.point.slew, "load": job.point.load, "capacitor": job.capacitor,
                  "when": when_text(setting.liberty.when), "sense": setting.liberty.timing_sense,
                  "seconds": result["seconds"], "error": result["error"], "figures": {}}
        if result["error"] is None:
            for kind in FIGURES:
                value = result["figures"][kind]
                record["figures"][kind] = {"liberty": job.expected[kind], "ngspice": value,
                                           "difference": value - job.expected[kind],
                                           "error": error_percent(value, job.expected[kind])}
        records.append(record)
    return records


def pin_records(jobs, results, context) -> list[dict]:
    records = []
    for job, result in zip(jobs, results):
        if not isinstance(job, PinJob):
            continue
        liberty = context[job.corner.name]["pins"][job.pin.name]
        record = {"pin": job.pin.name, "corner": job.corner.name, "netlist": job.netlist, "slew": job.pin.slew,
                  "seconds": result["seconds"], "error": result["error"], "edges": {}}
        if result["error"] is None:
            for edge in EDGES:
                value = result["capacitance"][edge]
                record["edges"][edge] = {"liberty": liberty[edge], "ngspice": value,
                                         "error": error_percent(value, liberty[edge])}
        records.append(record)
    return records


def point_text(record, kind) -> str:
    text = (f"{kind} at the {record['point']} point, {record['slew'] * 1e12:.4g} ps and "
            f"{record['load'] * 1e15:.4g} fF")
    difference = record["figures"].get(kind, {}).get("difference")
    return text if difference is None else f"{text}, {difference * 1e12:+.3g} ps"


def worst_errors(records) -> dict:
    """Worst error per (arc, corner, netlist) as (percent, where), or None
    where a run of the group failed."""
    groups = {}
    for record in records:
        groups.setdefault((record["arc"], record["corner"], record["netlist"]), []).append(record)
    found = {}
    for key, group in groups.items():
        if any(record["error"] for record in group):
            found[key] = None
            continue
        found[key] = worst_of((record["figures"][kind]["error"], point_text(record, kind))
                              for record in group for kind in FIGURES)
    return found


def failed_rows(arc_records, pin_records) -> list[str]:
    """Pending rows of the runs that gave no figure, so that each stands on
    the list by name with what stopped it."""
    rows = []
    for record in arc_records + pin_records:
        if record["error"] is None:
            continue
        if "pin" in record:
            key = f"miss:pin:{record['pin']}/{record['corner']}/{record['netlist']}"
        else:
            key = f"miss:arc:{record['arc']}/{record['corner']}/{record['netlist']}/{record['point'].replace(' ', '_')}"
        rows.append(f"{key}  the study's run on the {record['netlist']} netlists at {record['corner']} gave no "
                    f"figure: {' '.join(str(record['error']).split())}")
    return rows


def miss_rows(worst, corners, netlists) -> list[str]:
    rows = []
    if "extracted" not in netlists:
        return rows
    for arc in ARCS:
        for corner in corners:
            extracted = worst.get((arc.name, corner, "extracted"))
            if extracted is None:
                continue
            if "plain" not in netlists:
                plain = "the plain netlists were not run"
            else:
                plain = worst.get((arc.name, corner, "plain")) or "a run on the plain netlists failed"
            row = miss_row(arc.name, corner, plain, extracted)
            if row:
                rows.append(row)
    return rows


# report

def when_text(when) -> str:
    return " ".join(when.split()) if when else "none"


def _ps(value) -> str:
    return f"{value * 1e12:.4g}"


def _ff(value) -> str:
    return f"{value * 1e15:.5g}"


def _error(value) -> str:
    return f"{value:+.1f}"


def _times(records) -> str:
    seconds = [record["seconds"] for record in records]
    return f"{min(seconds):.0f} to {max(seconds):.0f}" if len(seconds) > 1 else f"{seconds[0]:.0f}"


def report_lines(command, commit, corners, netlists, context, arcs, pins, worst, misses, wall) -> list[str]:
    from fern.markdown import table

    skipped = [netlist for netlist in NETLISTS if netlist not in netlists]
    failed = [record for record in arcs + pins if record["error"]]
    lines = ["# Kit cell arcs against the kit's Liberty", ""]
    lines += [f"Each timing arc that FERN's cell paths pass through is simulated alone in ngspice and compared "
              f"with its own table in the kit's Liberty, at three points of the table, and each pin that a path "
              f"loads its line with is compared with the Liberty pin capacitance. Made by `{command}` at commit "
              f"{commit}, in {wall:.0f} s of wall time with one ngspice thread per run. Corners "
              f"{', '.join(corners)} were run on the {' and '.join(netlists)} netlists."
              + (f" The {' and '.join(skipped)} netlists were not run." if skipped else ""), ""]

    rows = []
    for name in corners:
        corner = context[name]["corner"]
        libraries = context[name]["libraries"]
        hd = next(library for cell, library in libraries.items() if cell != GPIO)
        rows.append((name, f"{corner.vdd:g}", f"{corner.vddio:g}", f"{corner.temp:g}", Path(hd.path).name,
                     Path(libraries[GPIO].path).name))
    lines += table(("corner", "vdd (V)", "vddio (V)", "temp (C)", "hd Liberty", "gpiov2 Liberty"), rows) + [""]

    thresholds = {}
    for name in corners:
        for setting in context[name]["settings"]:
            thresholds.setdefault(setting.thresholds.text(), set()).add(Path(setting.library.path).name)
    lines += ["## Method", ""]
    lines += ["The input is driven by a voltage source with a straight ramp, because the kit's Liberty names no "
              "driver waveform. Its 0 to 100 % time is the table's input transition times "
              "slew_derate_from_library over the span between the lower and upper slew thresholds, so that the "
              "ramp's threshold-to-threshold time divided by the derating is the table's slew. One run holds a "
              "rising and then a falling input edge. The output is loaded by a capacitor of the table's load. "
              "The gpiov2 PAD's tables count the pin's own capacitance in the load (their first load is the "
              "Liberty PAD capacitance plus 10 fF) while its netlist carries that capacitance itself, so PAD "
              "is loaded by the table load less the Liberty PAD capacitance of the corner.", ""]
    lines += ["Thresholds are read from each Liberty file and apply to the swing of each pin's own supply "
              "(PAD on vddio, every other pin on vccd):", ""]
    lines += [f"- {text} ({', '.join(sorted(names))})" for text, names in thresholds.items()] + [""]
    lines += [f"Transitions are the output's lower-to-upper threshold time divided by the derating. Crossings "
              f"use linear interpolation between the raw samples. Each edge is given its ramp and then "
              f"{SETTLE_FACTOR:g} times the table's delay and transition plus {SETTLE_FLOOR * 1e12:g} ps, and "
              f"the input and output must hold their levels within {100 * HOLD:g} % of the swing before the "
              f"first edge and over the last tenth of each edge's span, or the run fails. The maximum step is "
              f"the shorter of {MAX_STEP * 1e12:g} ps and a {STEPS_PER_EDGE}th of the shortest expected output "
              f"transition. The gpiov2 runs find the operating point first at KLU's pivot threshold 1e-3, with "
              f"the source behind {SOURCE_OHMS:g} ohm (at ff the operating point with the source right on OUT "
              f"was not found), and the transient starts Newton there with the source on the pin, as the cell "
              f"paths do. Every deck pivots as the cell paths do at its corner (0.1 at tt and ss, 1e-3 at ff). "
              f"The gpiov2's pins are tied as on the paths "
              f"(input mode DM 001, INP_DIS 0, OE_N 1, OUT 0; output mode DM 110, INP_DIS 1, OE_N 0; ENABLE_H, "
              f"ENABLE_INP_H, HLD_H_N and ENABLE_VDDIO high, IB_MODE_SEL, VTRIP_SEL, SLOW, HLD_OVR, the analog "
              f"controls, ENABLE_VDDA_H and ENABLE_VSWITCH_H low), its ESD substitute is "
              f"`{DEFAULT_SUBSTITUTE}`, and each analog bus leaks {AMUX_LEAK / 1e6:g} Mohm to ground.", ""]
    lines += ["Each arc's table is the one whose `when` holds for those pin states. Its points are the "
              "between point, near where the paths operate the arc, and the grid points at the corners of "
              "the table cell that holds it. The between point is the same at every corner, and the grid "
              "points are taken from each corner's own table.", ""]
    rows = []
    for arc in ARCS:
        setting = next(entry for entry in context[corners[0]]["settings"] if entry.arc == arc)
        rows.append((arc.name, when_text(setting.liberty.when), setting.liberty.timing_sense,
                     f"{arc.slew * 1e12:g}", f"{arc.load * 1e15:g}", PLACES[arc.name]))
    lines += table(("arc", "Liberty when", "sense", "between slew (ps)", "between load (fF)", "where the paths operate"),
                   rows) + [""]
    rows = []
    for name in corners:
        for setting in context[name]["settings"]:
            low, _, high = setting.points
            rows.append((setting.arc.name, name, f"{_ps(low.slew)}, {_ff(low.load)}",
                         f"{_ps(high.slew)}, {_ff(high.load)}"))
    lines += table(("arc", "corner", "lower grid (ps, fF)", "upper grid (ps, fF)"), rows) + [""]

    lines += ["## Arcs", "",
              "Figures in ps, load the table's total output load, error ngspice less Liberty in percent of "
              "Liberty. For PAD the capacitor placed is given in parentheses. Where Liberty's delay is only a "
              "few ps, as when a slow input ramp and a fast output cross their 50 % points at nearly the same "
              "time, a small difference is a large percentage, so the difference is also given in ps.", ""]
    for arc in ARCS:
        lines += [f"### {arc.name}", ""]
        rows = []
        for record in (entry for entry in arcs if entry["arc"] == arc.name):
            load = _ff(record["load"])
            if not math.isclose(record["capacitor"], record["load"]):
                load += f" ({_ff(record['capacitor'])})"
            if record["error"]:
                rows.append((record["corner"], record["netlist"], record["point"], _ps(record["slew"]), load,
                             "run failed", "", "", "", ""))
                continue
            for kind in FIGURES:
                entry = record["figures"][kind]
                rows.append((record["corner"], record["netlist"], record["point"], _ps(record["slew"]), load, kind,
                             _ps(entry["liberty"]), _ps(entry["ngspice"]), f"{entry['difference'] * 1e12:+.3g}",
                             _error(entry["error"])))
        lines += table(("corner", "netlists", "point", "slew (ps)", "load (fF)", "figure", "Liberty", "ngspice",
                        "difference", "error (%)"), rows) + [""]

    lines += ["## Worst error", "", "The figure of each arc, corner and netlist set that lies furthest from its "
              "Liberty value, over the three points and four figures.", ""]
    rows = []
    for (arc, corner, netlist), found in worst.items():
        rows.append((arc, corner, netlist, "runs failed" if found is None else _error(found[0]),
                     "" if found is None else found[1]))
    lines += table(("arc", "corner", "netlists", "worst error (%)", "where"), rows) + [""]

    lines += ["## Pending rows", ""]
    if "extracted" not in netlists:
        lines += [f"An arc is listed when its extracted netlist misses one of its figures by more than "
                  f"{100 * MISS_SHARE:g} %. The extracted netlists were not run, so no arc is decided.", ""]
    elif misses:
        lines += [f"Arcs whose extracted netlist misses one of its figures by more than {100 * MISS_SHARE:g} %, "
                  f"as rows of the pending list (the cell without its library prefix):", "", "```"]
        lines += misses + ["```", ""]
    else:
        lines += [f"No arc's extracted netlist misses one of its figures by more than {100 * MISS_SHARE:g} %.", ""]

    lines += ["## Pin capacitance", "",
              f"Each pin is ramped up and down by a voltage source at the slew given, the other pins tied as on "
              f"the path, and its capacitance is the charge that the source delivers over an edge's span divided "
              f"by the swing. The hd cells' outputs carry {OUT_LOAD * 1e15:g} fF, the gpiov2 PAD "
              f"{PAD_LOAD * 1e12:g} pF, and dfxtp_1's clock is held low. Each span is the ramp and "
              f"{PIN_SETTLE['hd'] * 1e9:g} ns (hd) or {PIN_SETTLE[GPIO] * 1e9:g} ns (gpiov2), and the current "
              f"over its last tenth, kept up over the whole span, must add under {100 * HOLD:g} % to the charge. "
              f"Liberty's figure is the pin's rise_capacitance or fall_capacitance, or its capacitance where it "
              f"gives no edge of its own.", ""]
    rows = []
    for record in pins:
        if record["error"]:
            rows.append((record["pin"], record["corner"], record["netlist"], _ps(record["slew"]), "run failed", "",
                         "", ""))
            continue
        for edge in EDGES:
            entry = record["edges"][edge]
            rows.append((record["pin"], record["corner"], record["netlist"], _ps(record["slew"]), edge,
                         _ff(entry["liberty"]), _ff(entry["ngspice"]), _error(entry["error"])))
    lines += table(("pin", "corner", "netlists", "slew (ps)", "edge", "Liberty (fF)", "ngspice (fF)", "error (%)"),
                   rows) + [""]

    lines += ["## Run times", "", "Seconds per run on one core, the operating point included, from the smallest to "
              "the largest of the runs in each row.", ""]
    rows = []
    groups = {}
    for record in arcs:
        groups.setdefault((record["arc"], record["corner"], record["netlist"]), []).append(record)
    for record in pins:
        groups.setdefault((f"{record['pin']} capacitance", record["corner"], record["netlist"]), []).append(record)
    for (name, corner, netlist), group in groups.items():
        rows.append((name, corner, netlist, len(group), _times(group)))
    lines += table(("runs", "corner", "netlists", "count", "seconds"), rows) + [""]

    if failed:
        lines += ["## Failed runs", ""]
        lines += [f"- {record.get('arc') or record.get('pin')} {record['corner']} {record['netlist']} "
                  f"{record.get('point', 'capacitance')}: {record['error']}" for record in failed] + [""]

    lines += ["## Not run", ""]
    not_run = [f"Corners other than {', '.join(corners)}."]
    if skipped:
        not_run.append(f"The {' and '.join(skipped)} netlists.")
    not_run += ["Arcs of other pins and cells, and the gpiov2's other modes and `when` states.",
                "Constraint, power and three-state tables.",
                "The capacitance of PAD itself in the netlists, which the PAD loads above take to be Liberty's."]
    lines += [f"- {text}" for text in not_run] + [""]
    return lines


PLACES = {
    f"{GPIO_NAME}/PAD_IN": "PAD at a 1 ns ramp (600 ps from 20 to 80 %), IN into a line of 5 to 200 fF",
    f"{GPIO_NAME}/OUT_PAD": "OUT from buf_16 through a line, PAD into 5 pF and its own capacitance",
    "clkbuf_8/A_X": "A from the gpiov2's IN through a line, X into 5 fF",
    "inv_4/A_Y": "A from the gpiov2's IN through a line, Y into 5 fF",
    "buf_16/A_X": "A at about 60 ps, X into a line of 20 to 200 fF and the gpiov2's OUT",
}


def json_record(command, commit, corners, netlists, arcs, pins, worst, misses) -> dict:
    return {"command": command, "commit": commit, "corners": list(corners), "netlists": list(netlists),
            "units": {"time": "s", "capacitance": "F", "error": "percent"},
            "arcs": arcs,
            "pins": pins,
            "worst": [{"arc": arc, "corner": corner, "netlist": netlist,
                       "error": None if found is None else found[0], "where": None if found is None else found[1]}
                      for (arc, corner, netlist), found in worst.items()],
            "misses": misses}


def study(corners, netlists, out, runs, workers, command, progress=print, kit="sky130A", pdk_root=None) -> int:
    from fern.provenance import fern_commit

    started = time.perf_counter()
    jobs, context = build_jobs(corners, netlists, runs, kit, pdk_root)
    if progress is not None:
        progress(f"{len(jobs)} runs on {workers} workers")
    results = run_jobs(jobs, workers, progress)
    arcs = arc_records(jobs, results, context)
    pins = pin_records(jobs, results, context)
    worst = worst_errors(arcs)
    misses = miss_rows(worst, corners, netlists)
    commit = fern_commit()
    wall = time.perf_counter() - started
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(report_lines(command, commit, corners, netlists, context, arcs, pins, worst, misses,
                                          wall)))
    out.with_suffix(".json").write_text(json.dumps(json_record(command, commit, corners, netlists, arcs, pins,
                                                               worst, misses), indent=1) + "\n")
    failed = [(job, result) for job, result in zip(jobs, results) if result["error"]]
    if failed:
        job, result = failed[0]
        raise ArcError(f"{len(failed)} of {len(jobs)} runs failed, {out} lists them; the first, {job.name}: "
                       f"{result['error']}")
    return len(jobs)


def names(text, allowed, what) -> tuple:
    chosen = tuple(part.strip() for part in text.split(","))
    for name in chosen:
        if name not in allowed:
            raise ArcError(f"{what} {name!r} is not one of {', '.join(allowed)}")
    if len(set(chosen)) != len(chosen):
        raise ArcError(f"{what}s {text!r} name one twice")
    return tuple(name for name in allowed if name in chosen)


def workers_of(text) -> int:
    try:
        count = int(text)
    except ValueError:
        count = 0
    if count < 1:
        raise ArcError(f"--workers {text!r} must be a whole number of 1 or more")
    return count


def main(argv=None) -> int:
    from fern.common import error_text, single_thread_blas

    single_thread_blas()
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--netlists", default=",".join(NETLISTS))
    parser.add_argument("--out", default="reports/cell_arcs.md")
    parser.add_argument("--runs", default="build/cell_arcs")
    parser.add_argument("--workers", default="4")
    args = parser.parse_args(argv)
    try:
        corners = names(args.corners, CORNERS, "corner")
        netlists = names(args.netlists, NETLISTS, "netlist")
        workers = workers_of(args.workers)
        if not args.out.endswith(".md"):
            raise ArcError(f"--out {args.out!r} must name a .md file, the .json beside it takes the same figures")
        study(corners, netlists, args.out, args.runs, workers, " ".join([COMMAND] + argv))
    except Exception as error:
        print(f"{COMMAND}: {error_text(error)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
