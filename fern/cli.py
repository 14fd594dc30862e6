import argparse
import ctypes
import math
import multiprocessing
import os
import signal
import sys
import threading
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from contextlib import contextmanager
from dataclasses import replace
from pathlib import Path

from fern.provenance import project_file

CASES_FILE = project_file("tests/cases/cases.toml")
PENDING_FILE = project_file("signoff/pending")
AC_FREQUENCIES = (1e9, 2e9, 5e9, 10e9, 20e9)
LENGTH_UNITS = {"um": 1e-6, "mm": 1e-3}
INTERRUPTED = 130
TERMINATED = 143

# prctl option of Linux that sends a signal to a process when its parent ends
PR_SET_PDEATHSIG = 1


def error_text(error) -> str:
    """An error as one line, with the exception's type where it is not FERN's own."""
    named = "" if type(error).__module__.startswith("fern") else f"{type(error).__name__}: "
    return f"{named}{error}"


def run_bench(name, main) -> None:
    """A bench's main, ending with one line and a non-zero status on any error."""
    try:
        main()
    except Exception as error:
        sys.exit(f"{name}: {error_text(error)}")


def single_thread_blas():
    # BLAS reads these when numpy loads, so call this before the first numpy
    # import; this module therefore imports numpy only inside functions
    for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
        os.environ[name] = "1"


def signoff_stack():
    """Stack of the corner that signoff runs a bench at, tt outside signoff."""
    from fern.tech import load_stack

    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    temp = os.environ.get("SIGNOFF_TEMP")
    res = os.environ.get("SIGNOFF_RES")
    return load_stack(corner, temp=float(temp) if temp else None, res_setting=res or None)


def committed_case(name, cases_file=CASES_FILE, sigma_si=None, h_si=None):
    from fern.geometry import GeometryError, case_from_gds, load_cases

    cases = load_cases(cases_file)
    if name not in cases:
        raise GeometryError(f"no case {name!r} in {cases_file}, the cases are {', '.join(cases)}")
    case = case_from_gds(cases[name], Path(cases_file).parent / f"{name}.gds")
    if sigma_si is not None:
        case = replace(case, sigma_si=sigma_si)
    if h_si is not None:
        case = replace(case, h_si=h_si)
    return case


# command line values

class UsageError(Exception):
    pass


class JobError(Exception):
    pass


class Terminated(BaseException):
    """SIGTERM, answered as ^C is."""


def _terminate(signum, frame):
    raise Terminated


@contextmanager
def answering_terminate():
    previous = signal.signal(signal.SIGTERM, _terminate)
    try:
        yield
    finally:
        signal.signal(signal.SIGTERM, previous)


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise UsageError(f"{self.prog}: {message}")


def _float(text, allowed):
    try:
        return float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number, {allowed}") from None


def _positive(value, text, allowed):
    if not (math.isfinite(value) and value > 0):
        raise argparse.ArgumentTypeError(f"{text} is not allowed, {allowed}")
    return value


def positive_number(allowed, unit=""):
    def convert(text):
        return _positive(_float(text, allowed), f"{text}{unit}", allowed)
    return convert


def counting_number(allowed):
    def convert(text):
        try:
            value = int(text)
        except ValueError:
            raise argparse.ArgumentTypeError(f"{text!r} is not a whole number, {allowed}") from None
        if value < 1:
            raise argparse.ArgumentTypeError(f"{text} is not allowed, {allowed}")
        return value
    return convert


def thickness(text):
    """Length in um as in cases.toml, or with the unit um or mm written after it."""
    from fern.ranges import H_SI_ALLOWED, h_si_allowed

    allowed = f"{H_SI_ALLOWED}, in um (300 or 300um) or mm (0.3mm)"
    number, scale = text.strip(), LENGTH_UNITS["um"]
    for unit, factor in LENGTH_UNITS.items():
        if number.lower().endswith(unit):
            number, scale = number[:-len(unit)], factor
            break
    value = _positive(_float(number, allowed), text, allowed) * scale
    if not h_si_allowed(value):
        raise argparse.ArgumentTypeError(f"{text} is not allowed, {allowed}")
    return value


