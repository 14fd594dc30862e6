import pytest

from fern.paths.gpio import (ESD_CARD, SUBSTITUTES, NETLIST, gpio_netlist, input_deck, kit_path)
from fern.tech import TechError


@pytest.mark.parametrize("name", list(SUBSTITUTES))
def test_the_esd_card_is_replaced_once(tmp_path, name):
    path = gpio_netlist(tmp_path, name)
    text = path.read_text()
    original = open(kit_path(NETLIST)).read()
    assert ESD_CARD not in text and text.count(f"* FERN substitute {name}:") == 1
    assert text.count(SUBSTITUTES[name].card) == 1
    assert len(text) - len(original) == len(SUBSTITUTES[name].card) - len(ESD_CARD) + len(
        f"* FERN substitute {name}: {SUBSTITUTES[name].text}\n")


def test_the_substitute_keeps_the_drawn_width():
    card = SUBSTITUTES["wmin"].card
    fields = dict(field.split("=") for field in card.split() if "=" in field)
    assert float(fields["m"]) * float(fields["w"]) == pytest.approx(5.4, rel=1e-8, abs=0)
    assert float(fields["w"]) >= 17.495


def test_unknown_substitute_and_a_kit_without_the_card(tmp_path):
    with pytest.raises(ValueError, match="ESD substitute 'nokit' is not known"):
        gpio_netlist(tmp_path, "nokit")
    spice = tmp_path / "kit" / "sky130A" / "libs.ref" / "sky130_fd_io" / "spice"
    spice.mkdir(parents=True)
    (tmp_path / "kit" / "sky130A" / "libs.tech").mkdir()
    (spice / "sky130_fd_io.spice").write_text("* a netlist whose ESD card was changed\n")
    with pytest.raises(TechError, match="appears 0 times, once was expected"):
        gpio_netlist(tmp_path / "run", pdk_root=str(tmp_path / "kit"))


def test_input_deck_drives_pad_to_vddio():
    deck = input_deck("net.spice", "/kit/sky130.lib.spice", vdd=1.8, vddio=3.3)
    assert ".options klu reltol=1e-4" in deck and ".lib \"/kit/sky130.lib.spice\" tt" in deck
    assert "vpad pad 0 pwl(0 0 2e-09 0 3e-09 3.3 1.2e-08 3.3 1.3e-08 0)" in deck
    assert "vdm0 dm0 0 1.8" in deck and "voen oe_n 0 1.8" in deck and "vinpdis inp_dis 0 0" in deck
