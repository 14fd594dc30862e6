import argparse
import fcntl
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
import time
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from fern.common import tool_start
from fern.parasitics.capacitance import farads
from fern.parasitics.spef import GPIO
from fern.paths.gpio import NETLIST, kit_path
from fern.paths.spicetext import statements, subckt_tree
from fern.provenance import project_file
from fern.tech import TechError, _kit_file, _kit_root, _magic_path

SCRIPT = project_file("magic/extract_cells.tcl")
FOLDER = project_file("build/kit_cells")
HD_NETLIST = "{kit}/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
HD_CELLS = ("sky130_fd_sc_hd__clkbuf_8", "sky130_fd_sc_hd__inv_4", "sky130_fd_sc_hd__dfxtp_1",
            "sky130_fd_sc_hd__buf_16")
NETGEN_SETUP = "{kit}/libs.tech/netgen/{kit}_setup.tcl"
MAGIC_TIMEOUT = 1800
NETGEN_TIMEOUT = 600
RECORD = "record.json"
SOURCES = ("gds", "mag")


@dataclass(frozen=True)
class KitLibrary:
    name: str
    gds: str
    mag: str
    schematic: str
    cells: tuple
    source: str
    why: str


# Magic reads the fd_io GDS with the kit's technology but loses devices in it:
# at 468fd0b the gpiov2 from the GDS held 606 of 686 nfet_g5v0d10v5 and 583 of
# 686 pfet_g5v0d10v5 after 396 extraction errors, and the kit's Magic views
# pass LVS against its netlist
LIBRARIES = {library.name: library for library in (
    KitLibrary("sky130_fd_sc_hd", "{kit}/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds",
               "{kit}/libs.ref/sky130_fd_sc_hd/mag", HD_NETLIST, HD_CELLS, "gds",
               "the GDS, which signoff's own cell extraction reads too"),
    KitLibrary("sky130_fd_io", "{kit}/libs.ref/sky130_fd_io/gds/sky130_fd_io.gds",
               "{kit}/libs.ref/sky130_fd_io/mag", NETLIST, (GPIO,), "mag",
               "the kit's Magic views, because Magic's reading of the GDS drops devices of the output and "
               "input paths (606 of 686 nfet_g5v0d10v5 in a trial), which LVS against the kit's netlist fails"),
)}
CELLS = tuple(cell for library in LIBRARIES.values() for cell in library.cells)

MAGIC_VERSION = re.compile(r"Magic (\d+\.\d+) revision (\d+)")
NETGEN_VERSION = re.compile(r"^Netgen (\S+)", re.MULTILINE)
READ_ERROR = re.compile(r'^Error while reading cell "(?P<cell>[^"]+)" \(byte position \d+\): (?P<message>.*)$')
CELL_COUNTS = re.compile(r"^(?P<cell>\S+): (?:(?P<errors>\d+) errors?)? ?(?:(?P<warnings>\d+) warnings?)?$")
TOTAL = re.compile(r"^Total of (\d+) (errors|warnings)\b")
NO_NODE = re.compile(r"^(?P<statement>\w+)\(\d+\): no such node (?P<node>\S+)$")
FEEDBACK = re.compile(r'^feedback add "(?P<message>(?:[^"\\]|\\.)*)"')
FAULT = re.compile(r"error|fail|couldn't|not found|unknown|invalid|cannot|can't", re.IGNORECASE)
# Magic's messages that name no fault of the cells extracted
HARMLESS = (re.compile(r"^WARNING: RLIMIT_NOFILE is above"),
            re.compile(r"^Mask-hint property number of values is not divisible by four"))
FINAL = re.compile(r"^Final result:\s*(?P<verdict>.*)$", re.MULTILINE)
MATCH = "Circuits match uniquely."
PROPERTY_ERRORS = re.compile(r"^Property errors were found", re.MULTILINE | re.IGNORECASE)
# with at most a few pF on a node this keeps time constants above a millisecond
LEAK = 1e12
METAL_SHORT = re.compile(r"sky130_fd_pr__res_generic_m\d")
JUNCTIONS = ("ad", "pd", "as", "ps")
PARALLEL_FIELDS = JUNCTIONS + ("w", "l")


class ExtractionError(TechError):
    pass


