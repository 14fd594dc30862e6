import sys
import time
from pathlib import Path

# benches run inside the tree that signoff copied, so fern comes from here
ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from fern.common import single_thread_blas  # noqa: E402


def main():
    single_thread_blas()
    from fern.neumann import run_check, worst

    started = time.perf_counter()
    rows = run_check()
    seconds = time.perf_counter() - started

    kinds = sorted({row.kind for row in rows})
    for kind in kinds:
        group = [row for row in rows if row.kind == kind]
        row = worst(group)
        print(f"# {kind}: {len(group)} points, worst {100 * row.error:.3g} % at {row.description} "
              f"(closed form {row.closed:.9g} H, quadrature {row.quadrature:.9g} H)")
    print(f"# {len(rows)} points in {seconds:.1f} s")

    row = worst(rows)
    print(f"error_pct = {100 * row.error:.6g}")
    print(f"# worst at {row.kind} {row.description}")


if __name__ == "__main__":
    main()
