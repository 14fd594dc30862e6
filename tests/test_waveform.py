import math
import re
from pathlib import Path

import numpy as np
import pytest

from fern import ngspice
from fern.paths.waveform import (Figure, WaveformError, crossings, delay, elmore, first_moment, holds, read_trace,
                           settled, slew)
from fern.paths.waveformcheck import (BOUND, RC_FARADS, RC_OHMS, RC_RAMP, Judged, elmore_check, rc_step_check,
                                rc_step_deck, within)

PS = 1e-12
FF = 1e-15

# an odd maximum step keeps the samples off the crossing times
STEP = 7 * PS


def pwl_raw(folder, waves, stop=600 * PS, step=STEP):
    """Raw file of an ngspice run that drives every node with its own PWL source."""
    lines = ["FERN waveform test", ".options klu reltol=1e-4"]
    for node, points in waves.items():
        pairs = " ".join(f"{time:.12g} {volts:.12g}" for time, volts in points)
        lines.append(f"v{node} {node} 0 pwl({pairs})")
    lines += [".control", "set num_threads=1", f"tran {step:.12g} {stop:.12g} 0 {step:.12g}",
              "write wave.raw", "quit", ".endc", ".end"]
    return ngspice.run("\n".join(lines) + "\n", folder, "wave")


def folder_of(raw):
    return re.escape(str(Path(raw).resolve().parent))


RISING_SOURCE = [(0, 0), (100 * PS, 0), (150 * PS, 1.8)]
FALLING_SOURCE = [(0, 1.8), (100 * PS, 1.8), (150 * PS, 0)]


@pytest.fixture
def ramps(tmp_path):
    return pwl_raw(tmp_path, {"src": RISING_SOURCE, "far": [(0, 0), (150 * PS, 0), (350 * PS, 1.8)]})


# crossings

def test_crossings_interpolate_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    volts = np.array([0.0, 0.4, 1.2, 1.8, 0.6])
    times, directions = crossings(time, volts, 0.9)
    assert times == pytest.approx([1.625, 3.75])
    assert list(directions) == [1, -1]


def test_a_sample_at_the_level_counts_as_above():
    times, directions = crossings([0.0, 1.0, 2.0, 3.0], [0.0, 0.9, 1.8, 0.0], 0.9)
    assert times == pytest.approx([1.0, 2.5])
    assert list(directions) == [1, -1]
    times, directions = crossings([0.0, 1.0, 2.0], [1.8, 0.9, 0.0], 0.9)
    assert times == pytest.approx([1.0])
    assert list(directions) == [-1]


def test_delay_and_slew_of_rising_ramps(ramps):
    time, volts = read_trace(ramps, "far")
    assert np.min(np.abs(time - 250 * PS)) > 0.1 * PS
    measured = delay(ramps, "src", "far")
    assert measured.value == pytest.approx(125 * PS, abs=1e-4 * PS)
    assert (measured.name, measured.node, measured.reference, measured.edge) == ("delay", "far", "src", "rise")
    assert measured.thresholds == (0.5,) and measured.swing == (0.0, 1.8)
    assert measured.raw == ramps and not measured.later_crossing
    assert "linear interpolation" in measured.method
    transition = slew(ramps, "far")
    assert transition.value == pytest.approx(160 * PS, abs=1e-4 * PS)
    assert transition.thresholds == (0.1, 0.9) and not transition.later_crossing
    assert "slew" in transition.describe() and str(ramps) in transition.describe()


def test_net_delay_names_the_driver_output_pin_and_the_load_input_pin(tmp_path):
    raw = pwl_raw(tmp_path, {"src": RISING_SOURCE, "near": [(0, 0), (120 * PS, 0), (200 * PS, 1.8)],
                             "far": [(0, 0), (150 * PS, 0), (350 * PS, 1.8)]})
    net = delay(raw, "near", "far")
    assert net.value == pytest.approx(90 * PS, abs=1e-4 * PS)
    assert net.method.startswith("first 50 % crossing of driver output pin and load input pin, linear ")
    assert "rise at near to far" in net.describe()
    assert "load input pin on its own swing of 0 to 1.8 V" in delay(raw, "near", "far", far_swing=(0.0, 1.8)).method

    # from the path's source the far end keeps its words
    assert delay(raw, "src", "far").method.startswith("first 50 % crossing of source and far end, linear ")
    assert delay(raw, "src", "near").method.startswith("first 50 % crossing of source and far end, linear ")


