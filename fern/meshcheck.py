import argparse
import sys
import time
from pathlib import Path

import numpy as np

from fern.cli import committed_case
from fern.mesh import build_mesh, halve
from fern.peec import full_model
from fern.provenance import commit_of
from fern.report import table
from fern.tech import load_stack

FREQUENCIES = (1e9, 5e9, 20e9)


def port_vectors(model):
    """Current patterns of the ground and loop modes of a bundle."""
    vectors = {}
    nets = model.nets
    for net in nets:
        vector = np.array([1.0 if s.net == net else 0.0 for s in model.segments])
        vectors[f"{net} to node 0"] = vector
    for first, second in zip(nets, nets[1:]):
        vectors[f"{first} against {second}"] = vectors[f"{first} to node 0"] - vectors[f"{second} to node 0"]
    return vectors


def series(model, vector):
    impedance = vector @ model.impedance() @ vector
    return impedance.real, impedance.imag / (2 * np.pi * model.freq)


def changes(coarse, fine):
    rows = []
    for (name, vector) in port_vectors(coarse).items():
        r0, l0 = series(coarse, vector)
        r1, l1 = series(fine, vector)
        rows.append((name, r0, r1, (r1 - r0) / r0, l0, l1, (l1 - l0) / l0))
    return rows


def study(case_name="m5_bus_pair", corner="tt", freqs=FREQUENCIES):
    case = committed_case(case_name)
    stack = load_stack(corner)
    mesh = build_mesh(case, stack, max(freqs))
    fine = halve(mesh)
    started = time.perf_counter()
    coarse_models = full_model(case, stack, freqs, mesh=mesh)
    fine_models = full_model(case, stack, freqs, mesh=fine)
    seconds = time.perf_counter() - started
    results = [(coarse.freq, changes(coarse, fine_model)) for coarse, fine_model in zip(coarse_models, fine_models)]
    return case, mesh.size, fine.size, results, seconds


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fern.meshcheck")
    parser.add_argument("--case", default="m5_bus_pair")
    parser.add_argument("--out", default="reports/mesh_halving.md")
    args = parser.parse_args(argv)

    case, coarse_size, fine_size, results, seconds = study(args.case)
    worst = max(abs(value) for _, rows in results for row in rows for value in (row[3], row[6]))
    rows = []
    for freq, changed in results:
        for name, r0, r1, dr, l0, l1, dl in changed:
            rows.append((f"{freq / 1e9:g}", name, f"{r0:.5g}", f"{100 * dr:+.3f}", f"{l0 * 1e12:.5g}", f"{100 * dl:+.3f}"))
    lines = ["# Mesh halving", "",
             f"Made by `python -m fern.meshcheck --case {args.case}` at commit {commit_of()}, corner tt, "
             f"substrate {case.sigma_si:g} S/m and {case.h_si * 1e6:g} um.", "",
             f"Every filament of {case.name} is split in two across its width and its thickness "
             f"({coarse_size} filaments become {fine_size}). The table gives the series R and L of each line "
             "returning through node 0 and of the loop between neighbouring lines, with the change that "
             f"halving causes. Largest change: {100 * worst:.3f} %. Both meshes took {seconds:.1f} s.", ""]
    lines += table(("GHz", "mode", "R (ohm)", "R change (%)", "L (pH)", "L change (%)"), rows)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
