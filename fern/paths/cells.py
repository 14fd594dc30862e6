import re
import shutil
from dataclasses import dataclass
from pathlib import Path

from fern.paths.gpio import LIBRARY, NETLIST, SPICEINIT, kit_path, substitute_esd
from fern.paths.spicetext import statements, subckt_tree
from fern.parasitics.spef import GPIO
from fern.tech import TechError

HD_NETLIST = "{kit}/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
HD_CELLS = ("sky130_fd_sc_hd__clkbuf_8", "sky130_fd_sc_hd__inv_4", "sky130_fd_sc_hd__dfxtp_1",
            "sky130_fd_sc_hd__buf_16")
PATH_CELLS = HD_CELLS + (GPIO,)


@dataclass(frozen=True)
class Cells:
    """Netlist file of the path cells, with the ESD substitute in place, and
    the model lines that go before it in a deck."""

    path: Path
    models: str
    source: str
    ports: dict
    corner: str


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


def _write(text, run_dir, substitute, where, models, source, corner) -> Cells:
    text = substitute_esd(text, substitute, where)
    ports = {cell: subckt_ports(text, cell, where) for cell in PATH_CELLS}
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    path = run_dir / "cells.spice"
    path.write_text(text)
    return Cells(path.resolve(), models, source, ports, corner)


def kit_cells(run_dir, corner, temp, substitute, kit="sky130A", pdk_root=None) -> Cells:
    """The kit's plain netlists of the four hd cells and the gpiov2 in one
    file, with the combined model library's section of the corner."""
    hd_path = kit_path(HD_NETLIST, kit, pdk_root)
    hd = Path(hd_path).read_text()
    io_path = kit_path(NETLIST, kit, pdk_root)
    text = "".join(_cell_text(hd, cell, hd_path) for cell in HD_CELLS) + subckt_tree(
        Path(io_path).read_text(), GPIO, io_path)
    models = f'.lib "{kit_path(LIBRARY, kit, pdk_root)}" {corner}\n.temp {temp:g}'
    source = (f"the kit's plain netlists ({hd_path} for the hd cells, {io_path} for the gpiov2) and the "
              f"{corner} section of {kit_path(LIBRARY, kit, pdk_root)}")
    return _write(text, run_dir, substitute, f"{hd_path} and {io_path}", models, source, corner)


def signoff_cells(netlist, header, run_dir, substitute, corner) -> Cells:
    """The cells that signoff hands a bench ($SIGNOFF_NETLIST) under the
    model header of its corner ($SIGNOFF_HEADER), which sets the temperature."""
    for path, what in ((netlist, "cell netlist"), (header, "model header")):
        if not Path(path).is_file():
            raise TechError(f"signoff's {what} {path} is missing")
    source = f"the netlists that signoff gave ({netlist}) under its header {header}"
    return _write(Path(netlist).read_text(), run_dir, substitute, str(netlist), f'.include "{header}"', source,
                  corner)


def prepare(folder, kit="sky130A", pdk_root=None):
    """The kit's start-up file in a run folder, because its models need the
    compatibility mode that file selects."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(kit_path(SPICEINIT, kit, pdk_root), folder / ".spiceinit")
