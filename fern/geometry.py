import math
import os
import re
import tempfile
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

import klayout.db as db

from fern.ranges import H_SI_ALLOWED, SIGMA_SI_ALLOWED, h_si_allowed, number, sigma_si_allowed
from fern.tech import TechError, gds_layers

NM = 1e-9
UM = 1e-6
DBU_UM = 0.001
KINDS = ("signal", "power")
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")
CASE_KEYS = ("layer", "widths", "gaps", "nets", "kinds", "length", "sigma_si", "h_si", "source", "ports")
PORT_KEYS = ("name", "line", "ret")
PORT_OPTIONS = ("far_end_ohms",)
GDS_HEADER = b"\x00\x06\x00\x02"


class GeometryError(Exception):
    pass


@dataclass(frozen=True)
class Port:
    """A port drives its line's near end. The far end is shorted to the return,
    or joined to it through far_end_ohms where the shorted line resonates
    within the band of the impedance checks."""

    name: str
    line: str
    ret: str
    far_end_ohms: float | None = None


@dataclass(frozen=True)
class Line:
    net: str
    kind: str
    layer: str
    width: float
    x0: float
    x1: float
    y: float


@dataclass(frozen=True)
class Case:
    name: str
    layer: str
    lines: tuple[Line, ...]
    length: float
    sigma_si: float
    h_si: float
    source: str
    ports: tuple[Port, ...]

    def line(self, net: str) -> Line:
        for line in self.lines:
            if line.net == net:
                return line
        raise GeometryError(f"case {self.name}: no line named {net!r}")

    def port(self, name: str) -> Port:
        for port in self.ports:
            if port.name == name:
                return port
        raise GeometryError(f"case {self.name}: no port named {name!r}")


# case table

def load_cases(path: str | Path = "tests/cases/cases.toml") -> dict[str, Case]:
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise GeometryError(f"{path}: cannot read the case table ({error})") from None
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise GeometryError(f"{path}: not valid TOML ({error})") from None
    if not table:
        raise GeometryError(f"{path}: the case table holds no case")
    return {name: _parse_case(path, name, entry) for name, entry in table.items()}


def _parse_case(path, name, entry):
    def fail(reason):
        raise GeometryError(f"{path}: case {name}: {reason}")

    if not NAME.match(name):
        fail("a case name must be letters, digits and underscores")
    if not isinstance(entry, dict):
        fail("must be a table of keys")
    missing = [key for key in CASE_KEYS if key not in entry]
    if missing:
        fail(f"missing key {', '.join(missing)}")
    unknown = sorted(set(entry) - set(CASE_KEYS))
    if unknown:
        fail(f"unknown key {', '.join(unknown)}")

    layer = entry["layer"]
    if not isinstance(layer, str) or not layer:
        fail("layer must be a layer name such as met4")
    widths = [_nanometres(value, f"widths[{i}]", fail) for i, value in enumerate(_list(entry, "widths", fail))]
    gaps = [_nanometres(value, f"gaps[{i}]", fail) for i, value in enumerate(_list(entry, "gaps", fail))]
    nets = _list(entry, "nets", fail)
    kinds = _list(entry, "kinds", fail)
    if not widths:
        fail("widths is empty, a case needs at least one line")
    if len(gaps) != len(widths) - 1:
        fail(f"{len(widths)} widths need {len(widths) - 1} gaps, found {len(gaps)}")
    if len(nets) != len(widths):
        fail(f"{len(widths)} widths need {len(widths)} nets, found {len(nets)}")
    if len(kinds) != len(widths):
        fail(f"{len(widths)} widths need {len(widths)} kinds, found {len(kinds)}")
    for net in nets:
        if not isinstance(net, str) or not NAME.match(net):
            fail(f"net {net!r} must be letters, digits and underscores")
    duplicates = sorted({net for net in nets if nets.count(net) > 1})
    if duplicates:
        fail(f"net {', '.join(duplicates)} appears more than once")
    for kind in kinds:
        if kind not in KINDS:
            fail(f"kind {kind!r} is neither signal nor power")

    length = _nanometres(entry["length"], "length", fail)
    if length <= max(widths):
        fail(f"length {length / 1000} um must exceed every width, lines run along x")
    sigma_si = _positive(entry["sigma_si"], "sigma_si", fail)
    if not sigma_si_allowed(sigma_si):
        fail(f"{SIGMA_SI_ALLOWED}, found {number(sigma_si)}")
    h_si = _positive(entry["h_si"], "h_si", fail)
    if not h_si_allowed(h_si * UM):
        fail(f"{H_SI_ALLOWED}, found {number(h_si)} um")
    source = entry["source"]
    if not isinstance(source, str) or not source.strip():
        fail("source must say where sigma_si and h_si come from")

    # lines stacked upward from y = 0
    lines = []
    bottom = 0
    for index, (net, kind, width) in enumerate(zip(nets, kinds, widths)):
        lines.append(Line(net, kind, layer, width * NM, 0.0, length * NM, (bottom + width / 2) * NM))
        if index < len(gaps):
            bottom += width + gaps[index]

    ports = _parse_ports(_list(entry, "ports", fail), dict(zip(nets, kinds)), fail)
    return Case(name, layer, tuple(lines), length * NM, sigma_si, h_si * UM, source.strip(), ports)


