import argparse
import re
import sys
import tempfile
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import replace
from pathlib import Path

from fern.common import AC_FREQUENCIES, committed_case, single_thread_blas
from fern.provenance import CASES_FILE, project_file


def compare_case(name, stack, freqs=AC_FREQUENCIES, wef=None, level=None, run_root="build/window_z", span=None,
                 capacitance=True):
    """Windowed against full port impedance of a case in ngspice AC, every port and frequency,
    both models with the capacitance that Magic extracts unless capacitance is False."""
    from fern.parasitics.capacitance import extract, split
    from fern.mesh import build_mesh
    from fern.netlist import element_count, write_full, write_kelement, write_windowed
    from fern.network import compare, spice_ports
    from fern.peec import free_space, full_model
    from fern.window import span_of, window_model

    def counting(writer, counts):
        def write(model, path, subckt):
            counts.update(writer(model, path, subckt))
        return write

    case = committed_case(name)
    extraction = None
    if capacitance:
        # workers of one bench share run_root, so each extraction gets a folder of its own
        folder = Path(run_root) / name
        folder.mkdir(parents=True, exist_ok=True)
        extraction = extract(case, CASES_FILE.parent / f"{name}.gds", tempfile.mkdtemp(prefix="magic_", dir=folder))
    mesh = build_mesh(case, stack, max(freqs))
    l_free = free_space(mesh)
    rows = []
    for freq in freqs:
        started = time.perf_counter()
        full = full_model(case, stack, [freq], mesh=mesh, l_free=l_free)[0]
        windowed = window_model(case, stack, freq, wef=wef, level=level, mesh=mesh, span=span or span_of)
        shorted_peaks = {}
        if extraction is not None:
            full.capacitance = windowed.capacitance = split(extraction, full)
            shorted_peaks = band_resonances(full, case)
        folder = Path(run_root) / name / f"k{windowed.level}_wef{windowed.wef:g}" / f"{freq / 1e9:g}ghz"
        full_counts, window_counts = {}, {}
        z_full = spice_ports(full, case, folder / "full", writer=counting(write_full, full_counts))
        z_window = spice_ports(windowed, case, folder / "window", writer=counting(write_windowed, window_counts),
                               form="window")
        z_kelement = spice_ports(windowed, case, folder / "window_k", writer=write_kelement, form="window_k")
        compared = compare(z_window, z_full)
        forms = dict(compare(z_kelement, z_window))

        # a far-end resistor damps the port, so well below its resonance it is judged shorted as well
        below = shorted_below(case, shorted_peaks, freq)
        if below.ports:
            full_shorted = spice_ports(full, below, folder / "full_shorted")
            window_shorted = spice_ports(windowed, below, folder / "window_shorted", writer=write_windowed,
                                         form="window")
            kelement_shorted = spice_ports(windowed, below, folder / "window_k_shorted", writer=write_kelement,
                                           form="window_k")
            compared += compare(window_shorted, full_shorted)
            forms.update(compare(kelement_shorted, window_shorted))
            z_full, z_window = {**z_full, **full_shorted}, {**z_window, **window_shorted}
        far = {port.name: port.far_end_ohms for port in case.ports + below.ports}
        for port, error in compared:
            rows.append({"case": name, "freq": freq, "port": port, "error": error, "form_error": forms[port],
                         "far_end_ohms": far[port], "shorted_resonances": shorted_peaks.get(port, []),
                         "z_full": z_full[port], "z_window": z_window[port],
                         "full_elements": element_count(full_counts),
                         "window_elements": element_count(window_counts),
                         "level_cuts": windowed.info["level_cuts"], "groups": len(windowed.segments),
                         "solves": windowed.info["solves"], "solve_seconds": windowed.info["solve_seconds"],
                         "seconds": time.perf_counter() - started})
    return rows


class ResonanceError(ValueError):
    pass


SHORTED_SHARE = 0.5


def shorted_below(case, shorted_peaks, freq):
    """The ports with a far-end resistor whose shorted resonance lies above
    freq by more than a factor 1 / SHORTED_SHARE, shorted and renamed."""
    chosen = [replace(port, name=f"{port.name}_shorted", far_end_ohms=None) for port in case.ports
              if port.far_end_ohms is not None and shorted_peaks.get(port.name)
              and freq < SHORTED_SHARE * min(shorted_peaks[port.name])]
    return replace(case, ports=tuple(chosen))