def library_of(cell) -> KitLibrary:
    for library in LIBRARIES.values():
        if cell in library.cells:
            return library
    raise ExtractionError(f"cell {cell} is not one FERN extracts, the cells are {', '.join(CELLS)}")


def kit_folder(kit="sky130A", folder=None) -> Path:
    return Path(folder) if folder is not None else FOLDER / kit


def _layout(root, library, source, kit) -> str:
    """The GDS file or the folder of Magic views of a library."""
    if source == "gds":
        return _kit_file(root, library.gds.format(kit=kit))
    folder = os.path.join(root, library.mag.format(kit=kit))
    if not os.path.isdir(folder):
        raise ExtractionError(f"kit folder missing: looked for {folder}")
    return folder


def _fingerprint(paths) -> str:
    digest = hashlib.sha256()
    for path in paths:
        path = Path(path)
        if path.is_dir():
            stamp = sorted((entry.name, entry.stat().st_size, entry.stat().st_mtime_ns) for entry in path.iterdir())
        else:
            stamp = (path.stat().st_size, path.stat().st_mtime_ns)
        digest.update(f"{path}:{stamp}\n".encode())
    return digest.hexdigest()


def _inputs(kit, pdk_root, sources) -> dict:
    """What an extraction depends on, so that a kept one is reused only while
    it all stands."""
    root = _kit_root(kit, pdk_root)
    files = [_kit_file(root, _magic_path(kit)), _kit_file(root, NETGEN_SETUP.format(kit=kit))]
    for library in LIBRARIES.values():
        files += [_layout(root, library, sources[library.name], kit),
                  _kit_file(root, library.schematic.format(kit=kit))]
    tools = [shutil.which(tool) or tool for tool in ("magic", "netgen")]
    return {"kit": kit, "root": str(root), "sources": sources, "script": SCRIPT.read_text(),
            "files": _fingerprint(files), "tools": _fingerprint([tool for tool in tools if Path(tool).exists()]),
            "preparation": hashlib.sha256(Path(__file__).read_bytes()).hexdigest()}


@dataclass(frozen=True)
class MagicLog:
    """Magic's log of one library, every line read: read errors by cell,
    extraction error and warning counts by cell, and nodes ext2spice did not find."""

    version: str
    read_errors: list
    counts: dict
    missing_nodes: dict
    children: dict
    missing_cells: list
    written: list


def read_magic_log(text, where) -> MagicLog:
    version = MAGIC_VERSION.search(text)
    if not version:
        raise ExtractionError(f"{where}: Magic printed no version line")
    read_errors, counts, missing_cells, written = [], {}, [], []
    children, missing_nodes = {}, {}
    current, done = None, False
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("fern: "):
            words = line.split()
            if words[1] == "cell" and len(words) == 3:
                current = words[2]
            elif words[1] == "child" and len(words) == 4:
                children.setdefault(words[2], []).append(words[3])
            elif words[1] == "missing" and len(words) == 3:
                missing_cells.append(words[2])
            elif words[1] == "written" and len(words) == 3:
                written.append(words[2])
            elif words[1] == "done":
                done = True
            continue
        read = READ_ERROR.match(line)
        if read:
            read_errors.append((read.group("cell"), read.group("message").strip()))
            continue
        counted = CELL_COUNTS.match(line)
        if counted and (counted.group("errors") or counted.group("warnings")):
            counts[counted.group("cell")] = (int(counted.group("errors") or 0), int(counted.group("warnings") or 0))
            continue
        node = NO_NODE.match(line)
        if node:
            if current is None:
                raise ExtractionError(f"{where}: ext2spice missed a node before any cell was loaded: {line!r}")
            missing_nodes.setdefault(current, []).append((node.group("statement"), node.group("node")))
            continue
        if TOTAL.match(line) or any(pattern.match(line) for pattern in HARMLESS):
            continue
        if FAULT.search(line):
            raise ExtractionError(f"{where}: Magic printed a line that FERN does not know: {line!r}")
    if not done:
        raise ExtractionError(f"{where}: Magic stopped before the end of the script")
    return MagicLog(f"{version.group(1)}.{version.group(2)}", read_errors, counts, missing_nodes, children,
                    missing_cells, written)


def tree(children, top) -> list[str]:
    """The top cell and every cell below it."""
    found, waiting = [], [top]
    while waiting:
        cell = waiting.pop()
        if cell not in found:
            found.append(cell)
            waiting.extend(children.get(cell, []))
    return found