def test_delay_and_slew_of_falling_ramps(tmp_path):
    raw = pwl_raw(tmp_path, {"src": FALLING_SOURCE, "far": [(0, 1.8), (150 * PS, 1.8), (350 * PS, 0)]})
    assert delay(raw, "src", "far", edge="fall").value == pytest.approx(125 * PS, abs=1e-4 * PS)
    assert slew(raw, "far", edge="fall").value == pytest.approx(160 * PS, abs=1e-4 * PS)


def test_thresholds_follow_the_swing(tmp_path):
    raw = pwl_raw(tmp_path, {"src": [(0, 0.2), (100 * PS, 0.2), (150 * PS, 1.2)],
                             "far": [(0, 0.2), (150 * PS, 0.2), (350 * PS, 1.2)]})
    assert delay(raw, "src", "far", low=0.2, high=1.2).value == pytest.approx(125 * PS, abs=1e-4 * PS)
    assert slew(raw, "far", low=0.2, high=1.2, thresholds=(0.2, 0.8)).value == pytest.approx(120 * PS,
                                                                                              abs=1e-4 * PS)


def test_ringing_uses_the_first_crossing_and_records_the_later_ones(tmp_path):
    far = [(0, 0), (100 * PS, 0), (200 * PS, 1.2), (250 * PS, 0.6), (300 * PS, 1.9), (350 * PS, 1.5),
           (400 * PS, 1.8)]
    raw = pwl_raw(tmp_path, {"src": RISING_SOURCE, "far": far})
    time, volts = read_trace(raw, "far")
    times, _ = crossings(time, volts, 0.9)
    assert len(times) == 3
    measured = delay(raw, "src", "far")
    assert measured.value == pytest.approx((175 - 125) * PS, abs=1e-4 * PS)
    assert measured.later_crossing and "later crossing" in measured.describe()
    transition = slew(raw, "far")
    upper = 250 * PS + 50 * PS * (1.62 - 0.6) / 1.3
    assert transition.value == pytest.approx(upper - 115 * PS, abs=1e-4 * PS)
    assert transition.later_crossing


# bad waveforms and raw files

def test_renamed_far_end_fails_naming_the_folder(ramps):
    data = ramps.read_bytes()
    header = data.index(b"Binary:")
    assert data[:header].count(b"v(far)") == 1
    ramps.write_bytes(data[:header].replace(b"v(far)", b"v(fay)") + data[header:])
    for measure in (lambda: delay(ramps, "src", "far"), lambda: slew(ramps, "far"),
                    lambda: settled(ramps, "far")):
        with pytest.raises(WaveformError, match=folder_of(ramps) + r".*v\(far\)"):
            measure()


def test_truncated_raw_files_fail(ramps):
    data = ramps.read_bytes()
    header = data.index(b"Binary:") + len(b"Binary:\n")
    record = 3 * 8
    for length in (len(data) - 5, header + 10 * record, header + 3, header - 20, 0):
        ramps.write_bytes(data[:length])
        with pytest.raises(WaveformError, match=folder_of(ramps)):
            delay(ramps, "src", "far")


def test_a_missing_raw_file_fails(tmp_path):
    with pytest.raises(WaveformError, match=folder_of(tmp_path / "none.raw") + ".*does not exist"):
        slew(tmp_path / "none.raw", "far")


def test_an_ac_raw_file_is_no_waveform(tmp_path):
    deck = ("ac\n.options klu\nv1 a 0 dc 0 ac 1\nr1 a 0 1k\n.control\nset num_threads=1\n"
            "ac lin 1 1e9 1e9\nwrite ac.raw\nquit\n.endc\n.end\n")
    raw = ngspice.run(deck, tmp_path, "ac")
    with pytest.raises(WaveformError, match=folder_of(raw) + ".*no transient plot"):
        slew(raw, "a")


def test_a_waveform_that_never_crosses_fails(tmp_path):
    raw = pwl_raw(tmp_path, {"src": RISING_SOURCE, "far": [(0, 0), (150 * PS, 0), (350 * PS, 0.8)]})
    with pytest.raises(WaveformError, match=folder_of(raw) + ".*far never crosses 50 %"):
        delay(raw, "src", "far")
    raw = pwl_raw(tmp_path, {"src": RISING_SOURCE, "far": [(0, 0), (150 * PS, 0), (350 * PS, 1.5)]})
    with pytest.raises(WaveformError, match=folder_of(raw) + ".*far never crosses 90 %"):
        slew(raw, "far")


