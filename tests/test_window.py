from dataclasses import replace

import networkx as nx
import numpy as np
import pytest
from scipy import sparse
from scipy.sparse.linalg import ArpackNoConvergence

from fern.common import committed_case
from fern.geometry import Case, Line, Port
from fern.image import combine, image_depth, image_matrix
from fern.mesh import build_mesh
from fern.model import Segment
from fern.peec import PassivityError, check_sparse_positive, free_space, smallest_eigenvalue
from fern.tech import load_stack
from fern.window import (TOUCH, GroupSolver, SegmentIndex, axial_gap, image_reach, reach, resistance_reach,
                         shielding_levels, sideways_gap, span_of, split_window, visibility, window_model)

UM = 1e-6


def segment(index, line, position, y, x0=None, length=50 * UM, z=4.0211 * UM, thickness=0.845 * UM):
    x0 = position * length if x0 is None else x0
    return Segment(index=index, line=line, net=f"sig{line}", position=position, layer="met4", x0=x0,
                   x1=x0 + length, y=y, width=1 * UM, z_bottom=z, thickness=thickness)


def bundle(lines=4, positions=10, pitch=2 * UM):
    return SegmentIndex(segment(line * positions + position, line, position, line * pitch)
                        for line in range(lines) for position in range(positions))


def test_group_matrix_matches_the_whole_case_matrix():
    # three met4 lines of unequal length, five segments each (30, 24 and 40 um long)
    lines = (Line("sig0", "signal", "met4", 1 * UM, 0.0, 150 * UM, 0.0),
             Line("sig1", "signal", "met4", 1 * UM, 10 * UM, 130 * UM, 3 * UM),
             Line("sig2", "signal", "met4", 1 * UM, -20 * UM, 180 * UM, 6 * UM))
    case = Case("blocks", "met4", lines, 200 * UM, 1e4, 300 * UM, "test", (Port("sig0_gnd", "sig0", "0"),))
    freq = 20e9
    mesh = build_mesh(case, load_stack("tt"), freq)
    assert len(mesh.segments) == 15 and mesh.size == 135

    solver = GroupSolver(mesh, freq, case.sigma_si, case.h_si)
    members = [1, 2, 3, 7, 10, 14]
    l_group, rows = solver.group_matrix(members)
    assert list(rows) == [row for member in members for row in np.flatnonzero(mesh.segment == member)]
    # pairs of equal relative geometry share a cached block
    assert len(solver.blocks) < len(members) ** 2

    depth = image_depth(freq, case.sigma_si, case.h_si)
    whole = combine(free_space(mesh), image_matrix(mesh.x0, mesh.x1, mesh.y, mesh.z, depth))[np.ix_(rows, rows)]
    error = float(np.abs(l_group - whole).max() / np.abs(whole).max())
    assert error <= 1e-12


def test_reach_takes_the_longer_of_wef_and_image():
    aggressor = segment(0, 0, 0, 0.0)
    depth = 600 * UM + 0j
    centre = 4.0211 * UM + 0.4225 * UM
    assert reach(aggressor, depth, 0.5) == pytest.approx(2 * centre + 600 * UM)
    assert reach(aggressor, depth, 20.0) == pytest.approx(1000 * UM)
    assert reach(aggressor, 10 * UM + 0j, 0.5) == pytest.approx(25 * UM)


def test_levels_on_a_four_line_bundle():
    segments = bundle()
    aggressor = segments[4]
    # reach 2 * 4.4 + 20 um = 28.9 um, so the window spans x 171 to 279 um: positions 3 to 5
    levels = shielding_levels(segments, aggressor, 20 * UM + 0j, 0.5)
    on_line = {segments[i].position for i, level in levels.items() if segments[i].line == 0}
    assert on_line == {3, 4, 5}
    assert levels[segments[3].index] == 1 and levels[segments[5].index] == 1
    assert {levels[10 + p] for p in (3, 4, 5)} == {1}
    assert {levels[20 + p] for p in (3, 4, 5)} == {2}
    assert {levels[30 + p] for p in (3, 4, 5)} == {3}
    assert 10 + 7 not in levels
    # the whole bundle is 7 um wide, inside the image reach, so every line joins
    assert split_window(segments, aggressor, 20 * UM + 0j, 0.5, 1)[0] == [3, 4, 5, 13, 14, 15, 23, 24, 25, 33, 34, 35]


