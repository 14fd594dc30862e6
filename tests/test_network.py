import math
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from fern import network, ngspice
from fern.ngspice import sets_klu
from fern.model import Segment, SegmentModel
from fern.parasitics.capacitance import NodeCapacitance
from fern.netlist import write_full
from fern.network import (compare, end_nodes, port_circuits, port_deck, solve_ports,
                          spice_ports, terminations, worst)
from test_netlist import ORIGIN, synthetic_model


@dataclass(frozen=True)
class Line:
    net: str
    kind: str


@dataclass(frozen=True)
class Port:
    name: str
    line: str
    ret: str
    far_end_ohms: float | None = None


@dataclass(frozen=True)
class Case:
    name: str
    lines: tuple
    ports: tuple


def single_segments(case, resistance, inductance, freq=1e9):
    segments = tuple(Segment(i, i, line.net, 0, "met4", 0.0, 50e-6, i * 2e-6, 1e-6, 5e-6, 0.845e-6)
                     for i, line in enumerate(case.lines))
    return SegmentModel(case.name, freq, segments, np.array(resistance, dtype=float),
                        np.array(inductance, dtype=float), info=dict(ORIGIN))


def three_lines(freq):
    case = Case("trio", (Line("sig0", "signal"), Line("vss", "power"), Line("sig1", "signal")),
                (Port("sig0_gnd", "sig0", "0"), Port("sig1_gnd", "sig1", "0"),
                 Port("vss_gnd", "vss", "0"), Port("sig0_vss", "sig0", "vss"),
                 Port("sig1_vss", "sig1", "vss")))
    # segments in another line order than the case, so pins follow the model
    model = synthetic_model(("vss", "sig0", "sig1"), freq=freq, seed=7, case="trio")
    return case, model


def test_terminations_table():
    case, _ = three_lines(1e9)
    ground = terminations(case, case.ports[0])
    assert ground.ends == {"sig0": ("port", "ground"), "vss": ("ground", "ground"),
                           "sig1": (("res", 50.0), "open")}
    loop = terminations(case, case.ports[3])
    assert loop.ends == {"sig0": ("port", ("node", ("vss", "far"))),
                         "vss": ("ground", ("node", ("sig0", "far"))),
                         "sig1": (("res", 50.0), "open")}
    nodes = end_nodes(loop)
    assert nodes[("sig0", "near")] == "port_sig0_vss"
    assert nodes[("sig0", "far")] == nodes[("vss", "far")] not in ("0", "port_sig0_vss")
    assert nodes[("vss", "near")] == "0"
    assert len({nodes[("sig1", "near")], nodes[("sig1", "far")], nodes[("sig0", "far")]}) == 3


def test_terminations_reject_bad_ports():
    case, _ = three_lines(1e9)
    for port, message in ((Port("p", "nope", "0"), "drives 'nope'"),
                          (Port("p", "sig0", "sig0"), "neither node 0 nor another line"),
                          (Port("p", "sig0", "sig1"), "returns through signal line sig1")):
        with pytest.raises(ValueError, match=message):
            terminations(case, port)
    odd = Case("odd", (Line("a", "signal"), Line("b", "shield")), (Port("p", "a", "0"),))
    with pytest.raises(ValueError, match="kind 'shield'"):
        terminations(odd, odd.ports[0])


def test_single_segment_ground_port():
    case = Case("one", (Line("sig0", "signal"),), (Port("sig0_gnd", "sig0", "0"),))
    model = single_segments(case, [[1.3]], [[31e-12]], freq=2e9)
    expected = 1.3 + 2j * math.pi * 2e9 * 31e-12
    assert abs(solve_ports(model, case)["sig0_gnd"] - expected) <= 1e-12 * abs(expected)


