import math

import pytest

import fern.neumann as neumann
from fern.inductance import BAR_SERIES_RATIO
from fern.neumann import (QuadratureError, Row, bar_average, bar_points, holds, neumann_mutual, quadrature,
                          require_accuracy, worst)
from fern.tech import load_stack

UM = 1e-6


def row(error, description="point"):
    return Row("aligned", description, 1.0 + error, 1.0, error)


def test_aligned_pair_quadrature_against_grover_by_hand():
    # 2e-7 H/m * (10 asinh(10) - sqrt(101) + 1) um = 2e-7 * 20.9323e-6 = 4.1865 pH
    value = neumann_mutual(0.0, 10 * UM, 0.0, 10 * UM, 1 * UM)
    assert value == pytest.approx(4.1865e-12, rel=1e-4)


def test_collinear_butting_pair_quadrature():
    # equal butting collinear filaments: mu0 l ln(2) / (2 pi)
    value = neumann_mutual(0.0, 50 * UM, 50 * UM, 100 * UM, 0.0)
    assert value == pytest.approx(2e-7 * 50 * UM * math.log(2), rel=1e-9)


def test_worst_picks_largest_in_both_orders():
    small, large = row(0.002, "small"), row(0.004, "large")
    assert worst([small, large]).description == "large"
    assert worst([large, small]).description == "large"


def test_holds_just_either_side_of_bound():
    assert not holds([row(0.0050), row(0.010001)], 1.0)
    assert holds([row(0.0050), row(0.009999)], 1.0)


def test_worst_rejects_empty_and_nan():
    with pytest.raises(ValueError, match="no error rows"):
        worst([])
    with pytest.raises(ValueError, match="nan"):
        worst([row(0.001), row(math.nan)])
    with pytest.raises(ValueError):
        holds([], 1.0)


def test_divergent_integral_cannot_converge():
    with pytest.raises(QuadratureError, match="did not converge"):
        quadrature(lambda x: 1 / x, 0.0, 1.0)


def test_overlapping_collinear_pair_raises():
    with pytest.raises(QuadratureError, match="did not converge|singular point"):
        neumann_mutual(0.0, 1 * UM, 0.5 * UM, 2 * UM, 0.0)


def test_too_few_subdivisions_raise(monkeypatch):
    monkeypatch.setattr(neumann, "SUBDIVISIONS", 1)
    with pytest.raises(QuadratureError, match="did not converge"):
        bar_average(50 * UM, 1 * UM, 0.845 * UM)


def test_non_finite_quadrature_raises():
    with pytest.raises(QuadratureError):
        quadrature(lambda x: math.nan, 0.0, 1.0)


def test_loose_estimate_raises():
    assert require_accuracy(1.0, 0.9e-3, "point") == 1.0
    with pytest.raises(QuadratureError, match="estimated quadrature error"):
        require_accuracy(1.0, 1.1e-3, "point")


def test_bar_grid_covers_switch_and_lengths():
    points = bar_points(load_stack("tt"))
    line = [(length, width, thickness) for _, _, length, width, thickness in points
            if width == pytest.approx(20 * UM) and thickness == pytest.approx(0.845 * UM)]
    ratios = sorted(length / max(width, thickness) for length, width, thickness in line)
    assert any(BAR_SERIES_RATIO * 0.99 < ratio < BAR_SERIES_RATIO for ratio in ratios)
    assert any(BAR_SERIES_RATIO < ratio < BAR_SERIES_RATIO * 1.01 for ratio in ratios)
    lengths = {round(length / UM, 6) for length, _, _ in line}
    assert {1, 5, 50, 500, 2000} <= lengths