def feedback_messages(path) -> Counter:
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"Magic wrote no feedback file {path}")
    return Counter(match.group("message") for match in map(FEEDBACK.match, path.read_text().splitlines()) if match)


def lvs_verdict(text, where) -> str:
    """Netgen's final verdict on the top cell, which must be a unique match,
    and a device of another size is no match, so netgen's word on property
    errors goes with it."""
    verdicts = FINAL.findall(text)
    if not verdicts:
        raise ExtractionError(f"{where}: netgen gave no final result")
    verdict = verdicts[-1].strip()
    if PROPERTY_ERRORS.search(text):
        verdict += " Property errors were found."
    return verdict


def netlist_summary(text, cell, where) -> dict:
    """Devices by model and capacitors of the flat netlist of cell."""
    devices, capacitors, farads, inside = Counter(), 0, 0.0, False
    for _, _, joined in statements(text):
        words = joined.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x"):
            model = [word for word in words[1:] if "=" not in word][-1]
            devices[model] += 1
        elif inside and keyword.startswith("c") and len(words) >= 4:
            capacitors += 1
            farads += _farads(words[3], where)
    if not devices:
        raise ExtractionError(f"{where}: subcircuit {cell} holds no device")
    return {"devices": dict(sorted(devices.items())), "capacitors": capacitors, "capacitance_f": farads}


def _nodes(words) -> list[int]:
    """Positions of the node fields of a card."""
    if words[0][0].lower() == "x":
        return [index for index, word in enumerate(words) if "=" not in word][1:-1]
    return [1, 2]


def floating_nodes(cards, ports) -> list[str]:
    """Nodes that only capacitors reach: metal that no device, resistor or
    port joins, which has no DC path."""
    reached = {}
    for words in cards:
        kind = "c" if words[0][0].lower() == "c" else "other"
        for index in _nodes(words):
            reached.setdefault(words[index], set()).add(kind)
    return sorted(node for node, kinds in reached.items() if kinds == {"c"} and node not in ports)


def _join_metal_shorts(cards, ports) -> tuple[list, int]:
    parent = {}

    def root(node):
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    kept, joined = [], 0
    for words in cards:
        if words[0][0].lower() != "r" or len(words) < 4 or not METAL_SHORT.fullmatch(words[3]):
            kept.append(words)
            continue
        first, second = root(words[1]), root(words[2])
        if first in ports and second in ports and first != second:
            kept.append(words)
            continue
        if second in ports or (first not in ports and second < first):
            first, second = second, first
        if first != second:
            parent[second] = first
        joined += 1
    for words in kept:
        for index in _nodes(words):
            words[index] = root(words[index])
    return kept, joined


def _merge_parallel(cards) -> tuple[list, int]:
    groups, order = {}, []
    for position, words in enumerate(cards):
        fields = dict(word.split("=", 1) for word in words if "=" in word)
        nodes = _nodes(words)
        if words[0][0].lower() != "x" or len(nodes) != 4 or set(fields) != set(PARALLEL_FIELDS):
            order.append(position)
            continue
        drain, gate, source, body = (words[index] for index in nodes)
        if source < drain:
            drain, source = source, drain
            fields["ad"], fields["as"] = fields["as"], fields["ad"]
            fields["pd"], fields["ps"] = fields["ps"], fields["pd"]
        key = (words[nodes[-1] + 1], drain, gate, source, body, fields["w"], fields["l"])
        if key not in groups:
            order.append(key)
        groups.setdefault(key, []).append((words, fields))
    merged, count = [], 0
    for item in order:
        if not isinstance(item, tuple):
            merged.append(cards[item])
            continue
        members = groups[item]
        model, drain, gate, source, body, width, length = item
        if len(members) == 1:
            merged.append(members[0][0])
            continue
        count += len(members) - 1
        merged.append([members[0][0][0], drain, gate, source, body, model]
                      + [f"{key}={value:.9g}" for key, value in merged_junctions(members, float(width)).items()]
                      + [f"w={width}", f"l={length}", f"m={len(members)}"])
    # the merged cards carry nine significant digits
    before, after = junction_totals(cards), junction_totals(merged)
    for model in sorted(set(before) | set(after)):
        first, second = before.get(model, (0.0,) * 3), after.get(model, (0.0,) * 3)
        if any(abs(one - two) > 1e-7 * max(abs(one), 1.0) for one, two in zip(first, second)):
            raise ExtractionError(f"merging the fingers of {model} changed its totals of m w, junction area and "
                                  f"sidewall from {first} to {second}")
    return merged, count


