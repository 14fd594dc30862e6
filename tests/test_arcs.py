import math
import re
from types import SimpleNamespace

import pytest

from fern import ngspice
from fern.paths import arcs
from fern.paths.arcs import (ARCS, PINS, ArcError, KitArc, Thresholds, arc_tables, build_jobs, check_library,
                             error_percent, gpio_states, liberty_of, main, measure_arc, measure_pin, miss_row,
                             miss_rows, output_capacitor, pin_capacitance, ramp_time, run_arc, table_points,
                             thresholds_of, worst_errors, worst_of)
from fern.paths.cellpath import Corner
from fern.paths.waveform import WaveformError
from fern.timing.liberty import Library, LibertyError, Pin, Table

PS = 1e-12
FF = 1e-15
TT = Corner("tt", 1.8, 3.3, 25.0)
INV = "sky130_fd_sc_hd__inv_4"
EDGES = ("rise", "fall")


def limits(lower=0.2, upper=0.8, derate=1.0, middle=0.5):
    both = dict.fromkeys(EDGES)
    return Thresholds({edge: middle for edge in both}, {edge: middle for edge in both},
                      {edge: lower for edge in both}, {edge: upper for edge in both}, derate)


def library(path="kit.lib", voltage=1.8, temperature=25.0, derate=1.0, thresholds=None, cells=None):
    if thresholds is None:
        thresholds = {f"{name}_{edge}": value for name, value in (("input_threshold_pct", 0.5),
                                                                  ("output_threshold_pct", 0.5),
                                                                  ("slew_lower_threshold_pct", 0.2),
                                                                  ("slew_upper_threshold_pct", 0.8))
                      for edge in EDGES}
    return Library("kit", path, voltage, temperature, thresholds, derate, cells or {})


# ramp

def test_ramp_from_a_table_slew_and_the_thresholds():
    # 20 to 80 % is 0.6 of the ramp: 150 ps / 0.6 = 250 ps
    assert ramp_time(150 * PS, limits(), "rise") == pytest.approx(250 * PS, rel=1e-12)
    # a derated 10 to 90 % library: 100 ps * 0.5 / 0.8 = 62.5 ps
    assert ramp_time(100 * PS, limits(0.1, 0.9, 0.5), "fall") == pytest.approx(62.5 * PS, rel=1e-12)


def test_ramp_per_edge_of_its_own_thresholds():
    own = Thresholds({"rise": 0.5, "fall": 0.5}, {"rise": 0.5, "fall": 0.5}, {"rise": 0.1, "fall": 0.3},
                     {"rise": 0.9, "fall": 0.7}, 1.0)
    assert ramp_time(80 * PS, own, "rise") == pytest.approx(100 * PS, rel=1e-12)
    assert ramp_time(80 * PS, own, "fall") == pytest.approx(200 * PS, rel=1e-12)


@pytest.mark.parametrize("slew", [0.0, -1 * PS, math.nan])
def test_ramp_of_no_slew_fails(slew):
    with pytest.raises(ArcError, match="input transition .* must be finite and above 0"):
        ramp_time(slew, limits(), "rise")


def test_thresholds_of_a_library():
    found = thresholds_of(library())
    assert found.input == {"rise": 0.5, "fall": 0.5} and found.lower["fall"] == 0.2 and found.derate == 1.0
    assert "from the input's 50/50 % to the output's 50/50 %" in found.text()


def test_a_library_without_a_threshold_fails():
    garbled = library().thresholds
    del garbled["slew_upper_threshold_pct_fall"]
    with pytest.raises(ArcError, match="kit.lib: slew_upper_threshold_pct_fall is None"):
        thresholds_of(library(thresholds=garbled))


@pytest.mark.parametrize("voltage, temperature, what", [(1.6, 25.0, "voltage"), (1.8, 100.0, "temperature")])
def test_a_library_of_another_corner_fails(voltage, temperature, what):
    with pytest.raises(ArcError, match=f"kit.lib: nominal {what} .* is not corner tt's"):
        check_library(library(voltage=voltage, temperature=temperature), TT)
    check_library(library(), TT)


# gpiov2 states

