import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from fern.markdown import table
from fern.paths.cellpath import EDGES, SUPPLY_VALUES

PS = 1e-12

# order of the figures in a row
FIGURES = ("load_delay", "net_delay", "load_slew", "total_delay")

# quotients this close to a whole number are taken as lying on that edge
SNAP = 1e-9
# values in ps binned with a width in s would ask for about 1e12 bins
MAX_BINS = 100_000

MOST_BINS = 30
MANTISSAS = (1, 2, 5)
# every difference is zero, so any width shows them in one bin
ZERO_WIDTH = 1e-15

PANELS = (("net_delay", "Net delay"), ("load_slew", "Load-pin slew"))
COLUMNS = (("net_delay", "net delay"), ("load_delay", "load-pin delay"), ("load_slew", "load-pin slew"),
           ("total_delay", "whole-path delay"))


@dataclass(frozen=True)
class Compared:
    """One figure of one path and edge in s, from the RC limit and from the
    windowed RLC model."""

    rc: float
    rlc: float

    @property
    def difference(self) -> float:
        return self.rlc - self.rc

    @property
    def percent(self) -> float:
        return 100 * self.difference / self.rc if self.rc else math.nan


@dataclass(frozen=True)
class RlcRcRow:
    case: str
    line: str
    kind: str
    edge: str
    load_delay: Compared
    net_delay: Compared
    load_slew: Compared
    total_delay: Compared

    @property
    def name(self) -> str:
        return f"{self.case} {self.line} {self.kind}"

    def figure(self, name) -> Compared:
        return getattr(self, name)


def rlc_rc_rows(runs) -> list[RlcRcRow]:
    rows = []
    for run in runs:
        for form in ("rc", "window"):
            if form not in run.figures:
                raise ValueError(f"path {run.name} has no {form} model run, so its RLC and RC figures "
                                 "cannot be compared")
        for edge in EDGES:
            compared = {figure: Compared(run.value("rc", edge, figure), run.value("window", edge, figure))
                        for figure in FIGURES}
            rows.append(RlcRcRow(run.case, run.line, run.kind, edge, **compared))
    return rows


def bins(values, width) -> tuple[np.ndarray, np.ndarray]:
    """Edges in s and counts of bins of a fixed width. Each edge is a whole
    multiple of the width, and a value on an edge is counted in the bin above."""
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0:
        raise ValueError("no values, so there is nothing to bin")
    if not (math.isfinite(width) and width > 0):
        raise ValueError(f"bin width {width!r} must be finite and positive")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"values {values[~np.isfinite(values)].tolist()} are not finite, so they fit no bin")

    # 0.15 ps over 0.05 ps divides to just under 3, so snap such quotients to the edge they mean
    quotients = values / width
    nearest = np.round(quotients)
    close = np.abs(quotients - nearest) <= SNAP * np.maximum(np.abs(nearest), 1)
    quotients = np.where(close, nearest, quotients)

    lowest, highest = np.floor(quotients.min()), np.floor(quotients.max())
    if highest - lowest + 1 > MAX_BINS:
        raise ValueError(f"bin width {width:g} s gives more than {MAX_BINS} bins over "
                         f"{values.min():g} to {values.max():g} s")
    indices = (np.floor(quotients) - lowest).astype(np.int64)
    counts = np.bincount(indices, minlength=int(highest - lowest) + 1)
    edges = (lowest + np.arange(counts.size + 1)) * width
    return edges, counts


def bin_width(values, most=MOST_BINS) -> float:
    """The narrowest width of 1, 2 or 5 times a power of ten that puts the
    values in at most this many bins. A 1-2-5 step changes the count by 2.5 at
    most, so the count lands between about most / 2.5 and most."""
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0:
        raise ValueError("no values, so no bin width can be chosen")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"values {values[~np.isfinite(values)].tolist()} are not finite")
    span = float(values.max() - values.min()) or float(np.abs(values).max())
    if span == 0:
        return ZERO_WIDTH

    # decimal text keeps widths such as 5e-14 exact to the last digit
    exponent = math.floor(math.log10(span / most))
    while True:
        for mantissa in MANTISSAS:
            width = float(f"{mantissa}e{exponent}")
            if len(bins(values, width)[1]) <= most:
                return width
        exponent += 1


@dataclass(frozen=True)
class Spread:
    paths: int
    minimum: float
    median: float
    maximum: float


def spread_by(rows, figure, key) -> dict:
    """Range and median of a figure's difference over both edges of every
    path of each group that key(row) names, groups in the order they first
    appear."""
    grouped = {}
    for row in rows:
        values, names = grouped.setdefault(key(row), ([], set()))
        values.append(row.figure(figure).difference)
        names.add(row.name)
    return {group: Spread(len(names), min(values), float(np.median(values)), max(values))
            for group, (values, names) in grouped.items()}


