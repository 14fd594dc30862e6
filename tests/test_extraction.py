import json
import subprocess
from dataclasses import replace
from pathlib import Path

import pytest

from fern.parasitics.spef import GPIO
from fern.paths import extraction
from fern.paths.cells import ESD_CARDS, kit_cells
from fern.paths.extraction import (CELLS, HD_CELLS, LIBRARIES, MATCH, ExtractionError, extract_kit_cells,
                                   extract_library, extracted_netlist, feedback_messages, library_of, lvs_verdict,
                                   netlist_summary, read_magic_log, simulation_netlist, tree)
from fern.paths.gpio import ESD_MODEL

LOG = """\
Magic 8.3 revision 629 - Compiled on Thu Jan  1 00:00:01 UTC 1970.
WARNING: RLIMIT_NOFILE is above 1024 and Tcl_Version<9 this may cause runtime issues [rlim_cur=20000]
Error while reading cell "res_small" (byte position 16802286): NODE elements not supported: skipping.
Error while reading cell "elsewhere" (byte position 11540660): Boundary is not closed.
fern: read kit.gds
fern: cell top
fern: child top middle
fern: child middle res_small
Extracting middle into middle.ext:
middle: 48 errors
top: 2 warnings
Extracting top into top.ext:
top: 9 errors 53 warnings
Total of 57 errors (check feedback entries).
cap(1): no such node middle_0/a_n433_1745#
fern: feedback top 57
fern: written top.lvs.spice
fern: written top.spice
fern: done
"""


# Magic's log

def test_every_line_of_the_log_is_read():
    log = read_magic_log(LOG, "log")
    assert log.version == "8.3.629"
    assert log.read_errors == [("res_small", "NODE elements not supported: skipping."),
                               ("elsewhere", "Boundary is not closed.")]
    assert log.counts == {"middle": (48, 0), "top": (9, 53)}
    assert log.missing_nodes == {"top": [("cap", "middle_0/a_n433_1745#")]}
    assert tree(log.children, "top") == ["top", "middle", "res_small"]
    assert log.written == ["top.lvs.spice", "top.spice"] and log.missing_cells == []


@pytest.mark.parametrize("change, message", [
    (("fern: done\n", ""), "Magic stopped before the end of the script"),
    (("Magic 8.3 revision 629", "Magic"), "Magic printed no version line"),
    (("fern: done\n", "Error parsing \"extract.tcl\": invalid command name\nfern: done\n"),
     "Magic printed a line that FERN does not know: 'Error parsing"),
    (("fern: cell top\n", ""), "ext2spice missed a node before any cell was loaded"),
])
def test_a_log_that_cannot_be_read_fails(change, message):
    with pytest.raises(ExtractionError, match=message):
        read_magic_log(LOG.replace(*change), "log")


def test_feedback_messages_are_counted(tmp_path):
    path = tmp_path / "top.feedback.tcl"
    path.write_text('box 803 2414 806 2415\nfeedback add "Illegal overlap (types do not connect)" medium\n'
                    'box 1 2 3 4\nfeedback add "Illegal overlap (types do not connect)" medium\n'
                    'feedback add "Device has no terminals" bold\n')
    assert feedback_messages(path) == {"Illegal overlap (types do not connect)": 2, "Device has no terminals": 1}
    with pytest.raises(ExtractionError, match="Magic wrote no feedback file"):
        feedback_messages(tmp_path / "absent.tcl")


# netgen's verdict and the netlist

def test_the_last_final_result_is_the_verdict():
    assert lvs_verdict("Final result: Netlists do not match.\n...\nFinal result: Circuits match uniquely.\n",
                       "out") == MATCH
    assert lvs_verdict("Final result: Netlists do not match.\n", "out") == "Netlists do not match."
    with pytest.raises(ExtractionError, match="out: netgen gave no final result"):
        lvs_verdict("Circuit 1 contains 8 devices\n", "out")


NETLIST = """\
.subckt top A Y VGND VPWR
X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.65 l=0.15
X1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt ad=0.2 pd=2 as=0.2 ps=2 w=1
+ l=0.15
X2 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
C0 A Y 0.35f
C1 Y VGND 1.5e-15 $ **FLOATING
.ends
"""


