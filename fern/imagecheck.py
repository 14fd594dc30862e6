import argparse
import math
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from fern.figures import largest
from fern.image import combine, image_depth, image_matrix
from fern.inductance import filament_mutual, rectangle_log_gmd
from fern.kernel import MU0, check_inputs, kernel_inductance

UM = 1e-6
BOUND_PCT = 5.0

# 10 m of line keeps the end effect near 1e-5 of L' even for an image 1.4 mm deep
LENGTH = 10.0

LOCKED_PAIRS = (20 * UM,)
RANGE_PAIRS = (20 * UM, 50 * UM, 150 * UM)
WIDTHS = {"met1": 1 * UM, "met2": 1 * UM, "met3": 1 * UM, "met4": 1 * UM, "met5": 2 * UM}

LOCKED_FREQUENCIES = (1e9, 2e9, 5e9, 10e9, 20e9)
LOCKED_SIGMAS = (10.0, 1e4)
LOCKED_THICKNESSES = (300 * UM,)
LOCKED_LAYERS = ("met4", "met5")

RANGE_FREQUENCIES = (0.1e9, 0.2e9, 0.5e9, 1e9, 2e9, 5e9, 10e9, 20e9, 50e9)
RANGE_SIGMAS = (1.0, 10.0, 100.0, 1e3, 1e4, 1e5)
RANGE_THICKNESSES = (100 * UM, 300 * UM, 500 * UM, 700 * UM)
RANGE_LAYERS = ("met1", "met2", "met3", "met4", "met5")


@dataclass(frozen=True)
class Point:
    freq: float
    sigma_si: float
    h_si: float
    layer: str
    pair: str
    x: float
    y: float
    y_other: float

    def __post_init__(self):
        check_inputs(self.x, self.y, self.y_other, self.freq, self.sigma_si, self.h_si)
        if self.sigma_si <= 0:
            raise ValueError(f"substrate conductivity {self.sigma_si:g} S/m must be positive for the image")

    def label(self):
        return (f"{self.layer} {self.pair}, {self.freq / 1e9:g} GHz, {self.sigma_si:g} S/m, "
                f"h_si {self.h_si / UM:g} um")


@dataclass(frozen=True)
class Row:
    point: Point
    fern: complex
    exact: complex
    error: float


def layer_pairs(stack, layer, distances=LOCKED_PAIRS):
    """Self pair at the geometric mean distance and pairs at the given
    distances, all at mid-height."""
    metal = stack.layers[layer]
    height = metal.z_bottom + metal.thickness / 2
    gmd = float(np.exp(rectangle_log_gmd(WIDTHS[layer], metal.thickness)))
    return (("self", gmd, height),) + tuple((f"{x / UM:g} um pair", x, height) for x in distances)


def grid(freqs, sigmas, thicknesses, layers, stack=None, distances=LOCKED_PAIRS):
    if stack is None:
        from fern.tech import load_stack
        stack = load_stack("tt")
    points = []
    for layer in layers:
        for pair, x, height in layer_pairs(stack, layer, distances):
            for h_si in thicknesses:
                for sigma_si in sigmas:
                    for freq in freqs:
                        points.append(Point(freq, sigma_si, h_si, layer, pair, x, height, height))
    return points


def locked_points(stack=None):
    return grid(LOCKED_FREQUENCIES, LOCKED_SIGMAS, LOCKED_THICKNESSES, LOCKED_LAYERS, stack)


def range_points(stack=None):
    return grid(RANGE_FREQUENCIES, RANGE_SIGMAS, RANGE_THICKNESSES, RANGE_LAYERS, stack, RANGE_PAIRS)


def fern_inductance(point, length=LENGTH):
    """FERN's L(h_eff) per unit length of two long filaments, from its own closed forms."""
    depth = image_depth(point.freq, point.sigma_si, point.h_si)
    free = filament_mutual(0.0, length, 0.0, length, math.hypot(point.x, point.y - point.y_other))
    image = image_matrix(np.zeros(2), np.full(2, length), np.array([0.0, point.x]),
                         np.array([point.y, point.y_other]), depth)[0, 1]
    return complex(combine(free, image)) / length


