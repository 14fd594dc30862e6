import json
import multiprocessing
import os
import re
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from fern import cli, ngspice, runner
from fern.cli import build_parser, main
from fern.geometry import GeometryError
from fern.provenance import CASES_FILE, PENDING_FILE, fern_version

CASES = Path(__file__).parent / "cases"
FREQUENCIES = ("1", "2", "5", "10", "20")

# small cases so that a run takes a second; slow takes seconds a frequency, and
# wide has more filaments across its 400 um than the mesh allows at 20 GHz, so
# its run fails
TABLE = """
[pair]
layer = "met4"
widths = [1.0, 1.0]
gaps = [1.0]
nets = ["sig0", "sig1"]
kinds = ["signal", "signal"]
length = 100
sigma_si = 1e4
h_si = 300
source = "A chosen input for the command-line tests."
ports = [{ name = "sig0_gnd", line = "sig0", ret = "0" }]

[single]
layer = "met5"
widths = [2.0]
gaps = []
nets = ["sig0"]
kinds = ["signal"]
length = 100
sigma_si = 10
h_si = 300
source = "A chosen input for the command-line tests."
ports = [{ name = "sig0_gnd", line = "sig0", ret = "0" }]

[slow]
layer = "met5"
widths = [20.0]
gaps = []
nets = ["vdd"]
kinds = ["power"]
length = 1000
sigma_si = 1e4
h_si = 300
source = "A chosen input for the command-line tests."
ports = [{ name = "vdd_gnd", line = "vdd", ret = "0" }]

[wide]
layer = "met5"
widths = [400.0]
gaps = []
nets = ["vdd"]
kinds = ["power"]
length = 500
sigma_si = 1e4
h_si = 300
source = "A chosen input for the command-line tests."
ports = [{ name = "vdd_gnd", line = "vdd", ret = "0" }]
"""


@pytest.fixture
def table(tmp_path):
    path = tmp_path / "cases" / "cases.toml"
    path.parent.mkdir()
    path.write_text(TABLE)
    assert main(["cases", str(path)]) == 0
    return path


def run(table, out, *arguments):
    return main(["run", "--cases", str(table), "--out", str(out), "--jobs", "1", "--paths", "none", *arguments])


def snapshot(folder):
    folder = Path(folder)
    return {str(path.relative_to(folder)): path.read_bytes() for path in sorted(folder.rglob("*")) if path.is_file()}


def one_line(capsys):
    captured = capsys.readouterr()
    assert "Traceback" not in captured.err
    assert captured.err.count("\n") == 1, captured.err
    return captured.err


# options

@pytest.mark.parametrize("option, value, message", [
    ("--level", "0", "argument --level: 0 is not allowed, the conductor shielding level must be a whole number "
                     "of 1 or more"),
    ("--level", "-2", "argument --level: -2 is not allowed"),
    ("--level", "2.5", "argument --level: '2.5' is not a whole number"),
    ("--h-si", "0", "argument --h-si: 0 is not allowed, h_si must be a thickness from 1 um to 2 mm, in um"),
    ("--h-si", "-300", "argument --h-si: -300 is not allowed"),
    ("--h-si", "0mm", "argument --h-si: 0mm is not allowed"),
    ("--h-si", "inf", "argument --h-si: inf is not allowed"),
    ("--h-si", "300m", "argument --h-si: '300m' is not a number"),
    ("--h-si", "0.999", "argument --h-si: 0.999 is not allowed, h_si must be a thickness from 1 um to 2 mm"),
    ("--h-si", "2000.01", "argument --h-si: 2000.01 is not allowed"),
    ("--h-si", "2.00001mm", "argument --h-si: 2.00001mm is not allowed"),
    ("--h-si", "1e6", "argument --h-si: 1e6 is not allowed"),
    ("--h-si", "0.0003", "argument --h-si: 0.0003 is not allowed"),
    ("--wef", "0", "argument --wef: 0 is not allowed, the window extension factor must be a finite number above 0"),
    ("--wef", "-1", "argument --wef: -1 is not allowed"),
    ("--wef", "nan", "argument --wef: nan is not allowed"),
    ("--sigma-si", "-5", "argument --sigma-si: -5 S/m is not allowed, sigma_si must be a finite conductivity "
                         "above 0 and below 1e7 S/m"),
    ("--sigma-si", "0", "argument --sigma-si: 0 S/m is not allowed"),
    ("--sigma-si", "nan", "argument --sigma-si: nan S/m is not allowed"),
    ("--sigma-si", "inf", "argument --sigma-si: inf S/m is not allowed"),
    ("--sigma-si", "abc", "argument --sigma-si: 'abc' is not a number"),
    ("--sigma-si", "1e7", "argument --sigma-si: 1e7 S/m is not allowed"),
    ("--jobs", "0", "argument --jobs: 0 is not allowed"),
    ("--paths", "in_nand", "argument --paths: path kind 'in_nand' is not known"),
    ("--paths", "in_clk,in_clk", "argument --paths: path kinds 'in_clk,in_clk' name one kind twice"),
    ("--paths", "", "argument --paths: path kind '' is not known"),
    ("--corner", "nokit", "argument --corner: invalid choice: 'nokit'"),
    ("--cells", "nokit", "argument --cells: invalid choice: 'nokit' (choose from 'extracted', 'plain')"),
    ("--out", "", "argument --out: '' is not allowed, the folder must be a path"),
    ("--out", " ", "argument --out: ' ' is not allowed"),
])
def test_bad_option_is_refused_in_one_line(tmp_path, capsys, monkeypatch, option, value, message):
    monkeypatch.chdir(tmp_path)
    out = tmp_path / "out"
    arguments = ["run", "m4_sig3", "--out", str(out), option, value]
    assert main(arguments) == 2
    assert message in one_line(capsys)
    assert sorted(tmp_path.iterdir()) == []


