import ast
import functools
import math
import os
import re
import xml.parsers.expat
from dataclasses import dataclass
from decimal import Decimal


class TechError(Exception):
    pass


@dataclass(frozen=True)
class Source:
    what: str
    value: str
    path: str
    line: int


@dataclass(frozen=True)
class MetalLayer:
    name: str
    z_bottom: float
    thickness: float
    gds_drawing: tuple[int, int]
    gds_label: tuple[int, int]


@dataclass(frozen=True)
class Resistor:
    model: str
    sheet_res: float
    width_bias: float
    tc1: float
    tc2: float
    t_ref: float

    def factor(self, temp: float) -> float:
        delta = temp - self.t_ref
        return 1.0 + self.tc1 * delta + self.tc2 * delta**2

    def resistance(self, width: float, length: float, temp: float) -> float:
        electrical_width = width + self.width_bias
        if electrical_width <= 0.0:
            raise ValueError(
                f"{self.model}: drawn width {width:.6g} m is not wider than the width bias "
                f"{-self.width_bias:.6g} m")
        if length <= 0.0:
            raise ValueError(f"{self.model}: length {length:.6g} m must be positive")
        return self.sheet_res * length / electrical_width * self.factor(temp)


@dataclass(frozen=True)
class Stack:
    kit: str
    corner: str
    temp: float
    res_setting: str
    layers: dict[str, MetalLayer]
    resistors: dict[str, Resistor]
    sources: tuple[Source, ...]

    def resistor(self, layer: str) -> Resistor:
        if layer not in self.resistors:
            raise TechError(
                f"no resistor model for layer {layer!r} in {self.kit} "
                f"(loaded: {', '.join(self.resistors)})")
        return self.resistors[layer]

    def r_dc(self, layer: str, width: float, length: float) -> float:
        return self.resistor(layer).resistance(width, length, self.temp)

    def resistivity(self, layer: str) -> float:
        resistor = self.resistor(layer)
        if layer not in self.layers:
            raise TechError(f"no metal layer {layer!r} in {self.kit}")
        return resistor.sheet_res * resistor.factor(self.temp) * self.layers[layer].thickness


CORNERS = {"tt": ("nom", 25.0), "ss": ("high", 100.0), "ff": ("low", -40.0)}
RES_SETTINGS = ("nom", "high", "low")
RES_ALIASES = {"typ": "nom"}
METALS = ("met1", "met2", "met3", "met4", "met5")
RESISTOR_LAYERS = ("met4", "met5")

# library section whose settings go with each resistor parameter file
LIBRARY_SECTIONS = {"nom": "tt", "high": "hh", "low": "ll"}
LIBRARY_SWITCHES = ("corner_factor", "mc_pr_switch", "process_mc_factor")
MODEL_KEYS = ("rsh", "dw", "tc1", "tc2", "tref")


def _magic_path(kit):
    return f"{kit}/libs.tech/magic/{kit}.tech"


def _lyp_path(kit):
    return f"{kit}/libs.tech/klayout/tech/{kit}.lyp"


def _library_path(kit):
    return f"{kit}/libs.tech/combined/sky130.lib.spice"


def _resistor_models_path(kit):
    return f"{kit}/libs.tech/combined/continuous/models_resistors.spice"


def _resistor_params_path(kit, setting):
    return f"{kit}/libs.tech/combined/continuous/parameters_res_{setting}.spice"


def _fail(path, line, reason):
    where = f"lines {line}" if isinstance(line, str) else f"line {line}"
    return TechError(f"{path}, {where}: {reason}")


def _pdk_root(pdk_root):
    root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
    if root is None:
        raise TechError("the environment variable PDK_ROOT is not set, it must name the folder of the kits")
    if not root:
        raise TechError("the environment variable PDK_ROOT is empty, it must name the folder of the kits")
    if not os.path.isdir(root):
        raise TechError(f"PDK root {root} is not a folder")
    return root


def _kit_root(kit, pdk_root):
    root = _pdk_root(pdk_root)
    tech = os.path.join(root, kit, "libs.tech")
    if not kit or not os.path.isdir(tech):
        raise TechError(f"kit {kit!r} not found: no folder {tech}")
    return root


