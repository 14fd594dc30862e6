import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid

from fern import ngspice

EDGES = ("rise", "fall")

INTERPOLATION = "linear interpolation between the two raw samples that bracket the crossing (numpy)"

# the path deck's line runs from node near to node far, and in every other
# deck delay runs from a source to a far end
ENDS = {("near", "far"): ("driver output pin", "load input pin"),
        ("near", "out"): ("driver output pin", "load output pin")}


class WaveformError(Exception):
    pass


@dataclass(frozen=True)
class Figure:
    """One measured time in s with what produced it. Thresholds are fractions of
    the swing from low to high volts, and later_crossing tells that a node
    crossed one of them again after the crossing that was used."""
    name: str
    value: float
    method: str
    thresholds: tuple
    swing: tuple
    node: str
    raw: Path
    edge: str
    later_crossing: bool = False
    reference: str | None = None

    @property
    def run_dir(self) -> Path:
        return self.raw.parent

    def describe(self) -> str:
        at = f"{self.reference} to {self.node}" if self.reference else self.node
        swing = f"{self.swing[0]:g} to {self.swing[1]:g} V"
        if self.thresholds:
            swing = ", ".join(f"{100 * fraction:g} %" for fraction in self.thresholds) + f" of {swing}"
        later = ", a later crossing existed" if self.later_crossing else ""
        return (f"{self.name} {self.value * 1e12:.4g} ps, {self.edge} at {at}, {swing}, {self.method}{later}, "
                f"raw file {self.raw}")


def _folder(raw) -> Path:
    return Path(raw).resolve().parent


def _fail(raw, message):
    return WaveformError(f"run folder {_folder(raw)}: {message}")


def _check_swing(raw, edge, low, high):
    if edge not in EDGES:
        raise _fail(raw, f"edge {edge!r} is not one of {', '.join(EDGES)}")
    if not (math.isfinite(low) and math.isfinite(high) and high > low):
        raise _fail(raw, f"swing {low:g} to {high:g} V must be finite with high above low")


def _check_fractions(raw, fractions):
    for fraction in fractions:
        if not (math.isfinite(fraction) and 0 < fraction < 1):
            raise _fail(raw, f"threshold {fraction:g} must be a fraction of the swing above 0 and below 1")


def _voltage_name(node: str) -> str:
    return node if "(" in node else f"v({node})"


def read_traces(raw, nodes) -> tuple:
    """Time axis and the voltage of every node, from the one transient plot of a
    raw file that holds them all."""
    raw = Path(raw)
    wanted = [_voltage_name(node) for node in nodes]
    try:
        data = ngspice.read_raw(raw)
        plots = [plot for plot in data.plots
                 if "time" in (name.lower() for name in plot.get_trace_names())]
        if not plots:
            raise _fail(raw, f"raw file {raw.name} holds no transient plot (truncated, or not a "
                             f"transient run)")
        holding = [plot for plot in plots
                   if all(name.lower() in (trace.lower() for trace in plot.get_trace_names()) for name in wanted)]
        if len(holding) != 1:
            if holding:
                raise _fail(raw, f"raw file {raw.name} has {len(holding)} transient plots with "
                                 f"{', '.join(wanted)}, expected one")
            present = {trace.lower() for plot in plots for trace in plot.get_trace_names()}
            missing = [name for name in wanted if name.lower() not in present]
            listed = ", ".join(trace for trace in plots[0].get_trace_names() if trace.lower() != "time")
            raise _fail(raw, f"raw file {raw.name} has no trace {', '.join(missing) or ', '.join(wanted)} "
                             f"in one transient plot (it has {listed})")
        plot = holding[0]
        names = {trace.lower(): trace for trace in plot.get_trace_names()}
        time = np.asarray(plot.get_trace(names["time"]).get_wave())
        volts = [np.asarray(plot.get_trace(names[name.lower()]).get_wave()) for name in wanted]
    except WaveformError:
        raise
    except ngspice.NgspiceError as error:
        raise _fail(raw, str(error)) from error
    except Exception as error:
        raise _fail(raw, f"raw file {raw.name} cannot be read: {error}") from error

    # checks on the samples
    for name, wave in zip(["time"] + wanted, [time] + volts):
        if np.iscomplexobj(wave):
            raise _fail(raw, f"trace {name} of {raw.name} is complex, not a transient waveform")
        if len(wave) != len(time):
            raise _fail(raw, f"trace {name} of {raw.name} has {len(wave)} samples, time has {len(time)}")
        if not np.all(np.isfinite(wave)):
            raise _fail(raw, f"trace {name} of {raw.name} has samples that are not finite")
    if len(time) < 2:
        raise _fail(raw, f"raw file {raw.name} has {len(time)} time samples, at least 2 are needed")
    if np.any(np.diff(time) < 0):
        raise _fail(raw, f"time axis of {raw.name} goes backwards")
    return time.astype(float), [wave.astype(float) for wave in volts]


