import multiprocessing
import os
import signal
import sys
import threading
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from contextlib import contextmanager

from fern.common import AC_FREQUENCIES, committed_case, end_with_parent, error_text

INTERRUPTED = 130
TERMINATED = 143


class JobError(Exception):
    pass


class Terminated(BaseException):
    """SIGTERM, answered as ^C is."""


def stopped(stop) -> tuple[str, int]:
    return ("terminated", TERMINATED) if isinstance(stop, Terminated) else ("interrupted", INTERRUPTED)


def known_errors():
    from fern.geometry import GeometryError
    from fern.mesh import MeshError
    from fern.parasitics.capacitance import CapacitanceError
    from fern.peec import PassivityError
    from fern.pending import PendingError
    from fern.results import ResultsError
    from fern.tech import TechError
    from fern.timing.liberty import LibertyError
    from fern.timing.compare import TimingError
    from fern.timing.sta import StaError

    return (CapacitanceError, GeometryError, LibertyError, MeshError, PassivityError, PendingError, ResultsError,
            StaError, TechError, TimingError, JobError, OSError)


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
                          level=level, progress=progress)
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
    end_with_parent(parent)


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


def path_timing(folder, stack, cases, designs, paths, corner, cells, log) -> str | None:
    """timing.md of the run: OpenSTA on the written SPEF of every path run
    against the path's ngspice RC-limit run. None where no SPEF of a run
    path was written."""
    from fern.parasitics.spef import design_name
    from fern.provenance import fern_commit, fern_version
    from fern.report import timing_sections
    from fern.results import TIMING
    from fern.timing.arrivals import time_paths, timed_run
    from fern.timing.compare import BOUND_PCT, NET_FIGURES, SPAN_FIGURES, arc_errors, compare, slews, unjudged_kinds

    timed = []
    for name, runs in paths.items():
        written = {design.design for design in designs.get(name, [])}
        for result in runs:
            if design_name(cases[name], result.kind) in written:
                timed.append((result, timed_run(result, cases[name], folder / name, corner)))
    if not timed:
        return None
    version, timings = time_paths([path for _, path in timed], stack.corner, folder / TIMING)
    compared, slew_table, rlc = [], {}, {}
    for result, path in timed:
        compared += compare(result, timings[path.name], path)
        slew_table[path.name] = slews(result, timings[path.name], path)
        if "window" in result.figures:
            rlc[path.name] = {edge: (result.value("rc", edge, "net_delay"), result.value("window", edge, "net_delay"))
                              for edge in ("rise", "fall")}
    hd = "extracted" if cells.netlists == "extracted" else "plain"
    errors = arc_errors(stack.corner, {"gpiov2": cells.netlists, "clkbuf_8": hd, "inv_4": hd, "buf_16": hd,
                                       "dfxtp_1": hd})
    missing = sorted({f"{item.path} ({item.edge} {item.figure} {item.error_pct:+.2f} %)" for item in compared
                      if item.figure in NET_FIGURES + SPAN_FIGURES and abs(item.error_pct) > BOUND_PCT})
    paths_word = "path" if len(timed) == 1 else "paths"
    log.stamped(f"OpenSTA {version} timed {len(timed)} {paths_word} against their RC-limit runs, "
                f"{len(missing)} nets or spans past {BOUND_PCT:g} %")
    lines = [f"# FERN timing, corner {stack.corner}", "",
             f"Made by FERN {fern_version()} at commit {fern_commit()}. OpenSTA {version} read the corner's hd and "
             "gpiov2 Liberty, each written harness and its SPEF, and timed every path of this run's cases whose "
             "SPEF was written, with each path's source ramp and output load as in its ngspice run. The cell-arc "
             "errors come from the kit-cell study (reports/cell_arcs.md) on the netlists that the paths simulate.",
             ""]
    if missing:
        lines += [f"These nets and spans miss {BOUND_PCT:g} % here: {'; '.join(missing)}.", ""]
    lines += timing_sections(stack.corner, compared, slew_table, errors, {}, unjudged_kinds(errors), rlc)
    return "\n".join(lines)


def run_corner(args, names, command):
    """One corner of fern run, of the cases named, into a run folder that
    becomes the corner's results only when every case has been written."""
    from fern.pending import STA_ROWS, path_misses, sta_misses, window_misses
    from fern.results import RunFolder
    from fern.tech import load_stack

    # everything is checked before anything is written
    stack = load_stack(args.corner)
    misses = window_misses(args.pending)
    path_left_out = path_misses(args.pending)
    sta_left = {}
    for scope, prefix in STA_ROWS.items():
        for path, figures in sta_misses(args.pending)[scope].get(args.corner, {}).items():
            name, line, kind = path.split("/")
            sta_left.setdefault((name, kind), []).extend(f"{prefix}{path}/{args.corner}/{figure}"
                                                         for figure in figures)
    cases = {name: committed_case(name, args.table, args.sigma_si, args.h_si) for name in names}

    with RunFolder(args.out, args.corner) as run:
        log = RunLog(run.folder / "fern.log")
        try:
            status = _run(args, run, log, stack, cases, misses, path_left_out, sta_left, command)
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


