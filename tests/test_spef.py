import re
from dataclasses import replace

import numpy as np
import pytest

from fern.geometry import load_cases
from fern.model import Segment
from fern.netlist import RCModel, line_nodes
from fern.parasitics.capacitance import NodeCapacitance
from fern.parasitics.spef import (PATH_KINDS, harness_text, line_capacitance, spef_text, write_design, write_harness,
                       write_spef)
from fern.provenance import CASES_FILE

ORIGIN = {"kit": "sky130A", "corner": "tt", "temp": 25.0, "res_setting": "nom", "sigma_si": 1e4, "h_si": 300e-6}
SEGMENTS = 4


def synthetic(name, count=SEGMENTS):
    """RC model of a committed case with unequal values at every node, pair
    and segment, and coupling between neighbouring lines."""
    case = load_cases(CASES_FILE)[name]
    segments = []
    for number, line in enumerate(case.lines):
        step = (line.x1 - line.x0) / count
        for position in range(count):
            segments.append(Segment(len(segments), number, line.net, position, line.layer,
                                    line.x0 + position * step, line.x0 + (position + 1) * step, line.y,
                                    line.width, 4.0211e-6, 0.845e-6))
    r_dc = np.array([1.0 + 0.01 * index for index in range(len(segments))])
    model = RCModel(case=name, segments=tuple(segments), r_dc=r_dc, capacitance=None, info=dict(ORIGIN))
    nodes = line_nodes(model)
    ground = {node: (1.0 + line + 0.1 * k) * 1e-15
              for line, net in enumerate(model.nets) for k, node in enumerate(nodes[net])}
    coupling = {}
    for line, (first, second) in enumerate(zip(model.nets, model.nets[1:])):
        for k, (a, b) in enumerate(zip(nodes[first], nodes[second])):
            coupling[a, b] = (2.0 + line + 0.01 * k) * 1e-15
    model.capacitance = NodeCapacitance(ground=ground, coupling=coupling)
    return case, model


def sections(text):
    """Each D_NET of a SPEF as its total and its CONN, CAP and RES lines."""
    nets = {}
    for block in re.findall(r"^\*D_NET (.*?)^\*END$", text, re.MULTILINE | re.DOTALL):
        head, *rest = block.strip().splitlines()
        name, total = head.split()
        current = None
        parts = {"total": float(total), "CONN": [], "CAP": [], "RES": []}
        for line in rest:
            if line.startswith("*") and line[1:] in ("CONN", "CAP", "RES"):
                current = line[1:]
            else:
                parts[current].append(line.split())
        nets[name] = parts
    return nets


def test_header_states_units_and_no_date():
    case, model = synthetic("m4_sig3")
    text = spef_text(case, model, "in_clk")
    for line in ("*T_UNIT 1 NS", "*C_UNIT 1 FF", "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY", "*DIVIDER /",
                 "*DELIMITER :", '*SPEF "IEEE 1481-1998"', '*DESIGN "m4_sig3_in_clk"'):
        assert line in text.splitlines()
    assert re.search(r'^\*DATE "none"$', text, re.MULTILINE)
    assert not re.search(r"\d{4}-\d\d-\d\d|\d\d:\d\d", text)


def test_same_output_twice(tmp_path):
    case, model = synthetic("m5_ring_bus")
    for kind in PATH_KINDS:
        first = write_spef(case, model, kind, tmp_path / "first.spef").read_bytes()
        second = write_spef(case, model, kind, tmp_path / "second.spef").read_bytes()
        assert first == second
        assert harness_text(case, model, kind) == harness_text(case, model, kind)


def test_same_output_whatever_the_order_of_the_extraction():
    # Magic lists its capacitors in an order that changes from run to run
    case, model = synthetic("m4_sig8")
    capacitance = model.capacitance
    shuffled = NodeCapacitance(dict(reversed(capacitance.ground.items())),
                               dict(reversed(capacitance.coupling.items())))
    for kind in PATH_KINDS:
        assert spef_text(case, model, kind) == spef_text(case, replace(model, capacitance=shuffled), kind)