def test_a_falling_edge_where_a_rising_one_was_asked_fails(tmp_path):
    raw = pwl_raw(tmp_path / "fall", {"src": FALLING_SOURCE, "far": [(0, 1.8), (150 * PS, 1.8), (350 * PS, 0)]})
    for measure in (lambda: delay(raw, "src", "far"), lambda: slew(raw, "far"),
                    lambda: first_moment(raw, "far")):
        with pytest.raises(WaveformError, match=folder_of(raw) + ".*no rising edge"):
            measure()
    dip = pwl_raw(tmp_path / "dip", {"far": [(0, 0.5), (100 * PS, 0), (300 * PS, 1.8)]})
    with pytest.raises(WaveformError, match=folder_of(dip) + ".*first falls through 10 %"):
        slew(dip, "far")


def test_a_rising_edge_where_a_falling_one_was_asked_fails(ramps):
    with pytest.raises(WaveformError, match=folder_of(ramps) + ".*no falling edge"):
        delay(ramps, "src", "far", edge="fall")


def test_bad_arguments_fail_naming_the_folder(ramps):
    cases = ((lambda: delay(ramps, "src", "far", edge="up"), "edge 'up'"),
             (lambda: delay(ramps, "src", "far", fraction=1.2), "threshold 1.2"),
             (lambda: slew(ramps, "far", thresholds=(0.9, 0.1)), "rising order"),
             (lambda: slew(ramps, "far", low=1.8, high=0.0), "high above low"),
             (lambda: settled(ramps, "far", tolerance=0.0), "tolerance 0"))
    for measure, message in cases:
        with pytest.raises(WaveformError, match=folder_of(ramps) + ".*" + message):
            measure()


# settling

@pytest.mark.parametrize("edge, final, passes", [
    ("rise", 1.8 * (1 - 0.0099), True), ("rise", 1.8 * (1 - 0.0101), False),
    ("rise", 1.8 * (1 + 0.0099), True), ("rise", 1.8 * (1 + 0.0101), False),
    ("fall", 1.8 * 0.0099, True), ("fall", 1.8 * 0.0101, False),
    ("fall", -1.8 * 0.0099, True), ("fall", -1.8 * 0.0101, False),
])
def test_settling_just_inside_and_past_the_bound(tmp_path, edge, final, passes):
    start = 0.0 if edge == "rise" else 1.8
    raw = pwl_raw(tmp_path, {"far": [(0, start), (100 * PS, start), (300 * PS, final)]}, stop=1000 * PS)
    if passes:
        assert settled(raw, "far", edge) == pytest.approx(0.0099, rel=1e-3, abs=0)
    else:
        with pytest.raises(WaveformError, match=folder_of(raw) + ".*far has not settled"):
            settled(raw, "far", edge)


def test_settling_looks_only_at_the_tail(tmp_path):
    raw = pwl_raw(tmp_path, {"far": [(0, 0), (100 * PS, 0), (850 * PS, 1.8)]}, stop=1000 * PS)
    assert settled(raw, "far", tail=0.15) == 0.0
    with pytest.raises(WaveformError, match="has not settled"):
        settled(raw, "far", tail=0.2)


# judging against a bound

@pytest.mark.parametrize("error, passes", [
    (0.0099, True), (-0.0099, True), (0.0101, False), (-0.0101, False), (0.0, True),
    (math.nan, False), (math.inf, False),
])
def test_within_the_bound(error, passes):
    assert within(error) is passes


@pytest.mark.parametrize("factor, passes", [(1.0099, True), (0.9901, True), (1.0101, False), (0.9899, False)])
def test_judged_figure_just_inside_and_past_the_bound(factor, passes):
    expected = 100 * PS
    figure = Figure("delay", factor * expected, "synthetic", (0.5,), (0.0, 1.8), "far", Path("x.raw"), "rise")
    judged = Judged(figure, expected, "hand value")
    assert judged.error == pytest.approx(factor - 1)
    assert judged.passed is passes
    assert ("pass" if passes else "FAIL") in judged.describe()
    assert BOUND == 0.01


# single-pole RC step

