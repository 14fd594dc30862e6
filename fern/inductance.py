import numpy as np

MU0 = 4e-7 * np.pi
SCALE = MU0 / (4 * np.pi)

# above this length to cross-section ratio the bar self term uses the
# long-bar series, because the Hoer-Love sum cancels to (l/w)**4
BAR_SERIES_RATIO = 50.0


def _antiderivative(u, rho):
    u = np.abs(u)
    root = np.sqrt(u * u + rho * rho)
    with np.errstate(divide="ignore", invalid="ignore"):
        log_term = np.where(u == 0, 0.0, u * np.log((u + root) / rho))
    return log_term - root


def _antiderivative_collinear(u):
    u = np.abs(u)
    with np.errstate(divide="ignore", invalid="ignore"):
        return np.where(u == 0, 0.0, u * np.log(2 * u)) - u


def filament_mutual(a0, a1, b0, b1, rho):
    """Partial mutual inductance of parallel filaments [a0, a1] and [b0, b1]
    at distance rho between their axes; rho may be complex (image)."""
    a0, a1, b0, b1 = (np.asarray(v, dtype=float) for v in (a0, a1, b0, b1))
    rho = np.asarray(rho)
    complex_rho = np.iscomplexobj(rho)
    offsets = ((b1 - a0, 1.0), (b1 - a1, -1.0), (b0 - a0, -1.0), (b0 - a1, 1.0))

    if complex_rho:
        total = sum(sign * _antiderivative(u, rho) for u, sign in offsets)
        return SCALE * total

    rho = rho.astype(float)
    collinear = rho == 0
    safe = np.where(collinear, 1.0, rho)
    general = sum(sign * _antiderivative(u, safe) for u, sign in offsets)
    limit = sum(sign * _antiderivative_collinear(u) for u, sign in offsets)
    return SCALE * np.where(collinear, limit, general)


def _hoer_love(x, y, z):
    x2, y2, z2 = x * x, y * y, z * z
    r = np.sqrt(x2 + y2 + z2)
    with np.errstate(divide="ignore", invalid="ignore"):
        def xlog(c, v, other):
            arg = v + r
            return np.where((c == 0) | (arg <= 0), 0.0, c * v * np.log(np.where(arg > 0, arg, 1.0)))

        def xatan(c, num, den):
            return np.where(c == 0, 0.0, c * np.arctan(num / np.where(den == 0, 1.0, den)))

        value = (xlog(y2 * z2 / 4 - y2 * y2 / 24 - z2 * z2 / 24, x, None)
                 + xlog(x2 * z2 / 4 - x2 * x2 / 24 - z2 * z2 / 24, y, None)
                 + xlog(x2 * y2 / 4 - x2 * x2 / 24 - y2 * y2 / 24, z, None)
                 + (x2 * x2 + y2 * y2 + z2 * z2 - 3 * x2 * y2 - 3 * y2 * z2 - 3 * z2 * x2) * r / 60
                 - xatan(x * y * z2 * z / 6, x * y, z * r)
                 - xatan(x * y2 * y * z / 6, x * z, y * r)
                 - xatan(x2 * x * y * z / 6, y * z, x * r))
    return value


def bar_self_exact(length, width, thickness):
    """Self partial inductance of a rectangular bar, Hoer-Love closed form."""
    total = 0.0
    for u, su in ((length, 1.0), (0.0, -2.0), (-length, 1.0)):
        for v, sv in ((width, 1.0), (0.0, -2.0), (-width, 1.0)):
            for w, sw in ((thickness, 1.0), (0.0, -2.0), (-thickness, 1.0)):
                total += su * sv * sw * _hoer_love(np.float64(u), np.float64(v), np.float64(w))
    return SCALE * total / (width * thickness) ** 2


def rectangle_log_gmd(a, b):
    """log of the geometric mean distance of a rectangle from itself."""
    return (0.5 * np.log(a * a + b * b)
            - (a * a / (b * b)) * np.log1p(b * b / (a * a)) / 12
            - (b * b / (a * a)) * np.log1p(a * a / (b * b)) / 12
            + 2 * (a / b) * np.arctan(b / a) / 3
            + 2 * (b / a) * np.arctan(a / b) / 3
            - 25.0 / 12)


def rectangle_mean_distance(a, b):
    d = np.sqrt(a * a + b * b)
    return ((a ** 3 / b ** 2 + b ** 3 / a ** 2 + d * (3 - a * a / (b * b) - b * b / (a * a))) / 15
            + ((b * b / a) * np.log((a + d) / b) + (a * a / b) * np.log((b + d) / a)) / 6)


def bar_self_series(length, width, thickness):
    """Self partial inductance of a long bar: the filament closed form
    expanded in rho/l and averaged over the cross-section."""
    mean_rho = rectangle_mean_distance(width, thickness)
    mean_rho2 = (width ** 2 + thickness ** 2) / 6
    mean_rho4 = width ** 4 / 15 + thickness ** 4 / 15 + 2 * (width ** 2 / 6) * (thickness ** 2 / 6)
    average = (length * (np.log(2 * length) - rectangle_log_gmd(width, thickness)) - length
               + mean_rho - mean_rho2 / (4 * length) + mean_rho4 / (32 * length ** 3))
    return 2 * SCALE * average


def bar_self(length, width, thickness):
    length = np.asarray(length, dtype=float)
    width = np.asarray(width, dtype=float)
    thickness = np.asarray(thickness, dtype=float)
    shape = np.broadcast(length, width, thickness).shape
    result = np.empty(shape)
    for index in np.ndindex(shape):
        l, w, t = (np.broadcast_to(v, shape)[index] for v in (length, width, thickness))
        if l / max(w, t) > BAR_SERIES_RATIO:
            result[index] = bar_self_series(l, w, t)
        else:
            result[index] = bar_self_exact(l, w, t)
    return result


def free_space_block(first, second):
    """Free-space partial mutual inductance between two sets of parallel
    filaments (x0, x1, y, z) along x, with no self term."""
    x0, x1, y, z = first
    x0b, x1b, yb, zb = second
    rho = np.hypot(y[:, None] - yb[None, :], z[:, None] - zb[None, :])
    return filament_mutual(x0[:, None], x1[:, None], x0b[None, :], x1b[None, :], rho)


def free_space_matrix(x0, x1, y, z, width, thickness):
    """Dense free-space partial inductance of parallel filaments along x."""
    matrix = free_space_block((x0, x1, y, z), (x0, x1, y, z))

    # self terms, one bar evaluation per distinct shape
    shapes = np.round(np.stack([x1 - x0, width, thickness], axis=1), 15)
    unique, inverse = np.unique(shapes, axis=0, return_inverse=True)
    selfs = bar_self(unique[:, 0], unique[:, 1], unique[:, 2])
    np.fill_diagonal(matrix, selfs[inverse.ravel()])
    return matrix
