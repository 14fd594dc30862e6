import re
from pathlib import Path

import pytest

from fern.geometry import load_cases
from fern.paths.cellpath import PathRun, corner_values, timeline
from fern.paths.pathreport import corner_sentence
from fern.paths.waveform import Figure
from fern.provenance import project_file
from fern.report import path_section, stack_section
from fern.tech import load_stack

UM = 1e-6


def table_rows(lines):
    rows = {}
    for line in lines:
        if line.startswith("| ") and line.endswith(" |"):
            cells = [cell.strip() for cell in line[2:-2].split(" | ")]
            rows[cells[0]] = cells[1:]
    return rows


@pytest.mark.parametrize("layer", ["met4", "met5"])
def test_stack_table_gives_the_width_bias_in_um(layer):
    stack = load_stack("tt")
    used = table_rows(stack_section(stack))[f"{layer} width bias"][0]
    shown = re.match(r"(\S+) um \(dw = ", used)
    assert shown, used
    assert float(shown.group(1)) == pytest.approx(stack.resistor(layer).width_bias / UM, rel=1e-6)


# cell paths

def committed(name):
    return load_cases(project_file("tests/cases/cases.toml"))[name]


def made_up_path(corner):
    run = PathRun("m4_long", "sig0", "in_clk", corner, "made_up_cells", f_sig=2e9)
    for form in ("rc", "window"):
        run.figures[form] = {edge: {name: Figure(name, 50e-12, "made up", (0.5,), (0.0, 1.8), "far",
                                                 Path("/made_up/path.raw"), edge)
                                    for name in ("load_delay", "net_delay", "load_slew", "total_delay")}
                             for edge in ("rise", "fall")}
    return run


def test_cell_paths_give_the_corner():
    stack = load_stack("ss")
    lines = path_section(committed("m4_long"), stack, [made_up_path("ss")], {})
    assert corner_sentence(stack, corner_values("ss")) in lines
    assert "| sig0 | in_clk | rise | 2 | net delay | 50.000 |" in "\n".join(lines)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_cell_paths_give_the_timeline_of_their_corner(corner):
    given, taken = (timeline(kind, corner_values(corner)) for kind in ("in_clk", "out_pad"))
    text = " ".join(path_section(committed("m4_long"), load_stack(corner), [made_up_path(corner)], {}))
    assert f"ramp to vddio at 0.2 ns and back at {given.fall_start * 1e9:g} ns" in text
    assert f"ramp to vdd at 0.2 ns and back at {taken.fall_start * 1e9:g} ns" in text


def test_cell_paths_of_another_corner_fail():
    with pytest.raises(ValueError, match="cell paths of corner tt given for a report of corner ss"):
        path_section(committed("m4_long"), load_stack("ss"), [made_up_path("tt")], {})


@pytest.mark.parametrize("kinds_asked", [None, ()])
def test_a_run_without_path_kinds_says_so(kinds_asked):
    lines = path_section(committed("m4_long"), load_stack("tt"), [], {}, kinds_asked)
    assert lines[2] == ("No path kind was asked for in this run (`--paths none`), so no cell path runs through the "
                        "signal line sig0.")
    lines = path_section(committed("m4_sig3"), load_stack("tt"), [], {}, kinds_asked)
    assert lines[2].endswith("through the signal lines sig0, sig1, sig2.")


@pytest.mark.parametrize("kinds_asked", [None, (), ("in_clk",)])
def test_a_case_without_a_signal_line_says_so(kinds_asked):
    lines = path_section(committed("m5_bus_pair"), load_stack("tt"), [], {}, kinds_asked)
    assert lines[2] == "The case has no signal line, so no cell path runs through it."


def test_asked_path_kinds_without_results_fail():
    with pytest.raises(ValueError, match="case m4_long: path kinds in_clk, out_pad were asked for, but no path"):
        path_section(committed("m4_long"), load_stack("tt"), [], {}, ("in_clk", "out_pad"))
