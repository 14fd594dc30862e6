import json
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import pytest

from fern import ngspice
from fern.common import committed_case
from fern.parasitics.spef import GPIO
from fern.paths import cellpath
from fern.paths.cellpath import (AMUX_LEAK, HOLD, KNEE, LOAD_FLOOR, MAX_STEP, STIMULUS, TIMELINES, Corner,
                                 Difference, PathRun, corner_values, differences, gpio_connections, instances,
                                 load_bound, measure, path_deck, roles, run_path, signoff_corner, supplies, timeline,
                                 total_bound, worst)
from fern.paths.cells import kit_cells
from fern.paths.waveform import Figure, WaveformError

ROOT = Path(__file__).resolve().parents[1]
PS = 1e-12
NS = 1e-9
TT = Corner("tt", 1.8, 3.3, 25.0)
SS = Corner("ss", 1.6, 3.0, 100.0)
FF = Corner("ff", 1.95, 5.5, -40.0)
NETS = ["sig0", "sig1", "sig2"]


@pytest.fixture(scope="module")
def case():
    return committed_case("m4_sig3")


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    return kit_cells(tmp_path_factory.mktemp("cells"), "ss", 100, "wmin")


# corners

def test_corners_of_the_limits_file():
    assert corner_values("tt") == TT
    assert corner_values("ss") == SS
    assert corner_values("ff") == FF


def limits(folder, corner):
    path = Path(folder) / "limits.toml"
    path.write_text(f'[[corner]]\nname = "tt"\nvdd = 1.8\ntemp = 25\nparams = {{vddio = 3.3}}\n\n{corner}')
    return path


@pytest.mark.parametrize("corner", [
    '[[corner]]\nname = "x"\nvdd = "high"\ntemp = 25\nparams = {vddio = 3.3}\n',
    '[[corner]]\nname = "x"\nvdd = 1.8\ntemp = 25\n',
    '[[corner]]\nname = "x"\nvdd = 1.8\ntemp = 25\nparams = "3.3"\n',
    '[[corner]]\nname = "x"\nvdd = nan\ntemp = 25\nparams = {vddio = 3.3}\n',
])
def test_a_garbled_corner_fails(tmp_path, corner):
    path = limits(tmp_path, corner)
    with pytest.raises(ValueError, match=f"{re.escape(str(path))}: corner x needs vdd, temp and params.vddio"):
        corner_values("x", path)


def test_a_corner_not_in_the_limits_file(tmp_path):
    path = limits(tmp_path, "")
    with pytest.raises(ValueError, match=f"corner 'fs' is not in {re.escape(str(path))}, its corners are tt"):
        corner_values("fs", path)


SIGNOFF = {"SIGNOFF_CORNER": "ss", "SIGNOFF_VDD": "1.6", "SIGNOFF_VDDIO": "3.0", "SIGNOFF_TEMP": "100"}


def test_signoff_corner_from_the_environment(monkeypatch):
    for key, value in SIGNOFF.items():
        monkeypatch.setenv(key, value)
    assert signoff_corner() == SS


@pytest.mark.parametrize("key", list(SIGNOFF))
def test_signoff_corner_with_a_variable_missing(monkeypatch, key):
    for name, value in SIGNOFF.items():
        monkeypatch.setenv(name, value)
    monkeypatch.delenv(key)
    with pytest.raises(ValueError, match=f"{key} is not set, so this must run under signoff"):
        signoff_corner()
    monkeypatch.setenv(key, "")
    with pytest.raises(ValueError, match=f"{key} is not set"):
        signoff_corner()


@pytest.mark.parametrize("key, value", [
    ("SIGNOFF_VDD", "1.6V"), ("SIGNOFF_VDDIO", "three"), ("SIGNOFF_TEMP", "25 C"),
    ("SIGNOFF_VDD", "nan"),
])
def test_signoff_corner_that_is_not_a_number(monkeypatch, key, value):
    for name, given in SIGNOFF.items():
        monkeypatch.setenv(name, given)
    monkeypatch.setenv(key, value)
    with pytest.raises(ValueError, match="signoff gave a supply or temperature that is not a finite number"):
        signoff_corner()


# timelines