def test_gpio_states_of_each_mode():
    ties = {"ENABLE_H": 1, "ENABLE_INP_H": 1, "HLD_H_N": 1, "ENABLE_VDDIO": 1, "IB_MODE_SEL": 0, "VTRIP_SEL": 0,
            "SLOW": 0, "HLD_OVR": 0, "ANALOG_EN": 0, "ANALOG_SEL": 0, "ANALOG_POL": 0, "ENABLE_VDDA_H": 0,
            "ENABLE_VSWITCH_H": 0}
    input_mode = {"DM[2]": 0, "DM[1]": 0, "DM[0]": 1, "INP_DIS": 0, "OE_N": 1, "OUT": 0, **ties}
    output_mode = {"DM[2]": 1, "DM[1]": 1, "DM[0]": 0, "INP_DIS": 1, "OE_N": 0, **ties}
    assert gpio_states("input") == {pin: bool(value) for pin, value in input_mode.items()}
    assert gpio_states("output") == {pin: bool(value) for pin, value in output_mode.items()}


# points

# slews 10, 20, 40 ps and loads 1, 2, 4 fF, every corner its own value
TABLE = Table("cell_rise", (10 * PS, 20 * PS, 40 * PS), (1 * FF, 2 * FF, 4 * FF),
              ((11 * PS, 12 * PS, 14 * PS), (21 * PS, 22 * PS, 24 * PS), (41 * PS, 42 * PS, 47 * PS)))


def test_points_around_a_target_in_the_last_interval():
    low, between, high = table_points(TABLE, 30 * PS, 3 * FF)
    assert (low.slew, low.load) == (20 * PS, 2 * FF) and (high.slew, high.load) == (40 * PS, 4 * FF)
    assert (between.slew, between.load) == (30 * PS, 3 * FF)
    assert [point.label for point in (low, between, high)] == ["lower grid", "between", "upper grid"]
    # off the grid in both axes and inside the table
    assert between.slew not in TABLE.slews and between.load not in TABLE.loads
    assert TABLE.slews[0] < between.slew < TABLE.slews[-1] and TABLE.loads[0] < between.load < TABLE.loads[-1]
    # bilinear by hand: 22 + 0.5 (24 - 22) = 23 at 20 ps, 42 + 0.5 (47 - 42) = 44.5 at 40 ps, halfway 33.75
    assert TABLE.lookup(between.slew, between.load) == pytest.approx(33.75 * PS, rel=1e-12)


def test_points_in_the_first_interval():
    low, between, high = table_points(TABLE, 12 * PS, 1.5 * FF)
    assert (low.slew, low.load, high.slew, high.load) == (10 * PS, 1 * FF, 20 * PS, 2 * FF)


@pytest.mark.parametrize("slew, load, axis", [
    (20 * PS, 3 * FF, "slew"),
    (30 * PS, 2 * FF, "load"),
    (40 * PS, 3 * FF, "slew"),
    (30 * PS, 4 * FF, "load"),
    (5 * PS, 3 * FF, "slew"),
    (30 * PS, 5 * FF, "load"),
])
def test_a_target_on_or_off_the_grid_has_no_point_between(slew, load, axis):
    with pytest.raises(ArcError, match=f"{axis} .* is not between two grid points"):
        table_points(TABLE, slew, load)


def test_a_table_too_small_for_a_point_between_fails():
    small = SimpleNamespace(slews=(10 * PS,), loads=(1 * FF, 2 * FF))
    with pytest.raises(ArcError, match="a table with 1 slew value has no point between grid points"):
        table_points(small, 10 * PS, 1.5 * FF)


# errors, worst and pending rows

def test_error_in_percent_of_liberty():
    assert error_percent(90 * PS, 100 * PS) == pytest.approx(-10.0)
    assert error_percent(110 * PS, 100 * PS) == pytest.approx(10.0)
    # a negative table delay: ngspice 2 ps above Liberty's -4 ps is +50 %
    assert error_percent(-2 * PS, -4 * PS) == pytest.approx(50.0)
    assert error_percent(-6 * PS, -4 * PS) == pytest.approx(-50.0)


@pytest.mark.parametrize("simulated, liberty", [(1.0, 0.0), (math.nan, 1.0), (1.0, math.inf)])
def test_error_without_a_number_fails(simulated, liberty):
    with pytest.raises(ArcError, match="gives no error"):
        error_percent(simulated, liberty)


@pytest.mark.parametrize("entries, expected", [
    ([(3.0, "a"), (4.0, "b")], (4.0, "b")),
    ([(4.0, "b"), (3.0, "a")], (4.0, "b")),
    ([(5.0, "a"), (-12.0, "b")], (-12.0, "b")),
    ([(-12.0, "b"), (5.0, "a")], (-12.0, "b")),
    ([(-7.0, "a"), (7.0, "b")], (-7.0, "a")),
])
def test_worst_is_furthest_from_zero_in_either_order(entries, expected):
    assert worst_of(entries) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(ArcError, match="no figure was judged"):
        worst_of([])


