from dataclasses import replace

import numpy as np
import pytest

from fern.common import committed_case
from fern.geometry import load_cases
from fern.mesh import build_mesh
from fern.model import SegmentModel
from fern.parasitics.capacitance import (CapacitanceError, Extraction, extract, farads, hand_difference,
                                         isolated_line, lef_capacitance, parse_spice, read_lef_capacitance, split,
                                         substrate_name)
from fern.provenance import CASES_FILE
from fern.tech import TechError, load_stack

NETS = ("sig0", "sig1", "sig2")
MAGIC_OUTPUT = """\
* SPICE3 file created from m4_sig3.ext - technology: sky130A

.option scale=10m

C0 sig1 sig2 29.9363f
C1 sig0 sig1 0.0299363p
C2 sig0 SUB 24.5712f
C3 sig1 SUB 8.17903f
C4 sig2 SUB 24.5712f
"""


def test_ground_coupling_and_units():
    ground, coupling = parse_spice(MAGIC_OUTPUT, NETS, "sample")
    assert ground == pytest.approx({"sig0": 24.5712e-15, "sig1": 8.17903e-15, "sig2": 24.5712e-15}, rel=1e-12)
    # pairs in the case's line order, whatever order Magic wrote them in
    assert list(coupling) == [("sig0", "sig1"), ("sig1", "sig2")]
    assert coupling[("sig0", "sig1")] == pytest.approx(29.9363e-15, rel=1e-12)


def test_floating_comment_is_accepted():
    text = "* SPICE3 file\n.option scale=10m\nC0 sig0 SUB 0.15179p **FLOATING\n"
    ground, coupling = parse_spice(text, ("sig0",), "m4_long")
    assert ground == {"sig0": pytest.approx(151.79e-15, rel=1e-12)} and coupling == {}


def test_suffixes():
    assert farads("2") == 2.0
    assert farads("3a") == pytest.approx(3e-18)
    assert farads("1.5N") == pytest.approx(1.5e-9)
    for bad in ("12x", "f", "-1f", "inf", ""):
        with pytest.raises(ValueError):
            farads(bad)


@pytest.mark.parametrize("line, message", [
    ("R0 sig0 sig1 12", "not a line that the reader knows"),
    ("C9 sig0 sig3 1f", "net sig3 is not a net of the case"),
    ("C9 sig0 sig0 1f", "to itself"),
    ("C9 sig0 SUB 1q", "is not a capacitance"),
    (".subckt m4_sig3 sig0", "not a line that the reader knows"),
])
def test_unknown_lines_fail(line, message):
    with pytest.raises(CapacitanceError, match=message):
        parse_spice(MAGIC_OUTPUT + line + "\n", NETS, "sample")


def test_missing_net_fails():
    text = "\n".join(line for line in MAGIC_OUTPUT.splitlines() if "sig2" not in line)
    with pytest.raises(CapacitanceError, match="no capacitance for net sig2"):
        parse_spice(text, NETS, "sample")


LEF = """\
LAYER met4
  TYPE ROUTING ;
  EDGECAPACITANCE 36.676E-6 ;
  CAPACITANCE CPERSQDIST 8.41537E-6 ;
END met4
"""


def test_lef_values_and_units():
    area, edge = read_lef_capacitance(LEF, "met4", "sample.tlef")
    assert area == pytest.approx(8.41537e-6, rel=1e-12)  # F/m2
    assert edge == pytest.approx(36.676e-12, rel=1e-12)  # F/m
    # 0.3 um by 2000 um: 5.049 fF of plate and 146.73 fF of fringe
    assert isolated_line(0.3e-6, 2000e-6, area, edge) == pytest.approx(151.7753e-15, rel=1e-6)


@pytest.mark.parametrize("text, message", [
    (LEF.replace("met4", "met5"), "no LAYER met4"),
    (LEF.replace("  EDGECAPACITANCE 36.676E-6 ;\n", ""), "0 edge capacitance"),
    (LEF.replace("8.41537E-6", "8.4x"), "not a number"),
    (LEF.replace("  TYPE ROUTING ;\n", "  EDGECAPACITANCE 1E-6 ;\n"), "2 edge capacitance"),
])
def test_lef_faults(text, message):
    with pytest.raises(TechError, match=message):
        read_lef_capacitance(text, "met4", "sample.tlef")


def test_hand_bound_just_past():
    hand = 100e-15
    assert hand_difference(101.99e-15, hand) == pytest.approx(0.0199)
    assert hand_difference(98.01e-15, hand) == pytest.approx(-0.0199)
    for extracted in (102.01e-15, 97.99e-15):
        with pytest.raises(CapacitanceError, match="past the bound of 2 %"):
            hand_difference(extracted, hand)
    with pytest.raises(CapacitanceError, match="above 0"):
        hand_difference(float("nan"), hand)


