import json
from pathlib import Path
from types import SimpleNamespace

import pytest

from fern.paths.cellpath import PathRun
from fern.pending import PendingError, sta_misses
from fern.report import timing_sections, worst_entries
from fern.timing.arrivals import Point, TimedPath, Timing, parse, script
from fern.timing.compare import (Compared, TimingError, arc_errors, compare, judge, listed_error, unjudged_kinds,
                                 worst_share)
from fern.timing.sta import StaError

PS = 1e-12


def timed(name="m4_long/sig0/in_clk", design="m4_long_in_clk"):
    return TimedPath(name, design, Path(f"{design}.v"), Path(f"{design}.spef"), "pad_sig0", "out_sig0",
                     "driver_sig0/IN", "driver_sig0/IN", "load_sig0/A", {"rise": 600 * PS, "fall": 600 * PS},
                     {"rise": 162 * PS, "fall": 139 * PS}, 5e-15)


def report(edge, rows, start="pad_sig0", end="out_sig0", arrival=None):
    """One report_checks path as OpenSTA prints it with slews and input pins."""
    mark = "^" if edge == "rise" else "v"
    lines = [f"Startpoint: {start} (input port)", f"Endpoint: {end} (output port)", "Path Group: unconstrained",
             "Path Type: max", "", "       Slew       Delay        Time   Description", "-" * 76,
             f"               0.000000    0.000000 {mark} input external delay"]
    for pin, slew, delay, time, row_edge in rows:
        lines.append(f" {slew:10.6f} {delay:11.6f} {time:11.6f} {'^' if row_edge == 'rise' else 'v'} {pin} (cell)")
    lines += [f"                        {arrival if arrival is not None else rows[-1][3]:.6f}   data arrival time",
              "-" * 76, "(Path is unconstrained)", ""]
    return lines


IN_CLK = {"rise": [("pad_sig0", 600.0, 0.0, 0.0, "rise"), ("driver_sig0/IN", 210.758423, 1395.717163, 1395.717163,
                                                           "rise"),
                   ("load_sig0/A", 215.941925, 25.939030, 1421.656128, "rise"),
                   ("load_sig0/X", 32.765533, 166.256958, 1587.913086, "rise"),
                   ("out_sig0", 32.765533, 0.0, 1587.913086, "rise")],
          "fall": [("pad_sig0", 600.0, 0.0, 0.0, "fall"), ("driver_sig0/IN", 192.823486, 1583.264893, 1583.264893,
                                                           "fall"),
                   ("load_sig0/A", 198.259323, 25.744740, 1609.009644, "fall"),
                   ("load_sig0/X", 27.573189, 196.825195, 1805.834839, "fall"),
                   ("out_sig0", 27.573189, 0.0, 1805.834839, "fall")]}


def log(blocks=None, design="m4_long_in_clk", path="m4_long/sig0/in_clk", after=(), end=True):
    blocks = blocks or {}
    lines = ["fern: version 3.1.0", "fern: liberty /kit/hd.lib", "fern: liberty /kit/gpio.lib",
             "Warning 1171: /kit/gpio.lib line 33, default_fanout_load is 0.0.", "fern: liberty read",
             f"fern: design {design}"]
    for timing_pass in ("own", "assigned"):
        lines.append(f"fern: path {path} {timing_pass}")
        for edge in ("rise", "fall"):
            lines.append(f"fern: edge {edge}")
            lines += blocks.get((timing_pass, edge), report(edge, IN_CLK[edge]))
    lines += [*after, f"fern: end {design}"]
    if end:
        lines.append("fern: done")
    return "\n".join(lines) + "\n"


# reading OpenSTA's arrivals

def test_arrivals_of_every_pin_in_seconds():
    version, timings = parse(log(), [timed()])
    timing = timings["m4_long/sig0/in_clk"]
    assert version == "3.1.0"
    assert timing.point("own", "rise", "load_sig0/A") == Point(1421.656128 * PS, 215.941925 * PS, "rise")
    assert timing.between("own", "fall", "driver_sig0/IN", "load_sig0/A") == pytest.approx(25.744751 * PS, abs=1e-18)


@pytest.mark.parametrize("change, message", [
    (lambda rows: [row for row in rows if row[0] != "load_sig0/A"], "has no pin load_sig0/A"),
    (lambda rows: rows + [("load_sig0/A", 1.0, 1.0, 1.0, "rise")], "a second time"),
    (lambda rows: [(pin, slew, delay, time, "fall") if pin == "pad_sig0" else (pin, slew, delay, time, edge)
                   for pin, slew, delay, time, edge in rows], "starts on a fall edge"),
])
def test_a_report_without_its_pins_fails(change, message):
    blocks = {("assigned", "rise"): report("rise", change(IN_CLK["rise"]))}
    with pytest.raises(StaError, match=message):
        parse(log(blocks), [timed()])


