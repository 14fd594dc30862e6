import math
import re
import time
from dataclasses import dataclass, field, replace
from pathlib import Path

from fern import ngspice
from fern.provenance import project_file

DECK = project_file("decks/tran_line.sp")

DRIVER_OHMS = 200.0
LOAD_FARADS = 5e-15
SWING = 1.8
RAMP = 50e-12
START = 10e-12
MAX_STEP = 0.1e-12
SETTLING = 0.01

# stop time in Elmore delays of the line after the ramp; the settling check
# on the waveform decides whether it was long enough. The RC limit runs
# longer, because the first moment of its step response is taken over the run.
STOP_ELMORES = 6.0
RC_STOP_ELMORES = 12.0

# f_sig = 0.35 / t_r, the knee frequency of a rising edge
KNEE = 0.35

BOUND_SHARE = 0.05
BOUND_FLOOR = 2e-12


# the netlist form that a transient simulates for each model: the windowed
# model's chain form puts a node and a branch current on every E term, so its
# transients run the K-element form of the same R and K
SIMULATED = {"rc": "rc", "full": "full", "window": "window_k"}


def write_simulated(model, form, folder) -> str:
    """Write the netlist that a transient of the model simulates into folder,
    and give its subcircuit name."""
    from fern.netlist import check_written_windowed, subckt_name, write_full, write_kelement, write_rc

    written = SIMULATED[form]
    writer = {"rc": write_rc, "full": write_full, "window_k": write_kelement}[written]
    subckt = subckt_name(model, written)
    path = Path(folder) / f"{subckt}.sp"
    writer(model, path, subckt)
    if written == "window_k":
        # Gear integration would damp a growing mode, so the written network is checked first
        check_written_windowed(path, len(model.segments), f"run folder {folder}")
    return subckt


def named(figures, form):
    """Figures with the simulated netlist's form added to each method."""
    from fern.netlist import FORMS

    text = f"{FORMS[SIMULATED[form]]} netlist"
    if isinstance(figures, dict):
        return {key: named(value, form) for key, value in figures.items()}
    return replace(figures, method=f"{figures.method}, {text}")


def line_pins(case, driven: str, nets) -> tuple[str, list[str]]:
    """Subcircuit pins of a run that drives one line at its near end, and the
    terminations of the other lines: a quiet signal line has 50 ohm to ground
    at its near end and is open at its far end, a power bus is grounded at both."""
    from fern.network import QUIET_SIGNAL_OHMS

    kinds = {line.net: line.kind for line in case.lines}
    if driven not in kinds:
        raise ValueError(f"case {case.name}: line {driven!r} is not a line of the case ({', '.join(kinds)})")
    pins, terminations = [], []
    for net in nets:
        if net == driven:
            pins += ["near", "far"]
        elif kinds[net] == "signal":
            pins += [f"quiet_{net}_near", f"quiet_{net}_far"]
            terminations.append(f"rquiet_{net} quiet_{net}_near 0 {QUIET_SIGNAL_OHMS:g}")
        elif kinds[net] == "power":
            pins += ["0", "0"]
        else:
            raise ValueError(f"case {case.name}: line {net} is of kind {kinds[net]!r}, neither signal nor power")
    return " ".join(pins), terminations


def line_deck(case, driven, model_file, subckt, nets, stop, raw="tran.raw", title="") -> str:
    if not (math.isfinite(stop) and stop > START + RAMP):
        raise ValueError(f"stop time {stop!r} s must end after the ramp at {(START + RAMP) * 1e12:g} ps")
    pins, terminations = line_pins(case, driven, nets)
    return ngspice.fill(DECK, title=title or f"{case.name} {driven} driven", model=model_file, swing=f"{SWING:g}",
                        start=f"{START:.12g}", ramp_end=f"{START + RAMP:.12g}", driver=f"{DRIVER_OHMS:g}",
                        load=f"{LOAD_FARADS:.12g}", terminations="\n".join(terminations), pins=pins,
                        subckt=subckt, max_step=f"{MAX_STEP:.12g}", stop=f"{stop:.12g}", raw=raw)


def ladder(model, net) -> tuple[list[float], list[float]]:
    """Segment resistances and node capacitances of one line of an RC limit,
    near end first, with every coupling capacitance of a node taken to ground."""
    from fern.netlist import line_nodes

    nodes = line_nodes(model)[net]
    capacitance = {node: model.capacitance.ground.get(node, 0.0) for node in nodes}
    for (first, second), value in model.capacitance.coupling.items():
        for node in (first, second):
            if node in capacitance:
                capacitance[node] += value
    resistances = [float(model.r_dc[segment.index]) for segment in model.line_segments(net)]
    return resistances, [capacitance[node] for node in nodes]


CARD = re.compile(r"([RC])\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*\Z", re.IGNORECASE)


