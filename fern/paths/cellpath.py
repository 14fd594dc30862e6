import math
import os
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from fern import ngspice
from fern.parasitics.spef import (GPIO, GPIO_MODES, GPIO_SUPPLY_PINS, GPIO_TIES, HD_SUPPLY_PINS, PATH_KINDS,
                                  path_kind)
from fern.paths.cells import instance, prepare
from fern.paths.transient import line_pins, named, write_simulated
from fern.paths.waveform import EDGES
from fern.provenance import project_file

DECK = project_file("decks/cell_path.sp")
LIMITS = project_file("signoff/fern.limits.toml")

FORMS = ("rc", "window", "full")


@dataclass(frozen=True)
class Stimulus:
    """A straight ramp of the path's source from 0 to its supply and back."""

    ramp: float
    rise_start: float
    fall_start: float
    stop: float


# PAD takes a 1 ns ramp and buf_16 A 100 ps at every corner
STIMULUS = {"input": Stimulus(1e-9, 0.2e-9, 3.0e-9, 5.5e-9),
            "output": Stimulus(0.1e-9, 0.2e-9, 6.0e-9, 12e-9)}
# ss needs longer halves, because on m4_long sig0 every input-path node came within HOLD of its
# rail 1.9 ns after the start of PAD's edge at tt and 2.4 ns at ss, and PAD 4.5 and 6.2 ns after
# the start of A's edge
TIMELINES = {"tt": STIMULUS, "ff": STIMULUS,
             "ss": {"input": Stimulus(1e-9, 0.2e-9, 3.5e-9, 7.0e-9),
                    "output": Stimulus(0.1e-9, 0.2e-9, 8.0e-9, 16e-9)}}
# the gpiov2 extracted from layout is slower: on m4_long sig0 every input-path node came within
# HOLD of its rail 2.55 ns after the start of PAD's edge at tt, 3.29 ns at ss and 1.90 ns at ff,
# and PAD 6.50, 9.13 and 4.13 ns after the start of A's edge
EXTRACTED = {"input": Stimulus(1e-9, 0.2e-9, 3.5e-9, 7.0e-9), "output": Stimulus(0.1e-9, 0.2e-9, 8.0e-9, 16e-9)}
EXTRACTED_TIMELINES = {"tt": EXTRACTED, "ff": EXTRACTED,
                       "ss": {"input": Stimulus(1e-9, 0.2e-9, 4.5e-9, 9.0e-9),
                              "output": Stimulus(0.1e-9, 0.2e-9, 11e-9, 22e-9)}}
NETLIST_TIMELINES = {"plain": TIMELINES, "extracted": EXTRACTED_TIMELINES}
MAX_STEP = 10e-12
OUT_LOAD = 5e-15
PAD_LOAD = 5e-12
# the analog buses need a DC path
AMUX_LEAK = 1e6
# KLU's pivot threshold of the transient per corner, and of the operating point at every corner
PIVOT = {"tt": 0.1, "ss": 0.1, "ff": 1e-3}
# the output paths at ff pivot at 0.1, because at 1e-3 the windowed model of m4_long sig0 out_pad on the
# plain gpiov2 stopped on a time step too small at 2.0 ns, in the gpiov2's control logic
OUTPUT_PIVOT = {"ff": 0.1}
OPERATING_POINT = "option pivrel=1e-3\nop\nwrite op.raw all"

# the slew thresholds of the hd and gpiov2 Liberty files
SLEW = (0.2, 0.8)
# f_sig = 0.35 / t_r with the 10 to 90 % time at the driver pin
KNEE = 0.35
KNEE_SLEW = (0.1, 0.9)
HOLD = 0.02

SUPPLY_VALUES = {"vccd": "vdd", "vddio": "vddio", "vdda": "vddio", "vssd": None, "vssio": None, "vssa": None}


@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    vddio: float
    temp: float


def corner_values(name, limits=LIMITS) -> Corner:
    """Supplies and temperature of a corner of the signoff limits file."""
    with open(limits, "rb") as handle:
        corners = {entry.get("name"): entry for entry in tomllib.load(handle).get("corner", [])}
    if name not in corners:
        raise ValueError(f"corner {name!r} is not in {limits}, its corners are {', '.join(map(str, corners))}")
    entry = corners[name]
    try:
        values = (float(entry["vdd"]), float(entry["params"]["vddio"]), float(entry["temp"]))
    except (KeyError, TypeError, ValueError):
        values = ()
    if len(values) != 3 or not all(map(math.isfinite, values)):
        raise ValueError(f"{limits}: corner {name} needs vdd, temp and params.vddio as finite numbers")
    return Corner(name, *values)


