import numpy as np

from fern.inductance import MU0, filament_mutual


def substrate_skin_depth(freq, sigma_si):
    return 1.0 / np.sqrt(np.pi * freq * MU0 * sigma_si)


def image_depth(freq, sigma_si, h_si):
    """Complex image depth d below the silicon surface."""
    delta = substrate_skin_depth(freq, sigma_si)
    return (1 - 1j) * delta * np.tanh((1 + 1j) * h_si / delta)


def effective_distance(z, freq, sigma_si, h_si):
    """h_eff of a conductor at height z above the silicon surface."""
    return z + image_depth(freq, sigma_si, h_si) / 2


def image_block(first, second, depth):
    """Mutual partial inductance between filaments (x0, x1, y, z) of a first
    set and the images of a second, each image at complex depth z + depth
    below the surface."""
    x0, x1, y, z = first
    x0b, x1b, yb, zb = second
    dy = y[:, None] - yb[None, :]
    vertical = z[:, None] + zb[None, :] + depth
    rho = np.sqrt(dy * dy + vertical * vertical + 0j)
    return filament_mutual(x0[:, None], x1[:, None], x0b[None, :], x1b[None, :], rho)


def image_matrix(x0, x1, y, z, depth):
    """Mutual partial inductance between filaments and the images of the
    others, each image at complex depth z + depth below the surface."""
    return image_block((x0, x1, y, z), (x0, x1, y, z), depth)


def combine(free_space, image):
    """Complex partial inductance L(h_eff) of conductors over the substrate."""
    return free_space - image
