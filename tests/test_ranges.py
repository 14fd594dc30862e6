import pytest

from fern.geometry import Case, Line, Port
from fern.ranges import (CHECKED, H_SI_HIGHEST, H_SI_LOWEST, SIGMA_SI_CEILING, case_values, describe,
                         h_si_allowed, outside_checked, sigma_si_allowed)

UM = 1e-6
SPANS = {span.quantity: span for span in CHECKED}


def bundle(widths=(1.0, 1.0), gap=1.0, sigma_si=1e4, h_si=300.0):
    lines, bottom = [], 0.0
    for number, width in enumerate(widths):
        lines.append(Line(f"sig{number}", "signal", "met4", width * UM, 0.0, 500 * UM, (bottom + width / 2) * UM))
        bottom += width + gap
    return Case("probe", "met4", tuple(lines), 500 * UM, sigma_si, h_si * UM, "test",
                (Port("sig0_gnd", "sig0", "0"),))


def test_the_checked_ranges_are_those_of_the_studies():
    assert [(span.quantity, span.text()) for span in CHECKED] == [
        ("sigma_si", "1 to 100000 S/m"), ("h_si", "100 to 700 um"), ("frequency", "0.1 to 50 GHz"),
        ("bundle width", "up to 150 um"), ("line width", "up to 25 um")]


@pytest.mark.parametrize("quantity", list(SPANS))
def test_each_bound_just_inside_and_just_outside(quantity):
    span = SPANS[quantity]
    assert span.contains(span.high) and not span.contains(span.high * 1.001)
    if span.low > 0:
        assert span.contains(span.low) and not span.contains(span.low * 0.999)
    else:
        assert span.contains(0.0)


def test_values_of_a_case_run():
    case = bundle(widths=(2.0, 0.5, 3.0), gap=1.5)
    values = dict(case_values(case, [1e9, 20e9]))
    assert values["bundle width"] == pytest.approx(8.5 * UM)
    assert values["line width"] == pytest.approx(3 * UM)
    assert [value for quantity, value in case_values(case, [5e9, 1e9, 20e9]) if quantity == "frequency"] == [1e9, 20e9]


def test_a_case_inside_every_range_is_not_marked():
    assert outside_checked(bundle(), [1e9, 20e9]) == []


@pytest.mark.parametrize("case, freqs, quantity, value", [
    (bundle(sigma_si=0.999), [1e9], "sigma_si", 0.999),
    (bundle(sigma_si=1.001e5), [1e9], "sigma_si", 1.001e5),
    (bundle(h_si=99.9), [1e9], "h_si", 99.9),
    (bundle(h_si=700.7), [1e9], "h_si", 700.7),
    (bundle(), [0.0999e9, 1e9], "frequency", 0.0999),
    (bundle(), [1e9, 50.05e9], "frequency", 50.05),
    (bundle(widths=(25.025,)), [1e9], "line width", 25.025),
    (bundle(widths=(10.0, 10.0), gap=130.15), [1e9], "bundle width", 150.15),
])
def test_a_value_just_outside_is_marked_once(case, freqs, quantity, value):
    found = outside_checked(case, freqs)
    assert [(entry["quantity"], entry["value"]) for entry in found] == [(quantity, pytest.approx(value))]
    assert f"{quantity} {value:g} " in describe(found[0]) and "lies outside the checked range" in describe(found[0])


def test_values_just_inside_are_not_marked():
    for case in (bundle(sigma_si=1.0), bundle(sigma_si=1e5), bundle(h_si=100.0), bundle(h_si=700.0),
                 bundle(widths=(25.0,)), bundle(widths=(10.0, 10.0), gap=130.0)):
        assert outside_checked(case, [0.1e9, 50e9]) == []


def test_several_values_outside_in_the_order_of_the_table():
    found = outside_checked(bundle(sigma_si=1e6, h_si=50.0, widths=(30.0,)), [1e9, 60e9])
    assert [entry["quantity"] for entry in found] == ["sigma_si", "h_si", "frequency", "line width"]


def test_substrates_that_no_die_has():
    assert sigma_si_allowed(SIGMA_SI_CEILING * 0.9999) and not sigma_si_allowed(SIGMA_SI_CEILING)
    assert not sigma_si_allowed(0.0) and sigma_si_allowed(1e-9)
    assert h_si_allowed(H_SI_LOWEST) and not h_si_allowed(H_SI_LOWEST * 0.999)
    assert h_si_allowed(H_SI_HIGHEST) and not h_si_allowed(H_SI_HIGHEST * 1.001)
