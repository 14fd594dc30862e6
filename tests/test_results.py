import os

import pytest

from fern.results import RECORD_KEYS, RunFolder, read_records, write_record
from fern.tech import load_stack


def earlier_run(root, name="tt.run-20260101T000000Z-abc123"):
    """Published results of corner tt with one case, pair, and the kit cells
    of its paths."""
    folder = root / name
    (folder / "cells").mkdir(parents=True)
    (folder / "cells" / "cells.spice").write_text("* cells\n")
    (folder / "pair" / "paths").mkdir(parents=True)
    (folder / "pair" / "paths" / "path.raw").write_text("raw\n")
    write_record(folder / "pair", {key: None for key in RECORD_KEYS} | {"case": "pair", "files": []})
    (folder / "pair" / "report.md").write_text(f"- sig0 in_clk rc: raw file {folder}/pair/paths/path.raw\n")
    os.symlink(name, root / "tt")
    return folder


def test_carry_keeps_the_cases_and_leaves_the_cells(tmp_path):
    earlier = earlier_run(tmp_path)
    with RunFolder(tmp_path, "tt") as run:
        assert run.carry({"single"}) == (["pair"], [])
        assert sorted(path.name for path in run.folder.iterdir()) == ["pair"]
        assert [record["case"] for record in read_records(run.folder)] == ["pair"]

        # the carried report names the copy of its raw file
        report = (run.folder / "pair" / "report.md").read_text()
        assert report == f"- sig0 in_clk rc: raw file {run.folder}/pair/paths/path.raw\n"
        assert earlier.name not in report and (run.folder / "pair" / "paths" / "path.raw").is_file()


def test_carry_leaves_a_report_of_the_earlier_layout_as_it_was(tmp_path):
    folder = tmp_path / "tt"
    (folder / "pair").mkdir(parents=True)
    write_record(folder / "pair", {key: None for key in RECORD_KEYS} | {"case": "pair", "files": []})
    text = f"- raw file {folder}/pair/path.raw\n"
    (folder / "pair" / "report.md").write_text(text)
    with RunFolder(tmp_path, "tt") as run:
        assert run.carry(set()) == (["pair"], [])
        assert (run.folder / "pair" / "report.md").read_text() == text


def test_carry_names_a_folder_that_is_no_case(tmp_path):
    earlier_run(tmp_path)
    (tmp_path / "tt" / "notes").mkdir()
    with RunFolder(tmp_path, "tt") as run:
        carried, dropped = run.carry(set())
    assert carried == ["pair"]
    assert len(dropped) == 1 and "notes/case.json: not a FERN case record" in dropped[0]


def path_record(case, command, rlc=1.0):
    figures = {"load_delay": 10.0, "net_delay": 2.0, "load_slew": 8.0, "total_delay": 30.0}
    edges = {"rc": {edge: figures for edge in ("rise", "fall")},
             "window": {edge: {name: value + rlc for name, value in figures.items()} for edge in ("rise", "fall")}}
    return {key: None for key in RECORD_KEYS} | {
        "case": case, "command": command, "commit": "abc1234", "files": [], "paths_asked": ["in_clk"],
        "path_cells": "the kit's plain netlists", "paths": [{"line": "sig0", "kind": "in_clk", "ps": edges}]}


def test_paths_page_takes_every_case_in_the_order_of_the_table(tmp_path):
    from fern.runner import write_paths

    for case, command, rlc in (("alpha", "fern run alpha", 0.5), ("beta", "fern run beta", 1.5)):
        (tmp_path / case).mkdir()
        write_record(tmp_path / case, path_record(case, command, rlc))
    assert write_paths(tmp_path, load_stack("tt"), "fern run beta", ["beta", "alpha"], ["alpha"])
    page = (tmp_path / "paths.md").read_text()
    assert page.index("| beta | sig0 | in_clk | rise |") < page.index("| alpha | sig0 | in_clk | rise |")
    assert "Cells: the kit's plain netlists. The paths of alpha were run by earlier runs" in page
    assert "| total |  | 4 |" in page
    assert "Corner tt runs the cells at 25 C with the core supply (vccd) at 1.8 V" in page
    assert (tmp_path / "paths.png").read_bytes().startswith(b"\x89PNG")


def test_paths_page_refuses_a_garbled_record_and_skips_cases_without_paths(tmp_path):
    from fern.runner import JobError, write_paths

    (tmp_path / "alpha").mkdir()
    write_record(tmp_path / "alpha", path_record("alpha", "fern run alpha") | {"paths": []})
    assert not write_paths(tmp_path, load_stack("tt"), "fern run alpha", ["alpha"])
    assert not (tmp_path / "paths.md").exists()

    record = path_record("alpha", "fern run alpha")
    del record["paths"][0]["ps"]["window"]["fall"]
    write_record(tmp_path / "alpha", record)
    with pytest.raises(JobError, match="path alpha sig0 in_clk lacks a figure of the fall edge"):
        write_paths(tmp_path, load_stack("tt"), "fern run alpha", ["alpha"])