def test_two_coupled_segments():
    case = Case("two", (Line("sig0", "signal"), Line("sig1", "signal"), Line("vss", "power")),
                (Port("sig0_gnd", "sig0", "0"), Port("sig0_vss", "sig0", "vss")))
    resistance = [[1.1, 0.2, 0.15], [0.2, 0.9, 0.1], [0.15, 0.1, 0.8]]
    inductance = [[30e-12, 14e-12, 18e-12], [14e-12, 28e-12, 9e-12], [18e-12, 9e-12, 33e-12]]
    model = single_segments(case, resistance, inductance, freq=5e9)
    z = model.impedance()
    solved = solve_ports(model, case)

    # quiet signal line carries no current, the grounded bus does
    expected = z[0, 0] - z[0, 2] ** 2 / z[2, 2]
    assert abs(solved["sig0_gnd"] - expected) <= 1e-12 * abs(expected)
    loop = z[0, 0] + z[2, 2] - 2 * z[0, 2]
    assert abs(solved["sig0_vss"] - loop) <= 1e-12 * abs(loop)

    quiet = Case("quiet", case.lines[:2], case.ports[:1])
    model = single_segments(quiet, [row[:2] for row in resistance[:2]],
                            [row[:2] for row in inductance[:2]], freq=5e9)
    assert abs(solve_ports(model, quiet)["sig0_gnd"] - z[0, 0]) <= 1e-12 * abs(z[0, 0])


def test_far_end_resistor_of_a_ground_and_a_loop_port():
    case = Case("two", (Line("sig0", "signal"), Line("vss", "power")),
                (Port("sig0_gnd", "sig0", "0", 40.0), Port("sig0_vss", "sig0", "vss", 25.0)))
    assert terminations(case, case.ports[0]).ends == {"sig0": ("port", ("res", 40.0)), "vss": ("ground", "ground")}
    assert terminations(case, case.ports[1]).ends == {"sig0": ("port", ("res", 25.0, ("vss", "far"))),
                                                      "vss": ("ground", "open")}
    resistance = [[1.1, 0.2], [0.2, 0.8]]
    inductance = [[30e-12, 18e-12], [18e-12, 33e-12]]
    model = single_segments(case, resistance, inductance, freq=5e9)
    z = model.impedance()
    solved = solve_ports(model, case)
    ground = z[0, 0] - z[0, 1] ** 2 / z[1, 1] + 40.0
    assert abs(solved["sig0_gnd"] - ground) <= 1e-12 * abs(ground)
    loop = z[0, 0] + z[1, 1] - 2 * z[0, 1] + 25.0
    assert abs(solved["sig0_vss"] - loop) <= 1e-12 * abs(loop)


def test_capacitance_and_resonance_of_one_segment():
    # a segment with C/2 at each end and its far end shorted is a parallel tank
    case = Case("one", (Line("sig0", "signal"),), (Port("sig0_gnd", "sig0", "0"),))
    model = single_segments(case, [[0.5]], [[1e-9]], freq=5e9)
    model.capacitance = NodeCapacitance(ground={"sig0_0": 100e-15, "sig0_1": 100e-15}, coupling={})
    omega = 2 * math.pi * 5e9
    branch = 0.5 + 1j * omega * 1e-9
    expected = 1 / (1 / branch + 1j * omega * 100e-15)
    assert abs(solve_ports(model, case)["sig0_gnd"] - expected) <= 1e-12 * abs(expected)

    tank = 1 / (2 * math.pi * math.sqrt(1e-9 * 100e-15))
    found = network.resonances(model, case, 1e9, 20e9)["sig0_gnd"]
    assert len(found) == 1 and abs(found[0] - tank) <= network.RESONANCE_STEP
    assert network.resonances(model, case, 1e9, 0.9 * tank)["sig0_gnd"] == []

    # a far-end resistor ten times sqrt(L/C) damps the peak away
    damped = Case("one", case.lines, (Port("sig0_gnd", "sig0", "0", 1000.0),))
    assert network.resonances(model, damped, 1e9, 20e9)["sig0_gnd"] == []
    assert network.shorted(damped).ports[0].far_end_ohms is None
    with pytest.raises(ValueError, match="resonance search"):
        network.resonances(model, case, 20e9, 1e9)