def _kit_file(root, relative):
    full = os.path.join(root, relative)
    if not os.path.isfile(full):
        raise TechError(f"kit file missing: looked for {full}")
    return full


def _cached(parse):
    cached = functools.lru_cache(maxsize=64)(parse)

    @functools.wraps(parse)
    def wrapper(path):
        status = os.stat(path)
        return cached(path, status.st_mtime_ns, status.st_size)

    wrapper.cache_clear = cached.cache_clear
    return wrapper


def _read_lines(path):
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise TechError(f"{path}: cannot read ({error.strerror})") from error
    if not text.strip():
        raise _fail(path, 1, "file is empty")
    return text.splitlines()


# magic heights

def _number(text, path, line, what):
    try:
        value = float(text)
    except ValueError:
        raise _fail(path, line, f"{what} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise _fail(path, line, f"{what} {text!r} is not finite")
    return value


@_cached
def _magic_heights(path, mtime=None, size=None):
    lines = _read_lines(path)
    start = end = None
    for number, text in enumerate(lines, 1):
        if start is None and text.rstrip() == "extract":
            start = number
        elif start is not None and text.rstrip() == "end":
            end = number
            break
    if start is None:
        raise _fail(path, f"1-{len(lines)}" if len(lines) > 1 else 1, "no extract section")
    if end is None:
        raise _fail(path, start, "extract section has no closing 'end'")

    wanted = {f"allm{index}": metal for index, metal in enumerate(METALS, 1)}
    found = {}
    active = True
    for number in range(start + 1, end):
        fields = lines[number - 1].split("#", 1)[0].split()
        if not fields:
            continue
        if fields[0] == "style":
            active = True
        elif fields[0] == "variants":
            names = "".join(fields[1:]).split(",")
            active = "*" in names or "()" in names
        elif fields[0] == "height" and active:
            layers = fields[1].split(",") if len(fields) > 1 else []
            hits = [layer for layer in layers if layer in wanted]
            if not hits:
                continue
            if len(fields) != 4:
                raise _fail(path, number, f"height statement for {','.join(hits)} needs "
                                          f"a layer, a height and a thickness, found {len(fields) - 1} fields")
            bottom = _number(fields[2], path, number, "height")
            thickness = _number(fields[3], path, number, "thickness")
            if thickness <= 0.0:
                raise _fail(path, number, f"thickness {fields[3]} is not positive")
            for layer in hits:
                previous = found.get(wanted[layer])
                if previous and previous[1:3] != (bottom, thickness):
                    raise _fail(path, number, f"height of {layer} differs from line {previous[0]}")
                found.setdefault(wanted[layer], (number, bottom, thickness, fields[2], fields[3]))

    missing = [metal for metal in METALS if metal not in found]
    if missing:
        names = ", ".join(f"allm{METALS.index(metal) + 1}" for metal in missing)
        raise _fail(path, f"{start}-{end}", f"extract section has no height statement for {names}")
    result = []
    for metal in METALS:
        number, _, _, bottom_text, thickness_text = found[metal]
        result.append((metal, number, bottom_text, thickness_text))
    return tuple(result)


# klayout layer properties

@_cached
def _lyp_layers(path, mtime=None, size=None):
    _read_lines(path)
    parser = xml.parsers.expat.ParserCreate()
    stack = []
    entries = []
    text = []

    def start(tag, attributes):
        if tag == "properties":
            stack.append({})
        text.clear()

    def data(chunk):
        text.append(chunk)

    def end(tag):
        if tag in ("name", "source") and stack:
            stack[-1][tag] = ("".join(text).strip(), parser.CurrentLineNumber)
        elif tag == "properties":
            entries.append(stack.pop())
        text.clear()

    parser.StartElementHandler = start
    parser.CharacterDataHandler = data
    parser.EndElementHandler = end
    try:
        with open(path, "rb") as handle:
            parser.ParseFile(handle)
    except xml.parsers.expat.ExpatError as error:
        raise _fail(path, error.lineno, f"not valid XML ({xml.parsers.expat.errors.messages[error.code]})") from None

    wanted = {f"{metal}.{purpose}" for metal in METALS for purpose in ("drawing", "label")}
    layers = {}
    for entry in entries:
        if "name" not in entry:
            continue
        name_text, name_line = entry["name"]
        match = re.fullmatch(r"([\w.]+)\s*-\s*(\d+)/(\d+)", name_text)
        label = match.group(1) if match else name_text.split()[0] if name_text else ""
        if label not in wanted:
            continue
        if "source" not in entry:
            raise _fail(path, name_line, f"entry {label} has no source")
        source_text, source_line = entry["source"]
        numbers = re.fullmatch(r"(\d+)/(\d+)(@\d+)?", source_text)
        if not numbers:
            raise _fail(path, source_line, f"source {source_text!r} of {label} is not layer/datatype")
        pair = (int(numbers.group(1)), int(numbers.group(2)))
        if match and (int(match.group(2)), int(match.group(3))) != pair:
            raise _fail(path, source_line, f"source {source_text} of {label} differs from its name {name_text!r}")
        if label in layers and layers[label][0] != pair:
            raise _fail(path, source_line, f"{label} is defined again with other numbers (line {layers[label][1]})")
        layers.setdefault(label, (pair, source_line))

    missing = sorted(wanted - set(layers))
    if missing:
        count = parser.CurrentLineNumber
        raise _fail(path, f"1-{count}", f"no layer entry for {', '.join(missing)}")
    return tuple(sorted((label, pair, line) for label, (pair, line) in layers.items()))


# spice cards

@dataclass(frozen=True)
class _Card:
    text: str
    offsets: tuple[tuple[int, int], ...]

    def line(self, position=0):
        current = self.offsets[0][1]
        for offset, line in self.offsets:
            if offset > position:
                break
            current = line
        return current

    @property
    def keyword(self):
        return self.text.split(None, 1)[0].lower()


def _strip_comment(text):
    for marker in (" $", "\t$", ";"):
        index = text.find(marker)
        if index >= 0:
            text = text[:index]
    return text


def _spice_cards(path):
    cards = []
    parts = None
    for number, raw in enumerate(_read_lines(path), 1):
        text = _strip_comment(raw).strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if parts is None:
                raise _fail(path, number, "continuation line without a card")
            parts.append((number, text[1:]))
            continue
        if parts:
            cards.append(parts)
        parts = [(number, text)]
    if parts:
        cards.append(parts)

    result = []
    for parts in cards:
        text = ""
        offsets = []
        for number, piece in parts:
            offsets.append((len(text), number))
            text += piece + " "
        result.append(_Card(text, tuple(offsets)))
    return result


def _assignments(card, start, path):
    text = card.text
    depth = 0
    quoted = False
    equals = []
    for index, char in enumerate(text):
        if char == '"':
            quoted = not quoted
        elif quoted:
            continue
        elif char in "({":
            depth += 1
        elif char in ")}":
            depth -= 1
        elif char == "=" and depth == 0 and index >= start:
            before = text[index - 1] if index else ""
            after = text[index + 1] if index + 1 < len(text) else ""
            if before not in "=!<>" and after != "=":
                equals.append(index)
    if depth != 0 or quoted:
        raise _fail(path, card.line(), "unbalanced brackets or quotes")

    names = []
    for index in equals:
        match = re.search(r"([A-Za-z_][\w.]*)\s*$", text[start:index])
        if not match:
            raise _fail(path, card.line(index), "assignment without a name")
        names.append((start + match.start(1), match.group(1).lower()))

    result = []
    if names and text[start:names[0][0]].strip():
        raise _fail(path, card.line(start), f"unexpected text {text[start:names[0][0]].strip()!r}")
    for position, (index, (_, name)) in enumerate(zip(equals, names)):
        stop = names[position + 1][0] if position + 1 < len(names) else len(text)
        value = text[index + 1:stop].strip()
        if not value:
            raise _fail(path, card.line(index), f"{name} has no value")
        result.append((name, value, card.line(index)))
    return result


@dataclass(frozen=True)
class _Definition:
    expression: str
    path: str
    line: int


@_cached
def _spice_globals(path, mtime=None, size=None):
    params = {}
    models = {}
    depth = 0
    for card in _spice_cards(path):
        keyword = card.keyword
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
        elif depth:
            continue
        elif keyword == ".param":
            for name, value, line in _assignments(card, len(".param"), path):
                params[name] = _Definition(value, path, line)
        elif keyword == ".model":
            match = re.match(r"\s*\S+\s+(\S+)\s+([A-Za-z]+)\s*(\(?)", card.text)
            if not match:
                raise _fail(path, card.line(), "model card needs a name and a type")
            name, kind = match.group(1).lower(), match.group(2).lower()
            if match.group(3):
                body = card.text.rstrip()
                if not body.endswith(")"):
                    raise _fail(path, card.line(), f"model {name} opens a bracket it does not close")
                card = _Card(body[:-1], card.offsets)
            models[name] = (kind, card.line(), tuple(_assignments(card, match.end(), path)))
    return params, models


@_cached
def _library_section(path, mtime=None, size=None):
    sections = {}
    current = None
    for card in _spice_cards(path):
        fields = card.text.split()
        keyword = fields[0].lower()
        if keyword == ".lib" and len(fields) == 2:
            current = fields[1].lower()
            sections[current] = {"line": card.line(), "params": {}, "includes": []}
        elif keyword == ".endl":
            current = None
        elif current is None:
            continue
        elif keyword == ".param":
            for name, value, line in _assignments(card, len(".param"), path):
                sections[current]["params"][name] = _Definition(value, path, line)
        elif keyword == ".include" and len(fields) == 2:
            sections[current]["includes"].append(fields[1].strip("\"'"))
    return sections


# expressions

SCALES = {"t": "1e12", "g": "1e9", "meg": "1e6", "k": "1e3", "mil": "25.4e-6",
          "m": "1e-3", "u": "1e-6", "n": "1e-9", "p": "1e-12", "f": "1e-15", "a": "1e-18"}
RANDOM_FUNCTIONS = ("gauss", "agauss")
TOKEN = re.compile(r"\s*(?:(?P<number>(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(?P<suffix>[A-Za-z]*)"
                   r"|(?P<name>[A-Za-z_]\w*)|(?P<operator>[-+*/(),]))")


class _Scope:
    def __init__(self, definitions):
        self.definitions = definitions
        self.values = {}
        self.active = set()

    def value(self, name, path, line, used):
        if name not in self.definitions:
            raise _fail(path, line, f"unknown parameter {name!r}")
        definition = self.definitions[name]
        if name not in self.values:
            if name in self.active:
                raise _fail(definition.path, definition.line, f"parameter {name!r} refers to itself")
            self.active.add(name)
            inner = set()
            self.values[name] = (self.evaluate(definition.expression, definition.path, definition.line, inner),
                                 frozenset(inner))
            self.active.discard(name)
        value, inner = self.values[name]
        used.add(name)
        used.update(inner)
        return value

    def evaluate(self, expression, path, line, used):
        text = expression.replace("{", "(").replace("}", ")").replace('"', " ").replace("'", " ")
        pieces = []
        names = {}
        position = 0
        while position < len(text):
            if not text[position:].strip():
                break
            match = TOKEN.match(text, position)
            if not match:
                raise _fail(path, line, f"cannot read {text[position:].strip()!r} in {expression!r}")
            if match.group("number") is not None:
                suffix = match.group("suffix").lower()
                if suffix and suffix not in SCALES:
                    raise _fail(path, line, f"number {match.group(0).strip()!r} has an unknown suffix")
                scaled = Decimal(match.group("number")) * Decimal(SCALES.get(suffix, "1"))
                pieces.append(repr(float(scaled)))
            elif match.group("name") is not None:
                key = f"_{len(names)}"
                names[key] = match.group("name").lower()
                pieces.append(key)
            else:
                pieces.append(match.group("operator"))
            position = match.end()
        try:
            tree = ast.parse(" ".join(pieces), mode="eval")
        except SyntaxError:
            raise _fail(path, line, f"cannot parse expression {expression!r}") from None

        def walk(node):
            if isinstance(node, ast.Expression):
                return walk(node.body)
            if isinstance(node, ast.Constant) and type(node.value) in (int, float):
                return float(node.value)
            if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.UAdd, ast.USub)):
                operand = walk(node.operand)
                return -operand if isinstance(node.op, ast.USub) else operand
            if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub, ast.Mult, ast.Div)):
                left, right = walk(node.left), walk(node.right)
                if isinstance(node.op, ast.Add):
                    return left + right
                if isinstance(node.op, ast.Sub):
                    return left - right
                if isinstance(node.op, ast.Mult):
                    return left * right
                if right == 0.0:
                    raise _fail(path, line, f"division by zero in {expression!r}")
                return left / right
            if isinstance(node, ast.Name) and node.id in names:
                return self.value(names[node.id], path, line, used)
            if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id in names:
                function = names[node.func.id]
                if function not in RANDOM_FUNCTIONS:
                    raise _fail(path, line, f"unknown function {function!r} in {expression!r}")
                if node.keywords or len(node.args) != 3:
                    raise _fail(path, line, f"{function} takes three arguments in {expression!r}")
                # a random function takes its nominal value, and the mc switch of 0 cancels the term anyway
                arguments = [walk(argument) for argument in node.args]
                return arguments[0]
            raise _fail(path, line, f"unsupported expression {expression!r}")

        return walk(tree)


