import os
import subprocess
import sys
from pathlib import Path

import pytest

from fern.cli import main
from fern.results import RECORD_KEYS, write_record

ROOT = Path(__file__).resolve().parents[1]


def published(out, corner, commit="abc1234", finished="2026-01-02 03:04 UTC"):
    """Results of one corner as fern run leaves them: a link to a run folder
    with the records of two cases, the older carried from an earlier run."""
    name = f"{corner}.run-20260102T030400Z-abc123"
    for case, when in (("pair", "2026-01-01 00:00 UTC"), ("single", finished)):
        folder = out / name / case
        folder.mkdir(parents=True)
        write_record(folder, {key: None for key in RECORD_KEYS}
                     | {"case": case, "commit": commit if when == finished else "0123abc", "finished": when,
                        "files": []})
    (out / name / "report.md").write_text(f"# FERN results, corner {corner}\n")
    os.symlink(name, out / corner)
    return out / name


def index_rows(out):
    lines = (out / "report.md").read_text().splitlines()
    return {line.split(" | ")[0].lstrip("| "): [cell.strip() for cell in line.strip("|").split(" | ")]
            for line in lines if line.startswith("| ") and not line.startswith("| corner ")}


def test_index_lists_every_corner(tmp_path, capsys):
    for corner, commit in (("tt", "aaa1111"), ("ss", "bbb2222"), ("ff", "ccc3333")):
        published(tmp_path, corner, commit)
    assert main(["corners", "--", "--out", str(tmp_path)]) == 0
    assert capsys.readouterr().out == f"corner index: {tmp_path / 'report.md'}\n"
    rows = index_rows(tmp_path)
    assert list(rows) == ["tt", "ss", "ff"]
    assert rows["ss"] == ["ss", "[ss/report.md](ss/report.md)", "`ss.run-20260102T030400Z-abc123`", "bbb2222",
                          "2026-01-02 03:04 UTC", ""]


def test_index_of_a_corner_without_results(tmp_path):
    published(tmp_path, "tt")
    published(tmp_path, "ff")
    assert main(["corners", "--", "--out", str(tmp_path)]) == 0
    assert index_rows(tmp_path)["ss"] == ["ss", "none yet", "", "", "", ""]


def test_index_marks_a_corner_that_failed(tmp_path):
    published(tmp_path, "tt")
    published(tmp_path, "ss")
    (tmp_path / "ss.log").write_text("fern run: failed\n")
    assert main(["corners", "--failed", "ss,ff", "--", "--out", str(tmp_path)]) == 0
    rows = index_rows(tmp_path)
    assert rows["tt"][-1] == ""
    assert rows["ss"][1:] == ["[ss/report.md](ss/report.md)", "`ss.run-20260102T030400Z-abc123`", "abc1234",
                              "2026-01-02 03:04 UTC", "failed, log [ss.log](ss.log), the earlier results stand"]
    assert rows["ff"][1:] == ["none yet", "", "", "", "failed, no log"]


@pytest.mark.parametrize("text, message", [
    ("{", "not a FERN case record"),
    ('{"case": "pair"}', "a record of an earlier FERN, without command"),
])
def test_garbled_record_fails_in_one_line(tmp_path, capsys, text, message):
    published(tmp_path, "tt")
    record = published(tmp_path, "ss") / "pair" / "case.json"
    record.write_text(text)
    assert main(["corners", "--", "--out", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.err.startswith(f"fern corners: {record}: {message}")
    assert captured.err.count("\n") == 1 and "Traceback" not in captured.err
    assert not (tmp_path / "report.md").exists()


@pytest.mark.parametrize("arguments", [["--corner", "ss"], ["--corner=tt"], ["m4_long", "--corn", "ff"]])
def test_corner_is_refused_in_one_line(tmp_path, capsys, arguments):
    assert main(["corners", "--check", "--", "--out", str(tmp_path), *arguments]) == 2
    error = capsys.readouterr().err
    assert error.startswith("scripts/main: --corner ") and " is not allowed, the main job runs tt, ss and ff" in error
    assert error.count("\n") == 1
    assert sorted(tmp_path.iterdir()) == []


def test_check_prints_the_folder_of_the_results(capsys):
    assert main(["corners", "--check", "--", "m4_long", "--paths", "none", "--jobs", "2"]) == 0
    assert capsys.readouterr().out == "build/run\n"


STAND_IN = """#!{python}
import os
import sys

sys.path.insert(0, {root!r})
from fern.cli import build_parser, main
from fern.results import RECORD_KEYS, RunFolder, write_record

if sys.argv[1] != "run":
    sys.exit(main())
args = build_parser().parse_args(sys.argv[1:])
with open(os.environ["CALLS"], "a") as calls:
    calls.write(" ".join(sys.argv[1:]) + "\\n")
if args.corner == os.environ["FAIL"]:
    print("fern run: the stand-in fails at", args.corner, file=sys.stderr)
    sys.exit(1)
with RunFolder(args.out, args.corner) as run:
    (run.folder / "pair").mkdir()
    write_record(run.folder / "pair", {{key: "" for key in RECORD_KEYS}} | {{"case": "pair", "files": []}})
    run.publish()
"""


def main_job(tmp_path, *arguments, fail="none"):
    stand_in = tmp_path / "fern"
    stand_in.write_text(STAND_IN.format(python=sys.executable, root=str(ROOT)))
    stand_in.chmod(0o755)
    environment = os.environ | {"FERN_COMMAND": str(stand_in), "CALLS": str(tmp_path / "calls"), "FAIL": fail}
    return subprocess.run(["bash", str(ROOT / "scripts" / "main"), *arguments], env=environment,
                          capture_output=True, text=True, timeout=60)


def test_main_job_runs_every_corner_and_names_a_failed_one(tmp_path):
    out = tmp_path / "out"
    ended = main_job(tmp_path, "m4_long", "--out", str(out), "--paths", "none", fail="ss")
    assert ended.returncode == 1
    assert ended.stderr == f"main: corner ss failed, log {out}/ss.log\n"
    assert (tmp_path / "calls").read_text().splitlines() == [
        f"run --corner {corner} m4_long --out {out} --paths none" for corner in ("tt", "ss", "ff")]
    assert (out / "ss.log").read_text() == "fern run: the stand-in fails at ss\n"
    assert (out / "tt").is_symlink() and (out / "ff").is_symlink() and not (out / "ss").exists()
    assert index_rows(out)["ss"][-1] == "failed, log [ss.log](ss.log)"


def test_main_job_refuses_a_corner_before_running_any(tmp_path):
    ended = main_job(tmp_path, "--corner", "ss", "--out", str(tmp_path / "out"))
    assert ended.returncode == 2
    assert ended.stderr.startswith("scripts/main: --corner ss is not allowed") and ended.stderr.count("\n") == 1
    assert not (tmp_path / "calls").exists() and not (tmp_path / "out").exists()