def band_resonances(full, case, low=AC_FREQUENCIES[0], high=AC_FREQUENCIES[-1]):
    """Resonances of the full model with C in the band of the impedance check.
    A port network as compared must have none, and a port with a far-end
    resistor is swept again shorted, to give the reason for its resistor;
    those shorted resonances are returned by port."""
    from fern.network import resonances, shorted

    found = resonances(full, case, low, high)
    resonant = {port: peaks for port, peaks in found.items() if peaks}
    if resonant:
        port, peaks = next(iter(resonant.items()))
        termination = case.port(port).far_end_ohms
        far = "shorted" if termination is None else f"through {termination:g} ohm"
        raise ResonanceError(f"case {case.name} at {full.freq / 1e9:g} GHz: port {port} with its far end {far} "
                             f"resonates at {', '.join(f'{peak / 1e9:.1f}' for peak in peaks)} GHz, inside "
                             f"{low / 1e9:g} to {high / 1e9:g} GHz; give it a far-end resistor in the case table "
                             f"that leaves no resonance there (ports resonating: {', '.join(resonant)})")
    terminated = [port for port in case.ports if port.far_end_ohms is not None]
    if not terminated:
        return {}
    return resonances(full, shorted(replace(case, ports=tuple(terminated))), low, high)


def worst_row(rows, key="error"):
    from fern.network import worst

    where, error = worst([(f"{row['port']}@{row['freq'] / 1e9:g}GHz", row[key]) for row in rows])
    return where, error


UNKNOWNS_DECK = project_file("decks/unknowns.sp")
EQUATIONS = re.compile(r"^Circuit Equations = (\d+)\s*$", re.MULTILINE)


def unknowns(model_path, subckt, pins, run_dir) -> int:
    """Node voltages and branch currents that ngspice solves for one
    subcircuit, its pins tied to ground through resistors. ngspice counts
    the ground row among its circuit equations, so one is taken off."""
    from fern import ngspice

    ties = [f"rtie{number} {pin} 0 1" for number, pin in enumerate(pins)]
    deck = ngspice.fill(UNKNOWNS_DECK, title=subckt, model=Path(model_path).resolve(), ties="\n".join(ties),
                        pins=" ".join(pins), subckt=subckt, raw="unknowns.raw", node=f"v({pins[0]})")
    ngspice.run(deck, run_dir, "unknowns", timeout=3600)
    log = (Path(run_dir) / "unknowns.log").read_text()
    found = EQUATIONS.findall(log)
    if len(found) != 1:
        raise ValueError(f"run folder {run_dir}: ngspice printed {len(found)} circuit equation counts, not one")
    return int(found[0]) - 1


def element_counts(name, stack, freq, wef=None, level=None, folder="build/element_count"):
    """Elements and unknowns of the full model and of both windowed forms."""
    from fern.netlist import pins, write_full, write_kelement, write_windowed
    from fern.peec import full_model
    from fern.window import window_model

    case = committed_case(name)
    folder = Path(folder) / name / f"{freq / 1e9:g}ghz"
    folder.mkdir(parents=True, exist_ok=True)
    # the mesh is sized for the highest frequency of a run, as in fern run
    f_max = AC_FREQUENCIES[-1]
    full = full_model(case, stack, [freq], f_max=f_max)[0]
    windowed = window_model(case, stack, freq, wef=wef, level=level, f_max=f_max)
    found = {"case": name, "freq": freq, "solves": windowed.info["solves"],
             "solve_seconds": windowed.info["solve_seconds"], "group_sizes": windowed.info["group_sizes"],
             "level_cuts": windowed.info["level_cuts"]}
    for form, model, writer in (("full", full, write_full), ("window", windowed, write_windowed),
                                ("window_k", windowed, write_kelement)):
        path = folder / f"{form}.sp"
        counts = writer(model, path, form)
        found[form] = {**counts, "unknowns": unknowns(path, form, pins(model), folder / f"{form}_unknowns")}
    return found


def _counts_job(arguments):
    name, freq = arguments
    from fern.tech import load_stack

    return element_counts(name, load_stack("tt"), freq)


TIMED_CASE, TIMED_LINE = "m4_sig8", "sig7"


