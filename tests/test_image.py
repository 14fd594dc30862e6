import numpy as np
import pytest

from fern.image import combine, effective_distance, image_depth, image_matrix, substrate_skin_depth
from fern.inductance import filament_mutual

UM = 1e-6


def test_substrate_skin_depth_by_hand():
    # 1e4 S/m at 20 GHz: 1 / sqrt(pi * 2e10 * 4e-7 pi * 1e4) = 35.59 um
    assert substrate_skin_depth(20e9, 1e4) == pytest.approx(35.59e-6, rel=1e-3)


def test_thin_or_poor_substrate_puts_the_image_at_twice_its_thickness():
    assert image_depth(1e9, 1e-6, 300 * UM) == pytest.approx(600 * UM, rel=1e-6)


def test_thick_substrate_limit():
    delta = substrate_skin_depth(20e9, 1e5)
    assert image_depth(20e9, 1e5, 300 * UM) == pytest.approx((1 - 1j) * delta, rel=1e-9)


def test_effective_distance_adds_half_the_depth():
    d = image_depth(5e9, 10.0, 300 * UM)
    assert effective_distance(4 * UM, 5e9, 10.0, 300 * UM) == pytest.approx(4 * UM + d / 2)


def test_real_depth_image_is_the_mirrored_filament():
    x0 = np.array([0.0, 0.0])
    x1 = np.array([50 * UM, 50 * UM])
    y = np.array([0.0, 3 * UM])
    z = np.array([4 * UM, 5 * UM])
    matrix = image_matrix(x0, x1, y, z, 600 * UM + 0j)
    mirrored = filament_mutual(0, 50 * UM, 0, 50 * UM, np.hypot(3 * UM, 609 * UM))
    assert matrix[0, 1].real == pytest.approx(mirrored, rel=1e-10)
    assert abs(matrix[0, 1].imag) < 1e-25


def test_image_is_subtracted():
    free = np.array([[2.0, 1.0], [1.0, 2.0]])
    image = np.array([[0.5, 0.25j], [0.25j, 0.5]])
    assert np.allclose(combine(free, image), [[1.5, 1 - 0.25j], [1 - 0.25j, 1.5]])


def test_lossy_image_gives_positive_resistance():
    # R = -w Im L(h_eff) must be positive for a self pair
    x0, x1 = np.array([0.0]), np.array([50 * UM])
    y, z = np.array([0.0]), np.array([4.4 * UM])
    depth = image_depth(10e9, 1e4, 300 * UM)
    l_image = image_matrix(x0, x1, y, z, depth)[0, 0]
    assert combine(np.zeros((1, 1)), l_image)[0, 0].imag < 0