def read_trace(raw, node) -> tuple:
    """Time axis and voltage of one node."""
    time, (volts,) = read_traces(raw, [node])
    return time, volts


def crossings(time, volts, level) -> tuple:
    """Times and directions (+1 rising, -1 falling) of every crossing of level,
    in order. A sample exactly at the level counts as above it."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    above = volts >= level
    index = np.flatnonzero(above[1:] != above[:-1])
    start, end = volts[index], volts[index + 1]
    fraction = (level - start) / (end - start)
    times = time[index] + fraction * (time[index + 1] - time[index])
    directions = np.where(above[index + 1], 1, -1)
    return times, directions


def _first_crossing(raw, time, volts, node, edge, low, high, fraction) -> tuple:
    """Time of the first crossing of one threshold in the asked direction, and
    whether the node crossed it again later."""
    level = low + fraction * (high - low)
    times, directions = crossings(time, volts, level)
    if len(times) == 0:
        raise _fail(raw, f"node {node} never crosses {100 * fraction:g} % ({level:.4g} V) of the "
                         f"{low:g} to {high:g} V swing (it spans {volts.min():.4g} to {volts.max():.4g} V)")
    wanted = 1 if edge == "rise" else -1
    if directions[0] != wanted:
        went = "falls" if wanted == 1 else "rises"
        raise _fail(raw, f"node {node} first {went} through {100 * fraction:g} % ({level:.4g} V) at "
                         f"{times[0] * 1e12:.4g} ps, but a {edge} edge was asked for")
    return float(times[0]), len(times) > 1


def _check_start(raw, volts, node, edge, low, high):
    middle = 0.5 * (low + high)
    if edge == "rise" and volts[0] >= middle:
        raise _fail(raw, f"node {node} starts at {volts[0]:.4g} V, at or above its 50 % level {middle:.4g} V, "
                         f"so it is no rising edge")
    if edge == "fall" and volts[0] <= middle:
        raise _fail(raw, f"node {node} starts at {volts[0]:.4g} V, at or below its 50 % level {middle:.4g} V, "
                         f"so it is no falling edge")


def delay(raw, source, far, edge="rise", low=0.0, high=1.8, fraction=0.5, far_swing=None, far_edge=None,
          after=None, until=None, far_fraction=None) -> Figure:
    """Time from the source's crossing of fraction of its swing to the far
    end's crossing of fraction of its own, or of far_fraction where given.
    The far end makes the same edge as the source unless far_edge says
    otherwise (an inverting path), and swings from low to high unless
    far_swing gives its own (low, high). With after, only crossings from
    that time on count, for the second edge of a run, and with until only
    those up to that time, for the first."""
    far_low, far_high = (low, high) if far_swing is None else far_swing
    far_edge = edge if far_edge is None else far_edge
    far_fraction = fraction if far_fraction is None else far_fraction
    _check_swing(raw, edge, low, high)
    _check_swing(raw, far_edge, far_low, far_high)
    _check_fractions(raw, [fraction, far_fraction])
    time, (source_volts, far_volts) = read_traces(raw, [source, far])
    time, source_volts, far_volts = _from(raw, after, until, time, source_volts, far_volts)
    _check_start(raw, source_volts, source, edge, low, high)
    _check_start(raw, far_volts, far, far_edge, far_low, far_high)
    start, source_again = _first_crossing(raw, time, source_volts, source, edge, low, high, fraction)
    end, far_again = _first_crossing(raw, time, far_volts, far, far_edge, far_low, far_high, far_fraction)
    reference, measured = ENDS.get((source, far), ("source", "far end"))
    if far_fraction == fraction:
        method = f"first {100 * fraction:g} % crossing of {reference} and {measured}, {INTERPOLATION}"
        thresholds = (fraction,)
    else:
        method = (f"first {100 * fraction:g} % crossing of {reference} and first {100 * far_fraction:g} % "
                  f"crossing of {measured}, {INTERPOLATION}")
        thresholds = (fraction, far_fraction)
    if far_swing is not None:
        method += f", {measured} on its own swing of {far_low:g} to {far_high:g} V"
    method += _span(after, until)
    return Figure("delay", end - start, method, thresholds, (low, high), far, Path(raw), far_edge,
                  source_again or far_again, reference=source)


def _from(raw, after, until, time, *traces):
    kept = np.ones(time.shape, dtype=bool)
    if after is not None:
        kept &= time >= after
        if np.count_nonzero(kept) < 2:
            raise _fail(raw, f"the run ends before {after * 1e12:.4g} ps, where the measured edge starts")
    if until is not None:
        kept &= time <= until
        if np.count_nonzero(kept) < 2:
            raise _fail(raw, f"the run has fewer than two samples up to {until * 1e12:.4g} ps, where the measured "
                             "edge must end")
    return (time[kept], *(trace[kept] for trace in traces))


def _span(after, until) -> str:
    parts = []
    if after is not None:
        parts.append(f"from {after * 1e12:.4g} ps on")
    if until is not None:
        parts.append(f"up to {until * 1e12:.4g} ps")
    return "".join(f", {part}" for part in parts)


def slew(raw, node, edge="rise", low=0.0, high=1.8, thresholds=(0.1, 0.9), after=None, until=None) -> Figure:
    """Transition time of node between the lower and upper threshold, within
    the span from after to until where they are given."""
    _check_swing(raw, edge, low, high)
    _check_fractions(raw, thresholds)
    lower, upper = thresholds
    if not lower < upper:
        raise _fail(raw, f"slew thresholds {lower:g} and {upper:g} must be in rising order")
    time, volts = _from(raw, after, until, *read_trace(raw, node))
    _check_start(raw, volts, node, edge, low, high)
    first, second = (lower, upper) if edge == "rise" else (upper, lower)
    start, start_again = _first_crossing(raw, time, volts, node, edge, low, high, first)
    end, end_again = _first_crossing(raw, time, volts, node, edge, low, high, second)
    method = f"first {100 * lower:g} % and first {100 * upper:g} % crossings, {INTERPOLATION}" + _span(after, until)
    return Figure("slew", end - start, method, (lower, upper), (low, high), node, Path(raw), edge,
                  start_again or end_again)


def _normalized(volts, edge, low, high):
    """Step response scaled to go from 0 to 1 over the edge."""
    if edge == "rise":
        return (volts - low) / (high - low)
    return (high - volts) / (high - low)


def first_moment(raw, node, source=None, edge="rise", low=0.0, high=1.8) -> Figure:
    """First moment of the impulse response at node in s, the integral of 1 - s(t)
    over the run with s the step response normalized to the swing (for a rising
    edge s = (v - low) / (high - low), for a falling edge (high - v) / (high - low)).
    With a source node the source's own moment is taken off, so a ramp or a
    delayed step at the source is allowed. The integral ends with the run, so
    check that the node has settled first."""
    _check_swing(raw, edge, low, high)
    nodes = [node] if source is None else [source, node]
    time, waves = read_traces(raw, nodes)
    for name, volts in zip(nodes, waves):
        _check_start(raw, volts, name, edge, low, high)
    response = _normalized(waves[-1], edge, low, high)
    if source is None:
        integrand = 1.0 - response
        origin = f"from the first sample at {time[0] * 1e12:g} ps"
    else:
        integrand = _normalized(waves[0], edge, low, high) - response
        origin = f"less that of {source}"
    method = (f"integral of 1 - s over the raw samples {origin}, s the step response normalized to the swing, "
              f"trapezoid rule (scipy)")
    value = float(trapezoid(integrand, time))
    return Figure("first moment", value, method, (), (low, high), node, Path(raw), edge, reference=source)


def settled(raw, node, edge="rise", low=0.0, high=1.8, tolerance=0.01, tail=0.1) -> float:
    """Largest distance of node from its final level (high after a rising edge,
    low after a falling one) over the last tail of the run, as a fraction of the
    swing. Raises when it is above tolerance."""
    _check_swing(raw, edge, low, high)
    if not (math.isfinite(tolerance) and tolerance > 0):
        raise _fail(raw, f"settling tolerance {tolerance:g} must be finite and above 0")
    if not (math.isfinite(tail) and 0 < tail <= 1):
        raise _fail(raw, f"settling tail {tail:g} must be a fraction of the run above 0 and at most 1")
    time, volts = read_trace(raw, node)
    final = high if edge == "rise" else low
    since = time[-1] - tail * (time[-1] - time[0])
    window = volts[time >= since]
    worst = float(np.max(np.abs(window - final)) / (high - low))
    if not worst <= tolerance:
        raise _fail(raw, f"node {node} has not settled: from {since * 1e12:.4g} ps to the end of the run at "
                         f"{time[-1] * 1e12:.4g} ps it lies up to {100 * worst:.3g} % of the swing from its "
                         f"final {final:g} V, allowed {100 * tolerance:g} %; lengthen the stop time")
    return worst


def holds(raw, node, level, low, high, start, end, tolerance=0.02) -> float:
    """Largest distance of node from level between start and end, as a
    fraction of the low to high swing. Raises when it is above tolerance or
    when the run has no sample in that span."""
    if not (math.isfinite(low) and math.isfinite(high) and high > low):
        raise _fail(raw, f"swing {low:g} to {high:g} V must rise and be finite")
    time, volts = read_trace(raw, node)
    inside = (time >= start) & (time <= end)
    if not np.any(inside):
        raise _fail(raw, f"the run has no sample of node {node} from {start * 1e12:.4g} to {end * 1e12:.4g} ps")
    worst = float(np.max(np.abs(volts[inside] - level)) / (high - low))
    if not worst <= tolerance:
        raise _fail(raw, f"node {node} does not hold {level:g} V from {start * 1e12:.4g} to {end * 1e12:.4g} ps: "
                         f"it lies up to {100 * worst:.3g} % of the {low:g} to {high:g} V swing away, allowed "
                         f"{100 * tolerance:g} %")
    return worst


def elmore(resistances, capacitances, driver_ohms, load_farads) -> float:
    """Elmore delay in s from the source to the far end of an RC ladder. The
    driver resistance leads to node 0 at the near end, segment k leads from node
    k - 1 to node k, capacitances holds one value per node (node 0 first, so one
    more than the segments), and the load sits on the last node."""
    resistances = [float(value) for value in resistances]
    capacitances = [float(value) for value in capacitances]
    if len(capacitances) != len(resistances) + 1:
        raise ValueError(f"an RC ladder of {len(resistances)} segments needs {len(resistances) + 1} node "
                         f"capacitances (near end first), got {len(capacitances)}")
    named = [("driver resistance", driver_ohms), ("load capacitance", load_farads)]
    named += [(f"segment {index + 1} resistance", value) for index, value in enumerate(resistances)]
    named += [(f"node {index} capacitance", value) for index, value in enumerate(capacitances)]
    for name, value in named:
        if not (math.isfinite(value) and value >= 0):
            raise ValueError(f"{name} {value:g} must be finite and not negative")

    # every capacitance times the resistance it shares with the path to the far end
    path = float(driver_ohms)
    total = path * capacitances[0]
    for resistance, capacitance in zip(resistances, capacitances[1:]):
        path += resistance
        total += path * capacitance
    return total + path * float(load_farads)