def test_cases_refuses_an_empty_folder(tmp_path, capsys, monkeypatch, table):
    monkeypatch.chdir(tmp_path)
    assert main(["cases", str(table), "--out", ""]) == 2
    assert "argument --out: '' is not allowed" in one_line(capsys)


def test_values_just_inside_the_limits():
    args = build_parser().parse_args(["run", "--level", "1", "--h-si", "1", "--wef", "1e-9",
                                      "--sigma-si", "1e-9", "--jobs", "1"])
    assert (args.level, args.wef, args.sigma_si, args.jobs) == (1, 1e-9, 1e-9, 1)
    assert args.h_si == pytest.approx(1e-6)
    args = build_parser().parse_args(["run", "--h-si", "2mm", "--sigma-si", "9.999e6"])
    assert (args.h_si, args.sigma_si) == (pytest.approx(2e-3), 9.999e6)
    assert build_parser().parse_args(["run", "--h-si", "2000"]).h_si == pytest.approx(2e-3)


@pytest.mark.parametrize("text", ["300", "300um", " 300 um", "300UM", "0.3mm", "3e2"])
def test_h_si_is_in_um_as_in_the_case_table(text):
    assert build_parser().parse_args(["run", "--h-si", text]).h_si == pytest.approx(300e-6, rel=1e-12)


@pytest.mark.parametrize("cases, message", [
    (["nosuchcase"], f"fern run: unknown case 'nosuchcase', the cases in {CASES_FILE} are m4_sig3, "
                     "m5_pg_sig, m5_bus_pair, m4_sig8, m4_long, m5_ring_bus"),
    (["m4_sig3", "nosuchcase", "--sigma-si", "5"], "unknown case 'nosuchcase'"),
    (["m4_sig3", "m4_long", "m4_sig3"], "fern run: case m4_sig3 is named more than once"),
])
def test_unknown_case_writes_nothing(tmp_path, capsys, cases, message):
    out = tmp_path / "out"
    assert main(["run", *cases, "--out", str(out)]) == 2
    assert message in one_line(capsys)
    assert not out.exists()


def test_garbled_table_missing_kit_and_pending_list(tmp_path, capsys, monkeypatch, table):
    out = tmp_path / "out"
    garbled = tmp_path / "garbled.toml"
    garbled.write_text(TABLE.replace("gaps = [1.0]", "gaps = [1.0, 1.0]"))
    assert main(["run", "--cases", str(garbled), "--out", str(out)]) == 1
    assert "case pair: 2 widths need 1 gaps, found 2" in one_line(capsys)

    for value, message in ((None, "not set"), ("", "empty")):
        if value is None:
            monkeypatch.delenv("PDK_ROOT", raising=False)
        else:
            monkeypatch.setenv("PDK_ROOT", value)
        assert run(table, out, "pair") == 1
        assert f"fern run: the environment variable PDK_ROOT is {message}, it must name the folder of the kits" \
            in one_line(capsys)
    monkeypatch.undo()

    assert run(table, out, "pair", "--pending", str(tmp_path / "nolist")) == 1
    assert f"fern run: {tmp_path / 'nolist'}: no pending list" in one_line(capsys)
    assert not out.exists()


def test_run_from_another_folder_finds_the_project(tmp_path, capsys, monkeypatch, table):
    monkeypatch.chdir(tmp_path)
    assert main(["run", "--cases", str(table), "--jobs", "1", "--paths", "none", "pair"]) == 0
    assert (tmp_path / "build" / "run" / "tt" / "pair" / "case.json").is_file()
    assert PENDING_FILE.is_absolute() and PENDING_FILE.is_file()
    assert CASES_FILE.is_absolute() and CASES_FILE.is_file()


