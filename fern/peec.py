import math
import time

import numpy as np
from scipy import sparse
from scipy.sparse.linalg import ArpackNoConvergence, eigsh, splu

from fern.image import combine, effective_distance, image_depth, image_matrix
from fern.inductance import free_space_matrix
from fern.mesh import Mesh, build_mesh
from fern.model import SegmentModel, origin


class PassivityError(Exception):
    pass


def free_space(mesh: Mesh) -> np.ndarray:
    return free_space_matrix(mesh.x0, mesh.x1, mesh.y, mesh.z, mesh.width, mesh.thickness)


def reduce_to_segments(mesh: Mesh, l_free: np.ndarray, freq: float, sigma_si: float, h_si: float,
                       progress=None) -> np.ndarray:
    """Segment impedance Z_c = (A^T Z_f^-1 A)^-1 of the filament system."""
    started = time.perf_counter()
    omega = 2 * np.pi * freq
    depth = image_depth(freq, sigma_si, h_si)
    l_complex = combine(l_free, image_matrix(mesh.x0, mesh.x1, mesh.y, mesh.z, depth))
    if progress:
        progress("image matrix", time.perf_counter() - started)
    z_filament = 1j * omega * l_complex
    z_filament[np.diag_indices(mesh.size)] += mesh.r_dc
    incidence = mesh.incidence()
    admittance = incidence.T @ np.linalg.solve(z_filament, incidence)
    return np.linalg.inv(admittance)


def symmetric(matrix: np.ndarray) -> np.ndarray:
    return (matrix + matrix.T) / 2


def check_positive(matrix: np.ndarray, what: str, case: str, freq: float) -> float:
    smallest = float(np.linalg.eigvalsh(matrix).min())
    if not smallest > 0:
        raise PassivityError(f"{case}: {what} at {freq:.4g} Hz is not positive definite "
                             f"(smallest eigenvalue {smallest:.4g})")
    return smallest


def _pivots_positive(matrix: sparse.csc_array) -> bool:
    # with one symmetric ordering and no row exchange, P A P^T = L D L^T, and
    # by Sylvester's law of inertia A is positive definite when every pivot is
    try:
        factor = splu(matrix, permc_spec="MMD_AT_PLUS_A", diag_pivot_thresh=0.0, options={"SymmetricMode": True})
    except RuntimeError:
        return False
    return np.array_equal(factor.perm_r, factor.perm_c) and bool(np.all(factor.U.diagonal() > 0))


def lanczos_iterations(count: int) -> int:
    return 100 * count


def smallest_eigenvalue(matrix: sparse.csc_array) -> float:
    """Smallest eigenvalue of a sparse symmetric matrix by Lanczos iteration
    from a fixed start, NaN when ARPACK does not converge. On a badly
    conditioned matrix ARPACK can still differ between calls near the eighth
    digit, or converge on one call and not on the next."""
    count = matrix.shape[0]
    if count == 1:
        return float(matrix[0, 0])
    try:
        values = eigsh(matrix, k=1, which="SA", v0=np.ones(count), maxiter=lanczos_iterations(count),
                       return_eigenvectors=False)
    except ArpackNoConvergence:
        return math.nan
    return float(values[0])


def _least_text(matrix: sparse.csc_array) -> str:
    smallest = smallest_eigenvalue(matrix)
    if math.isnan(smallest):
        return (f"smallest eigenvalue not found: ARPACK did not converge in "
                f"{lanczos_iterations(matrix.shape[0])} iterations")
    return f"smallest eigenvalue {smallest:.4g}"


def check_sparse_positive(matrix, what: str, case: str, freq: float, detail: str = "") -> None:
    """Positive definiteness of a sparse symmetric matrix from a sparse
    factorisation, without making the matrix dense."""
    matrix = sparse.csc_array(matrix, dtype=float)
    if matrix.ndim != 2 or matrix.shape[0] != matrix.shape[1] or matrix.shape[0] == 0:
        raise PassivityError(f"{case}: {what} at {freq:.4g} Hz{detail} has shape {matrix.shape}, "
                             "not a square matrix")
    if not np.all(np.isfinite(matrix.data)):
        raise PassivityError(f"{case}: {what} at {freq:.4g} Hz{detail} has a term that is not finite")
    if not _pivots_positive(matrix):
        raise PassivityError(f"{case}: {what} at {freq:.4g} Hz{detail} is not positive definite "
                             f"({_least_text(matrix)})")


def full_model(case, stack, freqs, f_max: float | None = None, mesh: Mesh | None = None,
               l_free: np.ndarray | None = None, progress=None) -> list[SegmentModel]:
    """Dense segment-level R(f) and L(f) of a case with every image. The
    progress call, if given, takes each stage's name and seconds."""
    freqs = [float(f) for f in freqs]
    f_max = max(freqs) if f_max is None else f_max
    started = time.perf_counter()
    if mesh is None:
        mesh = build_mesh(case, stack, f_max)
    if l_free is None:
        l_free = free_space(mesh)
        if progress:
            progress("free-space matrix", time.perf_counter() - started)
    mesh_seconds = time.perf_counter() - started

    models = []
    for freq in freqs:
        started = time.perf_counter()
        z_segment = reduce_to_segments(mesh, l_free, freq, case.sigma_si, case.h_si, progress)
        resistance = symmetric(z_segment.real)
        inductance = symmetric(z_segment.imag / (2 * np.pi * freq))
        check_positive(resistance, "R", case.name, freq)
        check_positive(inductance, "L", case.name, freq)
        heights = {layer: stack.layers[layer].z_bottom + stack.layers[layer].thickness / 2
                   for layer in {line.layer for line in case.lines}}
        info = {
            **origin(case, stack),
            "filaments": mesh.size,
            "segments": len(mesh.segments),
            "skin_depth": dict(mesh.delta),
            "image_depth": complex(image_depth(freq, case.sigma_si, case.h_si)),
            "h_eff": {layer: complex(effective_distance(z, freq, case.sigma_si, case.h_si))
                      for layer, z in heights.items()},
            "mesh_seconds": mesh_seconds,
            "seconds": time.perf_counter() - started,
        }
        if progress:
            progress("full model", time.perf_counter() - started)
        models.append(SegmentModel(case=case.name, freq=freq, segments=mesh.segments,
                                   resistance=resistance, inductance=inductance, info=info))
    return models
