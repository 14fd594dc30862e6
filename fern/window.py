import math
import time
from dataclasses import dataclass, field

import networkx as nx
import numpy as np
from scipy import sparse

from fern.image import combine, image_block, image_depth
from fern.inductance import free_space_block, free_space_matrix
from fern.mesh import Mesh, build_mesh
from fern.model import Segment, SegmentSet, origin
from fern.peec import check_sparse_positive, symmetric

DEFAULT_WEF = 0.5
DEFAULT_LEVEL = 2

# segments that overlap the window by less than this only touch its end, where
# a window of whole segments lands up to rounding
TOUCH = 1e-12


@dataclass
class WindowModel(SegmentSet):
    case: str
    freq: float
    segments: tuple[Segment, ...]
    reluctance: sparse.csr_array
    resistance: sparse.csr_array
    wef: float
    level: int
    info: dict = field(default_factory=dict)
    capacitance: object = None

    def branch_equations(self, freq: float | None = None):
        """Branch voltage v and current i obey K v = (K R + j omega) i, at the
        model's own frequency unless freq is given."""
        omega = 2 * np.pi * (self.freq if freq is None else freq)
        reluctance = sparse.csr_array(self.reluctance)
        right = reluctance @ sparse.csr_array(self.resistance) + 1j * omega * sparse.eye_array(len(self.segments))
        return reluctance, sparse.csr_array(right)


class SegmentIndex:
    """Segments of a case with the segments of each line in axial order, so
    that a window search reads only the segments near the window."""

    def __init__(self, segments):
        self.segments = tuple(segments)
        if any(segment.index != number for number, segment in enumerate(self.segments)):
            raise ValueError("segments must be numbered in order from 0")
        self.x0, self.x1, self.y, self.width = (np.array([getattr(s, name) for s in self.segments])
                                                for name in ("x0", "x1", "y", "width"))
        layers = sorted({s.layer for s in self.segments})
        self.layer = np.array([layers.index(s.layer) for s in self.segments], dtype=np.int64)
        by_line = {}
        for segment in self.segments:
            by_line.setdefault(segment.line, []).append(segment)
        self.lines = []
        for line, members in by_line.items():
            members.sort(key=lambda s: s.x0)
            starts = np.array([s.x0 for s in members])
            ends = np.array([s.x1 for s in members])
            if np.any(np.diff(ends) < 0):
                raise ValueError(f"segments of line {line} overlap along the line")
            self.lines.append((starts, ends, members))

    def __getitem__(self, index: int) -> Segment:
        return self.segments[index]

    def __len__(self) -> int:
        return len(self.segments)

    def near(self, low: float, high: float) -> list[Segment]:
        """Segments that overlap or touch [low, high], in index order."""
        found = []
        for starts, ends, members in self.lines:
            first = int(np.searchsorted(ends, low, side="left"))
            last = int(np.searchsorted(starts, high, side="right"))
            found.extend(members[first:last])
        return sorted(found, key=lambda s: s.index)


def mid_height(segment: Segment) -> float:
    return segment.z_bottom + segment.thickness / 2


def image_reach(segment: Segment, depth: complex) -> float:
    """Distance from a segment to its own image, abs(2 h_eff)."""
    return abs(2 * mid_height(segment) + depth)


def reach(segment: Segment, depth: complex, wef: float) -> float:
    """Extension of the aggressor at each end: WEF times its length, or the
    distance to its own image, whichever is longer."""
    return max(wef * segment.length, image_reach(segment, depth))


def sideways_gap(first: Segment, second: Segment) -> float:
    """Closest edge-to-edge distance of two segments across the line."""
    across = max(0.0, abs(second.y - first.y) - (first.width + second.width) / 2)
    up = max(0.0, second.z_bottom - first.z_bottom - first.thickness,
             first.z_bottom - second.z_bottom - second.thickness)
    return math.hypot(across, up)


def resistance_reach(segment: Segment, depth: complex) -> float:
    return (2 * mid_height(segment) + depth).real + segment.length