@pytest.mark.parametrize("field, value, message", [
    ("sigma_si", "1e7", "sigma_si must be a finite conductivity above 0 and below 1e7 S/m, found 1e7"),
    ("h_si", "0.999", "h_si must be a thickness from 1 um to 2 mm, found 0.999 um"),
    ("h_si", "2000.01", "h_si must be a thickness from 1 um to 2 mm, found 2000.01 um"),
])
def test_case_table_refuses_a_substrate_that_no_die_has(tmp_path, capsys, field, value, message):
    bad = tmp_path / "bad.toml"
    written = {"sigma_si": "sigma_si = 1e4", "h_si": "h_si = 300"}[field]
    bad.write_text(TABLE.replace(written, f"{field} = {value}", 1))
    assert main(["run", "--cases", str(bad), "--out", str(tmp_path / "out"), "pair"]) == 1
    assert f"case pair: {message}" in one_line(capsys)


def test_case_table_takes_a_substrate_at_its_limits(tmp_path):
    from fern.geometry import load_cases

    edge = tmp_path / "edge.toml"
    edge.write_text(TABLE.replace("sigma_si = 1e4\nh_si = 300", "sigma_si = 9.999e6\nh_si = 1", 1)
                    .replace("sigma_si = 10\nh_si = 300", "sigma_si = 10\nh_si = 2000", 1))
    cases = load_cases(edge)
    assert (cases["pair"].sigma_si, cases["pair"].h_si) == (9.999e6, pytest.approx(1e-6))
    assert cases["single"].h_si == pytest.approx(2e-3)


def test_a_layer_outside_the_kit_is_named_by_run(tmp_path, capsys, table):
    bad = table.parent / "bad_layer.toml"
    bad.write_text(TABLE.replace('layer = "met4"', 'layer = "nokit_met9"', 1))
    assert main(["run", "--cases", str(bad), "--out", str(tmp_path / "out"), "pair"]) == 1
    message = one_line(capsys)
    assert "case pair: layer 'nokit_met9' is not in the kit's layer map (met1, met2, met3, met4, met5)" in message
    assert "no GDS" not in message


def test_stale_gds_is_refused(tmp_path, capsys, table):
    table.write_text(TABLE.replace("widths = [1.0, 1.0]", "widths = [1.0, 1.5]"))
    out = tmp_path / "out"
    assert run(table, out, "pair") == 1
    assert "line sig1 has width 1 um, case pair in the table gives 1.5 um; run fern cases" in one_line(capsys)
    assert not out.exists()
    assert main(["cases", str(table)]) == 0
    assert run(table, out, "pair") == 0