def conductivity(text):
    from fern.ranges import SIGMA_SI_ALLOWED, sigma_si_allowed

    value = _positive(_float(text, SIGMA_SI_ALLOWED), f"{text} S/m", SIGMA_SI_ALLOWED)
    if not sigma_si_allowed(value):
        raise argparse.ArgumentTypeError(f"{text} S/m is not allowed, {SIGMA_SI_ALLOWED}")
    return value


def folder(text):
    if not text.strip():
        raise argparse.ArgumentTypeError(f"{text!r} is not allowed, the folder must be a path")
    return Path(text)


extension_factor = positive_number("the window extension factor must be a finite number above 0")
shielding_level = counting_number("the conductor shielding level must be a whole number of 1 or more")
worker_count = counting_number("the number of worker processes must be a whole number of 1 or more")

PATH_KIND_NAMES = ("in_clk", "in_inv", "in_dff", "out_pad")


def path_kinds(text):
    """Comma-separated path kinds, or none."""
    if text == "none":
        return ()
    kinds = text.split(",")
    for kind in kinds:
        if kind not in PATH_KIND_NAMES:
            raise argparse.ArgumentTypeError(f"path kind {kind!r} is not known, the path kinds are "
                                             f"{', '.join(PATH_KIND_NAMES)}, or none")
    if len(set(kinds)) != len(kinds):
        raise argparse.ArgumentTypeError(f"path kinds {text!r} name one kind twice")
    return tuple(kinds)


class Version(argparse.Action):
    def __init__(self, option_strings, dest, **kwargs):
        super().__init__(option_strings, dest, nargs=0, default=argparse.SUPPRESS,
                         help="print FERN's version and commit, then exit")

    def __call__(self, parser, namespace, values, option_string=None):
        from fern.provenance import fern_commit, fern_version

        print(f"fern {fern_version()}, commit {fern_commit()}")
        parser.exit()


def build_parser():
    parser = Parser(prog="fern", description="Frequency-dependent eddy-current reluctance netlister: "
                    "RLC models of sky130 pad-ring wiring over a lossy substrate.")
    parser.add_argument("--version", action=Version)
    commands = parser.add_subparsers(dest="command", required=True, metavar="command")

    run = commands.add_parser(
        "run", help="extract cases and write their netlists",
        description="Extract cases at one corner and write, for every case and frequency (1, 2, 5, 10 and "
                    "20 GHz), the full model and the windowed model as SPICE subcircuits with Magic's "
                    "capacitance, and for every case its RC limit, and for a case with a signal line a Verilog "
                    "harness and a SPEF per path kind that OpenSTA must read cleanly, and drive every line with a "
                    "ground port in a far-end transient with the RC limit and the full and windowed models at the "
                    "line's f_sig. The results go to "
                    "OUT/CORNER only when every case has been written, so a failed or interrupted run leaves "
                    "the earlier results as they were. Cases that the run does not name keep their "
                    "earlier results.")
    run.add_argument("cases", nargs="*", metavar="case",
                     help="case names from the case table (default: every case)")
    run.add_argument("--corner", default="tt", choices=("tt", "ss", "ff"),
                     help="corner of the stack: resistor setting and temperature (default: tt)")
    run.add_argument("--cases", dest="table", type=Path, default=CASES_FILE, metavar="TABLE",
                     help=f"case table; each case's GDS lies beside it (default: {CASES_FILE})")
    run.add_argument("--pending", type=Path, default=PENDING_FILE, metavar="LIST",
                     help="pending list; a case it names as miss:window_z_CASE gets no windowed model "
                          f"(default: {PENDING_FILE})")
    run.add_argument("--out", type=folder, default=Path("build/run"),
                     help="folder that holds the results of each corner (default: build/run in the "
                          "working folder)")
    run.add_argument("--jobs", type=worker_count, default=None, metavar="N",
                     help="worker processes, one case and frequency each (default: one per core that "
                          "this process may run on)")
    run.add_argument("--paths", type=path_kinds, default=PATH_KIND_NAMES, metavar="KINDS",
                     help="cell path kinds run through every signal line, comma-separated, or none "
                          f"(default: {','.join(PATH_KIND_NAMES)})")
    run.add_argument("--sigma-si", type=conductivity, default=None, metavar="S_PER_M",
                     help="substrate conductivity in S/m for every case run, in place of the table's")
    run.add_argument("--h-si", type=thickness, default=None, metavar="LENGTH",
                     help="substrate thickness for every case run, in um as in the case table "
                          "(300, 300um or 0.3mm), in place of the table's")
    run.add_argument("--wef", type=extension_factor, default=None, metavar="X",
                     help="window extension factor, above 0 (default: 0.5)")
    run.add_argument("--level", type=shielding_level, default=None, metavar="K",
                     help="conductor shielding level of the groups, 1 or more (default: 2)")
    run.add_argument("--debug", action="store_true", help="print the traceback of an error")

    cases = commands.add_parser("cases", help="write the GDS of every case in the case table",
                                description="Write one GDS file per case of the case table.")
    cases.add_argument("table", nargs="?", type=Path, default=CASES_FILE,
                       help=f"case table (default: {CASES_FILE})")
    cases.add_argument("--out", type=folder, default=None,
                       help="folder for the GDS files (default: the folder of the table)")
    cases.add_argument("--kit", default="sky130A", help="kit under $PDK_ROOT that gives the layer map "
                       "(default: sky130A)")
    cases.add_argument("--debug", action="store_true", help="print the traceback of an error")
    return parser