def exact_inductance(point):
    return kernel_inductance(point.x, point.y, point.y_other, point.freq, point.sigma_si, point.h_si)


def error(fern, exact):
    difference = fern - exact
    return max(abs(difference.real), abs(difference.imag)) / abs(exact)


def evaluate(point):
    fern = fern_inductance(point)
    exact = exact_inductance(point)
    return Row(point, fern, exact, error(fern, exact))


def run_grid(points, workers=1):
    points = list(points)
    if workers > 1 and len(points) > 1:
        with ProcessPoolExecutor(max_workers=workers) as pool:
            return list(pool.map(evaluate, points, chunksize=max(1, len(points) // (4 * workers))))
    return [evaluate(point) for point in points]


def worst(rows):
    return largest(rows, lambda row: row.error, lambda row: row.point.label())


def holds(rows, bound_pct=BOUND_PCT):
    return 100 * worst(rows).error <= bound_pct


def describe(row):
    minus_omega = -2 * np.pi * row.point.freq
    return (f"{row.point.label()}: L' {row.fern.real * 1e9:.5g} / {row.exact.real * 1e9:.5g} nH/m, "
            f"R' {minus_omega * row.fern.imag:.5g} / {minus_omega * row.exact.imag:.5g} ohm/m "
            f"(FERN / kernel), error {100 * row.error:.3f} %")


def command_locked(args):
    rows = run_grid(locked_points(), workers=args.jobs)
    for row in rows:
        print(f"# {describe(row)}")
    top = worst(rows)
    print(f"# worst at {top.point.label()}")
    print(f"error_pct = {100 * top.error:.6g}")
    return 0


def percent(value):
    return f"{100 * value:.2f}"


def region(rows, bound_pct=BOUND_PCT):
    """Largest f sigma_si up to which every point holds, and the layer and pair
    combinations with a point outside the bound."""
    by_product = {}
    for row in rows:
        by_product.setdefault(round(row.point.freq * row.point.sigma_si), []).append(row)
    limit = None
    for product in sorted(by_product):
        if not holds(by_product[product], bound_pct):
            break
        limit = product
    failing = []
    for row in rows:
        key = (row.point.layer, row.point.pair)
        if 100 * row.error > bound_pct and key not in failing:
            failing.append(key)
    return limit, failing


def region_lines(rows, bound_pct=BOUND_PCT):
    limit, failing = region(rows, bound_pct)
    count = len(rows)
    outside = sum(100 * row.error > bound_pct for row in rows)
    lines = [f"{count - outside} of {count} points hold {bound_pct:g} %."]
    if limit is None:
        lines.append("Even the smallest f sigma_si of the grid has a point outside.")
    else:
        depth = 1 / math.sqrt(math.pi * limit * MU0)
        beyond = [row for row in rows if row.point.freq * row.point.sigma_si > limit]
        product = f"{limit:.2g}".replace("e+", "e")
        text = (f"Every point with f sigma_si up to {product} Hz S/m (delta_si down to {depth / UM:.3g} um) "
                "holds, whatever h_si, layer or pair")
        if beyond:
            text += f", and beyond that {len(beyond) - outside} of {len(beyond)} points hold"
        lines.append(text + ".")
    if failing:
        lines.append("The points outside all belong to "
                     + ", ".join(f"{layer} {pair}" for layer, pair in failing) + ".")
    return lines


def sigma_table(rows, key, values, label, bound_pct) -> list[str]:
    """Worst error per conductivity against one other axis of the study grid."""
    from fern.report import table

    body = []
    for sigma in RANGE_SIGMAS:
        cells = [f"{sigma:g}"]
        for value in values:
            error = worst(row for row in rows
                          if row.point.sigma_si == sigma and getattr(row.point, key) == value).error
            cells.append(percent(error) + ("*" if 100 * error > bound_pct else ""))
        body.append(cells)
    return table(["S/m"] + [label(value) for value in values], body) + [""]


def range_lines(rows, bound_pct, seconds, workers):
    from fern.provenance import commit_of
    from fern.report import table

    outside = [row for row in rows if 100 * row.error > bound_pct]
    count = len(rows)
    lines = ["# Range of the complex image", "",
             f"Made by `python -m fern.imagecheck range --out reports/image_range.md` at commit {commit_of()}.", "",
             "FERN's per-unit-length L(h_eff) of two long parallel filaments (free-space closed form minus the "
             "complex image) is compared with the full Eq. 3 kernel, integrated numerically from sigma_si and "
             "h_si. The error at a point is the larger of the real and imaginary differences divided by the "
             f"magnitude of the kernel value. This study is information only, and the image_l row judges the "
             "locked grid.", "",
             "The grid covers frequencies of "
             + ", ".join(f"{freq / 1e9:g}" for freq in RANGE_FREQUENCIES) + " GHz, sigma_si of "
             + ", ".join(f"{sigma:g}" for sigma in RANGE_SIGMAS) + " S/m, h_si of "
             + ", ".join(f"{h / UM:g}" for h in RANGE_THICKNESSES) + " um, and the mid-heights of "
             + ", ".join(RANGE_LAYERS) + ". Each layer has a self pair at the geometric mean distance of its "
             "cross-section (1 um wide, 2 um on met5, kit thickness) and pairs "
             + ", ".join(f"{x / UM:g}" for x in RANGE_PAIRS) + " um apart. "
             f"{count} points took {seconds:.0f} s on {workers} processes.", ""]

    top = worst(rows)
    lines += ["## Range", "", " ".join(region_lines(rows, bound_pct)) + f" The largest error is "
              f"{percent(top.error)} % at {top.point.label()}.", ""]

    lines += ["## Worst error by conductivity and frequency", "",
              f"Each cell is the largest error in percent over h_si, layer and pair. Cells above {bound_pct:g} % "
              "are marked with an asterisk.", ""]
    lines += sigma_table(rows, "freq", RANGE_FREQUENCIES, lambda freq: f"{freq / 1e9:g} GHz", bound_pct)

    lines += ["## Worst error by conductivity and substrate thickness", "",
              "Each cell is the largest error in percent over frequency, layer and pair.", ""]
    lines += sigma_table(rows, "h_si", RANGE_THICKNESSES, lambda h_si: f"{h_si / UM:g} um", bound_pct)

    lines += ["## Points outside the bound", ""]
    if outside:
        body = [(row.point.layer, row.point.pair, f"{row.point.freq / 1e9:g}", f"{row.point.sigma_si:g}",
                 f"{row.point.h_si / UM:g}", percent(row.error))
                for row in sorted(outside, key=lambda row: (row.point.layer, row.point.pair, row.point.sigma_si,
                                                            row.point.freq, row.point.h_si))]
        lines += table(("layer", "pair", "GHz", "S/m", "h_si (um)", "error (%)"), body)
    else:
        lines += [f"Every point holds {bound_pct:g} %."]
    return lines + [""]


def command_range(args):
    started = time.perf_counter()
    rows = run_grid(range_points(), workers=args.jobs)
    seconds = time.perf_counter() - started
    lines = range_lines(rows, BOUND_PCT, seconds, args.jobs)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text("\n".join(lines))
    print("\n".join(lines))
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fern.imagecheck")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("locked", help="the image_l grid")
    study = commands.add_parser("range", help="the wider study grid, information only")
    study.add_argument("--out", default="reports/image_range.md")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    if args.command == "locked":
        return command_locked(args)
    return command_range(args)


if __name__ == "__main__":
    sys.exit(main())