def merged_junctions(members, width) -> dict:
    """Areas and perimeters of one card standing for parallel fingers with a
    multiplier: the mean area, and a perimeter whose part beyond the gate
    width is the mean sidewall. The kit's BSIM4 cards count the gate edge in
    the perimeter (perMod 1) and take a finger's sidewall as its perimeter
    less its width, never below zero, and Magic gives a shared diffusion's
    whole area and perimeter to one finger, so a mean perimeter would lose
    sidewall."""
    count = len(members)
    values = {key: sum(float(fields[key]) for _, fields in members) / count for key in ("ad", "as")}
    for key in ("pd", "ps"):
        values[key] = width + sum(max(float(fields[key]) - width, 0.0) for _, fields in members) / count
    return {key: values[key] for key in JUNCTIONS}


def junction_totals(cards) -> dict:
    """Per device model of the four-terminal cards with areas and perimeters:
    the sums of m w, of m (ad + as) and of the sidewall m (max(pd - w, 0) +
    max(ps - w, 0)), which turning a finger round leaves as they are."""
    totals = {}
    for words in cards:
        fields = dict(word.split("=", 1) for word in words if "=" in word)
        nodes = _nodes(words)
        if words[0][0].lower() != "x" or len(nodes) != 4 or not set(PARALLEL_FIELDS) <= set(fields):
            continue
        multiplier = float(fields.get("m", "1"))
        width = float(fields["w"])
        values = (width, float(fields["ad"]) + float(fields["as"]),
                  max(float(fields["pd"]) - width, 0.0) + max(float(fields["ps"]) - width, 0.0))
        model = words[nodes[-1] + 1]
        totals[model] = tuple(total + multiplier * value
                              for total, value in zip(totals.get(model, (0.0,) * 3), values))
    return totals


def simulation_netlist(text, cell, where) -> tuple[str, dict]:
    """The flat netlist of cell as it is simulated. The kit's metal shorts,
    which Magic writes as res_generic_m devices of a few milliohms, are joined,
    because they stop the operating point's Newton steps. Zero capacitors are
    left out, parallel fingers of one device become one card with a
    multiplier, and each floating node gets a leak to ground."""
    head, ports, cards, inside, ended = [], None, [], False, False
    for _, _, joined in statements(text):
        words = joined.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            ports, inside = words[2:], True
        elif keyword == ".ends" and inside:
            inside, ended = False, True
        elif inside and keyword[0] in "xcrmd":
            cards.append(words)
        elif inside and not keyword.startswith("*"):
            raise ExtractionError(f"{where}: card {words[0]} of {cell} is not one FERN reads")
        elif not inside and ports is None:
            head.append(joined)
    if ports is None or not ended:
        raise ExtractionError(f"{where}: no whole subcircuit {cell}")
    ports_set = set(ports)
    cards, joined = _join_metal_shorts(cards, ports_set)
    capacitors = [words[0][0].lower() == "c" and len(words) >= 4 and _farads(words[3], where) == 0
                  for words in cards]
    zero = sum(capacitors)
    cards, merged = _merge_parallel([words for words, empty in zip(cards, capacitors) if not empty])
    floating = floating_nodes(cards, ports_set)
    lines = head + [f"* FERN: prepared for simulation from Magic's flat netlist: {joined} metal shorts joined, "
                    f"{zero} zero capacitors left out, {merged} parallel fingers merged, {LEAK:g} ohm to "
                    f"ground from each of {len(floating)} nodes that only capacitors reach",
                    f".subckt {cell} {' '.join(ports)}"]
    lines += [" ".join(words) for words in cards]
    lines += [f"Rfern_leak{index} {node} 0 {LEAK:g}" for index, node in enumerate(floating)]
    lines.append(".ends")
    return "\n".join(lines) + "\n", {"metal_shorts": joined, "zero_capacitors": zero,
                                       "parallel_merged": merged, "floating_nodes": len(floating)}


def _farads(text, where) -> float:
    try:
        return farads(text)
    except ValueError:
        raise ExtractionError(f"{where}: capacitance {text!r} is not a number") from None


