import fnmatch
import re
import sys
import tomllib
from pathlib import Path

# spec rows that are accuracy gates: they fail CI when missed and may never be pending
ACCURACY = ("writer_z", "neumann", "image_l", "table_offgrid", "window_z_*", "window_tran_*",
            "path_window", "path_window_total", "sta_nets", "sta_paths")
ROW = re.compile(r"^(\S+)\s{2,}(\S.*)$")


class PendingError(Exception):
    pass


def read_rows(path) -> list[tuple[str, str]]:
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path}: no pending list")
    rows = []
    for number, text in enumerate(path.read_text().splitlines(), start=1):
        if not text.strip():
            continue
        match = ROW.match(text)
        if not match:
            raise PendingError(f"{path}, line {number}: not a 'KEY  reason' row: {text.strip()!r}")
        rows.append((match.group(1), match.group(2)))
    return rows


def window_misses(path="signoff/pending") -> dict[str, str]:
    """Cases whose windowed model misses and is not written, with the reason."""
    prefix = "miss:window_z_"
    return {key[len(prefix):]: reason for key, reason in read_rows(path) if key.startswith(prefix)}


def path_misses(path="signoff/pending") -> dict[tuple[str, str, str], str]:
    """Paths (case, line, path kind) whose windowed model misses, keyed
    miss:path:CASE/LINE/KIND, with the measured error as the reason."""
    prefix = "miss:path:"
    found = {}
    for key, reason in read_rows(path):
        if not key.startswith(prefix):
            continue
        parts = key[len(prefix):].split("/")
        if len(parts) != 3 or not all(parts):
            raise PendingError(f"{path}: row {key} must name a path as miss:path:CASE/LINE/KIND")
        found[tuple(parts)] = reason
    return found


STA_ROWS = {"net": "miss:sta_net:", "path": "miss:sta_path:"}
STA_FIGURES = {"net": ("net_delay", "net_slew"), "path": ("span_delay",)}


def sta_misses(path="signoff/pending") -> dict[str, dict[str, dict[str, dict[str, str]]]]:
    """Figures of nets and spans that miss OpenSTA against ngspice and stand
    on the exclusion list, keyed miss:sta_net:CASE/LINE/KIND/CORNER/FIGURE
    and miss:sta_path:CASE/LINE/KIND/CORNER/span_delay, by scope, corner,
    path and figure."""
    found = {scope: {} for scope in STA_ROWS}
    for key, reason in read_rows(path):
        for scope, prefix in STA_ROWS.items():
            if not key.startswith(prefix):
                continue
            parts = key[len(prefix):].split("/")
            if len(parts) != 5 or not all(parts) or parts[4] not in STA_FIGURES[scope]:
                raise PendingError(f"{path}: row {key} must name a path, corner and figure as "
                                   f"{prefix}CASE/LINE/KIND/CORNER/FIGURE, the figure one of "
                                   f"{', '.join(STA_FIGURES[scope])}")
            found[scope].setdefault(parts[3], {}).setdefault("/".join(parts[:3]), {})[parts[4]] = reason
    return found


def spec_rows(config) -> list[str]:
    config = Path(config)
    if not config.is_file():
        raise PendingError(f"{config}: no signoff configuration")
    try:
        data = tomllib.loads(config.read_text())
    except tomllib.TOMLDecodeError as error:
        raise PendingError(f"{config}: {error}") from error
    return [row["name"] for row in data.get("spec", [])]


def accuracy_rows(names) -> list[str]:
    chosen = [name for name in names if any(fnmatch.fnmatchcase(name, pattern) for pattern in ACCURACY)]
    fixed = [pattern for pattern in ACCURACY if "*" not in pattern]
    return sorted(set(chosen) | set(fixed))


def accuracy_keys(rows, design: str, names) -> list[str]:
    """Pending keys of the design that stand for an accuracy row."""
    gates = accuracy_rows(names)
    found = []
    for key, _ in rows:
        parts = key.split(":")
        if len(parts) < 2 or not fnmatch.fnmatchcase(design, parts[0]):
            continue
        check = parts[1]
        item = parts[2] if len(parts) > 2 else "*"
        if not fnmatch.fnmatchcase("spec", check):
            continue
        item_row = item.split("/")[0]
        if any(fnmatch.fnmatchcase(gate, item_row) for gate in gates):
            found.append(key)
    return found


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    pending = argv[0] if argv else "signoff/pending"
    config = argv[1] if len(argv) > 1 else "signoff/fern.toml"
    try:
        rows = read_rows(pending)
        keys = accuracy_keys(rows, Path(config).stem, spec_rows(config))
    except PendingError as error:
        print(f"pending: {error}", file=sys.stderr)
        return 2
    width = max((len(key) for key, _ in rows), default=0)
    print(f"{pending}: {len(rows)} rows")
    for key, reason in rows:
        print(f"  {key.ljust(width)}  {reason}")
    if keys:
        print(f"pending: accuracy rows stand on the list: {', '.join(keys)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