def timed_transients(folder="build/element_count/timed"):
    """One far-end transient of each form on TIMED_CASE, driven at
    TIMED_LINE, one after another on one core: the RC limit gives f_sig,
    then the full model and the windowed model in the K-element and the
    chain form, extracted there."""
    from fern import ngspice
    from fern.mesh import build_mesh
    from fern.netlist import write_windowed
    from fern.parasitics.capacitance import extract, split
    from fern.paths.transient import SWING, line_deck, run_line
    from fern.paths.waveform import delay, slew
    from fern.tech import load_stack
    from fern.window import window_model

    stack = load_stack("tt")
    case = committed_case(TIMED_CASE)
    folder = Path(folder).resolve()
    extraction = extract(case, CASES_FILE.parent / f"{TIMED_CASE}.gds", folder / "magic")
    mesh = build_mesh(case, stack, AC_FREQUENCIES[-1])
    result = run_line(case, stack, TIMED_LINE, folder, extraction, mesh)
    runs = {"full": (result.seconds["full"], result.figures["full"]),
            "window_k": (result.seconds["window"], result.figures["window"])}

    window = window_model(case, stack, result.f_sig, mesh=mesh)
    window.capacitance = split(extraction, window)
    chain = folder / "window_chain"
    chain.mkdir(parents=True, exist_ok=True)
    write_windowed(window, chain / "chain.sp", "chain")
    started = time.perf_counter()
    raw = ngspice.run(line_deck(case, TIMED_LINE, "chain.sp", "chain", window.nets, result.stop,
                                title=f"{TIMED_CASE} {TIMED_LINE} driven, windowed model in the chain form"),
                      chain, "tran", timeout=7200)
    runs["window"] = (time.perf_counter() - started, {"delay": delay(raw, "src", "far", "rise", 0.0, SWING),
                                                      "slew": slew(raw, "far", "rise", 0.0, SWING)})
    return result, runs


SWEEP_CASE = "m5_ring_bus"
SWEEP_LEVELS = (1, 2, 3, 4)
SWEEP_WEFS = (0.5, 2.0, 4.0)
SWEEP_FREQUENCIES = (AC_FREQUENCIES[0], AC_FREQUENCIES[-1])


def _sweep_job(arguments):
    level, wef, freq = arguments
    from fern.tech import load_stack

    rows = compare_case(SWEEP_CASE, load_stack("tt"), freqs=[freq], wef=wef, level=level,
                        run_root="build/window_sweep")
    return level, wef, freq, worst_row(rows), rows[0]


def report_counts(out, jobs):
    from fern.geometry import load_cases
    from fern.markdown import table
    from fern.netlist import element_count
    from fern.provenance import commit_of
    from fern.report import LEVEL_CUTS

    names = list(load_cases())
    work = [(name, freq) for name in names for freq in (AC_FREQUENCIES[0], AC_FREQUENCIES[-1])]
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(_counts_job, work))
    rows = []
    for result in results:
        full, chain, kelement = result["full"], result["window"], result["window_k"]
        rows.append((result["case"], f"{result['freq'] / 1e9:g}",
                     f"R {full['R']} L {full['L']} K {full['K']} B {full['B terms']}", element_count(full),
                     full["unknowns"],
                     f"R {chain['R']} L {chain['L']} E {chain['EK terms']} + {chain['ER terms']}",
                     element_count(chain), chain["unknowns"],
                     f"R {kelement['R']} B {kelement['B terms']} G {kelement['G terms']} X {kelement['integrators']}",
                     element_count(kelement), kelement["unknowns"],
                     f"{element_count(chain) / element_count(full):.3f}",
                     f"{max(result['group_sizes'])}", f"{result['level_cuts']} of {len(result['group_sizes'])}",
                     result["solves"], f"{result['solve_seconds']:.1f}"))

    result, runs = timed_transients()
    lines = ["# Element count", "",
             f"Made by `python -m fern.windowcheck counts` at commit {commit_of()}, corner tt, window level 2 "
             "and WEF 0.5. An element is one R, L or K line of the written netlist, one controlled term of an "
             "E, B or G source, or the capacitor or leak resistor of an integrator. The full model writes the "
             "mutual resistance of a branch as one B source; its zero-volt sense sources are not counted. The "
             "windowed chain form writes one E line per term, of mutual reluctance and then of mutual resistance. "
             "The K-element form writes one B source per branch for mutual resistance, a G per nonzero K_ij and "
             "one for the branch current, and an integrator (X) per branch. Unknowns are the node voltages and "
             "branch currents that ngspice solves for the subcircuit alone, as its `rusage equations` reports them "
             f"less the ground row. {LEVEL_CUTS} Solves are the distinct group and span filament solves of one "
             "frequency, and their time is on one core. The ratio is that of the chain form's elements to the "
             "full model's.", ""]
    lines += table(("case", "GHz", "full", "full elements", "full unknowns", "chain form", "chain elements",
                    "chain unknowns", "K-element form", "K-element elements", "K-element unknowns", "ratio",
                    "largest group", "groups changed by the level", "solves", "solve s"), rows)
    lines += ["", f"One far-end transient of each form on {TIMED_CASE}, {TIMED_LINE} driven (the deck of the "
              f"far-end transient, stop at {result.stop * 1e12:.4g} ps), with the models extracted at f_sig = "
              f"{result.f_sig / 1e9:.4g} GHz. The runs followed each other on one core after the counts above.", ""]
    lines += table(("form", "ngspice s", "far-end delay (ps)", "far-end slew (ps)"),
                   [(label, f"{runs[form][0]:.1f}", f"{runs[form][1]['delay'].value * 1e12:.4f}",
                     f"{runs[form][1]['slew'].value * 1e12:.4f}")
                    for form, label in (("full", "full"), ("window_k", "windowed, K-element form"),
                                        ("window", "windowed, chain form"))])
    _write(out, lines)