def test_every_corner_of_the_limits_file_has_a_timeline():
    with open(cellpath.LIMITS, "rb") as handle:
        names = [entry["name"] for entry in tomllib.load(handle)["corner"]]
    assert sorted(cellpath.NETLIST_TIMELINES) == ["extracted", "plain"]
    for timelines in cellpath.NETLIST_TIMELINES.values():
        assert sorted(timelines) == sorted(names) and sorted(cellpath.PIVOT) == sorted(names)
        for name in names:
            assert set(timelines[name]) == {"input", "output"}


@pytest.mark.parametrize("netlists", ["plain", "extracted"])
def test_ss_takes_longer_halves_with_the_same_ramps(netlists):
    for kind in ("in_clk", "out_pad"):
        fast, slow = timeline(kind, TT, netlists), timeline(kind, SS, netlists)
        assert timeline(kind, FF, netlists) == fast
        assert slow.ramp == fast.ramp and slow.rise_start == fast.rise_start
        assert slow.fall_start > fast.fall_start
        assert slow.stop - slow.fall_start > fast.stop - fast.fall_start
    timelines = cellpath.NETLIST_TIMELINES[netlists]
    assert timeline("in_inv", SS, netlists) == timelines["ss"]["input"]
    assert timeline("out_pad", SS, netlists) == timelines["ss"]["output"]


def test_the_extracted_gpiov2_takes_longer_halves_at_every_corner():
    for corner in (TT, SS, FF):
        for kind in ("in_clk", "out_pad"):
            plain, extracted = timeline(kind, corner), timeline(kind, corner, "extracted")
            assert extracted.ramp == plain.ramp and extracted.rise_start == plain.rise_start
            assert extracted.fall_start > plain.fall_start and extracted.stop > plain.stop
    assert timeline("in_clk", TT) == TIMELINES["tt"]["input"]


def test_a_corner_or_netlist_without_a_timeline_fails():
    with pytest.raises(ValueError, match="corner 'fs' has no cell-path timeline, the corners with one are tt, ff, ss"):
        timeline("in_clk", Corner("fs", 1.8, 3.3, 25.0))
    with pytest.raises(ValueError, match="cell netlists 'nokit' have no timelines, they are plain or extracted"):
        timeline("in_clk", TT, "nokit")


# roles and connections

def test_roles_of_each_path_kind():
    assert roles("in_clk", SS) == cellpath.Roles((0.0, 3.0), (0.0, 1.6), "out", False)
    assert roles("in_inv", SS) == cellpath.Roles((0.0, 3.0), (0.0, 1.6), "out", True)
    assert roles("in_dff", SS) == cellpath.Roles((0.0, 3.0), (0.0, 1.6), "far", False)
    assert roles("out_pad", SS) == cellpath.Roles((0.0, 1.6), (0.0, 3.0), "out", False)
    with pytest.raises(ValueError, match="path kind 'in_nand' is not known"):
        roles("in_nand", SS)


def test_gpio_ties_per_mode():
    given = gpio_connections("input", {"PAD": "src", "IN": "near"})
    assert [given[f"DM[{bit}]"] for bit in (2, 1, 0)] == ["vssd", "vssd", "vccd"]
    assert (given["OE_N"], given["INP_DIS"], given["OUT"]) == ("vccd", "vssd", "vssd")
    assert (given["PAD"], given["IN"], given["ENABLE_VDDIO"]) == ("src", "near", "vccd")
    given = gpio_connections("output", {"OUT": "far"})
    assert [given[f"DM[{bit}]"] for bit in (2, 1, 0)] == ["vccd", "vccd", "vssd"]
    assert (given["OE_N"], given["INP_DIS"], given["OUT"]) == ("vssd", "vccd", "far")
    assert given["ENABLE_VDDIO"] == "vccd" and "DM" not in given


def nodes_of(card, ports):
    words = card.split()
    assert len(words) == len(ports) + 2
    return dict(zip(ports, words[1:-1]))