def test_debug_shows_the_traceback(tmp_path):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[pair\n")
    with pytest.raises(GeometryError, match="not valid TOML"):
        main(["run", "--cases", str(garbled), "--out", str(tmp_path / "out"), "--debug"])


def test_version(capsys):
    with pytest.raises(SystemExit) as stopped:
        main(["--version"])
    assert stopped.value.code == 0
    assert re.fullmatch(rf"fern {re.escape(fern_version())}, commit \S.*\n", capsys.readouterr().out)


def test_help_describes_every_option(capsys):
    parser = build_parser()
    commands = next(action for action in parser._actions if action.dest == "command")
    for name, command in commands.choices.items():
        for action in command._actions:
            assert action.help, f"fern {name} {action.option_strings or action.dest} has no help"
        with pytest.raises(SystemExit):
            main([name, "--help"])
        printed = capsys.readouterr().out
        for action in command._actions:
            for option in action.option_strings:
                assert option in printed


# runs

def test_run_writes_traceable_netlists(tmp_path, capsys, table):
    out = tmp_path / "out"
    capsys.readouterr()
    assert run(table, out, "pair", "single") == 0
    printed = capsys.readouterr().out.splitlines()
    link = out / "tt"
    assert link.is_symlink() and link.resolve().parent == out.resolve()

    # a line per stage of each case and frequency, then the files written
    for name in ("pair", "single"):
        for freq in FREQUENCIES:
            for stage in (r"mesh of \d+ filaments on \d+ segments", r"free-space matrix in \d+\.\d s",
                          r"image matrix in \d+\.\d s", r"full model in \d+\.\d s",
                          r"substrate R' against the kernel in \d+\.\d s",
                          r"window groups in \d+\.\d s, \d+ solves",
                          r"full and windowed model in \d+\.\d s, netlists written"):
                assert sum(bool(re.fullmatch(rf"\[ *\d+\.\d s\] {name} {freq} GHz: {stage}", line))
                           for line in printed) == 1, (name, freq, stage)
    assert re.fullmatch(r"fern run: 2 cases, 22 netlists, \d+\.\d s in all", printed[-5])
    summary = "11 netlists (full, windowed and RC limit), 4 harnesses with SPEF, report.md, case.json"
    assert printed[-4:] == [f"  {link / 'pair'}/: {summary}", f"  {link / 'single'}/: {summary}",
                            f"  {link / 'report.md'}", f"  {link / 'fern.log'}"]
    assert not any("warning:" in line for line in printed)
    log = (link / "fern.log").read_text()
    assert all(line in log for line in printed)
    for file_name in ("pair_window_tt_20ghz.sp", "report.md", "case.json"):
        assert f"    {link / 'pair' / file_name}\n" in log

    # the reports describe exactly the files beside them
    assert sorted(path.name for path in link.iterdir()) == ["fern.log", "pair", "report.md", "single"]
    index = (link / "report.md").read_text()
    assert "[pair](pair/report.md)" in index and "[single](single/report.md)" in index
    rows = [line.split(" | ") for line in index.splitlines() if line.startswith("| [")]
    assert [(row[0], row[-1]) for row in rows] == [("| [pair](pair/report.md)", "11 |"),
                                                   ("| [single](single/report.md)", "11 |")]
    subckts = set()
    for name, sigma in (("pair", "10000"), ("single", "10")):
        record = json.loads((link / name / "case.json").read_text())
        assert (record["sigma_si"], record["h_si_um"], record["outside_checked_range"]) == (float(sigma), 300, [])
        assert "h_si" not in record
        netlists = sorted(path.name for path in (link / name).glob("*.sp"))
        designs = sorted(path.name for path in (link / name).iterdir() if path.suffix in (".v", ".spef"))
        assert sorted(record["files"]) == sorted(netlists + designs)
        assert len(netlists) == 11 and len(designs) == 8
        assert f"{name}_rc_tt.sp" in netlists
        report = (link / name / "report.md").read_text()
        assert all(f"`{netlist}`" in report for netlist in netlists)
        assert "Every value of this run lies inside the range" in report

        # the line of the ground port driven, f_sig from the RC limit's near-end rise
        transient = record["transient"]
        assert [row["line"] for row in transient] == ["sig0"]
        row = transient[0]
        assert row["f_sig_ghz"] == pytest.approx(350 / row["rise_ps"], rel=1e-5, abs=0)
        assert set(row["delay_ps"]) == set(row["slew_ps"]) == {"rc", "full", "window"}
        assert 0 < row["delay_ps"]["full"] < row["slew_ps"]["full"]
        assert abs(row["delay_ps"]["window"] - row["delay_ps"]["full"]) < 0.05 * row["delay_ps"]["full"]
        assert "## Far-end transient" in report and "first 50 % crossing of source and far end" in report
        assert "**outside the checked range**" not in report

        # the image gives the substrate loss 13 % low at 10 S/m, and within 5 % at 1e4 S/m
        loss = record["substrate_loss"]
        assert [(row["width_um"], row["freq_ghz"]) for row in loss["rows"]] == \
            [(2.0 if name == "single" else 1.0, float(freq)) for freq in FREQUENCIES]
        if name == "single":
            assert not loss["holds"] and -13.5 < loss["worst_error_pct"] < -12.5
            assert loss["note"] == "outside the range where the substrate R' holds 5 %"
            assert "This case lies outside the range where the substrate R' holds 5 %." in report
        else:
            assert loss["holds"] and abs(loss["worst_error_pct"]) < 5 and "note" not in loss
            assert "The substrate R' holds 5 % at every line width and frequency of this run." in report
        assert loss["share_ghz"] == 20 and 0 < loss["share_pct"] < 100
        for netlist in netlists:
            text = (link / name / netlist).read_text()
            fields = dict(line[2:].split(None, 1) for line in text.splitlines()[1:12])
            form, freq = re.fullmatch(rf"{name}_(?:(full|window)_tt_(\d+)ghz|rc_tt)\.sp", netlist).groups()
            form = form or "rc"
            assert fields["case"] == name and fields["model"] == form
            assert fields["corner"].startswith("tt (sky130A, 25 C")
            assert fields["C"].endswith("F from Magic, split over segment nodes as pi sections")
            if form == "rc":
                assert fields["frequency"] == "none (R_DC at the corner)"
                assert " L" not in text and "\nL" not in text and "\nK" not in text
            else:
                assert fields["frequency"] == f"{int(freq) * 1000000000} Hz"
            assert fields["sigma_si"] == f"{sigma} S/m" and fields["h_si"] == "300 um"
            if form == "window":
                assert (fields["wef"], fields["level"]) == ("0.5", "2")
            else:
                assert fields["wef"].startswith("none") and fields["level"].startswith("none")
            assert fields["fern"].startswith(f"{fern_version()}, commit ")
            subckt = re.search(r"^\.subckt (\S+) ", text, re.MULTILINE).group(1)
            assert subckt == netlist[:-3]
            subckts.add(subckt)
    assert len(subckts) == 22


def test_two_frequencies_share_one_deck(tmp_path, table):
    out = tmp_path / "out"
    assert run(table, out, "pair") == 0
    folder = (out / "tt" / "pair").resolve()
    lines = ["two frequencies of pair in one deck", ".options klu"]
    for number, netlist in enumerate(("pair_full_tt_1ghz", "pair_full_tt_2ghz", "pair_window_tt_1ghz")):
        lines.append(f'.include "{folder / netlist}.sp"')
        pins = " ".join(f"p{number}_{pin}" for pin in range(4))
        lines.append(f"X{number} {pins} {netlist}")
        lines += [f"R{number}_{pin} p{number}_{pin} 0 50" for pin in range(4)]
        lines.append(f"I{number} 0 p{number}_0 DC 0 AC 1")
    lines += [".control", "set num_threads=1", "ac lin 1 1e9 1e9", "write both.raw", "quit", ".endc", ".end"]
    raw = ngspice.read_raw(ngspice.run("\n".join(lines) + "\n", tmp_path / "deck", "both"))
    voltages = [abs(ngspice.ac_voltage(raw, f"p{number}_0")[0]) for number in range(3)]
    assert all(25 < voltage < 50 for voltage in voltages)


@pytest.mark.parametrize("jobs", ["1", "2"])
def test_failed_run_keeps_earlier_results(tmp_path, capsys, table, jobs):
    out = tmp_path / "out"
    assert run(table, out, "pair") == 0
    before = snapshot(out / "tt")
    target = (out / "tt").resolve()
    capsys.readouterr()

    assert run(table, out, "pair", "wide", "--jobs", jobs) == 1
    message = one_line(capsys)
    assert "fern run: case wide at " in message
    assert "needs more than 200 filaments across" in message
    assert f"the results in {out / 'tt'} are as they were" in message
    assert snapshot(out / "tt") == before and (out / "tt").resolve() == target
    failed = [folder for folder in out.glob("tt.run-*") if folder.resolve() != target]
    assert len(failed) == 1 and "failed after" in (failed[0] / "fern.log").read_text()

    # the next run clears the failed folder
    assert run(table, out, "single") == 0
    assert [folder.name for folder in out.glob("tt.run-*")] == [(out / "tt").resolve().name]


@pytest.mark.parametrize("stop, word, status", [(KeyboardInterrupt, "interrupted", runner.INTERRUPTED),
                                                (runner.Terminated, "terminated", runner.TERMINATED)])
def test_interrupted_run_keeps_earlier_results(tmp_path, capsys, monkeypatch, table, stop, word, status):
    out = tmp_path / "out"
    assert run(table, out, "pair", "single") == 0
    before = snapshot(out / "tt")
    capsys.readouterr()
    extract = runner.extract

    def interrupted(job, progress):
        if job[0].name == "single":
            raise stop
        return extract(job, progress)

    monkeypatch.setattr(runner, "extract", interrupted)
    assert run(table, out, "pair", "single", "--sigma-si", "5") == status
    assert f"fern run: {word}; the results in" in one_line(capsys)
    assert snapshot(out / "tt") == before


def test_interrupt_stops_the_workers(tmp_path, table):
    out = tmp_path / "out"
    assert run(table, out, "pair") == 0
    before = snapshot(out / "tt")

    # ^C reaches every process of the group, as from a terminal
    command = [sys.executable, "-m", "fern", "run", "--cases", str(table), "--out", str(out), "--jobs", "2",
               "--paths", "none", "pair", "slow"]
    process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                               start_new_session=True,
                               preexec_fn=lambda: signal.signal(signal.SIGINT, signal.SIG_DFL))
    for line in process.stdout:
        if line.startswith("[") and " pair " in line:
            break
    time.sleep(0.5)
    os.killpg(process.pid, signal.SIGINT)
    started = time.perf_counter()
    error = process.communicate(timeout=60)[1]
    assert process.returncode == runner.INTERRUPTED
    assert time.perf_counter() - started < 10
    assert error.startswith("fern run: interrupted; the results in") and "Traceback" not in error
    with pytest.raises(ProcessLookupError):
        os.killpg(process.pid, 0)
    assert snapshot(out / "tt") == before


