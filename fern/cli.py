import argparse
import math
import signal
import sys
from contextlib import contextmanager, redirect_stdout
from pathlib import Path

from fern import runner
from fern.common import single_thread_blas
from fern.provenance import CASES_FILE, PENDING_FILE
from fern.runner import Terminated, known_errors, stopped

LENGTH_UNITS = {"um": 1e-6, "mm": 1e-3}
CORNER_NAMES = ("tt", "ss", "ff")


# command line values

class UsageError(Exception):
    pass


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


def corner_names(text):
    """Comma-separated corners, or nothing."""
    if not text:
        return ()
    corners = text.split(",")
    for corner in corners:
        if corner not in CORNER_NAMES:
            raise argparse.ArgumentTypeError(f"corner {corner!r} is not known, the corners are "
                                             f"{', '.join(CORNER_NAMES)}")
    if len(set(corners)) != len(corners):
        raise argparse.ArgumentTypeError(f"corners {text!r} name one corner twice")
    return tuple(corners)


class Version(argparse.Action):
    def __init__(self, option_strings, dest, **kwargs):
        super().__init__(option_strings, dest, nargs=0, default=argparse.SUPPRESS,
                         help="print FERN's version and commit, then exit")

    def __call__(self, parser, namespace, values, option_string=None):
        from fern.provenance import fern_commit, fern_version

        print(f"fern {fern_version()}, commit {fern_commit()}")
        parser.exit()


def add_run_options(parser):
    parser.add_argument("cases", nargs="*", metavar="case",
                        help="case names from the case table (default: every case)")
    parser.add_argument("--corner", default="tt", choices=CORNER_NAMES,
                        help="corner of the stack: resistor setting and temperature (default: tt)")
    parser.add_argument("--cases", dest="table", type=Path, default=CASES_FILE, metavar="TABLE",
                        help=f"case table; each case's GDS lies beside it (default: {CASES_FILE})")
    parser.add_argument("--pending", type=Path, default=PENDING_FILE, metavar="LIST",
                        help="pending list; a case it names as miss:window_z_CASE gets no windowed model, and "
                             "a case and path kind with a line on its miss:sta_net or miss:sta_path rows of the "
                             f"corner no harness and SPEF (default: {PENDING_FILE})")
    parser.add_argument("--out", type=folder, default=Path("build/run"),
                        help="folder that holds the results of each corner (default: build/run in the "
                             "working folder)")
    parser.add_argument("--jobs", type=worker_count, default=None, metavar="N",
                        help="worker processes, one case and frequency each (default: one per core that "
                             "this process may run on)")
    parser.add_argument("--paths", type=path_kinds, default=PATH_KIND_NAMES, metavar="KINDS",
                        help="cell path kinds run through every signal line, comma-separated, or none "
                             f"(default: {','.join(PATH_KIND_NAMES)})")
    parser.add_argument("--cells", choices=("extracted", "plain"), default="extracted",
                        help="netlists of the path cells: extracted from the kit's layout with Magic, once per kit "
                             "into build/kit_cells, or the kit's plain SPICE netlists (default: extracted)")
    parser.add_argument("--sigma-si", type=conductivity, default=None, metavar="S_PER_M",
                        help="substrate conductivity in S/m for every case run, in place of the table's")
    parser.add_argument("--h-si", type=thickness, default=None, metavar="LENGTH",
                        help="substrate thickness for every case run, in um as in the case table "
                             "(300, 300um or 0.3mm), in place of the table's")
    parser.add_argument("--wef", type=extension_factor, default=None, metavar="X",
                        help="window extension factor, above 0 (default: 0.5)")
    parser.add_argument("--level", type=shielding_level, default=None, metavar="K",
                        help="conductor shielding level of the groups, 1 or more (default: 2)")
    parser.add_argument("--debug", action="store_true", help="print the traceback of an error")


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
    add_run_options(run)

    corners = commands.add_parser(
        "corners", help="write the index of every corner's results",
        description="Write OUT/report.md, the index of the results of corners tt, ss and ff, with the run folder, "
                    "commit and finish time of each corner's latest run. The arguments after -- are those that "
                    "the main job (scripts/main) gives fern run at every corner, and their --out gives OUT. "
                    "The main job runs every corner, so --corner is refused among them.")
    corners.add_argument("arguments", nargs="*", metavar="argument",
                         help="arguments of fern run after --, without --corner")
    corners.add_argument("--failed", type=corner_names, default=(), metavar="CORNERS",
                         help="corners whose run failed in this call of the main job, comma-separated")
    corners.add_argument("--check", action="store_true",
                         help="only check the arguments of fern run and print OUT, writing nothing")
    corners.add_argument("--debug", action="store_true", help="print the traceback of an error")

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


def main(argv=None):
    single_thread_blas()
    argv = sys.argv[1:] if argv is None else list(argv)
    args = None
    try:
        args = build_parser().parse_args(argv)
        with answering_terminate():
            if args.command == "cases":
                return command_cases(args)
            if args.command == "corners":
                return command_corners(args)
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


def command_corners(args):
    from fern.report import write_corner_index

    run = Parser(prog="fern run")
    add_run_options(run)

    # the main job reads OUT from stdout, so a help text asked for goes to stderr; argparse leaves
    # the default out of a namespace that holds corner already, so a --corner given shows
    with redirect_stdout(sys.stderr):
        given = run.parse_args(args.arguments, namespace=argparse.Namespace(corner=None))
    if given.corner is not None:
        raise UsageError(f"scripts/main: --corner {given.corner} is not allowed, the main job runs tt, ss and ff "
                         f"in turn, and fern run --corner {given.corner} runs one corner")
    if args.check:
        chosen_cases(given)
        print(given.out)
        return 0

    index = write_corner_index(given.out, args.failed)
    print(f"corner index: {index}")
    return 0


def command_run(args, argv):
    return runner.run_corner(args, chosen_cases(args), "fern " + " ".join(argv))


if __name__ == "__main__":
    sys.exit(main())
