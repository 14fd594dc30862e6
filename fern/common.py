import ctypes
import os
import signal
import sys
from dataclasses import replace
from functools import cache
from pathlib import Path

from fern.provenance import CASES_FILE

AC_FREQUENCIES = (1e9, 2e9, 5e9, 10e9, 20e9)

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


@cache
def _libc():
    return ctypes.CDLL(None, use_errno=True)


def end_with_parent(parent: int) -> None:
    """Have Linux kill this process when its parent ends, and end now if the
    parent is already gone."""
    if _libc().prctl(PR_SET_PDEATHSIG, signal.SIGKILL, 0, 0, 0) != 0:
        raise OSError(ctypes.get_errno(), "prctl(PR_SET_PDEATHSIG) failed")
    if os.getppid() != parent:
        os._exit(1)


def tool_start():
    """preexec_fn of every ngspice, Magic and OpenSTA process that FERN starts."""
    # A parent-death signal ends a tool with the worker or main process that
    # started it, also when that process is killed outright, which no group
    # kill by the main process could answer. Linux sends it when the starting
    # thread ends, so a tool must be started by the thread that waits for it.
    parent = os.getpid()
    _libc()
    return lambda: end_with_parent(parent)
