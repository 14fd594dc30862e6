import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

# benches run inside the tree that signoff copied, so fern comes from here
ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from fern.common import AC_FREQUENCIES, committed_case, single_thread_blas  # noqa: E402
from fern.provenance import CASES_FILE  # noqa: E402
from fern.tech import signoff_stack  # noqa: E402

single_thread_blas()

CASES = ("m4_sig3", "m5_pg_sig")


def compare_case(name, run_root):
    from fern.netlist import rc_model, write_rc
    from fern.network import compare, solve_ports, spice_ports
    from fern.parasitics.capacitance import extract, split
    from fern.peec import full_model

    case = committed_case(name)
    stack = signoff_stack()
    extraction = extract(case, CASES_FILE.parent / f"{name}.gds", Path(run_root) / name / "magic")
    rows = []
    for model in full_model(case, stack, AC_FREQUENCIES):
        model.capacitance = split(extraction, model)
        limit = rc_model(case, stack, model.segments, model.capacitance)
        for form, network, writer in (("full", model, None), ("rc", limit, write_rc)):
            run_dir = Path(run_root) / name / f"{model.freq / 1e9:g}ghz" / form
            started = time.perf_counter()
            options = {"writer": writer, "form": form} if writer else {}
            spice = spice_ports(network, case, run_dir, freq=model.freq, **options)
            seconds = time.perf_counter() - started
            numpy = solve_ports(network, case, freq=model.freq)
            for port, error in compare(spice, numpy):
                rows.append((name, model.freq, f"{form} {port}", error, abs(numpy[port]), seconds))
    return rows


def main():
    from fern.network import worst

    run_root = Path(os.environ.get("SIGNOFF_DIR", "build/bench/writer_z")) / "runs"
    workers = max(1, min(len(CASES), os.cpu_count() or 1))
    with ProcessPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(compare_case, CASES, [run_root] * len(CASES)))

    for rows in results:
        for name, freq, port, error, magnitude, seconds in rows:
            print(f"# {name} {freq / 1e9:g} GHz {port}: |Z| {magnitude:.6g} ohm, "
                  f"difference {100 * error:.3g} %, ngspice {seconds:.1f} s")

    for name, rows in zip(CASES, results):
        where, error = worst([(f"{row[2]}@{row[1] / 1e9:g}GHz", row[3]) for row in rows])
        print(f"# worst of {name} at {where}")
        print(f"z_error_pct_{name} = {100 * error:.6g}")

    where, error = worst([(f"{row[0]}:{row[2]}@{row[1] / 1e9:g}GHz", row[3])
                          for rows in results for row in rows])
    print(f"# worst at {where}")
    print(f"z_error_pct = {100 * error:.6g}")


if __name__ == "__main__":
    main()
