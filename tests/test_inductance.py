import numpy as np
import pytest
from scipy import integrate

from fern.inductance import (BAR_SERIES_RATIO, MU0, SCALE, bar_self, bar_self_exact, bar_self_series,
                             filament_mutual, free_space_matrix, rectangle_log_gmd, rectangle_mean_distance)

UM = 1e-6


def grover_aligned(length, distance):
    return MU0 / (2 * np.pi) * (length * np.arcsinh(length / distance)
                                - np.hypot(length, distance) + distance)


def test_aligned_filaments_match_grover():
    value = filament_mutual(0, 50 * UM, 0, 50 * UM, 2 * UM)
    assert value == pytest.approx(grover_aligned(50 * UM, 2 * UM), rel=1e-12)
    # by hand: 2e-7 H/m * (50 asinh(25) - sqrt(2504) + 2) um = 29.516 pH
    assert value == pytest.approx(29.516e-12, rel=1e-4)


def test_offset_filaments_against_neumann_quadrature():
    a0, a1, b0, b1, rho = 0.0, 30 * UM, 45 * UM, 95 * UM, 3 * UM
    value, _ = integrate.dblquad(lambda xb, xa: 1 / np.hypot(xb - xa, rho), a0, a1, b0, b1, epsrel=1e-11)
    assert filament_mutual(a0, a1, b0, b1, rho) == pytest.approx(SCALE * value, rel=1e-9)


def test_collinear_limit_is_continuous():
    exact = filament_mutual(0, 50 * UM, 50 * UM, 100 * UM, 0.0)
    near = filament_mutual(0, 50 * UM, 50 * UM, 100 * UM, 1e-6 * UM)
    assert exact == pytest.approx(near, rel=1e-6)
    # butting collinear filaments of equal length: mu0 l ln(2) / (2 pi)
    assert exact == pytest.approx(MU0 * 50 * UM * np.log(2) / (2 * np.pi), rel=1e-12)


def test_real_and_complex_branches_agree():
    real = filament_mutual(0, 20 * UM, 10 * UM, 60 * UM, 7 * UM)
    complex_value = filament_mutual(0, 20 * UM, 10 * UM, 60 * UM, 7 * UM + 0j)
    assert complex_value.real == pytest.approx(real, rel=1e-12)
    assert abs(complex_value.imag) < 1e-25


def test_mutual_is_symmetric_in_order():
    one = filament_mutual(0, 20 * UM, 35 * UM, 80 * UM, 4 * UM)
    two = filament_mutual(35 * UM, 80 * UM, 0, 20 * UM, 4 * UM)
    assert one == pytest.approx(two, rel=1e-12)


@pytest.mark.parametrize("length, width, thickness", [(50, 0.35, 0.282), (5, 1.0, 1.0), (1, 1.32, 0.33)])
def test_bar_self_against_cross_section_quadrature(length, width, thickness):
    l, w, t = length * UM, width * UM, thickness * UM

    def kernel(dz, dy):
        rho = max(np.hypot(dy, dz), 1e-300)
        filament = l * np.arcsinh(l / rho) - np.hypot(l, rho) + rho
        return 4 * filament * (w - dy) * (t - dz)

    value, _ = integrate.dblquad(kernel, 0, w, 0, t, epsabs=0, epsrel=1e-11)
    assert float(bar_self(l, w, t)) == pytest.approx(2 * SCALE * value / (w * t) ** 2, rel=1e-7)


def test_bar_forms_agree_at_the_switch():
    w, t = 0.5 * UM, 0.4 * UM
    l = BAR_SERIES_RATIO * w
    assert bar_self_exact(l, w, t) == pytest.approx(bar_self_series(l, w, t), rel=1e-8)
    just_below = float(bar_self(l * 0.999, w, t))
    just_above = float(bar_self(l * 1.001, w, t))
    assert just_below < just_above


def test_rectangle_means_of_a_square():
    assert np.exp(rectangle_log_gmd(1.0, 1.0)) == pytest.approx(0.44705, abs=1e-5)
    assert rectangle_mean_distance(1.0, 1.0) == pytest.approx(0.521405, abs=1e-6)


def test_matrix_is_symmetric_with_bar_diagonal():
    x0 = np.array([0.0, 0.0, 50 * UM])
    x1 = np.array([50 * UM, 50 * UM, 100 * UM])
    y = np.array([0.0, 2 * UM, 0.0])
    z = np.zeros(3)
    w = np.full(3, 1 * UM)
    t = np.full(3, 0.8 * UM)
    matrix = free_space_matrix(x0, x1, y, z, w, t)
    assert np.allclose(matrix, matrix.T, rtol=1e-12)
    assert matrix[0, 0] == pytest.approx(float(bar_self(50 * UM, 1 * UM, 0.8 * UM)))
    assert matrix[0, 1] == pytest.approx(grover_aligned(50 * UM, 2 * UM), rel=1e-12)