def test_instances_of_an_input_path(cells):
    (driver, load), loads = instances("in_dff", cells.ports)
    assert driver.startswith("xdriver ") and driver.endswith(f" {GPIO}")
    pins = nodes_of(driver, cells.ports[GPIO])
    assert (pins["PAD"], pins["IN"], pins["IN_H"], pins["VDDIO"]) == ("src", "near", "driver_in_h", "vddio")
    assert load == "xload vssd far vssd vssd vccd vccd out sky130_fd_sc_hd__dfxtp_1"
    assert loads == [f"rdriver_amuxbus_a driver_amuxbus_a 0 {AMUX_LEAK:g}",
                     f"rdriver_amuxbus_b driver_amuxbus_b 0 {AMUX_LEAK:g}", "cout out 0 5e-15"]


def test_instances_of_the_output_path(cells):
    (driver, load), loads = instances("out_pad", cells.ports)
    assert driver == "xdriver src vssd vssd vccd vccd near sky130_fd_sc_hd__buf_16"
    pins = nodes_of(load, cells.ports[GPIO])
    assert (pins["OUT"], pins["PAD"], pins["OE_N"], pins["IN"]) == ("far", "out", "vssd", "load_in")
    assert loads[-1] == "cout out 0 5e-12"


def test_supplies_of_a_corner():
    assert supplies(SS) == ["vvccd vccd 0 1.6", "vvddio vddio 0 3", "vvdda vdda 0 3", "vvssd vssd 0 0",
                            "vvssio vssio 0 0", "vvssa vssa 0 0"]


# decks

@pytest.mark.parametrize("kind, driver, load, high", [
    ("in_clk", GPIO, "sky130_fd_sc_hd__clkbuf_8", 3.0),
    ("in_inv", GPIO, "sky130_fd_sc_hd__inv_4", 3.0),
    ("in_dff", GPIO, "sky130_fd_sc_hd__dfxtp_1", 3.0),
    ("out_pad", "sky130_fd_sc_hd__buf_16", GPIO, 1.6),
])
def test_path_deck_of_each_kind(case, cells, kind, driver, load, high):
    deck = path_deck(case, "sig1", kind, cells, "model.sp", "model", NETS, SS)
    lines = deck.splitlines()
    stimulus = TIMELINES["ss"]["output" if kind == "out_pad" else "input"]
    assert lines[0] == f"FERN cell path: m4_sig3 sig1 {kind}"
    assert ngspice.sets_klu(deck) and "set num_threads=1" in lines
    assert all(card in lines for card in supplies(SS))
    assert (f"vsrc src 0 pwl(0 0 {stimulus.rise_start:.12g} 0 {stimulus.rise_start + stimulus.ramp:.12g} {high:g} "
            f"{stimulus.fall_start:.12g} {high:g} {stimulus.fall_start + stimulus.ramp:.12g} 0)") in lines
    assert [line.split()[-1] for line in lines if line.startswith("xdriver ")] == [driver]
    assert [line.split()[-1] for line in lines if line.startswith("xload ")] == [load]
    assert "xline quiet_sig0_near quiet_sig0_far near far quiet_sig2_near quiet_sig2_far model" in lines
    assert f'.include "{cells.path}"' in lines and '.include "model.sp"' in lines
    assert f"tran {MAX_STEP:.12g} {stimulus.stop:.12g} 0 {MAX_STEP:.12g}" in lines
    assert "write path.raw v(src) v(near) v(far) v(out)" in lines


def test_path_deck_with_cells_of_another_corner(case, cells):
    with pytest.raises(ValueError, match="the cells' models are of corner ss and the supplies of corner tt"):
        path_deck(case, "sig1", "in_clk", cells, "model.sp", "model", NETS, TT)


def test_path_deck_of_a_line_not_in_the_case(case, cells):
    with pytest.raises(ValueError, match="'sig9' is not a line of the case"):
        path_deck(case, "sig9", "in_clk", cells, "model.sp", "model", NETS, SS)


# figures of a run

def pwl(points, high=1.8, invert=False):
    pairs = [(time, high - volts if invert else volts) for time, volts in points]
    return "pwl(" + " ".join(f"{time * NS:.12g} {volts:.12g}" for time, volts in pairs) + ")"


