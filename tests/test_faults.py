import subprocess
import tomllib
from pathlib import Path

import pytest

from fern.pending import read_rows

ROOT = Path(__file__).parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_there_are_patches():
    assert PATCHES


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_says_what_it_is_and_applies(patch):
    assert patch.read_text().startswith("Deliberate test bug")
    check = subprocess.run(["git", "apply", "--check", str(patch)], cwd=ROOT, capture_output=True, text=True)
    assert check.returncode == 0, check.stderr


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_is_a_fault_entry_or_a_listed_miss(patch):
    config = tomllib.loads((ROOT / "signoff" / "fern.toml").read_text())
    entries = {Path(fault["patch"]).name for fault in config.get("fault", [])}
    misses = {key for key, _ in read_rows(ROOT / "signoff" / "pending") if key.startswith("miss:")}
    assert patch.name in entries or f"miss:fault_{patch.stem}" in misses