def report_sweep(out, jobs):
    from fern.image import image_depth
    from fern.markdown import table
    from fern.mesh import build_mesh
    from fern.provenance import commit_of
    from fern.report import LEVEL_CUTS
    from fern.tech import load_stack
    from fern.window import SegmentIndex, image_reach, shielding_levels

    case = committed_case(SWEEP_CASE)
    segments = SegmentIndex(build_mesh(case, load_stack("tt"), SWEEP_FREQUENCIES[-1]).segments)
    own_line = [s for s in segments.segments if s.line == segments[0].line]
    middle = own_line[len(own_line) // 2]
    segment = middle.length

    work = [(level, wef, freq) for freq in SWEEP_FREQUENCIES for level in SWEEP_LEVELS for wef in SWEEP_WEFS]
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(_sweep_job, work))
    rows = [(f"{freq / 1e9:g}", level, f"{wef:g}", f"{100 * error:.3f}", where, first["window_elements"],
             f"{first['window_elements'] / first['full_elements']:.3f}",
             f"{first['level_cuts']} of {first['groups']}")
            for level, wef, freq, (where, error), first in results]

    def taken(depth, wef):
        """Segments of the aggressor's own line that its window takes in before it."""
        levels = shielding_levels(segments, middle, depth, wef)
        return sum(1 for index in levels if segments[index].line == middle.line and index < middle.index)

    notes = []
    for freq in SWEEP_FREQUENCIES:
        depth = image_depth(freq, case.sigma_si, case.h_si)
        image = image_reach(middle, depth)
        base = taken(depth, 0.0)
        idle = [wef for wef in SWEEP_WEFS if taken(depth, wef) <= base]
        used = [wef for wef in SWEEP_WEFS if taken(depth, wef) > base]
        sentence = (f"At {freq / 1e9:g} GHz abs(2 h_eff) is {image * 1e6:.1f} um against segments of "
                    f"{segment * 1e6:.0f} um, so the window takes in {base} segment{'s' if base > 1 else ''} "
                    "on each side of the aggressor.")
        if idle:
            sentence += (f" WEF {' and '.join(f'{wef:g}' for wef in idle)} "
                         f"({' and '.join(f'{wef * segment * 1e6:g} um' for wef in idle)}) "
                         f"reach{'es' if len(idle) == 1 else ''} no further and change{'s' if len(idle) == 1 else ''} "
                         "nothing.")
        if used:
            sentence += " " + ", ".join(f"WEF {wef:g} takes in {taken(depth, wef)}" for wef in used) + "."
        if not any(first["level_cuts"] for _, _, at, _, first in results if at == freq):
            sentence += (" No level changes a group, as the whole bundle lies within abs(2 h_eff) of every "
                         "line.")
        notes.append(sentence)

    lines = [f"# Window sweep on {SWEEP_CASE}", "",
             f"Made by `python -m fern.windowcheck sweep` at commit {commit_of()}, corner tt, sigma_si "
             f"{case.sigma_si:g} S/m. Error is the worst port impedance difference, windowed against full, over "
             "every port of the case at one frequency in ngspice AC, and elements are those of the windowed "
             f"netlist at that frequency. {LEVEL_CUTS} The last column counts those groups among all "
             "aggressors.", "",
             "The window reaches max(WEF times the segment length, abs(2 h_eff)) along the line and holds "
             "whole segments, so a WEF matters only where its reach takes in a segment that abs(2 h_eff) "
             "does not. " + " ".join(notes), ""]
    lines += table(("GHz", "level", "WEF", "error (%)", "worst at", "elements", "ratio to full",
                    "groups changed by the level"), rows)
    _write(out, lines)