def test_run_of_some_cases_keeps_the_others(tmp_path, capsys, table):
    out = tmp_path / "out"
    assert run(table, out, "pair", "single") == 0
    pair, first = snapshot(out / "tt" / "pair"), (out / "tt").resolve().name
    assert run(table, out, "single", "--sigma-si", "5", "--h-si", "0.2mm") == 0

    # the carried report names the raw files in their new folder, and is otherwise the same
    carried = snapshot(out / "tt" / "pair")
    report = pair.pop("report.md").decode()
    assert first in report
    assert carried.pop("report.md").decode() == report.replace(first, (out / "tt").resolve().name)
    assert carried == pair

    record = json.loads((out / "tt" / "single" / "case.json").read_text())
    assert (record["sigma_si"], record["h_si_um"]) == (5, 200)
    assert record["source"] == "set on the command line (--sigma-si 5 S/m, --h-si 200 um)"
    assert "* sigma_si   5 S/m" in (out / "tt" / "single" / "single_full_tt_1ghz.sp").read_text()
    index = (out / "tt" / "report.md").read_text()
    assert "| [pair](pair/report.md) | `fern run --cases" in index
    assert "--sigma-si 5 --h-si 0.2mm` |" in index
    assert "pair was kept from earlier runs" in index


def test_folder_of_an_earlier_fern_is_replaced(tmp_path, capsys, table):
    out = tmp_path / "out"
    (out / "tt" / "pair").mkdir(parents=True)
    (out / "tt" / "pair" / "pair_full_1ghz.sp").write_text("* earlier layout\n")
    assert run(table, out, "single") == 0
    assert "not kept from the earlier results:" in capsys.readouterr().out
    assert (out / "tt").is_symlink()
    assert sorted(path.name for path in (out / "tt").iterdir()) == ["fern.log", "report.md", "single"]
    assert [folder.name for folder in out.glob("tt.run-*")] == [(out / "tt").resolve().name]