SOURCE = [(0, 0), (0.2, 0), (1.2, 3.3), (3.0, 3.3), (4.0, 0)]
NEAR = [(0, 0), (0.5, 0), (0.7, 1.8), (3.5, 1.8), (3.8, 0)]
FAR = [(0, 0), (0.8, 0), (1.2, 1.8), (3.7, 1.8), (4.2, 0)]
OUT = [(0, 0), (1.3, 0), (1.4, 1.8), (4.3, 1.8), (4.5, 0)]

# 50 % points in ns: src 0.7 and 3.5, near 0.6 and 3.65, far 1.0 and 3.95, out 1.35 and 4.4
EXPECTED = {"rise": {"load_delay": 0.3, "net_delay": 0.4, "total_delay": 0.65, "span_delay": 0.75,
                     "driver_slew": 0.8 * 0.2, "load_slew": 0.6 * 0.4, "total_slew": 0.6 * 0.1,
                     "near_slew": 0.6 * 0.2},
            "fall": {"load_delay": 0.45, "net_delay": 0.3, "total_delay": 0.9, "span_delay": 0.75,
                     "driver_slew": 0.8 * 0.3, "load_slew": 0.6 * 0.5, "total_slew": 0.6 * 0.2,
                     "near_slew": 0.6 * 0.3}}


def pwl_path_raw(folder, title, stimulus, source, near, far, out):
    """A path's raw file of pwl nodes, whose source corners must be the stimulus's own."""
    edges = [stimulus.rise_start, stimulus.rise_start + stimulus.ramp, stimulus.fall_start,
             stimulus.fall_start + stimulus.ramp]
    assert edges == pytest.approx([time * NS for time, _ in source[1:]], rel=1e-12, abs=0)
    deck = [title, ".options klu", f"vsrc src 0 {pwl(source)}", f"vnear near 0 {pwl(near)}",
            f"vfar far 0 {pwl(far)}", f"vout out 0 {out}", ".control", "set num_threads=1",
            f"tran {MAX_STEP:.12g} {stimulus.stop:.12g} 0 {MAX_STEP:.12g}",
            "write path.raw v(src) v(near) v(far) v(out)", "quit", ".endc", ".end"]
    return ngspice.run("\n".join(deck) + "\n", folder, "path")


def path_raw(folder, far=FAR, invert=False):
    return pwl_path_raw(folder, "FERN measure test", STIMULUS["input"], SOURCE, NEAR, far, pwl(OUT, invert=invert))


@pytest.mark.parametrize("kind, invert", [("in_clk", False), ("in_inv", True)])
def test_measure_gives_the_pwl_corners(tmp_path, kind, invert):
    figures = measure(path_raw(tmp_path, invert=invert), kind, TT)
    for edge, expected in EXPECTED.items():
        for name, value in expected.items():
            assert figures[edge][name].value == pytest.approx(value * NS, abs=1e-15), (edge, name)
    assert figures["rise"]["total_slew"].edge == ("fall" if invert else "rise")
    assert figures["fall"]["total_delay"].edge == ("rise" if invert else "fall")
    assert "from 3000 ps on" in figures["fall"]["load_delay"].method
    assert figures["rise"]["span_delay"].edge == ("fall" if invert else "rise")
    assert "driver output pin and load output pin" in figures["rise"]["span_delay"].method


def test_an_output_path_span_runs_from_the_source_to_the_load_input_pin(tmp_path):
    # the source swings over the core supply, the output over the pad supply
    source = [(0, 0), (0.2, 0), (0.3, 1.8), (6.0, 1.8), (6.1, 0)]
    near = [(0, 0), (0.3, 0), (0.4, 1.8), (6.1, 1.8), (6.2, 0)]
    far = [(0, 0), (0.35, 0), (0.55, 1.8), (6.2, 1.8), (6.3, 0)]
    out = [(0, 0), (1.0, 0), (2.0, 3.3), (7.0, 3.3), (8.0, 0)]
    raw = pwl_path_raw(tmp_path, "FERN measure test, output path", STIMULUS["output"], source, near, far,
                       pwl(out, high=3.3))
    figures = measure(raw, "out_pad", TT)

    # 50 % points in ns: src 0.25 and 6.05, far 0.45 and 6.25; 20 to 80 % of near 0.06
    for edge in ("rise", "fall"):
        assert figures[edge]["span_delay"].value == pytest.approx(0.2 * NS, abs=1e-15)
        assert figures[edge]["near_slew"].value == pytest.approx(0.06 * NS, abs=1e-15)
        assert figures[edge]["span_delay"].value == figures[edge]["load_delay"].value


