from pathlib import Path

import pytest

from fern.ngspice import sets_klu

DECKS = Path(__file__).parent.parent / "decks"
TEMPLATES = sorted(path for path in DECKS.iterdir() if path.is_file())


def test_there_are_templates():
    assert TEMPLATES


@pytest.mark.parametrize("template", TEMPLATES, ids=lambda path: path.name)
def test_every_template_sets_klu(template):
    assert sets_klu(template.read_text()), f"{template.name} does not set .options klu"


@pytest.mark.parametrize("text, expected", [
    ("title\n.options klu\n.end\n", True),
    ("title\n.OPTIONS reltol=1e-4 KLU\n.end\n", True),
    ("title\n.option klu\n.end\n", True),
    ("title\n.end\n", False),
    ("", False),
    ("title\n* .options klu\n.end\n", False),
    ("title\n.options reltol=1e-4\n.end\n", False),
    ("title\n.options kluge=1\n.end\n", False),
    ("title\n.control\n.options klu\n.endc\n.end\n", False),
    ("title\n.options ; klu\n.end\n", False),
])
def test_klu_is_read_from_the_netlist_cards(text, expected):
    assert sets_klu(text) is expected