def record(arc, netlist, errors, failed=None):
    return {"arc": arc, "corner": "tt", "netlist": netlist, "point": "between", "slew": 150 * PS, "load": 5 * FF,
            "error": failed, "figures": {kind: {"error": error, "difference": error * 0.1 * PS}
                                         for kind, error in zip(arcs.FIGURES, errors)}}


def test_worst_per_arc_corner_and_netlists_and_a_failed_run():
    found = worst_errors([record("inv_4/A_Y", "plain", [1, -9, 3, 2]),
                          record("inv_4/A_Y", "extracted", [1, 2, 3, 11.5]),
                          record("buf_16/A_X", "plain", [1, 2, 3, 4]),
                          record("buf_16/A_X", "plain", [], failed="ngspice exited with 1")])
    assert found[("inv_4/A_Y", "tt", "plain")] == (-9, "cell_fall at the between point, 150 ps and 5 fF, -0.9 ps")
    assert found[("inv_4/A_Y", "tt", "extracted")][0] == 11.5
    assert found[("buf_16/A_X", "tt", "plain")] is None


PLAIN = (-15.2, "cell_fall at the between point, 150 ps and 5 fF")


def test_pending_row_of_an_arc_that_misses():
    row = miss_row("gpiov2/PAD_IN", "tt", PLAIN, (-10.04, "cell_rise at the upper grid point, 4170 ps and 118.5 fF"))
    assert row == ("miss:arc:gpiov2/PAD_IN/tt  gpiov2/PAD_IN at tt on the extracted netlists misses the kit's "
                   "Liberty by -10.0 % (cell_rise at the upper grid point, 4170 ps and 118.5 fF), more than 10 %; "
                   "on the plain netlists its worst error is -15.2 % (cell_fall at the between point, 150 ps and "
                   "5 fF)")
    assert re.match(r"^miss:arc:\S+\s{2,}\S", row)


@pytest.mark.parametrize("error, listed", [(10.0, False), (10.01, True), (-10.0, False), (-10.01, True)])
def test_pending_row_just_past_the_bound(error, listed):
    assert (miss_row("inv_4/A_Y", "ss", PLAIN, (error, "x")) is not None) is listed


def test_pending_rows_say_when_the_plain_netlists_were_not_run():
    worst = {("inv_4/A_Y", "tt", "extracted"): (12.0, "x")}
    rows = miss_rows(worst, ("tt",), ("extracted",))
    assert rows == ["miss:arc:inv_4/A_Y/tt  inv_4/A_Y at tt on the extracted netlists misses the kit's Liberty by "
                    "+12.0 % (x), more than 10 %; the plain netlists were not run"]
    assert miss_rows(worst, ("tt",), ("plain",)) == []


# Liberty pins and loads

def pin(direction, capacitance=1e-12, rise=None, fall=None):
    return Pin("PAD", direction, capacitance, rise, fall, ())


def test_an_inout_pins_own_capacitance_comes_off_its_load():
    arc = KitArc("cell", "OUT", "PAD", "output", 1e-10, 5e-12)
    assert output_capacitor(library(cells={"cell": {"PAD": pin("inout")}}), arc, 5e-12) == pytest.approx(4e-12)
    assert output_capacitor(library(cells={"cell": {"PAD": pin("output")}}), arc, 5e-12) == 5e-12
    with pytest.raises(ArcError, match="less the pin's own .* leaves no capacitor"):
        output_capacitor(library(cells={"cell": {"PAD": pin("inout")}}), arc, 0.5e-12)


def test_pin_capacitance_per_edge_or_for_both():
    both = library(cells={"cell": {"A": pin("input", 3 * FF)}})
    assert pin_capacitance(both, "cell", "A") == {"rise": 3 * FF, "fall": 3 * FF}
    own = library(cells={"cell": {"A": pin("input", 3 * FF, 4 * FF, 2 * FF)}})
    assert pin_capacitance(own, "cell", "A") == {"rise": 4 * FF, "fall": 2 * FF}
    with pytest.raises(ArcError, match="kit.lib: pin cell/A has no rise capacitance above 0"):
        pin_capacitance(library(cells={"cell": {"A": pin("input", None)}}), "cell", "A")
    with pytest.raises(ArcError, match="kit.lib: cell cell has no pin B"):
        pin_capacitance(both, "cell", "B")


