import math
from dataclasses import dataclass

from scipy import integrate

from fern.figures import largest
from fern.inductance import BAR_SERIES_RATIO, SCALE, bar_self, filament_mutual
from fern.mesh import partition, skin_depth
from fern.tech import load_stack

UM = 1e-6

# requested accuracy of every quadrature, and the estimated error past
# which a quadrature counts as failed instead of as a reference
REQUESTED = 1e-10
ACCEPTED = 1e-3
SUBDIVISIONS = 400

LENGTHS = (1.0, 5.0, 50.0, 500.0, 2000.0)
DISTANCES = (0.3, 1.0, 5.0, 50.0, 600.0)
OFFSET_DISTANCES = (0.3, 5.0, 600.0)
SEGMENT = 50.0

# committed line widths in um, meshed as at the top AC frequency
LINE_WIDTHS = (0.3, 0.8, 1.0, 2.0, 10.0, 20.0)
LAYERS = ("met4", "met5")
MESH_FREQUENCY = 20e9
SWITCH_RATIOS = (0.998, 1.002)


class QuadratureError(ArithmeticError):
    pass


@dataclass(frozen=True)
class Row:
    kind: str
    description: str
    closed: float
    quadrature: float
    error: float


def quadrature(function, lower: float, upper: float, args=(), points=()) -> tuple[float, float]:
    """scipy quad with its estimate; no convergence or a non-finite result raises."""
    inside = sorted({point for point in points if lower < point < upper})
    try:
        result = integrate.quad(function, lower, upper, args=args, points=inside or None, epsabs=0.0,
                                epsrel=REQUESTED, limit=SUBDIVISIONS, full_output=1)
    except QuadratureError:
        raise
    except (ZeroDivisionError, OverflowError) as error:
        raise QuadratureError(f"quadrature over [{lower:.6g}, {upper:.6g}] met a singular point "
                              f"({error})") from None
    value, error = result[0], result[1]
    if len(result) > 3:
        reason = result[3].strip().splitlines()[0]
        raise QuadratureError(f"quadrature over [{lower:.6g}, {upper:.6g}] did not converge: {reason}")
    if not (math.isfinite(value) and math.isfinite(error)):
        raise QuadratureError(f"quadrature over [{lower:.6g}, {upper:.6g}] gave {value} +- {error}")
    return value, error


def require_accuracy(value: float, error: float, what: str) -> float:
    if not (math.isfinite(value) and math.isfinite(error)):
        raise QuadratureError(f"{what}: quadrature gave {value} +- {error}")
    if error > ACCEPTED * abs(value):
        raise QuadratureError(f"{what}: estimated quadrature error {error:.3g} is more than "
                              f"{ACCEPTED:g} of the value {value:.6g}")
    return value


def _inverse_distance(xb, xa, rho):
    return 1.0 / math.hypot(xb - xa, rho)


def neumann_mutual(a0: float, a1: float, b0: float, b1: float, rho: float) -> float:
    """Partial mutual inductance of parallel filaments [a0, a1] and [b0, b1]
    at distance rho, by nested quadrature of the Neumann integral."""
    inner_error = 0.0

    def line(xa):
        nonlocal inner_error
        value, error = quadrature(_inverse_distance, b0, b1, args=(xa, rho), points=(xa,))
        inner_error = max(inner_error, error)
        return value

    # the outer integrand bends where xa passes the ends of the other filament
    value, error = quadrature(line, a0, a1, points=(b0, b1))
    what = f"filaments [{a0:.6g}, {a1:.6g}] and [{b0:.6g}, {b1:.6g}] at {rho:.6g}"
    return SCALE * require_accuracy(value, error + (a1 - a0) * inner_error, what)


def _aligned_filament(dz, dy, length, width, thickness):
    rho = math.hypot(dy, dz)
    # a single point of an integrable log singularity
    if rho == 0.0:
        return 0.0
    root = math.hypot(length, rho)
    filament = length * math.asinh(length / rho) - length * length / (root + rho)
    return filament * (width - dy) * (thickness - dz)


