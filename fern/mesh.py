import math
from dataclasses import dataclass

import numpy as np

from fern.inductance import MU0
from fern.model import Segment

MAX_SEGMENT = 50e-6
MIN_SEGMENTS = 5
MAX_PIECES = 200


class MeshError(ValueError):
    pass


def skin_depth(resistivity: float, freq: float) -> float:
    return math.sqrt(resistivity / (math.pi * freq * MU0))


def partition(size: float, delta: float) -> np.ndarray:
    """Cut a width or thickness into pieces: edge pieces at most delta/2,
    each piece at most twice its outer neighbour, none wider than 2 delta."""
    if not (size > 0 and delta > 0 and math.isfinite(size) and math.isfinite(delta)):
        raise MeshError(f"partition needs a positive size and skin depth, got {size} and {delta}")

    crowded = MeshError(f"{size * 1e6:.6g} um at skin depth {delta * 1e6:.6g} um needs more than "
                        f"{MAX_PIECES} filaments across")
    edge = delta / 2
    cap = 2 * delta
    if size <= 2 * edge:
        count = max(1, math.ceil(size / edge - 1e-9))
        return np.full(count, size / count)

    # every pass adds a piece on each side, so the count bounds the loop
    side = [edge]
    for _ in range(MAX_PIECES // 2):
        grown = min(2 * side[-1], cap)
        left = size - 2 * (sum(side) + grown)
        if left < grown:
            break
        side.append(grown)
    else:
        raise crowded
    middle = size - 2 * sum(side)

    # a sliver between the edge pieces is folded into them
    if middle < side[-1] / 2:
        if len(side) == 1:
            count = math.ceil(size / edge - 1e-9)
            return np.full(count, size / count)
        side.pop()
        middle = size - 2 * sum(side)
    limit = min(2 * side[-1], cap)
    count = max(1, math.ceil(middle / limit - 1e-9))
    if 2 * len(side) + count > MAX_PIECES:
        raise crowded
    pieces = side + [middle / count] * count + side[::-1]
    return np.array(pieces)


def segment_bounds(x0: float, x1: float) -> np.ndarray:
    count = max(MIN_SEGMENTS, math.ceil((x1 - x0) / MAX_SEGMENT - 1e-9))
    return np.linspace(x0, x1, count + 1)


@dataclass
class Mesh:
    segments: tuple[Segment, ...]
    segment: np.ndarray
    x0: np.ndarray
    x1: np.ndarray
    y: np.ndarray
    z: np.ndarray
    width: np.ndarray
    thickness: np.ndarray
    r_dc: np.ndarray
    delta: dict

    @property
    def size(self) -> int:
        return len(self.segment)

    def incidence(self) -> np.ndarray:
        matrix = np.zeros((self.size, len(self.segments)))
        matrix[np.arange(self.size), self.segment] = 1.0
        return matrix


def build_mesh(case, stack, f_max: float) -> Mesh:
    """Segments and filaments of every line of a case."""
    segments = []
    columns = {name: [] for name in ("segment", "x0", "x1", "y", "z", "width", "thickness", "r_dc")}
    deltas = {}

    for line_index, line in enumerate(case.lines):
        layer = stack.layers[line.layer]
        delta = skin_depth(stack.resistivity(line.layer), f_max)
        deltas[line.layer] = delta
        widths = partition(line.width, delta)
        thicknesses = partition(layer.thickness, delta)
        y_edges = line.y - line.width / 2 + np.concatenate([[0.0], np.cumsum(widths)])
        z_edges = layer.z_bottom + np.concatenate([[0.0], np.cumsum(thicknesses)])
        y_mid = (y_edges[:-1] + y_edges[1:]) / 2
        z_mid = (z_edges[:-1] + z_edges[1:]) / 2
        grid_w, grid_t = np.meshgrid(widths, thicknesses, indexing="ij")
        grid_y, grid_z = np.meshgrid(y_mid, z_mid, indexing="ij")
        area_share = (grid_w * grid_t).ravel() / (line.width * layer.thickness)

        bounds = segment_bounds(line.x0, line.x1)
        for position, (x0, x1) in enumerate(zip(bounds[:-1], bounds[1:])):
            segment = Segment(index=len(segments), line=line_index, net=line.net, position=position,
                              layer=line.layer, x0=float(x0), x1=float(x1), y=line.y, width=line.width,
                              z_bottom=layer.z_bottom, thickness=layer.thickness)
            segments.append(segment)
            r_segment = stack.r_dc(line.layer, line.width, x1 - x0)
            count = grid_w.size
            columns["segment"].append(np.full(count, segment.index))
            columns["x0"].append(np.full(count, x0))
            columns["x1"].append(np.full(count, x1))
            columns["y"].append(grid_y.ravel())
            columns["z"].append(grid_z.ravel())
            columns["width"].append(grid_w.ravel())
            columns["thickness"].append(grid_t.ravel())
            # filaments in parallel carry the segment's kit resistance
            columns["r_dc"].append(r_segment / area_share)

    arrays = {name: np.concatenate(values) for name, values in columns.items()}
    arrays["segment"] = arrays["segment"].astype(int)
    return Mesh(segments=tuple(segments), delta=deltas, **arrays)


def halve(mesh: Mesh) -> Mesh:
    """Split every filament in two across its width and two across its thickness."""
    count = 4

    def repeat(values):
        return np.repeat(values, count)

    offsets_y = np.tile([-0.25, -0.25, 0.25, 0.25], mesh.size)
    offsets_z = np.tile([-0.25, 0.25, -0.25, 0.25], mesh.size)
    return Mesh(segments=mesh.segments, segment=repeat(mesh.segment), x0=repeat(mesh.x0), x1=repeat(mesh.x1),
                y=repeat(mesh.y) + offsets_y * repeat(mesh.width),
                z=repeat(mesh.z) + offsets_z * repeat(mesh.thickness),
                width=repeat(mesh.width) / 2, thickness=repeat(mesh.thickness) / 2,
                r_dc=repeat(mesh.r_dc) * count, delta=dict(mesh.delta))
