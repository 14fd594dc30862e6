import fcntl
import json
import os
import shutil
import struct
import tempfile
import time
from pathlib import Path

RECORD = "case.json"

# folder of the kit's cells that a run with cell paths writes beside its cases
CELLS = "cells"
# OpenSTA's run folder of the timing comparison, rebuilt by every run that has paths
TIMING = "timing"

# keys of a case record that the index of a corner reads
RECORD_KEYS = ("case", "command", "commit", "finished", "sigma_si", "h_si_um", "windowed", "wef", "level", "files")

# struct flock of Linux on 64-bit machines: l_type, l_whence, l_start, l_len, l_pid
FLOCK = "hhqqi4x"


class ResultsError(Exception):
    pass


class RunFolder:
    """Folder of one run beside the results of its corner.

    The results of a corner are a symbolic link (build/run/tt) to the folder of
    the run that made them. A run writes into a new folder, copies in the cases
    it does not redo, and only then moves the link, so a failed or interrupted
    run leaves the earlier results as they were.

    The corner's lock is a POSIX record lock, which belongs to the process that
    took it: worker processes forked later do not hold it, and it ends with the
    main process however that process ends.
    """

    def __init__(self, root, corner: str):
        self.root = Path(root)
        self.corner = corner
        self.link = self.root / corner
        self.folder = None
        self._lock = None

    def __enter__(self):
        try:
            self.root.mkdir(parents=True, exist_ok=True)
            self._lock = open(self.root / f".{self.corner}.lock", "w")
        except OSError as error:
            raise ResultsError(f"cannot write in {self.root} ({error.strerror})") from None
        try:
            fcntl.lockf(self._lock, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except OSError:
            holder = lock_holder(self._lock)
            self._lock.close()
            process = f" (process {holder})" if holder else ""
            raise ResultsError(f"another fern run of corner {self.corner}{process} is writing in {self.root}") from None

        # folders of earlier failed or interrupted runs go first
        current = self.current()
        for folder in self.root.glob(f"{self.corner}.run-*"):
            if current is None or folder.resolve() != current.resolve():
                shutil.rmtree(folder, ignore_errors=True)

        stamp = time.strftime("%Y%m%dT%H%M%SZ", time.gmtime())
        self.folder = Path(tempfile.mkdtemp(prefix=f"{self.corner}.run-{stamp}-", dir=self.root))
        self.folder.chmod(0o755)
        return self

    def __exit__(self, *exc):
        self._lock.close()
        return False

    def current(self) -> Path | None:
        """Folder that holds the published results, if any."""
        if self.link.is_symlink():
            target = self.link.resolve()
            return target if target.is_dir() else None
        if self.link.is_dir():
            return self.link
        return None

    def carry(self, redone) -> tuple[list[str], list[str]]:
        """Copy every earlier case that this run does not redo into its folder,
        and say why any other folder of the earlier results was left behind."""
        current = self.current()
        carried, dropped = [], []
        if current is None:
            return carried, dropped
        for folder in sorted(path for path in current.iterdir() if path.is_dir()):
            if folder.name in redone or folder.name in (CELLS, TIMING):
                continue
            try:
                read_record(folder)
            except ResultsError as error:
                dropped.append(str(error))
                continue
            shutil.copytree(folder, self.folder / folder.name)
            self._repoint(self.folder / folder.name / "report.md", current)
            carried.append(folder.name)
        return carried, dropped

    def _repoint(self, report, earlier) -> None:
        """Name the carried copies of the raw files in a carried report, in
        place of the earlier run folder, which publish() removes."""
        if not (report.is_file() and earlier.name.startswith(f"{self.corner}.run-")):
            return
        text = report.read_text()
        report.write_text(text.replace(f"{earlier.name}/", f"{self.folder.name}/"))

    def publish(self) -> None:
        previous = self.current()
        temporary = self.root / f".{self.corner}.link-{os.getpid()}"
        temporary.unlink(missing_ok=True)
        os.symlink(self.folder.name, temporary)

        # results of a FERN that wrote a plain folder are moved aside once
        if self.link.exists() and not self.link.is_symlink():
            previous = self.root / f"{self.corner}.run-earlier-{os.getpid()}"
            os.rename(self.link, previous)
        os.replace(temporary, self.link)
        if previous is not None and previous.resolve() != self.folder.resolve():
            shutil.rmtree(previous, ignore_errors=True)


def lock_holder(handle) -> int | None:
    """Process that holds a write lock on the whole file, if any."""
    query = struct.pack(FLOCK, fcntl.F_WRLCK, os.SEEK_SET, 0, 0, 0)
    try:
        kind, _, _, _, pid = struct.unpack(FLOCK, fcntl.fcntl(handle, fcntl.F_GETLK, query))
    except OSError:
        return None
    return pid if kind != fcntl.F_UNLCK and pid > 0 else None


def write_record(folder, record: dict) -> None:
    (Path(folder) / RECORD).write_text(json.dumps(record, indent=1) + "\n")


def read_record(folder) -> dict:
    path = Path(folder) / RECORD
    try:
        record = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise ResultsError(f"{path}: not a FERN case record ({error})") from None
    if not isinstance(record, dict) or record.get("case") != path.parent.name:
        raise ResultsError(f"{path}: not the record of case {path.parent.name}")
    missing = [key for key in RECORD_KEYS if key not in record]
    if missing:
        raise ResultsError(f"{path}: a record of an earlier FERN, without {', '.join(missing)}")
    return record


def read_records(folder) -> list[dict]:
    return [read_record(path.parent) for path in sorted(Path(folder).glob(f"*/{RECORD}"))]
