import bisect
import functools
import math
import numbers
import os
import re
from dataclasses import dataclass, field


class LibertyError(ValueError):
    pass


TABLE_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SLEW_VARIABLE = "input_net_transition"
LOAD_VARIABLE = "total_output_net_capacitance"

# Liberty allows exactly these time units and two capacitance units
TIME_UNITS = {"1ps": 1e-12, "10ps": 1e-11, "100ps": 1e-10, "1ns": 1e-9}
CAPACITANCE_UNITS = {"ff": 1e-15, "pf": 1e-12}

THRESHOLDS = tuple(f"{name}_{edge}" for name in ("input_threshold_pct", "output_threshold_pct",
                                                 "slew_lower_threshold_pct", "slew_upper_threshold_pct")
                   for edge in ("rise", "fall"))

NUMBER = re.compile(r"[-+]?(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][-+]?\d+)?\Z")

TOKEN = re.compile(r"""
    (?P<skip>(?:\s|\\\r?\n|/\*.*?\*/)+)
  | (?P<string>"(?:[^"\\]|\\.)*")
  | (?P<mark>[(){}:;,])
  | (?P<word>(?:[^\s"(){}:;,\\/]|/(?!\*))+)
  | (?P<bad>.)
""", re.S | re.X)

WHEN_TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_]*(?:\[\d+\])?)|(?P<constant>[01])(?![A-Za-z0-9_])"
                        r"|(?P<operator>[!&|^()]))")
WHEN_ALLOWED = "pin names, 0, 1, !, &, |, ^ and parentheses"


@dataclass(frozen=True)
class Table:
    """A delay or transition table in s, indexed by input slew in s and output
    load in F. A scalar table has empty indices and one value."""

    kind: str
    slews: tuple[float, ...]
    loads: tuple[float, ...]
    values: tuple[tuple[float, ...], ...]
    source: str = field(default="", compare=False)

    def __post_init__(self):
        where = f"{self.source} {self.kind}" if self.source else self.kind
        if self.kind not in TABLE_KINDS:
            raise LibertyError(f"{where}: table kind {self.kind!r} is not allowed, the kinds are {', '.join(TABLE_KINDS)}")
        if not self.slews and not self.loads:
            if len(self.values) != 1 or len(self.values[0]) != 1:
                raise LibertyError(f"{where}: a table without an index must hold exactly one value")
            _finite(self.values[0][0], f"{where} value")
            return
        for name, index in (("index_1 (slew)", self.slews), ("index_2 (load)", self.loads)):
            if len(index) < 2:
                raise LibertyError(f"{where}: {name} has {len(index)} values, it must have at least 2")
            for value in index:
                _finite(value, f"{where} {name}")
            for first, second in zip(index, index[1:]):
                if not first < second:
                    raise LibertyError(f"{where}: {name} goes from {first:g} to {second:g}, "
                                       "it must increase strictly")
        if len(self.values) != len(self.slews):
            raise LibertyError(f"{where}: {len(self.values)} rows of values for {len(self.slews)} slews, "
                               "there must be one row per slew")
        for number, row in enumerate(self.values):
            if len(row) != len(self.loads):
                raise LibertyError(f"{where}: row {number + 1} has {len(row)} values for {len(self.loads)} loads, "
                                   "it must have one per load")
            for value in row:
                _finite(value, f"{where} row {number + 1}")

    @property
    def scalar(self) -> bool:
        return not self.slews

    def lookup(self, slew: float, load: float) -> float:
        """Bilinear interpolation between the four grid points around (slew,
        load). A point outside either index is refused, never extrapolated."""
        where = f"{self.source} {self.kind}" if self.source else self.kind
        # the kit writes 0 for the transition of a three-state arc, so a
        # scalar table is refused rather than returned as a figure
        if self.scalar:
            raise LibertyError(f"{where}: a scalar table has no slew or load index to look up")
        i, t = _interval(self.slews, slew, f"{where}: slew {slew!r} s", "s")
        j, u = _interval(self.loads, load, f"{where}: load {load!r} F", "F")
        low = self.values[i][j] + u * (self.values[i][j + 1] - self.values[i][j])
        high = self.values[i + 1][j] + u * (self.values[i + 1][j + 1] - self.values[i + 1][j])
        return low + t * (high - low)