def hold_lock(path):
    """A process of its own that holds a corner's lock until its input closes."""
    script = ("import fcntl, sys; handle = open(sys.argv[1], 'w'); fcntl.lockf(handle, fcntl.LOCK_EX); "
              "print('held', flush=True); sys.stdin.read()")
    holder = subprocess.Popen([sys.executable, "-c", script, str(path)], stdin=subprocess.PIPE,
                              stdout=subprocess.PIPE, text=True)
    assert holder.stdout.readline() == "held\n"
    return holder


def test_second_run_of_a_corner_is_refused_and_names_the_holder(tmp_path, capsys, table):
    out = tmp_path / "out"
    out.mkdir()
    holder = hold_lock(out / ".tt.lock")
    try:
        assert run(table, out, "pair") == 1
    finally:
        holder.communicate("")
    assert (f"fern run: another fern run of corner tt (process {holder.pid}) is writing in {out}"
            in one_line(capsys))
    assert not (out / "tt").exists()
    assert run(table, out, "pair") == 0


def group_members(group):
    """Processes of a process group that have not ended, zombies left out."""
    found = []
    for stat in Path("/proc").glob("[0-9]*/stat"):
        try:
            fields = stat.read_text().rsplit(")", 1)[1].split()
        except (OSError, IndexError):
            continue
        if int(fields[2]) == group and fields[0] != "Z":
            found.append(int(stat.parent.name))
    return found


def started_run(table, out, *cases):
    """fern run in a session of its own, returned once its first job has made a progress line."""
    command = [sys.executable, "-m", "fern", "run", "--cases", str(table), "--out", str(out), "--jobs", "2",
               "--paths", "none", *cases]
    process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                               start_new_session=True)
    for line in process.stdout:
        if re.match(r"\[ *\d+\.\d s\] \S+ \d+ GHz: ", line):
            break
    assert len(group_members(process.pid)) == 3
    return process


def ended(group, tries=200):
    for _ in range(tries):
        if not group_members(group):
            return True
        time.sleep(0.05)
    return False


@pytest.mark.parametrize("stop", [signal.SIGKILL, signal.SIGTERM])
def test_a_killed_or_terminated_run_leaves_no_worker_and_no_lock(tmp_path, capsys, table, stop):
    out = tmp_path / "out"
    assert run(table, out, "pair") == 0
    before = snapshot(out / "tt")
    capsys.readouterr()

    process = started_run(table, out, "slow", "pair")
    os.kill(process.pid, stop)
    error = process.communicate(timeout=120)[1]
    if stop == signal.SIGKILL:
        assert process.returncode == -signal.SIGKILL
    else:
        assert process.returncode == runner.TERMINATED
        assert error.count("\n") == 1 and error.startswith("fern run: terminated; the results in")
    assert ended(process.pid)
    assert snapshot(out / "tt") == before

    # the next run of the corner is taken within a bounded number of tries
    for _ in range(20):
        if run(table, out, "single") == 0:
            break
        assert "another fern run of corner tt" in one_line(capsys)
        time.sleep(0.1)
    else:
        pytest.fail("the corner stayed locked")
    assert "single" in snapshot(out / "tt") or (out / "tt" / "single").is_dir()


def processes() -> dict[int, tuple[int, str]]:
    """Parent pid and command name of every process that has not ended."""
    found = {}
    for stat in Path("/proc").glob("[0-9]*/stat"):
        try:
            text = stat.read_text()
        except OSError:
            continue
        name, fields = text[text.index("(") + 1:text.rindex(")")], text.rsplit(")", 1)[1].split()
        if fields[0] != "Z":
            found[int(stat.parent.name)] = (int(fields[1]), name)
    return found


