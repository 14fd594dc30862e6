import sys
import time
from pathlib import Path

# benches run inside the tree that signoff copied, so fern comes from here
ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from fern.common import single_thread_blas  # noqa: E402
from fern.tech import signoff_stack  # noqa: E402

UM = 1e-6
LENGTH = 500 * UM
H_SI = 300 * UM
SUBSTRATES = (10.0, 1e4)
LINES = (("met4", 1 * UM), ("met5", 2 * UM))
BOUND_PCT = 5.0


def describe(row):
    freq, height, quantity, table, direct, error = row
    return f"{quantity} at {freq / 1e9:.4g} GHz, z_bottom {height / UM:.4g} um"


def main():
    # one blas thread, set before numpy loads, because the matrices are small
    single_thread_blas()
    from fern.tables import TABLE_FREQS, build_table, holds, offgrid_errors, offgrid_points, worst

    started = time.perf_counter()
    stack = signoff_stack()
    print(f"# corner {stack.corner}, {stack.temp:g} C, resistors {stack.res_setting}, line length "
          f"{LENGTH / UM:g} um, h_si {H_SI / UM:g} um")
    print(f"# frequencies {', '.join(f'{f / 1e9:.4g}' for f in TABLE_FREQS)} GHz")

    everything = []
    for layer, width in LINES:
        for sigma_si in SUBSTRATES:
            table = build_table(stack, layer, width, LENGTH, sigma_si, H_SI, TABLE_FREQS)
            rows = offgrid_errors(table, offgrid_points(table), stack)
            everything += [(layer, width, sigma_si, row) for row in rows]
            name = f"{layer} {width / UM:g} um over {sigma_si:g} S/m"
            print(f"# {name}: heights {', '.join(f'{z / UM:.4g}' for z in table.heights)} um, "
                  f"{table.info['filaments']} filaments")
            r, l = table.at(table.freqs[0], table.heights[-1])
            print(f"# {name}: at 1 GHz, top height, R' {r / 1e3:.6g} ohm/mm, L' {l * 1e6:.6g} nH/mm")
            for quantity in ("R", "L"):
                row = worst([row for row in rows if row[2] == quantity])
                print(f"# {name}: worst {100 * row[-1]:.4g} % ({describe(row)}, table {row[3]:.6g}, "
                      f"direct {row[4]:.6g})")

    row = worst([entry[3] for entry in everything])
    layer, width, sigma_si, _ = next(entry for entry in everything if entry[3] is row)
    print(f"# {len(everything)} comparisons in {time.perf_counter() - started:.1f} s, "
          f"within {BOUND_PCT:g} %: {holds([entry[3] for entry in everything], BOUND_PCT)}")
    print(f"# worst at {layer} {width / UM:g} um over {sigma_si:g} S/m, {describe(row)}")
    print(f"error_pct = {100 * row[-1]:.6g}")


if __name__ == "__main__":
    main()