def test_netlist_summary_counts_devices_and_capacitance():
    summary = netlist_summary(NETLIST, "top", "net")
    assert summary["devices"] == {"sky130_fd_pr__nfet_01v8": 2, "sky130_fd_pr__pfet_01v8_hvt": 1}
    assert summary["capacitors"] == 2
    assert summary["capacitance_f"] == pytest.approx(1.85e-15, rel=1e-12)


def test_a_garbled_netlist_fails():
    with pytest.raises(ExtractionError, match="net: capacitance '0.35x' is not a number"):
        netlist_summary(NETLIST.replace("0.35f", "0.35x"), "top", "net")
    with pytest.raises(ExtractionError, match="net: subcircuit other holds no device"):
        netlist_summary(NETLIST, "other", "net")


def test_cells_outside_the_list_are_refused():
    assert library_of(GPIO).name == "sky130_fd_io"
    assert library_of(HD_CELLS[0]).name == "sky130_fd_sc_hd"
    with pytest.raises(ExtractionError, match="cell nokit_cell is not one FERN extracts"):
        library_of("nokit_cell")


# a library run with stand-ins for Magic and netgen

def fake_tools(monkeypatch, verdict, read_error=True):
    def tool(command, cwd, timeout, what):
        cwd = Path(cwd)
        if command[0] == "magic":
            cell = "sky130_fd_sc_hd__inv_4"
            lines = ["Magic 8.3 revision 629 - Compiled", f"fern: cell {cell}", f"fern: child {cell} sub"]
            if read_error:
                lines.insert(1, 'Error while reading cell "sub" (byte position 1): Boundary is not closed.')
            for name in HD_CELLS:
                (cwd / f"{name}.spice").write_text(NETLIST.replace("top", name))
                (cwd / f"{name}.lvs.spice").write_text(NETLIST.replace("top", name))
                (cwd / f"{name}.feedback.tcl").write_text("")
                lines += [f"fern: written {name}.lvs.spice", f"fern: written {name}.spice"]
            return subprocess.CompletedProcess(command, 0, "\n".join(lines + ["fern: done", ""]))
        (cwd / command[-1]).write_text(f"Final result: {verdict}\n")
        return subprocess.CompletedProcess(command, 0, "Netgen 1.5.321 compiled\n")

    monkeypatch.setattr(extraction, "_tool", tool)


def test_a_library_that_passes_lvs_is_recorded(tmp_path, monkeypatch):
    fake_tools(monkeypatch, MATCH)
    found = extract_library(LIBRARIES["sky130_fd_sc_hd"], "gds", tmp_path, "sky130A", None)
    inv = found["cells"]["sky130_fd_sc_hd__inv_4"]
    assert inv["lvs"] == MATCH and inv["netgen"] == "1.5.321"
    assert inv["read_errors"] == [["sub", "Boundary is not closed."]]
    assert found["cells"]["sky130_fd_sc_hd__buf_16"]["read_errors"] == []
    assert found["magic"] == "8.3.629" and found["source"] == "gds"


def test_a_read_error_that_loses_a_device_fails(tmp_path, monkeypatch):
    fake_tools(monkeypatch, "Netlists do not match.")
    with pytest.raises(ExtractionError, match=r"LVS of the extracted sky130_fd_sc_hd__clkbuf_8 .* says "
                                              r"'Netlists do not match.', so the layout read lost a device or net"):
        extract_library(LIBRARIES["sky130_fd_sc_hd"], "gds", tmp_path / "all", "sky130A", None)

    # the read error below the cell is named
    inv_only = replace(LIBRARIES["sky130_fd_sc_hd"], cells=("sky130_fd_sc_hd__inv_4",))
    with pytest.raises(ExtractionError, match=r"sky130_fd_sc_hd__inv_4 .* \(read errors below it: sub: Boundary is not "
                                              r"closed. \(1 time\)\)"):
        extract_library(inv_only, "gds", tmp_path / "inv", "sky130A", None)


def test_an_unknown_source_fails(tmp_path):
    with pytest.raises(ExtractionError, match="layout source 'nokit' of sky130_fd_sc_hd is not known"):
        extract_library(LIBRARIES["sky130_fd_sc_hd"], "nokit", tmp_path, "sky130A", None)