@pytest.mark.parametrize("lines, message", [
    (["No paths found."], "found no path"),
    ([], "printed no path"),
    (report("rise", IN_CLK["rise"], end="out_sig1"), "not pad_sig0 to out_sig0"),
    (report("rise", IN_CLK["rise"])[:-4] + ["  garbled 1.0"] + report("rise", IN_CLK["rise"])[-4:],
     "not a line that the reader knows"),
    (report("rise", IN_CLK["rise"], arrival=1500.0), "no data arrival time equal"),
])
def test_a_missing_or_garbled_report_fails(lines, message):
    with pytest.raises(StaError, match=message):
        parse(log({("own", "rise"): lines}), [timed()])


def test_a_missing_path_or_a_message_after_the_liberty_fails():
    with pytest.raises(StaError, match="no own timing of path m4_long/sig0/in_inv"):
        parse(log(), [timed("m4_long/sig0/in_inv")])
    with pytest.raises(StaError, match="reported in design m4_long_in_clk: Warning 1650"):
        parse(log(after=["Warning 1650: net vss not found."]), [timed()])
    with pytest.raises(StaError, match="failed report_checks"):
        parse(log(after=["fern: failed report_checks: no such pin"]), [timed()])
    with pytest.raises(StaError, match="after the last design"):
        parse(log(end=False), [timed()])


def test_the_script_gives_slews_in_ps_and_the_load_in_ff(tmp_path):
    template = tmp_path / "arrivals.tcl"
    template.write_text("# template\n")
    text = script(["/kit/hd.lib"], [timed()], template)
    assert ("{{m4_long/sig0/in_clk} {pad_sig0} {out_sig0} {driver_sig0/IN} {600.000000} {600.000000} "
            "{162.000000} {139.000000} {5.000000}}") in text
    with pytest.raises(StaError, match="does not exist"):
        script(["/kit/hd.lib"], [timed()], tmp_path / "none.tcl")


# OpenSTA against ngspice

def figure(value):
    return SimpleNamespace(value=value)


def spice_run(net=(26.771, 25.517), slew=(164.98, 143.34), span=(158.32, 185.12), total=(1203.0, 1388.0),
              near=(162.05, 139.02), kind="in_clk", forms=("rc",)):
    run = PathRun("m4_long", "sig0", kind, "tt", "kit")
    for form in forms:
        run.figures[form] = {edge: {"net_delay": figure(net[index] * PS), "load_slew": figure(slew[index] * PS),
                                    "span_delay": figure(span[index] * PS), "total_delay": figure(total[index] * PS),
                                    "near_slew": figure(near[index] * PS)}
                             for index, edge in enumerate(("rise", "fall"))}
    return run


def sta_timing():
    _, timings = parse(log(), [timed()])
    return timings["m4_long/sig0/in_clk"]


def test_net_delay_against_a_hand_calculation():
    # OpenSTA's wire delay 1421.656128 - 1395.717163 ps against ngspice's 26.771 ps on the rising edge
    found = {(item.edge, item.figure): item for item in compare(spice_run(), sta_timing(), timed())}
    rise = found["rise", "net_delay"]
    assert rise.sta == pytest.approx(25.938965 * PS, abs=1e-18)
    assert rise.error_pct == pytest.approx(100 * (25.938965 - 26.771) / 26.771, abs=1e-9)
    assert rise.error_pct == pytest.approx(-3.108, abs=1e-3)
    # the falling edge has its own figures, so a swapped edge moves both
    assert found["fall", "net_delay"].error_pct == pytest.approx(100 * (25.744751 - 25.517) / 25.517, abs=1e-9)
    # the load-pin slew is ngspice's driver-pin slew plus OpenSTA's own degradation over the wire
    assert found["rise", "net_slew"].sta == pytest.approx((162.05 + 215.941925 - 210.758423) * PS, abs=1e-18)
    assert found["rise", "net_slew"].spice == pytest.approx(164.98 * PS)
    # the span of an input path runs from IN with its slew set, the whole path from PAD
    assert found["rise", "span_delay"].sta == pytest.approx((1587.913086 - 1395.717163) * PS, abs=1e-18)
    assert found["fall", "path_delay"].sta == pytest.approx(1805.834839 * PS, abs=1e-18)