def _schematic(library, cell, kit, pdk_root) -> str:
    path = kit_path(library.schematic, kit, pdk_root)
    return subckt_tree(Path(path).read_text(), cell, path)


def _tool(command, cwd, timeout, what) -> subprocess.CompletedProcess:
    environment = dict(os.environ, HOME=str(Path(cwd).resolve()))
    try:
        return subprocess.run(command, cwd=cwd, env=environment, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, errors="replace", timeout=timeout,
                              preexec_fn=tool_start())
    except FileNotFoundError:
        raise ExtractionError(f"{command[0]} is not on PATH, needed for {what}") from None
    except subprocess.TimeoutExpired:
        raise ExtractionError(f"{what} did not finish in {timeout} s, run folder {cwd}") from None


def _braced(text) -> str:
    if re.search(r"[{}\s\\]", str(text)):
        raise ExtractionError(f"{text!r} holds a brace, a backslash or white space, which the Magic script "
                              "cannot take")
    return f"{{{text}}}"


def extract_library(library, source, run_dir, kit, pdk_root) -> dict:
    """Magic's extraction of the library's cells into run_dir, and netgen's
    LVS of each against the kit's netlist."""
    if source not in SOURCES:
        raise ExtractionError(f"layout source {source!r} of {library.name} is not known, the sources are "
                              f"{', '.join(SOURCES)}")
    root = _kit_root(kit, pdk_root)
    magicrc = Path(_kit_file(root, f"{kit}/libs.tech/magic/{kit}.magicrc"))
    layout = _layout(root, library, source, kit)
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    gds_file, mag_path = (layout, "") if source == "gds" else ("", layout)
    head = [f"set cells [list {' '.join(_braced(cell) for cell in library.cells)}]",
            f"set gds_file {_braced(gds_file)}", f"set mag_path {_braced(mag_path)}"]
    script = "\n".join(head) + "\n" + SCRIPT.read_text()
    (run_dir / "extract.tcl").write_text(script)

    # the kit's start-up file loads its technology and device generators
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), "extract.tcl"]
    started = time.perf_counter()
    result = _tool(command, run_dir, MAGIC_TIMEOUT, f"Magic's extraction of {library.name}")
    seconds = time.perf_counter() - started
    (run_dir / "magic.log").write_text(result.stdout)
    where = f"Magic's extraction of {library.name}, run folder {run_dir}, magic.log"
    if result.returncode != 0:
        raise ExtractionError(f"{where}: Magic exited with {result.returncode}")
    log = read_magic_log(result.stdout, where)
    if log.missing_cells:
        raise ExtractionError(f"{where}: the layout {layout} holds no cell {', '.join(log.missing_cells)}")

    setup = _kit_file(root, NETGEN_SETUP.format(kit=kit))
    cells = {}
    for cell in library.cells:
        for name in (f"{cell}.spice", f"{cell}.lvs.spice"):
            if name not in log.written or not (run_dir / name).is_file():
                raise ExtractionError(f"{where}: Magic wrote no {name}")
        below = tree(log.children, cell)
        schematic = run_dir / f"{cell}.schematic.spice"
        schematic.write_text(_schematic(library, cell, kit, pdk_root))
        lvs_command = ["netgen", "-batch", "lvs", f"{cell}.lvs.spice {cell}", f"{schematic.name} {cell}", setup,
                       f"{cell}.lvs.out"]
        lvs = _tool(lvs_command, run_dir, NETGEN_TIMEOUT, f"netgen's LVS of {cell}")
        (run_dir / f"{cell}.netgen.log").write_text(lvs.stdout)
        report = run_dir / f"{cell}.lvs.out"
        if lvs.returncode != 0 or not report.is_file():
            raise ExtractionError(f"netgen's LVS of {cell} exited with {lvs.returncode} or wrote no report, run "
                                  f"folder {run_dir}")
        verdict = lvs_verdict(report.read_text(errors="replace"), f"{report}")
        version = NETGEN_VERSION.search(lvs.stdout)
        errors = {name: counts for name, counts in log.counts.items() if name in below and counts[0]}
        read_errors = [(name, message) for name, message in log.read_errors if name in below]
        if verdict != MATCH:
            said = [f"{name}: {message} ({count} time{'s' if count > 1 else ''})" for (name, message), count in
                    Counter(read_errors).most_common(2)]
            if errors:
                said.append(f"{sum(counts[0] for counts in errors.values())} extraction errors in "
                            f"{len(errors)} cells below it")
            raise ExtractionError(f"netgen's LVS of the extracted {cell} against the kit's netlist says "
                                  f"{verdict!r}, so the layout read lost a device or net, run folder {run_dir}"
                                  + (f" (read errors below it: {'; '.join(said)})" if said else ""))
        cells[cell] = {
            "lvs": verdict,
            "netgen": version.group(1) if version else "",
            "lvs_command": " ".join(lvs_command),
            "read_errors": [list(error) for error in read_errors],
            "extraction_errors": {name: counts[0] for name, counts in errors.items()},
            "feedback": dict(feedback_messages(run_dir / f"{cell}.feedback.tcl")),
            "missing_nodes": [list(node) for node in log.missing_nodes.get(cell, [])],
            "cells_below": len(below) - 1,
            **netlist_summary((run_dir / f"{cell}.spice").read_text(), cell, f"{run_dir / cell}.spice"),
        }
    return {"library": library.name, "source": source, "layout": layout, "why": library.why if
            source == library.source else "chosen on the command line", "magic": log.version,
            "command": " ".join(command), "seconds": round(seconds, 1),
            "read_errors_outside": len([error for error in log.read_errors
                                        if not any(error[0] in tree(log.children, cell) for cell in library.cells)]),
            "cells": cells}


