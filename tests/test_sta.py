import os
import re
import stat

import pytest

from fern.timing.sta import CAPACITANCE_TOLERANCE, Harness, StaError, check, corner_liberty, parse, run
from fern.parasitics.spef import write_design
from fern.tech import TechError
from test_spef import synthetic

LIBERTY = "/kit/lib/gpio.lib"


def canned_harness(design="pair_in_clk"):
    drivers = {"sig0": "driver_sig0/IN", "sig1": "driver_sig1/IN"}
    return Harness(design, f"{design}.v", f"{design}.spef", drivers, {net: 50e-15 for net in drivers})


def net_report(net, wire="50.000000-50.000004"):
    return [f"fern: net {net}", f"Net {net}", " Pin capacitance: 3.677000-4.157000",
            f" Wire capacitance: {wire}", " Total capacitance: 53.677000-54.157004",
            " Number of drivers: 1", " Number of loads: 1", " Number of pins: 2", "", "Driver pins",
            f" driver_{net}/IN output (sky130_fd_io__top_gpiov2)", "", "Load pins",
            f" load_{net}/A input (sky130_fd_sc_hd__clkbuf_8) 3.677000-4.157000", ""]


def canned(harness_lines, before=(), liberty=LIBERTY, design="pair_in_clk", end=True):
    lines = ["fern: version 3.1.0", f"fern: liberty {liberty}", *before, "fern: liberty read",
             f"fern: harness {design}", *harness_lines, f"fern: end {design}"]
    if end:
        lines.append("fern: done")
    return "\n".join(lines) + "\n"


def clean(unannotated=(" pad_sig0", " pad_sig1", " load_sig0/X", " load_sig1/X"), partial=(), wires=None):
    wires = wires or {}
    lines = ["fern: annotation", f"Found {len(unannotated)} unannotated drivers.", *unannotated,
             f"Found {sum(1 for line in partial if not line.startswith('  '))} partially unannotated drivers.",
             *partial]
    for net in ("sig0", "sig1"):
        lines += net_report(net, **({"wire": wires[net]} if net in wires else {}))
    return lines


# reading OpenSTA's output

def test_warning_before_and_after_the_liberty():
    kit_warning = f"Warning 1171: {LIBERTY} line 33, default_fanout_load is 0.0."
    plain_warning = "Warning 1140: library has no default operating conditions."
    spef_warning = "Warning 1653: pair_in_clk.spef line 54, sig1:3 not connected to net sig0."
    before = ["fern: liberty /kit/lib/hd.lib", plain_warning, kit_warning]
    result = parse(canned([spef_warning] + clean(), before=before), [canned_harness()])
    assert result.version == "3.1.0"
    assert result.liberty_warnings == [("/kit/lib/hd.lib", plain_warning), (LIBERTY, kit_warning)]
    assert result.harnesses[0].warnings == [spef_warning]
    assert result.problems == 1
    assert result.count("warnings") == 1 and result.count("errors") == 0


def test_clean_output_has_no_problem():
    result = parse(canned(clean()), [canned_harness()])
    check_of = result.harnesses[0]
    assert (check_of.warnings, check_of.errors, check_of.unannotated, check_of.mismatched) == ([], [], [], [])
    assert result.problems == 0


def test_unannotated_and_partially_annotated_drivers():
    lines = clean(unannotated=(" pad_sig0", " driver_sig1/IN"),
                  partial=(" driver_sig0/IN", "  load_sig0/A"))
    result = parse(canned(lines), [canned_harness()])
    assert result.harnesses[0].unannotated == ["sig0", "sig1"]
    assert result.count("unannotated") == 2


def test_error_and_failed_step_are_errors():
    lines = ["Error: 1670 pair_in_clk.spef line 62, syntax error",
             "fern: failed read_spef: Error: 1670 pair_in_clk.spef line 62, syntax error"] + clean()
    result = parse(canned(lines), [canned_harness()])
    assert len(result.harnesses[0].errors) == 2


@pytest.mark.parametrize("wire", ["50.000000-60.000000", "60.000000-50.000000"])
def test_worst_wire_capacitance_in_either_order(wire):
    result = parse(canned(clean(wires={"sig1": wire})), [canned_harness()])
    assert result.harnesses[0].mismatched == ["sig1: wire capacitance 60.000000 fF in OpenSTA, "
                                              "50.000000 fF in FERN's model"]


@pytest.mark.parametrize("share, mismatched", [(0.9, 0), (1.1, 1)])
def test_capacitance_tolerance(share, mismatched):
    wire = f"{50 * (1 + share * CAPACITANCE_TOLERANCE):.6f}"
    result = parse(canned(clean(wires={"sig0": wire})), [canned_harness()])
    assert len(result.harnesses[0].mismatched) == mismatched