def signoff_corner() -> Corner:
    """The corner that signoff runs a bench at, from its environment."""
    values = {}
    for key in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VDDIO", "SIGNOFF_TEMP"):
        if not os.environ.get(key):
            raise ValueError(f"{key} is not set, so this must run under signoff")
        values[key] = os.environ[key]
    try:
        numbers = [float(values[key]) for key in ("SIGNOFF_VDD", "SIGNOFF_VDDIO", "SIGNOFF_TEMP")]
    except ValueError:
        numbers = []
    if len(numbers) != 3 or not all(map(math.isfinite, numbers)):
        raise ValueError(f"signoff gave a supply or temperature that is not a finite number: {values}")
    return Corner(values["SIGNOFF_CORNER"], *numbers)


@dataclass(frozen=True)
class Roles:
    """Swing and edge sense of each measured node of a path kind."""

    source: tuple
    output: tuple
    output_node: str
    inverting: bool


def timeline(kind, corner, netlists="plain") -> Stimulus:
    kind = path_kind(kind)
    if netlists not in NETLIST_TIMELINES:
        raise ValueError(f"cell netlists {netlists!r} have no timelines, they are {' or '.join(NETLIST_TIMELINES)}")
    timelines = NETLIST_TIMELINES[netlists]
    if corner.name not in timelines or corner.name not in PIVOT:
        raise ValueError(f"corner {corner.name!r} has no cell-path timeline, the corners with one are "
                         f"{', '.join(name for name in timelines if name in PIVOT)}")
    return timelines[corner.name][kind.mode]


def roles(kind, corner) -> Roles:
    kind = path_kind(kind)
    core, pad = (0.0, corner.vdd), (0.0, corner.vddio)
    if kind.mode == "output":
        return Roles(core, pad, "out", False)
    if kind.clock:
        # the flip-flop's clock is held, so the whole path ends at its D pin
        return Roles(pad, core, "far", False)
    return Roles(pad, core, "out", kind.name == "in_inv")


def gpio_connections(mode, signals) -> dict:
    connections = {**GPIO_SUPPLY_PINS, **GPIO_TIES}
    for pin, net in GPIO_MODES[mode].items():
        if isinstance(net, tuple):
            connections.update({f"{pin}[{len(net) - 1 - bit}]": value for bit, value in enumerate(net)})
        else:
            connections[pin] = net
    connections.update(signals)
    return connections


def instances(kind, ports) -> tuple[list[str], list[str]]:
    """Driver and load cards of a path kind, and the loads on its open pins.
    The line runs from node near (the driver pin) to node far (the load pin)."""
    kind = path_kind(kind)
    cards, loads = [], []
    for role, cell, signals in (("driver", kind.driver, {kind.source[0]: "src", kind.driver_pin: "near"}),
                                ("load", kind.load, {kind.load_pin: "far", kind.sink[0]: "out"})):
        if cell == GPIO:
            connections = gpio_connections(kind.mode, signals)
            for port in ports[cell]:
                if port not in connections:
                    connections[port] = f"{role}_{port.lower().replace('[', '_').replace(']', '')}"
                    if port.startswith("AMUXBUS"):
                        loads.append(f"r{connections[port]} {connections[port]} 0 {AMUX_LEAK:g}")
        else:
            connections = {**HD_SUPPLY_PINS, **signals}
            if kind.clock and role == "load":
                connections[kind.clock] = "vssd"
        cards.append(instance(role, cell, ports[cell], connections))
    load = PAD_LOAD if kind.mode == "output" else OUT_LOAD
    loads.append(f"cout out 0 {load:.12g}")
    return cards, loads


def supplies(corner) -> list[str]:
    values = {"vdd": corner.vdd, "vddio": corner.vddio}
    return [f"v{node} {node} 0 {values[value] if value else 0:g}" for node, value in SUPPLY_VALUES.items()]


def nodeset_text(raw) -> str:
    """.nodeset cards from the operating point of a path run, for every node
    outside the line model and outside the devices."""
    from fern.ngspice import read_raw

    cards = []
    operating_point = read_raw(raw)
    for name in operating_point.get_trace_names():
        if not (name.lower().startswith("v(") and name.endswith(")")):
            continue
        node = name[2:-1]
        if "#" in node or node.lower().startswith("xline."):
            continue
        value = float(operating_point.get_trace(name).get_wave()[0])
        if not math.isfinite(value):
            raise ValueError(f"{raw}: node {node} has no finite operating point ({value!r} V)")
        cards.append(f".nodeset v({node})={value:.9g}")
    if not cards:
        raise ValueError(f"{raw}: no node voltage in the operating point")
    return "\n".join(cards) + "\n"


