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
from fern.kernel import check_inputs, kernel_inductance, thin_substrate_inductance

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
    """FERN and the kernel at one point: L(h_eff) per unit length, and L' over a
    substrate of no conductivity (a real image at depth 2 h_si), from which the
    substrate lowers L'."""
    point: Point
    fern: complex
    exact: complex
    fern_static: float
    exact_static: float

    def __post_init__(self):
        for name in ("fern", "exact", "fern_static", "exact_static"):
            value = complex(getattr(self, name))
            if not (math.isfinite(value.real) and math.isfinite(value.imag)):
                raise ValueError(f"{self.point.label()}: {name} L' {value} is not finite")
        if self.exact.real <= 0 or self.exact_static <= 0:
            raise ValueError(f"{self.point.label()}: the kernel's L' {self.exact.real:g} H/m is not above 0")

    @property
    def omega(self) -> float:
        return 2 * math.pi * self.point.freq

    @property
    def error(self) -> float:
        """Larger of the real and imaginary differences over abs(L)."""
        return error(self.fern, self.exact)

    @property
    def l_error(self) -> float:
        return abs(self.fern.real - self.exact.real) / self.exact.real

    @property
    def fern_loss(self) -> float:
        """Substrate R' = -omega Im L(h_eff)."""
        return -self.omega * self.fern.imag

    @property
    def exact_loss(self) -> float:
        return -self.omega * self.exact.imag

    @property
    def loss_error(self) -> float:
        """Substrate R' of FERN against the kernel's, signed."""
        return (self.fern_loss - self.exact_loss) / self.exact_loss

    @property
    def fern_drop(self) -> float:
        return self.fern_static - self.fern.real

    @property
    def exact_drop(self) -> float:
        return self.exact_static - self.exact.real

    @property
    def drop_error(self) -> float:
        """Drop of L' by the substrate, FERN against the kernel, signed."""
        return (self.fern_drop - self.exact_drop) / self.exact_drop


@dataclass(frozen=True)
class Judged:
    """A row with the R' that its R(f) difference is judged against: the
    line's R(f) for a self pair, sqrt(R_ii R_jj) of its two lines for a pair."""
    row: Row
    r_scale: float

    def __post_init__(self):
        if not (math.isfinite(self.r_scale) and self.r_scale > 0):
            raise ValueError(f"{self.row.point.label()}: R' to judge against {self.r_scale} ohm/m is not above 0")

    @property
    def point(self) -> Point:
        return self.row.point

    @property
    def r_error(self) -> float:
        return abs(self.row.fern_loss - self.row.exact_loss) / self.r_scale

    @property
    def share(self) -> float:
        """Part of R(f) that the substrate loss makes."""
        return self.row.exact_loss / self.r_scale

    @property
    def figure(self) -> float:
        """The image_l figure: the largest of the three errors."""
        return max(self.row.error, self.row.l_error, self.r_error)


def self_pair(stack, layer, width) -> tuple[float, float]:
    """Geometric mean distance of a line's cross-section, and its mid-height."""
    metal = stack.layers[layer]
    return float(np.exp(rectangle_log_gmd(width, metal.thickness))), metal.z_bottom + metal.thickness / 2


def layer_pairs(stack, layer, distances=LOCKED_PAIRS):
    """Self pair at the geometric mean distance and pairs at the given
    distances, all at mid-height."""
    gmd, height = self_pair(stack, layer, WIDTHS[layer])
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


def fern_inductance(point, length=LENGTH, depth=None):
    """FERN's L(h_eff) per unit length of two long filaments, from its own
    closed forms, at the image depth of the point unless one is given."""
    if depth is None:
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
    static = thin_substrate_inductance(point.x, point.y, point.y_other, point.h_si)
    return Row(point, fern_inductance(point), exact_inductance(point),
               fern_inductance(point, depth=2 * point.h_si).real, static)