def test_measure_needs_every_node_to_hold_before_the_falling_edge(tmp_path):
    sag = FAR[:3] + [(2.8, 1.8), (2.85, 1.7), (2.9, 1.8)] + FAR[3:]
    raw = path_raw(tmp_path / "sag", far=sag)
    folder = re.escape(str(raw.resolve().parent))
    with pytest.raises(WaveformError, match=f"run folder {folder}: node far does not hold 1.8 V"):
        measure(raw, "in_clk", TT)

    # an output that follows the source is no inverting path
    raw = path_raw(tmp_path / "straight")
    folder = re.escape(str(raw.resolve().parent))
    with pytest.raises(WaveformError, match=f"run folder {folder}: node out does not hold 0 V"):
        measure(raw, "in_inv", TT)


# the ss hold checks of the input timeline run from 3.17 to 3.5 ns and from 6.65 to 7.0 ns
SLOW_SOURCE = [(0, 0), (0.2, 0), (1.2, 3.0), (3.5, 3.0), (4.5, 0)]
SLOW_FAR = [(0, 0), (0.8, 0), (1.2, 1.6), (4.1, 1.6), (4.5, 0)]
SLOW_OUT = [(0, 0), (1.3, 0), (1.4, 1.6), (4.3, 1.6), (4.6, 0)]


def slow_raw(folder, near):
    return pwl_path_raw(folder, "FERN measure test at ss", timeline("in_clk", SS), SLOW_SOURCE, near, SLOW_FAR,
                        pwl(SLOW_OUT))


def slow_near(rise_tail, fall_tail):
    """near of the ss failure, 0.1 V (6.25 % of 1.6 V) off its rail until each tail ends."""
    return [(0, 0), (0.5, 0), (0.7, 1.5), (rise_tail, 1.5), (rise_tail + 0.005, 1.6), (3.9, 1.6), (4.2, 0.1),
            (fall_tail, 0.1), (fall_tail + 0.005, 0)]


def test_ss_measures_a_node_that_reaches_its_rail_just_before_the_last_tenth(tmp_path):
    raw = slow_raw(tmp_path, slow_near(3.0, 6.6))
    figures = measure(raw, "in_clk", SS)

    # near crosses 0.8 V at 4.06 ns and far at 4.3 ns
    assert figures["fall"]["net_delay"].value == pytest.approx(0.24 * NS, abs=1e-15)
    assert "from 3500 ps on" in figures["fall"]["net_delay"].method
    assert 0.1 / 1.6 > HOLD


@pytest.mark.parametrize("rise_tail, fall_tail, held", [
    (3.0, 6.7, "0 V from 6650 to 7000 ps"), (3.2, 6.6, "1.6 V from 3170 to 3500 ps"),
])
def test_ss_fails_a_node_off_its_rail_just_inside_the_last_tenth(tmp_path, rise_tail, fall_tail, held):
    raw = slow_raw(tmp_path, slow_near(rise_tail, fall_tail))
    with pytest.raises(WaveformError, match=f"node near does not hold {held}: it lies up to 6.25 % of the 0 to "
                                            f"1.6 V swing away, allowed 2 %"):
        measure(raw, "in_clk", SS)


# path runs

def figure(value, edge="rise"):
    return Figure("slew", value, "made up", (0.1, 0.9), (0.0, 1.8), "near", Path("path.raw"), edge)


def path_run(forms=("full", "window"), **values):
    """A run whose figures are (full, window) pairs per edge and figure."""
    run = PathRun("m4_sig3", "sig1", "in_clk", "tt", "kit")
    for index, form in enumerate(forms):
        run.figures[form] = {edge: {name: figure(pair[index], edge) for name, pair in values.items()}
                             for edge in ("rise", "fall")}
    return run


def test_path_run_names_and_values():
    run = path_run(load_delay=(100 * PS, 104 * PS))
    assert run.name == "m4_sig3 sig1 in_clk"
    assert run.value("window", "fall", "load_delay") == 104 * PS