def _finite(value, where):
    if not (isinstance(value, numbers.Real) and math.isfinite(value)):
        raise LibertyError(f"{where}: {value!r} is not allowed, every value must be a finite number")


def _interval(index, value, what, unit):
    if not isinstance(value, numbers.Real):
        raise LibertyError(f"{what} is not a number")
    if not index[0] <= value <= index[-1]:
        raise LibertyError(f"{what} is outside the table, it must lie from {index[0]:g} to {index[-1]:g} {unit}")
    i = min(bisect.bisect_right(index, value) - 1, len(index) - 2)
    return i, (value - index[i]) / (index[i + 1] - index[i])


@dataclass(frozen=True)
class Arc:
    """One timing group of a pin, for one related pin. line is the group's
    line in its file (0 for an arc made in code)."""

    cell: str
    pin: str
    related_pin: str
    timing_sense: str | None
    timing_type: str | None
    when: str | None
    tables: dict[str, Table]
    line: int = field(default=0, compare=False)

    def holds(self, states: dict[str, bool]) -> bool:
        if self.when is None:
            return True
        where = f"{self.cell} pin {self.pin} from {self.related_pin}"
        if not isinstance(self.when, str):
            raise LibertyError(f"{where}: when {self.when!r} is not allowed, it must be a string of {WHEN_ALLOWED}")
        return _evaluate(_parse_when(self.when, where), states, where, self.when)

    def describe(self) -> str:
        parts = [f"{self.pin} from {self.related_pin}", f"when {self.when!r}" if self.when else "no when"]
        if self.line:
            parts.append(f"line {self.line}")
        return ", ".join(parts)


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str | None
    capacitance: float | None
    rise_capacitance: float | None
    fall_capacitance: float | None
    arcs: tuple[Arc, ...]


@dataclass(frozen=True)
class Library:
    name: str
    path: str
    voltage: float
    temperature: float
    thresholds: dict[str, float]
    slew_derate: float
    cells: dict[str, dict[str, Pin]]


# when expressions

@functools.lru_cache(maxsize=1024)
def _parse_when(text, where):
    tokens, position = [], 0
    while position < len(text):
        if not text[position:].strip():
            break
        match = WHEN_TOKEN.match(text, position)
        if not match:
            character = text[position:].lstrip()[0]
            raise LibertyError(f"{where}: when {text!r} holds {character!r}, it may hold only {WHEN_ALLOWED}")
        kind = match.lastgroup
        tokens.append((kind, match.group(kind), match.start(kind)))
        position = match.end()
    if not tokens:
        raise LibertyError(f"{where}: when {text!r} is empty, it must be a boolean expression of {WHEN_ALLOWED}")
    parser = _WhenParser(text, tokens, where)
    tree = parser.either()
    if parser.position < len(tokens):
        kind, value, column = tokens[parser.position]
        if kind == "operator" and value == ")":
            raise LibertyError(f"{where}: when {text!r} closes a parenthesis at column {column + 1} that was never opened")
        raise LibertyError(f"{where}: when {text!r} has {value!r} at column {column + 1} with no operator before it, "
                           "terms must be joined by &, | or ^")
    return tree


