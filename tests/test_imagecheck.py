import math

import numpy as np
import pytest

from fern.geometry import Case, Line, Port
from fern.image import image_depth
from fern.imagecheck import (LENGTH, LOCKED_LAYERS, WIDTHS, Judged, Point, Row, case_loss, error, evaluate,
                             fern_inductance, holding_spans, holds, judge, line_resistance, locked_points,
                             loss_lines, loss_summary, main, pair_scale, range_points, region_rows, run_grid, worst)
from fern.inductance import MU0
from fern.tech import load_stack

UM = 1e-6


def point(freq=1e9, sigma_si=1e4, h_si=300 * UM, layer="met4", pair="20 um pair", x=20 * UM, y=4.44 * UM):
    return Point(freq, sigma_si, h_si, layer, pair, x, y, y)


def row(value, freq=1e9):
    """A judged row whose image_l figure is value, from its L(f) part."""
    exact = 1.0e-6 - 1e-9j
    return Judged(Row(point(freq=freq), exact * (1 + value), exact, 1.1e-6, 1.1e-6), 1e4)


def judged(l_ratio=1.0, r_ratio=1.0, freq=1e9, scale=100.0):
    # kernel L' 1 uH/m (omega L' 6283 ohm/m at 1 GHz) with a substrate R' of 6.28 ohm/m, judged against 100 ohm/m
    exact = 1.0e-6 - 1e-9j
    loss = -2 * np.pi * freq * exact.imag
    fern = complex(exact.real * l_ratio, -(loss + (r_ratio - 1) * scale) / (2 * np.pi * freq))
    return Judged(Row(point(freq=freq), fern, exact, 1.1e-6, 1.1e-6), scale)


def test_locked_grid_has_forty_distinct_points():
    points = locked_points()
    assert len(points) == 40
    assert len(set(points)) == 40
    assert {p.layer for p in points} == {"met4", "met5"}
    assert {p.freq for p in points} == {1e9, 2e9, 5e9, 10e9, 20e9}
    assert {p.sigma_si for p in points} == {10.0, 1e4}


def test_self_pair_uses_the_geometric_mean_distance():
    selfs = {p.layer: p for p in locked_points() if p.pair == "self"}
    # met4 1 um x 0.845 um and met5 2 um x 1.26 um, close to 0.2235 (w + t)
    assert selfs["met4"].x == pytest.approx(0.2235 * 1.845 * UM, rel=0.01)
    assert selfs["met5"].x == pytest.approx(0.2235 * 3.26 * UM, rel=0.01)
    assert selfs["met4"].y == pytest.approx(4.4436 * UM, rel=1e-9)
    assert selfs["met5"].y == pytest.approx(6.0011 * UM, rel=1e-9)


def test_long_filaments_reach_the_closed_form_log():
    p = point()
    depth = image_depth(p.freq, p.sigma_si, p.h_si)
    expected = MU0 / (2 * np.pi) * np.log(np.sqrt(p.x ** 2 + (2 * p.y + depth) ** 2) / p.x)
    assert fern_inductance(p) == pytest.approx(expected, rel=1e-4)


def test_end_effect_is_below_a_thousandth():
    # the deep images of the wider grid (up to 1.4 mm) are the worst case for the ends
    points = locked_points() + range_points()
    for p in points:
        single = fern_inductance(p, LENGTH)
        double = fern_inductance(p, 2 * LENGTH)
        assert abs(single - double) < 1e-3 * abs(double), p.label()


def test_locked_grid_holds_five_percent():
    stack = load_stack("tt")
    items = judge(run_grid(locked_points(stack)), line_resistance(stack, LOCKED_LAYERS))
    assert holds(items, 5.0)
    assert 0.01 < worst(items).figure < 0.05
    assert all(item.figure >= item.row.error for item in items)
    # the substrate R' at 10 S/m is 13 % low against itself, which R(f) with R_DC takes in
    loose = [item.row.loss_error for item in items if item.point.sigma_si == 10 and item.point.pair == "self"]
    assert all(-0.14 < value < -0.12 for value in loose)
    assert max(item.r_error for item in items) < 0.05


def test_error_takes_the_larger_part():
    assert error(1.02 + 0.01j, 1.0 + 0j) == pytest.approx(0.02)
    assert error(1.0 + 0.03j, 1.0 + 0j) == pytest.approx(0.03)
    assert error(0.0 + 1.0j, 0.6 + 0.8j) == pytest.approx(0.6)