def test_missing_net_report_is_a_problem():
    lines = clean()
    lines = lines[:lines.index("fern: net sig1")]
    result = parse(canned(lines), [canned_harness()])
    assert result.harnesses[0].mismatched == ["sig1: no wire capacitance from OpenSTA"]


def test_missing_annotation_report_leaves_every_net_unannotated():
    lines = clean()
    lines = lines[lines.index("fern: net sig0"):]
    result = parse(canned(lines), [canned_harness()])
    assert result.harnesses[0].unannotated == ["sig0", "sig1"]


@pytest.mark.parametrize("text, message", [
    ("", "does not start with its version"),
    ("fern: version 3.1.0\nfern: liberty /kit/a.lib\n", "stops while the Liberty is read"),
    (canned(clean(), before=["Reading the kit"]), "while the Liberty was read"),
    (canned(clean(), before=["Error: 100 /kit/a.lib line 3, syntax error"]), "error while the Liberty"),
    (canned(clean() + ["Annotated 2 nets."]), "in a net report of harness pair_in_clk"),
    (canned(["Reading pair_in_clk.v"] + clean()), "in harness pair_in_clk"),
    (canned(clean()[:3] + clean()[4:]), "counted 4 unannotated drivers in harness pair_in_clk and listed 3"),
    (canned(clean(), end=False), "stops without the script's last line"),
    (canned(clean()).replace("fern: end pair_in_clk\n", ""), "stops inside harness pair_in_clk"),
    (canned(clean()) + "fern: done\n", "after the last harness"),
    (canned(clean(), design="other_in_clk"), "where harness pair_in_clk starts"),
])
def test_output_that_cannot_be_read(text, message):
    with pytest.raises(StaError, match=message):
        parse(text, [canned_harness()])


# running OpenSTA

def fake_sta(folder, body):
    folder.mkdir(exist_ok=True)
    program = folder / "sta"
    program.write_text("#!/bin/sh\n" + body + "\n")
    program.chmod(program.stat().st_mode | stat.S_IXUSR)
    return folder


