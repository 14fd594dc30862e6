import os
import re
import shutil

import pytest

from fern.tech import CORNERS, RES_SETTINGS, TechError, gds_layers, load_stack

KIT = "sky130A"
MAGIC = f"{KIT}/libs.tech/magic/{KIT}.tech"
LYP = f"{KIT}/libs.tech/klayout/tech/{KIT}.lyp"
LIBRARY = f"{KIT}/libs.tech/combined/sky130.lib.spice"
MODELS = f"{KIT}/libs.tech/combined/continuous/models_resistors.spice"
PARAMS = {setting: f"{KIT}/libs.tech/combined/continuous/parameters_res_{setting}.spice"
          for setting in RES_SETTINGS}
KIT_FILES = (MAGIC, LYP, LIBRARY, MODELS, *PARAMS.values())
UM = 1e-6


def pdk_root():
    return os.environ["PDK_ROOT"]


def magic_height(layer):
    with open(os.path.join(pdk_root(), MAGIC)) as handle:
        for line in handle:
            fields = line.split()
            if fields[:2] == ["height", layer]:
                return float(fields[2]), float(fields[3])
    raise AssertionError(f"no height line for {layer}")


@pytest.fixture
def fake_kit(tmp_path):
    for relative in KIT_FILES:
        target = tmp_path / relative
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(os.path.join(pdk_root(), relative), target)
    return tmp_path


def edit_line(root, relative, pattern, change):
    # returns the 1-based number of the first line matching pattern, after applying change to it
    path = root / relative
    lines = path.read_text().splitlines(keepends=True)
    for index, line in enumerate(lines):
        if re.search(pattern, line):
            lines[index] = change(line)
            path.write_text("".join(lines))
            return index + 1
    raise AssertionError(f"{pattern!r} not found in {relative}")


def expect_error(root, relative, line=None, **arguments):
    with pytest.raises(TechError) as caught:
        load_stack(pdk_root=str(root), **arguments)
    message = str(caught.value)
    assert os.path.join(str(root), relative) in message
    if line is not None:
        assert re.search(rf"\blines? {line}\b", message), message
    else:
        assert re.search(r"\blines? \d+", message), message
    return message


# kit values

def test_heights_match_magic_file():
    stack = load_stack()
    for metal, layer in (("met4", "allm4"), ("met5", "allm5")):
        bottom, thickness = magic_height(layer)
        assert stack.layers[metal].z_bottom == pytest.approx(bottom * UM, rel=1e-12)
        assert stack.layers[metal].thickness == pytest.approx(thickness * UM, rel=1e-12)
    assert stack.layers["met4"].z_bottom == pytest.approx(4.0211 * UM, rel=1e-12)
    assert stack.layers["met4"].thickness == pytest.approx(0.845 * UM, rel=1e-12)
    assert stack.layers["met5"].z_bottom == pytest.approx(5.3711 * UM, rel=1e-12)
    assert stack.layers["met5"].thickness == pytest.approx(1.26 * UM, rel=1e-12)
    bottoms = [stack.layers[f"met{index}"].z_bottom for index in range(1, 6)]
    assert bottoms == sorted(bottoms)


def test_nominal_resistors():
    stack = load_stack("tt")
    assert (stack.corner, stack.res_setting, stack.temp) == ("tt", "nom", 25.0)
    met4, met5 = stack.resistors["met4"], stack.resistors["met5"]
    assert met4.model == "sky130_fd_pr__res_generic_m4"
    assert met5.model == "sky130_fd_pr__res_generic_m5"
    assert met4.sheet_res == pytest.approx(0.046, rel=1e-12)
    assert met5.sheet_res == pytest.approx(0.0275, rel=1e-12)
    assert met4.width_bias == pytest.approx(-0.025 * UM, rel=1e-9)
    assert met5.width_bias == pytest.approx(-0.09 * UM, rel=1e-9)
    assert (met4.tc1, met4.tc2) == pytest.approx((3.424e-3, -7.739e-7), rel=1e-12)
    assert (met5.tc1, met5.tc2) == pytest.approx((3.5e-3, -7.5e-7), rel=1e-12)
    assert met4.t_ref == met5.t_ref == 30.0


