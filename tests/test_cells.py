from pathlib import Path

import pytest

from fern.parasitics.spef import GPIO
from fern.paths.cells import HD_CELLS, instance, kit_cells, prepare, signoff_cells, subckt_ports
from fern.paths.gpio import ESD_MODEL, LIBRARY, SPICEINIT, kit_path
from fern.paths.spicetext import statements, subckt_tree
from fern.tech import TechError

TREE = """* top of a made-up netlist
.subckt top a b
xmid a n1 mid
r1 n1 b 10
.ends top
.subckt unused a
+ b
xleaf a b leaf
.ends unused
.subckt mid p q
xleaf p q leaf w=1
.ends mid
.subckt leaf x y
r1 x y 1
.ends leaf
"""

HD_TEXT = "".join(f".subckt {cell} A VGND VNB VPB VPWR X\nr1 A X 1\n.ends\n" for cell in HD_CELLS)
GPIO_TEXT = f""".SUBCKT {GPIO} PAD IN VSSD
XI1 PAD IN VSSD VSSD sky130_fd_pr__esd_nfet_g5v0d10v5 m=1 w=5.4 l=0.6 mult=1
+ sa=0.0 sb=0.0 sd=0.0
.ENDS
"""


def fake_kit(root, hd=HD_TEXT, io=GPIO_TEXT):
    """A PDK root whose sky130A holds only the files that kit_cells reads."""
    kit = Path(root) / "sky130A"
    for relative, text in ((LIBRARY, "* library\n"), (SPICEINIT, "set ngbehavior=hsa\n"),
                           ("{kit}/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice", hd),
                           ("{kit}/libs.ref/sky130_fd_io/spice/sky130_fd_io.spice", io)):
        path = kit.parent / relative.format(kit="sky130A")
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return str(root)


# statements

def test_continuation_lines_join_the_card_above():
    text = "* note\nxa 1 2 cell\n+ w=1\n+ l=2\nr1 1 0 5\n"
    assert statements(text) == [(0, 1, "* note"), (1, 4, "xa 1 2 cell w=1 l=2"), (4, 5, "r1 1 0 5")]


# subcircuit ports and trees

def test_ports_of_a_subcircuit_drop_its_parameters():
    text = ".subckt cell a b\n+ c w=1\n.ends\n.SUBCKT other d\n.ends\n"
    assert subckt_ports(text, "cell", "net.spice") == ["a", "b", "c"]
    assert subckt_ports(text, "OTHER", "net.spice") == ["d"]


def test_a_missing_or_doubled_subcircuit_has_no_ports():
    with pytest.raises(TechError, match="net.spice: subcircuit absent is defined 0 times"):
        subckt_ports(TREE, "absent", "net.spice")
    with pytest.raises(TechError, match="net.spice: subcircuit leaf is defined 2 times"):
        subckt_ports(TREE + ".subckt leaf x y\n.ends\n", "leaf", "net.spice")


def test_tree_keeps_called_subcircuits_two_levels_down():
    tree = subckt_tree(TREE, "top", "net.spice")
    lines = TREE.splitlines(keepends=True)
    assert tree == "".join(lines[1:5] + lines[9:15])
    assert "unused" not in tree

    # from the middle, the top is not called
    assert subckt_tree(TREE, "MID", "net.spice") == "".join(lines[9:15])


def test_tree_of_a_missing_top_fails():
    with pytest.raises(TechError, match="net.spice: subcircuit absent is not defined"):
        subckt_tree(TREE, "absent", "net.spice")


def test_tree_with_a_doubled_subcircuit_fails():
    with pytest.raises(TechError, match="net.spice: subcircuit leaf is defined twice"):
        subckt_tree(TREE + ".subckt leaf x y\nr1 x y 2\n.ends\n", "top", "net.spice")


# instance cards

def test_instance_card_follows_the_port_order():
    card = instance("load", "cell", ["A", "VGND", "X"], {"X": "out", "A": "far", "VGND": "vssd"})
    assert card == "xload far vssd out cell"


def test_instance_with_a_port_missing_or_unknown_fails():
    with pytest.raises(ValueError, match="instance load of cell: no node for port VGND"):
        instance("load", "cell", ["A", "VGND", "X"], {"A": "far", "X": "out"})
    with pytest.raises(ValueError, match="instance load of cell: Q is not a port of the cell"):
        instance("load", "cell", ["A", "X"], {"A": "far", "X": "out", "Q": "q"})


# cells from the kit

def test_kit_cells_hold_the_path_cells_once(tmp_path):
    cells = kit_cells(tmp_path / "run", "ss", -40, "wmin")
    text = cells.path.read_text()
    assert cells.path == (tmp_path / "run" / "cells.spice").resolve()
    for cell in HD_CELLS + (GPIO,):
        assert text.lower().count(f".subckt {cell.lower()} ") == 1
    assert text.count("* FERN substitute wmin:") == 1
    assert cells.models == f'.lib "{kit_path(LIBRARY)}" ss\n.temp -40'
    assert cells.ports["sky130_fd_sc_hd__dfxtp_1"] == ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert cells.ports[GPIO][5:8] == ["DM[2]", "DM[1]", "DM[0]"] and len(cells.ports[GPIO]) == 39
    assert "ss section" in cells.source