def visibility(index: SegmentIndex, aggressor: Segment, low: float, high: float) -> nx.Graph:
    """Visibility graph inside the window [low, high]. The aggressor stands for
    its whole extended length, so a sideways line from any point of the window
    meets it first; its collinear segments in the window are reached along the
    length."""
    inside = [s for s in index.near(low, high) if min(s.x1, high) - max(s.x0, low) > TOUCH]
    graph = nx.Graph()
    graph.add_node(aggressor.index)
    graph.add_nodes_from(s.index for s in inside)

    def node(segment):
        return aggressor.index if segment.line == aggressor.line else segment.index

    cuts = [low]
    for x in sorted({x for s in inside for x in (s.x0, s.x1)} | {high}):
        if cuts[-1] + TOUCH < x <= high:
            cuts.append(x)
    if high - cuts[-1] <= TOUCH:
        cuts[-1] = high
    for left, right in zip(cuts[:-1], cuts[1:]):
        middle = (left + right) / 2
        crossing = [s for s in inside if s.x0 < middle < s.x1 and s.line != aggressor.line]
        crossing.append(aggressor)
        crossing.sort(key=lambda s: (mid_height(s), s.y))
        for first, second in zip(crossing[:-1], crossing[1:]):
            graph.add_edge(node(first), node(second))

    by_line = {}
    for s in inside:
        if s.line == aggressor.line:
            if s.index != aggressor.index:
                graph.add_edge(aggressor.index, s.index)
            continue
        by_line.setdefault(s.line, {})[s.position] = s.index
    for positions in by_line.values():
        for position, number in positions.items():
            if position + 1 in positions:
                graph.add_edge(number, positions[position + 1])
    return graph


def shielding_levels(index: SegmentIndex, aggressor: Segment, depth: complex, wef: float) -> dict[int, int]:
    """Shielding level of every segment inside the aggressor's window."""
    extension = reach(aggressor, depth, wef)
    graph = visibility(index, aggressor, aggressor.x0 - extension, aggressor.x1 + extension)
    return nx.single_source_shortest_path_length(graph, aggressor.index)


def split_window(index: SegmentIndex, aggressor: Segment, depth: complex, wef: float,
                 level: int) -> tuple[list[int], list[int]]:
    """The aggressor's group and the segments of its window left out of it. The
    group holds the segments within the level and, whatever their level, those
    within the image reach sideways."""
    levels = shielding_levels(index, aggressor, depth, wef)
    sideways = image_reach(aggressor, depth)
    members, left_out = [], []
    for number, distance in sorted(levels.items()):
        near = sideways_gap(aggressor, index[number]) <= sideways
        (members if distance <= level or near else left_out).append(number)
    return members, left_out


def axial_gap(first: Segment, second: Segment) -> float:
    return max(0.0, second.x0 - first.x1, first.x0 - second.x1)


def span_of(index: SegmentIndex, aggressor: Segment, depth: complex) -> list[int]:
    limit = resistance_reach(aggressor, depth)
    near = index.near(aggressor.x0 - limit - TOUCH, aggressor.x1 + limit + TOUCH)
    return [s.index for s in near if axial_gap(aggressor, s) <= limit]


def geometry_key(index: SegmentIndex, aggressor: Segment, members) -> bytes:
    """Members' ends, offset and width relative to the aggressor, in nm, and
    their layers: groups with equal keys have equal matrices."""
    rows = np.asarray(members)
    relative = np.stack([index.x0[rows] - aggressor.x0, index.x1[rows] - aggressor.x0,
                         index.y[rows] - aggressor.y, index.width[rows]])
    return np.rint(relative * 1e9).astype(np.int64).tobytes() + index.layer[rows].tobytes()


class GroupSolver:
    """Filament solves of segment groups at one frequency, each group with the
    images of its own members only. A group's matrix is built from blocks of
    segment pairs, and a block is computed once for each relative geometry,
    so no matrix over every filament of the case is ever formed."""

    def __init__(self, mesh: Mesh, freq: float, sigma_si: float, h_si: float):
        self.mesh = mesh
        self.freq = freq
        self.omega = 2 * np.pi * freq
        self.depth = image_depth(freq, sigma_si, h_si)
        order = np.argsort(mesh.segment, kind="stable")
        bounds = np.searchsorted(mesh.segment[order], np.arange(len(mesh.segments) + 1))
        self.filaments = [order[start:stop] for start, stop in zip(bounds[:-1], bounds[1:])]
        self.solves = 0
        self.seconds = 0.0
        self.largest = 0
        self.cache = {}
        self.blocks = {}

    def impedance(self, members) -> np.ndarray:
        key = tuple(members)
        if key not in self.cache:
            self.cache[key] = self._solve(members)
        return self.cache[key]

    def _filaments(self, segment: int, fields) -> tuple:
        rows = self.filaments[segment]
        return tuple(getattr(self.mesh, name)[rows] for name in fields)

    def block(self, first: int, second: int) -> np.ndarray:
        """Complex L(h_eff) between the filaments of two segments."""
        a, b = self.mesh.segments[first], self.mesh.segments[second]
        key = (a.line, b.line, round((b.x0 - a.x0) * 1e9), round(a.length * 1e9), round(b.length * 1e9))
        if key not in self.blocks:
            near = self._filaments(first, ("x0", "x1", "y", "z"))
            far = self._filaments(second, ("x0", "x1", "y", "z"))
            if first == second:
                free = free_space_matrix(*near, *self._filaments(first, ("width", "thickness")))
            else:
                free = free_space_block(near, far)
            self.blocks[key] = combine(free, image_block(near, far, self.depth))
        return self.blocks[key]

    def group_matrix(self, members) -> tuple[np.ndarray, np.ndarray]:
        """Complex L(h_eff) over the filaments of a group, and the mesh rows of
        those filaments in the same order."""
        sizes = [len(self.filaments[m]) for m in members]
        starts = np.concatenate([[0], np.cumsum(sizes)])
        count = int(starts[-1])
        l_group = np.empty((count, count), dtype=complex)
        for i, first in enumerate(members):
            for j, second in enumerate(members):
                l_group[starts[i]:starts[i + 1], starts[j]:starts[j + 1]] = self.block(first, second)
        rows = np.concatenate([self.filaments[m] for m in members])
        return l_group, rows

    def _solve(self, members) -> np.ndarray:
        started = time.perf_counter()
        mesh = self.mesh
        l_group, rows = self.group_matrix(members)
        count = len(rows)
        z_filament = 1j * self.omega * l_group
        z_filament[np.diag_indices(count)] += mesh.r_dc[rows]
        incidence = (mesh.segment[rows][:, None] == np.asarray(members)[None, :]).astype(float)
        admittance = incidence.T @ np.linalg.solve(z_filament, incidence)
        self.solves += 1
        self.largest = max(self.largest, count)
        self.seconds += time.perf_counter() - started
        return np.linalg.inv(admittance)


