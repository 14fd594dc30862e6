import math

import numpy as np
import pytest

from fern.image import image_depth
from fern.imagecheck import (LENGTH, Point, Row, error, fern_inductance, holds, locked_points, main,
                             range_points, region, run_grid, worst)
from fern.inductance import MU0

UM = 1e-6


def point(freq=1e9, sigma_si=1e4, h_si=300 * UM, layer="met4", pair="20 um pair", x=20 * UM, y=4.44 * UM):
    return Point(freq, sigma_si, h_si, layer, pair, x, y, y)


def row(value, freq=1e9):
    return Row(point(freq=freq), 1.0 + 0j, 1.0 + 0j, value)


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
    rows = run_grid(locked_points())
    assert holds(rows, 5.0)
    assert 0.01 < worst(rows).error < 0.05


def test_error_takes_the_larger_part():
    assert error(1.02 + 0.01j, 1.0 + 0j) == pytest.approx(0.02)
    assert error(1.0 + 0.03j, 1.0 + 0j) == pytest.approx(0.03)
    assert error(0.0 + 1.0j, 0.6 + 0.8j) == pytest.approx(0.6)


def test_worst_in_both_orders():
    small, large = row(0.01, 1e9), row(0.04, 2e9)
    assert worst([small, large]) is large
    assert worst([large, small]) is large


def test_worst_of_nothing_or_nan_fails():
    with pytest.raises(ValueError):
        worst([])
    with pytest.raises(ValueError):
        worst([row(0.01), row(math.nan, 2e9)])


def test_holds_at_the_bound():
    assert not holds([row(0.01), row(0.0501, 2e9)], 5.0)
    assert not holds([row(0.0501, 2e9), row(0.01)], 5.0)
    assert holds([row(0.0499), row(0.01, 2e9)], 5.0)


def test_region_stops_at_the_first_failing_product():
    rows = [Row(point(freq=freq, sigma_si=sigma), 1.0 + 0j, 1.0 + 0j, value)
            for freq, sigma, value in ((1e9, 10.0, 0.01), (1e9, 1e3, 0.02), (1e9, 1e4, 0.06), (1e10, 1e4, 0.03))]
    limit, failing = region(rows, 5.0)
    assert limit == 1e12
    assert failing == [("met4", "20 um pair")]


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