def spread_by_kind(rows, figure) -> dict[str, Spread]:
    return spread_by(rows, figure, lambda row: row.kind)


def panels(rows) -> list[tuple[str, list[float], float]]:
    if not rows:
        raise ValueError("no path rows, so there is no histogram")
    found = []
    for figure, title in PANELS:
        differences = [row.figure(figure).difference for row in rows]
        found.append((title, differences, bin_width(differences)))
    return found


def histogram_png(rows, path, title) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.ticker import MaxNLocator

    chosen = panels(rows)
    figure, axes = plt.subplots(1, len(chosen), figsize=(11, 4.2))
    try:
        for axis, (name, differences, width) in zip(axes, chosen):
            edges, counts = bins(differences, width)
            axis.bar(edges[:-1] / PS, counts, width=width / PS, align="edge", color="tab:blue",
                     edgecolor="black", linewidth=0.5)
            axis.set_title(f"{name}, RLC minus RC ({width / PS:g} ps bins)")
            axis.set_xlabel("RLC - RC (ps)")
            axis.set_ylabel("paths, rise and fall")
            axis.yaxis.set_major_locator(MaxNLocator(integer=True))
            axis.axvline(0, color="gray", linewidth=0.8)
        figure.suptitle(title)
        figure.tight_layout()
        figure.savefig(path, dpi=120)
    finally:
        plt.close(figure)
    return Path(path)


def corner_sentence(stack, corner) -> str:
    """Supplies, temperature and resistor setting of the corner that the
    paths ran at, from the stack and corner_values of one corner."""
    if stack.corner != corner.name:
        raise ValueError(f"the stack is of corner {stack.corner} and the supplies of corner {corner.name}, "
                         "both must be one corner")
    core = ", ".join(node for node, value in SUPPLY_VALUES.items() if value == "vdd")
    pad = ", ".join(node for node, value in SUPPLY_VALUES.items() if value == "vddio")
    wires = "" if stack.temp == corner.temp else f"are at {stack.temp:g} C and "
    return (f"Corner {corner.name} runs the cells at {corner.temp:g} C with the core supply ({core}) at "
            f"{corner.vdd:g} V and the pad supplies ({pad}) at {corner.vddio:g} V. The wires {wires}use resistor "
            f"setting {stack.res_setting}.")


def picoseconds(value) -> str:
    return f"{value / PS:.3f}"


def shift(compared) -> str:
    text = f"{compared.difference / PS:+.3f}"
    if math.isfinite(compared.percent):
        text += f" ({compared.percent:+.2f} %)"
    return text


def edge_text(value, decimals) -> str:
    # adding 0.0 turns a -0.0 edge into 0.0, to avoid printing "-0.00"
    return f"{round(value / PS, decimals) + 0.0:.{decimals}f}"


def markdown(rows, png_name, each_path=True) -> list[str]:
    chosen = panels(rows)
    lines = ["## RLC against RC", "",
             "Each path is run between the same cells with the RC limit of its line and with the windowed "
             "RLC model extracted at the path's f_sig. Differences are RLC minus RC, in ps and as a "
             "percentage of the RC value.", ""]

    if not each_path:
        return lines + rows_free(chosen, rows, png_name)
    header = ["case", "line", "kind", "edge"]
    for _, name in COLUMNS:
        header += [f"{name} RC (ps)", f"{name} RLC (ps)", f"{name} RLC - RC (ps, %)"]
    body = []
    for row in rows:
        cells = [row.case, row.line, row.kind, row.edge]
        for figure, _ in COLUMNS:
            compared = row.figure(figure)
            cells += [picoseconds(compared.rc), picoseconds(compared.rlc), shift(compared)]
        body.append(cells)
    lines += table(header, body) + [""]
    return lines + rows_free(chosen, rows, png_name)