def _parse_ports(entries, kinds, fail):
    if not entries:
        fail("ports is empty, a case needs at least one port")
    ports = []
    for index, entry in enumerate(entries):
        if not isinstance(entry, dict):
            fail(f"ports[{index}] must be a table with name, line and ret")
        missing = [key for key in PORT_KEYS if key not in entry]
        if missing:
            fail(f"ports[{index}] is missing key {', '.join(missing)}")
        unknown = sorted(set(entry) - set(PORT_KEYS) - set(PORT_OPTIONS))
        if unknown:
            fail(f"ports[{index}] has unknown key {', '.join(unknown)}")
        name, line, ret = (entry[key] for key in PORT_KEYS)
        if not isinstance(name, str) or not NAME.match(name):
            fail(f"port name {name!r} must be letters, digits and underscores")
        if line not in kinds:
            fail(f"port {name} drives {line!r}, which is not a net of the case")
        if ret != "0":
            if ret not in kinds:
                fail(f"port {name} returns through {ret!r}, which is neither node 0 nor a net of the case")
            if ret == line:
                fail(f"port {name} returns through its own line {line}")
            if kinds[ret] != "power":
                fail(f"port {name} returns through signal line {ret}, a loop port returns through a power bus")
        far = entry.get("far_end_ohms")
        if far is not None:
            far = _positive(far, f"port {name} far_end_ohms", fail)
        ports.append(Port(name, line, ret, far))
    names = [port.name for port in ports]
    duplicates = sorted({name for name in names if names.count(name) > 1})
    if duplicates:
        fail(f"port {', '.join(duplicates)} appears more than once")
    return tuple(ports)


def _list(entry, key, fail):
    value = entry[key]
    if not isinstance(value, list):
        fail(f"{key} must be a list")
    return value


def _positive(value, key, fail):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        fail(f"{key} must be a positive number, found {value!r}")
    return float(value)


def _nanometres(value, key, fail):
    value = _positive(value, key, fail)
    count = value * 1000
    if abs(count - round(count)) > 1e-6:
        fail(f"{key} = {value} um is not a whole number of 1 nm database units")
    return round(count)


# gds writer

def _layer_pair(layer, layers, where):
    if layers is None:
        layers = gds_layers()
    if layer not in layers:
        raise GeometryError(f"{where}: layer {layer!r} is not in the kit's layer map ({', '.join(sorted(layers))})")
    drawing, label = layers[layer]
    return tuple(drawing), tuple(label)


def _dbu(value):
    return round(value / (DBU_UM * UM))


