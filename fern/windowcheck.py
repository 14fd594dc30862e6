import argparse
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from fern.cli import AC_FREQUENCIES, committed_case, single_thread_blas


def compare_case(name, stack, freqs=AC_FREQUENCIES, wef=None, level=None, run_root="build/window_z"):
    """Windowed against full port impedance of a case in ngspice AC, every port and frequency."""
    from fern.mesh import build_mesh
    from fern.netlist import write_windowed
    from fern.network import compare, spice_ports
    from fern.peec import free_space, full_model
    from fern.window import window_model

    case = committed_case(name)
    mesh = build_mesh(case, stack, max(freqs))
    l_free = free_space(mesh)
    rows = []
    for freq in freqs:
        started = time.perf_counter()
        full = full_model(case, stack, [freq], mesh=mesh, l_free=l_free)[0]
        windowed = window_model(case, stack, freq, wef=wef, level=level, mesh=mesh, l_free=l_free)
        folder = Path(run_root) / name / f"k{windowed.level}_wef{windowed.wef:g}" / f"{freq / 1e9:g}ghz"
        z_full = spice_ports(full, case, folder / "full")
        z_window = spice_ports(windowed, case, folder / "window", writer=write_windowed, form="window")
        for port, error in compare(z_window, z_full):
            rows.append({"case": name, "freq": freq, "port": port, "error": error,
                         "z_full": z_full[port], "z_window": z_window[port],
                         "solves": windowed.info["solves"], "solve_seconds": windowed.info["solve_seconds"],
                         "seconds": time.perf_counter() - started})
    return rows


def worst_row(rows):
    from fern.network import worst

    where, error = worst([(f"{row['port']}@{row['freq'] / 1e9:g}GHz", row["error"]) for row in rows])
    return where, error


def element_counts(name, stack, freq, wef=None, level=None, folder="build/element_count"):
    from fern.netlist import write_full, write_windowed
    from fern.peec import full_model
    from fern.window import window_model

    case = committed_case(name)
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    # the mesh is sized for the highest frequency of a run, as in fern run
    f_max = AC_FREQUENCIES[-1]
    full = full_model(case, stack, [freq], f_max=f_max)[0]
    windowed = window_model(case, stack, freq, wef=wef, level=level, f_max=f_max)
    full_counts = write_full(full, folder / f"full_{freq / 1e9:g}ghz.sp")
    window_counts = write_windowed(windowed, folder / f"window_{freq / 1e9:g}ghz.sp")
    return {"case": name, "freq": freq, "full": full_counts, "window": window_counts,
            "solves": windowed.info["solves"], "solve_seconds": windowed.info["solve_seconds"],
            "group_sizes": windowed.info["group_sizes"]}


def _counts_job(arguments):
    name, freq = arguments
    from fern.tech import load_stack

    return element_counts(name, load_stack("tt"), freq)


def _sweep_job(arguments):
    level, wef = arguments
    from fern.tech import load_stack

    rows = compare_case("m4_sig8", load_stack("tt"), wef=wef, level=level, run_root="build/window_sweep")
    counts = element_counts("m4_sig8", load_stack("tt"), AC_FREQUENCIES[-1], wef=wef, level=level,
                            folder=f"build/window_sweep/counts_k{level}_wef{wef:g}")
    return level, wef, worst_row(rows), counts


def report_counts(out, jobs):
    from fern.geometry import load_cases
    from fern.netlist import element_count
    from fern.provenance import commit_of
    from fern.report import table

    names = list(load_cases())
    work = [(name, freq) for name in names for freq in (AC_FREQUENCIES[0], AC_FREQUENCIES[-1])]
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(_counts_job, work))
    rows = []
    for result in results:
        full, window = result["full"], result["window"]
        rows.append((result["case"], f"{result['freq'] / 1e9:g}",
                     f"R {full['R']} L {full['L']} K {full['K']} H {full['H terms']}", element_count(full),
                     f"R {window['R']} L {window['L']} E {window['E terms']}", element_count(window),
                     f"{element_count(window) / element_count(full):.3f}",
                     f"{max(result['group_sizes'])}", result["solves"], f"{result['solve_seconds']:.1f}"))
    lines = ["# Element count", "",
             f"Made by `python -m fern.windowcheck counts` at commit {commit_of()}, corner tt, window level 2 "
             "and WEF 0.5. An element is one R, L or K line of the written netlist or one controlled term of an "
             "E or H source (the full model writes the H chain of a branch as one POLY source, the windowed "
             "model one E line per term); the zero-volt sense sources of the full model are not counted. Solves are the distinct group and span filament solves "
             "of one frequency, and their time is on one core.", ""]
    lines += table(("case", "GHz", "full", "full elements", "windowed", "windowed elements", "ratio",
                    "largest group", "solves", "solve s"), rows)
    _write(out, lines)


def report_sweep(out, jobs):
    from fern.netlist import element_count
    from fern.provenance import commit_of
    from fern.report import table

    levels = (1, 2, 3, 4, 7)
    wefs = (0.5, 4.0, 16.0)
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(_sweep_job, [(level, wef) for level in levels for wef in wefs]))
    rows = [(level, f"{wef:g}", f"{100 * error:.3f}", where, element_count(counts["window"]),
             f"{element_count(counts['window']) / element_count(counts['full']):.3f}")
            for level, wef, (where, error), counts in results]
    lines = ["# Window sweep on m4_sig8", "",
             f"Made by `python -m fern.windowcheck sweep` at commit {commit_of()}, corner tt. Error is the worst "
             "port impedance difference, windowed against full, over every ground port at 1, 2, 5, 10 and "
             "20 GHz in ngspice AC. Elements are counted at 20 GHz. At 10 S/m the reach abs(2 h_eff) is about "
             "610 um, longer than WEF times the 50 um segment for every WEF below about 12, so WEF 0.5 and 4 "
             "give the same window. Level 7 puts every line of the bundle in every group.", ""]
    lines += table(("level", "WEF", "error (%)", "worst at", "elements", "ratio to full"), rows)
    _write(out, lines)


def _write(out, lines):
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


def main(argv=None):
    single_thread_blas()
    parser = argparse.ArgumentParser(prog="python -m fern.windowcheck")
    parser.add_argument("study", choices=("counts", "sweep"))
    parser.add_argument("--out", default=None)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    if args.study == "counts":
        report_counts(args.out or "reports/element_count.md", args.jobs)
    else:
        report_sweep(args.out or "reports/window_sweep.md", args.jobs)
    return 0


if __name__ == "__main__":
    sys.exit(main())
