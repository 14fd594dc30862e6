import argparse
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import replace
from pathlib import Path

CASES_FILE = Path("tests/cases/cases.toml")
AC_FREQUENCIES = (1e9, 2e9, 5e9, 10e9, 20e9)


def single_thread_blas():
    # BLAS reads these when numpy loads, so call this before the first numpy import
    for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
        os.environ[name] = "1"


def signoff_stack():
    """Stack of the corner that signoff runs a bench at, tt outside signoff."""
    from fern.tech import load_stack

    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    temp = os.environ.get("SIGNOFF_TEMP")
    res = os.environ.get("SIGNOFF_RES")
    return load_stack(corner, temp=float(temp) if temp else None, res_setting=res or None)


def committed_case(name, cases_file=CASES_FILE, sigma_si=None, h_si=None):
    from fern.geometry import case_from_gds, load_cases

    case = load_cases(cases_file)[name]
    case = case_from_gds(case, Path(cases_file).parent / f"{name}.gds")
    if sigma_si is not None:
        case = replace(case, sigma_si=sigma_si)
    if h_si is not None:
        case = replace(case, h_si=h_si)
    return case


def extract_case(name, corner, out_dir, freqs, sigma_si=None, h_si=None, wef=None, level=None,
                 windowed=True):
    from fern.mesh import build_mesh
    from fern.netlist import write_full, write_windowed
    from fern.peec import free_space, full_model
    from fern.tech import load_stack
    from fern.window import window_model

    case = committed_case(name, sigma_si=sigma_si, h_si=h_si)
    stack = load_stack(corner)
    mesh = build_mesh(case, stack, max(freqs))
    l_free = free_space(mesh)
    models = full_model(case, stack, freqs, mesh=mesh, l_free=l_free)
    folder = Path(out_dir) / name
    folder.mkdir(parents=True, exist_ok=True)
    counts, windows, window_counts = [], [], []
    for model in models:
        counts.append(write_full(model, folder / f"{name}_full_{model.freq / 1e9:g}ghz.sp"))
        if windowed:
            window = window_model(case, stack, model.freq, wef=wef, level=level, mesh=mesh, l_free=l_free)
            windows.append(window)
            window_counts.append(write_windowed(window, folder / f"{name}_window_{model.freq / 1e9:g}ghz.sp"))
    return {"case": case, "models": models, "counts": counts, "windows": windows,
            "window_counts": window_counts}


def command_run(args):
    from fern.geometry import load_cases
    from fern.pending import window_misses
    from fern.report import write_run_report
    from fern.tech import load_stack

    names = args.cases or list(load_cases(CASES_FILE))
    misses = window_misses()
    out_dir = Path(args.out) / args.corner
    stack = load_stack(args.corner)
    workers = max(1, min(args.jobs or os.cpu_count() or 1, len(names)))
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(extract_case, name, args.corner, out_dir, AC_FREQUENCIES, args.sigma_si,
                               args.h_si, args.wef, args.level, name not in misses) for name in names]
        results = [future.result() for future in futures]

    overrides = {}
    if args.sigma_si is not None or args.h_si is not None:
        for name in names:
            overrides[name] = "set on the command line"
    report = out_dir / "report.md"
    write_run_report(report, stack, [result["case"] for result in results], results, overrides,
                     "fern " + " ".join(sys.argv[1:] if args.argv is None else args.argv),
                     {name: reason for name, reason in misses.items() if name in names})
    for result in results:
        largest = max(result["models"], key=lambda model: model.info["seconds"])
        print(f"{result['case'].name}: {largest.info['filaments']} filaments, "
              f"{largest.info['segments']} segments, up to {largest.info['seconds']:.2f} s per frequency")
    print(f"report: {report}")
    return 0


def main(argv=None):
    single_thread_blas()
    parser = argparse.ArgumentParser(prog="fern", description="eddy-current reluctance netlister")
    commands = parser.add_subparsers(dest="command", required=True)

    run = commands.add_parser("run", help="extract every committed case and write full-model netlists")
    run.add_argument("cases", nargs="*", help="case names (default: all in tests/cases/cases.toml)")
    run.add_argument("--corner", default="tt", choices=("tt", "ss", "ff"))
    run.add_argument("--out", default="build/run")
    run.add_argument("--jobs", type=int, default=None)
    run.add_argument("--sigma-si", type=float, default=None, help="substrate conductivity, S/m")
    run.add_argument("--h-si", type=float, default=None, help="substrate thickness, m")
    run.add_argument("--wef", type=float, default=None, help="window extension factor (default 0.5)")
    run.add_argument("--level", type=int, default=None, help="conductor shielding level of the groups (default 2)")

    commands.add_parser("cases", help="write the GDS of every case in tests/cases/cases.toml")

    args, rest = parser.parse_known_args(argv)
    if args.command == "cases":
        from fern.geometry import main_cases
        return main_cases(rest)
    if rest:
        parser.error(f"unknown arguments: {' '.join(rest)}")
    args.argv = argv
    return command_run(args)


if __name__ == "__main__":
    sys.exit(main())
