import math
import time
from dataclasses import dataclass, field

import networkx as nx
import numpy as np

from fern.image import combine, image_depth, image_matrix
from fern.mesh import Mesh, build_mesh
from fern.model import Segment, SegmentSet, origin
from fern.peec import check_positive, free_space, symmetric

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
    reluctance: np.ndarray
    resistance: np.ndarray
    wef: float
    level: int
    info: dict = field(default_factory=dict)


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


def visibility(segments, aggressor: Segment, low: float, high: float) -> nx.Graph:
    """Visibility graph inside the window [low, high]. The aggressor stands for
    its whole extended length, so a sideways line from any point of the window
    meets it first; its collinear segments in the window are reached along the
    length."""
    inside = [s for s in segments if min(s.x1, high) - max(s.x0, low) > TOUCH]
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
        for position, index in positions.items():
            if position + 1 in positions:
                graph.add_edge(index, positions[position + 1])
    return graph


def shielding_levels(segments, aggressor: Segment, depth: complex, wef: float) -> dict[int, int]:
    """Shielding level of every segment inside the aggressor's window."""
    extension = reach(aggressor, depth, wef)
    graph = visibility(segments, aggressor, aggressor.x0 - extension, aggressor.x1 + extension)
    return nx.single_source_shortest_path_length(graph, aggressor.index)


def split_window(segments, aggressor: Segment, depth: complex, wef: float, level: int) -> tuple[list[int], list[int]]:
    """The aggressor's group and the segments of its window left out of it. The
    group holds the segments within the level and, whatever their level, those
    within the image reach sideways."""
    levels = shielding_levels(segments, aggressor, depth, wef)
    sideways = image_reach(aggressor, depth)
    members, left_out = [], []
    for index, distance in sorted(levels.items()):
        near = sideways_gap(aggressor, segments[index]) <= sideways
        (members if distance <= level or near else left_out).append(index)
    return members, left_out


def axial_gap(first: Segment, second: Segment) -> float:
    return max(0.0, second.x0 - first.x1, first.x0 - second.x1)


def span_of(segments, aggressor: Segment, depth: complex) -> list[int]:
    limit = resistance_reach(aggressor, depth)
    return [s.index for s in segments if axial_gap(aggressor, s) <= limit]


def geometry_key(segments, aggressor: Segment, members) -> tuple:
    return tuple((round((segments[m].x0 - aggressor.x0) * 1e9), round((segments[m].x1 - aggressor.x0) * 1e9),
                  round((segments[m].y - aggressor.y) * 1e9), round(segments[m].width * 1e9),
                  segments[m].layer) for m in members)


class GroupSolver:
    """Filament solves of segment groups at one frequency, each group with the
    images of its own members only."""

    def __init__(self, mesh: Mesh, l_free: np.ndarray, freq: float, sigma_si: float, h_si: float):
        self.mesh = mesh
        self.freq = freq
        self.omega = 2 * np.pi * freq
        self.depth = image_depth(freq, sigma_si, h_si)
        self.l_free = l_free
        self.l_image = image_matrix(mesh.x0, mesh.x1, mesh.y, mesh.z, self.depth)
        self.filaments = [np.flatnonzero(mesh.segment == s.index) for s in mesh.segments]
        self.solves = 0
        self.seconds = 0.0
        self.cache = {}

    def impedance(self, members) -> np.ndarray:
        key = tuple(members)
        if key not in self.cache:
            self.cache[key] = self._solve(members)
        return self.cache[key]

    def _solve(self, members) -> np.ndarray:
        started = time.perf_counter()
        rows = np.concatenate([self.filaments[m] for m in members])
        l_group = combine(self.l_free[np.ix_(rows, rows)], self.l_image[np.ix_(rows, rows)])
        z_filament = 1j * self.omega * l_group
        z_filament[np.diag_indices(len(rows))] += self.mesh.r_dc[rows]
        incidence = (self.mesh.segment[rows][:, None] == np.asarray(members)[None, :]).astype(float)
        admittance = incidence.T @ np.linalg.solve(z_filament, incidence)
        self.solves += 1
        self.seconds += time.perf_counter() - started
        return np.linalg.inv(admittance)


def window_model(case, stack, freq: float, wef: float | None = None, level: int | None = None,
                 f_max: float | None = None, mesh: Mesh | None = None, l_free: np.ndarray | None = None) -> WindowModel:
    """Sparse reluctance K(f) and mutual resistance R(f) of a case."""
    started = time.perf_counter()
    wef = DEFAULT_WEF if wef is None else wef
    level = DEFAULT_LEVEL if level is None else level
    if mesh is None:
        mesh = build_mesh(case, stack, f_max or freq)
    if l_free is None:
        l_free = free_space(mesh)
    solver = GroupSolver(mesh, l_free, freq, case.sigma_si, case.h_si)
    segments = mesh.segments
    count = len(segments)
    reluctance = np.zeros((count, count))
    resistance = np.zeros((count, count))

    reused = {}
    group_sizes = []
    level_cuts = 0
    for aggressor in segments:
        members, left_out = split_window(segments, aggressor, solver.depth, wef, level)
        group_sizes.append(len(members))
        level_cuts += bool(left_out)
        key = ("k", geometry_key(segments, aggressor, members))
        if key not in reused:
            impedance = solver.impedance(members)
            inverse = np.linalg.inv(symmetric(impedance.imag / solver.omega))
            reused[key] = inverse[members.index(aggressor.index)]
        reluctance[aggressor.index, members] = reused[key]

        span = span_of(segments, aggressor, solver.depth)
        key = ("r", geometry_key(segments, aggressor, span))
        if key not in reused:
            reused[key] = solver.impedance(span).real[span.index(aggressor.index)]
        resistance[aggressor.index, span] = reused[key]

    reluctance = symmetric(reluctance)
    resistance = symmetric(resistance)
    for name, matrix in (("K", reluctance), ("R", resistance)):
        check_positive(matrix, f"windowed {name}", case.name, freq, f", level {level}, WEF {wef:g}")

    info = {
        **origin(case, stack),
        "group_sizes": group_sizes,
        "level_cuts": level_cuts,
        "solves": solver.solves,
        "solve_seconds": solver.seconds,
        "seconds": time.perf_counter() - started,
        "filaments": mesh.size,
    }
    return WindowModel(case=case.name, freq=freq, segments=segments, reluctance=reluctance,
                       resistance=resistance, wef=wef, level=level, info=info)