class _WhenParser:
    # Liberty's precedence: ! binds first, then ^, then &, then |
    def __init__(self, text, tokens, where):
        self.text, self.tokens, self.where, self.position = text, tokens, where, 0

    def _peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None, len(self.text))

    def _binary(self, symbol, name, operand):
        tree = operand()
        while self._peek()[:2] == ("operator", symbol):
            self.position += 1
            tree = (name, tree, operand())
        return tree

    def either(self):
        return self._binary("|", "or", self.both)

    def both(self):
        return self._binary("&", "and", self.differ)

    def differ(self):
        return self._binary("^", "xor", self.term)

    def term(self):
        kind, value, column = self._peek()
        if kind is None:
            raise LibertyError(f"{self.where}: when {self.text!r} ends where a term is expected")
        self.position += 1
        if kind == "name":
            return ("pin", value)
        if kind == "constant":
            return ("constant", value == "1")
        if value == "!":
            return ("not", self.term())
        if value == "(":
            tree = self.either()
            if self._peek()[:2] != ("operator", ")"):
                raise LibertyError(f"{self.where}: when {self.text!r} leaves the parenthesis at column {column + 1} "
                                   "unclosed")
            self.position += 1
            return tree
        raise LibertyError(f"{self.where}: when {self.text!r} has {value!r} at column {column + 1} "
                           "where a pin, constant, ! or ( is expected")


def _pins(tree):
    if tree[0] == "pin":
        return {tree[1]}
    if tree[0] == "constant":
        return set()
    return set().union(*(_pins(branch) for branch in tree[1:]))


def _evaluate(tree, states, where, text):
    states = states or {}
    missing = sorted(_pins(tree) - set(states))
    if missing:
        raise LibertyError(f"{where}: when {text!r} needs the state of {', '.join(missing)}, "
                           "which the given pin states do not include")
    for name in _pins(tree):
        if states[name] not in (True, False):
            raise LibertyError(f"{where}: pin state {name} = {states[name]!r} is not allowed, it must be True or False "
                               "(1 or 0)")
    return _value(tree, states)


def _value(tree, states):
    kind = tree[0]
    if kind == "pin":
        return bool(states[tree[1]])
    if kind == "constant":
        return tree[1]
    if kind == "not":
        return not _value(tree[1], states)
    left, right = _value(tree[1], states), _value(tree[2], states)
    return {"and": left and right, "or": left or right, "xor": left != right}[kind]


# syntax tree of a Liberty file

@dataclass
class _Group:
    kind: str
    arguments: list
    position: int
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def named(self, kind):
        return [group for group in self.groups if group.kind == kind]


class _Source:
    def __init__(self, path, text):
        self.path, self.text = path, text
        self.anchor = (0, 1)

    def line(self, position) -> int:
        # count on from the last line asked for, which is almost always
        # earlier in the same cell, to avoid rescanning a 13 MB file
        start, line = self.anchor if position >= self.anchor[0] else (0, 1)
        line += self.text.count("\n", start, position)
        self.anchor = (position, line)
        return line

    def error(self, position, message) -> LibertyError:
        return LibertyError(f"{self.path} line {self.line(position)}: {message}")


def _unquote(text):
    if text.startswith('"'):
        return re.sub(r"\\\r?\n", "", text[1:-1])
    return text