def known_errors():
    from fern.geometry import GeometryError
    from fern.mesh import MeshError
    from fern.parasitics.capacitance import CapacitanceError
    from fern.peec import PassivityError
    from fern.pending import PendingError
    from fern.results import ResultsError
    from fern.tech import TechError
    from fern.timing.sta import StaError

    return (CapacitanceError, GeometryError, MeshError, PassivityError, PendingError, ResultsError, StaError,
            TechError, JobError, OSError)


def main(argv=None):
    single_thread_blas()
    argv = sys.argv[1:] if argv is None else list(argv)
    args = None
    try:
        args = build_parser().parse_args(argv)
        with answering_terminate():
            if args.command == "cases":
                return command_cases(args)
            return command_run(args, argv)
    except UsageError as error:
        print(error, file=sys.stderr)
        return 2
    except (KeyboardInterrupt, Terminated) as stop:
        if args is not None and args.debug:
            raise
        word, status = stopped(stop)
        print(f"fern {args.command}: {word}" if args else f"fern: {word}", file=sys.stderr)
        return status
    except known_errors() as error:
        if args.debug:
            raise
        print(f"fern {args.command}: {error}", file=sys.stderr)
        return 1


# fern cases

def command_cases(args):
    from fern.geometry import load_cases, write_gds
    from fern.tech import gds_layers

    folder = args.out if args.out else args.table.parent
    cases = load_cases(args.table)
    layers = gds_layers(kit=args.kit)
    for case in cases.values():
        target = folder / f"{case.name}.gds"
        write_gds(case, target, layers)
        count = len(case.lines)
        print(f"{target}: {case.layer}, {count} line{'s' if count > 1 else ''}, {target.stat().st_size} bytes")
    return 0


def stopped(stop) -> tuple[str, int]:
    return ("terminated", TERMINATED) if isinstance(stop, Terminated) else ("interrupted", INTERRUPTED)


# fern run

