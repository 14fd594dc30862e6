import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

from fern.parasitics.spef import path_kind
from fern.provenance import project_file

BOUND_PCT = 10.0
ARC_STUDY = project_file("reports/cell_arcs.json")
EDGES = ("rise", "fall")

# figures compared per path and source edge; nets and spans are judged, whole paths only reported
NET_FIGURES = ("net_delay", "net_slew")
SPAN_FIGURES = ("span_delay",)
PATH_FIGURES = ("path_delay",)
FIGURE_WORDS = {"net_delay": "net delay", "net_slew": "load-pin slew", "span_delay": "span delay",
                "path_delay": "whole-path delay"}

# the kit arcs and the load pin of each path kind, as the kit-cell study names them
KIND_ARCS = {"in_clk": (("gpiov2/PAD_IN", "clkbuf_8/A_X"), "clkbuf_8/A"),
             "in_inv": (("gpiov2/PAD_IN", "inv_4/A_Y"), "inv_4/A"),
             "in_dff": (("gpiov2/PAD_IN",), "dfxtp_1/D"),
             "out_pad": (("buf_16/A_X", "gpiov2/OUT_PAD"), "gpiov2/OUT")}
GPIO_ARCS = ("gpiov2/PAD_IN", "gpiov2/OUT_PAD")


class TimingError(Exception):
    pass


@dataclass(frozen=True)
class Compared:
    """OpenSTA against the ngspice RC limit for one figure of one path and
    source edge, in s."""

    path: str
    corner: str
    edge: str
    figure: str
    sta: float
    spice: float

    @property
    def difference(self) -> float:
        return self.sta - self.spice

    @property
    def error_pct(self) -> float:
        return 100.0 * (self.sta - self.spice) / abs(self.spice)


def compare(run, timing, path) -> list[Compared]:
    """Net, span and whole path of one ngspice RC-limit run against OpenSTA.
    The net's delay and the whole path come from OpenSTA's own slews. Its
    load-pin slew is the ngspice run's driver-pin slew plus the degradation
    that OpenSTA gives the wire with its own slews. An input path's span
    comes from the pass with the driver pin's slew set to ngspice's."""
    kind = path_kind(run.kind)
    name = f"{run.case}/{run.line}/{run.kind}"
    if name != path.name or name != timing.path:
        raise TimingError(f"ngspice run {name}, OpenSTA path {path.name} and timing {timing.path} must be one path")
    if "rc" not in run.figures:
        raise TimingError(f"path {name} has no RC-limit run, which OpenSTA is compared with")
    span_pass, span_start, span_end = (("own", path.start, path.load) if kind.mode == "output"
                                       else ("assigned", path.driver, path.end))
    found = []
    for edge in EDGES:
        # the wire's own slew degradation in OpenSTA, from the ngspice run's slew at the driver pin
        degradation = timing.point("own", edge, path.load).slew - timing.point("own", edge, path.driver).slew
        sta = {"net_delay": timing.between("own", edge, path.driver, path.load),
               "net_slew": run.value("rc", edge, "near_slew") + degradation,
               "span_delay": timing.between(span_pass, edge, span_start, span_end),
               "path_delay": timing.between("own", edge, path.source, path.end)}
        spice = {"net_delay": run.value("rc", edge, "net_delay"), "net_slew": run.value("rc", edge, "load_slew"),
                 "span_delay": run.value("rc", edge, "span_delay"),
                 "path_delay": run.value("rc", edge, "total_delay")}
        for figure in NET_FIGURES + SPAN_FIGURES + PATH_FIGURES:
            if not (math.isfinite(sta[figure]) and math.isfinite(spice[figure]) and spice[figure] > 0):
                raise TimingError(f"path {name} {edge} {FIGURE_WORDS[figure]}: OpenSTA {sta[figure]!r} s against "
                                  f"ngspice {spice[figure]!r} s, ngspice's must be finite and above 0")
            found.append(Compared(name, run.corner, edge, figure, sta[figure], spice[figure]))
    return found


def slews(run, timing, path) -> dict:
    """Slews at the driver pin and at the load pin, per edge: OpenSTA's own
    from the Liberty and the ngspice run's."""
    return {edge: {"driver_sta": timing.point("own", edge, path.driver).slew,
                   "driver_spice": run.value("rc", edge, "near_slew"),
                   "load_sta": timing.point("own", edge, path.load).slew,
                   "load_spice": run.value("rc", edge, "load_slew")} for edge in EDGES}


# the exclusion list

@dataclass(frozen=True)
class Judged:
    """The worst error of a row over the figures not on the exclusion list."""

    row: str
    worst: Compared
    judged: int
    excused: list
    moved: list

    @property
    def figure_pct(self) -> float:
        return abs(self.worst.error_pct)