def bar_average(length: float, width: float, thickness: float) -> float:
    """Self partial inductance of a bar as the aligned-filament closed form
    averaged over two points of its cross-section, by nested quadrature
    over the differences dy, dz with triangular weights."""
    inner_error = 0.0

    def column(dy):
        nonlocal inner_error
        value, error = quadrature(_aligned_filament, 0.0, thickness, args=(dy, length, width, thickness))
        inner_error = max(inner_error, error)
        return value

    value, error = quadrature(column, 0.0, width)
    what = f"bar {length:.6g} by {width:.6g} x {thickness:.6g}"
    value = require_accuracy(value, error + width * inner_error, what)
    return 2 * SCALE * 4 * value / (width * thickness) ** 2


def _um(value):
    return f"{value / UM:.6g}"


def filament_points():
    """Filament pairs as (kind, description, a0, a1, b0, b1, rho) in m."""
    points = []
    segment = SEGMENT * UM
    for length in LENGTHS:
        l = length * UM
        for distance in DISTANCES:
            points.append(("aligned", f"{length:g} um pair, rho {distance:g} um", 0.0, l, 0.0, l, distance * UM))

        for distance in OFFSET_DISTANCES:
            rho = distance * UM
            points.append(("offset", f"{length:g} um pair shifted by {length / 2:g} um, rho {distance:g} um",
                           0.0, l, l / 2, 1.5 * l, rho))
            points.append(("offset", f"{length:g} um and {SEGMENT:g} um from its middle, rho {distance:g} um",
                           0.0, l, l / 2, l / 2 + segment, rho))
            points.append(("disjoint", f"{length:g} um pair with {length / 10:g} um gap, rho {distance:g} um",
                           0.0, l, 1.1 * l, 2.1 * l, rho))

        gap = 0.3 * UM
        points += [
            ("collinear", f"{length:g} um pair butting", 0.0, l, l, 2 * l, 0.0),
            ("collinear", f"{length:g} um butting {SEGMENT:g} um", 0.0, l, l, l + segment, 0.0),
            ("collinear", f"{length:g} um pair with 0.3 um gap", 0.0, l, l + gap, 2 * l + gap, 0.0),
            ("collinear", f"{length:g} um pair with {length:g} um gap", 0.0, l, 2 * l, 3 * l, 0.0),
        ]
    return points


def mesh_shapes(stack):
    """Filament and whole-line cross-sections (label, width, thickness) of
    the committed line widths on met4 and met5."""
    shapes = {}
    for layer in LAYERS:
        thickness = stack.layers[layer].thickness
        delta = skin_depth(stack.resistivity(layer), MESH_FREQUENCY)
        for line_width in LINE_WIDTHS:
            width = line_width * UM
            shapes.setdefault((round(width, 12), round(thickness, 12)), f"{layer} {line_width:g} um line")
            for piece_width in partition(width, delta):
                for piece_thickness in partition(thickness, delta):
                    key = (round(float(piece_width), 12), round(float(piece_thickness), 12))
                    shapes.setdefault(key, f"{layer} filament")
    return [(label, width, thickness) for (width, thickness), label in sorted(shapes.items())]


def bar_points(stack):
    """Bars as (kind, description, length, width, thickness) in m."""
    points = []
    for label, width, thickness in mesh_shapes(stack):
        switch = BAR_SERIES_RATIO * max(width, thickness)
        lengths = [(length * UM, "") for length in LENGTHS]
        lengths += [(ratio * switch, f" at {ratio:g} of the switch") for ratio in SWITCH_RATIOS]
        for length, note in lengths:
            description = f"{_um(length)} um{note}, {_um(width)} x {_um(thickness)} um {label}"
            points.append(("bar", description, length, width, thickness))
    return points


def _row(kind, description, closed, reference):
    closed, reference = float(closed), float(reference)
    return Row(kind, description, closed, reference, abs(closed - reference) / abs(reference))


def run_check() -> list[Row]:
    """Closed forms against quadrature over the whole grid. The mesh sizes
    come from the tt stack, because the check is one of geometry only."""
    stack = load_stack("tt")
    rows = []
    for kind, description, a0, a1, b0, b1, rho in filament_points():
        rows.append(_row(kind, description, filament_mutual(a0, a1, b0, b1, rho),
                         neumann_mutual(a0, a1, b0, b1, rho)))
    for kind, description, length, width, thickness in bar_points(stack):
        rows.append(_row(kind, description, bar_self(length, width, thickness),
                         bar_average(length, width, thickness)))
    return rows


def worst(rows) -> Row:
    return largest(rows, lambda row: row.error, lambda row: f"{row.kind} {row.description}")


def holds(rows, bound_pct: float) -> bool:
    return 100 * worst(rows).error <= bound_pct
