import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from fern.parasitics.spef import GPIO, design_name, instance_name, path_kind
from fern.provenance import project_file
from fern.timing.sta import ERROR, WARNING, StaError, _braced, _fail, _marked, corner_liberty, execute, liberty_section

TEMPLATE = project_file("sta/arrivals.tcl")
PASSES = ("own", "assigned")
EDGES = ("rise", "fall")
EDGE_MARKS = {"^": "rise", "v": "fall"}

NUMBER = r"-?\d+\.\d+"
PIN_ROW = re.compile(rf"\s*(?:({NUMBER})\s+)?({NUMBER})\s+({NUMBER})\s+([v^])\s+(\S+)\s+\((.+)\)\Z")
EXTERNAL = re.compile(rf"\s*({NUMBER})\s+({NUMBER})\s+([v^])\s+input external delay\Z")
ARRIVAL = re.compile(rf"\s*({NUMBER})\s+data arrival time\Z")
HEADINGS = (re.compile(r"Startpoint: (\S+) \(.+\)\Z"), re.compile(r"Endpoint: (\S+) \(.+\)\Z"),
            re.compile(r"Path Group: unconstrained\Z"), re.compile(r"Path Type: max\Z"),
            re.compile(r"\s*Slew\s+Delay\s+Time\s+Description\Z"), re.compile(r"-+\Z"),
            re.compile(r"\(Path is unconstrained\)\Z"))


@dataclass(frozen=True)
class TimedPath:
    """One path of a harness as OpenSTA times it: the source port, the end
    (a port, or the D pin of a flip-flop), the driver output pin and the load
    input pin, the input ramps of the ngspice run in s and its output load
    in F. driver_slew holds the ngspice run's slew at the driver pin, which
    the second pass assigns there."""

    name: str
    design: str
    verilog: Path
    spef: Path
    source: str
    end: str
    start: str
    driver: str
    load: str
    source_slew: dict
    driver_slew: dict
    sink_load: float

    @property
    def pins(self) -> tuple[str, ...]:
        return tuple(dict.fromkeys((self.source, self.start, self.driver, self.load, self.end)))


@dataclass(frozen=True)
class Point:
    arrival: float
    slew: float
    edge: str


@dataclass
class Timing:
    """Arrival and slew in s of each pin of a path, per pass and source edge."""

    path: str
    points: dict = field(default_factory=dict)

    def point(self, timing_pass, edge, pin) -> Point:
        return self.points[timing_pass][edge][pin]

    def between(self, timing_pass, edge, first, second) -> float:
        return self.point(timing_pass, edge, second).arrival - self.point(timing_pass, edge, first).arrival


def timed_path(case, line, kind, design_folder, source_slew, driver_slew, sink_load) -> TimedPath:
    """The timed path of one line of a case's harness, as write_design names
    its files and instances."""
    kind = path_kind(kind)
    design = design_name(case, kind.name)
    folder = Path(design_folder)
    driver, load = instance_name("driver", line), instance_name("load", line)
    end = f"{load}/{kind.load_pin}" if kind.clock else f"{kind.sink[1]}_{line}"
    start = f"{driver}/{kind.source[0]}" if kind.driver != GPIO else f"{driver}/{kind.driver_pin}"
    for slews, what in ((source_slew, "source"), (driver_slew, "driver pin")):
        if set(slews) != set(EDGES) or not all(math.isfinite(value) and value > 0 for value in slews.values()):
            raise ValueError(f"path {case.name} {line} {kind.name}: the {what} slews {slews} must be a finite "
                             "positive value for rise and for fall")
    if not (math.isfinite(sink_load) and sink_load >= 0):
        raise ValueError(f"path {case.name} {line} {kind.name}: output load {sink_load!r} F must be finite and 0 "
                         "or more")
    return TimedPath(f"{case.name}/{line}/{kind.name}", design, folder / f"{design}.v", folder / f"{design}.spef",
                     f"{kind.source[1]}_{line}", end, start, f"{driver}/{kind.driver_pin}",
                     f"{load}/{kind.load_pin}", dict(source_slew), dict(driver_slew), sink_load)