def run_grid(points, workers=1):
    points = list(points)
    if workers > 1 and len(points) > 1:
        with ProcessPoolExecutor(max_workers=workers) as pool:
            return list(pool.map(evaluate, points, chunksize=max(1, len(points) // (4 * workers))))
    return [evaluate(point) for point in points]


def pair_scale(r_ii: float, r_jj: float) -> float:
    """sqrt(R_ii R_jj), which a mutual R' of lines i and j is judged against."""
    for value in (r_ii, r_jj):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"a line's R' {value} ohm/m is not a finite value above 0")
    return math.sqrt(r_ii * r_jj)


def line_resistance(stack, layers) -> dict[str, float]:
    """R_DC per unit length of the checked line of each layer, at the kit's
    width bias and the stack's temperature."""
    return {layer: stack.r_dc(layer, WIDTHS[layer], 1.0) for layer in layers}


def judge(rows, r_dc) -> list[Judged]:
    """Each row with the R(f) that its R' difference is judged against. A
    pair's two lines are of one layer and width, so both take the self row
    of that layer at the same frequency and substrate."""
    rows = list(rows)
    selfs = {}
    for row in rows:
        if row.point.pair == "self":
            point = row.point
            selfs[point.layer, point.freq, point.sigma_si, point.h_si] = row.exact_loss + r_dc[point.layer]
    judged = []
    for row in rows:
        point = row.point
        key = (point.layer, point.freq, point.sigma_si, point.h_si)
        if key not in selfs:
            raise ValueError(f"{point.label()}: no self pair of {point.layer} at the same frequency and substrate")
        line = selfs[key]
        judged.append(Judged(row, line if point.pair == "self" else pair_scale(line, line)))
    return judged


def line_points(case, stack, freq) -> list[tuple[float, Point]]:
    """Self pair of each line width of a case, at its layer's mid-height."""
    points = []
    for layer, width in sorted({(line.layer, line.width) for line in case.lines}):
        gmd, height = self_pair(stack, layer, width)
        points.append((width, Point(freq, case.sigma_si, case.h_si, layer, "self", gmd, height, height)))
    return points


def case_loss(case, stack, freq) -> list[dict]:
    """Substrate R' of each line width of a case, FERN against the kernel, and
    the part of the line's R(f) that the loss makes."""
    found = []
    for width, point in line_points(case, stack, freq):
        row = evaluate(point)
        item = Judged(row, row.exact_loss + stack.r_dc(point.layer, width, 1.0))
        found.append({"layer": point.layer, "width_um": round(width / UM, 6), "freq_ghz": freq / 1e9,
                      "fern_ohm_per_m": row.fern_loss, "kernel_ohm_per_m": row.exact_loss,
                      "error_pct": 100 * row.loss_error, "share_pct": 100 * item.share})
    return found


def loss_summary(rows, bound_pct=BOUND_PCT) -> dict:
    """Worst substrate R' error of a case over its line widths and frequencies,
    and the largest part of R that the loss makes at the highest frequency."""
    def where(row):
        return f"{row['layer']} {row['width_um']:g} um line, {row['freq_ghz']:g} GHz"

    top = largest(rows, lambda row: abs(row["error_pct"]), where)
    highest = max(row["freq_ghz"] for row in rows)
    share = largest([row for row in rows if row["freq_ghz"] == highest], lambda row: row["share_pct"], where)
    summary = {"bound_pct": bound_pct, "holds": abs(top["error_pct"]) <= bound_pct,
               "worst_error_pct": top["error_pct"],
               "worst_at": where(top),
               "share_ghz": highest, "share_pct": share["share_pct"], "rows": rows}
    if not summary["holds"]:
        summary["note"] = f"outside the range where the substrate R' holds {bound_pct:g} %"
    return summary


def worst(items, figure=lambda item: item.figure):
    return largest(items, figure, lambda item: item.point.label())


def holds(judged, bound_pct=BOUND_PCT):
    return 100 * worst(judged).figure <= bound_pct


def describe(item):
    row = item.row
    return (f"{row.point.label()}: L' {row.fern.real * 1e9:.5g} / {row.exact.real * 1e9:.5g} nH/m, "
            f"substrate R' {row.fern_loss:.5g} / {row.exact_loss:.5g} ohm/m (FERN / kernel), "
            f"R(f) against {item.r_scale:.5g} ohm/m; errors: L(f) {100 * row.l_error:.3f} %, "
            f"R(f) {100 * item.r_error:.3f} %, larger part over abs(L) {100 * row.error:.3f} %")


def command_locked(args):
    from fern.tech import signoff_stack

    stack = signoff_stack()
    judged = judge(run_grid(locked_points(stack), workers=args.jobs), line_resistance(stack, LOCKED_LAYERS))
    for item in judged:
        print(f"# {describe(item)}")
    print(f"# corner {stack.corner}, {stack.temp:g} C, R_DC per unit length "
          + ", ".join(f"{layer} {value:.6g} ohm/m" for layer, value in line_resistance(stack, LOCKED_LAYERS).items()))
    figures = (("abs_error_pct", lambda item: item.row.error), ("l_error_pct", lambda item: item.row.l_error),
               ("r_error_pct", lambda item: item.r_error))
    for name, figure in figures:
        top = worst(judged, figure)
        print(f"# {name} worst at {top.point.label()}")
        print(f"{name} = {100 * figure(top):.6g}")
    print(f"error_pct = {100 * worst(judged).figure:.6g}")
    return 0


# name, figure of a judged row, and whether the figure has a sign
MEASURES = (
    ("L(f)", lambda item: item.row.l_error, False),
    ("R(f)", lambda item: item.r_error, False),
    ("drop of L'", lambda item: item.row.drop_error, True),
    ("substrate R'", lambda item: item.row.loss_error, True),
    ("larger part over abs(L)", lambda item: item.row.error, False),
)

# the plain statement of the substrate loss covers FERN's own layers on the committed h_si
LOSS_SIGMAS = (10.0, 1e3)
LOSS_LAYERS = ("met4", "met5")
LOSS_THICKNESS = 300 * UM
LOSS_FREQUENCIES = (1e9, 20e9)


def percent(value, signed=False):
    return f"{100 * value:+.2f}" if signed else f"{100 * value:.2f}"


def product(item) -> float:
    return float(f"{item.point.freq * item.point.sigma_si:.6g}")


def holding_spans(items, figure, bound_pct=BOUND_PCT) -> list[tuple[float, float]]:
    """Runs of neighbouring f sigma_si products of the grid at which every
    point holds the bound."""
    by_product = {}
    for item in items:
        by_product.setdefault(product(item), []).append(item)
    spans, current = [], None
    for value in sorted(by_product):
        if all(100 * abs(figure(item)) <= bound_pct for item in by_product[value]):
            current = (value, value) if current is None else (current[0], value)
        else:
            if current is not None:
                spans.append(current)
            current = None
    if current is not None:
        spans.append(current)
    return spans


def hz_s(value) -> str:
    return f"{value:.2g}".replace("e+0", "e").replace("e+", "e").replace("e-0", "e-")


def spans_text(spans) -> str:
    if not spans:
        return "none"
    return ", ".join(hz_s(low) if low == high else f"{hz_s(low)} to {hz_s(high)}" for low, high in spans)


def region_rows(name, items, figure, signed, bound_pct=BOUND_PCT) -> list[tuple]:
    """Per pair kind: points within the bound, the f sigma_si where every
    point holds, and the largest error."""
    rows = []
    for pair in dict.fromkeys(item.point.pair for item in items):
        chosen = [item for item in items if item.point.pair == pair]
        held = sum(100 * abs(figure(item)) <= bound_pct for item in chosen)
        top = worst(chosen, lambda item: abs(figure(item)))
        where = top.point
        rows.append((name, pair, f"{held} of {len(chosen)}", spans_text(holding_spans(chosen, figure, bound_pct)),
                     f"{percent(figure(top), signed)} ({where.layer}, {where.freq / 1e9:g} GHz, "
                     f"{where.sigma_si:g} S/m, {h_um(where.h_si)} um)"))
    return rows


def coupling_line(items) -> str:
    """L(f) error of each pair kind over the self L' of its lines."""
    selfs = {(item.point.layer, item.point.freq, item.point.sigma_si, item.point.h_si): item.row.exact.real
             for item in items if item.point.pair == "self"}
    parts = []
    for pair in dict.fromkeys(item.point.pair for item in items if item.point.pair != "self"):
        chosen = [item for item in items if item.point.pair == pair]
        top = max(abs(item.row.fern.real - item.row.exact.real)
                  / selfs[item.point.layer, item.point.freq, item.point.sigma_si, item.point.h_si] for item in chosen)
        parts.append(f"{100 * top:.2f} % on the {pair}s")
    return ("A pair's mutual L' falls far below either line's own L' over heavily doped silicon, so its L(f) "
            "error against itself grows large there while the coupling it adds stays small. Taken over the "
            "self L' of its lines, the largest L(f) difference is " + ", ".join(parts) + ".")


def drop_line(items, tolerance=1e-8) -> str:
    least = min(items, key=lambda item: abs(item.row.exact_drop) / item.row.exact.real)
    ratio = abs(least.row.exact_drop) / least.row.exact.real
    text = (f"At low f sigma_si the drop of L' is a tiny part of L' (down to {ratio:.2g} at {least.point.label()}), "
            "below the relative tolerance of 1e-9 that the kernel quadrature is asked for on the lossy part, so "
            "the drop error there rests on the quadrature doing better than asked.")
    small = [100 * item.row.drop_error for item in items
             if abs(item.row.exact_drop) / item.row.exact.real < tolerance]
    if small:
        text += (f" Where the drop is under {hz_s(tolerance)} of L' ({len(small)} points), its error lies from "
                 f"{min(small):+.2f} to {max(small):+.2f} %.")
    return text


def sigma_table(items, figure, signed, key, values, label, bound_pct) -> list[str]:
    """Error of largest size per conductivity against one other axis of the grid."""
    from fern.markdown import table

    body = []
    for sigma in RANGE_SIGMAS:
        cells = [f"{sigma:g}"]
        for value in values:
            chosen = [item for item in items if item.point.sigma_si == sigma and getattr(item.point, key) == value]
            top = figure(worst(chosen, lambda item: abs(figure(item))))
            cells.append(percent(top, signed) + ("*" if 100 * abs(top) > bound_pct else ""))
        body.append(cells)
    return table(["S/m"] + [label(value) for value in values], body) + [""]


def loss_lines(items) -> list[str]:
    """Substrate R' against itself at 10 and 1000 S/m, with its share of R."""
    from fern.markdown import table

    chosen = [item for item in items if item.point.pair == "self" and item.point.layer in LOSS_LAYERS
              and item.point.h_si == LOSS_THICKNESS
              and LOSS_FREQUENCIES[0] <= item.point.freq <= LOSS_FREQUENCIES[1]]
    lines = []
    for sigma in LOSS_SIGMAS:
        here = [item for item in chosen if item.point.sigma_si == sigma]
        errors = [100 * item.row.loss_error for item in here]
        shares = [100 * item.share for item in here]
        lines.append(f"At {sigma:g} S/m, FERN's substrate R' lies {min(errors):+.1f} to {max(errors):+.1f} % from "
                     f"the kernel's on the self pairs of met4 and met5 ({h_um(LOSS_THICKNESS)} um of silicon, "
                     f"{LOSS_FREQUENCIES[0] / 1e9:g} to {LOSS_FREQUENCIES[1] / 1e9:g} GHz), and the loss makes "
                     f"{min(shares):.3g} to {max(shares):.3g} % of the line's R(f) there.")
    lines = [" ".join(lines), ""]
    body = []
    for item in sorted(chosen, key=lambda item: (item.point.sigma_si, item.point.layer, item.point.freq)):
        if item.point.sigma_si in LOSS_SIGMAS:
            body.append((f"{item.point.sigma_si:g}", item.point.layer, f"{item.point.freq / 1e9:g}",
                         f"{item.row.fern_loss:.4g}", f"{item.row.exact_loss:.4g}",
                         percent(item.row.loss_error, True), f"{100 * item.share:.3g}"))
    return lines + table(("S/m", "layer", "GHz", "substrate R' FERN (ohm/m)", "kernel (ohm/m)", "error (%)",
                          "share of R (%)"), body) + [""]


def h_um(value) -> str:
    return f"{value / UM:g}"


def range_lines(items, bound_pct, seconds, workers, stack):
    from fern.provenance import commit_of

    count = len(items)
    widths = ", ".join(f"{layer} {h_um(WIDTHS[layer])} um" for layer in RANGE_LAYERS)
    lines = ["# Range of the complex image", "",
             f"Made by `python -m fern.imagecheck range --out reports/image_range.md` at commit {commit_of()}.", "",
             "FERN's per-unit-length L(h_eff) of two long parallel filaments (free-space closed form minus the "
             "complex image) is compared with the full Eq. 3 kernel, integrated numerically from sigma_si and "
             "h_si. L(f) is judged against the kernel's L(f). R(f) of a self pair is judged against the kernel's "
             "substrate R' plus the R_DC per unit length of the line, and a pair's mutual R' against "
             "sqrt(R_ii R_jj) of its two lines. The drop of L' (from L' over a substrate of no conductivity) "
             "and the substrate R' are each judged against themselves. The last figure is the one the image_l "
             "row used alone before, the larger of the real and imaginary differences over abs(L). This study "
             "is information only, and the image_l row judges the locked grid.", "",
             "The grid covers frequencies of " + ", ".join(f"{freq / 1e9:g}" for freq in RANGE_FREQUENCIES)
             + " GHz, sigma_si of " + ", ".join(f"{sigma:g}" for sigma in RANGE_SIGMAS) + " S/m, h_si of "
             + ", ".join(h_um(h) for h in RANGE_THICKNESSES) + " um, and the mid-heights of "
             + ", ".join(RANGE_LAYERS) + ". Each layer has a self pair at the geometric mean distance of its "
             f"cross-section and pairs {', '.join(h_um(x) for x in RANGE_PAIRS)} um apart. R_DC is that of "
             f"lines of {widths} at corner {stack.corner} ({stack.temp:g} C). "
             f"{count} points took {seconds:.0f} s on {workers} processes.", ""]

    from fern.markdown import table

    lines += ["## Range", "",
              f"The table gives, for each error and kind of pair, the points within {bound_pct:g} %, the f sigma_si "
              "of the grid (Hz S/m) at which every point holds whatever h_si and layer, and the largest error. "
              "What lies outside is the rest of the grid.", ""]
    body = [row for name, figure, signed in MEASURES for row in region_rows(name, items, figure, signed, bound_pct)]
    lines += table(("error", "pair", f"within {bound_pct:g} %", "f sigma_si where every point holds",
                    "largest error (%)"), body) + [""]
    lines += [coupling_line(items), "", drop_line(items), ""]

    lines += ["## Substrate loss at 10 and 1000 S/m", ""] + loss_lines(items)

    near = [item for item in items if item.point.pair in ("self", f"{h_um(LOCKED_PAIRS[0])} um pair")]
    for name, figure, signed in MEASURES:
        kind = "signed error of largest size" if signed else "largest error"
        lines += [f"## {name} by conductivity and frequency", "",
                  f"Each cell is the {kind} in percent over h_si, layer, the self pair and the "
                  f"{h_um(LOCKED_PAIRS[0])} um pair. Cells beyond {bound_pct:g} % are marked with an asterisk.", ""]
        lines += sigma_table(near, figure, signed, "freq", RANGE_FREQUENCIES, lambda freq: f"{freq / 1e9:g} GHz",
                             bound_pct)

    lines += ["## Substrate R' by conductivity and substrate thickness", "",
              "Each cell is the signed error of largest size in percent over frequency, layer, the self pair "
              f"and the {h_um(LOCKED_PAIRS[0])} um pair.", ""]
    lines += sigma_table(near, MEASURES[3][1], True, "h_si", RANGE_THICKNESSES, lambda h_si: f"{h_um(h_si)} um",
                         bound_pct)
    return lines


def command_range(args):
    from fern.tech import METALS, load_stack

    stack = load_stack("tt", metals=METALS)
    started = time.perf_counter()
    rows = run_grid(range_points(stack), workers=args.jobs)
    seconds = time.perf_counter() - started
    items = judge(rows, line_resistance(stack, RANGE_LAYERS))
    lines = range_lines(items, BOUND_PCT, seconds, args.jobs, stack)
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
