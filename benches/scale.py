import argparse
import json
import resource
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from fern.common import single_thread_blas  # noqa: E402

single_thread_blas()

import numpy as np  # noqa: E402

# ten met5 lines as the probe had them, 50 um segments
LINES = 10
WIDTH_UM = 2.0
GAP_UM = 2.0
SIGMA_SI = 1e4
H_SI_UM = 300
LENGTHS_UM = (500, 1000, 2000, 5000, 10000)
FREQUENCIES = (1e9, 20e9)
PORTS = ("sig0", "sig4")

# peak of the full model per filament pair, from its run of 6,000 filaments (5.65 GB)
FULL_BYTES_PER_PAIR = 160
FULL_LIMIT_GB = 8.0

# the paper's run of 2,000 segments of a power grid over metal 7 to 5
PAPER = {"seconds": 5.368, "elements": 3632, "peec_elements": 282125,
         "peec_seconds": 59.131}


def case_table(folder: Path) -> Path:
    """Case table and GDS of every bundle, written to the scratch folder."""
    from fern.geometry import load_cases, write_gds

    entries = []
    for length in LENGTHS_UM:
        nets = [f"sig{k}" for k in range(LINES)]
        ports = ", ".join(f'{{ name = "{net}_gnd", line = "{net}", ret = "0" }}' for net in PORTS)
        entries.append("\n".join([
            f"[met5_x{LINES}_{length}]",
            'layer = "met5"',
            f"widths = {json.dumps([WIDTH_UM] * LINES)}",
            f"gaps = {json.dumps([GAP_UM] * (LINES - 1))}",
            f"nets = {json.dumps(nets)}",
            f"kinds = {json.dumps(['signal'] * LINES)}",
            f"length = {length}",
            f"sigma_si = {SIGMA_SI:g}",
            f"h_si = {H_SI_UM}",
            'source = "Scale study bundle, heavily doped substrate as in m4_sig3."',
            f"ports = [{ports}]",
        ]))
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "cases.toml"
    path.write_text("\n\n".join(entries) + "\n")
    for name, case in load_cases(path).items():
        write_gds(case, folder / f"{name}.gds")
    return path


def peak_gb() -> float:
    return resource.getrusage(resource.RUSAGE_SELF).ru_maxrss * 1024 / 1e9


def full_elements(count: int) -> int:
    """Elements of the full netlist when every mutual term is non-zero: R and L
    per segment, a K line per pair, a B term per ordered pair."""
    return 2 * count + count * (count - 1) // 2 + count * (count - 1)


def run_window(arguments):
    cases_file, name, freq, folder = arguments
    from fern.common import committed_case
    from fern.mesh import build_mesh
    from fern.netlist import element_count, write_windowed
    from fern.network import solve_ports
    from fern.tech import load_stack
    from fern.window import window_model

    case = committed_case(name, cases_file=cases_file)
    stack = load_stack("tt")
    started = time.perf_counter()
    mesh = build_mesh(case, stack, freq)
    mesh_seconds = time.perf_counter() - started
    model = window_model(case, stack, freq, mesh=mesh)
    seconds = time.perf_counter() - started
    path = Path(folder) / f"{name}_{freq / 1e9:g}ghz_window.sp"
    counts = write_windowed(model, path)
    path.unlink()
    ports = solve_ports(model, case)
    return {"name": name, "freq": freq, "segments": len(model.segments), "filaments": mesh.size,
            "mesh_seconds": mesh_seconds, "seconds": seconds,
            "solves": model.info["solves"], "largest_group": max(model.info["group_sizes"]),
            "largest_solve": model.info["largest_solve"], "elements": element_count(counts),
            "reluctance_terms": counts["EK terms"], "resistance_terms": counts["ER terms"],
            "ports": ports, "peak_gb": peak_gb()}


def run_full(arguments):
    cases_file, name, freq, _ = arguments
    from fern.common import committed_case
    from fern.mesh import build_mesh
    from fern.network import solve_ports
    from fern.peec import full_model
    from fern.tech import load_stack

    case = committed_case(name, cases_file=cases_file)
    stack = load_stack("tt")
    started = time.perf_counter()
    mesh = build_mesh(case, stack, freq)
    estimate = FULL_BYTES_PER_PAIR * mesh.size ** 2 / 1e9
    result = {"name": name, "freq": freq, "segments": len(mesh.segments), "filaments": mesh.size,
              "estimate_gb": estimate, "elements": full_elements(len(mesh.segments))}
    if estimate > FULL_LIMIT_GB:
        return result
    model = full_model(case, stack, [freq], mesh=mesh)[0]
    result["seconds"] = time.perf_counter() - started
    result["ports"] = solve_ports(model, case)
    result["peak_gb"] = peak_gb()
    return result


def run(job):
    kind, arguments = job
    return (run_window if kind == "window" else run_full)(arguments)


def exponent(sizes, values) -> str:
    """Least-squares slope of log value against log segments."""
    if min(values) <= 0:
        raise ValueError(f"growth exponent of {values}: every value must be above 0")
    return f"{np.polyfit(np.log(sizes), np.log(values), 1)[0]:.2f}"