# the kept extraction

def library_run(library, source, run_dir, kit, pdk_root):
    """A stand-in for one library's Magic run and LVS."""
    run_dir.mkdir(parents=True)
    for cell in library.cells:
        (run_dir / f"{cell}.spice").write_text(f".subckt {cell} A\n.ends\n")
    return {"library": library.name, "magic": "8.3.629", "cells": {cell: {} for cell in library.cells}}


def test_a_failed_extraction_leaves_the_kept_one(tmp_path, monkeypatch):
    monkeypatch.setattr(extraction, "extract_library", library_run)
    folder = tmp_path / "sky130A"
    said = []
    record = extract_kit_cells(folder=folder, progress=said.append)
    assert sorted(path.name for path in folder.glob("*.spice")) == sorted(f"{cell}.spice" for cell in CELLS)
    assert json.loads((folder / "record.json").read_text()) == record
    assert extracted_netlist(GPIO, folder=folder) == folder / f"{GPIO}.spice"

    # kept while its inputs stand
    assert extract_kit_cells(folder=folder, progress=said.append) == record
    assert said[-1].startswith("kit cells: reused the extraction in")

    def broken(library, source, run_dir, kit, pdk_root):
        raise ExtractionError("Magic stopped")

    monkeypatch.setattr(extraction, "extract_library", broken)
    (folder / "record.json").write_text(json.dumps({**record, "inputs": {}}))
    with pytest.raises(ExtractionError, match="Magic stopped"):
        extract_kit_cells(folder=folder)
    assert sorted(path.name for path in folder.glob("*.spice")) == sorted(f"{cell}.spice" for cell in CELLS)


def test_a_missing_extraction_is_named(tmp_path):
    with pytest.raises(ExtractionError, match="no extraction of .* run python -m fern.paths.extraction first"):
        extracted_netlist(GPIO, folder=tmp_path)


def test_an_unknown_library_source_fails(tmp_path):
    with pytest.raises(ExtractionError, match="library nokit is not one FERN extracts"):
        extract_kit_cells(folder=tmp_path / "kit", sources={"nokit": "gds"})


def test_the_command_line_says_one_line_on_bad_input(tmp_path, capsys):
    assert extraction.main(["--kit", "nokit", "--folder", str(tmp_path / "kit")]) == 1
    said = capsys.readouterr().err.strip().splitlines()
    assert len(said) == 1 and said[0].startswith("fern.paths.extraction: kit 'nokit' not found: no folder ")


# the hd cells from the kit's layout, for real

def test_hd_cells_from_the_kit_layout_pass_lvs(tmp_path):
    found = extract_library(LIBRARIES["sky130_fd_sc_hd"], "gds", tmp_path, "sky130A", None)
    for cell in HD_CELLS:
        entry = found["cells"][cell]
        assert entry["lvs"] == MATCH
        assert entry["capacitors"] > 0 and entry["capacitance_f"] > 1e-16
        assert entry["extraction_errors"] == {} and entry["read_errors"] == []
    inv = (tmp_path / "sky130_fd_sc_hd__inv_4.spice").read_text()
    assert ".subckt sky130_fd_sc_hd__inv_4 " in inv and " ad=" in inv and " ps=" in inv


# cells for the paths