def descendants(pid, table) -> list[int]:
    found, queue = [], [pid]
    while queue:
        children = [child for child, (parent, _) in table.items() if parent == queue[-1]]
        queue.pop()
        found += children
        queue += children
    return found


def in_folder(folder) -> list[int]:
    """Processes that work in folder or name it on their command line."""
    folder = str(Path(folder).resolve())
    found = []
    for pid in processes():
        try:
            cwd = os.readlink(f"/proc/{pid}/cwd")
            command = Path(f"/proc/{pid}/cmdline").read_bytes().replace(b"\0", b" ").decode(errors="replace")
        except OSError:
            continue
        if cwd.startswith(folder) or folder in command:
            found.append(pid)
    return found


def path_ngspice(run, tries=1200):
    """An ngspice of a cell path below the run, waited for."""
    for _ in range(tries):
        table = processes()
        for pid in descendants(run, table):
            try:
                cwd = os.readlink(f"/proc/{pid}/cwd")
            except OSError:
                continue
            if table[pid][1] == "ngspice" and "/paths/" in cwd:
                return pid, table[pid][0]
        time.sleep(0.1)
    pytest.fail("no cell path's ngspice started")


@pytest.mark.parametrize("jobs, stop, status", [("2", signal.SIGTERM, runner.TERMINATED),
                                                ("2", signal.SIGINT, runner.INTERRUPTED),
                                                ("2", signal.SIGKILL, -signal.SIGKILL),
                                                ("1", signal.SIGTERM, runner.TERMINATED)])
def test_a_stopped_run_leaves_no_ngspice(tmp_path, capsys, table, jobs, stop, status):
    out = tmp_path / "out"
    command = [sys.executable, "-m", "fern", "run", "--cases", str(table), "--out", str(out), "--jobs", jobs,
               "--paths", "in_clk", "--cells", "plain", "pair"]
    process = subprocess.Popen(command, stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True,
                               start_new_session=True,
                               preexec_fn=lambda: signal.signal(signal.SIGINT, signal.SIG_DFL))
    try:
        # two path jobs, so with two workers each ngspice runs in a worker
        ngspice, parent = path_ngspice(process.pid)
        assert (parent != process.pid) == (jobs == "2")
        os.kill(process.pid, stop)
        error = process.communicate(timeout=60)[1]
        assert process.returncode == status
        if stop != signal.SIGKILL:
            assert error.count("\n") == 1 and error.startswith("fern run: ")
        for _ in range(100):
            left = sorted(set(group_members(process.pid)) | set(in_folder(tmp_path)))
            if not left:
                break
            time.sleep(0.05)
        assert left == [] and ngspice not in processes()
    finally:
        for pid in [*group_members(process.pid), *in_folder(tmp_path)]:
            try:
                os.kill(pid, signal.SIGKILL)
            except ProcessLookupError:
                pass
    capsys.readouterr()
    assert run(table, out, "single") == 0
    assert (out / "tt" / "single" / "case.json").is_file()


def test_workers_of_a_normal_run_exit_with_status_zero(tmp_path, monkeypatch, table):
    started = []
    start = multiprocessing.process.BaseProcess.start

    def recording(process):
        started.append(process)
        start(process)

    monkeypatch.setattr(multiprocessing.process.BaseProcess, "start", recording)
    assert run(table, tmp_path / "out", "pair", "single", "--jobs", "2") == 0
    # one pool for the models at the AC frequencies, one for the transients
    assert len(started) == 4
    assert [process.exitcode for process in started] == [0, 0, 0, 0]


def test_default_worker_count_follows_the_cpu_affinity(tmp_path, capsys, monkeypatch, table):
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 2, 5})
    capsys.readouterr()
    assert main(["run", "--cases", str(table), "--out", str(tmp_path / "out"), "--paths", "none", "pair"]) == 0
    assert ", 3 workers, FERN " in capsys.readouterr().out.splitlines()[0]


def test_values_outside_the_checked_range_are_marked(tmp_path, capsys, table):
    out = tmp_path / "out"
    assert run(table, out, "pair", "--sigma-si", "0.5", "--h-si", "1500") == 0
    printed = capsys.readouterr().out.splitlines()
    warnings = [line for line in printed if line.startswith("warning:")]
    assert warnings == [
        "warning: case pair: sigma_si 0.5 S/m lies outside the checked range (1 to 100000 S/m, study Range of "
        "the complex image); its models are written all the same",
        "warning: case pair: h_si 1500 um lies outside the checked range (100 to 700 um, study Range of the "
        "complex image); its models are written all the same"]
    record = json.loads((out / "tt" / "pair" / "case.json").read_text())
    assert [(entry["quantity"], entry["value"], entry["checked"]) for entry in record["outside_checked_range"]] == \
        [("sigma_si", 0.5, "1 to 100000 S/m"), ("h_si", 1500, "100 to 700 um")]
    report = (out / "tt" / "pair" / "report.md").read_text()
    assert "This case lies outside the checked range in 2 values." in report
    assert "| sigma_si | 0.5 S/m | 1 to 100000 S/m | study Range of the complex image | **outside the checked " \
           "range** |" in report
    assert "| h_si | 1500 um | 100 to 700 um |" in report
    assert "| frequency | 20 GHz | 0.1 to 50 GHz | study Range of the complex image | inside |" in report