def main(argv=None):
    from fern.markdown import table
    from fern.provenance import commit_of

    parser = argparse.ArgumentParser(prog="python benches/scale.py")
    parser.add_argument("--scratch", default="build/scale")
    parser.add_argument("--out", default="reports/scale.md")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error(f"--jobs {args.jobs}: the number of workers must be 1 or more")

    scratch = Path(args.scratch).resolve()
    cases_file = case_table(scratch)
    names = [f"met5_x{LINES}_{length}" for length in LENGTHS_UM]
    jobs = [(kind, (str(cases_file), name, freq, str(scratch)))
            for kind in ("full", "window") for name in reversed(names) for freq in FREQUENCIES]
    # one process per run, so that each peak memory figure is that run's own
    with ProcessPoolExecutor(max_workers=args.jobs, max_tasks_per_child=1) as pool:
        results = list(pool.map(run, jobs))
    window = {(r["name"], r["freq"]): r for r, (kind, _) in zip(results, jobs) if kind == "window"}
    full = {(r["name"], r["freq"]): r for r, (kind, _) in zip(results, jobs) if kind == "full"}

    rows, accuracy, growth = [], [], []
    for freq in FREQUENCIES:
        sizes = []
        for name in names:
            w, f = window[(name, freq)], full[(name, freq)]
            sizes.append(w)
            full_run = (f"{f['seconds']:.1f} s, {f['peak_gb']:.2f} GB" if "seconds" in f
                        else f"not run, about {f['estimate_gb']:.0f} GB")
            rows.append((f"{freq / 1e9:g}", w["segments"], w["filaments"], w["solves"], w["largest_group"],
                         w["largest_solve"], f"{w['seconds']:.2f}", f"{w['mesh_seconds']:.2f}",
                         f"{w['peak_gb']:.2f}", w["elements"], w["reluctance_terms"], w["resistance_terms"],
                         f["elements"], f"{w['elements'] / f['elements']:.4f}", full_run))
            if "ports" in f:
                for port in sorted(f["ports"]):
                    z_full, z_window = f["ports"][port], w["ports"][port]
                    accuracy.append((f"{freq / 1e9:g}", w["segments"], port, f"{abs(z_full):.6g}",
                                     f"{100 * abs(z_window - z_full) / abs(z_full):.4f}"))
        segments = [r["segments"] for r in sizes]
        growth.append((f"{freq / 1e9:g}", exponent(segments, [r["filaments"] for r in sizes]),
                       exponent(segments, [r["seconds"] for r in sizes]),
                       exponent(segments, [r["peak_gb"] for r in sizes]),
                       exponent(segments, [r["elements"] for r in sizes]),
                       exponent(segments, [r["resistance_terms"] for r in sizes]),
                       exponent(segments, [full[(r["name"], freq)]["elements"] for r in sizes])))

    lines = [
        "# Window at scale",
        "",
        f"Made by `python benches/scale.py` at commit {commit_of()}, corner tt, window level 2 and WEF 0.5, "
        "one process and one BLAS thread per run. The bundles are ten met5 lines "
        f"{WIDTH_UM:g} um wide at {GAP_UM:g} um gaps over {SIGMA_SI:g} S/m silicon {H_SI_UM} um thick, "
        f"{', '.join(str(length) for length in LENGTHS_UM)} um long, cut into 50 um segments, and are "
        "generated into a scratch folder for the run. Each frequency meshes the bundle for itself, so the "
        "filaments grow with frequency. Seconds are the mesh and the windowed model of one frequency "
        "(searches, group solves, sparse assembly and the positive-definiteness checks), not the netlist "
        "writer. Peak memory is the resident peak of the run's process. Solves count the distinct "
        "filament solves of K groups and R spans, the largest group is in segments, the largest solve in "
        "filaments. Elements are those of the written windowed netlist, split into E terms of mutual "
        "reluctance and of mutual resistance; the full count assumes every mutual term non-zero, as in "
        "the full writer.",
        "",
        "The paper's experiment was 2,000 segments of a power and ground grid over metal 7 to 5: "
        f"{PAPER['elements']:,} elements in {PAPER['seconds']} s with shielding level two, against "
        f"{PAPER['peec_elements']:,} elements in {PAPER['peec_seconds']} s for the full model with the "
        "substrate. One-layer sky130 bundles cannot repeat that grid, so the rows below are set beside "
        "it, not compared with it. The study claims no accuracy beyond the port impedances measured "
        "against the full model where that model fits in 8 GB.",
        "",
        "## Size, time and memory",
        "",
    ]
    lines += table(("GHz", "segments", "filaments", "solves", "largest group", "largest solve", "window s",
                    "of which mesh s", "peak GB", "windowed elements", "reluctance terms", "resistance terms",
                    "full elements", "ratio", "full model"), rows)
    lines += ["", "## Growth exponents", "",
              "Least-squares slope of the logarithm of each figure against the logarithm of the segment count, "
              "over the five bundles. The window's time has a fixed part, the free-space and image blocks of "
              "every distinct pair geometry (line pair and axial offset), which the longer bundles share, so "
              "its slope over this range is below one.", ""]
    lines += table(("GHz", "filaments", "window s", "peak GB", "windowed elements", "resistance terms",
                    "full elements"), growth)
    lines += ["", "## Windowed against full port impedance", "",
              "Ground ports of the edge line sig0 and the middle line sig4, quiet lines 50 ohm to ground at the "
              "near end and open at the far end, solved by FERN's own nodal analysis in numpy on both models.",
              ""]
    lines += table(("GHz", "segments", "port", "abs(Z) full (ohm)", "difference (%)"), accuracy)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
