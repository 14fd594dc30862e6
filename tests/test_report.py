import re

import pytest

from fern.report import stack_section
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