@pytest.fixture
def quiet_run(monkeypatch):
    """run_path with no extraction and no ngspice, the driver slew per edge set by the test.
    run.decks lists the folder, run name and deck of every ngspice run."""
    import fern.parasitics.capacitance
    import fern.peec
    import fern.window

    slews, decks = {}, []
    model = SimpleNamespace(nets=NETS, segments=[], capacitance=None)
    monkeypatch.setattr(fern.parasitics.capacitance, "rc_limit", lambda *args: model)
    monkeypatch.setattr(fern.window, "window_model", lambda *args, **keywords: SimpleNamespace(**vars(model)))
    monkeypatch.setattr(fern.peec, "full_model", lambda *args, **keywords: [SimpleNamespace(**vars(model))])
    monkeypatch.setattr(cellpath, "write_simulated", lambda model, form, folder: f"m4_sig3_{form}")
    monkeypatch.setattr(cellpath, "nodeset_text", lambda raw: f".nodeset v(near)=0 * {Path(raw).parent.name}\n")
    monkeypatch.setattr(cellpath, "path_deck", lambda *args, **keywords: (
        "op" if keywords.get("operating_point") else f"tran from {keywords.get('nodeset')}"))

    def ngspice_run(deck, folder, name, timeout=600, memo=None):
        decks.append((Path(folder).name, name, deck))
        return Path(folder) / f"{name}.raw"

    monkeypatch.setattr(cellpath.ngspice, "run", ngspice_run)
    monkeypatch.setattr(cellpath, "measure", lambda raw, kind, corner, netlists: {
        edge: {"driver_slew": figure(value, edge)} for edge, value in slews.items()})

    def run(folder, rise, fall, forms=("rc",), progress=None):
        slews.update(rise=rise, fall=fall)
        return run_path(SimpleNamespace(name="m4_sig3"), None, "sig1", "in_clk", folder, None,
                        SimpleNamespace(segments=[]), SimpleNamespace(source="kit", netlists="plain"), TT, forms=forms,
                        progress=progress)
    run.decks = decks
    return run


def test_every_model_starts_from_the_rc_limits_operating_point(tmp_path, quiet_run):
    quiet_run(tmp_path, 100 * PS, 80 * PS, forms=("rc", "window", "full"))
    assert quiet_run.decks == [("rc", "op", "op"), ("rc", "path", "tran from nodeset.spice"),
                               ("window", "path", "tran from nodeset.spice"),
                               ("full", "path", "tran from nodeset.spice")]
    for form in ("rc", "window", "full"):
        assert (tmp_path / form / "nodeset.spice").read_text() == ".nodeset v(near)=0 * rc\n"


@pytest.mark.parametrize("forms, stages", [
    (("rc", "window", "full"), ["RC limit", "windowed", "full"]),
    (("rc", "full"), ["RC limit", "full"]),
    (("rc",), ["RC limit"]),
])
def test_run_path_reports_each_stage_in_order(tmp_path, quiet_run, forms, stages):
    said = []
    result = quiet_run(tmp_path, 100 * PS, 80 * PS, forms=forms, progress=said.append)
    assert [re.fullmatch(r"m4_sig3 sig1 in_clk: (.+) in \d+\.\d s", line).group(1) for line in said] == stages
    assert list(result.figures) == list(forms)


def test_run_path_says_nothing_without_progress(tmp_path, quiet_run, capsys):
    quiet_run(tmp_path, 100 * PS, 80 * PS, forms=("rc", "window", "full"))
    assert capsys.readouterr() == ("", "")


@pytest.mark.parametrize("rise, fall", [(100 * PS, 80 * PS), (80 * PS, 100 * PS)])
def test_f_sig_comes_from_the_faster_driver_edge(tmp_path, quiet_run, rise, fall):
    result = quiet_run(tmp_path, rise, fall)
    assert result.f_sig == pytest.approx(KNEE / (80 * PS), rel=1e-12, abs=0)
    assert (tmp_path / "rc" / ".spiceinit").is_file() and list(result.figures) == ["rc"]