class _Reader:
    def __init__(self, source, position):
        self.source = source
        self.tokens = TOKEN.finditer(source.text, position)
        self.ahead = None

    def peek(self):
        if self.ahead is None:
            self.ahead = self._scan()
        return self.ahead

    def take(self):
        token = self.peek()
        self.ahead = None
        return token

    def _scan(self):
        for match in self.tokens:
            kind = match.lastgroup
            if kind == "skip":
                continue
            if kind == "bad":
                raise self.source.error(match.start(), f"unexpected character {match.group()!r}")
            return kind, match.group(), match.start()
        return "end", "", len(self.source.text)

    def expect(self, mark, context, at=None):
        kind, text, position = self.take()
        if (kind, text) != ("mark", mark):
            found = "the end of the file" if kind == "end" else repr(text)
            raise self.source.error(position if at is None else at, f"{context}: expected {mark!r}, found {found}")

    def statement(self, into):
        kind, name, position = self.take()
        if kind != "word":
            found = "the end of the file" if kind == "end" else repr(name)
            raise self.source.error(position, f"expected an attribute or group name, found {found}")
        mark = self.peek()[1]
        if mark == ":":
            self.take()
            kind, text, _ = self.take()
            if kind not in ("word", "string"):
                raise self.source.error(position, f"attribute {name} has no value")
            values = [_unquote(text)]
            self.expect(";", f"attribute {name}", position)
            into.attributes.setdefault(name, []).append((values, position))
            return
        if mark != "(":
            raise self.source.error(position, f"{name} is followed by {mark!r}, expected ':' or '('")
        self.take()
        arguments = self._arguments(name)
        if self.peek()[1] == "{":
            self.take()
            group = _Group(name, arguments, position)
            self.body(group)
            into.groups.append(group)
            return
        if self.peek()[1] == ";":
            self.take()
        into.attributes.setdefault(name, []).append((arguments, position))

    def _arguments(self, name):
        arguments, current = [], []
        while True:
            kind, text, position = self.take()
            if kind in ("word", "string"):
                current.append(_unquote(text))
            elif text == ",":
                arguments.append(" ".join(current))
                current = []
            elif text == ")":
                if current or arguments:
                    arguments.append(" ".join(current))
                return arguments
            else:
                found = "the end of the file" if kind == "end" else repr(text)
                raise self.source.error(position, f"arguments of {name}: found {found} before ')'")

    def body(self, group, stop=None):
        while True:
            kind, text, position = self.peek()
            if text == "}" and kind == "mark":
                self.take()
                return
            if kind == "end":
                raise self.source.error(group.position, f"group {group.kind} is never closed")
            if text == ";" and kind == "mark":
                self.take()
                continue
            if stop and (kind, text) == ("word", stop):
                return
            self.statement(group)


# interpretation

class _Context:
    def __init__(self, source, time_unit, capacitance_unit, templates):
        self.source = source
        self.time_unit = time_unit
        self.capacitance_unit = capacitance_unit
        self.templates = templates
        self.file = os.path.basename(source.path)


def _single(group, name, source, what):
    entries = group.attributes.get(name, [])
    if len(entries) > 1:
        raise source.error(entries[1][1], f"{what} gives {name} {len(entries)} times, it may give it once")
    return entries[0] if entries else None


def _text(group, name, source, what):
    entry = _single(group, name, source, what)
    if entry is None:
        return None
    values, position = entry
    if len(values) != 1:
        raise source.error(position, f"{what}: {name} {' '.join(values)!r} is not allowed, it must be one value")
    return values[0]