def assemble(rows: list, columns: list, values: list, count: int) -> sparse.csr_array:
    """Sparse matrix from aggressor rows, symmetrised as (M + M^T)/2."""
    matrix = sparse.csr_array((np.concatenate(values), (np.concatenate(rows), np.concatenate(columns))),
                              shape=(count, count))
    matrix = sparse.csr_array((matrix + matrix.T) / 2)
    matrix.eliminate_zeros()
    matrix.sort_indices()
    return matrix


def window_model(case, stack, freq: float, wef: float | None = None, level: int | None = None,
                 f_max: float | None = None, mesh: Mesh | None = None, span=span_of) -> WindowModel:
    """Sparse reluctance K(f) and mutual resistance R(f) of a case. The span
    rule picks the segments whose mutual resistance with an aggressor is kept."""
    started = time.perf_counter()
    wef = DEFAULT_WEF if wef is None else wef
    level = DEFAULT_LEVEL if level is None else level
    if mesh is None:
        mesh = build_mesh(case, stack, f_max or freq)
    solver = GroupSolver(mesh, freq, case.sigma_si, case.h_si)
    index = SegmentIndex(mesh.segments)
    count = len(index)
    parts = {name: ([], [], []) for name in ("K", "R")}

    def put(name, aggressor, columns, values):
        rows, cols, vals = parts[name]
        rows.append(np.full(len(columns), aggressor.index))
        cols.append(np.asarray(columns))
        vals.append(values)

    reused = {}
    group_sizes = []
    level_cuts = 0
    for aggressor in index.segments:
        members, left_out = split_window(index, aggressor, solver.depth, wef, level)
        group_sizes.append(len(members))
        level_cuts += bool(left_out)
        key = ("k", geometry_key(index, aggressor, members))
        if key not in reused:
            impedance = solver.impedance(members)
            inductance = impedance.imag / solver.omega
            inverse = np.linalg.inv(symmetric(inductance))
            reused[key] = inverse[members.index(aggressor.index)]
        put("K", aggressor, members, reused[key])

        kept = span(index, aggressor, solver.depth)
        key = ("r", geometry_key(index, aggressor, kept))
        if key not in reused:
            reused[key] = solver.impedance(kept).real[kept.index(aggressor.index)]
        put("R", aggressor, kept, reused[key])

    reluctance = assemble(*parts["K"], count)
    resistance = assemble(*parts["R"], count)
    for name, matrix in (("K", reluctance), ("R", resistance)):
        check_sparse_positive(matrix, f"windowed {name}", case.name, freq, f", level {level}, WEF {wef:g}")

    info = {
        **origin(case, stack),
        "group_sizes": group_sizes,
        "level_cuts": level_cuts,
        "solves": solver.solves,
        "largest_solve": solver.largest,
        "solve_seconds": solver.seconds,
        "seconds": time.perf_counter() - started,
        "filaments": mesh.size,
    }
    return WindowModel(case=case.name, freq=freq, segments=index.segments, reluctance=reluctance,
                       resistance=resistance, wef=wef, level=level, info=info)
