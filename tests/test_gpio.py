from pathlib import Path

import pytest

from fern.parasitics.spef import GPIO
from fern.paths.cells import subckt_tree
from fern.paths.gpio import (ESD_MODEL, ESD_WMIN, NETLIST, SUBSTITUTES, gpio_netlist, input_deck, kit_path,
                             substitute_esd)
from fern.tech import TechError

BEFORE = ".subckt local in gate vgnd nbody\nr1 in gate 10\n"
AFTER = "r2 gate vgnd 10\n.ends\n"
CONTINUED = f"XI1 IN GATE VGND NBODY {ESD_MODEL} m=1 w=5.4 l=0.6 mult=1\n+ sa=0.0 sb=0.0 sd=0.0 area=0.048\n"
ONE_LINE = f"XI1 IN GATE VGND NBODY {ESD_MODEL} m=1 w=5.4 l=0.6 mult=1 sa=0.0 sb=0.0\n"


def fields(card):
    return dict(word.split("=") for word in card.split() if "=" in word)


def replaced_card(text):
    """The one card that follows the substitute's comment line."""
    lines = text.splitlines(keepends=True)
    marks = [index for index, line in enumerate(lines) if line.startswith("* FERN substitute ")]
    assert len(marks) == 1
    return lines[marks[0]], lines[marks[0] + 1]


# substitute cards

@pytest.mark.parametrize("card", [CONTINUED, ONE_LINE])
def test_narrow_card_is_replaced_on_one_or_two_lines(card):
    text = substitute_esd(BEFORE + card + AFTER, "wmin", "net.spice")
    note, new = replaced_card(text)
    assert text == BEFORE + note + new + AFTER
    assert note == f"* FERN substitute wmin: {SUBSTITUTES['wmin'].text}\n"
    assert new.split()[:6] == ["XI1", "IN", "GATE", "VGND", "NBODY", ESD_MODEL]
    values = fields(new)
    assert float(values["m"]) * float(values["w"]) == pytest.approx(5.4, rel=1e-8, abs=0)
    assert float(values["w"]) == ESD_WMIN and values["l"] == "0.6"


def test_nfet_substitute_keeps_the_drawn_device():
    text = substitute_esd(BEFORE + CONTINUED + AFTER, "nfet", "net.spice")
    _, new = replaced_card(text)
    assert new.split()[5] == "sky130_fd_pr__nfet_g5v0d10v5"
    assert (fields(new)["m"], fields(new)["w"]) == ("1", "5.4")


def test_card_keeps_the_drawn_multiplier():
    card = SUBSTITUTES["wmin"].card("XI2", ["a", "b", "c", "d"], {"w": "5.4", "l": "0.6", "m": "2"})
    assert card.startswith("XI2 a b c d ")
    values = fields(card)
    assert float(values["m"]) * float(values["w"]) == pytest.approx(10.8, rel=1e-8, abs=0)


def test_only_a_card_below_the_bin_is_replaced():
    at_bin = ONE_LINE.replace("XI1", "XI2").replace("w=5.4", f"w={ESD_WMIN:g}")
    below = ONE_LINE.replace("w=5.4", "w=17.49")
    text = substitute_esd(BEFORE + at_bin + below + AFTER, "wmin", "net.spice")
    assert at_bin in text and below not in text
    assert replaced_card(text)[1].startswith("XI1 IN GATE VGND NBODY")


@pytest.mark.parametrize("body, message", [
    ("", "appears 0 times, once was expected"),
    (ONE_LINE + CONTINUED.replace("XI1", "XI2"), "appears 2 times, once was expected"),
    (ONE_LINE.replace("w=5.4 ", ""), "card XI1 has no readable w and l"),
    (ONE_LINE.replace("l=0.6 ", "l=short "), "card XI1 has no readable w and l"),
])
def test_garbled_netlists_fail(body, message):
    with pytest.raises(TechError, match=f"net.spice: .*{message}"):
        substitute_esd(BEFORE + body + AFTER, "wmin", "net.spice")


def test_unknown_substitute_fails(tmp_path):
    with pytest.raises(ValueError, match="ESD substitute 'nokit' is not known, the substitutes are wmin, nfet"):
        substitute_esd(BEFORE + ONE_LINE + AFTER, "nokit", "net.spice")
    with pytest.raises(ValueError, match="ESD substitute 'nokit' is not known"):
        gpio_netlist(tmp_path, "nokit")


# the kit's netlist

def test_the_kit_file_has_a_second_narrow_card_outside_the_gpiov2():
    path = kit_path(NETLIST)
    with pytest.raises(TechError, match="appears 2 times"):
        substitute_esd(Path(path).read_text(), "wmin", path)


@pytest.mark.parametrize("name", list(SUBSTITUTES))
def test_the_gpiov2_card_is_replaced_once(tmp_path, name):
    path = gpio_netlist(tmp_path, name)
    assert path == tmp_path / f"sky130_fd_io_{name}.spice"
    text = path.read_text()
    tree = subckt_tree(Path(kit_path(NETLIST)).read_text(), GPIO, kit_path(NETLIST))
    note, new = replaced_card(text)
    assert note == f"* FERN substitute {name}: {SUBSTITUTES[name].text}\n"
    assert new.split()[:5] == ["XI1", "IN", "GATE", "VGND", "NBODY"]

    # the drawn card and its continuation line give way to the two new lines
    drawn = f"XI1 IN GATE VGND NBODY {ESD_MODEL} m=1 w=5.4 l=0.6 mult=1\n"
    assert tree.count(drawn) == 1 and drawn not in text
    start = tree.index(drawn)
    after = tree.index("\n", start + len(drawn)) + 1
    assert text == tree[:start] + note + new + tree[after:]


def test_a_kit_without_the_card(tmp_path):
    spice = tmp_path / "kit" / "sky130A" / "libs.ref" / "sky130_fd_io" / "spice"
    spice.mkdir(parents=True)
    (tmp_path / "kit" / "sky130A" / "libs.tech").mkdir()
    (spice / "sky130_fd_io.spice").write_text(f".subckt {GPIO} PAD IN\n.ends\n")
    with pytest.raises(TechError, match="appears 0 times, once was expected"):
        gpio_netlist(tmp_path / "run", pdk_root=str(tmp_path / "kit"))


def test_input_deck_drives_pad_to_vddio():
    deck = input_deck("net.spice", "/kit/sky130.lib.spice", vdd=1.8, vddio=3.3)
    assert ".options klu reltol=1e-4" in deck and ".lib \"/kit/sky130.lib.spice\" tt" in deck
    assert "vpad pad 0 pwl(0 0 2e-09 0 3e-09 3.3 1.2e-08 3.3 1.3e-08 0)" in deck
    assert "vdm0 dm0 0 1.8" in deck and "voen oe_n 0 1.8" in deck and "vinpdis inp_dis 0 0" in deck