def test_rc_step_delay_and_slew_rising_and_falling(tmp_path):
    judged = rc_step_check(tmp_path)
    assert [(item.figure.name, item.figure.edge) for item in judged] == [
        ("delay", "rise"), ("slew", "rise"), ("delay", "fall"), ("slew", "fall")]
    tau = RC_OHMS * RC_FARADS
    for item in judged:
        assert item.passed, item.describe()
        assert item.figure.run_dir == (tmp_path / item.figure.edge).resolve()
    assert judged[0].expected == pytest.approx(0.693 * tau, rel=1e-3, abs=0)
    assert judged[1].expected == pytest.approx(2.197 * tau, rel=1e-3, abs=0)


def test_rc_step_first_moment_is_rc(tmp_path):
    raw = ngspice.run(rc_step_deck("rise"), tmp_path, "rc_step")
    tau = RC_OHMS * RC_FARADS
    assert first_moment(raw, "out", source="src").value == pytest.approx(tau, rel=1e-3, abs=0)
    # without a source the moment counts from the start of the run, one RC before the ramp's middle
    assert first_moment(raw, "out").value == pytest.approx(tau * (2 + RC_RAMP / 2), rel=1e-3, abs=0)


def test_rc_step_deck_sets_klu():
    for edge in ("rise", "fall"):
        assert ngspice.sets_klu(rc_step_deck(edge))


# Elmore sum and first moment

def test_elmore_of_two_sections_by_hand():
    driver, load = 200.0, 5 * FF
    c0, c1, c2 = 2 * FF, 3 * FF, 4 * FF
    for r1, r2 in ((30.0, 70.0), (70.0, 30.0)):
        hand = driver * (c0 + c1 + c2 + load) + r1 * (c1 + c2 + load) + r2 * (c2 + load)
        assert elmore([r1, r2], [c0, c1, c2], driver, load) == pytest.approx(hand, rel=1e-12, abs=0)
    forward = elmore([30.0, 70.0], [c0, c1, c2], driver, load)
    backward = elmore([70.0, 30.0], [c0, c1, c2], driver, load)
    assert abs(forward - backward) > 0.01 * forward


@pytest.mark.parametrize("resistances, capacitances, driver, load, message", [
    ([30.0, 70.0], [2 * FF, 3 * FF], 200.0, 5 * FF, "needs 3 node capacitances"),
    ([30.0, -70.0], [2 * FF, 3 * FF, 4 * FF], 200.0, 5 * FF, "segment 2 resistance -70"),
    ([30.0, 70.0], [2 * FF, math.nan, 4 * FF], 200.0, 5 * FF, "node 1 capacitance nan"),
    ([30.0, 70.0], [2 * FF, 3 * FF, 4 * FF], math.inf, 5 * FF, "driver resistance inf"),
])
def test_elmore_rejects_bad_ladders(resistances, capacitances, driver, load, message):
    with pytest.raises(ValueError, match=message):
        elmore(resistances, capacitances, driver, load)


LADDER = dict(resistances=[40.0, 60.0, 80.0, 20.0], capacitances=[20 * FF, 40 * FF, 60 * FF, 40 * FF, 20 * FF],
              driver_ohms=200.0, load_farads=5 * FF)


def ladder_raw(folder, edge, stop=1500 * PS):
    """Raw file of the step response of LADDER, driven by a 50 ps ramp."""
    start, end = (0.0, 1.8) if edge == "rise" else (1.8, 0.0)
    lines = ["FERN ladder step", ".options klu reltol=1e-4",
             f"vstep src 0 pwl(0 {start} 100p {start} 150p {end})",
             f"rdrive src n0 {LADDER['driver_ohms']:g}"]
    for index, resistance in enumerate(LADDER["resistances"]):
        lines.append(f"r{index + 1} n{index} n{index + 1} {resistance:g}")
    for index, capacitance in enumerate(LADDER["capacitances"]):
        lines.append(f"c{index} n{index} 0 {capacitance:.6g}")
    lines += [f"cload n{len(LADDER['resistances'])} 0 {LADDER['load_farads']:.6g}",
              ".control", "set num_threads=1", f"tran 0.1p {stop:.12g} 0 0.1p", "write ladder.raw", "quit",
              ".endc", ".end"]
    return ngspice.run("\n".join(lines) + "\n", folder, "ladder")


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_first_moment_matches_the_elmore_sum(tmp_path, edge):
    raw = ladder_raw(tmp_path, edge)
    judged = elmore_check(**LADDER, raw=raw, far="n4", source="src", edge=edge)
    assert judged.passed, judged.describe()
    assert judged.expected == pytest.approx(56.8 * PS, rel=1e-9, abs=0)
    assert judged.figure.name == "first moment" and judged.figure.reference == "src"