@pytest.mark.parametrize("overlap, joins", [(-1e-15, False), (TOUCH / 10, False), (TOUCH * 10, True), (1e-9, True)])
def test_window_end_on_a_segment_end(overlap, joins):
    # window 250 to 500 um about the aggressor at 350 to 400 um; segments 4 and 10 only touch it
    segments = bundle(lines=2, positions=12)
    aggressor = segments[7]
    for low, high, outside in ((250 * UM - overlap, 500 * UM, 4), (250 * UM, 500 * UM + overlap, 10)):
        levels = nx.single_source_shortest_path_length(visibility(segments, aggressor, low, high), 7)
        assert (outside in levels) is joins and (12 + outside in levels) is joins
        if joins:
            assert levels[outside] == 1 and levels[12 + outside] == 1
        assert {levels[12 + position] for position in range(5, 10)} == {1}


def test_sideways_gap_is_edge_to_edge_in_both_orders():
    first = segment(0, 0, 0, 0.0)
    second = segment(1, 1, 0, 6 * UM)
    assert sideways_gap(first, second) == pytest.approx(5 * UM)
    assert sideways_gap(second, first) == pytest.approx(5 * UM)
    assert sideways_gap(first, segment(2, 2, 0, 0.5 * UM)) == 0.0
    above = segment(3, 3, 0, 4 * UM, z=6 * UM)
    below_top = 4.0211 * UM + 0.845 * UM
    assert sideways_gap(first, above) == pytest.approx(np.hypot(3 * UM, 6 * UM - below_top))
    assert sideways_gap(above, first) == pytest.approx(np.hypot(3 * UM, 6 * UM - below_top))


def test_image_reach_sideways_decides_lines_past_the_level():
    # lines 5 um apart edge to edge; aggressor on line 0, lines 2 and 3 lie at 11 and 17 um
    segments = bundle(pitch=6 * UM)
    aggressor = segments[4]
    centre = 4.0211 * UM + 0.4225 * UM
    just_in = 11 * UM - 2 * centre + 0j
    assert image_reach(aggressor, just_in) == pytest.approx(11 * UM)
    window = [3, 4, 5]

    members, left_out = split_window(segments, aggressor, just_in + 1e-9, 0.5, 1)
    assert members == window + [13, 14, 15] + [23, 24, 25]
    assert left_out == [33, 34, 35]
    members, left_out = split_window(segments, aggressor, just_in - 1e-9, 0.5, 1)
    assert members == window + [13, 14, 15]
    assert left_out == [23, 24, 25, 33, 34, 35]

    # the level still adds what the image reach leaves out
    assert split_window(segments, aggressor, just_in - 1e-9, 0.5, 3)[0] == window + [13, 14, 15, 23, 24, 25, 33, 34, 35]
    # at level 0 the aggressor's own line joins too, as it lies at no distance
    assert split_window(segments, aggressor, 0j, 0.5, 0)[0] == window + [13, 14, 15]


def test_axial_gap_and_resistance_span():
    segments = bundle(lines=2)
    aggressor = segments[0]
    assert axial_gap(aggressor, segments[2]) == pytest.approx(50 * UM)
    assert axial_gap(segments[2], aggressor) == pytest.approx(50 * UM)
    centre = 4.0211 * UM + 0.4225 * UM
    # limit is Re(2 h_eff) plus one segment: a gap of 100 um is just past it, 50 um just inside
    depth = (100 * UM - 2 * centre - 50 * UM) - 1e-9 + 0j
    assert resistance_reach(aggressor, depth) == pytest.approx(100 * UM - 1e-9)
    assert span_of(segments, aggressor, depth) == [0, 1, 2, 10, 11, 12]
    assert span_of(segments, aggressor, depth + 2e-9) == [0, 1, 2, 3, 10, 11, 12, 13]


