import math

import numpy as np
import pytest

from fern.tables import (RLTable, build_table, direct, holds, offgrid_errors, offgrid_points,
                         worst)
from fern.tech import load_stack

UM = 1e-6
GHZ = 1e9


@pytest.fixture(scope="module")
def stack():
    return load_stack("tt")


def square():
    # corners all differ: R 10, 20 along height at 1 GHz and 30, 50 at 4 GHz
    return RLTable([1 * GHZ, 4 * GHZ], [1 * UM, 3 * UM], [[10.0, 20.0], [30.0, 50.0]],
                   [[1.0, 2.0], [4.0, 7.0]])


def three():
    return RLTable([1 * GHZ, 10 * GHZ, 100 * GHZ], [1 * UM, 2 * UM, 4 * UM],
                   [[1.0, 2.0, 3.0], [4.0, 5.0, 7.0], [8.0, 11.0, 13.0]],
                   [[-1.0, -2.0, -3.0], [-4.0, -5.0, -7.0], [-8.0, -11.0, -13.0]])


# interpolation

def test_square_off_grid_in_both_axes():
    # 2 GHz is halfway in log f, 1.5 um a quarter of the height interval
    r, l = square().at(2 * GHZ, 1.5 * UM)
    assert r == pytest.approx(0.5 * 0.75 * 10 + 0.5 * 0.75 * 30 + 0.5 * 0.25 * 20 + 0.5 * 0.25 * 50)
    assert r == pytest.approx(23.75)
    assert l == pytest.approx(0.375 * 1 + 0.375 * 4 + 0.125 * 2 + 0.125 * 7)


def test_square_is_log_linear_in_frequency():
    # a quarter of the log interval, 4**0.25 GHz, at the low height
    r, _ = square().at(math.sqrt(2) * GHZ, 1 * UM)
    assert r == pytest.approx(0.75 * 10 + 0.25 * 30)
    # linear in f would give 20 at 2.5 GHz
    r, _ = square().at(2.5 * GHZ, 1 * UM)
    assert r == pytest.approx(10 + 20 * math.log(2.5) / math.log(4))
    assert r == pytest.approx(23.22, abs=0.01)


def test_three_by_three_last_interval_of_both_axes():
    r, l = three().at(10**10.5, 3 * UM)
    assert r == pytest.approx((5 + 7 + 11 + 13) / 4)
    assert l == pytest.approx(-9.0)


def test_three_by_three_last_interval_of_one_axis():
    assert three().at(10**10.5, 1.5 * UM)[0] == pytest.approx((4 + 5 + 8 + 11) / 4)
    assert three().at(10**9.5, 3 * UM)[0] == pytest.approx((2 + 3 + 5 + 7) / 4)


def test_three_by_three_uneven_weights():
    # u = 0.25 of the first frequency interval, v = 0.75 of the last height interval
    r, _ = three().at(10**9.25, 3.5 * UM)
    assert r == pytest.approx(0.1875 * 2 + 0.0625 * 5 + 0.5625 * 3 + 0.1875 * 7)
    assert r == pytest.approx(3.6875)


def test_exact_at_grid_points():
    table = three()
    for i, freq in enumerate(table.freqs):
        for j, height in enumerate(table.heights):
            assert table.at(freq, height) == pytest.approx((table.resistance[i, j], table.inductance[i, j]))


@pytest.mark.parametrize("freq, height", [(0.999 * GHZ, 2 * UM), (100.1 * GHZ, 2 * UM), (5 * GHZ, 0.99 * UM),
                                          (5 * GHZ, 4.01 * UM), (math.nan, 2 * UM), (5 * GHZ, math.nan)])
def test_outside_the_grid_raises(freq, height):
    with pytest.raises(ValueError, match="outside the table"):
        three().at(freq, height)


# table checks

@pytest.mark.parametrize("freqs, heights, resistance, match", [
    ([1 * GHZ, 1 * GHZ], [1 * UM, 2 * UM], [[1, 2], [3, 4]], "frequency axis must be strictly increasing"),
    ([1 * GHZ, 2 * GHZ], [2 * UM, 1 * UM], [[1, 2], [3, 4]], "height axis must be strictly increasing"),
    ([1 * GHZ, math.nan], [1 * UM, 2 * UM], [[1, 2], [3, 4]], "frequency axis holds a value that is not finite"),
    ([1 * GHZ, 2 * GHZ], [1 * UM, 2 * UM], [[1, math.nan], [3, 4]], "resistance holds a value that is not finite"),
    ([1 * GHZ, 2 * GHZ], [1 * UM, 2 * UM], [[1, 2, 3], [3, 4, 5]], r"resistance has shape \(2, 3\)"),
    ([1 * GHZ], [1 * UM, 2 * UM], [[1, 2]], "frequency axis needs at least two points"),
    ([0.0, 2 * GHZ], [1 * UM, 2 * UM], [[1, 2], [3, 4]], "must be positive for log interpolation"),
])
def test_garbled_table_raises(freqs, heights, resistance, match):
    with pytest.raises(ValueError, match=match):
        RLTable(freqs, heights, resistance, [[1.0, 2.0], [3.0, 4.0]])


