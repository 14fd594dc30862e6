import subprocess
from functools import cache
from importlib import metadata
from pathlib import Path

PACKAGE = Path(__file__).resolve().parent


def commit_of(root=".") -> str:
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown (not a git checkout)"
    return head + (" with local changes" if dirty else "")


@cache
def fern_commit() -> str:
    """Commit of the checkout that holds the running package, also when it is
    installed into a virtual environment inside that checkout."""
    return commit_of(PACKAGE)


def fern_version() -> str:
    try:
        return metadata.version("fern")
    except metadata.PackageNotFoundError:
        return "unknown (not installed)"


@cache
def project_root() -> Path | None:
    """Checkout that holds the running package: the folder above fern/ in a
    source tree, or the checkout whose .venv the package is installed in."""
    candidates = [PACKAGE.parent]
    candidates += [folder.parent for folder in PACKAGE.parents if folder.name == ".venv"][:1]
    for root in candidates:
        if (root / "signoff" / "pending").is_file() and (root / "tests" / "cases" / "cases.toml").is_file():
            return root
    return None


def project_file(relative: str) -> Path:
    """A file of the project, found from the package wherever FERN runs, or
    relative to the working folder outside a checkout."""
    root = project_root()
    return root / relative if root is not None else Path(relative)


CASES_FILE = project_file("tests/cases/cases.toml")
PENDING_FILE = project_file("signoff/pending")