# the kit's Liberty

@pytest.fixture(scope="module")
def libraries():
    return liberty_of(TT)


def test_the_arcs_tables_and_when_under_the_path_states(libraries):
    found = {arc.name: arc_tables(libraries[arc.cell], arc)[0] for arc in ARCS}
    assert found["gpiov2/PAD_IN"].when.split() == "( !IB_MODE_SEL & !VTRIP_SEL )".split()
    assert found["gpiov2/OUT_PAD"].when.split() == "( !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW )".split()
    assert found["inv_4/A_Y"].timing_sense == "negative_unate"
    assert found["buf_16/A_X"].timing_sense == "positive_unate"


def test_an_arc_the_liberty_does_not_have_fails(libraries):
    missing = KitArc(INV, "B", "Y", None, 150 * PS, 5 * FF)
    with pytest.raises(LibertyError, match="cell sky130_fd_sc_hd__inv_4 pin Y has no combinational timing group "
                                           "from B"):
        arc_tables(libraries[INV], missing)


def test_a_missing_liberty_file_fails(tmp_path):
    (tmp_path / "sky130A" / "libs.tech").mkdir(parents=True)
    with pytest.raises(Exception, match="kit file missing: looked for .*sky130_fd_sc_hd__tt_025C_1v80.lib"):
        liberty_of(TT, pdk_root=tmp_path)


def test_a_kit_that_is_not_there_fails():
    with pytest.raises(Exception, match="kit 'nokit' not found"):
        build_jobs(("tt",), ("plain",), "unused", kit="nokit")


# decks

@pytest.fixture(scope="module")
def jobs(tmp_path_factory):
    found, _ = build_jobs(("tt",), ("plain",), tmp_path_factory.mktemp("arcs"))
    return {job.name: job for job in found}


def test_every_arc_and_pin_has_its_runs(jobs):
    assert len(jobs) == 3 * len(ARCS) + len(PINS)
    assert "inv_4/A_Y tt plain lower grid" in jobs and "dfxtp_1/D tt plain" in jobs


def test_deck_of_an_hd_arc(jobs):
    job = jobs["inv_4/A_Y tt plain between"]
    text = job.deck()
    lines = text.splitlines()
    assert lines[0] == "FERN kit cell arc: inv_4/A_Y tt plain between"
    assert "xcell in vssd vssd vccd vccd out sky130_fd_sc_hd__inv_4" in lines
    assert "cout out 0 5e-15" in lines
    assert f'.include "{job.cells.path}"' in lines and '.lib "' in text
    assert ngspice.sets_klu(text) and ".options klu pivrel=0.1 " in text and "set num_threads=1" in lines
    # 150 ps over 0.6 gives a 250 ps ramp each way
    line = job.timeline()
    assert line.rise_ramp == pytest.approx(250 * PS) and line.fall_ramp == pytest.approx(250 * PS)
    source = next(card for card in lines if card.startswith("vin in 0 pwl("))
    times = [float(value) for value in source[len("vin in 0 pwl("):-1].split()[::2]]
    assert times == pytest.approx([0, 200 * PS, 450 * PS, line.fall_start, line.fall_start + 250 * PS])
    assert "write arc.raw v(in) v(out)" in text and "nodeset" not in text
    assert job.inverting and job.output_edge("rise") == "fall"


def test_operating_point_deck_of_the_gpiov2_output_arc(jobs):
    job = jobs["gpiov2/OUT_PAD tt plain between"]
    text = job.deck(operating_point=True)
    assert "option pivrel=1e-3\nop\nwrite op.raw all" in text and "tran " not in text
    card = next(line for line in text.splitlines() if line.startswith("xcell ")).split()
    ports = job.cells.ports[arcs.GPIO]
    assert card[1 + ports.index("OUT")] == "in" and card[1 + ports.index("PAD")] == "out"
    assert card[1 + ports.index("OE_N")] == "vssd" and card[1 + ports.index("IN")] == "open_in"
    # 6 pF of table load less the tt PAD capacitance of 1.117215 pF
    assert job.capacitor == pytest.approx(6e-12 - 1.117215e-12, rel=1e-9)
    assert "ropen_amuxbus_a open_amuxbus_a 0 1e+06" in text
    # the operating point sees the source behind 100 ohm, the transient right on the pin
    assert re.search(r"^vin in_source 0 pwl\(0 0 ", text, re.M) and "\nrin_source in_source in 100\n" in text
    transient = job.deck(nodeset="nodeset.spice")
    assert '.include "nodeset.spice"' in transient
    assert re.search(r"^vin in 0 pwl\(0 0 ", transient, re.M) and "in_source" not in transient


