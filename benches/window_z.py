import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

# benches run inside the tree that signoff copied, so fern comes from here
sys.path.insert(0, str(Path.cwd()))

from fern.common import AC_FREQUENCIES, single_thread_blas  # noqa: E402
from fern.tech import signoff_stack  # noqa: E402

single_thread_blas()


def one_frequency(name, freq, run_root):
    from fern.windowcheck import compare_case

    return compare_case(name, signoff_stack(), freqs=[freq], run_root=run_root)


def main():
    from fern.windowcheck import worst_row

    if len(sys.argv) != 2:
        sys.exit("usage: window_z.py CASE")
    name = sys.argv[1]
    run_root = Path(os.environ.get("SIGNOFF_DIR", "build/bench/window_z")) / "runs"
    workers = max(1, min(2, os.cpu_count() or 1))
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(one_frequency, name, freq, run_root) for freq in AC_FREQUENCIES]
        rows = [row for future in futures for row in future.result()]

    reasons = {}
    for row in rows:
        if row["far_end_ohms"] is not None:
            reasons.setdefault(row["port"], (row["far_end_ohms"], []))[1].append(
                (row["freq"], row["shorted_resonances"]))
    for port, (ohms, seen) in reasons.items():
        found = "; ".join(f"{', '.join(f'{peak / 1e9:.1f}' for peak in peaks) or 'none'} GHz with the model of "
                          f"{freq / 1e9:g} GHz" for freq, peaks in seen)
        print(f"# {name} {port}: far end through {ohms:g} ohm to its return in both models, because with the far "
              f"end shorted the full model with C resonates inside {AC_FREQUENCIES[0] / 1e9:g} to "
              f"{AC_FREQUENCIES[-1] / 1e9:g} GHz ({found}); with the resistor it has no resonance there")
    for row in rows:
        print(f"# {name} {row['freq'] / 1e9:g} GHz {row['port']}: |Z| full {abs(row['z_full']):.6g} ohm, "
              f"difference {100 * row['error']:.4g} %, K-element against chain form {1e6 * row['form_error']:.4g} "
              f"ppm, {row['solves']} group solves in "
              f"{row['solve_seconds']:.1f} s, level changed {row['level_cuts']} of {row['groups']} groups, "
              f"{row['seconds']:.1f} s in all")
    where, error = worst_row(rows)
    print(f"# worst at {where}")
    print(f"z_error_pct = {100 * error:.6g}")
    where, error = worst_row(rows, "form_error")
    print(f"# K-element against chain form, worst at {where}")
    print(f"k_element_ppm = {1e6 * error:.6g}")


if __name__ == "__main__":
    main()