def test_extracted_cells_take_both_esd_cards(tmp_path):
    folder = tmp_path / "sky130A"
    folder.mkdir()
    (folder / "record.json").write_text(json.dumps({"libraries": {"io": {"magic": "8.3.629"}}}))
    for cell in HD_CELLS:
        (folder / f"{cell}.spice").write_text(f".subckt {cell} A VGND VNB VPB VPWR Y\n.ends\n")
    card = f"{ESD_MODEL} ad=3.767 pd=11.97 as=3.767 ps=11.97 w=5.57 l=0.6\n"
    (folder / f"{GPIO}.spice").write_text(f".subckt {GPIO} PAD IN VSSD\nX1066 IN VSSD VSSD VSSD {card}"
                                          f"X1067 PAD VSSD IN VSSD {card}.ends\n")
    cells = kit_cells(tmp_path / "run", "tt", 25, "wmin", netlists="extracted", folder=folder)
    text = cells.path.read_text()
    assert text.count("* FERN substitute wmin:") == ESD_CARDS["extracted"] == 2
    assert "Magic 8.3.629" in cells.source and "extracted from its layout" in cells.source
    new = [line for line in text.splitlines() if line.startswith("X1067 ")][0]
    values = dict(word.split("=") for word in new.split() if "=" in word)
    assert float(values["m"]) * float(values["ad"]) == pytest.approx(3.767, rel=1e-8)
    assert float(values["m"]) * float(values["w"]) == pytest.approx(5.57, rel=1e-8)

    (folder / f"{GPIO}.spice").write_text(f".subckt {GPIO} PAD IN VSSD\nX1066 IN VSSD VSSD VSSD {card}.ends\n")
    with pytest.raises(Exception, match="appears 1 times, twice was expected"):
        kit_cells(tmp_path / "run", "tt", 25, "wmin", netlists="extracted", folder=folder)
    with pytest.raises(ValueError, match="cell netlists 'nokit' are not known, they are extracted or plain"):
        kit_cells(tmp_path / "run", "tt", 25, "wmin", netlists="nokit", folder=folder)


# the netlist that is simulated

MAGIC_FLAT = """\
* NGSPICE file created from top.ext - technology: sky130A

.subckt top A Y VGND VPWR
X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=0.65 l=0.15
X1 VGND A Y VGND sky130_fd_pr__nfet_01v8 ad=0.3 pd=3 as=0.4 ps=4 w=0.65 l=0.15
X2 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt ad=0.2 pd=2 as=0.2 ps=2 w=1
+ l=0.15
X3 Y A inner VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
R0 inner VGND sky130_fd_pr__res_generic_m1 w=0.26 l=10m
R1 A Y sky130_fd_pr__res_generic_m2 w=0.26 l=10m
C0 A Y 0.35f
C1 island Y 0.1f
C2 island VGND 0
C3 Y VGND 1.5e-15 $ **FLOATING
.ends
"""


def cards(text):
    return [line.split() for line in text.splitlines() if line[:1] in "XRC"]


def test_the_simulated_netlist_joins_shorts_merges_fingers_and_leaks_floating_metal():
    text, counts = simulation_netlist(MAGIC_FLAT, "top", "flat")
    assert counts == {"metal_shorts": 1, "zero_capacitors": 1, "parallel_merged": 1, "floating_nodes": 1}
    found = {words[0]: words for words in cards(text)}

    # the short between inner and VGND is joined, the one between two pins stays
    assert "R0" not in found and found["R1"][1:3] == ["A", "Y"]
    assert found["X3"][1:5] == ["Y", "A", "VGND", "VGND"]

    # X1 is X0 turned round: one card, drain and source areas swapped back, means taken
    values = dict(word.split("=") for word in found["X0"] if "=" in word)
    assert found["X0"][1:6] == ["VGND", "A", "Y", "VGND", "sky130_fd_pr__nfet_01v8"] and "X1" not in found
    assert values["m"] == "2" and (values["w"], values["l"]) == ("0.65", "0.15")
    assert float(values["ad"]) * 2 == pytest.approx(0.2 + 0.3) and float(values["as"]) * 2 == pytest.approx(0.1 + 0.4)
    assert float(values["pd"]) * 2 == pytest.approx(2 + 3) and float(values["ps"]) * 2 == pytest.approx(1 + 4)
    assert found["X2"][-2:] == ["w=1", "l=0.15"]

    # the zero capacitor goes, and the island that only capacitors reach gets its leak
    assert "C2" not in found and found["C3"][:4] == ["C3", "Y", "VGND", "1.5e-15"]
    assert found["Rfern_leak0"] == ["Rfern_leak0", "island", "0", f"{extraction.LEAK:g}"]
    assert text.splitlines()[0].startswith("* NGSPICE file created")
    assert extraction.floating_nodes(cards(text), {"A", "Y", "VGND", "VPWR"}) == []