@pytest.mark.parametrize("ratios, passes", [
    ((1.0501, 1.0), False), ((1.0499, 1.0), True),
    ((1.0, 1.0501), False), ((1.0, 1.0499), True),
    ((1.0, 0.9499), False), ((0.9499, 1.0), False),
])
def test_a_point_just_past_five_percent_in_l_or_in_r_alone_fails(ratios, passes):
    item = judged(*ratios)
    assert holds([judged(), item], 5.0) is passes
    assert holds([item, judged()], 5.0) is passes
    if ratios[0] == 1.0:
        # the substrate R' is a sliver of abs(L), so the larger-part figure alone would pass
        assert item.row.error < 1e-3 and item.r_error == pytest.approx(abs(ratios[1] - 1), rel=1e-6)
    else:
        assert item.r_error < 1e-9 and item.row.l_error == pytest.approx(abs(ratios[0] - 1), rel=1e-9)


@pytest.mark.parametrize("first, second", [(4.0, 9.0), (9.0, 4.0)])
def test_pair_scale_is_the_geometric_mean_in_both_orders(first, second):
    assert pair_scale(first, second) == pytest.approx(6.0)
    assert pair_scale(first, second) < max(first, second) and pair_scale(first, second) > min(first, second)


@pytest.mark.parametrize("values", [(0.0, 4.0), (4.0, -1.0), (math.nan, 4.0), (4.0, math.inf)])
def test_pair_scale_refuses_a_garbled_line(values):
    with pytest.raises(ValueError, match="not a finite value above 0"):
        pair_scale(*values)


def test_pair_takes_its_lines_self_r():
    stack = load_stack("tt")
    items = judge([evaluate(p) for p in locked_points(stack) if p.freq == 5e9 and p.sigma_si == 1e4],
                  line_resistance(stack, LOCKED_LAYERS))
    by_pair = {(item.point.layer, item.point.pair): item for item in items}
    for layer in LOCKED_LAYERS:
        own = by_pair[layer, "self"]
        assert own.r_scale == pytest.approx(own.row.exact_loss + stack.r_dc(layer, WIDTHS[layer], 1.0))
        assert by_pair[layer, "20 um pair"].r_scale == pytest.approx(own.r_scale)


def test_substrate_r_at_10_s_per_m_by_hand():
    # tanh z ~ z - z^3/3 gives d ~ 2 h_si - j 4 h_si^3 / (3 delta^2), so with B = 2 y + 2 h_si the
    # image adds R' = omega mu0 / 2 pi * B eps / (x^2 + B^2), eps = 4 h_si^3 / (3 delta^2)
    p = point(freq=1e9, sigma_si=10.0, x=0.41 * UM)
    delta = 1 / math.sqrt(math.pi * p.freq * MU0 * p.sigma_si)
    eps = 4 * p.h_si ** 3 / (3 * delta ** 2)
    b = 2 * p.y + 2 * p.h_si
    by_hand = 2 * math.pi * p.freq * MU0 / (2 * math.pi) * b * eps / (p.x ** 2 + b ** 2)
    assert by_hand == pytest.approx(2.933, rel=1e-3)
    assert evaluate(p).fern_loss == pytest.approx(by_hand, rel=0.01)


@pytest.mark.parametrize("field", ["exact", "fern", "exact_static"])
def test_a_garbled_kernel_or_fern_result_fails(field):
    values = {"fern": 1e-6 - 1e-9j, "exact": 1e-6 - 1e-9j, "fern_static": 1.1e-6, "exact_static": 1.1e-6}
    values[field] = complex(math.nan, 0) if field != "exact_static" else math.nan
    with pytest.raises(ValueError, match="is not finite"):
        Row(point(), **values)
    with pytest.raises(ValueError, match="not above 0"):
        Row(point(), 1e-6 - 1e-9j, -1e-6 - 1e-9j, 1.1e-6, 1.1e-6)


def test_a_pair_without_its_self_row_fails():
    stack = load_stack("tt")
    pairs = [evaluate(p) for p in locked_points(stack) if p.freq == 1e9 and p.sigma_si == 10 and p.pair != "self"]
    with pytest.raises(ValueError, match="no self pair of met4"):
        judge(pairs, line_resistance(stack, LOCKED_LAYERS))