def test_a_run_of_another_path_or_without_a_figure_fails():
    run = spice_run()
    run.line = "sig1"
    with pytest.raises(TimingError, match="must be one path"):
        compare(run, sta_timing(), timed())
    with pytest.raises(TimingError, match="ngspice's must be finite and above 0"):
        compare(spice_run(net=(0.0, 25.5)), sta_timing(), timed())


def item(path, error, figure="net_delay", edge="rise", corner="tt"):
    return Compared(path, corner, edge, figure, (100 + error) * PS, 100 * PS)


@pytest.mark.parametrize("errors", [(-12.0, 3.0), (3.0, -12.0), (12.0, -3.0), (-3.0, 12.0)])
def test_the_worst_is_the_largest_magnitude_in_either_order(errors):
    items = [item("a/s/in_clk", errors[0]), item("b/s/in_clk", errors[1])]
    chosen = worst_share(items)
    assert abs(chosen.error_pct) == pytest.approx(12.0)
    assert chosen.path == ("a/s/in_clk" if abs(errors[0]) > abs(errors[1]) else "b/s/in_clk")


def reason(error, figure="net delay"):
    return f"OpenSTA against the ngspice RC limit at tt: rise {figure} {error:+.1f} % (OpenSTA 1 ps, ngspice 1 ps)"


def test_judge_leaves_out_the_listed_figure_and_fails_an_unlisted_miss():
    items = [item("a/s/in_clk", 10.001), item("b/s/in_clk", -9.999), item("c/s/in_clk", 40.0),
             item("c/s/in_clk", 5.0, "net_slew")]
    judged = judge("sta_nets", items, ("net_delay", "net_slew"), {"c/s/in_clk": {"net_delay": reason(40.0)}}, "tt")
    assert judged.worst.path == "a/s/in_clk" and judged.figure_pct > 10
    assert [entry.path for entry in judged.excused] == ["c/s/in_clk"]
    # the listed path's other figure is still judged
    assert judged.judged == 3


@pytest.mark.parametrize("measured, now, fails", [(40.0, 41.99, False), (40.0, 42.01, True), (40.0, 38.01, False),
                                                  (40.0, 37.99, True), (-24.1, -26.0, False), (-24.1, 24.1, True)])
def test_a_listed_figure_must_keep_its_measured_error(measured, now, fails):
    items = [item("a/s/out_pad", 3.0), item("c/s/out_pad", now)]
    listed = {"c/s/out_pad": {"net_delay": reason(measured)}}
    judged = judge("sta_nets", items, ("net_delay",), listed, "tt")
    # a figure that has moved from its row is judged, so the row's figure misses
    assert judged.worst.path == ("c/s/out_pad" if fails else "a/s/out_pad")
    assert [entry.path for entry in judged.moved] == (["c/s/out_pad"] if fails else [])
    assert (judged.figure_pct > 10) is fails


def test_a_listed_figure_that_a_fault_moves_inside_the_bound_is_judged():
    # a planted fault can bring a listed miss of -11.8 % to +7.1 %, which must not stop the bench
    items = [item("a/s/in_clk", 30.0), item("c/s/in_clk", 7.1)]
    judged = judge("sta_nets", items, ("net_delay",), {"c/s/in_clk": {"net_delay": reason(-11.8)}}, "tt")
    assert [entry.path for entry in judged.moved] == ["c/s/in_clk"] and judged.worst.path == "a/s/in_clk"


@pytest.mark.parametrize("listed, message", [
    ({"b/s/in_clk": {"net_delay": reason(-9.999)}}, "meets 10 %"),
    ({"b/s/in_clk": {"net_delay": reason(-11.9)}}, "meets 10 %"),
    ({"d/s/in_clk": {"net_delay": reason(12.0)}}, "were not compared here"),
    ({"c/s/in_clk": {"net_slew": reason(40.0)}}, "were not compared here"),
    ({"c/s/in_clk": {"net_delay": "forty per cent"}}, "gives no measured error"),
])
def test_judge_refuses_a_stale_or_garbled_row(listed, message):
    items = [item("a/s/in_clk", 12.0), item("b/s/in_clk", -9.999), item("c/s/in_clk", 40.0)]
    with pytest.raises(TimingError, match=message):
        judge("sta_nets", items, ("net_delay",), listed, "tt")


def test_judge_fails_on_an_empty_judged_set():
    items = [item("a/s/in_clk", 12.0), item("b/s/in_clk", 40.0)]
    with pytest.raises(TimingError, match="none was judged"):
        judge("sta_nets", items, ("net_delay",), {"a/s/in_clk": {"net_delay": reason(12.0)},
                                                  "b/s/in_clk": {"net_delay": reason(40.0)}}, "tt")
    with pytest.raises(TimingError, match="no path was compared at ss"):
        judge("sta_nets", items, ("net_delay",), {}, "ss")