def test_m4_long_against_the_technology_lef(tmp_path):
    case = committed_case("m4_long")
    extraction = extract(case, CASES_FILE.parent / "m4_long.gds", tmp_path)
    area, edge, _ = lef_capacitance("met4")
    line = case.lines[0]
    hand = isolated_line(line.width, line.x1 - line.x0, area, edge)
    assert abs(hand_difference(extraction.ground["sig0"], hand)) < 0.001
    assert extraction.magic.startswith("8.3")
    # Magic ran in its own folder, never beside the committed GDS
    assert (tmp_path / "m4_long.ext").is_file()
    assert not list(CASES_FILE.parent.glob("*.ext"))


def _model(case, stack):
    segments = build_mesh(case, stack, 1e9).segments
    return SegmentModel(case=case.name, freq=1e9, segments=segments, resistance=np.eye(1), inductance=np.eye(1))


@pytest.mark.parametrize("name", list(load_cases(CASES_FILE)))
def test_split_keeps_the_total(name, tmp_path):
    case = committed_case(name)
    extraction = extract(case, CASES_FILE.parent / f"{name}.gds", tmp_path)
    nodes = split(extraction, _model(case, load_stack("tt")))
    assert nodes.sum() == pytest.approx(extraction.sum(), rel=1e-12)
    for net in extraction.ground:
        share = sum(value for node, value in nodes.ground.items() if node.rsplit("_", 1)[0] == net)
        assert share == pytest.approx(extraction.ground[net], rel=1e-12)


def test_split_is_a_pi_model_and_joins_equal_positions():
    stack = load_stack("tt")
    case = committed_case("m4_sig3")
    model = _model(case, stack)
    extraction = Extraction("m4_sig3", {"sig0": 10e-15, "sig1": 20e-15, "sig2": 30e-15},
                            {("sig0", "sig1"): 5e-15})
    nodes = split(extraction, model)
    count = len(model.line_segments("sig0"))
    # equal segments: half a share at each end node, a whole share inside
    assert nodes.ground["sig0_0"] == pytest.approx(10e-15 / count / 2)
    assert nodes.ground["sig0_1"] == pytest.approx(10e-15 / count)
    assert nodes.ground[f"sig1_{count}"] == pytest.approx(20e-15 / count / 2)
    assert set(nodes.coupling) == {(f"sig0_{k}", f"sig1_{k}") for k in range(count + 1)}

    # a line cut at other positions has no node to join
    moved = tuple(replace(segment, x0=segment.x0 + 1e-6, x1=segment.x1 + 1e-6) if segment.net == "sig1" else segment
                  for segment in model.segments)
    with pytest.raises(CapacitanceError, match="different axial positions"):
        split(extraction, replace(model, segments=moved))


def test_missing_magic_names_the_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    case = committed_case("m4_sig3")
    with pytest.raises(CapacitanceError, match=f"magic is not on PATH, run folder {tmp_path}"):
        extract(case, CASES_FILE.parent / "m4_sig3.gds", tmp_path)


def test_garbled_gds_is_a_magic_error(tmp_path):
    garbled = tmp_path / "in" / "m4_sig3.gds"
    garbled.parent.mkdir()
    garbled.write_bytes(b"\x00\x06\x00\x02not a layout at all")
    with pytest.raises(CapacitanceError, match=f"run folder {tmp_path / 'run'}"):
        extract(committed_case("m4_sig3"), garbled, tmp_path / "run")


def test_a_net_of_another_case_fails(tmp_path):
    # the m4_sig3 layout read as a case with only two lines
    case = committed_case("m4_sig3")
    two = replace(case, lines=case.lines[:2])
    with pytest.raises(CapacitanceError, match="net sig2 is not a net of the case"):
        extract(two, CASES_FILE.parent / "m4_sig3.gds", tmp_path)


def test_substrate_name_follows_the_ext_file(tmp_path):
    # the kit's start-up file names the substrate VSUBS, a bare start SUB
    text = "C0 sig0 VSUBS 0.15179p **FLOATING\n"
    assert parse_spice(text, ("sig0",), "kit start", substrate="VSUBS")[0] == {"sig0": pytest.approx(151.79e-15)}
    with pytest.raises(CapacitanceError, match="net VSUBS is not a net of the case"):
        parse_spice(text, ("sig0",), "bare start")
    with pytest.raises(CapacitanceError, match="has the name of a net"):
        parse_spice(text, ("sig0", "SUB"), "clash")
    ext = tmp_path / "m4_long.ext"
    ext.write_text('tech sky130A\nsubstrate "VSUBS" 0 0 -1 -1 space\n')
    assert substrate_name(ext, tmp_path) == "VSUBS"
    ext.write_text("tech sky130A\n")
    with pytest.raises(CapacitanceError, match="names 0 substrate nodes"):
        substrate_name(ext, tmp_path)
    with pytest.raises(CapacitanceError, match="magic wrote no absent.ext"):
        substrate_name(tmp_path / "absent.ext", tmp_path)