def test_worst_in_both_orders():
    small, large = row(0.01, 1e9), row(0.04, 2e9)
    assert worst([small, large]) is large
    assert worst([large, small]) is large


def test_worst_of_nothing_or_nan_fails():
    with pytest.raises(ValueError):
        worst([])
    with pytest.raises(ValueError):
        worst([row(0.01), row(math.nan, 2e9)])
    for scale in (math.nan, 0.0, -1.0):
        with pytest.raises(ValueError, match="R' to judge against"):
            Judged(row(0.01).row, scale)


def test_holds_at_the_bound():
    assert not holds([row(0.01), row(0.0501, 2e9)], 5.0)
    assert not holds([row(0.0501, 2e9), row(0.01)], 5.0)
    assert holds([row(0.0499), row(0.01, 2e9)], 5.0)


def test_holding_spans_are_runs_of_products_where_every_point_holds():
    # f sigma_si of 1e10, 1e12, 1e13 (one of two points past the bound) and 1e14
    items = [row(value, freq) for value, freq in ((0.01, 1e6), (0.02, 1e8), (0.06, 1e9), (0.01, 1e9), (0.03, 1e10))]
    for order in (items, items[::-1]):
        assert holding_spans(order, lambda item: item.figure, 5.0) == [(1e10, 1e12), (1e14, 1e14)]
    assert holding_spans([row(0.0501)], lambda item: item.figure, 5.0) == []
    assert holding_spans([row(0.0499)], lambda item: item.figure, 5.0) == [(1e13, 1e13)]
    assert region_rows("L(f)", items, lambda item: item.figure, False, 5.0) == [
        ("L(f)", "20 um pair", "4 of 5", "1e10 to 1e12, 1e14", "6.00 (met4, 1 GHz, 10000 S/m, 300 um)")]


def test_signed_figure_is_judged_by_its_size():
    item = judged(r_ratio=0.90)
    assert item.row.loss_error < -0.05
    assert holding_spans([item], lambda entry: entry.row.loss_error, 5.0) == []


@pytest.mark.parametrize("values", [
    dict(freq=-1e9), dict(sigma_si=-10.0), dict(sigma_si=0.0), dict(h_si=-300 * UM), dict(x=0.0),
    dict(freq=math.nan), dict(y=-1 * UM),
])
def test_garbled_point_fails(values):
    with pytest.raises(ValueError):
        point(**values)


def test_command_rejects_no_jobs():
    with pytest.raises(SystemExit):
        main(["--jobs", "0", "locked"])


@pytest.mark.parametrize("argv, command", [
    (["locked"], "locked"), (["--jobs", "1", "locked"], "locked"), (["range", "--out", "range.md"], "range"),
])
def test_command_runs_its_own_mode_alone(monkeypatch, argv, command):
    import fern.imagecheck

    calls = []
    monkeypatch.setattr(fern.imagecheck, "command_locked", lambda args: calls.append("locked") or 0)
    monkeypatch.setattr(fern.imagecheck, "command_range", lambda args: calls.append("range") or 0)
    assert main(argv) == 0
    assert calls == [command]
    with pytest.raises(SystemExit):
        main(["nomode"])
    assert calls == [command]


def loss_row(error_pct, share_pct, freq_ghz=20.0, width_um=2.0):
    return {"layer": "met5", "width_um": width_um, "freq_ghz": freq_ghz, "fern_ohm_per_m": 1.0,
            "kernel_ohm_per_m": 1.0, "error_pct": error_pct, "share_pct": share_pct}


@pytest.mark.parametrize("error_pct, holds_it", [(-4.99, True), (-5.01, False), (5.01, False), (4.99, True)])
def test_case_loss_summary_just_either_side_of_the_bound(error_pct, holds_it):
    summary = loss_summary([loss_row(1.0, 3.0), loss_row(error_pct, 2.0, width_um=10.0)])
    assert summary["holds"] is holds_it
    assert summary["worst_error_pct"] == error_pct and summary["worst_at"] == "met5 10 um line, 20 GHz"
    assert ("note" in summary) is not holds_it


def test_case_loss_summary_picks_in_both_orders():
    rows = [loss_row(-13.0, 0.5, 1.0), loss_row(-12.0, 30.0, 20.0, 10.0), loss_row(-12.5, 8.0, 20.0)]
    for order in (rows, rows[::-1]):
        summary = loss_summary(order)
        assert summary["worst_error_pct"] == -13.0 and summary["worst_at"] == "met5 2 um line, 1 GHz"
        # the share is the largest at the highest frequency, not the largest anywhere
        assert (summary["share_ghz"], summary["share_pct"]) == (20.0, 30.0)


