import re
import time

import numpy as np
import pytest

from fern.mesh import MAX_PIECES, MAX_SEGMENT, MeshError, partition, segment_bounds, skin_depth

UM = 1e-6


@pytest.mark.parametrize("size", [0.3, 0.8, 0.845, 1.0, 1.26, 2.0, 10.0, 20.0])
@pytest.mark.parametrize("delta", [0.66, 0.70])
def test_partition_rules(size, delta):
    pieces = partition(size * UM, delta * UM)
    assert pieces.sum() == pytest.approx(size * UM, rel=1e-12)
    assert pieces[0] <= delta * UM / 2 + 1e-15
    assert pieces[-1] <= delta * UM / 2 + 1e-15
    assert pieces.max() <= 2 * delta * UM + 1e-15
    half = pieces[: (len(pieces) + 1) // 2]
    assert np.all(half[1:] <= 2 * half[:-1] + 1e-15)
    assert np.allclose(pieces, pieces[::-1])


def test_partition_of_a_wide_bus():
    pieces = partition(20 * UM, 0.66 * UM)
    assert len(pieces) == 18
    assert pieces[:3] == pytest.approx([0.33 * UM, 0.66 * UM, 1.32 * UM])


@pytest.mark.parametrize("size", [0.34, 0.5, 0.66])
def test_partition_between_half_and_whole_skin_depth(size):
    # the one range where the thin branch cuts more than one piece
    pieces = partition(size * UM, 0.66 * UM)
    assert len(pieces) == 2
    assert pieces.sum() == pytest.approx(size * UM, rel=1e-12)
    assert pieces == pytest.approx([size / 2 * UM] * 2, rel=1e-12)


def test_partition_piece_limit():
    # at a skin depth of 1 um, 395 um takes exactly the limit and 395.01 um one piece more
    assert MAX_PIECES == 200
    assert len(partition(395 * UM, 1 * UM)) == MAX_PIECES
    with pytest.raises(MeshError, match="395.01 um at skin depth 1 um needs more than 200 filaments across"):
        partition(395.01 * UM, 1 * UM)
    with pytest.raises(MeshError, match="needs more than 200"):
        partition(1.0, 1e-9)


@pytest.mark.parametrize("size, delta", [(0.0, 0.7), (-1.0, 0.7), (1.0, 0.0), (float("nan"), 0.7),
                                         (1.0, float("inf"))])
def test_partition_rejects_bad_sizes(size, delta):
    with pytest.raises(MeshError, match="partition needs a positive size"):
        partition(size * UM, delta * UM)


def test_segments_at_most_50_um_and_at_least_five():
    assert len(segment_bounds(0, 2000 * UM)) - 1 == 40
    assert len(segment_bounds(0, 100 * UM)) - 1 == 5
    assert len(segment_bounds(0, 501 * UM)) - 1 == 11
    assert np.diff(segment_bounds(0, 501 * UM)).max() <= MAX_SEGMENT


def test_copper_like_skin_depth_by_hand():
    # 1.7e-8 ohm m at 1 GHz: sqrt(rho / (pi f mu0)) = 2.075 um
    assert skin_depth(1.7e-8, 1e9) == pytest.approx(2.0751e-6, rel=1e-4)


def test_mesh_study_reports_its_own_time(tmp_path):
    from fern.meshcheck import main, study

    started = time.perf_counter()
    case, coarse, fine, results, seconds = study("m4_long", freqs=(1e9,))
    wall = time.perf_counter() - started
    assert case.name == "m4_long" and fine == 4 * coarse and len(results) == 1
    assert 0 < seconds <= wall

    started = time.perf_counter()
    assert main(["--case", "m4_long", "--out", str(tmp_path / "halving.md")]) == 0
    wall = time.perf_counter() - started
    text = (tmp_path / "halving.md").read_text()
    reported = float(re.search(r"Both meshes took (\d+\.\d) s", text).group(1))
    assert reported <= wall + 0.5


def test_mesh_study_of_a_shortened_case_keeps_the_cross_section(tmp_path):
    from fern.meshcheck import main, study

    whole = study("m4_sig3", freqs=(1e9,))[1]
    case, coarse, fine, _, _ = study("m4_sig3", freqs=(1e9,), length=250e-6)
    assert case.length == pytest.approx(250e-6)
    assert [line.x1 - line.x0 for line in case.lines] == [pytest.approx(250e-6)] * 3
    assert [line.width for line in case.lines] == [pytest.approx(1e-6)] * 3
    # half the length, so half the segments of the same cross-section
    assert coarse == whole // 2 and fine == 4 * coarse

    assert main(["--case", "m4_long", "--case", "m4_sig3:250", "--out", str(tmp_path / "halving.md")]) == 0
    text = (tmp_path / "halving.md").read_text()
    assert "`python -m fern.meshcheck --case m4_long --case m4_sig3:250`" in text
    assert "## m4_long" in text and "over its full length of 2000 um" in text
    assert "## m4_sig3" in text and "over 250 um of its length" in text


@pytest.mark.parametrize("text", ["m4_sig3:0", "m4_sig3:-5", "m4_sig3:abc", "m4_sig3:nan"])
def test_mesh_study_refuses_a_bad_length(text):
    from fern.meshcheck import main

    with pytest.raises(SystemExit) as stopped:
        main(["--case", text, "--out", "/dev/null"])
    assert stopped.value.code == 2