SPAN_RUNS = (("m5_bus_pair", "ff"), ("m5_ring_bus", "tt"))


def narrowed_span(index, aggressor, depth):
    """The resistance span cut sideways at abs(2 h_eff), edge to edge, as the
    reluctance groups are. A rule under study, not the window's."""
    from fern.window import image_reach, sideways_gap, span_of

    sideways = image_reach(aggressor, depth)
    return [number for number in span_of(index, aggressor, depth)
            if sideways_gap(aggressor, index[number]) <= sideways]


def _span_job(arguments):
    name, corner, freq, narrowed = arguments
    from fern.mesh import build_mesh
    from fern.peec import PassivityError, smallest_eigenvalue
    from fern.tech import load_stack
    from fern.window import span_of, window_model

    stack = load_stack(corner)
    rule = narrowed_span if narrowed else span_of
    case = committed_case(name)
    try:
        model = window_model(case, stack, freq, mesh=build_mesh(case, stack, freq), span=rule)
        rows = compare_case(name, stack, freqs=[freq], span=rule,
                            run_root=f"build/resistance_span/{'narrowed' if narrowed else 'span'}/{corner}")
    except PassivityError as error:
        return name, corner, freq, narrowed, None, str(error), None
    least = smallest_eigenvalue(model.resistance)
    return name, corner, freq, narrowed, model.resistance.nnz - len(model.segments), least, worst_row(rows)


def report_span(out, jobs):
    from fern.markdown import table
    from fern.provenance import commit_of

    work = [(name, corner, freq, narrowed) for name, corner in SPAN_RUNS for freq in AC_FREQUENCIES
            for narrowed in (False, True)]
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(_span_job, work))
    rows = []
    for name, corner, freq, narrowed, terms, least, worst in results:
        rule = "cut sideways" if narrowed else "whole span"
        if terms is None:
            rows.append((name, corner, f"{freq / 1e9:g}", rule, "", least, "", ""))
            continue
        where, error = worst
        rows.append((name, corner, f"{freq / 1e9:g}", rule, terms, f"{least:.6g}", f"{100 * error:.4f}", where))
    lines = ["# Mutual resistance span cut sideways", "",
             f"Made by `python -m fern.windowcheck span` at commit {commit_of()}, window level 2 and WEF 0.5, "
             "each frequency meshed for itself as the window_z rows are. The window keeps the mutual "
             "resistance of every pair within Re(2 h_eff) plus one segment along the line, across all lines. "
             "The rule under study keeps only the pairs of that span whose lines lie within abs(2 h_eff) of "
             "each other sideways, edge to edge, as the reluctance groups are cut. Terms are the mutual "
             "resistance entries of the windowed R (each pair counted twice), the eigenvalue is the smallest "
             "of the windowed R, and the error is the worst windowed against full port impedance in ngspice "
             "AC over every port of the case.", ""]
    lines += table(("case", "corner", "GHz", "span", "mutual R terms", "smallest R eigenvalue (ohm)",
                    "window_z error (%)", "worst at"), rows)
    _write(out, lines)


def _write(out, lines):
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


def main(argv=None):
    single_thread_blas()
    parser = argparse.ArgumentParser(prog="python -m fern.windowcheck")
    parser.add_argument("study", choices=("counts", "sweep", "span"))
    parser.add_argument("--out", default=None)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    if args.study == "counts":
        report_counts(args.out or "reports/element_count.md", args.jobs)
    elif args.study == "span":
        report_span(args.out or "reports/resistance_span.md", args.jobs)
    else:
        report_sweep(args.out or "reports/window_sweep.md", args.jobs)
    return 0


if __name__ == "__main__":
    sys.exit(main())
