from dataclasses import replace

import numpy as np
import pytest

from fern.geometry import load_cases
from fern.image import image_depth
from fern.inductance import bar_self, filament_mutual
from fern.peec import PassivityError, check_positive, full_model
from fern.tech import load_stack

UM = 1e-6


@pytest.fixture(scope="module")
def stack():
    return load_stack("tt")


@pytest.fixture(scope="module")
def cases():
    return load_cases()


def test_low_frequency_resistance_is_the_segment_r_dc(stack, cases):
    case = replace(cases["m4_sig3"], sigma_si=1e-6)
    model = full_model(case, stack, [1e6], f_max=20e9)[0]
    segment = model.segments[0]
    # by hand: 0.046 ohm/sq * 50 um / (1 - 0.025) um * (1 + 3.424e-3 * -5 - 7.739e-7 * 25) = 2.31854 ohm
    assert segment.length == pytest.approx(50 * UM)
    assert model.resistance[0, 0] == pytest.approx(2.31854, rel=1e-4)
    assert stack.r_dc("met4", 1 * UM, 50 * UM) == pytest.approx(2.31854, rel=1e-5)
    off = model.resistance - np.diag(np.diag(model.resistance))
    assert np.abs(off).max() < 1e-6 * model.resistance[0, 0]


def test_loop_inductance_of_a_line_over_a_perfect_plane(stack, cases):
    # a poor substrate puts the image at twice h_si; at 1 MHz current is uniform, so the
    # series inductance of the whole line is its bar self term minus the mutual with its image
    case = replace(cases["m4_long"], sigma_si=1e-9)
    model = full_model(case, stack, [1e6], f_max=20e9)[0]
    series = model.inductance.sum()
    line = case.lines[0]
    layer = stack.layers["met4"]
    centre = layer.z_bottom + layer.thickness / 2
    depth = image_depth(1e6, 1e-9, case.h_si).real
    expected = (float(bar_self(line.x1 - line.x0, line.width, layer.thickness))
                - filament_mutual(line.x0, line.x1, line.x0, line.x1, 2 * centre + depth))
    assert depth == pytest.approx(600 * UM, rel=1e-6)
    assert series == pytest.approx(expected, rel=0.01)


def test_eddy_currents_lower_l_and_raise_r(stack, cases):
    case = cases["m4_sig3"]
    low, high = full_model(case, stack, [1e9, 20e9])
    assert np.trace(high.inductance) < np.trace(low.inductance)
    assert np.trace(high.resistance) > np.trace(low.resistance)
    for model in (low, high):
        assert np.allclose(model.resistance, model.resistance.T)
        assert np.allclose(model.inductance, model.inductance.T)
        assert model.info["filaments"] == 270
        assert np.linalg.eigvalsh(model.resistance).min() > 0


def test_positive_definite_check_names_case_and_eigenvalue():
    with pytest.raises(PassivityError, match=r"m9: R at 1e\+10 Hz .*-1"):
        check_positive(np.array([[1.0, 0.0], [0.0, -1.0]]), "R", "m9", 1e10)
    assert check_positive(np.array([[2.0, 1.0], [1.0, 2.0]]), "R", "m9", 1e10) == pytest.approx(1.0)