# kit readers

def _relative(root, path):
    return os.path.relpath(path, root)


def _micron(text):
    return float(Decimal(text) * Decimal("1e-6"))


def _format(value):
    return f"{value:.6g}"


def gds_layers(kit: str = "sky130A", pdk_root: str | None = None) -> dict[str, tuple[tuple[int, int], tuple[int, int]]]:
    root = _kit_root(kit, pdk_root)
    layers = {label: pair for label, pair, line in _lyp_layers(_kit_file(root, _lyp_path(kit)))}
    return {metal: (layers[f"{metal}.drawing"], layers[f"{metal}.label"]) for metal in METALS}


def _load_layers(root, kit, sources):
    magic = _kit_file(root, _magic_path(kit))
    lyp = _kit_file(root, _lyp_path(kit))
    gds = {label: (pair, line) for label, pair, line in _lyp_layers(lyp)}

    layers = {}
    for metal, line, bottom_text, thickness_text in _magic_heights(magic):
        drawing, drawing_line = gds[f"{metal}.drawing"]
        label, label_line = gds[f"{metal}.label"]
        layers[metal] = MetalLayer(metal, _micron(bottom_text), _micron(thickness_text), drawing, label)
        sources += [
            Source(f"{metal} z_bottom", f"{bottom_text} um", _relative(root, magic), line),
            Source(f"{metal} thickness", f"{thickness_text} um", _relative(root, magic), line),
            Source(f"{metal} gds drawing", "{}/{}".format(*drawing), _relative(root, lyp), drawing_line),
            Source(f"{metal} gds label", "{}/{}".format(*label), _relative(root, lyp), label_line),
        ]
    return layers