@pytest.mark.parametrize("rise, fall", [
    (100 * PS, -1 * PS), (-1 * PS, 100 * PS), (math.nan, 100 * PS),
    (100 * PS, math.nan), (100 * PS, 0.0),
])
def test_a_driver_slew_without_f_sig_fails(tmp_path, quiet_run, rise, fall):
    with pytest.raises(ValueError, match=f"run folder {re.escape(str(tmp_path / 'rc'))}: .* give no f_sig"):
        quiet_run(tmp_path, rise, fall)


@pytest.mark.parametrize("forms", [("window",), ("rc", "spef")])
def test_run_path_refuses_unknown_forms_or_no_rc(tmp_path, forms):
    with pytest.raises(ValueError, match="rc, which gives f_sig, must be among them"):
        run_path(None, None, "sig1", "in_clk", tmp_path, None, None, None, TT, forms=forms)


# playback bounds

def test_load_bound_is_five_percent_or_two_ps():
    assert load_bound(39.9 * PS) == LOAD_FLOOR
    assert load_bound(40.1 * PS) == pytest.approx(2.005 * PS, rel=1e-12, abs=0)
    assert load_bound(-100 * PS) == pytest.approx(5 * PS, rel=1e-12, abs=0)
    assert total_bound(-100 * PS) == pytest.approx(10 * PS, rel=1e-12, abs=0)


@pytest.mark.parametrize("full, window, inside", [
    (100 * PS, 104.99 * PS, True), (100 * PS, 105.01 * PS, False),
    (100 * PS, 95.01 * PS, True), (100 * PS, 94.99 * PS, False),
    (10 * PS, 11.99 * PS, True), (10 * PS, 12.01 * PS, False), (10 * PS, 7.99 * PS, False),
])
def test_load_difference_just_inside_and_past_the_bound(full, window, inside):
    found = differences([path_run(load_delay=(full, window))], ["load_delay"], load_bound)[0]
    assert (found.path, found.edge, found.figure) == ("m4_sig3 sig1 in_clk", "rise", "load_delay")
    assert (found.share <= 1) is inside


def test_differences_cover_both_edges_and_every_figure():
    run = path_run(load_delay=(100 * PS, 101 * PS), load_slew=(50 * PS, 50 * PS))
    found = differences([run], ["load_delay", "load_slew"], load_bound)
    assert [(item.edge, item.figure) for item in found] == [
        ("rise", "load_delay"), ("rise", "load_slew"), ("fall", "load_delay"), ("fall", "load_slew")]
    assert found[0].share == pytest.approx(0.2, rel=1e-9, abs=0)


def test_a_run_without_a_full_form_or_a_bound_fails():
    with pytest.raises(ValueError, match="path m4_sig3 sig1 in_clk has no full model run"):
        differences([path_run(forms=("rc", "window"), load_delay=(1 * PS, 1 * PS))], ["load_delay"], load_bound)
    with pytest.raises(ValueError, match="has no window model run"):
        differences([path_run(forms=("rc", "full"), load_delay=(1 * PS, 1 * PS))], ["load_delay"], load_bound)
    with pytest.raises(ValueError, match="rise total_delay: the full model's 0.0 s gives no bound"):
        differences([path_run(total_delay=(0.0, 1 * PS))], ["total_delay"], total_bound)


def difference(share, name="a"):
    return Difference(name, "rise", "load_delay", 100 * PS, (100 + 5 * share) * PS, 5 * PS)


def test_worst_picks_the_largest_share_in_either_order():
    small, large = difference(0.5, "small"), difference(0.8, "large")
    assert worst([small, large]) is large
    assert worst([large, small]) is large
    below = Difference("below", "fall", "load_slew", 100 * PS, 90 * PS, 5 * PS)
    assert worst([large, below]) is below and worst([below, large]) is below
    first, second = difference(0.5, "first"), difference(0.5, "second")
    assert worst([first, second]) is first


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError, match="no path was judged"):
        worst([])


# operating point handed on