def check(matrix):
    check_sparse_positive(sparse.csr_array(np.asarray(matrix, dtype=float)), "windowed R", "m9", 1e10,
                          ", level 2, WEF 0.5")


def test_passivity_check_names_case_frequency_level_and_eigenvalue():
    with pytest.raises(PassivityError, match=r"m9: windowed R at 1e\+10 Hz, level 2, WEF 0.5 .* -0.5\)"):
        check([[1.0, 0.0], [0.0, -0.5]])
    check([[2.0, -1.0], [-1.0, 2.0]])


@pytest.mark.parametrize("smallest, passes", [(1e-9, True), (-1e-9, False)])
def test_passivity_check_just_either_side_of_zero(smallest, passes):
    # eigenvalues smallest and 2 - smallest
    matrix = [[1.0, 1.0 - smallest], [1.0 - smallest, 1.0]]
    if passes:
        check(matrix)
    else:
        with pytest.raises(PassivityError, match="-1e-09"):
            check(matrix)


@pytest.mark.parametrize("diagonal", [(-0.5, -2.0), (-2.0, -0.5)])
def test_passivity_check_reports_the_least_eigenvalue_in_either_order(diagonal):
    with pytest.raises(PassivityError, match=r"smallest eigenvalue -2\)"):
        check(np.diag(diagonal))


def test_passivity_check_on_a_zero_pivot_and_a_long_chain():
    with pytest.raises(PassivityError, match=r"smallest eigenvalue -1\)"):
        check([[0.0, 1.0], [1.0, 0.0]])
    with pytest.raises(PassivityError, match=r"smallest eigenvalue -3\)"):
        check([[-3.0]])
    # a 1D Laplacian of 300 nodes, shifted just below and just above its least eigenvalue
    count = 300
    chain = sparse.diags_array([-np.ones(count - 1), 2 * np.ones(count), -np.ones(count - 1)], offsets=[-1, 0, 1])
    least = 2 - 2 * np.cos(np.pi / (count + 1))
    check_sparse_positive(chain - 0.5 * least * sparse.eye_array(count), "windowed K", "m9", 1e10)
    with pytest.raises(PassivityError) as failure:
        check_sparse_positive(chain - 1.5 * least * sparse.eye_array(count), "windowed K", "m9", 1e10)
    reported = float(str(failure.value).split("smallest eigenvalue ")[1].rstrip(")"))
    assert reported == pytest.approx(-0.5 * least, rel=1e-3)


def test_passivity_check_says_so_when_arpack_does_not_converge(monkeypatch):
    def no_convergence(matrix, **options):
        raise ArpackNoConvergence("no convergence", np.array([]), np.empty((matrix.shape[0], 0)))

    monkeypatch.setattr("fern.peec.eigsh", no_convergence)
    matrix = [[1.0, 0.0], [0.0, -0.5]]
    assert np.isnan(smallest_eigenvalue(sparse.csc_array(matrix)))
    with pytest.raises(PassivityError) as failure:
        check(matrix)
    assert str(failure.value) == ("m9: windowed R at 1e+10 Hz, level 2, WEF 0.5 is not positive definite "
                                  "(smallest eigenvalue not found: ARPACK did not converge in 200 iterations)")


@pytest.mark.parametrize("matrix, message", [([[1.0, 0.0], [0.0, np.nan]], "not finite"),
                                             ([[1.0, 0.0, 0.0], [0.0, 1.0, 0.0]], "not a square"),
                                             (np.zeros((0, 0)), "not a square")])
def test_passivity_check_refuses_a_garbled_matrix(matrix, message):
    with pytest.raises(PassivityError, match=message):
        check(matrix)


def test_heavily_doped_bus_pair_keeps_a_positive_resistance_at_ff():
    case = committed_case("m5_bus_pair")
    assert case.sigma_si == 1e4
    model = window_model(case, load_stack("ff"), 10e9, f_max=20e9)
    assert np.linalg.eigvalsh(model.resistance.toarray()).min() > 0
    assert np.linalg.eigvalsh(model.reluctance.toarray()).min() > 0