def _load_resistors(root, kit, setting, sources, metals=RESISTOR_LAYERS):
    library = _kit_file(root, _library_path(kit))
    params_path = _kit_file(root, _resistor_params_path(kit, setting))
    models_path = _kit_file(root, _resistor_models_path(kit))

    section_name = LIBRARY_SECTIONS[setting]
    sections = _library_section(library)
    if section_name not in sections:
        raise _fail(library, f"1-{len(_read_lines(library))}", f"no .lib {section_name} section")
    section = sections[section_name]
    include = f"continuous/parameters_res_{setting}.spice"
    if include not in section["includes"]:
        raise _fail(library, section["line"], f"section {section_name} does not include {include}")
    for name in LIBRARY_SWITCHES:
        if name not in section["params"]:
            raise _fail(library, section["line"], f"section {section_name} does not set {name}")

    file_params, _ = _spice_globals(params_path)
    model_params, models = _spice_globals(models_path)
    definitions = {**section["params"], **file_params, **model_params}
    scope = _Scope(definitions)

    switch = section["params"]["mc_pr_switch"]
    if scope.evaluate(switch.expression, switch.path, switch.line, set()) != 0.0:
        raise _fail(library, switch.line, f"section {section_name} turns Monte Carlo on")

    used = set()
    resistors = {}
    for layer in metals:
        if layer not in METALS:
            raise TechError(f"no resistor model is read for layer {layer!r} (known: {', '.join(METALS)})")
        model = f"sky130_fd_pr__res_generic_m{layer[-1]}"
        if model not in models:
            raise _fail(models_path, f"1-{len(_read_lines(models_path))}", f"no .model {model}")
        kind, model_line, assignments = models[model]
        if kind != "r":
            raise _fail(models_path, model_line, f"{model} is of type {kind!r}, not a resistor")
        values = {}
        for key, expression, line in assignments:
            if key not in MODEL_KEYS:
                raise _fail(models_path, line, f"{model} parameter {key!r} is not handled")
            values[key] = (scope.evaluate(expression, models_path, line, used), expression, line)
        missing = [key for key in MODEL_KEYS if key not in values]
        if missing:
            raise _fail(models_path, model_line, f"{model} does not set {', '.join(missing)}")

        # the electrical width is W - 2 dw in the ngspice resistor model. ngspice drops tref from
        # these cards and uses its tnom (27 C by default), while the kit's 30 C is kept here
        width_bias = -2.0 * values["dw"][0]
        resistor = Resistor(model, values["rsh"][0], width_bias, values["tc1"][0], values["tc2"][0],
                            values["tref"][0])
        resistors[layer] = resistor
        shown = {"rsh": ("sheet resistance", _format(resistor.sheet_res), "ohm/sq"),
                 "dw": ("width bias", _format(width_bias * 1e6), "um"),
                 "tc1": ("tc1", _format(resistor.tc1), "1/K"),
                 "tc2": ("tc2", _format(resistor.tc2), "1/K^2"),
                 "tref": ("t_ref", _format(resistor.t_ref), "C")}
        for key in MODEL_KEYS:
            what, value, unit = shown[key]
            expression, line = values[key][1], values[key][2]
            sources.append(Source(f"{layer} {what}", f"{value} {unit} ({key} = {expression})",
                                  _relative(root, models_path), line))

    for name in sorted(used | set(LIBRARY_SWITCHES)):
        definition = definitions[name]
        value = scope.value(name, definition.path, definition.line, set())
        sources.append(Source(f"parameter {name}", f"{_format(value)} ({definition.expression})",
                              _relative(root, definition.path), definition.line))
    return resistors