def test_inductance_is_checked_too():
    with pytest.raises(ValueError, match="inductance holds a value that is not finite"):
        RLTable([1 * GHZ, 2 * GHZ], [1 * UM, 2 * UM], [[1, 2], [3, 4]], [[1, 2], [math.inf, 4]])


# off-grid points

def test_offgrid_points_cover_every_interval_and_avoid_nodes():
    table = three()
    points = offgrid_points(table)
    assert len(points) == 2 * 2 + 2 * 3 + 3 * 2
    nodes = {(f, z) for f in table.freqs for z in table.heights}
    assert not nodes & set(points)
    freqs = {f for f, _ in points}
    heights = {z for _, z in points}
    assert any(f == pytest.approx(10**10.5) for f in freqs)
    assert any(z == pytest.approx(3 * UM) for z in heights)
    assert (pytest.approx(10**9.5), pytest.approx(1.5 * UM)) in points


# worst and holds

def row(error):
    return (1 * GHZ, 1 * UM, "R", 1.0, 1.0, error)


def test_worst_picks_the_larger_in_both_orders():
    small, large = row(0.01), row(0.03)
    assert worst([small, large]) is large
    assert worst([large, small]) is large


def test_holds_at_the_bound():
    assert holds([row(0.0499)], 5.0)
    assert not holds([row(0.0501)], 5.0)
    assert not holds([row(0.01), row(0.0501)], 5.0)
    assert not holds([row(0.0501), row(0.01)], 5.0)


def test_empty_or_nan_rows_fail():
    with pytest.raises(ValueError, match="no error rows"):
        holds([], 5.0)
    with pytest.raises(ValueError, match="not finite"):
        holds([row(0.01), row(math.nan)], 5.0)
    with pytest.raises(ValueError, match="not finite"):
        worst([row(math.nan), row(0.01)])
    with pytest.raises(ValueError, match="positive percentage"):
        holds([row(0.01)], math.nan)


# direct extraction

def test_direct_low_frequency_is_the_kit_resistance(stack):
    # by hand: 0.046 ohm/sq / (1 - 0.025) um * (1 + 3.424e-3 * -5 - 7.739e-7 * 25) = 46370.86 ohm/m
    z = stack.layers["met4"].z_bottom
    r, l = direct(stack, "met4", 1 * UM, 500 * UM, 1e-9, 300 * UM, 1e6, z)
    assert stack.r_dc("met4", 1 * UM, 1.0) == pytest.approx(46370.86, rel=1e-6)
    assert r == pytest.approx(46370.86, rel=1e-3)
    assert 0 < l < 2e-6


def test_table_nodes_are_direct_values(stack):
    heights = [stack.layers["met4"].z_bottom, stack.layers["met5"].z_bottom]
    table = build_table(stack, "met4", 1 * UM, 500 * UM, 1e4, 300 * UM, [1 * GHZ, 20 * GHZ], heights)
    assert table.info["layer"] == "met4" and table.info["sigma_si"] == 1e4
    for i, freq in enumerate(table.freqs):
        for j, height in enumerate(table.heights):
            expected = direct(stack, "met4", 1 * UM, 500 * UM, 1e4, 300 * UM, freq, height)
            assert (table.resistance[i, j], table.inductance[i, j]) == pytest.approx(expected, rel=1e-9)

    # a lossy substrate raises R and lowers L at 20 GHz
    assert table.resistance[1, 0] > table.resistance[0, 0]
    assert table.inductance[1, 0] < table.inductance[0, 0]

    rows = offgrid_errors(table, offgrid_points(table)[:2], stack)
    assert [entry[2] for entry in rows] == ["R", "L", "R", "L"]
    assert all(0 <= entry[-1] < 0.2 for entry in rows)


def test_default_heights_are_the_metal_bottoms(stack):
    table = build_table(stack, "met4", 1 * UM, 500 * UM, 10.0, 300 * UM, [1 * GHZ, 2 * GHZ])
    expected = sorted(layer.z_bottom for layer in stack.layers.values())
    assert np.allclose(table.heights, expected)
    assert len(table.heights) == 5


def test_frequency_above_the_mesh_raises(stack):
    with pytest.raises(ValueError, match="above the mesh frequency"):
        build_table(stack, "met4", 1 * UM, 500 * UM, 10.0, 300 * UM, [1 * GHZ, 40 * GHZ])


def test_errors_need_the_table_corner(stack):
    table = build_table(stack, "met4", 1 * UM, 500 * UM, 10.0, 300 * UM, [1 * GHZ, 2 * GHZ],
                        [2 * UM, 3 * UM])
    with pytest.raises(ValueError, match="corner 'tt', the stack has 'ss'"):
        offgrid_errors(table, offgrid_points(table), load_stack("ss"))
    with pytest.raises(ValueError, match="no off-grid points"):
        offgrid_errors(table, [], stack)