def extract(job, progress):
    """Full and windowed model of one case at one frequency, with a progress
    line after each stage."""
    from fern.imagecheck import case_loss
    from fern.mesh import build_mesh
    from fern.parasitics.capacitance import split
    from fern.peec import full_model
    from fern.window import window_model

    case, stack, freq, f_max, wef, level, windowed, extraction = job
    name = f"{case.name} {freq / 1e9:g} GHz"
    started = time.perf_counter()
    try:
        mesh = build_mesh(case, stack, f_max)
        progress(f"{name}: mesh of {mesh.size} filaments on {len(mesh.segments)} segments")
        full = full_model(case, stack, [freq], mesh=mesh,
                          progress=lambda stage, seconds: progress(f"{name}: {stage} in {seconds:.1f} s"))[0]
        full.capacitance = split(extraction, full)
        checked = time.perf_counter()
        loss = case_loss(case, stack, freq)
        progress(f"{name}: substrate R' against the kernel in {time.perf_counter() - checked:.1f} s")
        window = None
        if windowed:
            window = window_model(case, stack, freq, wef=wef, level=level, mesh=mesh)
            window.capacitance = full.capacitance
            progress(f"{name}: window groups in {window.info['seconds']:.1f} s, {window.info['solves']} solves")
    except Exception as error:
        raise JobError(f"case {case.name} at {freq / 1e9:g} GHz: {error_text(error)}") from error
    return full, window, loss, time.perf_counter() - started


def transient(job, progress):
    """Far-end transient of one driven line: the RC limit, then the full and
    windowed models at the line's own f_sig."""
    from fern.mesh import build_mesh
    from fern.paths.transient import run_line

    case, stack, line, folder, extraction, f_max, wef, level, windowed = job
    started = time.perf_counter()
    try:
        mesh = build_mesh(case, stack, f_max)
        forms = ("full", "window") if windowed else ("full",)
        result = run_line(case, stack, line, folder, extraction, mesh, wef=wef, level=level, forms=forms)
    except Exception as error:
        raise JobError(f"case {case.name}, line {line} driven: {error_text(error)}") from error
    progress(f"{case.name} {line}: far-end transient at f_sig {result.f_sig / 1e9:.4g} GHz in "
             f"{time.perf_counter() - started:.1f} s")
    return result


def cell_path(job, progress):
    """One path kind through one signal line between the kit's cells: the RC
    limit, then the windowed model at the path's own f_sig."""
    from fern.mesh import build_mesh
    from fern.paths.cellpath import run_path

    case, stack, line, kind, folder, extraction, f_max, wef, level, windowed, cells, corner = job
    started = time.perf_counter()
    try:
        mesh = build_mesh(case, stack, f_max)
        forms = ("rc", "window") if windowed else ("rc",)
        result = run_path(case, stack, line, kind, folder, extraction, mesh, cells, corner, forms=forms, wef=wef,
                          level=level)
    except Exception as error:
        raise JobError(f"case {case.name}, line {line}, path {kind}: {error_text(error)}") from error
    progress(f"{case.name} {line} {kind}: cell path at f_sig {result.f_sig / 1e9:.4g} GHz in "
             f"{time.perf_counter() - started:.1f} s")
    return result


class PipeProgress:
    """Progress of a worker as lines on a pipe to the main process. A write of
    one short line is atomic, so lines of several workers never mix."""

    def __init__(self, fd: int):
        self.fd = fd

    def __call__(self, text: str) -> None:
        # one write below PIPE_BUF (4096 bytes) is never split
        os.write(self.fd, (" ".join(text.split())[:2000] + "\n").encode())


def _worker_start(parent: int, read_end: int) -> None:
    # the main process alone answers ^C, and stops the workers itself
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    signal.signal(signal.SIGTERM, signal.SIG_DFL)
    os.close(read_end)

    # a worker ends with its main process, however that ends
    libc = ctypes.CDLL(None, use_errno=True)
    if libc.prctl(PR_SET_PDEATHSIG, signal.SIGKILL, 0, 0, 0) != 0:
        raise OSError(ctypes.get_errno(), "prctl(PR_SET_PDEATHSIG) failed")
    if os.getppid() != parent:
        os._exit(1)


def _relay(read_end: int, progress) -> None:
    with open(read_end, "rb") as stream:
        for line in stream:
            progress(line.decode(errors="replace").rstrip("\n"))


def default_workers() -> int:
    return len(os.sched_getaffinity(0))