def test_corner_defaults_and_overrides():
    for corner, (setting, temp) in CORNERS.items():
        stack = load_stack(corner)
        assert (stack.res_setting, stack.temp) == (setting, temp)
    stack = load_stack("ss", temp=25.0, res_setting="typ")
    assert (stack.corner, stack.res_setting, stack.temp) == ("ss", "nom", 25.0)
    assert stack.resistors == load_stack("tt").resistors


@pytest.mark.parametrize("layer, width", [("met4", 1 * UM), ("met5", 2 * UM)])
def test_resistor_settings_order(layer, width):
    stacks = {setting: load_stack("tt", res_setting=setting) for setting in RES_SETTINGS}
    sheet = {setting: stacks[setting].resistors[layer].sheet_res for setting in RES_SETTINGS}
    bias = {setting: stacks[setting].resistors[layer].width_bias for setting in RES_SETTINGS}
    r_dc = {setting: stacks[setting].r_dc(layer, width, 50 * UM) for setting in RES_SETTINGS}
    assert sheet["high"] > sheet["nom"] > sheet["low"]
    assert bias["high"] < bias["nom"] < bias["low"]
    assert r_dc["high"] > r_dc["nom"] > r_dc["low"]


def test_gds_layers():
    expected = {f"met{index}": ((67 + index, 20), (67 + index, 5)) for index in range(1, 6)}
    assert gds_layers() == expected
    stack = load_stack()
    for metal, (drawing, label) in expected.items():
        assert (stack.layers[metal].gds_drawing, stack.layers[metal].gds_label) == (drawing, label)


def test_sources_point_at_their_lines():
    stack = load_stack("ss")
    names = {source.what for source in stack.sources}
    for metal in ("met1", "met2", "met3", "met4", "met5"):
        assert {f"{metal} z_bottom", f"{metal} thickness", f"{metal} gds drawing", f"{metal} gds label"} <= names
    for metal in ("met4", "met5"):
        assert {f"{metal} {what}" for what in ("sheet resistance", "width bias", "tc1", "tc2", "t_ref")} <= names
    assert {"parameter corner_factor", "parameter mc_pr_switch", "parameter process_mc_factor"} <= names

    for source in stack.sources:
        assert not os.path.isabs(source.path)
        assert source.path.startswith(f"{KIT}/libs.tech/")
        with open(os.path.join(pdk_root(), source.path)) as handle:
            text = handle.read().splitlines()[source.line - 1]
        number = source.value.split()[0]
        if source.what.endswith(("z_bottom", "thickness")):
            assert number in text.split()
        elif "gds" in source.what:
            assert f"<source>{number}@" in text
        elif source.what.startswith("parameter "):
            assert source.what.split()[1] in text.lower()
        else:
            assert source.value.split("(", 1)[1].split(" = ")[0] in text

    paths = {source.path for source in stack.sources}
    assert PARAMS["high"] in paths and PARAMS["nom"] not in paths


# resistance

def test_resistance_hand_calculation():
    resistor = load_stack().resistors["met4"]
    hand = 0.046 * 50 / (1 - 0.025) * (1 + 3.424e-3 * (-5) + -7.739e-7 * 25)
    assert resistor.resistance(1 * UM, 50 * UM, 25.0) == pytest.approx(hand, rel=1e-9)
    assert load_stack().r_dc("met4", 1 * UM, 50 * UM) == pytest.approx(hand, rel=1e-9)


def test_resistance_limits():
    resistor = load_stack().resistors["met4"]
    assert resistor.resistance(0.026 * UM, 50 * UM, 25.0) > 0.0
    with pytest.raises(ValueError):
        resistor.resistance(0.025 * UM, 50 * UM, 25.0)
    with pytest.raises(ValueError):
        resistor.resistance(1 * UM, 0.0, 25.0)
    assert resistor.resistance(1 * UM, 50 * UM, 30.0) == pytest.approx(0.046 * 50 / 0.975, rel=1e-9)
    hot, cold = resistor.resistance(1 * UM, 50 * UM, 100.0), resistor.resistance(1 * UM, 50 * UM, -40.0)
    assert hot > cold


