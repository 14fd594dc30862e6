from dataclasses import dataclass, field

import pytest

from fern.common import committed_case
from fern.netlist import write_rc
from fern.parasitics.capacitance import case_rc
from fern.paths.transient import (BOUND_FLOOR, RAMP, START, allowed, comparisons, ladder, line_deck, line_pins,
                                  mirror_differences, mirror_pairs, widest, worst, written_ladder)
from fern.paths.waveform import elmore
from fern.provenance import CASES_FILE
from fern.tech import load_stack


def test_terminations_of_a_driven_line():
    case = committed_case("m5_ring_bus")
    pins, terminations = line_pins(case, "vddio", [line.net for line in case.lines])
    assert pins.split() == ["0", "0", "near", "far", "quiet_sig0_near", "quiet_sig0_far", "0", "0", "0", "0"]
    assert terminations == ["rquiet_sig0 quiet_sig0_near 0 50"]
    with pytest.raises(ValueError, match="'sig9' is not a line of the case"):
        line_pins(case, "sig9", [line.net for line in case.lines])


def test_deck_sets_the_step_and_refuses_a_short_stop():
    case = committed_case("m4_sig3")
    deck = line_deck(case, "sig1", "model.sp", "model", ["sig0", "sig1", "sig2"], 200e-12)
    assert ".options klu pivrel=0.1 reltol=1e-4 method=gear" in deck
    assert "tran 1e-13 2e-10 0 1e-13" in deck
    assert "rdrive src near 200" in deck and "cload far 0 5e-15" in deck
    assert "xline quiet_sig0_near quiet_sig0_far near far quiet_sig2_near quiet_sig2_far model" in deck
    with pytest.raises(ValueError, match="must end after the ramp"):
        line_deck(case, "sig1", "model.sp", "model", ["sig0", "sig1", "sig2"], START + RAMP)


def test_bound_is_the_larger_of_five_percent_and_two_ps():
    assert allowed(39.9e-12) == BOUND_FLOOR
    assert allowed(40.1e-12) == pytest.approx(0.05 * 40.1e-12, rel=1e-12, abs=0)
    assert allowed(-100e-12) == pytest.approx(5e-12, rel=1e-12, abs=0)


@dataclass
class Figure:
    value: float


@dataclass
class Run:
    line: str
    figures: dict = field(default_factory=dict)


def run(line, delays, slews):
    return Run(line, {form: {"delay": Figure(delay), "slew": Figure(slew)}
                      for form, delay, slew in zip(("full", "window"), delays, slews)})


def test_worst_share_in_either_order():
    # 2.1 ps on a 30 ps delay is past the 2 ps floor; 4 % of 100 ps slew is inside 5 ps
    first = run("sig0", (30e-12, 32.1e-12), (100e-12, 104e-12))
    second = run("sig1", (30e-12, 30.5e-12), (100e-12, 94e-12))
    for results in ([first, second], [second, first]):
        line, quantity, full, window, share = worst(comparisons(results))
        assert (line, quantity) == ("sig1", "slew")
        assert share == pytest.approx(6e-12 / 5e-12, rel=1e-9, abs=0)
    line, quantity, _, _, share = worst(comparisons([first]))
    assert (line, quantity) == ("sig0", "delay") and share == pytest.approx(1.05, rel=1e-9, abs=0)
    with pytest.raises(ValueError, match="no line was compared"):
        worst([])


def test_mirror_pairs_of_the_committed_cases():
    assert mirror_pairs(committed_case("m4_sig8")) == [("sig0", "sig7"), ("sig1", "sig6"), ("sig2", "sig5"),
                                                       ("sig3", "sig4")]
    assert mirror_pairs(committed_case("m4_sig3")) == [("sig0", "sig2")]
    assert mirror_pairs(committed_case("m5_pg_sig")) == [("vss", "vdd")]
    assert mirror_pairs(committed_case("m5_bus_pair")) == [("vdd", "vss")]
    assert mirror_pairs(committed_case("m5_ring_bus")) == [("vssio", "vssd"), ("vddio", "vccd")]
    assert mirror_pairs(committed_case("m4_long")) == []


def test_no_mirror_pairs_when_one_line_differs():
    from dataclasses import replace

    case = committed_case("m4_sig3")
    lines = list(case.lines)
    lines[2] = replace(lines[2], width=lines[2].width + 0.5e-9)
    assert mirror_pairs(replace(case, lines=tuple(lines))) == [("sig0", "sig2")]
    lines[2] = replace(lines[2], width=lines[2].width + 1.5e-9)
    assert mirror_pairs(replace(case, lines=tuple(lines))) == []
    lines = list(case.lines)
    lines[0] = replace(lines[0], kind="power")
    assert mirror_pairs(replace(case, lines=tuple(lines))) == []


def test_widest_mirror_difference_in_either_order():
    results = [run("sig0", (30e-12, 30.001e-12), (100e-12, 100e-12)),
               run("sig2", (30e-12, 30.004e-12), (100e-12, 99.998e-12)),
               run("sig1", (30e-12, 30e-12), (100e-12, 100e-12))]
    rows = mirror_differences(results, [("sig0", "sig2")])
    assert [row[:3] for row in rows] == [("sig0", "sig2", "delay"), ("sig0", "sig2", "slew")]
    for ordered in (rows, rows[::-1]):
        line, image, quantity, difference = widest(ordered)
        assert quantity == "delay" and difference == pytest.approx(0.003e-12, rel=1e-6, abs=0)
    line, image, quantity, difference = widest(mirror_differences(results, [("sig0", "sig2")], form="full"))
    assert difference == 0.0
    # a pair with a line that was not driven is passed over, and nothing left is an error
    assert mirror_differences(results, [("sig0", "sig5")]) == []
    with pytest.raises(ValueError, match="no mirror pair was driven"):
        widest(mirror_differences(results, [("sig0", "sig5")]))


def test_written_ladder_equals_the_model_and_sums_by_hand(tmp_path):
    stack = load_stack("tt")
    case = committed_case("m4_sig3")
    model, _ = case_rc(case, stack, CASES_FILE.parent / "m4_sig3.gds", tmp_path / "magic")
    write_rc(model, tmp_path / "rc.sp")
    for net in ("sig0", "sig1"):
        resistances, capacitances = written_ladder(tmp_path / "rc.sp", net)
        expected = ladder(model, net)
        assert resistances == pytest.approx(expected[0], rel=1e-11, abs=0)
        assert capacitances == pytest.approx(expected[1], rel=1e-11, abs=0)
    # a uniform ladder of n equal sections, its node charges summed by hand
    resistances, capacitances = written_ladder(tmp_path / "rc.sp", "sig0")
    count, section = len(resistances), resistances[0]
    assert len(set(round(value, 9) for value in resistances)) == 1
    downstream = [sum(capacitances[k + 1:]) + 5e-15 for k in range(count)]
    hand = 200 * (sum(capacitances) + 5e-15) + section * sum(downstream)
    assert elmore(resistances, capacitances, 200, 5e-15) == pytest.approx(hand, rel=1e-12, abs=0)


def test_written_ladder_faults(tmp_path):
    path = tmp_path / "rc.sp"
    path.write_text("R0 sig1_0 sig1_1 2.0\nC0 sig1_0 0 1e-15\n")
    with pytest.raises(ValueError, match="no resistor leaves the near end sig0_0"):
        written_ladder(path, "sig0")
    path.write_text("R0 sig0_0 sig0_1 2.x\n")
    with pytest.raises(ValueError, match="line 1: value '2.x' is not a number"):
        written_ladder(path, "sig0")