def test_elmore_check_needs_a_settled_far_end(tmp_path):
    raw = ladder_raw(tmp_path, "rise", stop=300 * PS)
    with pytest.raises(WaveformError, match=folder_of(raw) + ".*n4 has not settled"):
        elmore_check(**LADDER, raw=raw, far="n4", source="src")


def test_elmore_check_catches_a_doubled_capacitance(tmp_path):
    raw = ladder_raw(tmp_path, "rise")
    doubled = dict(LADDER, capacitances=[2 * value for value in LADDER["capacitances"]])
    assert not elmore_check(**doubled, raw=raw, far="n4", source="src").passed


def test_delay_to_an_inverted_far_end_on_its_own_swing(tmp_path):
    # PAD 0 to 3.3 V crosses 1.65 V at 125 ps; the far end falls 1.8 to 0 V and crosses 0.9 V at 325 ps
    raw = pwl_raw(tmp_path, {"pad": [(0, 0), (100 * PS, 0), (150 * PS, 3.3)],
                             "out": [(0, 1.8), (300 * PS, 1.8), (350 * PS, 0)]})
    figure = delay(raw, "pad", "out", "rise", 0.0, 3.3, far_swing=(0.0, 1.8), far_edge="fall")
    assert figure.value == pytest.approx(200 * PS, rel=1e-6, abs=0)
    assert figure.edge == "fall" and "own swing of 0 to 1.8 V" in figure.method
    # the same far end judged on the source's swing crosses 1.65 V instead, 20.8 ps earlier
    same = delay(raw, "pad", "out", "rise", 0.0, 3.3, far_edge="fall")
    assert same.value == pytest.approx((300 + 50 * (1.8 - 1.65) / 1.8 - 125) * PS, rel=1e-6, abs=0)
    with pytest.raises(WaveformError, match="so it is no rising edge"):
        delay(raw, "pad", "out", "rise", 0.0, 3.3, far_swing=(0.0, 1.8))


def test_delay_to_a_far_end_threshold_of_its_own(tmp_path):
    # the source crosses 30 % (0.54 V) at 115 ps, the far end 70 % (1.26 V) at 200 + 0.7 * 50 = 235 ps
    raw = pwl_raw(tmp_path, {"src": RISING_SOURCE, "far": [(0, 0), (200 * PS, 0), (250 * PS, 1.8)]})
    figure = delay(raw, "src", "far", "rise", fraction=0.3, far_fraction=0.7)
    assert figure.value == pytest.approx(120 * PS, rel=1e-6, abs=0)
    assert figure.thresholds == (0.3, 0.7) and "first 70 % crossing of far end" in figure.method
    swapped = delay(raw, "src", "far", "rise", fraction=0.7, far_fraction=0.3)
    assert swapped.value == pytest.approx((215 - 135) * PS, rel=1e-6, abs=0)
    with pytest.raises(WaveformError, match="threshold 1 must be a fraction"):
        delay(raw, "src", "far", "rise", far_fraction=1.0)


def test_delay_of_the_second_edge_of_a_run(tmp_path):
    up_down = [(0, 0), (100 * PS, 0), (150 * PS, 1.8), (400 * PS, 1.8), (450 * PS, 0)]
    late = [(0, 0), (200 * PS, 0), (250 * PS, 1.8), (520 * PS, 1.8), (570 * PS, 0)]
    raw = pwl_raw(tmp_path, {"src": up_down, "far": late})
    assert delay(raw, "src", "far", "rise").value == pytest.approx(100 * PS, rel=1e-6, abs=0)
    second = delay(raw, "src", "far", "fall", after=350 * PS)
    assert second.value == pytest.approx(120 * PS, rel=1e-6, abs=0) and "from 350 ps on" in second.method
    with pytest.raises(WaveformError, match="ends before"):
        delay(raw, "src", "far", "fall", after=700 * PS)


