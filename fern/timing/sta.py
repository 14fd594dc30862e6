import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from fern.common import tool_start
from fern.provenance import project_file
from fern.tech import _kit_file, _kit_root

TEMPLATE = project_file("sta/read_spef.tcl")
STA_TIMEOUT = 300

# hd and gpiov2 Liberty of each corner
LIBERTY = {
    "tt": ("sky130_fd_sc_hd__tt_025C_1v80", "sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30"),
    "ss": ("sky130_fd_sc_hd__ss_100C_1v60", "sky130_fd_io__top_gpiov2_ss_ss_100C_1v60_3v00"),
    "ff": ("sky130_fd_sc_hd__ff_n40C_1v95", "sky130_fd_io__top_gpiov2_ff_ff_n40C_1v95_5v50"),
}
LIBRARIES = ("sky130_fd_sc_hd", "sky130_fd_io")

# the share by which OpenSTA's wire capacitance of a line may differ from
# FERN's; OpenSTA keeps single-precision values
CAPACITANCE_TOLERANCE = 1e-4

MARK = "fern: "
WARNING = re.compile(r"Warning(?: (\d+))?: (.*)\Z")
ERROR = re.compile(r"Error(?::? (\d+))?:? (.*)\Z")
FILE_LINE = re.compile(r"(\S+) line \d+, ")
FOUND = re.compile(r"Found (\d+) (unannotated|partially unannotated) drivers\.\Z")
LISTED = re.compile(r"( {1,2})(\S+)\Z")
NET_REPORT = (re.compile(r" (Pin|Total) capacitance: \S+\Z"), re.compile(r"(Driver|Load) pins\Z"),
              re.compile(r" \S+ (input|output|bidirect|tristate) \(\S+\)( \S+)?\Z"))
VALUE = r"(\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"
WIRE = re.compile(rf" Wire capacitance: {VALUE}(?:-{VALUE})?\Z")
COUNT = re.compile(r" Number of (drivers|loads|pins): (\d+)\Z")


class StaError(Exception):
    pass


@dataclass(frozen=True)
class Harness:
    """One design for the read check: its Verilog and SPEF, and for each line
    net its driver pin and FERN's total capacitance in F."""

    design: str
    verilog: Path
    spef: Path
    drivers: dict
    capacitance: dict

    @property
    def nets(self) -> tuple[str, ...]:
        return tuple(self.drivers)


@dataclass
class HarnessCheck:
    design: str
    warnings: list = field(default_factory=list)
    errors: list = field(default_factory=list)
    unannotated: list = field(default_factory=list)
    mismatched: list = field(default_factory=list)

    @property
    def problems(self) -> int:
        return len(self.warnings) + len(self.errors) + len(self.unannotated) + len(self.mismatched)


@dataclass
class ReadCheck:
    version: str
    liberty_warnings: list
    harnesses: list

    def count(self, name) -> int:
        return sum(len(getattr(harness, name)) for harness in self.harnesses)

    @property
    def problems(self) -> int:
        return sum(harness.problems for harness in self.harnesses)


def corner_liberty(corner, kit="sky130A", pdk_root=None) -> tuple[str, ...]:
    if corner not in LIBERTY:
        raise ValueError(f"corner {corner!r} has no Liberty for OpenSTA, the corners are {', '.join(LIBERTY)}")
    root = _kit_root(kit, pdk_root)
    return tuple(_kit_file(root, os.path.join(kit, "libs.ref", library, "lib", f"{name}.lib"))
                 for library, name in zip(LIBRARIES, LIBERTY[corner]))


def _braced(text) -> str:
    text = str(text)
    if not text or re.search(r"[{}\\\s\[\]$\"]", text):
        raise ValueError(f"{text!r} cannot be passed to OpenSTA, a path or name must have no space, brace, "
                         "bracket, backslash, quote or dollar sign")
    return "{" + text + "}"


def script(liberty, harnesses, template=TEMPLATE) -> str:
    """The template with the Liberty and harness lists set ahead of it."""
    template = Path(template)
    if not template.is_file():
        raise StaError(f"the OpenSTA template {template} does not exist")
    entries = []
    for harness in harnesses:
        nets = " ".join(_braced(net) for net in harness.nets)
        entries.append(f"    {{{_braced(harness.design)} {_braced(Path(harness.verilog).resolve())} "
                       f"{_braced(Path(harness.spef).resolve())} {{{nets}}}}}")
    lines = [f"set liberty_files [list {' '.join(_braced(Path(path).resolve()) for path in liberty)}]",
             "set harnesses [list \\", *(entry + " \\" for entry in entries), "]", ""]
    return "\n".join(lines) + template.read_text()