def test_sta_missing(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(StaError, match="OpenSTA .sta. is not on PATH"):
        run([LIBERTY], [canned_harness()], tmp_path / "run")


@pytest.mark.parametrize("body, timeout, message", [
    ("echo 'Error: 340 cannot open'; exit 1", 60, "OpenSTA exited with 1, .*: Error: 340 cannot open"),
    ("sleep 30", 1, "OpenSTA did not finish in 1 s"),
    ("echo 'fern: version 3.1.0'", 60, "stops while the Liberty is read"),
    ("exit 0", 60, "does not start with its version"),
])
def test_sta_that_fails_or_says_nothing(tmp_path, monkeypatch, body, timeout, message):
    monkeypatch.setenv("PATH", str(fake_sta(tmp_path / "bin", body)) + os.pathsep + os.environ["PATH"])
    with pytest.raises(StaError, match=message):
        run([LIBERTY], [canned_harness()], tmp_path / "run", timeout=timeout)


def test_corner_liberty():
    hd, gpio = corner_liberty("ss")
    assert hd.endswith("sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib")
    assert gpio.endswith("sky130_fd_io/lib/sky130_fd_io__top_gpiov2_ss_ss_100C_1v60_3v00.lib")
    with pytest.raises(ValueError, match="corner 'sf' has no Liberty for OpenSTA, the corners are tt, ss, ff"):
        corner_liberty("sf")
    with pytest.raises(TechError, match="kit 'nokit' not found"):
        corner_liberty("tt", kit="nokit")


def test_harness_list_must_be_whole(tmp_path):
    harness = canned_harness()
    with pytest.raises(ValueError, match="no harness was given"):
        run([LIBERTY], [], tmp_path / "run")
    with pytest.raises(ValueError, match="designs pair_in_clk, pair_in_clk are not distinct"):
        run([LIBERTY], [harness, harness], tmp_path / "run")
    short = Harness(harness.design, harness.verilog, harness.spef, harness.drivers, {"sig0": 1e-15})
    with pytest.raises(ValueError, match="capacitance of sig0, both must name the same line nets"):
        run([LIBERTY], [short], tmp_path / "run")


def test_liberty_that_cannot_be_read(tmp_path):
    harness = designs(tmp_path / "files")
    with pytest.raises(StaError, match="OpenSTA exited with 1"):
        run([tmp_path / "nokit.lib"], [harness], tmp_path / "run")


def test_names_that_tcl_would_split(tmp_path):
    harness = canned_harness()
    spaced = Harness(harness.design, harness.verilog, tmp_path / "a b.spef", harness.drivers, harness.capacitance)
    with pytest.raises(ValueError, match="cannot be passed to OpenSTA"):
        run([LIBERTY], [spaced], tmp_path / "run")


# OpenSTA on written and broken SPEF files

def designs(folder, kind="in_clk"):
    case, model = synthetic("m4_sig3")
    return write_design(case, model, kind, folder)


def broken(harness, edit):
    text = harness.spef.read_text()
    changed = edit(text)
    assert changed != text
    harness.spef.write_text(changed)
    return harness


def test_written_files_read_clean(tmp_path):
    harnesses = [designs(tmp_path / "files", kind) for kind in ("in_clk", "in_inv", "in_dff", "out_pad")]
    result = check(harnesses, "tt", tmp_path / "run")
    assert re.fullmatch(r"\d+\.\d+\.\d+", result.version)
    assert [harness.design for harness in result.harnesses] == [harness.design for harness in harnesses]
    assert result.problems == 0


def test_resistor_to_a_node_of_another_net(tmp_path):
    harness = broken(designs(tmp_path / "files"),
                     lambda text: text.replace("\n2 sig0:1 sig0:2 ", "\n2 sig0:1 sig1:2 "))
    result = check([harness], "tt", tmp_path / "run")
    assert result.count("warnings") >= 1
    assert "sig1:2 not connected to net sig0" in result.harnesses[0].warnings[0]
    assert result.problems > 0


def test_resistor_to_a_node_off_the_line(tmp_path):
    harness = broken(designs(tmp_path / "files"),
                     lambda text: text.replace("\n2 sig0:1 sig0:2 ", "\n2 sig0:1 sig0:9 "))
    result = check([harness], "tt", tmp_path / "run")
    assert result.harnesses[0].unannotated == ["sig0"]


def test_missing_end(tmp_path):
    harness = broken(designs(tmp_path / "files"), lambda text: text.replace("*END\n", "", 1))
    result = check([harness], "tt", tmp_path / "run")
    assert any("syntax error" in line for line in result.harnesses[0].errors)
    assert result.problems > 0


def test_net_left_out(tmp_path):
    def drop(text):
        start = text.index("*D_NET sig1")
        return text[:start] + text[text.index("*D_NET sig2"):]

    harness = broken(designs(tmp_path / "files"), drop)
    result = check([harness], "tt", tmp_path / "run")
    assert result.harnesses[0].unannotated == ["sig1"]
    assert result.harnesses[0].mismatched == ["sig1: wire capacitance 0.000000 fF in OpenSTA, "
                                              f"{harness.capacitance['sig1'] * 1e15:.6f} fF in FERN's model"]


def test_capacitance_on_a_floating_node(tmp_path):
    harness = broken(designs(tmp_path / "files"),
                     lambda text: text.replace("*CAP\n1 driver_sig0:IN", "*CAP\n1 sig0:0", 1))
    result = check([harness], "tt", tmp_path / "run")
    assert [line.split(":")[0] for line in result.harnesses[0].mismatched] == ["sig0"]


def test_wrong_capacitance_unit(tmp_path):
    harness = broken(designs(tmp_path / "files"), lambda text: text.replace("*C_UNIT 1 FF", "*C_UNIT 1 PF"))
    result = check([harness], "tt", tmp_path / "run")
    assert len(result.harnesses[0].mismatched) == 3
    assert result.count("warnings") == result.count("errors") == result.count("unannotated") == 0


@pytest.mark.parametrize("damage", ["garbled", "missing"])
def test_garbled_or_missing_spef(tmp_path, damage):
    harness = designs(tmp_path / "files")
    if damage == "missing":
        harness.spef.unlink()
    else:
        broken(harness, lambda text: text.replace("*CAP\n1 ", "*CAP\n1 = ", 1))
    result = check([harness], "tt", tmp_path / "run")
    assert result.count("errors") >= 1
    assert result.harnesses[0].unannotated


def test_garbled_harness(tmp_path):
    harness = designs(tmp_path / "files")
    harness.verilog.write_text(harness.verilog.read_text().replace("endmodule", ""))
    result = check([harness], "tt", tmp_path / "run")
    assert result.count("errors") >= 1
    assert result.harnesses[0].unannotated == ["sig0", "sig1", "sig2"]


def test_bus_net_in_the_spef(tmp_path):
    harness = broken(designs(tmp_path / "files"), lambda text: text + "*D_NET vss 1\n*CAP\n1 vss:1 1\n*END\n")
    result = check([harness], "tt", tmp_path / "run")
    assert any("net vss not found" in line for line in result.harnesses[0].warnings)