# a listed figure must keep its measured error within this many percentage points
MARGIN_PCT = 2.0
LISTED_ERROR = re.compile(r"OpenSTA against the ngspice RC limit at \w+: (rise|fall) [a-z -]+? ([+-]\d+(?:\.\d+)?) %")


def listed_error(reason) -> float:
    found = LISTED_ERROR.search(reason)
    if not found:
        raise TimingError(f"exclusion row {reason!r} gives no measured error as 'OpenSTA against the ngspice RC "
                          "limit at CORNER: EDGE FIGURE ERROR %'")
    return float(found.group(2))


def worst_share(items) -> Compared:
    """The item furthest from ngspice in either sense, the first of equal ones."""
    items = list(items)
    if not items:
        raise TimingError("no figure was compared, so there is no worst")
    return max(items, key=lambda item: abs(item.error_pct))


def judge(row, items, figures, listed, corner) -> Judged:
    """Every figure of every path not listed for the corner is judged. A
    listed figure that has moved more than MARGIN_PCT from its measured
    error is judged too, whether it now misses or meets; one that has not
    must still miss. Every listed figure must be among those compared.
    listed maps a path to the figures excused, each with its row's reason."""
    chosen = [item for item in items if item.figure in figures and item.corner == corner]
    if not chosen:
        raise TimingError(f"{row}: no path was compared at {corner}, so none was judged")
    compared = {(item.path, item.figure) for item in chosen}
    stale = sorted(f"{name} {figure}" for name, excused in listed.items() for figure in excused
                   if (name, figure) not in compared)
    if stale:
        raise TimingError(f"{row}: {', '.join(stale)} stand on the exclusion list at {corner} but were not compared "
                          "here, so their rows cannot be checked")
    excused, moved = [], []
    for name in sorted(listed):
        for figure, reason in sorted(listed[name].items()):
            own = worst_share(item for item in chosen if item.path == name and item.figure == figure)
            if abs(own.error_pct - listed_error(reason)) > MARGIN_PCT:
                moved.append(own)
            elif abs(own.error_pct) <= BOUND_PCT:
                raise TimingError(f"{row}: {name} {FIGURE_WORDS[figure]} stands on the exclusion list at {corner} but "
                                  f"meets {BOUND_PCT:g} % ({own.edge} {own.error_pct:+.3f} %), so its row must go")
            else:
                excused.append(own)
    left_out = {(item.path, item.figure) for item in excused}
    judged = [item for item in chosen if (item.path, item.figure) not in left_out]
    if not judged:
        raise TimingError(f"{row}: every path compared at {corner} stands on the exclusion list, so none was judged")
    return Judged(row, worst_share(judged), len({item.path for item in judged}), excused, moved)


# the kit-cell study