def written_ladder(path, net) -> tuple[list[float], list[float]]:
    """Segment resistances and node capacitances of one line as an RC-limit
    netlist writes them, near end first, coupling taken to ground."""
    resistors, capacitors = {}, {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        match = CARD.match(line.strip())
        if not match:
            continue
        kind, first, second, value = match.groups()
        try:
            value = float(value)
        except ValueError:
            raise ValueError(f"{path}, line {number}: value {value!r} is not a number") from None
        if kind.upper() == "R":
            resistors[first] = (second, value)
        else:
            for node in (first, second):
                capacitors[node] = capacitors.get(node, 0.0) + value
    node, resistances, capacitances = f"{net}_0", [], []
    if node not in resistors:
        raise ValueError(f"{path}: no resistor leaves the near end {node} of line {net}")
    while node in resistors:
        capacitances.append(capacitors.get(node, 0.0))
        node, value = resistors[node]
        resistances.append(value)
    capacitances.append(capacitors.get(node, 0.0))
    return resistances, capacitances


@dataclass
class LineRun:
    """Far-end figures of one driven line, each model's delay and slew as
    waveform figures."""

    case: str
    line: str
    rise: object = None
    f_sig: float = 0.0
    elmore: float = 0.0
    stop: float = 0.0
    figures: dict = field(default_factory=dict)
    seconds: dict = field(default_factory=dict)


def allowed(reference: float) -> float:
    """The larger of 5 % of the full model's figure and 2 ps."""
    return max(BOUND_SHARE * abs(reference), BOUND_FLOOR)


def comparisons(results) -> list[tuple[str, str, float, float, float]]:
    """(line, quantity, full, windowed, difference as a share of its bound) of
    every driven line's delay and slew."""
    rows = []
    for result in results:
        for quantity in ("delay", "slew"):
            full = result.figures["full"][quantity].value
            window = result.figures["window"][quantity].value
            rows.append((result.line, quantity, full, window, abs(window - full) / allowed(full)))
    return rows


def worst(rows):
    """The row whose difference takes the largest share of its bound; the
    first of equal ones."""
    if not rows:
        raise ValueError("no line was compared, so there is no worst difference")
    return max(rows, key=lambda row: row[4])


# lines closer than this to each other's mirror image count as images, in m
MIRROR_TOLERANCE = 1e-9


def mirror_pairs(case) -> list[tuple[str, str]]:
    """Pairs of lines that the mirror image of the case about the middle of
    its bundle maps onto each other, each pair once; none when some line has
    no image of the same layer, kind, width and ends."""
    low = min(line.y - line.width / 2 for line in case.lines)
    high = max(line.y + line.width / 2 for line in case.lines)
    pairs = []
    for line in case.lines:
        images = [other for other in case.lines
                  if abs(low + high - line.y - other.y) < MIRROR_TOLERANCE
                  and abs(other.width - line.width) < MIRROR_TOLERANCE
                  and abs(other.x0 - line.x0) < MIRROR_TOLERANCE and abs(other.x1 - line.x1) < MIRROR_TOLERANCE
                  and (other.kind, other.layer) == (line.kind, line.layer)]
        if len(images) != 1:
            return []
        image = images[0].net
        if image != line.net and (image, line.net) not in pairs:
            pairs.append((line.net, image))
    return pairs


def mirror_differences(results, pairs, form="window") -> list[tuple[str, str, str, float]]:
    """(line, its image, quantity, difference in s) of one model's far-end
    delay and slew for every pair whose lines were both driven."""
    driven = {result.line: result for result in results}
    rows = []
    for line, image in pairs:
        if line not in driven or image not in driven:
            continue
        for quantity in ("delay", "slew"):
            first, second = (driven[name].figures[form][quantity].value for name in (line, image))
            rows.append((line, image, quantity, second - first))
    return rows


def widest(rows):
    """The row of the largest difference in magnitude; the first of equal ones."""
    if not rows:
        raise ValueError("no mirror pair was driven, so there is no mirror difference")
    return max(rows, key=lambda row: abs(row[3]))


def run_line(case, stack, driven, run_dir, extraction, mesh, wef=None, level=None, forms=("full", "window")):
    """RC limit first, for the near-end rise time and f_sig, then the full and
    windowed models extracted at f_sig, each driven at the near end of one line."""
    from fern.parasitics.capacitance import rc_limit
    from fern.paths.waveform import delay, elmore, settled, slew
    from fern.peec import full_model
    from fern.window import window_model

    run_dir = Path(run_dir)
    result = LineRun(case.name, driven)
    limit = rc_limit(case, stack, mesh.segments, extraction)
    resistances, capacitances = ladder(limit, driven)
    result.elmore = elmore(resistances, capacitances, DRIVER_OHMS, LOAD_FARADS)
    result.stop = START + RAMP + STOP_ELMORES * result.elmore

    def simulate(form, model, stop=result.stop):
        folder = run_dir / form
        folder.mkdir(parents=True, exist_ok=True)
        subckt = write_simulated(model, form, folder)
        started = time.perf_counter()
        deck = line_deck(case, driven, f"{subckt}.sp", subckt, model.nets, stop,
                         title=f"{case.name} {driven} driven, {form} model")
        raw = ngspice.run(deck, folder, "tran", timeout=3600)
        result.seconds[form] = time.perf_counter() - started
        settled(raw, "far", "rise", 0.0, SWING, tolerance=SETTLING)
        result.figures[form] = named({"delay": delay(raw, "src", "far", "rise", 0.0, SWING),
                                      "slew": slew(raw, "far", "rise", 0.0, SWING)}, form)
        return raw

    raw = simulate("rc", limit, START + RAMP + RC_STOP_ELMORES * result.elmore)
    result.rise = named(slew(raw, "near", "rise", 0.0, SWING), "rc")
    result.f_sig = KNEE / result.rise.value

    if "full" in forms:
        full = full_model(case, stack, [result.f_sig], mesh=mesh)[0]
        full.capacitance = limit.capacitance
        simulate("full", full)
    if "window" in forms:
        window = window_model(case, stack, result.f_sig, wef=wef, level=level, mesh=mesh)
        window.capacitance = limit.capacitance
        simulate("window", window)
    return result