def test_pipe_progress_writes_one_whole_line_each_time():
    read_end, write_end = os.pipe()
    progress = runner.PipeProgress(write_end)
    progress("m4_sig3 1 GHz:\n  mesh   of 270")
    progress("x" * 5000)
    os.close(write_end)
    with open(read_end, "rb") as stream:
        lines = stream.read().decode().split("\n")
    assert lines[0] == "m4_sig3 1 GHz: mesh of 270"
    assert lines[1] == "x" * 2000 and lines[2:] == [""]


def test_a_bench_names_an_unknown_case(tmp_path):
    root = Path(__file__).resolve().parent.parent
    result = subprocess.run([sys.executable, "benches/window_tran.py", "nokit"], cwd=root, capture_output=True,
                            text=True, env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode != 0
    assert result.stderr.strip().splitlines()[-1].startswith("window_tran: no case 'nokit' in ")


def test_path_kind_names_follow_the_harness():
    from fern.parasitics.spef import PATH_KINDS

    assert cli.PATH_KIND_NAMES == tuple(PATH_KINDS)


def test_run_plays_back_a_cell_path(tmp_path, capsys, table):
    out = tmp_path / "out"
    capsys.readouterr()
    assert main(["run", "--cases", str(table), "--out", str(out), "--jobs", "1", "--paths", "in_clk", "single"]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert sum(bool(re.fullmatch(r"\[ *\d+\.\d s\] single sig0 in_clk: cell path at f_sig \S+ GHz in \d+\.\d s", line))
               for line in printed) == 1
    stage = re.compile(r"\[ *\d+\.\d s\] single sig0 in_clk: (RC limit|windowed|full) in \d+\.\d s")
    stages = [match.group(1) for line in printed if (match := stage.fullmatch(line))]
    assert stages == ["RC limit", "windowed"]
    link = out / "tt"
    record = json.loads((link / "single" / "case.json").read_text())
    assert [(path["line"], path["kind"], sorted(path["ps"])) for path in record["paths"]] == [
        ("sig0", "in_clk", ["rc", "window"])]
    report = (link / "single" / "report.md").read_text()
    assert "## Cell paths" in report and "| sig0 | in_clk | rise |" in report
    summary = (link / "paths.md").read_text()
    assert "paths.png" in summary and "| total |  | 2 |" in summary
    assert (link / "paths.png").read_bytes().startswith(b"\x89PNG")
    assert "[paths.md](paths.md)" in (link / "report.md").read_text()
    assert record["paths_asked"] == ["in_clk"]
    # the default cells are the kit's, extracted from its layout
    assert record["path_netlists"] == "extracted" and "extracted from its layout by Magic" in report
    # OpenSTA on the written SPEF against the path's RC-limit run
    timing = (link / "timing.md").read_text()
    assert "| single/sig0/in_clk | rise |" in timing and "### Worst by magnitude" in timing
    assert "[timing.md](timing.md)" in (link / "report.md").read_text()
    assert any(re.fullmatch(r"\[ *\d+\.\d s\] OpenSTA \S+ timed 1 path against their RC-limit runs, \d+ nets or "
                            r"spans past 10 %", line) for line in printed)
    first = link.resolve()

    # a run of another case without paths keeps single, its raw files and its paths
    capsys.readouterr()
    assert run(table, out, "pair") == 0
    printed = capsys.readouterr().out
    assert "not kept" not in printed and "cells" not in printed
    assert json.loads((link / "pair" / "case.json").read_text())["paths_asked"] == []
    report = (link / "single" / "report.md").read_text()
    raws = re.findall(r"raw file (\S+\.raw)", report)
    assert len(raws) > 10 and first.name not in report
    assert all(Path(raw).resolve().is_relative_to(link.resolve()) and Path(raw).is_file() for raw in raws)
    summary = (link / "paths.md").read_text()
    assert "| total |  | 2 |" in summary and "The paths of single were run by earlier runs" in summary
    assert "| single | sig0 | in_clk | rise |" in summary
    assert (link / "paths.png").read_bytes().startswith(b"\x89PNG")
    assert "[paths.md](paths.md)" in (link / "report.md").read_text()
