import argparse
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

# benches run inside the tree that signoff copied, so fern comes from here
sys.path.insert(0, str(Path.cwd()))

from fern.common import AC_FREQUENCIES, committed_case, run_bench, single_thread_blas  # noqa: E402
from fern.provenance import CASES_FILE  # noqa: E402
from fern.tech import signoff_stack  # noqa: E402

single_thread_blas()

ELMORE_CASE = "m4_long"

# lines driven in CI where driving every line with a ground port would break its budget
SAMPLE = {
    "m4_sig8": (("sig0", "sig7"), "with every line driven .ci/run took 3162 s on two cores at commit c5c0c8e, over "
                                  "its 40 minutes, so CI drives the mirror pair of edge lines; python "
                                  "benches/window_tran.py m4_sig8 --all drives every line"),
}


def one_line(name, line, run_root):
    from fern.mesh import build_mesh
    from fern.parasitics.capacitance import extract
    from fern.paths.transient import run_line

    stack = signoff_stack()
    case = committed_case(name)
    extraction = extract(case, CASES_FILE.parent / f"{name}.gds", run_root / line / "magic")
    mesh = build_mesh(case, stack, AC_FREQUENCIES[-1])
    return run_line(case, stack, line, run_root / line, extraction, mesh)


def elmore_check(result, run_root):
    """Elmore delay summed over the written RC-limit ladder against the first
    moment of its ngspice step response at the far end."""
    from fern.paths.transient import DRIVER_OHMS, LOAD_FARADS, SWING, written_ladder
    from fern.paths.waveformcheck import elmore_check as check

    folder = run_root / result.line / "rc"
    netlist = next(folder.glob("*_rc_*.sp"))
    resistances, capacitances = written_ladder(netlist, result.line)
    return check(resistances, capacitances, DRIVER_OHMS, LOAD_FARADS, folder / "tran.raw", "far", "src",
                 "rise", 0.0, SWING)


def main():
    from fern.paths.transient import (BOUND_FLOOR, allowed, comparisons, mirror_differences, mirror_pairs, widest,
                                      worst)

    parser = argparse.ArgumentParser(prog="window_tran.py")
    parser.add_argument("case")
    parser.add_argument("--all", action="store_true", help="also the lines that CI leaves out")
    args = parser.parse_args()
    name = args.case
    case = committed_case(name)
    lines = [port.line for port in case.ports if port.ret == "0"]
    if not lines:
        sys.exit(f"window_tran: case {name} has no ground port, so no line is driven")
    if name in SAMPLE and not args.all:
        chosen, reason = SAMPLE[name]
        unknown = [line for line in chosen if line not in lines]
        if unknown:
            sys.exit(f"window_tran: case {name} has no ground port on {', '.join(unknown)}")
        left = [line for line in lines if line not in chosen]
        print(f"# {name}: driven {', '.join(chosen)}; not driven {', '.join(left)}, because {reason}")
        lines = list(chosen)
    run_root = Path(os.environ.get("SIGNOFF_DIR", "build/bench/window_tran")).resolve() / "runs" / name
    workers = max(1, min(2, len(lines), os.cpu_count() or 1))
    with ProcessPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(one_line, [name] * len(lines), lines, [run_root] * len(lines)))

    for result in results:
        print(f"# {name} {result.line}: near-end rise of the RC limit {result.rise.value * 1e12:.4g} ps, "
              f"f_sig {result.f_sig / 1e9:.4g} GHz, Elmore {result.elmore * 1e12:.4g} ps, stop "
              f"{result.stop * 1e12:.4g} ps, ngspice " + ", ".join(f"{form} {seconds:.1f} s"
                                                             for form, seconds in result.seconds.items()))
        for form, figures in result.figures.items():
            for figure in figures.values():
                print(f"#   {form}: {figure.describe()}")
    rows = comparisons(results)
    limits = {(result.line, quantity): result.figures["rc"][quantity].value
              for result in results for quantity in ("delay", "slew")}
    for line, quantity, full, window, share in rows:
        difference = window - full
        used = "5 %" if allowed(full) > BOUND_FLOOR else "2 ps"
        print(f"# {line} {quantity}: full {full * 1e12:.4f} ps, windowed {window * 1e12:.4f} ps, RC limit "
              f"{limits[line, quantity] * 1e12:.4f} ps; windowed against full {difference * 1e12:+.4f} ps, "
              f"{100 * difference / full:+.4f} %, bound {allowed(full) * 1e12:.3f} ps ({used} is the larger), "
              f"{100 * share:.2f} % of the bound")
    line, quantity, full, window, share = worst(rows)
    print(f"# worst against its bound at {line} {quantity}")
    for kind in ("delay", "slew"):
        chosen = max((row for row in rows if row[1] == kind), key=lambda row: abs(row[3] - row[2]))
        print(f"{kind}_diff_ps = {(chosen[3] - chosen[2]) * 1e12:.6g}")
        print(f"{kind}_error_pct = {100 * (chosen[3] - chosen[2]) / chosen[2]:.6g}")
    pairs = mirror_pairs(case)
    if pairs:
        for form in ("rc", "full", "window"):
            for line, image, quantity, difference in mirror_differences(results, pairs, form):
                print(f"# mirror {form} {line} and {image} {quantity}: {difference * 1e12:+.3e} ps")
        line, image, quantity, difference = widest(mirror_differences(results, pairs))
        print(f"# mirror images differ most at {line} and {image} {quantity}, windowed model")
        print(f"mirror_ps = {abs(difference) * 1e12:.6g}")
    if name == ELMORE_CASE:
        judged = elmore_check(results[0], run_root)
        print(f"# {judged.describe()}")
        print(f"elmore_error_pct = {100 * judged.error:.6g}")
    print(f"bound_share_pct = {100 * share:.6g}")


if __name__ == "__main__":
    run_bench("window_tran", main)
