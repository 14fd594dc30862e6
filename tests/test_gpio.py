import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from fern.parasitics.spef import GPIO
from fern.paths import gpio
from fern.paths.cellpath import Corner, corner_values
from fern.paths.cells import subckt_tree
from fern.paths.gpio import (ESD_MODEL, ESD_WMIN, NETLIST, SUBSTITUTES, gpio_netlist, input_deck, kit_path,
                             substitute_esd)
from fern.provenance import project_file
from fern.tech import TechError

REPORT = project_file("reports/esd_substitute.md")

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


# the ESD study's own deck

def sources(deck):
    """Node and value of every DC voltage source to ground."""
    values = {}
    for line in deck.splitlines():
        words = line.split()
        if len(words) == 4 and words[0].lower().startswith("v") and words[2] == "0":
            values[words[1]] = float(words[3])
    return values


def pad_levels(deck):
    card = next(line for line in deck.splitlines() if line.lower().startswith("vpad "))
    numbers = [float(value) for value in re.fullmatch(r"vpad pad 0 pwl\((.*)\)", card).group(1).split()]
    return numbers[0::2], numbers[1::2]


def stated(text, pattern):
    found = re.search(pattern, text)
    assert found, f"the ESD substitute report has no {pattern!r}"
    return found.group(1)


@pytest.fixture
def study(tmp_path, monkeypatch):
    """The ESD study as its command runs it, with the pool run in this process
    and ngspice and the delay measurement replaced by recorders."""
    import concurrent.futures

    import fern.paths.waveform

    decks, delays = {}, []

    class InProcess:
        def __init__(self, max_workers):
            pass

        def __enter__(self):
            return self

        def __exit__(self, *exception):
            return False

        def map(self, function, *arguments):
            return [function(*values) for values in zip(*arguments)]

    def run(deck, folder, name, timeout):
        decks[Path(folder).name] = deck
        return Path(folder) / f"{name}.raw"

    def delay(raw, source, far, edge, low, high, far_swing=None, **span):
        delays.append((Path(raw).parent.name, source, far, edge, (low, high), far_swing))
        return SimpleNamespace(value=1e-9, describe=lambda: f"{edge} delay")

    monkeypatch.setattr(concurrent.futures, "ProcessPoolExecutor", InProcess)
    monkeypatch.setattr(gpio.ngspice, "run", run)
    monkeypatch.setattr(fern.paths.waveform, "delay", delay)
    gpio.report_esd(tmp_path / "esd.md", tmp_path / "runs")
    return decks, delays


def test_the_esd_study_deck_drives_what_its_report_states(study):
    decks, delays = study
    report = REPORT.read_text()
    corner = stated(report, r"commit \w+, (\w+), ")
    temp = float(stated(report, r", (\S+) C, vdd "))
    vdd = float(stated(report, r"vdd (\S+) V, vddio "))
    vddio = float(stated(report, r"vddio (\S+) V, the combined library"))
    swing = float(stated(report, r"PAD ramps 0 to (\S+) V in "))
    ramp = float(stated(report, r"V in (\S+) ns and back"))
    assert stated(report, r"the combined library's (\w+) section") == corner
    assert swing == vddio

    # the report's conditions are the limits file's corner
    assert corner_values(corner) == Corner(corner, vdd, vddio, temp)

    assert sorted(decks) == sorted(SUBSTITUTES)
    for name, deck in decks.items():
        assert re.search(rf'^\.lib "[^"]+" {corner}$', deck, re.M), name
        assert re.search(r"^\.temp (\S+)$", deck, re.M).group(1) == f"{temp:g}"
        supplies = sources(deck)
        assert {node: supplies[node] for node in ("vccd", "vcchib")} == {"vccd": vdd, "vcchib": vdd}
        assert {node: supplies[node] for node in ("vddio", "vddio_q", "vdda", "vswitch")} == {
            "vddio": vddio, "vddio_q": vddio, "vdda": vddio, "vswitch": vddio}
        times, levels = pad_levels(deck)
        assert (min(levels), max(levels)) == (0.0, swing)
        assert times[2] - times[1] == pytest.approx(ramp * 1e-9, rel=1e-9, abs=0)
        assert times[4] - times[3] == pytest.approx(ramp * 1e-9, rel=1e-9, abs=0)

    # the 50 % points the report names lie on these swings
    source_mid = float(stated(report, r"PAD's 50 % point \((\S+) V\)"))
    far_mid = float(stated(report, r"to IN's \((\S+) V\)"))
    assert sorted((folder, edge) for folder, _, _, edge, _, _ in delays) == sorted(
        (name, edge) for name in SUBSTITUTES for edge in ("rise", "fall"))
    for _, source, far, _, source_swing, far_swing in delays:
        assert (source, far) == ("pad", "in")
        assert source_swing == (0.0, swing) and far_swing == (0.0, vdd)
        assert sum(source_swing) / 2 == pytest.approx(source_mid) and sum(far_swing) / 2 == pytest.approx(far_mid)

