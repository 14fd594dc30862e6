import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

# benches run inside the tree that signoff copied, so fern comes from here
sys.path.insert(0, str(Path.cwd()))

from fern.common import run_bench, single_thread_blas  # noqa: E402
from fern.provenance import CASES_FILE  # noqa: E402
from fern.tech import signoff_stack  # noqa: E402

single_thread_blas()


def case_designs(name, run_root):
    from fern.parasitics.capacitance import case_rc
    from fern.common import committed_case
    from fern.parasitics.spef import PATH_KINDS, write_design

    case = committed_case(name)
    model, _ = case_rc(case, signoff_stack(), CASES_FILE.parent / f"{name}.gds", run_root / name / "magic")
    resistance = {line.net: float(sum(model.r_dc[segment.index] for segment in model.line_segments(line.net)))
                  for line in case.lines if line.kind == "signal"}
    return [write_design(case, model, kind, run_root / name) for kind in PATH_KINDS], resistance


def main():
    from fern.geometry import load_cases
    from fern.timing.sta import check

    started = time.perf_counter()
    run_root = Path(os.environ.get("SIGNOFF_DIR", "build/bench/spef_read")) / "spef"
    corner = signoff_stack().corner
    names = [name for name, case in load_cases(CASES_FILE).items()
             if any(line.kind == "signal" for line in case.lines)]
    if not names:
        sys.exit(f"spef_read: no case of {CASES_FILE} has a signal line, so nothing was checked")

    workers = max(1, min(2, os.cpu_count() or 1))
    with ProcessPoolExecutor(max_workers=workers) as pool:
        designs = list(pool.map(case_designs, names, [run_root] * len(names)))
    harnesses = [harness for written, _ in designs for harness in written]
    written = time.perf_counter()
    result = check(harnesses, corner, run_root / "sta")
    checked = time.perf_counter()

    print(f"# OpenSTA {result.version} at corner {corner}, {len(harnesses)} harnesses of {len(names)} cases, "
          f"run folder {run_root / 'sta'}")
    for path, line in result.liberty_warnings:
        print(f"# Liberty {Path(path).name}: {line}")
    for harness in result.harnesses:
        said = "; ".join(harness.warnings + harness.errors + [f"{net} not fully annotated" for net in
                                                               harness.unannotated] + harness.mismatched)
        print(f"# {harness.design}: {len(harness.warnings)} warnings, {len(harness.errors)} errors, "
              f"{len(harness.unannotated)} unannotated, {len(harness.mismatched)} mismatched"
              + (f": {said}" if said else ""))
    for name, (_, resistance) in zip(names, designs):
        lines = ", ".join(f"{net} {value:.6g} ohm" for net, value in resistance.items())
        print(f"# {name} R_DC of the signal lines at {corner}: {lines}")
    print(f"# models and files in {written - started:.1f} s, OpenSTA in {checked - written:.1f} s")
    # the sum follows the corner's resistor setting and temperature, and is judged by no row
    print(f"resistance_ohm = {sum(sum(resistance.values()) for _, resistance in designs):.6g}")
    print(f"warnings = {result.count('warnings')}")
    print(f"errors = {result.count('errors')}")
    print(f"unannotated = {result.count('unannotated')}")
    print(f"mismatched = {result.count('mismatched')}")
    print(f"problems = {result.problems}")


if __name__ == "__main__":
    run_bench("spef_read", main)