def write_paths(folder, stack, command, order, carried=()) -> bool:
    """paths.md and paths.png from the path records of every case in the run
    folder, carried cases included, in the order of the case table. False
    when no path has both the RC limit and the windowed model."""
    from fern.paths.cellpath import corner_values
    from fern.paths.pathreport import corner_sentence, histogram_png, markdown, rows_from_records
    from fern.provenance import fern_commit, fern_version
    from fern.results import read_records

    rank = {name: index for index, name in enumerate(order)}
    records = sorted(read_records(folder), key=lambda record: (rank.get(record["case"], len(rank)), record["case"]))
    try:
        rows = rows_from_records(records)
    except ValueError as error:
        raise JobError(f"{folder}: {error}") from None
    if not rows:
        return False
    shown = [record for record in records if any(row.case == record["case"] for row in rows)]
    sources = list(dict.fromkeys(record["path_cells"] for record in shown if record.get("path_cells")))
    earlier = [record["case"] for record in shown if record["case"] in carried]
    corner = stack.corner
    lines = [f"# FERN cell paths, corner {corner}", "",
             f"Made by `{command}` (FERN {fern_version()}, commit {fern_commit()}) from the path records of every "
             f"case in this folder. Cells: {' and '.join(sources) or 'not recorded'}."]
    if earlier:
        lines[-1] += (f" The paths of {', '.join(earlier)} were run by earlier runs, which their reports and "
                      "case.json name.")
    lines += ["", corner_sentence(stack, corner_values(corner))]
    histogram_png(rows, folder / "paths.png", f"RLC against RC limit, corner {corner}")
    (folder / "paths.md").write_text("\n".join(lines + [""] + markdown(rows, "paths.png")) + "\n")
    return True


def _run(args, run, log, stack, cases, misses, path_left_out, sta_left, command):
    from fern.geometry import load_cases
    from fern.netlist import (FORMS, check_written_windowed, rc_model, subckt_name, write_full, write_rc,
                              write_windowed)
    from fern.imagecheck import loss_summary
    from fern.parasitics.capacitance import extract as extract_capacitance
    from fern.parasitics.spef import PATH_KINDS, write_design
    from fern.timing.sta import check
    from fern.provenance import fern_commit, fern_version
    from fern.ranges import describe, outside_checked
    from fern.report import write_case_report, write_index
    from fern.results import CELLS, RECORD, read_records, write_record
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

    # RC limit, and the harness and SPEF of every path kind for OpenSTA but those the exclusion list withholds
    limits, designs, withheld = {}, {}, {}
    for name, case in cases.items():
        full = done[name, AC_FREQUENCIES[0]]["full"][0]
        limit = rc_model(case, stack, full.segments, full.capacitance)
        file_name = f"{subckt_name(limit, 'rc')}.sp"
        limits[name] = (limit, write_rc(limit, run.folder / name / file_name), file_name)
        if any(line.kind == "signal" for line in case.lines):
            withheld[name] = {kind: keys for kind in PATH_KINDS
                              if (keys := sta_left.get((name, kind), []))}
            designs[name] = [write_design(case, limit, kind, run.folder / name) for kind in PATH_KINDS
                             if kind not in withheld[name]]
            for kind, keys in withheld[name].items():
                log.say(f"{name}: no harness or SPEF of {kind}, withheld by {', '.join(keys)}")
    readings = {}
    for name, harnesses in designs.items():
        if not harnesses:
            continue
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

    corner = corner_values(stack.corner)
    cells = None
    if args.paths:
        if args.cells == "extracted":
            from fern.paths.extraction import extract_kit_cells

            extract_kit_cells(progress=log.stamped)
        cells = kit_cells(run.folder / CELLS, stack.corner, corner.temp, DEFAULT_SUBSTITUTE, netlists=args.cells)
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

    timing_text = path_timing(run.folder, stack, cases, designs, paths, corner, cells, log) if path_jobs else None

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
                  "withheld": withheld.get(name, {}),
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
                  "paths_asked": list(args.paths), "path_cells": cells.source if cells else None,
                  "path_netlists": cells.netlists if cells else None,
                  "paths": [path_record(item) for item in result["paths"]],
                  "files": [item[0] for item in result["files"]]
                           + [path.name for design in designs.get(name, []) for path in (design.verilog, design.spef)]}
        folder = run.folder / name
        write_case_report(folder / "report.md", stack, result, record, misses.get(name),
                          {key[1:]: reason for key, reason in path_left_out.items() if key[0] == name},
                          record["paths_asked"])
        write_record(folder, record)

    carried, dropped = run.carry(set(cases))
    for reason in dropped:
        log.say(f"not kept from the earlier results: {reason}")
    latest = (f"The latest run, `{command}`, wrote {', '.join(cases)} in {log.elapsed():.1f} s; "
              f"its log is fern.log.")
    if carried:
        latest += f" {', '.join(carried)} {'was' if len(carried) == 1 else 'were'} kept from earlier runs."
    if write_paths(run.folder, stack, command, list(load_cases(args.table)), carried):
        latest += (" The cell paths of every case here, RLC against the RC limit, are in [paths.md](paths.md) with "
                   "the histogram paths.png.")
    if timing_text:
        (run.folder / "timing.md").write_text(timing_text)
        latest += (" OpenSTA against the ngspice RC limit on the paths of this run, with the worst net and path, "
                   "is in [timing.md](timing.md).")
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
    if timing_text:
        log.say(f"  {run.link / 'timing.md'}")
    log.say(f"  {run.link / 'report.md'}")
    log.say(f"  {run.link / 'fern.log'}")
    run.publish()
    return 0