def read_record(folder) -> dict | None:
    path = Path(folder) / RECORD
    if not path.is_file():
        return None
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError:
        return None


def extract_kit_cells(kit="sky130A", pdk_root=None, folder=None, sources=None, progress=None) -> dict:
    """The path cells extracted from the kit's layout once per kit, into
    folder; a kept extraction is reused while its inputs stand. A failed
    extraction leaves the kept one as it was."""
    sources = {name: library.source for name, library in LIBRARIES.items()} | dict(sources or {})
    unknown = sorted(set(sources) - set(LIBRARIES))
    if unknown:
        raise ExtractionError(f"library {', '.join(unknown)} is not one FERN extracts, the libraries are "
                              f"{', '.join(LIBRARIES)}")
    folder = kit_folder(kit, folder)
    folder.parent.mkdir(parents=True, exist_ok=True)
    inputs = _inputs(kit, pdk_root, sources)
    with open(folder.parent / f"{folder.name}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        kept = read_record(folder)
        if kept is not None and kept.get("inputs") == inputs and all(
                (folder / f"{cell}.spice").is_file() for cell in CELLS):
            if progress:
                progress(f"kit cells: reused the extraction in {folder}")
            return kept

        building = folder.with_name(folder.name + ".new")
        shutil.rmtree(building, ignore_errors=True)
        started = time.perf_counter()
        with ThreadPoolExecutor(max_workers=len(LIBRARIES)) as pool:
            jobs = {name: pool.submit(extract_library, library, sources[name], building / "runs" / name, kit,
                                      pdk_root) for name, library in LIBRARIES.items()}
            libraries = {name: job.result() for name, job in jobs.items()}
        for library in libraries.values():
            for cell in library["cells"]:
                source = building / "runs" / library["library"] / f"{cell}.spice"
                text, counts = simulation_netlist(source.read_text(), cell, str(source))
                library["cells"][cell].update(counts)
                (building / f"{cell}.spice").write_text(text)
        record = {"inputs": inputs, "seconds": round(time.perf_counter() - started, 1), "libraries": libraries}
        (building / RECORD).write_text(json.dumps(record, indent=1) + "\n")
        shutil.rmtree(folder, ignore_errors=True)
        os.replace(building, folder)
        if progress:
            progress(f"kit cells: extracted {', '.join(CELLS)} in {record['seconds']:.0f} s into {folder}")
        return record


def extracted_netlist(cell, kit="sky130A", folder=None) -> Path:
    """The flat netlist of an extracted cell, which extract_kit_cells must have written."""
    library_of(cell)
    folder = kit_folder(kit, folder)
    path = folder / f"{cell}.spice"
    if read_record(folder) is None or not path.is_file():
        raise ExtractionError(f"no extraction of {cell} in {folder}, run python -m fern.paths.extraction first")
    return path


def report_lines(record, command, failed=None) -> list[str]:
    """A short report of an extraction record, and of a failed layout source
    tried beside it."""
    from fern.markdown import table
    from fern.provenance import fern_commit

    libraries = record["libraries"].values()
    lines = ["# Kit cells extracted from layout", "",
             f"Made by `{command}` at commit {fern_commit()}"
             f"{', with the last paragraph as TEXT' if failed else ''}. Magic "
             f"{' and '.join(sorted({library['magic'] for library in libraries}))} extracts each path cell with "
             "the kit's technology file and start-up script, writing device areas and perimeters and every "
             "parasitic capacitance to ground and between nets, without resistance. The flat netlist with its "
             "capacitors is what the cell paths simulate. A second netlist of the same extraction, written as "
             "the kit's LVS flow writes it, is compared by netgen with the kit's schematic netlist and the "
             "kit's netgen set-up, and the cell is kept only on a unique match, so that no read or extraction "
             f"error below it lost a device or a net. Metal that only capacitors reach (floating nodes) gets "
             f"{LEAK:g} ohm to ground, so that the operating point has a DC path. The whole extraction took "
             f"{record['seconds']:.0f} s with the libraries run side by side. Magic's feedback entries below "
             "are its errors and warnings together.", ""]
    rows = []
    for library in libraries:
        for cell, found in library["cells"].items():
            rows.append((cell, f"{library['source']}", f"{library['seconds']:.0f}", found["lvs"],
                         sum(found["devices"].values()), found["capacitors"],
                         f"{found['capacitance_f'] * 1e12:.4g}", len(found["read_errors"]),
                         sum(found["extraction_errors"].values()), len(found["missing_nodes"]),
                         found.get("floating_nodes", "not counted")))
    lines += table(("cell", "layout", "Magic (s)", "LVS", "devices", "capacitors", "total C (pF)", "read errors",
                    "extraction errors", "nodes ext2spice missed", "floating nodes"), rows) + [""]
    for library in libraries:
        lines.append(f"- {library['library']}: {library['layout']} ({library['why']}). Magic's command: "
                     f"`{library['command']}`. {library['read_errors_outside']} read errors fell in cells that no "
                     "path cell places.")
    for library in libraries:
        for cell, found in library["cells"].items():
            said = [f"{count} of '{message}'" for message, count in sorted(found["feedback"].items())]
            said += [f"'{message}' in {name}" for name, message in found["read_errors"]]
            said += [f"{statement} to {node}" for statement, node in found["missing_nodes"]]
            if said:
                lines.append(f"- {cell}: " + "; ".join(said) + ".")
    if failed:
        lines += ["", failed]
    return lines


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m fern.paths.extraction",
                                     description="the path cells extracted from the kit's layout with Magic")
    parser.add_argument("--kit", default="sky130A")
    parser.add_argument("--folder", help="default build/kit_cells/KIT")
    parser.add_argument("--io-source", choices=SOURCES, help="layout of the gpiov2, default mag")
    parser.add_argument("--report", type=Path, help="write a short report of the extraction here")
    parser.add_argument("--tried", help="a line on another layout source, for the report")
    args = parser.parse_args(argv)
    sources = {"sky130_fd_io": args.io_source} if args.io_source else None
    try:
        record = extract_kit_cells(args.kit, folder=args.folder, sources=sources, progress=print)
    except (TechError, OSError) as error:
        print(f"fern.paths.extraction: {error}", file=sys.stderr)
        return 1
    for library in record["libraries"].values():
        for cell, found in library["cells"].items():
            print(f"{cell}: {library['source']} {library['layout']}, Magic {library['magic']}, "
                  f"{library['seconds']:.0f} s, LVS {found['lvs']}, {sum(found['devices'].values())} devices, "
                  f"{found['capacitors']} capacitors, {len(found['read_errors'])} read errors, "
                  f"{sum(found['extraction_errors'].values())} extraction errors")
    if args.report:
        words = [word for word in (argv if argv is not None else sys.argv[1:]) if word != args.tried]
        command = "python -m fern.paths.extraction " + " ".join(words)
        command = command.replace("--tried", "--tried TEXT")
        args.report.parent.mkdir(parents=True, exist_ok=True)
        args.report.write_text("\n".join(report_lines(record, command.strip(), args.tried)) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
