import math

import numpy as np
from scipy import integrate

MU0 = 4e-7 * np.pi
RELATIVE_TOLERANCE = 1e-9

# the lossy part decays as exp(-k b), so exp(-45) ends the range far below the tolerance
DECAY_SPAN = 45.0


def check_inputs(x, y, y_other, freq, sigma_si, h_si):
    values = {"x": x, "y": y, "y_other": y_other, "freq": freq, "sigma_si": sigma_si, "h_si": h_si}
    for name, value in values.items():
        if not isinstance(value, (int, float, np.integer, np.floating)) or not math.isfinite(value):
            raise ValueError(f"{name} = {value!r} is not a finite real number")
    if freq <= 0:
        raise ValueError(f"frequency {freq:g} Hz must be positive")
    if sigma_si < 0:
        raise ValueError(f"substrate conductivity {sigma_si:g} S/m must not be negative")
    if h_si <= 0:
        raise ValueError(f"substrate thickness {h_si:g} m must be positive")
    if y <= 0 or y_other <= 0:
        raise ValueError(f"line heights {y:g} m and {y_other:g} m must lie above the silicon surface")
    if x < 0:
        raise ValueError(f"lateral distance {x:g} m must not be negative")
    if x == 0 and y == y_other:
        raise ValueError("a line with itself needs a finite lateral distance (its geometric mean distance)")


def coth_q_h(q, h_si):
    """q coth(q h_si) for Re q > 0, without overflow at large q h_si."""
    z = q * h_si
    decay = np.exp(-2 * z)
    small = np.abs(z) < 1e-6
    safe = np.where(small, 1.0, z)
    general = q * (1 + decay) / -np.expm1(-2 * safe)
    return np.where(small, (1 + z * z / 3) / h_si, general)


def surface_impedance(k, freq, sigma_si, h_si):
    """p(k) of Eq. 6, substrate over a perfect ground plane."""
    gamma2 = 2j * np.pi * freq * MU0 * sigma_si
    q = np.sqrt(k * k + gamma2 + 0j)
    return coth_q_h(q, h_si)


def reflection(k, freq, sigma_si, h_si):
    p = surface_impedance(k, freq, sigma_si, h_si)
    return (p - k) / (p + k)


def mirror_inductance(x, a, b):
    """mu0/2pi times the integral of (exp(-k a) - exp(-k b)) cos(k x) / k."""
    return MU0 / (2 * np.pi) * 0.5 * math.log((b * b + x * x) / (a * a + x * x))


def panel_edges(x, b, h_si):
    # geometric panels follow the log-scale features at 1/h_si, |gamma| and 1/b, and
    # are cut to a quarter period of cos(k x) so each panel sees little oscillation
    k_low = 1e-3 * min(1 / h_si, 1 / b)
    k_high = DECAY_SPAN / b
    geometric = np.geomspace(k_low, k_high, int(np.ceil(np.log2(k_high / k_low))) + 1)
    coarse = np.concatenate([[0.0], geometric])
    quarter = np.pi / (2 * x) if x > 0 else np.inf
    edges = [0.0]
    for start, stop in zip(coarse[:-1], coarse[1:]):
        count = max(1, int(np.ceil((stop - start) / quarter)))
        edges.extend(np.linspace(start, stop, count + 1)[1:])
    return np.array(edges)


def lossy_inductance(x, b, freq, sigma_si, h_si):
    """mu0/2pi times the integral of 2 exp(-k b) cos(k x) / (p + k), the part of
    the kernel that a perfect mirror at the surface leaves out."""
    def integrand(k):
        return 2 * np.exp(-k * b) * np.cos(k * x) / (surface_impedance(k, freq, sigma_si, h_si) + k)

    edges = panel_edges(x, b, h_si)
    value, error, info = integrate.quad_vec(integrand, 0.0, edges[-1], points=edges[1:-1],
                                            epsrel=RELATIVE_TOLERANCE, epsabs=0.0, limit=100000,
                                            full_output=True)
    if not info.success or not np.isfinite(value):
        raise RuntimeError(f"kernel quadrature did not converge at x = {x:g} m, b = {b:g} m, "
                           f"{freq:g} Hz, {sigma_si:g} S/m, h_si = {h_si:g} m (status {info.status})")
    return MU0 / (2 * np.pi) * complex(value)


def kernel_inductance(x, y, y_other, freq, sigma_si, h_si):
    """Per-unit-length complex inductance of two parallel line currents over the
    substrate from the full Eq. 3 kernel. R = -2 pi f Im."""
    check_inputs(x, y, y_other, freq, sigma_si, h_si)
    a = abs(y - y_other)
    b = y + y_other
    return mirror_inductance(x, a, b) + lossy_inductance(x, b, freq, sigma_si, h_si)


def thin_substrate_inductance(x, y, y_other, h_si):
    """Closed form for sigma_si -> 0: a real image at depth 2 h_si."""
    return MU0 / (2 * np.pi) * 0.5 * math.log(((y + y_other + 2 * h_si) ** 2 + x * x)
                                              / ((y - y_other) ** 2 + x * x))
