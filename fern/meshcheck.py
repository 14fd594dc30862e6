import argparse
import math
import sys
import time
from dataclasses import replace
from pathlib import Path

import numpy as np

from fern.common import committed_case
from fern.markdown import table
from fern.mesh import build_mesh, halve
from fern.peec import full_model
from fern.provenance import commit_of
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


def shortened(case, length):
    """The case's cross-section over a shorter length, which the mesh error per
    unit length hardly depends on."""
    lines = tuple(replace(line, x1=line.x0 + length) for line in case.lines)
    return replace(case, lines=lines, length=length)


def study(case_name="m5_bus_pair", corner="tt", freqs=FREQUENCIES, length=None):
    case = committed_case(case_name)
    if length is not None:
        case = shortened(case, length)
    stack = load_stack(corner)
    mesh = build_mesh(case, stack, max(freqs))
    fine = halve(mesh)
    started = time.perf_counter()
    coarse_models = full_model(case, stack, freqs, mesh=mesh)
    fine_models = full_model(case, stack, freqs, mesh=fine)
    seconds = time.perf_counter() - started
    results = [(coarse.freq, changes(coarse, fine_model)) for coarse, fine_model in zip(coarse_models, fine_models)]
    return case, mesh.size, fine.size, results, seconds


def study_spec(text):
    """CASE or CASE:LENGTH_UM."""
    name, _, length = text.partition(":")
    if not length:
        return name, None
    try:
        value = float(length)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r}: the length after the colon must be a number of um") from None
    if not (math.isfinite(value) and value > 0):
        raise argparse.ArgumentTypeError(f"{text!r}: the length must be above 0 um")
    return name, value * 1e-6


def case_lines(case, coarse_size, fine_size, results, seconds, full_length):
    worst = max(abs(value) for _, rows in results for row in rows for value in (row[3], row[6]))
    rows = []
    for freq, changed in results:
        for name, r0, r1, dr, l0, l1, dl in changed:
            rows.append((f"{freq / 1e9:g}", name, f"{r0:.5g}", f"{100 * dr:+.3f}", f"{l0 * 1e12:.5g}", f"{100 * dl:+.3f}"))
    widths = sorted({f"{line.width * 1e6:g}" for line in case.lines}, key=float)
    span = (f"over its full length of {case.length * 1e6:g} um" if full_length else
            f"over {case.length * 1e6:g} um of its length, because the change per unit length is set by the "
            "cross-section")
    lines = [f"## {case.name}", "",
             f"Lines of {', '.join(widths)} um, {span}, substrate {case.sigma_si:g} S/m and {case.h_si * 1e6:g} um. "
             f"Every filament is split in two across its width and its thickness ({coarse_size} filaments become "
             f"{fine_size}). Largest change: {100 * worst:.3f} %. Both meshes took {seconds:.1f} s.", ""]
    lines += table(("GHz", "mode", "R (ohm)", "R change (%)", "L (pH)", "L change (%)"), rows)
    return lines + [""], worst


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fern.meshcheck")
    parser.add_argument("--case", dest="cases", action="append", type=study_spec, metavar="CASE[:LENGTH_UM]",
                        help="committed case, shortened to LENGTH_UM if given (default: m5_bus_pair)")
    parser.add_argument("--out", default="reports/mesh_halving.md")
    args = parser.parse_args(argv)
    chosen = args.cases or [("m5_bus_pair", None)]

    command = " ".join(["python -m fern.meshcheck"]
                       + [f"--case {name}" + (f":{length * 1e6:g}" if length else "") for name, length in chosen])
    body, worst = [], 0.0
    for name, length in chosen:
        lines, largest = case_lines(*study(name, length=length), full_length=length is None)
        body += lines
        worst = max(worst, largest)
    lines = ["# Mesh halving", "",
             f"Made by `{command}` at commit {commit_of()}, corner tt.", "",
             "The table of each case gives the series R and L of each line returning through node 0 and of the "
             "loop between neighbouring lines, with the change that halving every filament causes. Largest "
             f"change over every case: {100 * worst:.3f} %.", ""] + body
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text("\n".join(lines))
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