def path_deck(case, line, kind, cells, model_file, subckt, nets, corner, raw="path.raw", title="",
              nodeset=None, operating_point=False) -> str:
    """Deck of one path run, the transient or with operating_point only the
    operating point (written to op.raw). nodeset, a file of .nodeset cards,
    is where Newton starts."""
    kind = path_kind(kind)
    if cells.corner != corner.name:
        raise ValueError(f"the cells' models are of corner {cells.corner} and the supplies of corner "
                         f"{corner.name}, both must be one corner")
    stimulus = timeline(kind.name, corner, cells.netlists)
    pins, terminations = line_pins(case, line, nets)
    cards, loads = instances(kind.name, cells.ports)
    high = roles(kind.name, corner).source[1]
    pivot = OUTPUT_PIVOT.get(corner.name, PIVOT[corner.name]) if kind.mode == "output" else PIVOT[corner.name]
    analysis = OPERATING_POINT
    if not operating_point:
        analysis = (f"tran {MAX_STEP:.12g} {stimulus.stop:.12g} 0 {MAX_STEP:.12g}\n"
                    f"write {raw} v(src) v(near) v(far) v(out)")
    return ngspice.fill(DECK, title=title or f"{case.name} {line} {kind.name}", driver=kind.driver, line=line,
                        case=case.name, load=kind.load, models=cells.models, cells=cells.path, model=model_file,
                        supplies="\n".join(supplies(corner)), source_high=f"{high:g}",
                        rise_start=f"{stimulus.rise_start:.12g}",
                        rise_end=f"{stimulus.rise_start + stimulus.ramp:.12g}",
                        fall_start=f"{stimulus.fall_start:.12g}", fall_end=f"{stimulus.fall_start + stimulus.ramp:.12g}",
                        instances="\n".join(cards + [f"xline {pins} {subckt}"]), terminations="\n".join(terminations),
                        loads="\n".join(loads), nodeset=f'.include "{nodeset}"' if nodeset else "",
                        pivot=f"{pivot:g}", analysis=analysis)


def measure(raw, kind, corner, netlists="plain") -> dict:
    """Figures of both edges of one path run, named by the source's edge.
    Every node must hold its level before the falling edge and at the end."""
    from fern.paths.waveform import delay, holds, slew

    kind = path_kind(kind)
    stimulus = timeline(kind.name, corner, netlists)
    sense = roles(kind.name, corner)
    core = (0.0, corner.vdd)
    swings = {"src": sense.source, "near": core, "far": core, sense.output_node: sense.output}
    for edge, start, end in (("rise", stimulus.rise_start, stimulus.fall_start),
                             ("fall", stimulus.fall_start, stimulus.stop)):
        settle = end - 0.1 * (end - start)
        for node, (low, high) in swings.items():
            output_low = (edge == "rise") == (sense.inverting and node == sense.output_node)
            holds(raw, node, low if output_low else high, low, high, settle, end, HOLD)

    # the span that the hd Liberty and the SPEF time starts at the gpiov2 IN pin or at buf_16 A
    start, start_swing = ("src", sense.source) if kind.mode == "output" else ("near", core)
    figures = {}
    for edge, span in (("rise", {"until": stimulus.fall_start}), ("fall", {"after": stimulus.fall_start})):
        output_edge = ("fall" if edge == "rise" else "rise") if sense.inverting else edge
        span_end = ("far", core, edge) if kind.mode == "output" else (sense.output_node, sense.output, output_edge)
        figures[edge] = {
            "load_delay": delay(raw, "src", "far", edge, *sense.source, far_swing=core, **span),
            "load_slew": slew(raw, "far", edge, *core, thresholds=SLEW, **span),
            "net_delay": delay(raw, "near", "far", edge, *core, **span),
            "driver_slew": slew(raw, "near", edge, *core, thresholds=KNEE_SLEW, **span),
            "total_delay": delay(raw, "src", sense.output_node, edge, *sense.source, far_swing=sense.output,
                                 far_edge=output_edge, **span),
            "total_slew": slew(raw, sense.output_node, output_edge, *sense.output, thresholds=SLEW, **span),
            "near_slew": slew(raw, "near", edge, *core, thresholds=SLEW, **span),
            "span_delay": delay(raw, start, span_end[0], edge, *start_swing, far_swing=span_end[1],
                                far_edge=span_end[2], **span),
        }
    return figures


@dataclass
class PathRun:
    """Figures of one path kind through one line, per model form and edge."""

    case: str
    line: str
    kind: str
    corner: str
    cells: str
    f_sig: float = 0.0
    netlists: str = "plain"
    figures: dict = field(default_factory=dict)
    seconds: dict = field(default_factory=dict)

    @property
    def name(self) -> str:
        return f"{self.case} {self.line} {self.kind}"

    def value(self, form, edge, figure) -> float:
        return self.figures[form][edge][figure].value


