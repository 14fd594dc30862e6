import hashlib
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
from spicelib import RawRead

from fern.common import tool_start

# ngspice keeps going after many faults (a dropped element line, an aborted
# analysis, a singular inductance system) and still exits with 0, so its
# output is searched for these words.
FAILURE = re.compile(r"error|abort|interrupted|ignored|not positive definite", re.IGNORECASE)

# the option listing prints this heading, which is not a fault; the kit's
# res_generic cards carry tref, which ngspice-45 ignores (pending row
# miss:r_dc_ngspice_tref)
BENIGN = re.compile(r"truncation error|^unrecognized parameter \(tref\) - ignored$", re.IGNORECASE)


class NgspiceError(RuntimeError):
    pass


class _Values(dict):
    def __init__(self, values, template):
        super().__init__(values)
        self.template = template

    def __missing__(self, key):
        raise KeyError(f"deck template {self.template} needs placeholder {{{key}}}, which was not given")


def sets_klu(deck_text: str) -> bool:
    """True when a netlist card outside the control block selects the KLU solver."""
    control = False
    for line in deck_text.splitlines():
        card = line.strip().lower()
        if card.startswith(".control"):
            control = True
        elif card.startswith(".endc"):
            control = False
        elif not control and re.match(r"\.options?\s", card) and "klu" in card.split(";")[0].split()[1:]:
            return True
    return False


def fill(template_path, **values) -> str:
    template = Path(template_path)
    text = template.read_text()
    return text.format_map(_Values(values, template))


# .include FILE and .lib FILE SECTION, quoted or not; a .lib card of one word opens a section
INCLUDED = re.compile(r'^([ \t]*\.(?:include|inc)[ \t]+|[ \t]*\.lib[ \t]+(?=\S+[ \t]+\S))("[^"]+"|\S+)',
                      re.IGNORECASE | re.MULTILINE)
_TEXTS = {}


def _digest(text, folder, chain=()) -> str:
    """Digest of a netlist text with the path of every file it includes
    replaced by that file's own digest, so that neither the folder of a run
    nor a file's name but only what ngspice reads goes into it."""
    def content(match):
        name = match.group(2).strip('"')
        path = Path(name) if Path(name).is_absolute() else Path(folder) / name
        try:
            stat = path.stat()
            key = (str(path.resolve()), stat.st_size, stat.st_mtime_ns)
            if key[0] in chain:
                raise NgspiceError(f"{path} includes itself")
            if key not in _TEXTS:
                _TEXTS[key] = path.read_text(errors="replace")
        except OSError as error:
            raise NgspiceError(f"{path}, which a deck includes, cannot be read ({error.strerror})") from None
        return f"{match.group(1)}{_digest(_TEXTS[key], path.parent, chain + (key[0],))}"

    # comment cards change nothing that ngspice does, and carry the commit and run folder
    cards = "\n".join(line for line in text.splitlines() if not line.lstrip().startswith("*"))
    return hashlib.sha256(INCLUDED.sub(content, cards).encode()).hexdigest()


def memo_key(deck_text, run_dir, program) -> str:
    """Digest of a deck and of every file that it includes, at any depth,
    and of the ngspice program and the start-up file of the run folder."""
    stat = Path(program).stat()
    start_up = Path(run_dir) / ".spiceinit"
    start_text = start_up.read_text() if start_up.is_file() else ""
    text = f"{program} {stat.st_size} {stat.st_mtime_ns}\n{start_text}\n{_digest(deck_text, run_dir)}"
    return hashlib.sha256(text.encode()).hexdigest()


def run(deck_text: str, run_dir, name: str = "run", timeout: int = 600, memo=None) -> Path:
    """Run the deck in batch mode and return <name>.raw, which the deck must write.
    With memo, a folder, a run of the same deck text and included files
    is taken from there, and a new run is kept there."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    deck = run_dir / f"{name}.sp"
    log = run_dir / f"{name}.log"
    raw = run_dir / f"{name}.raw"
    deck.write_text(deck_text)
    raw.unlink(missing_ok=True)

    # HOME points at the run folder so that no user .spiceinit is read
    environment = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(run_dir.resolve()))
    program = shutil.which("ngspice", path=environment.get("PATH", ""))
    if program is None:
        raise NgspiceError(f"ngspice is not on PATH, run folder {run_dir}")
    kept = None
    if memo is not None:
        kept = Path(memo) / f"{memo_key(deck_text, run_dir, program)}.raw"
        if kept.is_file():
            shutil.copyfile(kept, raw)
            log.write_text(f"fern: the raw file is that of an earlier run of the same deck and files, {kept}\n")
            return raw

    try:
        result = subprocess.run([program, "-b", deck.name], cwd=run_dir, env=environment,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, errors="replace", timeout=timeout, preexec_fn=tool_start())
    except subprocess.TimeoutExpired as timeout_error:
        output = timeout_error.stdout or ""
        if isinstance(output, bytes):
            output = output.decode(errors="replace")
        log.write_text(output)
        raise NgspiceError(f"ngspice timed out after {timeout} s, run folder {run_dir}") from None
    log.write_text(result.stdout)

    faults = [line.strip() for line in result.stdout.splitlines()
              if FAILURE.search(line) and not BENIGN.search(line.strip())]
    if result.returncode != 0:
        said = f": {faults[0]}" if faults else ""
        raise NgspiceError(f"ngspice exited with {result.returncode}, run folder {run_dir}, "
                           f"see {log.name}{said}")
    if faults:
        raise NgspiceError(f"ngspice reported '{faults[0]}', run folder {run_dir}, see {log.name}")
    if not raw.is_file():
        raise NgspiceError(f"ngspice wrote no {raw.name}, run folder {run_dir}, see {log.name}")
    if kept is not None:
        kept.parent.mkdir(parents=True, exist_ok=True)
        partial = kept.with_name(f".{kept.name}.{os.getpid()}")
        shutil.copyfile(raw, partial)
        os.replace(partial, kept)
    return raw


def read_raw(path) -> RawRead:
    path = Path(path)
    if not path.is_file():
        raise NgspiceError(f"raw file {path} does not exist")
    try:
        return RawRead(str(path), verbose=False)
    except Exception as error:
        raise NgspiceError(f"raw file {path} cannot be read: {error}") from error


def _plot(raw: RawRead, trace: str):
    holding = [plot for plot in raw.plots
               if trace.lower() in (name.lower() for name in plot.get_trace_names())]
    if len(holding) != 1:
        found = "no plot" if not holding else f"{len(holding)} plots"
        raise NgspiceError(f"raw file {raw.get_raw_property('Filename')} has {found} "
                           f"with trace {trace}")
    return holding[0]


def frequency(raw: RawRead, node: str | None = None) -> np.ndarray:
    """Frequency axis of the plot that holds node, or of the only plot."""
    if node is None:
        if len(raw.plots) != 1:
            raise NgspiceError(f"raw file {raw.get_raw_property('Filename')} has "
                               f"{len(raw.plots)} plots, name the node")
        plot = raw.plots[0]
    else:
        plot = _plot(raw, f"v({node})")
    if "frequency" not in (name.lower() for name in plot.get_trace_names()):
        raise NgspiceError(f"raw file {raw.get_raw_property('Filename')} has no frequency axis")
    return np.real(np.asarray(plot.get_trace("frequency").get_wave()))


def ac_voltage(raw: RawRead, node: str) -> np.ndarray:
    name = f"v({node})"
    plot = _plot(raw, name)
    trace = next(trace for trace in plot.get_trace_names() if trace.lower() == name.lower())
    return np.asarray(plot.get_trace(trace).get_wave(), dtype=complex)
