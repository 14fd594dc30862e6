import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import integrate

from fern.kernel import (MU0, kernel_inductance, lossy_inductance, mirror_inductance, reflection,
                         surface_impedance, thin_substrate_inductance)

UM = 1e-6


@pytest.mark.parametrize("x, y, y_other, h_si", [
    (0.41 * UM, 4.44 * UM, 4.44 * UM, 300 * UM),
    (20 * UM, 6.0 * UM, 6.0 * UM, 300 * UM),
    (20 * UM, 1.56 * UM, 6.0 * UM, 100 * UM),
    (0.3 * UM, 1.56 * UM, 1.56 * UM, 700 * UM),
])
def test_poor_substrate_gives_the_image_at_twice_its_thickness(x, y, y_other, h_si):
    exact = kernel_inductance(x, y, y_other, 1e9, 1e-9, h_si)
    assert exact.real == pytest.approx(thin_substrate_inductance(x, y, y_other, h_si), rel=1e-3)
    assert abs(exact.imag) < 1e-3 * exact.real


def test_good_conductor_is_a_mirror_at_the_surface():
    x, y = 20 * UM, 4.44 * UM
    exact = kernel_inductance(x, y, y, 10e9, 1e14, 300 * UM)
    assert abs(exact - mirror_inductance(x, 0.0, 2 * y)) < 1e-3 * mirror_inductance(x, 0.0, 2 * y)


@pytest.mark.parametrize("x, a, b", [(20 * UM, 2 * UM, 9 * UM), (0.4 * UM, 0.0, 12 * UM), (3 * UM, 1 * UM, 4 * UM)])
def test_mirror_closed_form_against_quadrature(x, a, b):
    def bracket(k):
        if k == 0:
            return b - a
        return np.exp(-k * a) * -np.expm1(-k * (b - a)) / k

    # finite part with the cos weight, then the Fourier tail of the 1/k decay
    split = 50.0 / b
    head, _ = integrate.quad(bracket, 0.0, split, weight="cos", wvar=x, limit=2000, epsabs=0, epsrel=1e-11)
    tail, _ = integrate.quad(bracket, split, np.inf, weight="cos", wvar=x, limit=2000, epsabs=1e-13)
    assert MU0 / (2 * np.pi) * (head + tail) == pytest.approx(mirror_inductance(x, a, b), rel=1e-7)


def test_lossy_part_against_plain_quadrature_of_real_and_imaginary_parts():
    x, b, freq, sigma_si, h_si = 20 * UM, 8.9 * UM, 5e9, 1e4, 300 * UM

    def part(k, take):
        return take(2 * np.exp(-k * b) / (surface_impedance(k, freq, sigma_si, h_si) + k))

    top = 45.0 / b
    real, _ = integrate.quad(part, 0.0, top, args=(np.real,), weight="cos", wvar=x, limit=5000, epsrel=1e-10)
    imag, _ = integrate.quad(part, 0.0, top, args=(np.imag,), weight="cos", wvar=x, limit=5000, epsrel=1e-10)
    value = lossy_inductance(x, b, freq, sigma_si, h_si)
    assert value == pytest.approx(MU0 / (2 * np.pi) * (real + 1j * imag), rel=1e-7)


def test_reflection_limits_and_no_overflow():
    k = np.array([1e2, 1e5, 1e7])
    # thin limit: R = exp(-2 k h_si)
    assert np.allclose(reflection(k, 1e9, 0.0, 300 * UM), np.exp(-2 * k * 300 * UM), rtol=1e-12, atol=1e-14)
    # q h_si near 1e4 would overflow a plain cosh
    values = reflection(k, 50e9, 1e5, 0.1)
    assert np.all(np.isfinite(values))
    assert np.all(np.abs(values) <= 1)


def test_lossy_kernel_has_positive_resistance():
    exact = kernel_inductance(20 * UM, 4.44 * UM, 4.44 * UM, 10e9, 1e4, 300 * UM)
    assert exact.imag < 0


def test_kernel_is_symmetric_in_the_heights():
    first = kernel_inductance(20 * UM, 1.56 * UM, 6.0 * UM, 5e9, 100.0, 300 * UM)
    second = kernel_inductance(20 * UM, 6.0 * UM, 1.56 * UM, 5e9, 100.0, 300 * UM)
    assert first == pytest.approx(second, rel=1e-12)


@pytest.mark.parametrize("x, y, y_other, freq, sigma_si, h_si", [
    (20 * UM, 4.4 * UM, 4.4 * UM, -1e9, 10.0, 300 * UM),
    (20 * UM, 4.4 * UM, 4.4 * UM, 1e9, -10.0, 300 * UM),
    (20 * UM, 4.4 * UM, 4.4 * UM, 1e9, 10.0, -300 * UM),
    (0.0, 4.4 * UM, 4.4 * UM, 1e9, 10.0, 300 * UM),
    (20 * UM, 0.0, 4.4 * UM, 1e9, 10.0, 300 * UM),
    (-20 * UM, 4.4 * UM, 4.4 * UM, 1e9, 10.0, 300 * UM),
    (float("nan"), 4.4 * UM, 4.4 * UM, 1e9, 10.0, 300 * UM),
    ("20e-6", 4.4 * UM, 4.4 * UM, 1e9, 10.0, 300 * UM),
])
def test_garbled_input_fails(x, y, y_other, freq, sigma_si, h_si):
    with pytest.raises(ValueError):
        kernel_inductance(x, y, y_other, freq, sigma_si, h_si)


def test_kernel_does_not_load_the_image_module():
    code = "import sys, fern.kernel; sys.exit('fern.image' in sys.modules)"
    root = Path(__file__).resolve().parents[1]
    assert subprocess.run([sys.executable, "-c", code], cwd=root).returncode == 0