@pytest.mark.parametrize("freq", [1e9, 20e9])
def test_spice_against_numpy(tmp_path, freq):
    case, model = three_lines(freq)
    start = time.perf_counter()
    spiced = spice_ports(model, case, tmp_path)
    elapsed = time.perf_counter() - start
    solved = solve_ports(model, case)
    rows = compare(spiced, solved)
    port, difference = worst(rows)
    print(f"\n{freq:.0e} Hz: spice against numpy worst {difference:.3e} at {port}, "
          f"ngspice run {elapsed:.3f} s")
    for name, value in rows:
        print(f"  {name:10s} Z = {solved[name]:.6g} ohm, difference {value:.3e}")
    assert {name for name, _ in rows} == {p.name for p in case.ports}
    assert difference < 1e-6

    # ports are told apart, so a swapped port would show
    values = list(solved.values())
    assert min(abs(a - b) for i, a in enumerate(values) for b in values[i + 1:]) > 1e-3


def test_spice_ports_with_another_writer(tmp_path):
    case, model = three_lines(5e9)
    written = []

    def writer(model, path, subckt):
        written.append((Path(path).name, subckt))
        return write_full(model, path, subckt)

    spiced = spice_ports(model, case, tmp_path, writer=writer, form="other")
    assert written == [("trio_other_tt_5ghz.sp", "trio_other_tt_5ghz")]
    assert worst(compare(spiced, solve_ports(model, case)))[1] < 1e-6


def test_port_circuits_and_deck():
    case, model = three_lines(1e9)
    circuits = port_circuits(case, "trio_full.sp", "trio_full", nets=model.nets)
    assert list(circuits) == [f"port_{port.name}.cir" for port in case.ports]
    loop = circuits["port_sig0_vss.cir"].splitlines()
    assert loop[0].startswith("FERN port sig0_vss") and loop[-1] == ".end"
    assert '.include "trio_full.sp"' in loop
    assert all(sets_klu(text) for text in circuits.values())
    assert "Isig0_vss 0 port_sig0_vss DC 0 AC 1" in loop
    pins = next(line for line in loop if line.startswith("Xsig0_vss ")).split()[1:-1]
    # pins in model order vss, sig0, sig1
    assert pins[0] == "0" and pins[1] == pins[3] and pins[2] == "port_sig0_vss"
    assert pins[1] not in ("0", pins[4], pins[5]) and pins[4] != pins[5]
    assert f"Rsig0_vss_sig1_near {pins[4]} 0 50" in loop

    deck = port_deck(case, 1e9, "ports.raw")
    assert deck.splitlines()[0].startswith("FERN") and sets_klu(deck)
    assert "foreach circuit " + " ".join(circuits) in deck
    assert "write ports.raw" in deck and "ac lin 1 1000000000 1000000000" in deck
    with pytest.raises(ValueError, match="differ from case lines"):
        port_circuits(case, "trio_full.sp", "trio_full", nets=("vss", "sig0"))
    with pytest.raises(ValueError, match="must be positive"):
        port_deck(case, 0.0, "ports.raw")


@pytest.mark.parametrize("old, new, message", [
    (".include", ".include nothere.sp\n*", "exited with 1, run folder .*include file nothere.sp"),
    (" 0 50\n", " 0\n", "reported .*not a valid resistor instance line.*run folder"),
])
def test_spice_ports_fails_on_broken_circuit(tmp_path, monkeypatch, old, new, message):
    case, model = three_lines(1e9)
    original = port_circuits

    def broken(*arguments, **keywords):
        circuits = original(*arguments, **keywords)
        name = "port_vss_gnd.cir"
        assert old in circuits[name]
        circuits[name] = circuits[name].replace(old, new)
        return circuits

    monkeypatch.setattr(network, "port_circuits", broken)
    with pytest.raises(ngspice.NgspiceError, match=message):
        spice_ports(model, case, tmp_path)


def test_worst_both_orders():
    assert worst([("a", 0.01), ("b", 0.02)]) == ("b", 0.02)
    assert worst([("b", 0.02), ("a", 0.01)]) == ("b", 0.02)