def load_stack(corner: str = "tt", kit: str = "sky130A", pdk_root: str | None = None,
               temp: float | None = None, res_setting: str | None = None,
               metals: tuple[str, ...] = RESISTOR_LAYERS) -> Stack:
    """Stack of a corner, with the resistor models of the given metals (met4
    and met5, which FERN models)."""
    if corner not in CORNERS:
        raise TechError(f"unknown corner {corner!r} (known: {', '.join(CORNERS)})")
    default_setting, default_temp = CORNERS[corner]
    setting = RES_ALIASES.get(res_setting, res_setting) if res_setting is not None else default_setting
    if setting not in RES_SETTINGS:
        raise TechError(f"unknown resistor setting {res_setting!r} (known: {', '.join(RES_SETTINGS)}, typ)")
    temp = default_temp if temp is None else float(temp)

    root = _kit_root(kit, pdk_root)
    sources = []
    layers = _load_layers(root, kit, sources)
    resistors = _load_resistors(root, kit, setting, sources, metals)
    return Stack(kit, corner, temp, setting, layers, resistors, tuple(sources))


def signoff_stack() -> Stack:
    """Stack of the corner that signoff runs a bench at, tt outside signoff."""
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    temp = os.environ.get("SIGNOFF_TEMP")
    res = os.environ.get("SIGNOFF_RES")
    return load_stack(corner, temp=float(temp) if temp else None, res_setting=res or None)
