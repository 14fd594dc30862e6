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

# at ss and ff CI plays back m4_long sig0 alone, for the budget; --all also times the other lines
# of the sample against OpenSTA there, with the RC limit
PLAYBACK = ("rc", "window", "full")
CORNER_SAMPLE = {"m4_long": ("sig0", PLAYBACK)}
CORNER_MORE = {"m4_sig3": ("sig1", ("rc",)), "m5_pg_sig": ("sig0", ("rc",)), "m4_sig8": ("sig7", ("rc",)),
               "m5_ring_bus": ("sig0", ("rc",))}
CORNER_LEFT_OUT = ("with the other lines of the sample but m4_sig8 sig7 timed at ss and ff as well, .ci/run took "
                   "about 54 minutes on two cores at commit e88516d")

# path kinds that CI runs with the RC limit alone, for OpenSTA, where playing them back would break its budget
LEFT_OUT = {
    "m4_sig8": (("in_clk", "in_inv", "in_dff"),
                "with every path kind played back .ci/run took 3162 s on two cores at commit c5c0c8e, over its 40 "
                "minutes, so CI plays back out_pad, the kind of the largest difference there; python "
                "benches/path_window.py --all under signoff sim plays back the rest"),
}


def one_path(job):
    """The path's ngspice runs, and the harness and SPEF of the RC limit that
    it ran, for OpenSTA."""
    from fern.mesh import build_mesh
    from fern.parasitics.capacitance import rc_limit
    from fern.parasitics.spef import write_design
    from fern.paths.cellpath import run_path

    name, line, kind, extraction, cells, corner, run_root, forms, memo = job
    stack = signoff_stack()
    case = committed_case(name)
    mesh = build_mesh(case, stack, AC_FREQUENCIES[-1])
    folder = run_root / name / line / kind
    run = run_path(case, stack, line, kind, folder, extraction, mesh, cells, corner, forms=forms, memo=memo)
    write_design(case, rc_limit(case, stack, mesh.segments, extraction), kind, folder / "sta")
    return run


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
    parser.add_argument("--all", action="store_true", help="also the path kinds and lines that CI leaves out")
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
    # ngspice's runs are kept by deck and files, so that a planted fault that leaves a deck as it was
    # reuses its run; the folder lives in the clone's build folder, never in the repository
    memo = Path.cwd() / "build" / "memo" / "ngspice"
    if corner.name == "tt":
        sample, more = {name: (line, PLAYBACK) for name, line in SAMPLE.items()}, {}
    else:
        sample, more = dict(CORNER_SAMPLE), CORNER_MORE
        if args.all:
            sample.update(more)
        else:
            print(f"# {corner.name}: timed {', '.join(f'{name} {line}' for name, (line, _) in sample.items())}; not "
                  f"{', '.join(f'{name} {line}' for name, (line, _) in more.items())}, because {CORNER_LEFT_OUT}; "
                  "--all times them")
    cells = signoff_cells(os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_HEADER"], run_root,
                          DEFAULT_SUBSTITUTE, corner.name, netlists=args.gpio)
    print(f"# cells: {cells.source}; ESD substitute {DEFAULT_SUBSTITUTE}: {SUBSTITUTES[DEFAULT_SUBSTITUTE].text}")

    jobs = []
    for name, (line, forms) in sample.items():
        if args.case and name != args.case:
            continue
        case = committed_case(name)
        left = ()
        if name in LEFT_OUT and not args.all and len(forms) > 1:
            left, reason = LEFT_OUT[name]
            print(f"# {name} {line}: played back {', '.join(kind for kind in KINDS if kind not in left)}; "
                  f"{', '.join(left)} with the RC limit alone, because {reason}")
        extraction = extract(case, CASES_FILE.parent / f"{name}.gds", run_root / name / "magic")
        jobs += [(name, line, kind, extraction, cells, corner, run_root, ("rc",) if kind in left else forms, memo)
                 for kind in KINDS]
    if not jobs:
        sys.exit(f"path_window: case {args.case} is not in the sample at {corner.name}, its cases are "
                 f"{', '.join(sample)}")
    # the largest case first, so that it does not finish last
    jobs.sort(key=lambda job: (job[0] != "m4_sig8", -len(job[7])))

    with ProcessPoolExecutor(max_workers=min(args.workers, len(jobs))) as pool:
        runs = list(pool.map(one_path, jobs))

    for run in runs:
        print("\n".join(run_lines(run)))
    left_out = set() if args.all else {f"{name}/{line}/{kind}" for name, (line, _) in more.items() for kind in KINDS}
    timing(runs, corner, run_root, args.gpio, left_out)

    listed = path_misses(PENDING_FILE)

    played = [run for run in runs if "full" in run.figures]
    judged = [run for run in played if (run.case, run.line, run.kind) not in listed]
    excused = [run for run in played if (run.case, run.line, run.kind) in listed]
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


