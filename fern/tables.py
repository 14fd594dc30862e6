import math
from dataclasses import dataclass, field, replace

import numpy as np

from fern.figures import largest
from fern.geometry import Case, Line
from fern.peec import full_model
from fern.tech import METALS

MESH_FREQ = 20e9

# nine log points, because 1, 2, 5, 10 and 20 GHz leave the rise of R
# in the last interval too close to the off-grid bound
TABLE_FREQS = tuple(float(f) for f in np.geomspace(1e9, 20e9, 9))
QUANTITIES = ("R", "L")


@dataclass
class RLTable:
    """Series R and L per unit length (ohm/m, H/m) of one straight line,
    indexed [frequency, height]; heights are the line's z_bottom."""
    freqs: np.ndarray
    heights: np.ndarray
    resistance: np.ndarray
    inductance: np.ndarray
    info: dict = field(default_factory=dict)

    def __post_init__(self):
        self.freqs = _axis(self.freqs, "frequency")
        self.heights = _axis(self.heights, "height")
        if self.freqs[0] <= 0:
            raise ValueError(f"frequency axis must be positive for log interpolation, starts at {self.freqs[0]:g} Hz")
        shape = (len(self.freqs), len(self.heights))
        self.resistance = _values(self.resistance, "resistance", shape)
        self.inductance = _values(self.inductance, "inductance", shape)

    def at(self, freq: float, height: float) -> tuple[float, float]:
        """Bilinear in (log f, z) inside the grid, never extrapolated."""
        freq, height = float(freq), float(height)
        for value, axis, what, unit in ((freq, self.freqs, "frequency", "Hz"), (height, self.heights, "height", "m")):
            if not math.isfinite(value) or not axis[0] <= value <= axis[-1]:
                raise ValueError(f"{what} {value:g} {unit} is outside the table ({axis[0]:g} to {axis[-1]:g} {unit})")

        i, u = _interval(np.log(self.freqs), math.log(freq))
        j, v = _interval(self.heights, height)
        weights = ((i, j, (1 - u) * (1 - v)), (i + 1, j, u * (1 - v)), (i, j + 1, (1 - u) * v), (i + 1, j + 1, u * v))
        resistance = sum(w * self.resistance[a, b] for a, b, w in weights)
        inductance = sum(w * self.inductance[a, b] for a, b, w in weights)
        return float(resistance), float(inductance)


def _axis(values, what):
    axis = np.asarray(values, dtype=float)
    if axis.ndim != 1 or len(axis) < 2:
        raise ValueError(f"{what} axis needs at least two points in a flat list, got shape {axis.shape}")
    if not np.all(np.isfinite(axis)):
        raise ValueError(f"{what} axis holds a value that is not finite")
    if not np.all(np.diff(axis) > 0):
        raise ValueError(f"{what} axis must be strictly increasing")
    return axis


def _values(values, what, shape):
    array = np.asarray(values, dtype=float)
    if array.shape != shape:
        raise ValueError(f"{what} has shape {array.shape}, the axes need {shape} (frequency, height)")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{what} holds a value that is not finite")
    return array


def _interval(axis, value):
    index = int(np.searchsorted(axis, value, side="right")) - 1
    index = min(max(index, 0), len(axis) - 2)
    fraction = (value - axis[index]) / (axis[index + 1] - axis[index])
    return index, fraction


# direct extraction

def _line_case(layer, width, length, sigma_si, h_si):
    line = Line("line", "signal", layer, width, 0.0, length, 0.0)
    return Case("table_line", layer, (line,), length, sigma_si, h_si, "table input", ())


def _stack_at(stack, layer, height):
    layers = dict(stack.layers)
    layers[layer] = replace(layers[layer], z_bottom=float(height))
    return replace(stack, layers=layers)


