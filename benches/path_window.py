import argparse
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

# benches run inside the tree that signoff copied, so fern comes from here
sys.path.insert(0, str(Path.cwd()))

from fern.common import AC_FREQUENCIES, committed_case, run_bench, single_thread_blas  # noqa: E402
from fern.provenance import CASES_FILE, PENDING_FILE  # noqa: E402
from fern.tech import signoff_stack  # noqa: E402

single_thread_blas()

# one named line of each case that has a signal line
SAMPLE = {"m4_sig3": "sig1", "m5_pg_sig": "sig0", "m4_sig8": "sig7", "m4_long": "sig0", "m5_ring_bus": "sig0"}

# path kinds left out of CI where running all four would break its budget
LEFT_OUT = {
    "m4_sig8": (("in_clk", "in_inv", "in_dff"),
                "with every path kind played back .ci/run took 3162 s on two cores at commit c5c0c8e, over its 40 "
                "minutes, so CI plays back out_pad, the kind of the largest difference there; python "
                "benches/path_window.py --all under signoff sim runs the rest"),
}


def one_path(job):
    from fern.mesh import build_mesh
    from fern.paths.cellpath import run_path

    name, line, kind, extraction, cells, corner, run_root = job
    stack = signoff_stack()
    case = committed_case(name)
    mesh = build_mesh(case, stack, AC_FREQUENCIES[-1])
    return run_path(case, stack, line, kind, run_root / name / line / kind, extraction, mesh, cells, corner,
                    forms=("rc", "window", "full"))


def run_lines(run) -> list[str]:
    lines = [f"# {run.name}: f_sig {run.f_sig / 1e9:.4g} GHz, ngspice "
             + ", ".join(f"{form} {seconds:.1f} s" for form, seconds in run.seconds.items())]
    for form, edges in run.figures.items():
        for figures in edges.values():
            lines += [f"#   {form}: {figure.describe()}" for figure in figures.values()]
    return lines


def difference_line(difference) -> str:
    change = difference.window - difference.full
    return (f"# {difference.path} {difference.edge} {difference.figure}: full {difference.full * 1e12:.4f} ps, "
            f"windowed {difference.window * 1e12:.4f} ps, {change * 1e12:+.4f} ps "
            f"({100 * change / difference.full:+.4f} %), bound {difference.bound * 1e12:.3f} ps, "
            f"{100 * difference.share:.2f} % of it")


def main():
    from fern.parasitics.capacitance import extract
    from fern.paths.cellpath import (KINDS, LOAD_FIGURES, TOTAL_FIGURES, differences, load_bound, signoff_corner,
                                     total_bound, worst)
    from fern.paths.cells import signoff_cells
    from fern.paths.gpio import DEFAULT_SUBSTITUTE, SUBSTITUTES
    from fern.pending import path_misses

    parser = argparse.ArgumentParser(prog="path_window.py")
    parser.add_argument("--all", action="store_true", help="also the path kinds that CI leaves out")
    parser.add_argument("--case", choices=list(SAMPLE), help="only this case's line, for a study outside CI")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--gpio", choices=("plain", "extracted"), default="plain",
                        help="which gpiov2 netlist the configuration gives signoff: the kit's plain netlist "
                             "(schematic) or FERN's extraction (netlist); the hd cells are signoff's extraction")
    args = parser.parse_args()
    if args.workers < 1:
        sys.exit(f"path_window: --workers {args.workers} must be 1 or more")
    for key in ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER"):
        if not os.environ.get(key):
            sys.exit(f"path_window: {key} is not set, so this must run under signoff")

    corner = signoff_corner()
    run_root = Path(os.environ["SIGNOFF_DIR"]).resolve() / "runs"
    cells = signoff_cells(os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_HEADER"], run_root,
                          DEFAULT_SUBSTITUTE, corner.name, netlists=args.gpio)
    print(f"# cells: {cells.source}; ESD substitute {DEFAULT_SUBSTITUTE}: {SUBSTITUTES[DEFAULT_SUBSTITUTE].text}")

    jobs = []
    for name, line in SAMPLE.items():
        if args.case and name != args.case:
            continue
        case = committed_case(name)
        kinds = list(KINDS)
        if name in LEFT_OUT and not args.all:
            left, reason = LEFT_OUT[name]
            kinds = [kind for kind in kinds if kind not in left]
            print(f"# {name} {line}: played back {', '.join(kinds)}; not {', '.join(left)}, because {reason}")
        extraction = extract(case, CASES_FILE.parent / f"{name}.gds", run_root / name / "magic")
        jobs += [(name, line, kind, extraction, cells, corner, run_root) for kind in kinds]
    # the largest case first, so that it does not finish last
    jobs.sort(key=lambda job: job[0] != "m4_sig8")

    with ProcessPoolExecutor(max_workers=min(args.workers, len(jobs))) as pool:
        runs = list(pool.map(one_path, jobs))

    listed = path_misses(PENDING_FILE)
    for run in runs:
        print("\n".join(run_lines(run)))

    judged = [run for run in runs if (run.case, run.line, run.kind) not in listed]
    excused = [run for run in runs if (run.case, run.line, run.kind) in listed]
    if not judged:
        sys.exit("path_window: every path of the sample stands on the pending list, so none was judged")
    load = differences(judged, LOAD_FIGURES, load_bound)
    total = differences(judged, TOTAL_FIGURES, total_bound)
    for difference in load + total:
        print(difference_line(difference))
    for run in excused:
        found = worst(differences([run], LOAD_FIGURES, load_bound) + differences([run], TOTAL_FIGURES, total_bound))
        print(f"# listed miss {run.name} ({listed[run.case, run.line, run.kind]}): now "
              f"{100 * found.share:.2f} % of the bound at {found.edge} {found.figure}")
        if found.share <= 1:
            sys.exit(f"path_window: {run.name} is listed as a miss in {PENDING_FILE} but meets its bounds, so its "
                     f"row must go")

    for label, found in (("load", load), ("total", total)):
        chosen = worst(found)
        print(f"# worst {label}: {chosen.path} {chosen.edge} {chosen.figure}, {100 * chosen.share:.2f} % of "
              f"the bound")
    print(f"paths = {len(judged)}")
    print(f"bound_share_pct = {100 * worst(load).share:.6g}")
    print(f"total_error_pct = {100 * max(abs(item.window - item.full) / abs(item.full) for item in total):.6g}")


if __name__ == "__main__":
    run_bench("path_window", main)