def timed_run(run, case, folder, corner) -> TimedPath:
    """The timed path of an ngspice path run: its source ramp's 20 to 80 %
    time, its output load, and the run's 20 to 80 % slew at the driver pin."""
    from fern.paths.cellpath import OUT_LOAD, PAD_LOAD, SLEW, timeline

    kind = path_kind(run.kind)
    ramp = (SLEW[1] - SLEW[0]) * timeline(kind.name, corner, run.netlists).ramp
    sink = PAD_LOAD if kind.mode == "output" else (0.0 if kind.clock else OUT_LOAD)
    return timed_path(case, run.line, kind.name, folder, {"rise": ramp, "fall": ramp},
                      {edge: run.value("rc", edge, "near_slew") for edge in EDGES}, sink)


def _ps(value) -> str:
    return f"{value * 1e12:.6f}"


def script(liberty, paths, template=TEMPLATE) -> str:
    template = Path(template)
    if not template.is_file():
        raise StaError(f"the OpenSTA template {template} does not exist")
    designs = {}
    for path in paths:
        designs.setdefault((path.design, Path(path.verilog).resolve(), Path(path.spef).resolve()), []).append(path)
    if len({design for design, _, _ in designs}) != len(designs):
        raise ValueError("paths of one design name different Verilog or SPEF files, a design must have one of each")
    entries = []
    for (design, verilog, spef), members in designs.items():
        items = []
        for path in members:
            fields = [path.name, path.source, path.end, path.driver, _ps(path.source_slew["rise"]),
                      _ps(path.source_slew["fall"]), _ps(path.driver_slew["rise"]), _ps(path.driver_slew["fall"]),
                      f"{path.sink_load * 1e15:.6f}"]
            items.append("{" + " ".join(_braced(item) for item in fields) + "}")
        entries.append(f"    {{{_braced(design)} {_braced(verilog)} {_braced(spef)} {{{' '.join(items)}}}}}")
    lines = [f"set liberty_files [list {' '.join(_braced(Path(path).resolve()) for path in liberty)}]",
             "set designs [list \\", *(entry + " \\" for entry in entries), "]", ""]
    return "\n".join(lines) + template.read_text()


def run(liberty, paths, run_dir, timeout=300) -> tuple[str, dict]:
    """OpenSTA's version and the timing of every path, by name."""
    paths = list(paths)
    if not paths:
        raise ValueError("no path was given, OpenSTA needs at least one to time")
    names = [path.name for path in paths]
    if len(set(names)) != len(names):
        raise ValueError(f"paths {', '.join(names)} are not distinct, each must be")
    text = execute(script(liberty, paths), run_dir, "arrivals", timeout)
    try:
        return parse(text, paths)
    except StaError as error:
        raise StaError(f"{error}, run folder {run_dir}, see arrivals.log") from None


def time_paths(paths, corner, run_dir, kit="sky130A", pdk_root=None, timeout=300) -> tuple[str, dict]:
    return run(corner_liberty(corner, kit, pdk_root), paths, run_dir, timeout=timeout)


# reading the log