def test_a_netlist_without_its_cell_or_with_an_unknown_card_fails():
    with pytest.raises(ExtractionError, match="flat: no whole subcircuit other"):
        simulation_netlist(MAGIC_FLAT, "other", "flat")
    with pytest.raises(ExtractionError, match="flat: no whole subcircuit top"):
        simulation_netlist(MAGIC_FLAT.replace(".ends\n", ""), "top", "flat")
    with pytest.raises(ExtractionError, match="flat: card L0 of top is not one FERN reads"):
        simulation_netlist(MAGIC_FLAT.replace("C0 A Y", "L0 A Y"), "top", "flat")


def test_merged_fingers_keep_every_sidewall():
    # Magic gives a shared diffusion's whole perimeter to one finger, and the kit's cards take
    # max(pd - w, 0) as a finger's sidewall
    cards = [["X0", "d", "g", "s", "b", "sky130_fd_pr__nfet_g5v0d10v5", "ad=20", "pd=116.97", "as=5", "ps=0",
              "w=7", "l=0.5"]]
    cards += [[f"X{index}", "d", "g", "s", "b", "sky130_fd_pr__nfet_g5v0d10v5", "ad=0", "pd=0", "as=5", "ps=12",
               "w=7", "l=0.5"] for index in (1, 2, 3)]
    merged, count = extraction._merge_parallel(cards)
    assert count == 3 and len(merged) == 1
    values = dict(word.split("=") for word in merged[0] if "=" in word)
    assert values["m"] == "4"
    assert 4 * (float(values["pd"]) - 7) == pytest.approx(109.97, rel=1e-9)
    assert 4 * (float(values["ps"]) - 7) == pytest.approx(3 * 5, rel=1e-9)
    assert 4 * float(values["ad"]) == pytest.approx(20) and 4 * float(values["as"]) == pytest.approx(20)
    # a mean perimeter would have left 4 * (116.97 / 4 - 7) = 88.97 um of sidewall
    before, after = extraction.junction_totals(cards), extraction.junction_totals(merged)
    assert list(after) == list(before) == ["sky130_fd_pr__nfet_g5v0d10v5"]
    assert after["sky130_fd_pr__nfet_g5v0d10v5"] == pytest.approx(before["sky130_fd_pr__nfet_g5v0d10v5"], rel=1e-12)
    assert before["sky130_fd_pr__nfet_g5v0d10v5"] == pytest.approx((28, 40, 109.97 + 15), rel=1e-12)


def test_a_merge_that_changes_a_total_fails(monkeypatch):
    cards = [["X0", "d", "g", "s", "b", "sky130_fd_pr__nfet_01v8", "ad=1", "pd=4", "as=1", "ps=4", "w=1", "l=0.15"],
             ["X1", "d", "g", "s", "b", "sky130_fd_pr__nfet_01v8", "ad=1", "pd=0.2", "as=1", "ps=4", "w=1", "l=0.15"]]

    def mean_perimeter(members, width):
        return {key: sum(float(fields[key]) for _, fields in members) / len(members) for key in extraction.JUNCTIONS}

    monkeypatch.setattr(extraction, "merged_junctions", mean_perimeter)
    with pytest.raises(ExtractionError, match="merging the fingers of sky130_fd_pr__nfet_01v8 changed its totals of m w, junction "
                                              "area and sidewall"):
        extraction._merge_parallel(cards)


def test_property_errors_are_no_match():
    text = "Final result: Circuits match uniquely.\nProperty errors were found.\n"
    assert lvs_verdict(text, "out") == "Circuits match uniquely. Property errors were found."
    assert lvs_verdict(text, "out") != MATCH


def test_a_changed_script_or_preparation_extracts_again(tmp_path, monkeypatch):
    monkeypatch.setattr(extraction, "extract_library", library_run)
    folder = tmp_path / "sky130A"
    said = []
    extract_kit_cells(folder=folder, progress=said.append)
    script = tmp_path / "extract_cells.tcl"
    script.write_text(extraction.SCRIPT.read_text() + "# another step\n")
    monkeypatch.setattr(extraction, "SCRIPT", script)
    extract_kit_cells(folder=folder, progress=said.append)
    assert [line.split(":")[1].split()[0] for line in said] == ["extracted", "extracted"]
    extract_kit_cells(folder=folder, progress=said.append)
    assert said[-1].startswith("kit cells: reused")