def run_path(case, stack, line, kind, run_dir, extraction, mesh, cells, corner, forms=("rc", "window"), wef=None,
             level=None, progress=None, memo=None) -> PathRun:
    """RC limit first, for the driver pin's rise and fall times and so f_sig,
    then the windowed and full models extracted at f_sig, each between the
    path's cells. progress, when given, takes a line after each model;
    memo, a folder, keeps ngspice's runs for the same decks and files."""
    from fern.parasitics.capacitance import rc_limit
    from fern.peec import full_model
    from fern.window import window_model

    unknown = [form for form in forms if form not in FORMS]
    if unknown or "rc" not in forms:
        raise ValueError(f"model forms {', '.join(forms)}: each must be one of {', '.join(FORMS)}, and rc, "
                         f"which gives f_sig, must be among them")
    kind = path_kind(kind).name
    run_dir = Path(run_dir)
    result = PathRun(case.name, line, kind, corner.name, cells.source, netlists=cells.netlists)

    def deck(form, subckt, model, **options):
        return path_deck(case, line, kind, cells, f"{subckt}.sp", subckt, model.nets, corner,
                         title=f"{case.name} {line} {kind}, {form} model, corner {corner.name}", **options)

    # the gpiov2's operating point is hard to find, so it is found once with the
    # RC limit, and every model starts Newton there, as they share its DC network
    start = None

    def simulate(form, model):
        nonlocal start
        folder = run_dir / form
        prepare(folder)
        subckt = write_simulated(model, form, folder)
        if start is None:
            start = nodeset_text(ngspice.run(deck(form, subckt, model, operating_point=True), folder, "op",
                                             memo=memo))
        (folder / "nodeset.spice").write_text(start)
        started = time.perf_counter()
        raw = ngspice.run(deck(form, subckt, model, nodeset="nodeset.spice"), folder, "path", timeout=3600,
                          memo=memo)
        result.seconds[form] = time.perf_counter() - started
        result.figures[form] = named(measure(raw, kind, corner, cells.netlists), form)

    def done(stage, started):
        if progress is not None:
            progress(f"{result.name}: {stage} in {time.perf_counter() - started:.1f} s")

    started = time.perf_counter()
    limit = rc_limit(case, stack, mesh.segments, extraction)
    simulate("rc", limit)
    slews = [result.value("rc", edge, "driver_slew") for edge in EDGES]
    if not all(math.isfinite(value) and value > 0 for value in slews):
        raise ValueError(f"run folder {run_dir / 'rc'}: the driver pin's 10 to 90 % times "
                         f"{', '.join(map(repr, slews))} s give no f_sig")
    result.f_sig = KNEE / min(slews)
    done("RC limit", started)

    if "window" in forms:
        started = time.perf_counter()
        window = window_model(case, stack, result.f_sig, wef=wef, level=level, mesh=mesh)
        window.capacitance = limit.capacitance
        simulate("window", window)
        done("windowed", started)
    if "full" in forms:
        started = time.perf_counter()
        full = full_model(case, stack, [result.f_sig], mesh=mesh)[0]
        full.capacitance = limit.capacitance
        simulate("full", full)
        done("full", started)
    return result


def signal_lines(case) -> list[str]:
    return [line.net for line in case.lines if line.kind == "signal"]


KINDS = tuple(PATH_KINDS)


# playback of the windowed model against the full one
LOAD_SHARE = 0.05
LOAD_FLOOR = 2e-12
TOTAL_SHARE = 0.10
LOAD_FIGURES = ("load_delay", "load_slew")
TOTAL_FIGURES = ("total_delay",)


@dataclass(frozen=True)
class Difference:
    """Windowed against full for one figure of one path and edge, with the
    difference as a share of its bound."""

    path: str
    edge: str
    figure: str
    full: float
    window: float
    bound: float

    @property
    def share(self) -> float:
        return abs(self.window - self.full) / self.bound


def load_bound(full) -> float:
    """The larger of 5 % of the full model's figure and 2 ps."""
    return max(LOAD_SHARE * abs(full), LOAD_FLOOR)


def total_bound(full) -> float:
    return TOTAL_SHARE * abs(full)


def differences(runs, figures, bound) -> list[Difference]:
    found = []
    for run in runs:
        for form in ("full", "window"):
            if form not in run.figures:
                raise ValueError(f"path {run.name} has no {form} model run, so it cannot be played back")
        for edge in EDGES:
            for figure in figures:
                full = run.value("full", edge, figure)
                limit = bound(full)
                if not (math.isfinite(limit) and limit > 0):
                    raise ValueError(f"path {run.name} {edge} {figure}: the full model's {full!r} s gives no bound")
                found.append(Difference(run.name, edge, figure, full, run.value("window", edge, figure), limit))
    return found


def worst(found) -> Difference:
    """The difference with the largest share of its bound, the first of equal ones."""
    if not found:
        raise ValueError("no path was judged, so there is no worst difference")
    return max(found, key=lambda difference: difference.share)