def test_case_loss_summary_refuses_nothing_or_nan():
    with pytest.raises(ValueError):
        loss_summary([])
    with pytest.raises(ValueError, match="not finite"):
        loss_summary([loss_row(1.0, 3.0), loss_row(math.nan, 2.0, width_um=10.0)])


def test_case_loss_takes_each_line_width_once():
    stack = load_stack("tt")
    lines = tuple(Line(f"l{i}", "signal", "met5", width * UM, 0.0, 500 * UM, i * 20 * UM)
                  for i, width in enumerate((10.0, 2.0, 10.0)))
    case = Case("widths", "met5", lines, 500 * UM, 10.0, 300 * UM, "test", (Port("l1_gnd", "l1", "0"),))
    rows = case_loss(case, stack, 20e9)
    assert [row["width_um"] for row in rows] == [2.0, 10.0]
    for row in rows:
        assert -13.5 < row["error_pct"] < -12.5
        assert row["share_pct"] == pytest.approx(100 * row["kernel_ohm_per_m"]
                                                 / (row["kernel_ohm_per_m"] + stack.r_dc("met5", row["width_um"] * UM, 1.0)))
    # a wider line has less R_DC, so the loss is a larger part of its R
    assert rows[1]["share_pct"] > rows[0]["share_pct"]


# substrate loss section of the range study

def loss_item(h_si, loss_error, sigma_si, layer, freq, pair="self"):
    exact = 1.0e-6 - 1e-9j
    fern = complex(exact.real, exact.imag * (1 + loss_error))
    return Judged(Row(point(freq, sigma_si, h_si, layer, pair), fern, exact, 1.1e-6, 1.1e-6), 1000.0)


# substrate R' error by h_si, sigma_si and layer; every thickness gets its own values
LOSS_ERRORS = {
    (300 * UM, 10.0): {"met4": -0.130, "met5": -0.128},
    (100 * UM, 10.0): {"met4": -0.119, "met5": -0.114},
    (500 * UM, 10.0): {"met4": -0.140, "met5": -0.135},
    (300 * UM, 1e3): {"met4": 0.010, "met5": 0.020},
    (100 * UM, 1e3): {"met4": -0.050, "met5": -0.040},
    (500 * UM, 1e3): {"met4": 0.060, "met5": 0.070},
}


def loss_items():
    items = [loss_item(h_si, errors[layer], sigma_si, layer, freq)
             for (h_si, sigma_si), errors in LOSS_ERRORS.items() for layer in errors for freq in (1e9, 20e9)]
    # outside the section: a pair, a frequency above 20 GHz and another conductivity
    items += [loss_item(300 * UM, 0.3, 10.0, "met4", 1e9, "20 um pair"), loss_item(300 * UM, 0.3, 10.0, "met4", 50e9),
              loss_item(300 * UM, 0.3, 1e4, "met4", 1e9)]
    return items


@pytest.mark.parametrize("reverse", [False, True])
def test_loss_lines_take_only_the_300_um_points(reverse):
    items = loss_items()
    lines = loss_lines(items[::-1] if reverse else items)
    text = lines[0]
    assert "At 10 S/m, FERN's substrate R' lies -13.0 to -12.8 % from the kernel's" in text
    assert "At 1000 S/m, FERN's substrate R' lies +1.0 to +2.0 % from the kernel's" in text
    assert text.count("(300 um of silicon, 1 to 20 GHz)") == 2

    body = [line.strip("|").split("|") for line in lines[3:] if line.startswith("| ")]
    rows = [tuple(cell.strip() for cell in cells) for cells in body]
    assert [(sigma, layer, ghz, error) for sigma, layer, ghz, _, _, error, _ in rows] == [
        (f"{sigma:g}", layer, ghz, f"{100 * LOSS_ERRORS[300 * UM, sigma][layer]:+.2f}")
        for sigma in (10.0, 1e3) for layer in ("met4", "met5") for ghz in ("1", "20")]


def test_loss_lines_without_300_um_points_fail():
    items = [item for item in loss_items() if item.point.h_si != 300 * UM]
    with pytest.raises(ValueError):
        loss_lines(items)