def rows_free(chosen, rows, png_name) -> list[str]:
    """Histogram, bin counts and spreads, without the table of each path."""
    lines = [f"![RLC minus RC histograms]({png_name})", ""]
    for name, differences, width in chosen:
        edges, counts = bins(differences, width)
        decimals = max(0, -math.floor(math.log10(width / PS) + SNAP))
        listed = [(edge_text(edges[index], decimals), edge_text(edges[index + 1], decimals), int(count))
                  for index, count in enumerate(counts) if count]
        lines += [f"### {name}, RLC minus RC", "",
                  f"Bins are {width / PS:g} ps wide and hold a path's rise and fall separately. A difference "
                  "on a bin edge is counted in the bin above it. Empty bins are left out.", ""]
        lines += table(("from (ps)", "to (ps)", "count"), listed + [("total", "", int(counts.sum()))]) + [""]

    net, load = spread_by_kind(rows, "net_delay"), spread_by_kind(rows, "load_delay")
    lines += ["### Spread per path kind", "",
              "The range and the median of the net-delay and the load-pin delay differences are taken over "
              "both edges of every path of a kind.", ""]
    body = []
    for kind, spread in net.items():
        cells = [kind, spread.paths]
        for each in (spread, load[kind]):
            cells += [f"{each.minimum / PS:+.3f}", f"{each.median / PS:+.3f}", f"{each.maximum / PS:+.3f}"]
        body.append(cells)
    lines += table(("kind", "paths", "net delay min (ps)", "net delay median (ps)", "net delay max (ps)",
                    "load-pin delay min (ps)", "load-pin delay median (ps)", "load-pin delay max (ps)"), body)

    def by_case(row):
        return row.case, row.kind

    net, load = spread_by(rows, "net_delay", by_case), spread_by(rows, "load_delay", by_case)
    lines += ["", "### Spread per case and path kind", ""]
    body = []
    for (case, kind), spread in net.items():
        cells = [case, kind, spread.paths]
        for each in (spread, load[case, kind]):
            cells += [f"{each.minimum / PS:+.3f}", f"{each.median / PS:+.3f}", f"{each.maximum / PS:+.3f}"]
        body.append(cells)
    lines += table(("case", "kind", "lines", "net delay min (ps)", "net delay median (ps)", "net delay max (ps)",
                    "load-pin delay min (ps)", "load-pin delay median (ps)", "load-pin delay max (ps)"), body)
    return lines + [""]


def rows_from_records(records) -> list[RlcRcRow]:
    """Rows from the path records of fern run's case.json files, whose
    figures are in ps."""
    rows = []
    for record in records:
        for path in record.get("paths", []):
            name = f"{record['case']} {path['line']} {path['kind']}"
            if not {"rc", "window"} <= set(path["ps"]):
                continue
            for edge in EDGES:
                try:
                    compared = {figure: Compared(path["ps"]["rc"][edge][figure] * PS,
                                                 path["ps"]["window"][edge][figure] * PS) for figure in FIGURES}
                except (KeyError, TypeError):
                    raise ValueError(f"case.json of {record['case']}: path {name} lacks a figure of the "
                                     f"{edge} edge") from None
                rows.append(RlcRcRow(record["case"], path["line"], path["kind"], edge, **compared))
    return rows


TIMING = re.compile(r"^\[ *[\d.]+ s\] (\S+) (\S+) (\S+): cell path at f_sig \S+ GHz in ([\d.]+) s$")


def path_seconds(log) -> dict:
    """Seconds of each path job, RC limit and windowed model, from fern.log."""
    found = {}
    for line in Path(log).read_text().splitlines():
        match = TIMING.match(line)
        if match:
            case, line_name, kind, seconds = match.groups()
            found[case, line_name, kind] = float(seconds)
    return found


def summary(run_folder, out) -> None:
    from fern.results import read_records

    run_folder, out = Path(run_folder), Path(out)
    records = read_records(run_folder)
    rows = rows_from_records(records)
    if not rows:
        raise ValueError(f"{run_folder}: no case record holds a path with both the RC limit and the windowed model")
    seconds = path_seconds(run_folder / "fern.log")
    commands = sorted({f"`{record['command']}` at commit {record['commit']}" for record in records})
    png = out.with_suffix(".png")
    histogram_png(rows, png, "RLC against RC limit, corner tt")
    lines = ["# Cell paths, RLC against the RC limit", "",
             f"Made by `python -m fern.paths.pathreport {run_folder} --out {out}` from the results of "
             f"{' and '.join(commands)}. The full table per path and edge is paths.md of that run.", ""]
    lines += markdown(rows, png.name, each_path=False)
    by_kind = {}
    for (case, line, kind), value in seconds.items():
        by_kind.setdefault((case, kind), []).append(value)
    lines += ["### Time per path", "",
              "Seconds of one path job on one core (extraction of the windowed model, the RC-limit run and the "
              "windowed run), from fern.log.", ""]
    lines += table(("case", "kind", "paths", "min (s)", "median (s)", "max (s)"),
                   [(case, kind, len(values), f"{min(values):.1f}", f"{float(np.median(values)):.1f}",
                     f"{max(values):.1f}") for (case, kind), values in sorted(by_kind.items())]) + [""]
    out.write_text("\n".join(lines) + "\n")


def main(argv=None) -> int:
    import argparse

    from fern.results import ResultsError

    parser = argparse.ArgumentParser(prog="python -m fern.paths.pathreport")
    parser.add_argument("run_folder", type=Path)
    parser.add_argument("--out", type=Path, default=Path("reports/cell_paths.md"))
    args = parser.parse_args(argv)
    try:
        summary(args.run_folder, args.out)
    except (OSError, ValueError, KeyError, ResultsError) as error:
        print(f"pathreport: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