def write_gds(case: Case, path: str | Path, layers: dict | None = None) -> None:
    path = Path(path)
    where = f"{path}: case {case.name}"
    drawing, label = _layer_pair(case.layer, layers, where)
    if not NAME.match(case.name):
        raise GeometryError(f"{where}: the case name is not a valid cell name")

    layout = db.Layout()
    layout.dbu = DBU_UM
    cell = layout.create_cell(case.name)
    drawing_index = layout.layer(*drawing)
    label_index = layout.layer(*label)
    for line in case.lines:
        if line.layer != case.layer:
            raise GeometryError(f"{where}: line {line.net} is on {line.layer}, the case is on {case.layer}")
        left, right = _dbu(line.x0), _dbu(line.x1)
        bottom, top = _dbu(line.y - line.width / 2), _dbu(line.y + line.width / 2)
        if right - left <= top - bottom or top <= bottom:
            raise GeometryError(f"{where}: line {line.net} must have positive width and run along x")
        cell.shapes(drawing_index).insert(db.Box(left, bottom, right, top))
        cell.shapes(label_index).insert(db.Text(line.net, db.Trans((left + right) // 2, (bottom + top) // 2)))

    # timestamps off so that a rerun writes the same bytes
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False

    # write beside the target, then rename, so a failure leaves no file
    folder = path.parent if str(path.parent) else Path(".")
    try:
        handle, temporary = tempfile.mkstemp(prefix=f".{path.name}.", suffix=".tmp", dir=folder)
    except OSError as error:
        raise GeometryError(f"{where}: cannot write in {folder} ({error.strerror})") from None
    os.close(handle)
    try:
        layout.write(temporary, options)
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except (RuntimeError, OSError) as error:
        os.unlink(temporary)
        raise GeometryError(f"{where}: cannot write ({error})") from None


# gds reader

def _load(path):
    try:
        with path.open("rb") as stream:
            head = stream.read(4)
    except OSError as error:
        raise GeometryError(f"{path}: cannot read ({error.strerror})") from None
    if not head:
        raise GeometryError(f"{path}: empty file")
    if head != GDS_HEADER:
        raise GeometryError(f"{path}: not a GDS stream file (no HEADER record at the start)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).split(", in file")[0]
        raise GeometryError(f"{path}: unreadable or truncated GDS ({reason})") from None
    return layout


def _describe(shape, cell, info):
    if shape.is_box():
        text = f"box {shape.dbox}"
    elif shape.is_polygon() or shape.is_simple_polygon():
        text = f"polygon {shape.dpolygon}"
    elif shape.is_path():
        text = f"path {shape.dpath}"
    elif shape.is_text():
        text = f"text {shape.dtext.string!r} at ({shape.dtext.x:g}, {shape.dtext.y:g})"
    else:
        text = shape.to_s()
    return f"{text} um on {info.layer}/{info.datatype} in cell {cell}"


def _box_um(box, dbu):
    return f"({box.left * dbu:g}, {box.bottom * dbu:g}; {box.right * dbu:g}, {box.top * dbu:g}) um"


def read_gds(path: str | Path, layer: str, kinds: dict[str, str] | None = None,
             layers: dict | None = None) -> tuple[Line, ...]:
    path = Path(path)
    drawing, label = _layer_pair(layer, layers, str(path))
    layout = _load(path)

    def fail(reason):
        raise GeometryError(f"{path}: {reason}")

    tops = layout.top_cells()
    if not tops:
        fail("no top cell")
    if len(tops) > 1:
        fail(f"several top cells ({', '.join(sorted(cell.name for cell in tops))}), expected one")
    top = tops[0]

    # collect rectangles and labels through the hierarchy
    rectangles = []
    labels = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        pair = (info.layer, info.datatype)
        iterator = layout.begin_shapes(top, index)
        while not iterator.at_end():
            shape, transform = iterator.shape(), iterator.trans()
            described = _describe(shape, iterator.cell().name, info)
            if pair == drawing:
                if shape.is_path():
                    fail(f"{described}: a path is not accepted, draw each line as a rectangle")
                if shape.is_text():
                    fail(f"{described}: a text on the drawing datatype, labels go on {label[0]}/{label[1]}")
                if not (shape.is_box() or shape.is_polygon() or shape.is_simple_polygon()):
                    fail(f"{described}: only rectangles are accepted on the drawing datatype")
                polygon = shape.polygon.transformed(transform)
                if not polygon.is_box():
                    fail(f"{described}: polygon is not a rectangle")
                rectangles.append((polygon.bbox(), described))
            elif pair == label:
                if not shape.is_text():
                    fail(f"{described}: only texts are accepted on the label datatype")
                text = shape.text.transformed(transform)
                labels.append((text.string, db.Point(text.x, text.y), described))
            else:
                fail(f"{described}: layer {info.layer}/{info.datatype} is neither the {layer} drawing "
                     f"{drawing[0]}/{drawing[1]} nor its label {label[0]}/{label[1]}")
            iterator.next()

    if not rectangles:
        fail(f"no rectangle on the {layer} drawing datatype {drawing[0]}/{drawing[1]}")

    # rectangles
    for box, described in rectangles:
        if box.width() <= box.height():
            fail(f"{described}: the rectangle runs along y, lines must run along x")
    for first in range(len(rectangles)):
        for second in range(first + 1, len(rectangles)):
            if rectangles[first][0].touches(rectangles[second][0]):
                fail(f"{rectangles[first][1]} and {rectangles[second][1]}: the rectangles overlap or touch")

    # one label per rectangle
    names = [[] for _ in rectangles]
    for string, point, described in labels:
        inside = [i for i, (box, _) in enumerate(rectangles) if box.contains(point)]
        if not inside:
            fail(f"{described}: the label is outside every rectangle")
        names[inside[0]].append(string)
    for (box, described), found in zip(rectangles, names):
        if not found:
            fail(f"{described}: the rectangle has no label")
        if len(found) > 1:
            fail(f"{described}: the rectangle has {len(found)} labels ({', '.join(found)}), expected one")
    nets = [found[0] for found in names]
    for net, (box, described) in zip(nets, rectangles):
        if not NAME.match(net):
            fail(f"{described}: label {net!r} is not a net name")
        if nets.count(net) > 1:
            fail(f"net {net} labels {nets.count(net)} rectangles")
        if kinds is not None and kinds.get(net) not in KINDS:
            fail(f"net {net} has no kind (signal or power) in the table")

    scale = layout.dbu * UM
    lines = [
        Line(net, kinds[net] if kinds is not None else "signal", layer, box.height() * scale,
             box.left * scale, box.right * scale, (box.bottom + box.top) / 2 * scale)
        for net, (box, _) in zip(nets, rectangles)
    ]
    return tuple(sorted(lines, key=lambda line: (line.y, line.x0)))


def case_from_gds(case: Case, path) -> Case:
    """The case as its GDS draws it, refused where the GDS no longer matches the table."""
    _layer_pair(case.layer, None, f"case {case.name}")
    if not Path(path).exists():
        raise GeometryError(f"{path}: no GDS for case {case.name}; run fern cases to write it")
    found = read_gds(path, case.layer)
    table_nets = sorted(line.net for line in case.lines)
    gds_nets = sorted(line.net for line in found)
    if gds_nets != table_nets:
        raise GeometryError(f"{path}: nets {', '.join(gds_nets)} differ from case {case.name} "
                            f"({', '.join(table_nets)}); run fern cases to rewrite the GDS")
    for line in found:
        table = case.line(line.net)
        for what in ("width", "x0", "x1", "y"):
            drawn, wanted = getattr(line, what), getattr(table, what)
            if abs(drawn - wanted) > NM / 2:
                raise GeometryError(f"{path}: line {line.net} has {what} {drawn / UM:.6g} um, case {case.name} "
                                    f"in the table gives {wanted / UM:.6g} um; run fern cases to rewrite the GDS")
    lines = tuple(replace(line, kind=case.line(line.net).kind) for line in found)
    length = max(line.x1 for line in lines) - min(line.x0 for line in lines)
    return replace(case, lines=lines, length=length)
