import re
import shutil
from dataclasses import dataclass
from pathlib import Path

from fern.paths.extraction import HD_CELLS, HD_NETLIST, extracted_netlist, kit_folder, read_record
from fern.paths.gpio import LIBRARY, NETLIST, SPICEINIT, kit_path, substitute_esd
from fern.paths.spicetext import statements, subckt_tree
from fern.parasitics.spef import GPIO
from fern.tech import TechError

PATH_CELLS = HD_CELLS + (GPIO,)
NETLISTS = ("extracted", "plain")
INCLUDE = re.compile(r"""^\.include\s+["']?([^"'\s]+)["']?\s*$""", re.IGNORECASE)
# narrow ESD nfet cards of the gpiov2: one subcircuit placed twice in the kit's
# netlist, two cards once the layout is extracted flat
ESD_CARDS = {"plain": 1, "extracted": 2}


@dataclass(frozen=True)
class Cells:
    """Netlist file of the path cells, with the ESD substitute in place, and
    the model lines that go before it in a deck."""

    path: Path
    models: str
    source: str
    ports: dict
    corner: str
    netlists: str = "plain"


def subckt_ports(text, name, where) -> list[str]:
    """Port names of subcircuit name, which the text must define exactly once."""
    wanted = name.lower()
    ports = [joined.split()[2:] for _, _, joined in statements(text)
             if joined.lower().startswith(".subckt ") and len(joined.split()) > 1
             and joined.split()[1].lower() == wanted]
    if len(ports) != 1:
        raise TechError(f"{where}: subcircuit {name} is defined {len(ports)} times, once was expected")
    return [port for port in ports[0] if "=" not in port]


def instance(label, cell, ports, connections) -> str:
    """Instance card of cell with each port joined to the node that
    connections gives it."""
    missing = [port for port in ports if port not in connections]
    if missing:
        raise ValueError(f"instance {label} of {cell}: no node for port {', '.join(missing)}")
    unknown = sorted(set(connections) - set(ports))
    if unknown:
        raise ValueError(f"instance {label} of {cell}: {', '.join(unknown)} is not a port of the cell")
    return f"x{label} {' '.join(connections[port] for port in ports)} {cell}"


def _cell_text(text, name, where) -> str:
    found = re.findall(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*\n?", text,
                       re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if len(found) != 1:
        raise TechError(f"{where}: subcircuit {name} is defined {len(found)} times, once was expected")
    return found[0]


def _write(text, run_dir, substitute, where, models, source, corner, netlists) -> Cells:
    if netlists not in NETLISTS:
        raise ValueError(f"cell netlists {netlists!r} are not known, they are {' or '.join(NETLISTS)}")
    text = substitute_esd(text, substitute, where, ESD_CARDS[netlists])
    ports = {cell: subckt_ports(text, cell, where) for cell in PATH_CELLS}
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    path = run_dir / "cells.spice"
    path.write_text(text)
    return Cells(path.resolve(), models, source, ports, corner, netlists)


def kit_cells(run_dir, corner, temp, substitute, kit="sky130A", pdk_root=None, netlists="plain",
              folder=None) -> Cells:
    """The four hd cells and the gpiov2 in one file, extracted from the kit's
    layout or the kit's plain netlists, with the combined model library's
    section of the corner."""
    library = kit_path(LIBRARY, kit, pdk_root)
    models = f'.lib "{library}" {corner}\n.temp {temp:g}'
    if netlists == "extracted":
        paths = [extracted_netlist(cell, kit, folder) for cell in PATH_CELLS]
        record = read_record(kit_folder(kit, folder))
        magic = sorted({entry["magic"] for entry in record["libraries"].values()})
        text = "".join(path.read_text() for path in paths)
        source = (f"the kit's cells extracted from its layout by Magic {' and '.join(magic)} with device areas "
                  f"and perimeters and every parasitic capacitance ({paths[0].parent}) and the {corner} section "
                  f"of {library}")
        return _write(text, run_dir, substitute, f"the extracted cells in {paths[0].parent}", models, source,
                      corner, netlists)
    hd_path = kit_path(HD_NETLIST, kit, pdk_root)
    hd = Path(hd_path).read_text()
    io_path = kit_path(NETLIST, kit, pdk_root)
    text = "".join(_cell_text(hd, cell, hd_path) for cell in HD_CELLS) + subckt_tree(
        Path(io_path).read_text(), GPIO, io_path)
    source = (f"the kit's plain netlists ({hd_path} for the hd cells, {io_path} for the gpiov2) and the "
              f"{corner} section of {library}")
    return _write(text, run_dir, substitute, f"{hd_path} and {io_path}", models, source, corner, netlists)


def signoff_cells(netlist, header, run_dir, substitute, corner, netlists="extracted") -> Cells:
    """The cells that signoff hands a bench ($SIGNOFF_NETLIST) under the
    model header of its corner ($SIGNOFF_HEADER), which sets the temperature.
    netlists says which gpiov2 the configuration gives signoff."""
    for path, what in ((netlist, "cell netlist"), (header, "model header")):
        if not Path(path).is_file():
            raise TechError(f"signoff's {what} {path} is missing")
    source = f"the netlists that signoff gave ({netlist}, the gpiov2 {netlists}) under its header {header}"
    return _write(included(Path(netlist)), run_dir, substitute, str(netlist), f'.include "{header}"', source,
                  corner, netlists)


def included(path) -> str:
    """Text of a netlist with each file that it includes written in its place,
    because signoff includes a cell given as netlist = ... by reference and the
    ESD substitute must reach its cards."""
    lines = []
    for line in Path(path).read_text().splitlines(keepends=True):
        named = INCLUDE.match(line)
        if not named:
            lines.append(line)
            continue
        target = Path(named.group(1))
        target = target if target.is_absolute() else Path(path).parent / target
        if not target.is_file():
            raise TechError(f"{path}: the included file {target} is missing")
        text = target.read_text()
        lines.append(f"* {line.strip()}, written in place by FERN\n" + text + ("" if text.endswith("\n") else "\n"))
    return "".join(lines)


def prepare(folder, kit="sky130A", pdk_root=None):
    """The kit's start-up file in a run folder, because its models need the
    compatibility mode that file selects."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(kit_path(SPICEINIT, kit, pdk_root), folder / ".spiceinit")