def _per_length(stack, layer, width, length, sigma_si, h_si, freqs, height, f_max=MESH_FREQ):
    """R' and L' at one height for several frequencies, from one mesh."""
    case = _line_case(layer, width, length, sigma_si, h_si)
    models = full_model(case, _stack_at(stack, layer, height), freqs, f_max=f_max)

    # the segments of the line are in series and carry one current
    values = []
    for model in models:
        series = model.impedance().sum()
        values.append((series.real / length, series.imag / (2 * np.pi * model.freq * length)))
    return values, models[0].info


def direct(stack, layer, width, length, sigma_si, h_si, freq, height, f_max=MESH_FREQ) -> tuple[float, float]:
    values, _ = _per_length(stack, layer, width, length, sigma_si, h_si, [freq], height, f_max)
    return values[0]


def default_heights(stack) -> list[float]:
    return sorted(stack.layers[metal].z_bottom for metal in METALS)


def build_table(stack, layer, width, length, sigma_si, h_si, freqs, heights=None, f_max=MESH_FREQ) -> RLTable:
    freqs = _axis(freqs, "frequency")
    heights = _axis(default_heights(stack) if heights is None else heights, "height")
    if freqs[-1] > f_max:
        raise ValueError(f"frequency {freqs[-1]:g} Hz is above the mesh frequency {f_max:g} Hz")
    resistance = np.empty((len(freqs), len(heights)))
    inductance = np.empty_like(resistance)
    for column, height in enumerate(heights):
        values, details = _per_length(stack, layer, width, length, sigma_si, h_si, freqs, height, f_max)
        resistance[:, column] = [value[0] for value in values]
        inductance[:, column] = [value[1] for value in values]

    info = {
        "kit": stack.kit, "corner": stack.corner, "temp": stack.temp, "res_setting": stack.res_setting,
        "layer": layer, "width": width, "thickness": stack.layers[layer].thickness, "length": length,
        "sigma_si": sigma_si, "h_si": h_si, "f_max": f_max,
        "filaments": details["filaments"], "segments": details["segments"],
    }
    return RLTable(freqs, heights, resistance, inductance, info)


# off-grid check

def offgrid_points(table: RLTable) -> list[tuple[float, float]]:
    """Geometric middle of every frequency interval and middle of every height
    interval, crossed with each other and with the other axis' grid points."""
    freqs = np.sqrt(table.freqs[:-1] * table.freqs[1:])
    heights = (table.heights[:-1] + table.heights[1:]) / 2
    points = [(f, z) for f in freqs for z in heights]
    points += [(f, z) for f in freqs for z in table.heights]
    points += [(f, z) for f in table.freqs for z in heights]
    return [(float(f), float(z)) for f, z in points]


def offgrid_errors(table: RLTable, points, stack) -> list[tuple[float, float, str, float, float, float]]:
    """Rows (freq, height, quantity, table, direct, relative error)."""
    info = table.info
    for key in ("kit", "corner", "temp", "res_setting"):
        if info.get(key) != getattr(stack, key):
            raise ValueError(f"table was built for {key} {info.get(key)!r}, the stack has {getattr(stack, key)!r}")
    points = list(points)
    if not points:
        raise ValueError("no off-grid points to check")

    by_height = {}
    for freq, height in points:
        by_height.setdefault(height, []).append(freq)

    rows = []
    for height, freqs in by_height.items():
        values, _ = _per_length(stack, info["layer"], info["width"], info["length"], info["sigma_si"],
                                info["h_si"], freqs, height, info["f_max"])
        for freq, reference in zip(freqs, values):
            interpolated = table.at(freq, height)
            for quantity, got, expected in zip(QUANTITIES, interpolated, reference):
                rows.append((freq, height, quantity, got, expected, abs(got - expected) / abs(expected)))
    return rows


def worst(rows):
    return largest(rows, lambda row: row[-1], lambda row: f"{row[0]:g} Hz, height {row[1]:g} m, {row[2]}")


def holds(rows, bound_pct: float) -> bool:
    if not math.isfinite(bound_pct) or bound_pct <= 0:
        raise ValueError(f"bound must be a positive percentage, got {bound_pct!r}")
    return 100 * worst(rows)[-1] <= bound_pct