def test_nodeset_cards_leave_out_the_line_model(tmp_path):
    from fern.paths.cellpath import nodeset_text

    deck = ("op handed on\n.options klu\nv1 a 0 1.5\nr1 a b 1k\nxline b c sub\nrload c 0 1k\n"
            ".subckt sub p q\nr1 p m 1k\nr2 m q 1k\n.ends\n"
            ".control\nop\nwrite op.raw all\nquit\n.endc\n.end\n")
    (tmp_path / "op.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "op.sp"], cwd=tmp_path, capture_output=True, check=True)
    cards = nodeset_text(tmp_path / "op.raw").splitlines()
    assert sorted(cards) == [".nodeset v(a)=1.5", ".nodeset v(b)=1.125", ".nodeset v(c)=0.375"]


def test_nodeset_of_a_missing_operating_point_fails(tmp_path):
    from fern.ngspice import NgspiceError
    from fern.paths.cellpath import nodeset_text

    with pytest.raises(NgspiceError, match="op.raw does not exist"):
        nodeset_text(tmp_path / "op.raw")


def test_the_operating_point_deck_pivots_at_klus_own_threshold(case, cells):
    found = path_deck(case, "sig1", "in_clk", cells, "model.sp", "model", NETS, SS, operating_point=True)
    lines = found.splitlines()
    control = lines[lines.index(".control"):lines.index(".endc") + 1]
    assert control == [".control", "set num_threads=1", "option pivrel=1e-3", "op", "write op.raw all", "quit",
                       ".endc"]
    assert ngspice.sets_klu(found) and any(line.startswith(".options klu pivrel=0.1 ") for line in lines)
    assert '.include "nodeset.spice"' not in lines


@pytest.mark.parametrize("corner, kind, pivot", [(TT, "in_dff", "0.1"), (SS, "in_dff", "0.1"),
                                                 (FF, "in_dff", "0.001"), (FF, "in_clk", "0.001"),
                                                 (FF, "out_pad", "0.1"), (TT, "out_pad", "0.1")])
def test_the_transient_pivots_at_its_corners_threshold(case, cells, corner, kind, pivot):
    lines = path_deck(case, "sig1", kind, replace(cells, corner=corner.name), "model.sp", "model", NETS,
                      corner).splitlines()
    assert [line.split()[2] for line in lines if line.startswith(".options klu ")] == [f"pivrel={pivot}"]


def test_a_transient_deck_starts_from_its_nodeset(case, cells):
    lines = path_deck(case, "sig1", "in_clk", cells, "model.sp", "model", NETS, SS,
                      nodeset="nodeset.spice").splitlines()
    control = lines[lines.index(".control"):lines.index(".endc") + 1]
    assert control == [".control", "set num_threads=1", "tran 1e-11 7e-09 0 1e-11",
                       "write path.raw v(src) v(near) v(far) v(out)", "quit", ".endc"]
    assert '.include "nodeset.spice"' in lines


# whole run at ss

def test_run_of_m4_long_at_ss_plays_back_both_timelines(tmp_path):
    # in_inv, whose fall outran the tt halves at ss, and out_pad, the one kind on the output timeline.
    # in_clk and in_dff take in_inv's timeline, and with them the run took 275 s on two cores, not 185 s.
    # The run takes the plain netlists for the budget, because on the extracted cells, the default, it
    # took 302 s of the suite's 645 s on two cores at commit ce88090.
    kinds = ("in_inv", "out_pad")
    out = tmp_path / "out"
    command = [sys.executable, "-m", "fern", "run", "m4_long", "--corner", "ss", "--jobs", "2", "--paths",
               ",".join(kinds), "--cells", "plain", "--out", str(out)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=3600)
    assert result.returncode == 0, result.stderr

    case = out / "ss" / "m4_long"
    record = json.loads((case / "case.json").read_text())
    assert [(path["line"], path["kind"], sorted(path["ps"])) for path in record["paths"]] == [
        ("sig0", kind, ["rc", "window"]) for kind in kinds]
    assert record["path_netlists"] == "plain" and "plain netlists" in record["path_cells"]
    for kind in kinds:
        stimulus = timeline(kind, SS)
        for form in ("rc", "window"):
            deck = (case / "paths" / "sig0" / kind / form / "path.sp").read_text().splitlines()
            assert f"tran {MAX_STEP:.12g} {stimulus.stop:.12g} 0 {MAX_STEP:.12g}" in deck
    assert "| sig0 | in_inv | fall |" in (case / "report.md").read_text()