def test_the_transient_starts_from_every_node_but_the_sources(tmp_path):
    deck = ("FERN arc test\n.options klu\nvin in_source 0 1\nrin_source in_source in 100\nrload in 0 900\n"
            ".control\nop\nwrite op.raw all\nquit\n.endc\n.end\n")
    cards = arcs.start_cards(ngspice.run(deck, tmp_path, "op"))
    assert cards == ".nodeset v(in)=0.9\n"


def test_deck_of_a_pin_with_its_clock_held_low(jobs):
    text = jobs["dfxtp_1/D tt plain"].deck()
    assert "xcell vssd in vssd vssd vccd vccd open_q sky130_fd_sc_hd__dfxtp_1" in text.splitlines()
    assert "copen_q open_q 0 5e-15" in text and "write arc.raw v(in) i(vin)" in text


# measurement on waveforms of known corners

def pwl_raw(folder, line, waves, saved=("v(in)", "v(out)")):
    cards = [f"v{node} {node} 0 pwl({' '.join(f'{time:.12g} {volts:.12g}' for time, volts in points)})"
             for node, points in waves.items()]
    deck = "\n".join(["FERN arc test", ".options klu reltol=1e-4", *cards, ".control", "set num_threads=1",
                      f"tran {line.step:.12g} {line.stop:.12g} 0 {line.step:.12g}", f"write arc.raw {' '.join(saved)}",
                      "quit", ".endc", ".end"]) + "\n"
    return ngspice.run(deck, folder, "arc")


def test_an_inverting_arc_gives_each_liberty_figure_from_its_own_edge(jobs, tmp_path):
    job = jobs["inv_4/A_Y tt plain between"]
    line = job.timeline()
    rise, fall = line.rise_start, line.fall_start
    # in crosses 0.9 V 125 ps into each ramp; out falls 60 ps later over 100 ps and rises 80 ps later over 200 ps
    source = [(0, 0), (rise, 0), (rise + line.rise_ramp, 1.8), (fall, 1.8), (fall + line.fall_ramp, 0),
              (line.stop, 0)]
    out = [(0, 1.8), (rise + 135 * PS, 1.8), (rise + 235 * PS, 0), (fall + 105 * PS, 0), (fall + 305 * PS, 1.8),
           (line.stop, 1.8)]
    figures = measure_arc(pwl_raw(tmp_path, line, {"in": source, "out": out}), job)
    assert figures["cell_fall"].value == pytest.approx(60 * PS, rel=1e-6)
    assert figures["cell_rise"].value == pytest.approx(80 * PS, rel=1e-6)
    assert figures["fall_transition"].value == pytest.approx(60 * PS, rel=1e-6)
    assert figures["rise_transition"].value == pytest.approx(120 * PS, rel=1e-6)


def test_an_output_that_does_not_settle_fails(jobs, tmp_path):
    job = jobs["inv_4/A_Y tt plain between"]
    line = job.timeline()
    rise, fall = line.rise_start, line.fall_start
    source = [(0, 0), (rise, 0), (rise + line.rise_ramp, 1.8), (fall, 1.8), (fall + line.fall_ramp, 0),
              (line.stop, 0)]
    # out is still falling when the falling input edge starts
    out = [(0, 1.8), (rise + 135 * PS, 1.8), (fall + 50 * PS, 0.3), (fall + 305 * PS, 1.8), (line.stop, 1.8)]
    with pytest.raises(WaveformError, match="node out does not hold 0 V"):
        measure_arc(pwl_raw(tmp_path, line, {"in": source, "out": out}), job)


def capacitor_raw(folder, job, deck_lines):
    line = job.timeline()
    high = 1.8
    deck = "\n".join(["FERN pin test", ".options klu reltol=1e-4", f"vin in 0 {line.source(high)}", *deck_lines,
                      ".control", "set num_threads=1", f"tran {line.step:.12g} {line.stop:.12g} 0 {line.step:.12g}",
                      "write arc.raw v(in) i(vin)", "quit", ".endc", ".end"]) + "\n"
    return ngspice.run(deck, folder, "arc")