def timing(runs, corner, run_root, gpio, left_out=()):
    """OpenSTA on the SPEF of each path's RC limit against its ngspice run:
    the sta_nets and sta_paths figures and the worst-net report. Exclusion
    rows of the paths in left_out, which this call does not run, are not
    checked."""
    from fern.pending import spec_rows, sta_misses
    from fern.report import timing_sections
    from fern.timing.arrivals import time_paths, timed_run
    from fern.timing.compare import (MARGIN_PCT, NET_FIGURES, PATH_FIGURES, SPAN_FIGURES, arc_errors, compare,
                                     exclusion_row, judge, slews, unjudged_kinds, unlisted_misses, worst_share)

    timed = {run.name: timed_run(run, committed_case(run.case), run_root / run.case / run.line / run.kind / "sta",
                                 corner) for run in runs}
    version, timings = time_paths(list(timed.values()), corner.name, run_root / "sta")
    compared, slew_table = [], {}
    for run in runs:
        path = timed[run.name]
        compared += compare(run, timings[path.name], path)
        slew_table[path.name] = slews(run, timings[path.name], path)
    rlc = {timed[run.name].name: {edge: (run.value("rc", edge, "net_delay"), run.value("window", edge, "net_delay"))
                                  for edge in ("rise", "fall")} for run in runs if "window" in run.figures}

    listed = {}
    for scope, rows in sta_misses(PENDING_FILE).items():
        rows = rows.get(corner.name, {})
        listed[scope] = {name: figures for name, figures in rows.items() if name not in left_out}
        for name in sorted(set(rows) - set(listed[scope])):
            print(f"# exclusion rows of {name} at {corner.name} not checked, because this call does not run it "
                  "(--all does)")
    nets = judge("sta_nets", compared, NET_FIGURES, listed["net"], corner.name)
    spans = judge("sta_paths", compared, SPAN_FIGURES, listed["path"], corner.name)
    errors = arc_errors(corner.name, {"gpiov2": gpio, "clkbuf_8": "extracted", "inv_4": "extracted",
                                      "buf_16": "extracted", "dfxtp_1": "extracted"})
    unjudged = unjudged_kinds(errors)
    report = timing_sections(corner.name, compared, slew_table, errors, {scope: set(rows) for scope, rows
                                                                          in listed.items()}, unjudged, rlc)
    report_file = Path(os.environ["SIGNOFF_DIR"]) / "timing.md"
    report_file.write_text("\n".join([f"# OpenSTA {version} against the ngspice RC limit", ""] + report))
    print(f"# OpenSTA {version} at {corner.name} on {len(runs)} paths, with Magic's nominal capacitance at every "
          f"corner; the report is {report_file}")
    for line in report:
        if line.startswith("- "):
            print(f"# worst {line[2:]}")
    for scope, figures in (("net", NET_FIGURES), ("path", SPAN_FIGURES)):
        for worst in unlisted_misses(compared, figures, listed[scope], corner.name):
            print(f"# not on the exclusion list: {exclusion_row(scope, worst, errors)}")
    for judged in (nets, spans):
        worst = judged.worst
        print(f"# {judged.row}: {judged.judged} paths judged, worst {worst.path} {worst.edge} {worst.figure} "
              f"{worst.error_pct:+.3f} % (OpenSTA {worst.sta * 1e12:.4f} ps, ngspice {worst.spice * 1e12:.4f} ps)")
        for item in judged.excused:
            print(f"# {judged.row}: listed miss {item.path}, now {item.edge} {item.figure} {item.error_pct:+.3f} %")
        for item in judged.moved:
            print(f"# {judged.row}: listed miss {item.path} {item.figure} has moved to {item.edge} "
                  f"{item.error_pct:+.3f} %, more than {MARGIN_PCT:g} points from its row, so it is judged")
    whole = [item for item in compared if item.figure in PATH_FIGURES and item.path.split("/")[2] not in unjudged]
    for kind, reason in unjudged.items():
        print(f"# whole {kind} paths reported and not judged at {corner.name}: {reason}")
    if whole:
        # a figure that no row judges would let the whole paths go unjudged
        if "sta_paths_pad" not in spec_rows(Path("signoff") / "fern.toml"):
            sys.exit(f"path_window: a gpiov2 arc meets its Liberty at {corner.name}, so the whole paths through it "
                     "are judged, but signoff/fern.toml has no row sta_paths_pad")
        worst = worst_share(whole)
        print(f"# whole paths judged: worst {worst.path} {worst.edge} {worst.error_pct:+.3f} %")
        print(f"sta_paths_pad_pct = {abs(worst.error_pct):.6g}")
    print(f"sta_nets_pct = {nets.figure_pct:.6g}")
    print(f"sta_paths_pct = {spans.figure_pct:.6g}")


if __name__ == "__main__":
    run_bench("path_window", main)