def test_worst_rejects_bad_rows():
    with pytest.raises(ValueError, match="no error rows"):
        worst([])
    with pytest.raises(ValueError, match="port b is not finite"):
        worst([("a", 0.01), ("b", float("nan"))])


def test_compare():
    rows = compare({"a": 1.1 + 0j, "b": 2j}, {"a": 1 + 0j, "b": 2j})
    assert rows[0] == ("a", pytest.approx(0.1)) and rows[1] == ("b", 0.0)
    with pytest.raises(ValueError, match="port sets differ"):
        compare({"a": 1 + 0j}, {"a": 1 + 0j, "b": 1 + 0j})
    with pytest.raises(ValueError, match="no relative difference"):
        compare({"a": 1 + 0j}, {"a": 0j})
    with pytest.raises(ValueError, match="no relative difference"):
        compare({"a": complex("nan")}, {"a": 1 + 0j})


GOOD = """ngspice check
.options klu
R1 a 0 2
I1 0 a DC 0 AC 1
.control
set num_threads=1
ac lin 1 1e9 1e9
write check.raw
quit
.endc
.end
"""


def test_run_reads_voltage(tmp_path):
    raw = ngspice.read_raw(ngspice.run(GOOD, tmp_path / "run", "check"))
    assert ngspice.frequency(raw) == pytest.approx([1e9])
    assert ngspice.ac_voltage(raw, "a") == pytest.approx([2.0])
    with pytest.raises(ngspice.NgspiceError, match=r"no plot with trace v\(b\)"):
        ngspice.ac_voltage(raw, "b")


def test_two_plots_with_one_trace(tmp_path):
    deck = GOOD.replace("write check.raw", "set appendwrite\nwrite check.raw\nwrite check.raw")
    raw = ngspice.read_raw(ngspice.run(deck, tmp_path, "check"))
    with pytest.raises(ngspice.NgspiceError, match=r"has 2 plots with trace v\(a\)"):
        ngspice.ac_voltage(raw, "a")
    with pytest.raises(ngspice.NgspiceError, match="has 2 plots, name the node"):
        ngspice.frequency(raw)


def test_run_fails_on_dropped_line(tmp_path):
    deck = GOOD.replace("R1 a 0 2", "R1 a 0\nR2 a 0 2")
    with pytest.raises(ngspice.NgspiceError, match=r"not a valid resistor .* run folder .*bad"):
        ngspice.run(deck, tmp_path / "bad", "check")


def test_run_fails_on_unknown_subcircuit(tmp_path):
    deck = GOOD.replace("R1 a 0 2", "R1 a 0 2\nX1 a 0 missing")
    with pytest.raises(ngspice.NgspiceError, match="exited with 1"):
        ngspice.run(deck, tmp_path / "bad", "check")


def test_run_fails_without_raw(tmp_path):
    deck = GOOD.replace("write check.raw\n", "")
    with pytest.raises(ngspice.NgspiceError, match="wrote no check.raw"):
        ngspice.run(deck, tmp_path / "bad", "check")


def test_run_times_out(tmp_path):
    deck = GOOD.replace("ac lin 1 1e9 1e9", "tran 1f 10u").replace("R1 a 0 2", "R1 a 0 2\nC1 a 0 1p")
    with pytest.raises(ngspice.NgspiceError, match="timed out after 1 s"):
        ngspice.run(deck, tmp_path / "slow", "check", timeout=1)


def test_run_without_ngspice(tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(ngspice.NgspiceError, match="ngspice is not on PATH, run folder"):
        ngspice.run(GOOD, tmp_path / "run", "check")


def test_fill_names_missing_placeholder(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("title\n.include {model}\nac lin 1 {freq} {freq}\n")
    assert ngspice.fill(template, model="m.sp", freq="1e9").endswith("ac lin 1 1e9 1e9\n")
    with pytest.raises(KeyError, match=r"deck.sp needs placeholder \{freq\}"):
        ngspice.fill(template, model="m.sp")