@contextmanager
def completed(function, jobs, workers, progress):
    """(job, result) pairs as the jobs finish, in this process for one worker.
    Workers send their progress lines through a pipe that a thread of the main
    process relays."""
    if workers == 1:
        yield ((job, function(job, progress)) for job in jobs)
        return
    read_end, write_end = os.pipe()
    relay = threading.Thread(target=_relay, args=(read_end, progress), daemon=True)
    pool = ProcessPoolExecutor(max_workers=workers, mp_context=multiprocessing.get_context("fork"),
                               initializer=_worker_start, initargs=(os.getpid(), read_end))
    finished = False
    try:
        futures = {pool.submit(function, job, PipeProgress(write_end)): job for job in jobs}
        # a fork pool starts every worker at the first submit, so no worker
        # is forked while the relay thread runs
        relay.start()
        yield ((futures[future], future.result()) for future in as_completed(futures))
        finished = True
    finally:
        if not finished:
            # the executor has no call to stop running jobs, so its workers, the
            # only children that multiprocessing started here, are ended here
            for process in multiprocessing.active_children():
                process.kill()
        pool.shutdown(wait=True, cancel_futures=True)
        os.close(write_end)
        if relay.ident is not None:
            relay.join()
        else:
            os.close(read_end)


class RunLog:
    def __init__(self, path):
        self.started = time.perf_counter()
        self.handle = open(path, "w")
        self.lock = threading.Lock()

    def elapsed(self) -> float:
        return time.perf_counter() - self.started

    def say(self, text, quiet=False):
        with self.lock:
            if not quiet:
                print(text, flush=True)
            self.handle.write(text + "\n")
            self.handle.flush()

    def stamped(self, text):
        self.say(f"[{self.elapsed():7.1f} s] {text}")

    def close(self):
        self.handle.close()


def chosen_cases(args):
    from fern.geometry import load_cases

    table = load_cases(args.table)
    names = args.cases or list(table)
    for name in names:
        if name not in table:
            raise UsageError(f"fern run: unknown case {name!r}, the cases in {args.table} are "
                             f"{', '.join(table)}")
        if names.count(name) > 1:
            raise UsageError(f"fern run: case {name} is named more than once")
    return names


def command_run(args, argv):
    from fern.pending import path_misses, window_misses
    from fern.results import RunFolder
    from fern.tech import load_stack

    # everything is checked before anything is written
    names = chosen_cases(args)
    stack = load_stack(args.corner)
    misses = window_misses(args.pending)
    path_left_out = path_misses(args.pending)
    cases = {name: committed_case(name, args.table, args.sigma_si, args.h_si) for name in names}
    command = "fern " + " ".join(argv)

    with RunFolder(args.out, args.corner) as run:
        log = RunLog(run.folder / "fern.log")
        try:
            status = _run(args, run, log, stack, cases, misses, path_left_out, command)
        except (KeyboardInterrupt, Terminated) as stop:
            word, status = stopped(stop)
            log.say(f"{word} after {log.elapsed():.1f} s", quiet=True)
            print(f"fern run: {word}; {_unchanged(run)}", file=sys.stderr)
            return status
        except BaseException as error:
            log.say(f"failed after {log.elapsed():.1f} s: {error}", quiet=True)
            if args.debug or not isinstance(error, known_errors()):
                print(f"fern run: {_unchanged(run)}", file=sys.stderr)
                raise
            print(f"fern run: {error}; {_unchanged(run)}", file=sys.stderr)
            return 1
        finally:
            log.close()
    return status


def _unchanged(run):
    return (f"the results in {run.link} are as they were, and this run's files and its log fern.log are "
            f"in {run.folder} until the next run of corner {run.corner}")


def capacitance_record(extraction) -> dict:
    return {"magic": extraction.magic, "tech": extraction.tech,
            "ground_ff": {net: round(value * 1e15, 6) for net, value in extraction.ground.items()},
            "coupling_ff": {f"{first} {second}": round(value * 1e15, 6)
                            for (first, second), value in extraction.coupling.items()}}