def test_kit_cells_of_a_kit_that_is_not_there(tmp_path):
    with pytest.raises(TechError, match="kit 'nokit' not found"):
        kit_cells(tmp_path, "tt", 25, "wmin", kit="nokit")


def test_fake_kit_cells_and_a_missing_cell(tmp_path):
    cells = kit_cells(tmp_path / "run", "tt", 25, "nfet", pdk_root=fake_kit(tmp_path / "kit"))
    assert cells.ports[GPIO] == ["PAD", "IN", "VSSD"]
    assert "sky130_fd_pr__nfet_g5v0d10v5 m=1 w=5.4 l=0.6" in cells.path.read_text()

    hd = HD_TEXT.replace("sky130_fd_sc_hd__inv_4 ", "sky130_fd_sc_hd__inv_2 ")
    with pytest.raises(TechError, match="subcircuit sky130_fd_sc_hd__inv_4 is defined 0 times"):
        kit_cells(tmp_path / "run", "tt", 25, "wmin", pdk_root=fake_kit(tmp_path / "no_inv", hd=hd))
    with pytest.raises(TechError, match=f"subcircuit {GPIO} is not defined"):
        kit_cells(tmp_path / "run", "tt", 25, "wmin", pdk_root=fake_kit(tmp_path / "no_gpio", io="* empty\n"))


def test_fake_kit_with_a_doubled_hd_cell_fails(tmp_path):
    hd = HD_TEXT + ".subckt sky130_fd_sc_hd__inv_4 A VGND VNB VPB VPWR Y\n.ends\n"
    with pytest.raises(TechError, match="subcircuit sky130_fd_sc_hd__inv_4 is defined 2 times"):
        kit_cells(tmp_path / "run", "tt", 25, "wmin", pdk_root=fake_kit(tmp_path / "kit", hd=hd))


# cells from signoff

def test_signoff_cells_and_missing_files(tmp_path):
    netlist, header = tmp_path / "cells.spice", tmp_path / "tt.header"
    netlist.write_text(HD_TEXT + GPIO_TEXT)
    header.write_text("* models\n")
    cells = signoff_cells(netlist, header, tmp_path / "run", "wmin", "tt", netlists="plain")
    assert cells.models == f'.include "{header}"'
    assert cells.path.read_text().count(f"{ESD_MODEL} m=0.308659617 w=17.495 l=0.6") == 1
    assert "the gpiov2 plain" in cells.source

    # the extracted gpiov2 holds the card twice, and the plain one once
    with pytest.raises(TechError, match="appears 1 times, twice was expected"):
        signoff_cells(netlist, header, tmp_path / "run", "wmin", "tt")

    with pytest.raises(TechError, match=f"signoff's cell netlist {tmp_path / 'absent.spice'} is missing"):
        signoff_cells(tmp_path / "absent.spice", header, tmp_path / "run", "wmin", "tt")
    with pytest.raises(TechError, match=f"signoff's model header {tmp_path / 'absent.header'} is missing"):
        signoff_cells(netlist, tmp_path / "absent.header", tmp_path / "run", "wmin", "tt")


def test_prepare_copies_the_kit_start_up_file(tmp_path):
    prepare(tmp_path / "rc")
    assert (tmp_path / "rc" / ".spiceinit").read_text() == Path(kit_path(SPICEINIT)).read_text()
    with pytest.raises(TechError, match="kit 'nokit' not found"):
        prepare(tmp_path / "other", kit="nokit")


def test_signoff_cells_write_an_included_netlist_in_place(tmp_path):
    # signoff includes a cell given as netlist = ... by reference
    gpio = tmp_path / "gpio.spice"
    card = f"{ESD_MODEL} ad=3.767 pd=11.97 as=3.767 ps=11.97 w=5.57 l=0.6\n"
    gpio.write_text(f".subckt {GPIO} PAD IN VSSD\nX1066 IN VSSD VSSD VSSD {card}X1067 PAD VSSD IN VSSD {card}.ends")
    netlist, header = tmp_path / "cells.spice", tmp_path / "tt.header"
    netlist.write_text(f'* cells\n.include "{gpio}"\n' + HD_TEXT)
    header.write_text("* models\n")
    cells = signoff_cells(netlist, header, tmp_path / "run", "wmin", "tt")
    text = cells.path.read_text()
    assert ".include" not in text.replace(f'* .include "{gpio}", written in place by FERN', "")
    assert text.count("* FERN substitute wmin:") == 2 and cells.netlists == "extracted"
    assert cells.ports[GPIO] == ["PAD", "IN", "VSSD"]

    netlist.write_text(f".include {tmp_path / 'absent.spice'}\n" + HD_TEXT)
    with pytest.raises(TechError, match=f"the included file {tmp_path / 'absent.spice'} is missing"):
        signoff_cells(netlist, header, tmp_path / "run", "wmin", "tt")