# the exclusion list

def test_exclusion_rows_by_scope_corner_and_path(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("miss:sta_net:m4_sig3/sig1/in_inv/ff/net_delay  +12 %\n"
                       "miss:sta_path:m4_long/sig0/out_pad/tt/span_delay  -20 %\ntodo:other  text\n")
    found = sta_misses(pending)
    assert found == {"net": {"ff": {"m4_sig3/sig1/in_inv": {"net_delay": "+12 %"}}},
                     "path": {"tt": {"m4_long/sig0/out_pad": {"span_delay": "-20 %"}}}}
    for key in ("miss:sta_net:m4_sig3/sig1/in_inv/ff", "miss:sta_path:m4_long/sig0/out_pad/tt/net_delay"):
        pending.write_text(f"{key}  no figure\n")
        with pytest.raises(PendingError, match="CASE/LINE/KIND/CORNER/FIGURE"):
            sta_misses(pending)


# the kit-cell study beside each path

def study(tmp_path, gpio_error=-25.0, failed=False):
    worst = [{"arc": arc, "corner": "tt", "netlist": netlist, "error": error, "where": "somewhere"}
             for arc, netlist, error in (("gpiov2/PAD_IN", "plain", gpio_error), ("gpiov2/OUT_PAD", "plain", 9.0),
                                         ("clkbuf_8/A_X", "extracted", -3.3), ("inv_4/A_Y", "extracted", 4.6),
                                         ("buf_16/A_X", "extracted", -43.1))]
    arcs = [{"arc": "gpiov2/OUT_PAD", "corner": "tt", "netlist": "plain", "error": "timed out" if failed else None}]
    pins = [{"pin": pin, "corner": "tt", "netlist": netlist, "error": None,
             "edges": {"rise": {"error": 2.0}, "fall": {"error": -1.0}}}
            for pin, netlist in (("clkbuf_8/A", "extracted"), ("inv_4/A", "extracted"), ("dfxtp_1/D", "extracted"),
                                 ("gpiov2/OUT", "plain"))]
    path = tmp_path / "cell_arcs.json"
    path.write_text(json.dumps({"worst": worst, "arcs": arcs, "pins": pins}))
    return path


NETLISTS = {"gpiov2": "plain", "clkbuf_8": "extracted", "inv_4": "extracted", "buf_16": "extracted",
            "dfxtp_1": "extracted"}


@pytest.mark.parametrize("error, meets", [(-10.0, True), (10.0, True), (-10.001, False), (10.001, False)])
def test_whole_paths_are_judged_only_where_their_gpiov2_arc_meets(tmp_path, error, meets):
    found = arc_errors("tt", NETLISTS, study(tmp_path, gpio_error=error))
    unjudged = unjudged_kinds(found)
    # PAD to IN carries the input paths, and OUT to PAD (+9.0 %) the output path
    assert sorted(unjudged) == ([] if meets else ["in_clk", "in_dff", "in_inv"])
    assert found["buf_16/A_X"]["error"] == -43.1


def test_a_failed_study_run_or_a_garbled_study_stops_the_judging(tmp_path):
    found = arc_errors("tt", NETLISTS, study(tmp_path, gpio_error=1.0, failed=True))
    unjudged = unjudged_kinds(found)
    assert list(unjudged) == ["out_pad"] and "study run without a figure" in unjudged["out_pad"]
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{")
    with pytest.raises(TimingError, match="cannot be read"):
        arc_errors("tt", NETLISTS, garbled)
    with pytest.raises(TimingError, match="has 0 worst errors of buf_16/A_X at ss"):
        arc_errors("ss", NETLISTS, study(tmp_path))


# the worst-net report

@pytest.mark.parametrize("values, named", [
    ([("a", -12.5), ("b", 3.0), ("c", 11.0)], [("a", -12.5)]),
    ([("a", 12.5), ("b", -3.0), ("c", -11.0)], [("a", 12.5)]),
    ([("a", 3.0), ("b", -12.5), ("c", 11.0)], [("b", -12.5)]),
    ([("a", 12.5), ("b", -12.5), ("c", 1.0)], [("a", 12.5), ("b", -12.5)]),
])
def test_worst_entries_by_magnitude(values, named):
    assert worst_entries(values) == named


def test_worst_entries_of_nothing_or_not_a_number_fails():
    with pytest.raises(ValueError, match="no value"):
        worst_entries([])
    with pytest.raises(ValueError, match="not a finite number"):
        worst_entries([("a", float("nan"))])


def report_items(first, second):
    items = []
    for path, error in (("m4_long/sig0/in_clk", first), ("m4_sig3/sig1/in_clk", second)):
        for edge in ("rise", "fall"):
            for name in ("net_delay", "net_slew", "span_delay", "path_delay"):
                items.append(item(path, error if (edge, name) == ("rise", "net_delay") else 1.0, name, edge))
    slews = {path: {edge: {"driver_sta": 1e-10, "driver_spice": 1e-10, "load_sta": 1e-10, "load_spice": 1e-10}
                    for edge in ("rise", "fall")} for path in ("m4_long/sig0/in_clk", "m4_sig3/sig1/in_clk")}
    return items, slews


@pytest.mark.parametrize("first, second, named", [
    (-20.0, 5.0, "m4_long/sig0/in_clk rise (-20.000 %)"),
    (5.0, -20.0, "m4_sig3/sig1/in_clk rise (-20.000 %)"),
    (20.0, -5.0, "m4_long/sig0/in_clk rise (+20.000 %)"),
    (-5.0, 20.0, "m4_sig3/sig1/in_clk rise (+20.000 %)"),
    (20.0, -20.0, "m4_long/sig0/in_clk rise (+20.000 %) and m4_sig3/sig1/in_clk rise (-20.000 %)"),
])
def test_the_report_names_the_worst_net_with_min_and_max_swapped(tmp_path, first, second, named):
    items, slews = report_items(first, second)
    arcs = arc_errors("tt", NETLISTS, study(tmp_path))
    lines = timing_sections("tt", items, slews, arcs, {"net": set(), "path": set()})
    assert f"- net delay: {named}" in lines
    assert "- cell arc: buf_16/A_X (-43.100 %)" not in lines
    assert "- cell arc: gpiov2/PAD_IN (-25.000 %)" in lines


def test_pending_holds_the_gpiov2_arcs_that_keep_whole_paths_unjudged():
    import tomllib

    from fern.pending import read_rows
    from fern.timing.compare import whole_path_rows

    root = Path(__file__).parent.parent
    config = tomllib.loads((root / "signoff" / "fern.toml").read_text())
    command = next(bench["command"] for bench in config["bench"] if bench["name"] == "paths").split()
    netlist = command[command.index("--gpio") + 1]
    rows = [f"{key}  {reason}" for key, reason in read_rows(root / "signoff" / "pending")
            if key.startswith("miss:sta_paths_pad:")]
    assert rows == whole_path_rows(netlist)


def test_an_unlisted_miss_gets_its_row_with_the_cell_errors(tmp_path):
    from fern.timing.compare import exclusion_row, unlisted_misses

    items = [item("m4_long/sig0/out_pad", 10.001), item("m4_long/sig0/out_pad", -24.0, edge="fall"),
             item("m4_sig3/sig1/out_pad", -9.999), item("m5_pg_sig/sig0/out_pad", 30.0)]
    found = unlisted_misses(items, ("net_delay",), {"m5_pg_sig/sig0/out_pad": {"net_delay": "listed"}}, "tt")
    assert [(entry.path, entry.edge) for entry in found] == [("m4_long/sig0/out_pad", "fall")]
    row = exclusion_row("net", found[0], arc_errors("tt", NETLISTS, study(tmp_path)))
    assert row.startswith("miss:sta_net:m4_long/sig0/out_pad/tt/net_delay  ")
    # the row's own text gives back its measured error
    assert listed_error(row.split("  ", 1)[1]) == -24.0
    assert "fall net delay -24.0 % (OpenSTA 76 ps, ngspice 100 ps)" in row
    assert "buf_16/A_X -43.1 % (extracted), gpiov2/OUT_PAD +9.0 % (plain), gpiov2/OUT capacitance +2.0 / -1.0 %" in row


@pytest.mark.parametrize("kind, source, sink", [("in_clk", 600, 5e-15), ("in_dff", 600, 0.0), ("out_pad", 60, 5e-12)])
def test_a_path_run_is_timed_with_its_own_ramp_load_and_driver_slew(tmp_path, kind, source, sink):
    from fern.common import committed_case
    from fern.paths.cellpath import corner_values
    from fern.timing.arrivals import timed_run

    run = spice_run(kind=kind)
    path = timed_run(run, committed_case("m4_long"), tmp_path, corner_values("tt"))
    # 20 to 80 % of the 1 ns PAD ramp and of the 100 ps ramp at buf_16 A
    assert path.source_slew == pytest.approx({"rise": source * PS, "fall": source * PS})
    assert path.driver_slew == pytest.approx({"rise": 162.05 * PS, "fall": 139.02 * PS})
    assert path.sink_load == sink and path.name == f"m4_long/sig0/{kind}"