def _number_text(text, source, position, what):
    text = text.strip()
    if not NUMBER.match(text):
        raise source.error(position, f"{what}: {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise source.error(position, f"{what}: {text!r} is not a finite number")
    return value


def _number(group, name, source, what, required=False):
    entry = _single(group, name, source, what)
    if entry is None:
        if required:
            raise source.error(group.position, f"{what} gives no {name}")
        return None
    values, position = entry
    if len(values) != 1:
        raise source.error(position, f"{what}: {name} {' '.join(values)!r} is not allowed, it must be one number")
    return _number_text(values[0], source, position, f"{what} {name}")


def _numbers(text, source, position, what):
    return tuple(_number_text(item, source, position, what) for item in text.split(","))


def _header(source, library):
    what = f"library {library.arguments[0] if library.arguments else '(no name)'}"

    time_text = _text(library, "time_unit", source, what)
    if time_text is None:
        raise source.error(library.position, f"{what} gives no time_unit")
    if time_text.strip() not in TIME_UNITS:
        entry = _single(library, "time_unit", source, what)
        raise source.error(entry[1], f"time_unit {time_text!r} is not allowed, it must be one of {', '.join(TIME_UNITS)}")
    time_unit = TIME_UNITS[time_text.strip()]

    entry = _single(library, "capacitive_load_unit", source, what)
    if entry is None:
        raise source.error(library.position, f"{what} gives no capacitive_load_unit")
    arguments, position = entry
    if len(arguments) != 2 or arguments[1].strip().lower() not in CAPACITANCE_UNITS:
        raise source.error(position, f"capacitive_load_unit({', '.join(arguments)}) is not allowed, "
                                     "it must be a number and ff or pf")
    scale = _number_text(arguments[0], source, position, "capacitive_load_unit")
    if not scale > 0:
        raise source.error(position, f"capacitive_load_unit scale {arguments[0]} is not allowed, it must be above 0")
    capacitance_unit = scale * CAPACITANCE_UNITS[arguments[1].strip().lower()]

    voltage = _number(library, "nom_voltage", source, what, required=True)
    temperature = _number(library, "nom_temperature", source, what, required=True)

    thresholds = {}
    for name in THRESHOLDS:
        percent = _number(library, name, source, what, required=True)
        if not 0 < percent < 100:
            raise source.error(_single(library, name, source, what)[1],
                               f"{name} {percent:g} is not allowed, it must lie between 0 and 100")
        thresholds[name] = percent / 100
    for edge in ("rise", "fall"):
        lower, upper = thresholds[f"slew_lower_threshold_pct_{edge}"], thresholds[f"slew_upper_threshold_pct_{edge}"]
        if not lower < upper:
            raise source.error(library.position, f"slew_lower_threshold_pct_{edge} {lower * 100:g} is not below "
                                                 f"slew_upper_threshold_pct_{edge} {upper * 100:g}, it must be")

    # Liberty takes 1.0 when the library gives no derate
    derate = _number(library, "slew_derate_from_library", source, what)
    if derate is None:
        derate = 1.0
    elif not 0 < derate <= 1:
        raise source.error(_single(library, "slew_derate_from_library", source, what)[1],
                           f"slew_derate_from_library {derate:g} is not allowed, it must be above 0 and at most 1")

    templates = {}
    for template in library.named("lu_table_template"):
        if len(template.arguments) == 1:
            variables = tuple(_text(template, f"variable_{n}", source, f"lu_table_template {template.arguments[0]}")
                              for n in (1, 2, 3))
            templates[template.arguments[0]] = variables
    return time_unit, capacitance_unit, voltage, temperature, thresholds, derate, templates


def _table(context, group, where):
    source = context.source
    what = f"{where} {group.kind}"
    origin = f"{context.file} line {source.line(group.position)}"
    if len(group.arguments) != 1:
        raise source.error(group.position, f"{what} names {len(group.arguments)} templates, it must name one")
    template = group.arguments[0].strip()

    entries = group.attributes.get("values", [])
    if len(entries) != 1:
        raise source.error(group.position, f"{what} gives values {len(entries)} times, it must give them once")
    rows, position = entries[0]
    values = tuple(_numbers(row, source, position, f"{what} values") for row in rows)

    if template == "scalar":
        if "index_1" in group.attributes or "index_2" in group.attributes:
            raise source.error(group.position, f"{what} is scalar but gives an index")
        try:
            Table(group.kind, (), (), values)
        except LibertyError as error:
            raise source.error(position, f"{where} {error}") from None
        return Table(group.kind, (), (), tuple(tuple(value * context.time_unit for value in row) for row in values),
                     origin)

    if template not in context.templates:
        raise source.error(group.position, f"{what} names template {template!r}, which the library does not define")
    variables = context.templates[template]
    if variables == (SLEW_VARIABLE, LOAD_VARIABLE, None):
        transpose = False
    elif variables == (LOAD_VARIABLE, SLEW_VARIABLE, None):
        transpose = True
    else:
        named = ", ".join(variable for variable in variables if variable)
        raise source.error(group.position, f"{what}: template {template} has the variables {named}, "
                                           f"it must have {SLEW_VARIABLE} and {LOAD_VARIABLE}")

    # the kit's templates hold placeholder indices (1, 2, 3 ...), so a table
    # must give both of its own rather than fall back on them
    indices = []
    for name in ("index_1", "index_2"):
        entries = group.attributes.get(name, [])
        if len(entries) != 1:
            raise source.error(group.position, f"{what} gives {name} {len(entries)} times, it must give it once")
        arguments, position = entries[0]
        if len(arguments) != 1:
            raise source.error(position, f"{what} {name} must be one quoted list of numbers")
        indices.append(_numbers(arguments[0], source, position, f"{what} {name}"))
    slews, loads = (indices[1], indices[0]) if transpose else indices
    if transpose:
        if any(len(row) != len(values[0]) for row in values):
            raise source.error(position, f"{what}: the rows of values differ in length, each must have one per slew")
        values = tuple(zip(*values))

    # checked in the file's own units, so that a message quotes its numbers
    try:
        Table(group.kind, slews, loads, values)
    except LibertyError as error:
        raise source.error(group.position, f"{where} {error}") from None
    return Table(group.kind,
                 tuple(slew * context.time_unit for slew in slews),
                 tuple(load * context.capacitance_unit for load in loads),
                 tuple(tuple(value * context.time_unit for value in row) for row in values),
                 origin)


def _arcs(context, cell, pin, group):
    source = context.source
    arcs = []
    for timing in group.named("timing"):
        line = source.line(timing.position)
        where = f"cell {cell} pin {pin} timing group"
        related = _text(timing, "related_pin", source, where)
        if related is None or not related.split():
            raise source.error(timing.position, f"{where} gives no related_pin")
        sense = _text(timing, "timing_sense", source, where)
        kind = _text(timing, "timing_type", source, where)
        when = _text(timing, "when", source, where)
        if when is not None:
            try:
                _parse_when(when, f"{where} (when)")
            except LibertyError as error:
                raise source.error(_single(timing, "when", source, where)[1], str(error)) from None
        tables = {}
        for table in timing.groups:
            if table.kind not in TABLE_KINDS:
                continue
            if table.kind in tables:
                raise source.error(table.position, f"{where} gives {table.kind} twice")
            tables[table.kind] = _table(context, table, f"{where} from {related}")
        # one timing group may name several related pins, one arc each
        for name in related.split():
            arcs.append(Arc(cell, pin, name, sense, kind, when, dict(tables), line))
    return tuple(arcs)


def _pin(context, cell, name, group, inherited):
    source = context.source
    what = f"cell {cell} pin {name}"
    direction = _text(group, "direction", source, what) or inherited.get("direction")
    capacitances = {}
    for attribute in ("capacitance", "rise_capacitance", "fall_capacitance"):
        value = _number(group, attribute, source, what)
        if value is None:
            value = inherited.get(attribute)
        elif value < 0:
            raise source.error(_single(group, attribute, source, what)[1],
                               f"{what} {attribute} {value:g} is not allowed, it must be 0 or more")
        else:
            value *= context.capacitance_unit
        capacitances[attribute] = value
    return Pin(name, direction, capacitances["capacitance"], capacitances["rise_capacitance"],
               capacitances["fall_capacitance"], _arcs(context, cell, name, group))


def _cell(context, group):
    source = context.source
    cell = group.arguments[0] if group.arguments else ""
    pins = {}

    def add(pin):
        if pin.name in pins:
            raise source.error(group.position, f"cell {cell} defines pin {pin.name} twice")
        pins[pin.name] = pin

    for entry in group.groups:
        if entry.kind == "pin":
            for name in entry.arguments:
                add(_pin(context, cell, name.strip(), entry, {}))
        elif entry.kind == "bus":
            bus = entry.arguments[0] if entry.arguments else ""
            if entry.named("timing"):
                raise source.error(entry.position, f"cell {cell} bus {bus} has timing groups of its own, "
                                                   "which this reader does not apply to its pins")
            what = f"cell {cell} bus {bus}"
            inherited = {"direction": _text(entry, "direction", source, what)}
            for attribute in ("capacitance", "rise_capacitance", "fall_capacitance"):
                value = _number(entry, attribute, source, what)
                inherited[attribute] = None if value is None else value * context.capacitance_unit
            for member in entry.named("pin"):
                for name in member.arguments:
                    add(_pin(context, cell, name.strip(), member, inherited))
    return pins


def _cell_position(source, name):
    # a literal-led pattern keeps the scan of a large file fast, so the word
    # boundary before "cell" is checked afterwards
    pattern = re.compile(rf'cell\s*\(\s*("?){re.escape(name)}\1\s*\)')
    found = [match.start() for match in pattern.finditer(source.text)
             if match.start() == 0 or not (source.text[match.start() - 1].isalnum()
                                           or source.text[match.start() - 1] == "_")]
    if not found:
        raise LibertyError(f"{source.path}: no cell {name}")
    if len(found) > 1:
        lines = ", ".join(str(source.line(position)) for position in found)
        raise LibertyError(f"{source.path}: cell {name} is defined {len(found)} times (lines {lines}), "
                           "it must be defined once")
    return found[0]


def read_library(path, cells) -> Library:
    """The header of a Liberty file and the named cells, in s, F, V and C.
    Only the named cells are parsed."""
    path = str(path)
    if isinstance(cells, str):
        cells = (cells,)
    cells = tuple(cells)
    if not cells:
        raise LibertyError(f"{path}: no cells were named to read, name at least one")
    if not os.path.isfile(path):
        raise LibertyError(f"no Liberty file at {path}")
    with open(path, encoding="latin-1") as handle:
        source = _Source(path, handle.read())

    # header up to the first cell
    opening = re.search(r"\blibrary\s*\(", source.text)
    if not opening:
        raise LibertyError(f"{path}: no library group, this is not a Liberty file")
    reader = _Reader(source, opening.start())
    reader.take()
    reader.take()
    library = _Group("library", reader._arguments("library"), opening.start())
    reader.expect("{", "library")
    reader.body(library, stop="cell")
    time_unit, capacitance_unit, voltage, temperature, thresholds, derate, templates = _header(source, library)
    name = library.arguments[0] if library.arguments else ""
    context = _Context(source, time_unit, capacitance_unit, templates)

    read = {}
    for cell in cells:
        if cell in read:
            continue
        reader = _Reader(source, _cell_position(source, cell))
        holder = _Group("holder", [], 0)
        reader.statement(holder)
        read[cell] = _cell(context, holder.groups[0])
    return Library(name, path, voltage, temperature, thresholds, derate, read)


def find_arc(library, cell, pin, related_pin, states=None) -> Arc:
    """The one combinational timing group (or one without timing_type) of pin
    from related_pin whose when holds for states."""
    if cell not in library.cells:
        raise LibertyError(f"{library.path}: cell {cell} was not read, the cells read are {', '.join(library.cells)}")
    pins = library.cells[cell]
    if pin not in pins:
        raise LibertyError(f"{library.path}: cell {cell} has no pin {pin}, its pins are {', '.join(pins)}")
    candidates = [arc for arc in pins[pin].arcs
                  if arc.related_pin == related_pin and arc.timing_type in (None, "combinational")]
    if not candidates:
        raise LibertyError(f"{library.path}: cell {cell} pin {pin} has no combinational timing group "
                           f"from {related_pin}")
    matches = [arc for arc in candidates if arc.holds(states)]
    if len(matches) != 1:
        given = "no states" if not states else " ".join(f"{name}={int(value)}" for name, value in states.items())
        listed = "; ".join(arc.describe() for arc in (matches or candidates))
        count = "none" if not matches else f"{len(matches)}"
        raise LibertyError(f"{library.path}: cell {cell} pin {pin} from {related_pin}: {count} of "
                           f"{len(candidates)} timing groups hold for {given}, exactly one must "
                           f"({'holding' if matches else 'groups'}: {listed})")
    return matches[0]