def arc_errors(corner, netlists, study=ARC_STUDY) -> dict:
    """Worst error of each arc and the error of each pin capacitance at one
    corner, from the study's report; netlists maps a cell's short name to
    the netlist its paths simulate (plain or extracted)."""
    study = Path(study)
    try:
        data = json.loads(study.read_text())
        worst = data["worst"]
        pins = data["pins"]
        arcs = data["arcs"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise TimingError(f"the kit-cell study {study} cannot be read: {error}") from None
    found = {}
    for arc in sorted({name for names, _ in KIND_ARCS.values() for name in names}):
        netlist = netlists[arc.split("/")[0]]
        entries = [entry for entry in worst if entry.get("arc") == arc and entry.get("corner") == corner
                   and entry.get("netlist") == netlist]
        failed = [entry for entry in arcs if entry.get("arc") == arc and entry.get("corner") == corner
                  and entry.get("netlist") == netlist and entry.get("error")]
        if len(entries) != 1:
            raise TimingError(f"the kit-cell study {study} has {len(entries)} worst errors of {arc} at {corner} on "
                              f"the {netlist} netlists, it must have one")
        entry = entries[0]
        # the study gives no worst where a run of the arc failed
        error = None if entry.get("error") is None else float(entry["error"])
        if error is None and not failed:
            raise TimingError(f"the kit-cell study {study} gives no worst error of {arc} at {corner} on the {netlist} "
                              "netlists and no failed run")
        found[arc] = {"netlist": netlist, "error": error, "where": entry.get("where") or "no figure",
                      "failed": len(failed)}
    for pin in sorted({pin for _, pin in KIND_ARCS.values()}):
        netlist = netlists[pin.split("/")[0]]
        entries = [entry for entry in pins if entry.get("pin") == pin and entry.get("corner") == corner
                   and entry.get("netlist") == netlist]
        if len(entries) != 1:
            raise TimingError(f"the kit-cell study {study} has {len(entries)} capacitance runs of {pin} at {corner} "
                              f"on the {netlist} netlists, it must have one")
        entry = entries[0]
        edges = entry.get("edges") or {}
        found[pin] = {"netlist": netlist, "failed": bool(entry.get("error")),
                      "error": {edge: float(edges[edge]["error"]) for edge in EDGES if edge in edges}}
    return found


def gpio_arc_misses(errors) -> dict[str, str]:
    """The reason of each gpiov2 arc that misses the bound on some figure
    the study decided, or has a study run that failed."""
    reasons = {}
    for arc in GPIO_ARCS:
        entry = errors[arc]
        if entry["error"] is not None and abs(entry["error"]) > BOUND_PCT:
            reasons[arc] = (f"{arc} misses its Liberty by {entry['error']:+.1f} % on the {entry['netlist']} netlist "
                            f"({entry['where']})")
        elif entry["failed"]:
            reasons[arc] = (f"{arc} has {entry['failed']} study run{'s' if entry['failed'] > 1 else ''} without a "
                            f"figure on the {entry['netlist']} netlist")
    return reasons


def unjudged_kinds(errors) -> dict[str, str]:
    """Path kinds whose whole paths run through a gpiov2 arc that misses,
    each with that arc's reason; the whole paths of the other kinds are judged."""
    misses = gpio_arc_misses(errors)
    return {kind: misses[arc] for kind, (arcs, _) in KIND_ARCS.items() for arc in arcs if arc in misses}


def whole_path_rows(netlist, corners=("tt", "ss", "ff"), study=ARC_STUDY) -> list[str]:
    """Pending rows of the gpiov2 arcs that keep the whole paths through
    them from being judged at each corner, on the netlist the paths simulate."""
    rows = []
    for corner in corners:
        errors = arc_errors(corner, {"gpiov2": netlist, "clkbuf_8": "extracted", "inv_4": "extracted",
                                     "buf_16": "extracted", "dfxtp_1": "extracted"}, study)
        for arc in GPIO_ARCS:
            entry = errors[arc]
            missed = entry["error"] is not None and abs(entry["error"]) > BOUND_PCT
            if not missed and not entry["failed"]:
                continue
            kinds = ", ".join(kind for kind, (arcs, _) in KIND_ARCS.items() if arc in arcs)
            said = (f"misses its Liberty by {entry['error']:+.1f} % ({entry['where']})" if missed
                    else f"has {entry['failed']} study run{'s' if entry['failed'] > 1 else ''} without a figure")
            rows.append(f"miss:sta_paths_pad:{arc}/{corner}  on the {netlist} netlist that CI's paths simulate, "
                        f"{arc} at {corner} {said} in the kit-cell study (reports/cell_arcs.md), more than "
                        f"{BOUND_PCT:g} %, so the whole {kinds} paths through it are reported beside sta_paths and "
                        "not judged")
    return rows


def exclusion_row(scope, worst, errors) -> str:
    """The pending row of a net or span that misses, with its measured error
    and the errors of its cells in the kit-cell study."""
    case, line, kind = worst.path.split("/")
    arcs, pin = KIND_ARCS[kind]
    said = []
    for arc in arcs:
        entry = errors[arc]
        error = "no figure" if entry["error"] is None else f"{entry['error']:+.1f} %"
        said.append(f"{arc} {error} ({entry['netlist']})")
    capacitance = errors[pin]
    if capacitance["error"]:
        said.append(f"{pin} capacitance {capacitance['error']['rise']:+.1f} / {capacitance['error']['fall']:+.1f} % "
                    f"({capacitance['netlist']})")
    prefix = "miss:sta_net:" if scope == "net" else "miss:sta_path:"
    return (f"{prefix}{worst.path}/{worst.corner}/{worst.figure}  OpenSTA against the ngspice RC limit at {worst.corner}: "
            f"{worst.edge} {FIGURE_WORDS[worst.figure]} {worst.error_pct:+.1f} % (OpenSTA {worst.sta * 1e12:.4g} ps, "
            f"ngspice {worst.spice * 1e12:.4g} ps), more than {BOUND_PCT:g} %; worst errors of its cells against "
            f"their Liberty in the kit-cell study: {', '.join(said)}")


def unlisted_misses(items, figures, listed, corner) -> list:
    """The worst item of each path and figure that misses the bound and is
    not listed."""
    found = []
    for name in dict.fromkeys(item.path for item in items if item.corner == corner):
        for figure in figures:
            if figure in listed.get(name, {}):
                continue
            own = [item for item in items if item.path == name and item.figure == figure and item.corner == corner]
            if own and abs(worst_share(own).error_pct) > BOUND_PCT:
                found.append(worst_share(own))
    return found