@pytest.mark.parametrize("name", ["m4_sig3", "m5_pg_sig", "m5_ring_bus"])
def test_total_is_the_sum_of_its_caps(name):
    case, model = synthetic(name)
    nets = sections(spef_text(case, model, "in_inv"))
    expected = line_capacitance(case, model)
    assert list(nets) == [line.net for line in case.lines if line.kind == "signal"]
    for net, parts in nets.items():
        assert parts["total"] == pytest.approx(sum(float(entry[-1]) for entry in parts["CAP"]), rel=1e-8)
        assert parts["total"] == pytest.approx(expected[net] * 1e15, rel=1e-8)


def test_resistors_chain_driver_pin_to_load_pin():
    case, model = synthetic("m4_sig3")
    for name, kind in PATH_KINDS.items():
        for net, parts in sections(spef_text(case, model, name)).items():
            resistors = parts["RES"]
            segments = model.line_segments(net)
            assert len(resistors) == len(segments) == SEGMENTS
            assert resistors[0][1] == f"driver_{net}:{kind.driver_pin}"
            assert resistors[-1][2] == f"load_{net}:{kind.load_pin}"
            for k, (entry, segment) in enumerate(zip(resistors, segments)):
                assert entry[0] == str(k + 1)
                if k:
                    assert entry[1] == resistors[k - 1][2]
                assert float(entry[3]) == pytest.approx(model.r_dc[segment.index], rel=1e-8)
            assert parts["CONN"] == [["*I", f"driver_{net}:{kind.driver_pin}", "O", "*D", kind.driver],
                                     ["*I", f"load_{net}:{kind.load_pin}", "I"]]


def test_bus_coupling_is_written_as_ground():
    case, model = synthetic("m5_pg_sig")
    text = spef_text(case, model, "in_clk")
    assert not re.search(r"\bvdd|\bvss", text.split("*D_NET", 1)[1])
    nets = sections(text)
    assert list(nets) == ["sig0"]
    names = ["driver_sig0:IN"] + [f"sig0:{k}" for k in range(1, SEGMENTS)] + ["load_sig0:A"]
    caps = nets["sig0"]["CAP"]
    assert all(len(entry) == 3 for entry in caps)
    coupling = model.capacitance.coupling
    for k, (entry, node) in enumerate(zip(caps, names)):
        expected = (model.capacitance.ground[f"sig0_{k}"] + coupling[f"vss_{k}", f"sig0_{k}"]
                    + coupling[f"sig0_{k}", f"vdd_{k}"])
        assert entry[1] == node
        assert float(entry[2]) == pytest.approx(expected * 1e15, rel=1e-8)


def test_signal_coupling_stays_coupling_in_both_nets():
    case, model = synthetic("m4_sig3")
    nets = sections(spef_text(case, model, "out_pad"))
    value = model.capacitance.coupling["sig0_2", "sig1_2"] * 1e15
    first = [entry for entry in nets["sig0"]["CAP"] if entry[1:3] == ["sig0:2", "sig1:2"]]
    second = [entry for entry in nets["sig1"]["CAP"] if entry[1:3] == ["sig1:2", "sig0:2"]]
    assert len(first) == len(second) == 1
    assert float(first[0][3]) == float(second[0][3]) == pytest.approx(value, rel=1e-8)
    assert not [entry for entry in nets["sig0"]["CAP"] if "sig2" in " ".join(entry)]