def run(liberty, harnesses, run_dir, timeout=STA_TIMEOUT) -> ReadCheck:
    """OpenSTA in batch in run_dir, one thread, reading the Liberty once and
    then every harness with its SPEF."""
    harnesses = list(harnesses)
    if not harnesses:
        raise ValueError("no harness was given, the read check needs at least one")
    designs = [harness.design for harness in harnesses]
    if len(set(designs)) != len(designs):
        raise ValueError(f"harness designs {', '.join(designs)} are not distinct, each must be")
    for harness in harnesses:
        if not harness.drivers or set(harness.drivers) != set(harness.capacitance):
            raise ValueError(f"harness {harness.design} gives drivers of {', '.join(harness.drivers) or 'no net'} "
                             f"and capacitance of {', '.join(harness.capacitance) or 'no net'}, "
                             "both must name the same line nets")
    text = execute(script(liberty, harnesses), run_dir, "read_spef", timeout)
    try:
        return parse(text, harnesses)
    except StaError as error:
        raise StaError(f"{error}, run folder {run_dir}, see sta.log") from None


def execute(text, run_dir, name, timeout=STA_TIMEOUT) -> str:
    """OpenSTA in batch in run_dir on one thread, running the script text
    written to NAME.tcl; its output goes to NAME.log and is returned."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    command_file = run_dir / f"{name}.tcl"
    log = run_dir / ("sta.log" if name == "read_spef" else f"{name}.log")
    command_file.write_text(text)

    program = shutil.which("sta")
    if program is None:
        raise StaError(f"OpenSTA (sta) is not on PATH, run folder {run_dir}")
    environment = dict(os.environ, HOME=str(run_dir.resolve()))
    command = [program, "-no_init", "-no_splash", "-threads", "1", "-exit", command_file.name]
    try:
        result = subprocess.run(command, cwd=run_dir, env=environment, stdin=subprocess.DEVNULL,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                errors="replace", timeout=timeout, preexec_fn=tool_start())
    except subprocess.TimeoutExpired as expired:
        output = expired.stdout or ""
        log.write_text(output.decode(errors="replace") if isinstance(output, bytes) else output)
        raise StaError(f"OpenSTA did not finish in {timeout} s, run folder {run_dir}, see {log.name}") from None
    log.write_text(result.stdout)
    if result.returncode != 0:
        last = [line for line in result.stdout.splitlines() if line.strip()][-1:]
        said = f": {last[0]}" if last else ""
        raise StaError(f"OpenSTA exited with {result.returncode}, run folder {run_dir}, see {log.name}{said}")
    return result.stdout


def check(harnesses, corner, run_dir, kit="sky130A", pdk_root=None, timeout=STA_TIMEOUT) -> ReadCheck:
    return run(corner_liberty(corner, kit, pdk_root), harnesses, run_dir, timeout=timeout)


# reading the log

def _fail(number, line, where):
    raise StaError(f"OpenSTA output line {number} {where} is not a line that the reader knows: {line!r}")


def _marked(line):
    return line[len(MARK):] if line.startswith(MARK) else None


def liberty_section(text) -> tuple[str, list, list, int]:
    """OpenSTA's version, the warnings printed while the Liberty was read
    (Liberty file and line), the output's non-blank lines and the position
    of the first line after the Liberty."""
    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines or not (_marked(lines[0][1]) or "").startswith("version "):
        raise StaError("OpenSTA output does not start with its version")
    version = _marked(lines[0][1]).split(" ", 1)[1].strip()

    liberty = None
    liberty_warnings = []
    position = 1
    while True:
        if position == len(lines):
            raise StaError("OpenSTA output stops while the Liberty is read")
        number, line = lines[position]
        position += 1
        mark = _marked(line)
        if mark == "liberty read":
            return version, liberty_warnings, lines, position
        if mark is not None and mark.startswith("liberty "):
            liberty = mark.split(" ", 1)[1]
        elif WARNING.match(line) and liberty is not None:
            named = FILE_LINE.match(WARNING.match(line).group(2))
            liberty_warnings.append((named.group(1) if named else liberty, line))
        elif ERROR.match(line):
            raise StaError(f"OpenSTA reported an error while the Liberty was read: {line}")
        else:
            _fail(number, line, "while the Liberty was read")


def parse(text, harnesses) -> ReadCheck:
    """Split OpenSTA's output at the end of the Liberty: warnings before it
    belong to the kit, every warning or error after it to a harness."""
    version, liberty_warnings, lines, position = liberty_section(text)

    # harnesses
    checks = []
    for harness in harnesses:
        if position == len(lines):
            raise StaError(f"OpenSTA output stops before harness {harness.design}")
        number, line = lines[position]
        if _marked(line) != f"harness {harness.design}":
            _fail(number, line, f"where harness {harness.design} starts")
        end = position + 1
        while end < len(lines) and _marked(lines[end][1]) != f"end {harness.design}":
            end += 1
        if end == len(lines):
            raise StaError(f"OpenSTA output stops inside harness {harness.design}")
        checks.append(_harness(harness, lines[position + 1:end]))
        position = end + 1
    rest = lines[position:]
    if not rest:
        raise StaError("OpenSTA output stops without the script's last line")
    if len(rest) > 1 or _marked(rest[0][1]) != "done":
        _fail(*rest[0], "after the last harness")
    return ReadCheck(version=version, liberty_warnings=liberty_warnings, harnesses=checks)


def _harness(harness, lines) -> HarnessCheck:
    """Warnings and errors of one harness, and its blocks: the annotation
    report and one report per line net."""
    check = HarnessCheck(harness.design)
    blocks = {}
    current = None
    for number, line in lines:
        mark = _marked(line)
        if mark is not None:
            if mark.startswith("failed "):
                check.errors.append(line)
                continue
            if mark == "annotation" or (mark.startswith("net ") and mark[4:] in harness.drivers):
                if mark in blocks:
                    _fail(number, line, f"in harness {harness.design}, a second time")
                current = blocks[mark] = []
                continue
            _fail(number, line, f"in harness {harness.design}")
        if WARNING.match(line):
            check.warnings.append(line)
        elif ERROR.match(line):
            check.errors.append(line)
        elif current is None:
            _fail(number, line, f"in harness {harness.design}")
        else:
            current.append((number, line))

    listed = _annotation(blocks.get("annotation"), harness)
    for net, driver in harness.drivers.items():
        if listed is None or driver in listed:
            check.unannotated.append(net)
        report = _net(blocks.get(f"net {net}"), net, harness)
        expected = harness.capacitance[net] * 1e15
        if report is None or "wire" not in report or "named" not in report:
            check.mismatched.append(f"{net}: no wire capacitance from OpenSTA")
            continue
        if report.get("drivers") != 1 or report.get("loads") != 1:
            check.errors.append(f"{net}: {report.get('drivers')} drivers and {report.get('loads')} loads in "
                                "OpenSTA, the harness gives one of each")
        worst = max(report["wire"], key=lambda value: abs(value - expected))
        if not abs(worst - expected) <= CAPACITANCE_TOLERANCE * abs(expected):
            check.mismatched.append(f"{net}: wire capacitance {worst:.6f} fF in OpenSTA, "
                                    f"{expected:.6f} fF in FERN's model")
    return check


def _annotation(lines, harness):
    """Driver pins that report_parasitic_annotation lists as unannotated or
    partially unannotated, None without a whole report."""
    if lines is None:
        return None
    counts = {}
    listed = {}
    kind = None
    for number, line in lines:
        found = FOUND.match(line)
        if found:
            kind = found.group(2)
            if kind in counts:
                _fail(number, line, f"in the annotation report of harness {harness.design}, a second time")
            counts[kind] = int(found.group(1))
            listed[kind] = []
            continue
        pin = LISTED.match(line)
        if kind is None or not pin:
            _fail(number, line, f"in the annotation report of harness {harness.design}")
        if len(pin.group(1)) == 1:
            listed[kind].append(pin.group(2))
        elif kind != "partially unannotated" or not listed[kind]:
            _fail(number, line, f"in the annotation report of harness {harness.design}")
    if set(counts) != {"unannotated", "partially unannotated"}:
        return None
    for kind, count in counts.items():
        if len(listed[kind]) != count:
            raise StaError(f"OpenSTA counted {count} {kind} drivers in harness {harness.design} "
                           f"and listed {len(listed[kind])}")
    return set(listed["unannotated"]) | set(listed["partially unannotated"])


def _net(lines, net, harness):
    if lines is None:
        return None
    report = {}
    for number, line in lines:
        wire = WIRE.match(line)
        count = COUNT.match(line)
        if line == f"Net {net}":
            report["named"] = True
        elif wire:
            report["wire"] = [float(value) for value in wire.groups() if value is not None]
        elif count:
            report[count.group(1)] = int(count.group(2))
        elif not any(pattern.match(line) for pattern in NET_REPORT):
            _fail(number, line, f"in a net report of harness {harness.design}")
    return report