def test_slew_of_the_second_edge_of_a_run(tmp_path):
    up_down = [(0, 0), (100 * PS, 0), (150 * PS, 1.8), (400 * PS, 1.8), (500 * PS, 0)]
    raw = pwl_raw(tmp_path, {"far": up_down})
    assert slew(raw, "far", "rise").value == pytest.approx(40 * PS, rel=1e-6, abs=0)
    second = slew(raw, "far", "fall", after=350 * PS)
    assert second.value == pytest.approx(80 * PS, rel=1e-6, abs=0) and "from 350 ps on" in second.method
    with pytest.raises(WaveformError, match=folder_of(raw) + ".*no falling edge"):
        slew(raw, "far", "fall")
    with pytest.raises(WaveformError, match=folder_of(raw) + ".*the run ends before 601 ps"):
        slew(raw, "far", "fall", after=601 * PS)


def test_first_edge_ends_before_the_second(tmp_path):
    up_down = [(0, 0), (100 * PS, 0), (150 * PS, 1.8), (400 * PS, 1.8), (450 * PS, 0)]
    late = [(0, 0), (200 * PS, 0), (250 * PS, 1.8), (520 * PS, 1.8), (570 * PS, 0)]
    raw = pwl_raw(tmp_path, {"src": up_down, "far": late})
    first = delay(raw, "src", "far", "rise", until=350 * PS)
    assert first.value == pytest.approx(100 * PS, rel=1e-6, abs=0)
    assert not first.later_crossing and "up to 350 ps" in first.method
    assert delay(raw, "src", "far", "rise").later_crossing
    rise = slew(raw, "far", "rise", until=350 * PS)
    assert rise.value == pytest.approx(40 * PS, rel=1e-6, abs=0) and not rise.later_crossing
    # the far end has not risen by 220 ps
    with pytest.raises(WaveformError, match=folder_of(raw) + ".*never crosses"):
        delay(raw, "src", "far", "rise", until=220 * PS)
    with pytest.raises(WaveformError, match="fewer than two samples up to 0 ps"):
        slew(raw, "far", "rise", until=0.0)


# holding a level

@pytest.mark.parametrize("offset, passes", [(0.0199, True), (-0.0199, True), (0.0201, False), (-0.0201, False)])
def test_holds_just_inside_and_past_the_tolerance(tmp_path, offset, passes):
    level = 1.8 * (1 + offset)
    raw = pwl_raw(tmp_path, {"far": [(0, 0), (100 * PS, 0), (150 * PS, level)]})
    if passes:
        assert holds(raw, "far", 1.8, 0.0, 1.8, 400 * PS, 600 * PS) == pytest.approx(0.0199, rel=1e-6, abs=0)
    else:
        with pytest.raises(WaveformError, match=folder_of(raw) + ".*node far does not hold 1.8 V from 400 to 600"):
            holds(raw, "far", 1.8, 0.0, 1.8, 400 * PS, 600 * PS)


def test_holds_looks_only_at_its_span(tmp_path):
    raw = pwl_raw(tmp_path, {"far": [(0, 0), (100 * PS, 0), (150 * PS, 1.8)]})
    assert holds(raw, "far", 0.0, 0.0, 1.8, 0.0, 100 * PS, tolerance=1e-9) == 0.0
    assert holds(raw, "far", 1.8, 0.0, 1.8, 150 * PS, 600 * PS, tolerance=1e-9) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(WaveformError, match="does not hold 0 V"):
        holds(raw, "far", 0.0, 0.0, 1.8, 0.0, 110 * PS)


def test_holds_without_a_sample_or_with_a_bad_swing_fails(tmp_path):
    raw = pwl_raw(tmp_path, {"far": [(0, 0), (100 * PS, 0), (150 * PS, 1.8)]})
    with pytest.raises(WaveformError, match=folder_of(raw) + ".*no sample of node far from 601 to 700 ps"):
        holds(raw, "far", 1.8, 0.0, 1.8, 601 * PS, 700 * PS)
    with pytest.raises(WaveformError, match=folder_of(raw) + ".*no sample of node far from 50.5 to 50.6 ps"):
        holds(raw, "far", 0.0, 0.0, 1.8, 50.5 * PS, 50.6 * PS)
    with pytest.raises(WaveformError, match=folder_of(raw) + ".*swing 1.8 to 0 V must rise"):
        holds(raw, "far", 0.0, 1.8, 0.0, 0.0, 100 * PS)