def test_resistivity():
    stack = load_stack()
    factor = 1 + 3.424e-3 * (-5) + -7.739e-7 * 25
    assert stack.resistivity("met4") == pytest.approx(0.046 * factor * 0.845 * UM, rel=1e-9)
    assert stack.resistivity("met5") < stack.resistivity("met4")


def test_unknown_layer():
    stack = load_stack()
    for layer in ("met3", "met9"):
        with pytest.raises(TechError, match=layer):
            stack.r_dc(layer, 1 * UM, 50 * UM)
        with pytest.raises(TechError, match=layer):
            stack.resistivity(layer)


# wrong arguments and missing files

def test_unknown_kit():
    with pytest.raises(TechError, match="nokit"):
        load_stack(kit="nokit")
    with pytest.raises(TechError, match="nokit"):
        gds_layers(kit="nokit")


def test_unknown_corner_and_setting():
    with pytest.raises(TechError, match="xx"):
        load_stack("xx")
    with pytest.raises(TechError, match="extreme"):
        load_stack("tt", res_setting="extreme")


def test_missing_pdk_root(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(TechError, match="PDK_ROOT"):
        load_stack()
    with pytest.raises(TechError, match=re.escape(str(tmp_path / "nowhere"))):
        load_stack(pdk_root=str(tmp_path / "nowhere"))
    with pytest.raises(TechError, match=re.escape(str(tmp_path / KIT / "libs.tech"))):
        load_stack(pdk_root=str(tmp_path))


def test_fake_kit_loads(fake_kit):
    assert load_stack(pdk_root=str(fake_kit)).resistors == load_stack().resistors


@pytest.mark.parametrize("relative", [LYP, MODELS, PARAMS["nom"], LIBRARY, MAGIC])
def test_missing_file(fake_kit, relative):
    (fake_kit / relative).unlink()
    with pytest.raises(TechError, match=re.escape(str(fake_kit / relative))):
        load_stack(pdk_root=str(fake_kit))


@pytest.mark.parametrize("relative", KIT_FILES[:5])
def test_empty_file(fake_kit, relative):
    (fake_kit / relative).write_text("")
    expect_error(fake_kit, relative, 1)


# garbled magic heights

def test_height_not_a_number(fake_kit):
    line = edit_line(fake_kit, MAGIC, r"^\s*height\s+allm4\s", lambda text: text.replace("4.0211", "4.02x1"))
    assert "4.02x1" in expect_error(fake_kit, MAGIC, line)


def test_height_missing_field(fake_kit):
    line = edit_line(fake_kit, MAGIC, r"^\s*height\s+allm5\s", lambda text: text.replace("1.26", ""))
    expect_error(fake_kit, MAGIC, line)


def test_height_zero_thickness(fake_kit):
    line = edit_line(fake_kit, MAGIC, r"^\s*height\s+allm4\s", lambda text: text.replace("0.845", "0.0"))
    assert "not positive" in expect_error(fake_kit, MAGIC, line)
    edit_line(fake_kit, MAGIC, r"^\s*height\s+allm4\s", lambda text: text.replace(" 0.0", " 0.001"))
    assert load_stack(pdk_root=str(fake_kit)).layers["met4"].thickness == pytest.approx(0.001 * UM)


def test_height_missing_metal(fake_kit):
    edit_line(fake_kit, MAGIC, r"^\s*height\s+allm3\s", lambda text: "")
    assert "allm3" in expect_error(fake_kit, MAGIC)


def test_height_conflict(fake_kit):
    edit_line(fake_kit, MAGIC, r"^\s*height\s+m4fill\s", lambda text: text.replace("m4fill", "allm4").replace("4.0211", "4.5"))
    line = edit_line(fake_kit, MAGIC, r"^\s*height\s+allm4\s+4\.5", lambda text: text)
    expect_error(fake_kit, MAGIC, line)


# garbled resistor parameters

def test_param_unknown_function(fake_kit):
    line = edit_line(fake_kit, PARAMS["nom"], r"sw_sky130_fd_pr__res_generic_m4_rs\s*=",
                     lambda text: text.replace("GAUSS(", "LOGNORM("))
    assert "lognorm" in expect_error(fake_kit, PARAMS["nom"], line)


def test_param_unknown_name(fake_kit):
    line = edit_line(fake_kit, PARAMS["high"], r"sw_sky130_fd_pr__res_generic_m5_rs\s*=",
                     lambda text: text.replace("corner_factor", "corner_fudge"))
    assert "corner_fudge" in expect_error(fake_kit, PARAMS["high"], line, corner="ss")


def test_param_bad_number(fake_kit):
    line = edit_line(fake_kit, MODELS, r"^\+\s*m5_dw\s*=", lambda text: text.replace("-0.09u", "-0.09q"))
    expect_error(fake_kit, MODELS, line)


def test_param_unbalanced(fake_kit):
    line = edit_line(fake_kit, PARAMS["low"], r"sw_m4_dw\s*=", lambda text: text.replace("}", ""))
    expect_error(fake_kit, PARAMS["low"], line, corner="ff")


def test_model_unhandled_parameter(fake_kit):
    line = edit_line(fake_kit, MODELS, r"^\.model sky130_fd_pr__res_generic_m4 ",
                     lambda text: text.replace(" tref = 30", " tref = 30 short = 1u"))
    assert "short" in expect_error(fake_kit, MODELS, line)


def test_model_missing(fake_kit):
    edit_line(fake_kit, MODELS, r"^\.model sky130_fd_pr__res_generic_m5 ", lambda text: "* " + text)
    assert "sky130_fd_pr__res_generic_m5" in expect_error(fake_kit, MODELS)


def test_library_monte_carlo(fake_kit):
    start = edit_line(fake_kit, LIBRARY, r"^\.lib tt\s*$", lambda text: text)
    lines = (fake_kit / LIBRARY).read_text().splitlines(keepends=True)
    line = next(number for number in range(start, len(lines) + 1)
                if lines[number - 1].startswith(".param MC_PR_SWITCH"))
    lines[line - 1] = ".param MC_PR_SWITCH=1\n"
    (fake_kit / LIBRARY).write_text("".join(lines))
    assert "Monte Carlo" in expect_error(fake_kit, LIBRARY, line)
    assert load_stack("ss", pdk_root=str(fake_kit)).res_setting == "high"


# garbled layer properties

def test_lyp_missing_label(fake_kit):
    edit_line(fake_kit, LYP, r"<name>met5\.label", lambda text: text.replace("met5.label", "met5.pin"))
    assert "met5.label" in expect_error(fake_kit, LYP)
    with pytest.raises(TechError, match="met5.label"):
        gds_layers(pdk_root=str(fake_kit))


def test_lyp_bad_source(fake_kit):
    line = edit_line(fake_kit, LYP, r"<source>71/20@1</source>", lambda text: text.replace("71/20@1", "71/2x@1"))
    expect_error(fake_kit, LYP, line)


def test_lyp_source_differs_from_name(fake_kit):
    line = edit_line(fake_kit, LYP, r"<source>72/5@1</source>", lambda text: text.replace("72/5@1", "72/6@1"))
    expect_error(fake_kit, LYP, line)


def test_lyp_not_xml(fake_kit):
    line = edit_line(fake_kit, LYP, r"<name>met4\.drawing", lambda text: text.replace("</name>", "</nam>"))
    expect_error(fake_kit, LYP, line)


def test_changed_file_is_read_again(fake_kit):
    load_stack(pdk_root=str(fake_kit))
    line = edit_line(fake_kit, MAGIC, r"^\s*height\s+allm4\s", lambda text: text.replace("4.0211", "4.02x11"))
    expect_error(fake_kit, MAGIC, line)