def test_pin_capacitance_of_a_plain_capacitor(jobs, tmp_path):
    # 7 fF through 100 ohm (tau 0.7 ps) takes 7 fF * 1.8 V on each edge
    job = jobs["inv_4/A tt plain"]
    found = measure_pin(capacitor_raw(tmp_path, job, ["r1 in mid 100", "c1 mid 0 7f"]), job)
    assert found["rise"] == pytest.approx(7 * FF, rel=1e-3)
    assert found["fall"] == pytest.approx(7 * FF, rel=1e-3)


def test_pin_capacitance_whose_current_has_not_died_down_fails(jobs, tmp_path):
    # tau = 100 kohm * 7 fF = 700 ps against a span of 1 ns after the ramp
    job = jobs["inv_4/A tt plain"]
    with pytest.raises(ArcError, match="the current into inv_4/A has not died down by the end of the rise edge"):
        measure_pin(capacitor_raw(tmp_path, job, ["r1 in mid 100k", "c1 mid 0 7f"]), job)


# ngspice on the kit's cells

def test_inv_4_at_a_grid_point_lies_within_half_of_its_table(jobs):
    job = jobs["inv_4/A_Y tt plain lower grid"]
    assert (job.point.slew, job.point.load) == (pytest.approx(122.4745 * PS), pytest.approx(1.612751 * FF))
    result = run_arc(job)
    for kind in arcs.FIGURES:
        assert abs(result["figures"][kind] / job.expected[kind] - 1) < 0.5, kind
    # the table's rising delay is about twice its falling one, so a swapped edge misses by a factor of 2
    assert job.expected["cell_rise"] > 1.8 * job.expected["cell_fall"]


# command line

@pytest.mark.parametrize("argv, message", [
    (["--corners", "tt,fs"], "corner 'fs' is not one of tt, ss, ff"),
    (["--netlists", "routed"], "netlist 'routed' is not one of plain, extracted"),
    (["--workers", "0"], "--workers '0' must be a whole number of 1 or more"),
    (["--out", "report.txt"], "--out 'report.txt' must name a .md file"),
])
def test_bad_options_give_one_line(capsys, argv, message):
    assert main(argv) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and message in error and "Traceback" not in error


def test_each_netlist_kind_reaches_kit_cells(tmp_path, monkeypatch):
    asked = []

    def cells(run_dir, corner, temp, substitute, netlists="plain"):
        asked.append((corner, temp, substitute, netlists))
        return netlists

    monkeypatch.setattr(arcs, "kit_cells", cells)
    assert [arcs.netlist_cells(tmp_path, TT, netlists) for netlists in ("plain", "extracted")] == ["plain", "extracted"]
    assert asked == [("tt", 25.0, "wmin", "plain"), ("tt", 25.0, "wmin", "extracted")]
    with pytest.raises(ArcError, match="netlists 'routed' are not known"):
        arcs.netlist_cells(tmp_path, TT, "routed")


# the committed study and the pending list

def test_the_pending_list_holds_exactly_the_arc_misses_of_the_committed_study():
    import json

    from fern.pending import read_rows
    from fern.provenance import PENDING_FILE, project_file

    study = json.loads(project_file("reports/cell_arcs.json").read_text())
    assert study["corners"] == list(arcs.CORNERS) and study["netlists"] == list(arcs.NETLISTS)
    listed = sorted((key, reason) for key, reason in read_rows(PENDING_FILE)
                    if key.startswith(("miss:arc:", "miss:pin:")))
    rows = study["misses"] + arcs.failed_rows(study["arcs"], study["pins"])
    assert listed == sorted(tuple(row.split("  ", 1)) for row in rows)


def test_a_run_that_gave_no_figure_stands_by_name():
    arc = {"arc": "gpiov2/PAD_IN", "corner": "ss", "netlist": "extracted", "point": "upper grid",
           "error": "node out does not hold 0 V\n from 2 ns"}
    pin = {"pin": "gpiov2/OUT", "corner": "ff", "netlist": "plain", "error": "the current has not died down"}
    passed = dict(pin, error=None)
    assert arcs.failed_rows([arc], [pin, passed]) == [
        "miss:arc:gpiov2/PAD_IN/ss/extracted/upper_grid  the study's run on the extracted netlists at ss gave no "
        "figure: node out does not hold 0 V from 2 ns",
        "miss:pin:gpiov2/OUT/ff/plain  the study's run on the plain netlists at ff gave no figure: the current has "
        "not died down"]
    assert arcs.failed_rows([], [passed]) == []