def transient_record(result) -> dict:
    return {"line": result.line, "rise_ps": round(result.rise.value * 1e12, 6),
            "f_sig_ghz": round(result.f_sig / 1e9, 6),
            **{f"{quantity}_ps": {form: round(figures[quantity].value * 1e12, 6)
                                  for form, figures in result.figures.items()}
               for quantity in ("delay", "slew")}}


def path_record(result) -> dict:
    return {"line": result.line, "kind": result.kind, "f_sig_ghz": round(result.f_sig / 1e9, 6),
            "seconds": {form: round(seconds, 3) for form, seconds in result.seconds.items()},
            "ps": {form: {edge: {name: round(figure.value * 1e12, 6) for name, figure in figures.items()}
                          for edge, figures in edges.items()} for form, edges in result.figures.items()}}


def _run(args, run, log, stack, cases, misses, path_left_out, command):
    from fern.netlist import (FORMS, check_written_windowed, rc_model, subckt_name, write_full, write_rc,
                              write_windowed)
    from fern.imagecheck import loss_summary
    from fern.parasitics.capacitance import extract as extract_capacitance
    from fern.parasitics.spef import PATH_KINDS, write_design
    from fern.timing.sta import check
    from fern.provenance import fern_commit, fern_version
    from fern.ranges import describe, outside_checked
    from fern.report import write_case_report, write_index
    from fern.results import RECORD, read_records, write_record
    from fern.window import DEFAULT_LEVEL, DEFAULT_WEF

    wef = DEFAULT_WEF if args.wef is None else args.wef
    level = DEFAULT_LEVEL if args.level is None else args.level
    f_max = max(AC_FREQUENCIES)
    workers = min(args.jobs or default_workers(), len(cases) * len(AC_FREQUENCIES))
    given = [f"--sigma-si {args.sigma_si:g} S/m" if args.sigma_si is not None else "",
             f"--h-si {args.h_si * 1e6:g} um" if args.h_si is not None else ""]
    overridden = f"set on the command line ({', '.join(part for part in given if part)})" if any(given) else ""
    log.say(f"{command}: corner {stack.corner}, {len(cases)} case{'s' if len(cases) > 1 else ''} at "
            f"{', '.join(f'{freq / 1e9:g}' for freq in AC_FREQUENCIES)} GHz, {workers} worker"
            f"{'s' if workers > 1 else ''}, FERN {fern_version()} at commit {fern_commit()}")
    log.say(f"writing in {run.folder}", quiet=True)
    outside = {name: outside_checked(case, AC_FREQUENCIES) for name, case in cases.items()}
    for name, entries in outside.items():
        for entry in entries:
            log.say(f"warning: case {name}: {describe(entry)}; its models are written all the same")

    # Magic writes beside the layout it reads, so each case is extracted in its own folder
    extractions = {}
    for name, case in cases.items():
        extraction = extract_capacitance(case, args.table.parent / f"{name}.gds", run.folder / name / "magic")
        extractions[name] = extraction
        log.stamped(f"{name}: capacitance from Magic {extraction.magic}, {extraction.sum() * 1e15:.5g} fF in all")
    jobs = [(case, stack, freq, f_max, wef, level, name not in misses, extractions[name])
            for name, case in cases.items() for freq in AC_FREQUENCIES]

    done, losses = {}, {}
    with completed(extract, jobs, workers, log.stamped) as finished:
        for (case, _, freq, *_), (full, window, loss, seconds) in finished:
            folder = run.folder / case.name
            folder.mkdir(exist_ok=True)
            written = {}
            for writer, model, form in ((write_full, full, "full"), (write_windowed, window, "window")):
                if model is not None:
                    name = f"{subckt_name(model, form)}.sp"
                    written[form] = (model, writer(model, folder / name), name)
            if window is not None:
                try:
                    check_written_windowed(folder / written["window"][2], len(window.segments),
                                           f"case {case.name} at {freq / 1e9:g} GHz")
                except ValueError as error:
                    raise JobError(str(error)) from error
            done[case.name, freq] = written
            losses.setdefault(case.name, []).extend(loss)
            log.stamped(f"{case.name} {freq / 1e9:g} GHz: {' and '.join(FORMS[form] for form in written)} "
                        f"model in {seconds:.1f} s, netlists written")

    # far-end transient of every line with a ground port
    transients = {name: {} for name in cases}
    tran_jobs = [(case, stack, port.line, run.folder / name / "tran" / port.line, extractions[name], f_max, wef,
                  level, name not in misses)
                 for name, case in cases.items() for port in case.ports if port.ret == "0"]
    with completed(transient, tran_jobs, min(workers, len(tran_jobs)), log.stamped) as finished:
        for (case, _, line, *_), result in finished:
            transients[case.name][line] = result

    # RC limit, and the harness and SPEF of every path kind for OpenSTA
    limits, designs = {}, {}
    for name, case in cases.items():
        full = done[name, AC_FREQUENCIES[0]]["full"][0]
        limit = rc_model(case, stack, full.segments, full.capacitance)
        file_name = f"{subckt_name(limit, 'rc')}.sp"
        limits[name] = (limit, write_rc(limit, run.folder / name / file_name), file_name)
        if any(line.kind == "signal" for line in case.lines):
            designs[name] = [write_design(case, limit, kind, run.folder / name) for kind in PATH_KINDS]
    readings = {}
    for name, harnesses in designs.items():
        reading = check(harnesses, stack.corner, run.folder / name / "sta")
        readings[name] = reading
        log.stamped(f"{name}: OpenSTA {reading.version} read {len(harnesses)} harnesses and their SPEF with "
                    f"{reading.count('warnings')} warnings, {reading.count('errors')} errors, "
                    f"{reading.count('unannotated')} nets not fully annotated and "
                    f"{reading.count('mismatched')} of another capacitance")
        if reading.problems:
            worst = next(harness for harness in reading.harnesses if harness.problems)
            said = (worst.warnings + worst.errors + [f"{net} not fully annotated" for net in worst.unannotated]
                    + worst.mismatched)[0]
            raise JobError(f"OpenSTA did not read the SPEF of {worst.design} cleanly ({said}), "
                           f"run folder {run.folder / name / 'sta'}")

    # every path kind through every signal line, between the kit's cells
    from fern.paths.cellpath import corner_values, signal_lines
    from fern.paths.cells import kit_cells
    from fern.paths.gpio import DEFAULT_SUBSTITUTE
    from fern.paths.pathreport import histogram_png, markdown, rlc_rc_rows

    corner = corner_values(stack.corner)
    cells = kit_cells(run.folder / "cells", stack.corner, corner.temp, DEFAULT_SUBSTITUTE) if args.paths else None
    path_jobs = [(case, stack, line, kind, run.folder / name / "paths" / line / kind, extractions[name], f_max, wef,
                  level, name not in misses and (name, line, kind) not in path_left_out, cells, corner)
                 for name, case in cases.items() for line in signal_lines(case) for kind in args.paths]
    # the widest case first, because its windowed runs take longest
    path_jobs.sort(key=lambda job: -len(job[0].lines))
    paths = {name: [] for name in cases}
    if path_jobs:
        with completed(cell_path, path_jobs, min(workers, len(path_jobs)), log.stamped) as finished:
            for (case, *_), result in finished:
                paths[case.name].append(result)
        order = {(line, kind): index for index, (line, kind) in enumerate(
            (line, kind) for case in cases.values() for line in signal_lines(case) for kind in args.paths)}
        for name in paths:
            paths[name].sort(key=lambda result: order[result.line, result.kind])
        compared = [result for name in cases for result in paths[name] if "window" in result.figures]
        if compared:
            rows = rlc_rc_rows(compared)
            histogram_png(rows, run.folder / "paths.png", f"RLC against RC limit, corner {stack.corner}")
            (run.folder / "paths.md").write_text("\n".join(
                [f"# FERN cell paths, corner {stack.corner}", "", f"Made by `{command}` (FERN {fern_version()}, "
                 f"commit {fern_commit()}). Cells: {cells.source}.", ""] + markdown(rows, "paths.png")) + "\n")

    finished_at = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())
    results = {}
    for name, case in cases.items():
        written = [done[name, freq] for freq in AC_FREQUENCIES]
        windows = [entry["window"] for entry in written if "window" in entry]
        limit, limit_counts, limit_file = limits[name]
        result = {"case": case,
                  "models": [entry["full"][0] for entry in written],
                  "counts": [entry["full"][1] for entry in written],
                  "windows": [window[0] for window in windows],
                  "window_counts": [window[1] for window in windows],
                  "extraction": extractions[name],
                  "limit": limit,
                  "designs": designs.get(name, []),
                  "reading": readings.get(name),
                  "paths": paths[name],
                  "transients": [transients[name][line] for line in sorted(
                      transients[name], key=[line.net for line in case.lines].index)],
                  "files": [(entry[form][2], form, freq) for form in ("full", "window")
                            for entry, freq in zip(written, AC_FREQUENCIES) if form in entry]
                           + [(limit_file, "rc", None)]}
        results[name] = result
        record = {"case": name, "corner": stack.corner, "command": command, "version": fern_version(),
                  "commit": fern_commit(), "finished": finished_at, "sigma_si": case.sigma_si,
                  "h_si_um": round(case.h_si * 1e6, 9), "source": overridden or case.source,
                  "windowed": bool(windows), "wef": wef, "level": level,
                  "outside_checked_range": outside[name],
                  "substrate_loss": loss_summary(sorted(losses[name],
                                                        key=lambda row: (row["width_um"], row["freq_ghz"]))),
                  "capacitance": capacitance_record(extractions[name]),
                  "transient": [transient_record(item) for item in result["transients"]],
                  "paths": [path_record(item) for item in result["paths"]],
                  "files": [item[0] for item in result["files"]]
                           + [path.name for design in designs.get(name, []) for path in (design.verilog, design.spef)]}
        folder = run.folder / name
        write_case_report(folder / "report.md", stack, result, record, misses.get(name),
                          {key[1:]: reason for key, reason in path_left_out.items() if key[0] == name})
        write_record(folder, record)

    carried, dropped = run.carry(set(cases))
    for reason in dropped:
        log.say(f"not kept from the earlier results: {reason}")
    latest = (f"The latest run, `{command}`, wrote {', '.join(cases)} in {log.elapsed():.1f} s; "
              f"its log is fern.log.")
    if carried:
        latest += f" {', '.join(carried)} {'was' if len(carried) == 1 else 'were'} kept from earlier runs."
    if (run.folder / "paths.md").is_file():
        latest += " Its cell paths, RLC against the RC limit, are in [paths.md](paths.md) with the histogram paths.png."
    write_index(run.folder / "report.md", stack.corner, read_records(run.folder), latest)

    netlists = sum(len(result["files"]) for result in results.values())
    log.say(f"fern run: {len(cases)} case{'s' if len(cases) > 1 else ''}, {netlists} netlists, "
            f"{log.elapsed():.1f} s in all")
    for name, result in results.items():
        windowed = "full, windowed and RC limit" if result["windows"] else "full and RC limit"
        harnesses = len(result["designs"])
        spef = f"{harnesses} harnesses with SPEF, " if harnesses else ""
        log.say(f"  {run.link / name}/: {len(result['files'])} netlists ({windowed}), {spef}report.md, {RECORD}")
        designs = [path.name for design in result["designs"] for path in (design.verilog, design.spef)]
        for file_name in [item[0] for item in result["files"]] + designs + ["report.md", RECORD]:
            log.say(f"    {run.link / name / file_name}", quiet=True)
    if carried:
        log.say(f"  kept from earlier runs: {', '.join(carried)}")
    if (run.folder / "paths.md").is_file():
        log.say(f"  {run.link / 'paths.md'} and paths.png")
    log.say(f"  {run.link / 'report.md'}")
    log.say(f"  {run.link / 'fern.log'}")
    run.publish()
    return 0


if __name__ == "__main__":
    sys.exit(main())