def test_groups_of_equal_geometry_are_solved_once():
    case = committed_case("m4_sig3")
    model = window_model(case, load_stack("tt"), 20e9)
    assert model.info["solves"] < len(model.segments)
    assert len(model.info["group_sizes"]) == len(model.segments)


def spread_trio(gap):
    lines = tuple(Line(f"sig{i}", "signal", "met4", 1 * UM, 0.0, 500 * UM, i * (1 + gap) * UM) for i in range(3))
    return Case("spread", "met4", lines, 500 * UM, 1e5, 300 * UM, "test", (Port("sig0_gnd", "sig0", "0"),))


def test_level_cuts_count_groups_that_the_level_changed():
    # met4 at 1e5 S/m and 20 GHz reaches about 24 um sideways: at 30 um gaps the edge lines
    # see each other at level 2 only, at 10 um gaps the reach takes in the whole trio
    stack = load_stack("tt")
    spread = spread_trio(30)
    assert image_reach(segment(0, 0, 0, 0.0), image_depth(20e9, 1e5, 300 * UM)) < 30 * UM
    assert window_model(spread, stack, 20e9, level=1).info["level_cuts"] == 20
    assert window_model(spread, stack, 20e9, level=2).info["level_cuts"] == 0
    assert window_model(spread_trio(10), stack, 20e9, level=1).info["level_cuts"] == 0


def staggered():
    # three lines whose segments start at different places and differ in length
    segments, index = [], 0
    for line, (start, length, count) in enumerate(((0.0, 50 * UM, 12), (17 * UM, 40 * UM, 14), (-9 * UM, 61 * UM, 10))):
        for position in range(count):
            segments.append(segment(index, line, position, line * 3 * UM, x0=start + position * length, length=length))
            index += 1
    return segments


def test_sorted_search_finds_what_a_scan_of_every_segment_finds():
    segments = staggered()
    index = SegmentIndex(segments)
    for low, high in ((100 * UM, 100 * UM), (99 * UM, 151 * UM), (-100 * UM, 0.0), (430 * UM, 900 * UM)):
        scan = [s.index for s in segments if s.x1 >= low and s.x0 <= high]
        assert [s.index for s in index.near(low, high)] == scan
    for depth in (20 * UM + 0j, 80 * UM - 60j * UM, 300 * UM + 0j):
        for aggressor in segments:
            limit = resistance_reach(aggressor, depth)
            assert span_of(index, aggressor, depth) == [s.index for s in segments if axial_gap(aggressor, s) <= limit]
            extension = reach(aggressor, depth, 0.5)
            low, high = aggressor.x0 - extension, aggressor.x1 + extension
            inside = {s.index for s in segments if min(s.x1, high) - max(s.x0, low) > TOUCH} | {aggressor.index}
            assert set(visibility(index, aggressor, low, high).nodes) == inside


def test_segment_index_refuses_overlapping_or_misnumbered_segments():
    segments = staggered()
    with pytest.raises(ValueError, match="numbered"):
        SegmentIndex(segments[1:])
    overlapping = segments[:2] + [replace(segments[2], x0=segments[1].x0 - 10 * UM, x1=segments[1].x0 - 5 * UM)]
    with pytest.raises(ValueError, match="overlap"):
        SegmentIndex(overlapping)


def test_window_solves_groups_smaller_than_the_case_and_assembles_sparse_matrices():
    case = committed_case("m4_long")
    model = window_model(case, load_stack("tt"), 20e9)
    assert sparse.issparse(model.reluctance) and sparse.issparse(model.resistance)
    # the reach of about 610 um takes 27 of the 40 segments of the 2 mm line into a group
    assert max(model.info["group_sizes"]) == 27
    assert model.info["largest_solve"] < model.info["filaments"]
    assert model.reluctance.nnz < len(model.segments) ** 2