def test_harness_of_each_path_kind():
    case, model = synthetic("m4_sig3")
    text = harness_text(case, model, "in_dff")
    assert "module m4_sig3_in_dff (clk, pad_sig0, pad_sig1, pad_sig2, out_sig0, out_sig1, out_sig2);" in text
    assert "supply1 vccd, vddio, vdda;" in text and "supply0 vssd, vssio, vssa;" in text
    assert "wire sig0, sig1, sig2;" in text
    assert text.count("sky130_fd_io__top_gpiov2 driver_sig") == 3
    assert text.count("sky130_fd_sc_hd__dfxtp_1 load_sig") == 3
    assert ".PAD(pad_sig1), .IN(sig1)," in text and ".D(sig1), .Q(out_sig1), .CLK(clk)," in text
    assert ".DM({vssd, vssd, vccd}), .INP_DIS(vssd), .OE_N(vccd), .OUT(vssd)," in text
    assert text.rstrip().endswith("endmodule")

    text = harness_text(case, model, "out_pad")
    assert "module m4_sig3_out_pad (in_sig0, in_sig1, in_sig2, pad_sig0, pad_sig1, pad_sig2);" in text
    assert ".A(in_sig2), .X(sig2)," in text and ".OUT(sig2), .PAD(pad_sig2)," in text
    assert ".DM({vccd, vccd, vssd}), .INP_DIS(vccd), .OE_N(vssd)," in text
    assert "clk" not in text

    for name in ("in_clk", "in_inv"):
        text = harness_text(case, model, name)
        assert not re.search(r"\bclk\b|\.CLK\(", text)
        assert text.count(f"{PATH_KINDS[name].load} load_sig") == 3


def test_harness_leaves_the_buses_out():
    case, model = synthetic("m5_ring_bus")
    text = harness_text(case, model, "in_inv")
    assert "wire sig0;" in text
    for bus in ("vddio", "vccd"):
        assert f"wire {bus}" not in text
    assert "vssd" in text


def test_design_files_and_totals(tmp_path):
    case, model = synthetic("m4_sig3")
    harness = write_design(case, model, "out_pad", tmp_path)
    assert harness.design == "m4_sig3_out_pad"
    assert harness.verilog.read_text() == harness_text(case, model, "out_pad")
    assert harness.spef.read_text() == spef_text(case, model, "out_pad")
    assert harness.drivers == {"sig0": "driver_sig0/X", "sig1": "driver_sig1/X", "sig2": "driver_sig2/X"}
    # the middle line couples to both neighbours
    assert harness.capacitance["sig1"] > harness.capacitance["sig0"]


def test_unknown_path_kind(tmp_path):
    case, model = synthetic("m4_sig3")
    with pytest.raises(ValueError, match=r"path kind 'in_buf' is not known, the path kinds are in_clk"):
        write_harness(case, model, "in_buf", tmp_path / "h.v")


def test_case_without_signal_line():
    case, model = synthetic("m5_bus_pair")
    with pytest.raises(ValueError, match="case m5_bus_pair has no signal line"):
        spef_text(case, model, "in_clk")


def test_model_of_another_case():
    case, _ = synthetic("m4_sig3")
    _, model = synthetic("m4_sig8")
    with pytest.raises(ValueError, match="model of case 'm4_sig8' given with case 'm4_sig3'"):
        spef_text(case, model, "in_clk")


def test_bad_capacitance_and_resistance():
    case, model = synthetic("m4_sig3")
    negative = replace(model, capacitance=NodeCapacitance({**model.capacitance.ground, "sig1_2": -1e-18},
                                                          model.capacitance.coupling))
    with pytest.raises(ValueError, match=r"capacitance -1e-18 F between sig1_2 and ground"):
        spef_text(case, negative, "in_clk")
    stray = replace(model, capacitance=NodeCapacitance({**model.capacitance.ground, "sig9_0": 1e-15},
                                                       model.capacitance.coupling))
    with pytest.raises(ValueError, match="capacitance at node sig9_0, which is not a segment node"):
        spef_text(case, stray, "in_clk")
    with pytest.raises(ValueError, match="carries no capacitance"):
        spef_text(case, replace(model, capacitance=None), "in_clk")
    r_dc = model.r_dc.copy()
    r_dc[3] = 0.0
    with pytest.raises(ValueError, match="R_DC must be one positive value per segment"):
        spef_text(case, replace(model, r_dc=r_dc), "in_clk")