def parse(text, paths) -> tuple[str, dict]:
    version, _, lines, position = liberty_section(text)
    by_design = {}
    for path in paths:
        by_design.setdefault(path.design, []).append(path)

    timings = {}
    for design, members in by_design.items():
        if position == len(lines) or _marked(lines[position][1]) != f"design {design}":
            _fail(*(lines[position] if position < len(lines) else (len(lines), "")), f"where design {design} starts")
        position += 1
        blocks = {}
        current = None
        while position < len(lines) and _marked(lines[position][1]) != f"end {design}":
            number, line = lines[position]
            position += 1
            mark = _marked(line)
            if mark is not None and mark.startswith("failed "):
                raise StaError(f"OpenSTA {mark} in design {design}")
            if WARNING.match(line) or ERROR.match(line):
                raise StaError(f"OpenSTA reported in design {design}: {line}")
            if mark is not None and mark.startswith("path "):
                parts = mark.split()
                if len(parts) != 3 or parts[2] not in PASSES:
                    _fail(number, line, f"in design {design}")
                key = (parts[1], parts[2])
                if key in blocks:
                    _fail(number, line, f"in design {design}, a second time")
                blocks[key] = {}
                current = None
                continue
            if mark is not None and mark.startswith("edge "):
                edge = mark[5:]
                if not blocks or edge not in EDGES:
                    _fail(number, line, f"in design {design}")
                current = list(blocks.values())[-1].setdefault(edge, [])
                continue
            if current is None:
                _fail(number, line, f"in design {design}")
            current.append((number, line))
        if position == len(lines):
            raise StaError(f"OpenSTA output stops inside design {design}")
        position += 1
        for path in members:
            timing = Timing(path.name)
            for timing_pass in PASSES:
                block = blocks.get((path.name, timing_pass))
                if block is None:
                    raise StaError(f"OpenSTA output has no {timing_pass} timing of path {path.name}")
                timing.points[timing_pass] = {edge: _report(block.get(edge), path, timing_pass, edge)
                                              for edge in EDGES}
            timings[path.name] = timing
        extra = {name for name, _ in blocks} - {path.name for path in members}
        if extra:
            raise StaError(f"OpenSTA timed {', '.join(sorted(extra))} in design {design}, which was not asked for")
    rest = lines[position:]
    if len(rest) != 1 or _marked(rest[0][1]) != "done":
        _fail(*(rest[0] if rest else (len(lines), "")), "after the last design")
    return version, timings


def _report(lines, path, timing_pass, edge) -> dict:
    """Pins of one report_checks path, each with its arrival, slew and edge in s."""
    where = f"path {path.name}, {timing_pass} timing, {edge} at {path.source}"
    if not lines:
        raise StaError(f"OpenSTA printed no path for {where}")
    if any(line.strip() == "No paths found." for _, line in lines):
        raise StaError(f"OpenSTA found no path for {where}")
    points = {}
    arrival = None
    ends = {}
    for number, line in lines:
        row = PIN_ROW.match(line)
        if row:
            slew, _, time, mark, pin, _ = row.groups()
            if slew is None:
                _fail(number, line, f"in {where}, a pin without a slew")
            if pin in points:
                _fail(number, line, f"in {where}, a second time")
            points[pin] = Point(float(time) * 1e-12, float(slew) * 1e-12, EDGE_MARKS[mark])
            continue
        external = EXTERNAL.match(line)
        if external:
            if float(external.group(2)) != 0.0 or EDGE_MARKS[external.group(3)] != edge:
                _fail(number, line, f"in {where}, the source must start at 0 on its {edge} edge")
            continue
        found = ARRIVAL.match(line)
        if found:
            arrival = float(found.group(1)) * 1e-12
            continue
        heading = next((pattern.match(line) for pattern in HEADINGS if pattern.match(line)), None)
        if heading is None:
            _fail(number, line, f"in {where}")
        if line.startswith("Startpoint:"):
            ends["start"] = heading.group(1)
        elif line.startswith("Endpoint:"):
            ends["end"] = heading.group(1)

    # a flip-flop's data pin is named by its instance
    if ends.get("start") != path.source or ends.get("end") not in (path.end, path.end.split("/")[0]):
        raise StaError(f"OpenSTA timed {ends.get('start')} to {ends.get('end')} for {where}, not "
                       f"{path.source} to {path.end}")
    missing = [pin for pin in path.pins if pin not in points]
    if missing:
        raise StaError(f"OpenSTA's {where} has no pin {', '.join(missing)}")
    if points[path.source].edge != edge:
        raise StaError(f"OpenSTA's {where} starts on a {points[path.source].edge} edge")
    if arrival is None or not math.isclose(arrival, points[path.end].arrival, rel_tol=0, abs_tol=1e-18):
        raise StaError(f"OpenSTA's {where} gives no data arrival time equal to the arrival at {path.end}")
    return points
