import math
import re

import pytest

from fern.timing.liberty import Arc, LibertyError, Table, find_arc, read_library
from fern.timing.sta import corner_liberty

GPIO = "sky130_fd_io__top_gpiov2"
HD_CELLS = ("sky130_fd_sc_hd__clkbuf_8", "sky130_fd_sc_hd__inv_4", "sky130_fd_sc_hd__buf_16",
            "sky130_fd_sc_hd__dfxtp_1")

INPUT_MODE = {"DM[2]": 0, "DM[1]": 0, "DM[0]": 1, "INP_DIS": 0, "OE_N": 1, "OUT": 0, "ENABLE_H": 1,
              "ENABLE_INP_H": 1, "HLD_H_N": 1, "ENABLE_VDDIO": 1, "IB_MODE_SEL": 0, "VTRIP_SEL": 0, "SLOW": 0,
              "HLD_OVR": 0, "ANALOG_EN": 0, "ANALOG_SEL": 0, "ANALOG_POL": 0, "ENABLE_VDDA_H": 0,
              "ENABLE_VSWITCH_H": 0}
OUTPUT_MODE = {**INPUT_MODE, "DM[2]": 1, "DM[1]": 1, "DM[0]": 0, "INP_DIS": 1, "OE_N": 0}

# corners all differ and the surface is not bilinear, so a swapped axis or
# a wrong interval changes the result
SLEWS = (1.0, 2.0, 4.0)
LOADS = (10.0, 20.0, 50.0)
VALUES = ((1.0, 3.0, 8.0), (2.0, 5.0, 11.0), (4.0, 9.0, 20.0))

HEADER = """/* small library */
library ("small") {
    delay_model : table_lookup;
    time_unit : "1ns";
    capacitive_load_unit(1, "{cap}");
    nom_voltage : 1.8;
    nom_temperature : 25;
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 30;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 70;
    {extra}
    lu_table_template ("delay_3x3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    lu_table_template (load_first) {
        variable_1 : total_output_net_capacitance;
        variable_2 : input_net_transition;
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
"""

TABLE = """cell_rise ("delay_3x3") {{
                    index_1("0.1, 0.2, 0.4");
                    index_2("{loads}");
                    values("1, 3, 8", \\
                        "2, 5, 11", \\
                        "4, 9, 20");
                }}"""


def cell(pin_y="", name="buf_small", extra_pins=""):
    return f"""    cell ("{name}") {{
        area : 1.0;
        pin (A) {{
            direction : input;
            capacitance : 0.002;
            rise_capacitance : 0.0021;
            fall_capacitance : 0.0019;
        }}
        {extra_pins}
        pin ("Y") {{
            direction : "output";
            {pin_y}
        }}
    }}
"""


def timing(body, related="A", when=None, kind="combinational"):
    lines = [f'related_pin : "{related}";', f'timing_sense : "positive_unate";']
    if kind:
        lines.append(f'timing_type : "{kind}";')
    if when is not None:
        lines.append(f'when : "{when}";')
    return "timing () {\n" + "\n".join(lines) + "\n" + body + "\n}\n"


def write(tmp_path, cells, cap="pf", extra="", name="small.lib", header=HEADER):
    text = header.replace("{cap}", cap).replace("{extra}", extra) + "".join(cells) + "}\n"
    path = tmp_path / name
    path.write_text(text)
    return path


def one_table(loads="0.01, 0.02, 0.05", table=None):
    return timing(table if table is not None else TABLE.format(loads=loads))


# lookup

@pytest.fixture
def table():
    return Table("cell_rise", SLEWS, LOADS, VALUES)


@pytest.mark.parametrize("slew, load, expected", [
    (2.0, 20.0, 5.0),
    (1.0, 10.0, 1.0),
    (1.5, 15.0, (1 + 3 + 2 + 5) / 4),
    # last interval of both axes: t = 1/2, u = 1/3, so 5 + 6/3 = 7 and 9 + 11/3 = 38/3, mean 59/6
    (3.0, 30.0, 59 / 6),
    (4.0, 50.0, 20.0),
    (3.0, 50.0, (11 + 20) / 2),
    (4.0, 35.0, (9 + 20) / 2),
])
def test_lookup_against_hand_values(table, slew, load, expected):
    assert table.lookup(slew, load) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("slew, load", [
    (math.nextafter(1.0, -math.inf), 15.0),
    (math.nextafter(4.0, math.inf), 15.0),
    (1.5, math.nextafter(10.0, -math.inf)),
    (1.5, math.nextafter(50.0, math.inf)),
    (math.nan, 15.0),
    (1.5, math.nan),
])
def test_lookup_refuses_a_point_just_outside(table, slew, load):
    with pytest.raises(LibertyError, match="outside the table"):
        table.lookup(slew, load)


@pytest.mark.parametrize("slews, loads, values, message", [
    ((1.0, 1.0, 4.0), LOADS, VALUES, "increase strictly"),
    (SLEWS, (10.0, 50.0, 20.0), VALUES, "increase strictly"),
    (SLEWS, LOADS, VALUES[:2], "one row per slew"),
    (SLEWS, LOADS, (VALUES[0], (2.0, 5.0), VALUES[2]), "one per load"),
    (SLEWS, LOADS, (VALUES[0], (2.0, math.inf, 11.0), VALUES[2]), "finite"),
    ((1.0,), LOADS, (VALUES[0],), "at least 2"),
])
def test_table_refuses_a_bad_grid(slews, loads, values, message):
    with pytest.raises(LibertyError, match=message):
        Table("cell_rise", slews, loads, values)


def test_scalar_table_is_refused_by_lookup():
    scalar = Table("fall_transition", (), (), ((0.0,),))
    with pytest.raises(LibertyError, match="scalar"):
        scalar.lookup(1e-10, 1e-14)


# tables read from a file

@pytest.mark.parametrize("cap, loads", [("pf", "0.01, 0.02, 0.05"), ("ff", "10, 20, 50")])
def test_read_table_in_seconds_and_farads(tmp_path, cap, loads):
    path = write(tmp_path, [cell(one_table(loads))], cap=cap)
    library = read_library(path, ["buf_small"])
    arc = find_arc(library, "buf_small", "Y", "A")
    rise = arc.tables["cell_rise"]
    assert rise.slews == pytest.approx((1e-10, 2e-10, 4e-10))
    assert rise.loads == pytest.approx((1e-14, 2e-14, 5e-14))
    assert rise.lookup(3e-10, 3e-14) == pytest.approx(59 / 6 * 1e-9, rel=1e-12)
    pin = library.cells["buf_small"]["A"]
    assert (pin.capacitance, pin.rise_capacitance, pin.fall_capacitance) == \
        pytest.approx((2e-15, 2.1e-15, 1.9e-15) if cap == "pf" else (2e-18, 2.1e-18, 1.9e-18))


def test_load_first_template_is_transposed(tmp_path):
    body = """cell_rise (load_first) {
        index_1("0.01, 0.02, 0.05");
        index_2("0.1, 0.2, 0.4");
        values("1, 2, 4", "3, 5, 9", "8, 11, 20");
    }"""
    library = read_library(write(tmp_path, [cell(one_table(table=body))]), "buf_small")
    rise = find_arc(library, "buf_small", "Y", "A").tables["cell_rise"]
    assert rise.slews == pytest.approx((1e-10, 2e-10, 4e-10))
    assert rise.lookup(3e-10, 3e-14) == pytest.approx(59 / 6 * 1e-9, rel=1e-12)


def test_header_values(tmp_path):
    library = read_library(write(tmp_path, [cell(one_table())]), ["buf_small"])
    assert (library.name, library.voltage, library.temperature) == ("small", 1.8, 25.0)
    assert library.thresholds["slew_lower_threshold_pct_fall"] == pytest.approx(0.3)
    assert library.thresholds["slew_upper_threshold_pct_fall"] == pytest.approx(0.7)
    assert library.thresholds["input_threshold_pct_rise"] == pytest.approx(0.5)
    assert library.slew_derate == 1.0
    derated = read_library(write(tmp_path, [cell(one_table())], extra="slew_derate_from_library : 0.5;"), "buf_small")
    assert derated.slew_derate == 0.5


GARBLED_TABLES = {
    "no index_2": ("""cell_rise ("delay_3x3") {
        index_1("0.1, 0.2, 0.4");
        values("1, 3, 8", "2, 5, 11", "4, 9, 20");
    }""", "index_2 0 times"),
    "garbled value": ("""cell_rise ("delay_3x3") {
        index_1("0.1, 0.2, 0.4");
        index_2("0.01, 0.02, 0.05");
        values("1, 3, 8", "2, 1.2.3, 11", "4, 9, 20");
    }""", "'1.2.3' is not a number"),
    "short row": ("""cell_rise ("delay_3x3") {
        index_1("0.1, 0.2, 0.4");
        index_2("0.01, 0.02, 0.05");
        values("1, 3, 8", "2, 5", "4, 9, 20");
    }""", "row 2 has 2 values for 3 loads"),
    "missing row": ("""cell_rise ("delay_3x3") {
        index_1("0.1, 0.2, 0.4");
        index_2("0.01, 0.02, 0.05");
        values("1, 3, 8", "2, 5, 11");
    }""", "2 rows of values for 3 slews"),
    "flat index": ("""cell_rise ("delay_3x3") {
        index_1("0.1, 0.2, 0.2");
        index_2("0.01, 0.02, 0.05");
        values("1, 3, 8", "2, 5, 11", "4, 9, 20");
    }""", "goes from 0.2 to 0.2"),
    "falling index": ("""cell_rise ("delay_3x3") {
        index_1("0.1, 0.2, 0.4");
        index_2("0.01, 0.05, 0.02");
        values("1, 3, 8", "2, 5, 11", "4, 9, 20");
    }""", "index_2 .load. goes from 0.05 to 0.02"),
    "unknown template": ("""cell_rise ("delay_9x9") {
        index_1("0.1, 0.2, 0.4");
        index_2("0.01, 0.02, 0.05");
        values("1, 3, 8", "2, 5, 11", "4, 9, 20");
    }""", "template 'delay_9x9'"),
    "empty value": ("""cell_rise ("delay_3x3") {
        index_1("0.1, , 0.4");
        index_2("0.01, 0.02, 0.05");
        values("1, 3, 8", "2, 5, 11", "4, 9, 20");
    }""", "'' is not a number"),
}


@pytest.mark.parametrize("case", GARBLED_TABLES)
def test_garbled_table_fails_naming_the_line(tmp_path, case):
    body, message = GARBLED_TABLES[case]
    with pytest.raises(LibertyError, match=rf"small\.lib line \d+: .*{message}"):
        read_library(write(tmp_path, [cell(one_table(table=body))]), ["buf_small"])


GARBLED_HEADERS = {
    "time unit": ('time_unit : "1ns";', 'time_unit : "2ns";', "time_unit '2ns' is not allowed"),
    "no time unit": ('time_unit : "1ns";', "", "gives no time_unit"),
    "capacitance unit": ('capacitive_load_unit(1, "{cap}");', 'capacitive_load_unit(1, "nf");', "ff or pf"),
    "threshold 100": ("output_threshold_pct_rise : 50;", "output_threshold_pct_rise : 100;", "between 0 and 100"),
    "threshold 0": ("output_threshold_pct_rise : 50;", "output_threshold_pct_rise : 0;", "between 0 and 100"),
    "no threshold": ("input_threshold_pct_fall : 50;", "", "gives no input_threshold_pct_fall"),
    "slew limits crossed": ("slew_upper_threshold_pct_rise : 80;", "slew_upper_threshold_pct_rise : 20;",
                            "is not below"),
    "no voltage": ("nom_voltage : 1.8;", "", "gives no nom_voltage"),
    "garbled voltage": ("nom_voltage : 1.8;", "nom_voltage : 1.8V;", "'1.8V' is not a number"),
    "derate": ("{extra}", "slew_derate_from_library : 1.01;", "at most 1"),
}


@pytest.mark.parametrize("case", GARBLED_HEADERS)
def test_garbled_header_fails(tmp_path, case):
    old, new, message = GARBLED_HEADERS[case]
    with pytest.raises(LibertyError, match=message):
        read_library(write(tmp_path, [cell(one_table())], header=HEADER.replace(old, new)), ["buf_small"])


@pytest.mark.parametrize("text, message", [
    ('library ("x") {\n  time_unit : "1ns"\n  nom_voltage : 1.8;\n', r"line 2: attribute time_unit: expected ';', found 'nom_voltage'"),
    ('library ("x") {\n  date : "never closed;\n}\n', r"line 2: unexpected character '\"'"),
    ('library ("x") {\n  define(a, b;\n}\n', r"line 2: arguments of define: found ';'"),
    ("/* no library here */\n", "no library group"),
])
def test_garbled_syntax_fails(tmp_path, text, message):
    path = tmp_path / "bad.lib"
    path.write_text(text)
    with pytest.raises(LibertyError, match=message):
        read_library(path, ["buf_small"])


def test_unclosed_cell_fails(tmp_path):
    path = write(tmp_path, [cell(one_table()).rstrip().rstrip("}")])
    path.write_text(path.read_text().rstrip().rstrip("}"))
    with pytest.raises(LibertyError, match="group cell is never closed"):
        read_library(path, ["buf_small"])


def test_missing_file_and_cell_fail(tmp_path):
    with pytest.raises(LibertyError, match="no Liberty file at .*nokit.lib"):
        read_library(tmp_path / "nokit.lib", ["buf_small"])
    path = write(tmp_path, [cell(one_table())])
    with pytest.raises(LibertyError, match="no cell buf_smal$"):
        read_library(path, ["buf_smal"])
    with pytest.raises(LibertyError, match="no cells were named"):
        read_library(path, [])


def test_twice_defined_cell_fails(tmp_path):
    path = write(tmp_path, [cell(one_table()), cell(one_table())])
    with pytest.raises(LibertyError, match="defined 2 times"):
        read_library(path, ["buf_small"])


def test_bus_pins_and_continued_lines(tmp_path):
    bus = """bus (DM) {
            bus_type : dm_bus;
            direction : input;
            capacitance : 0.004;
            pin ("DM[1]") { capacitance : 0.005; }
            pin ("DM[0]") { }
        }"""
    text = write(tmp_path, [cell(one_table(), extra_pins=bus)]).read_text()
    path = tmp_path / "continued.lib"
    path.write_text(text.replace('capacitive_load_unit(1, "pf");', 'capacitive_load_unit(1, \\\n  "pf");'))
    pins = read_library(path, ["buf_small"]).cells["buf_small"]
    assert pins["DM[1]"].capacitance == pytest.approx(5e-15)
    assert pins["DM[0]"].capacitance == pytest.approx(4e-15)
    assert pins["DM[0]"].direction == "input"
    assert set(pins) == {"A", "DM[1]", "DM[0]", "Y"}


# when

def arc(when):
    return Arc("cell", "Y", "A", "positive_unate", "combinational", when, {})


@pytest.mark.parametrize("when, states, expected", [
    ("(  !OE_N & !DM[2] & DM[1] & !DM[0] & !SLOW )", {"OE_N": 0, "DM[2]": 0, "DM[1]": 1, "DM[0]": 0, "SLOW": 0}, True),
    ("(  !OE_N & !DM[2] & DM[1] & !DM[0] & !SLOW )", {"OE_N": 0, "DM[2]": 0, "DM[1]": 1, "DM[0]": 1, "SLOW": 0}, False),
    ("A | B & C", {"A": True, "B": False, "C": False}, True),
    ("(A | B) & C", {"A": True, "B": False, "C": False}, False),
    ("A & B ^ C", {"A": False, "B": False, "C": True}, False),
    ("A ^ B", {"A": True, "B": True}, False),
    ("!(A ^ B) & 1", {"A": True, "B": True}, True),
    ("A | 0", {"A": False}, False),
    ("!!A", {"A": True}, True),
])
def test_when_holds(when, states, expected):
    assert arc(when).holds(states) is expected


def test_arc_without_when_always_holds():
    assert arc(None).holds({}) and arc(None).holds(None)


def test_when_with_a_pin_not_given_fails():
    with pytest.raises(LibertyError, match="needs the state of DM\\[0\\]"):
        arc("!OE_N & DM[0]").holds({"OE_N": False})
    with pytest.raises(LibertyError, match="needs the state of A"):
        arc("A | B").holds({"B": True})


@pytest.mark.parametrize("when, message", [
    ("A B", "'B' at column 3 with no operator"),
    ("A &", "ends where a term is expected"),
    ("(A & B", "unclosed"),
    ("A & B)", "never opened"),
    ("A + B", "holds '\\+'"),
    ("A & & B", "'&' at column 5"),
    ("", "empty"),
    ("  ", "empty"),
    ("A & 2", "holds '2'"),
])
def test_garbled_when_fails(when, message):
    with pytest.raises(LibertyError, match=message):
        arc(when).holds({"A": True, "B": True})


def test_state_that_is_not_boolean_fails():
    with pytest.raises(LibertyError, match="A = 2 is not allowed"):
        arc("A").holds({"A": 2})


def test_garbled_when_in_a_file_fails(tmp_path):
    groups = timing(TABLE.format(loads="0.01, 0.02, 0.05"), when="S T")
    with pytest.raises(LibertyError, match=r"small\.lib line \d+: .*no operator"):
        read_library(write(tmp_path, [cell(groups)]), ["buf_small"])


# find_arc

def two_modes(tmp_path, second_when="!S", third=""):
    first = timing(TABLE.format(loads="0.01, 0.02, 0.05"), when="S")
    second = timing(TABLE.format(loads="0.01, 0.02, 0.06"), when=second_when)
    return read_library(write(tmp_path, [cell(first + second + third)]), ["buf_small"])


def test_find_arc_picks_the_group_whose_when_holds(tmp_path):
    library = two_modes(tmp_path)
    high = find_arc(library, "buf_small", "Y", "A", {"S": True})
    low = find_arc(library, "buf_small", "Y", "A", {"S": False})
    assert (high.when, low.when) == ("S", "!S")
    assert high.tables["cell_rise"].loads[-1] == pytest.approx(5e-14)
    assert low.tables["cell_rise"].loads[-1] == pytest.approx(6e-14)
    assert high.line < low.line


def test_find_arc_fails_on_none_and_on_two(tmp_path):
    library = two_modes(tmp_path, second_when="T")
    with pytest.raises(LibertyError, match="none of 2 timing groups hold for S=0 T=0"):
        find_arc(library, "buf_small", "Y", "A", {"S": False, "T": False})
    with pytest.raises(LibertyError, match="2 of 2 timing groups hold .*when 'S'.*when 'T'"):
        find_arc(library, "buf_small", "Y", "A", {"S": True, "T": True})
    with pytest.raises(LibertyError, match="needs the state of S"):
        find_arc(library, "buf_small", "Y", "A")


def test_find_arc_leaves_out_other_timing_types(tmp_path):
    enable = timing(TABLE.format(loads="0.01, 0.02, 0.07"), when="S", kind="three_state_enable")
    library = two_modes(tmp_path, third=enable)
    assert find_arc(library, "buf_small", "Y", "A", {"S": True}).timing_type == "combinational"
    no_type = timing(TABLE.format(loads="0.01, 0.02, 0.05"), kind=None)
    library = read_library(write(tmp_path, [cell(no_type)], name="no_type.lib"), ["buf_small"])
    assert find_arc(library, "buf_small", "Y", "A").timing_type is None


def test_find_arc_names_a_missing_cell_pin_or_arc(tmp_path):
    library = two_modes(tmp_path)
    with pytest.raises(LibertyError, match="cell nokit was not read"):
        find_arc(library, "nokit", "Y", "A", {"S": True})
    with pytest.raises(LibertyError, match="has no pin Z, its pins are A, Y"):
        find_arc(library, "buf_small", "Z", "A", {"S": True})
    with pytest.raises(LibertyError, match="no combinational timing group from B"):
        find_arc(library, "buf_small", "Y", "B", {"S": True})


def test_one_group_for_two_related_pins(tmp_path):
    extra = "pin (B) { direction : input; }"
    groups = timing(TABLE.format(loads="0.01, 0.02, 0.05"), related="A B")
    library = read_library(write(tmp_path, [cell(groups, extra_pins=extra)]), ["buf_small"])
    assert find_arc(library, "buf_small", "Y", "B").related_pin == "B"
    assert find_arc(library, "buf_small", "Y", "A").related_pin == "A"


# the kit's own files

def test_kit_inv_4_cell_rise_at_a_grid_point():
    hd, _ = corner_liberty("tt")
    library = read_library(hd, HD_CELLS)
    rise = find_arc(library, "sky130_fd_sc_hd__inv_4", "Y", "A").tables["cell_rise"]
    # row 4, column 5 of the table as the file prints it (ns, pF)
    assert rise.slews[3] == pytest.approx(0.122474e-9, rel=1e-12)
    assert rise.loads[4] == pytest.approx(0.0541202e-12, rel=1e-12)
    assert rise.lookup(rise.slews[3], rise.loads[4]) == pytest.approx(0.1697215e-9, rel=1e-12)
    assert 1e-11 < rise.values[0][0] < 1e-9
    assert find_arc(library, "sky130_fd_sc_hd__inv_4", "Y", "A").timing_sense == "negative_unate"
    assert 1e-16 < library.cells["sky130_fd_sc_hd__dfxtp_1"]["D"].capacitance < 1e-14


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_kit_hd_cells_in_si_units(corner):
    hd, _ = corner_liberty(corner)
    library = read_library(hd, HD_CELLS)
    for name, output in (("clkbuf_8", "X"), ("inv_4", "Y"), ("buf_16", "X")):
        tables = find_arc(library, f"sky130_fd_sc_hd__{name}", output, "A").tables
        assert set(tables) == {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
        for table in tables.values():
            assert 1e-12 < table.slews[0] < 1e-10 and 1e-16 < table.loads[0] < 1e-14
            assert 1e-12 < table.values[0][0] < 1e-9


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_kit_gpiov2_arcs_of_both_modes(corner):
    _, io = corner_liberty(corner)
    library = read_library(io, [GPIO])
    input_states = {name: bool(value) for name, value in INPUT_MODE.items()}
    output_states = {name: bool(value) for name, value in OUTPUT_MODE.items()}

    pad_in = find_arc(library, GPIO, "IN", "PAD", input_states)
    assert " ".join(pad_in.when.split()) == "( !IB_MODE_SEL & !VTRIP_SEL )"
    assert pad_in.timing_sense == "positive_unate"
    candidates = [arc for arc in library.cells[GPIO]["IN"].arcs if arc.related_pin == "PAD"]
    assert sum(arc.holds(input_states) for arc in candidates) == 1

    out_pad = find_arc(library, GPIO, "PAD", "OUT", output_states)
    assert " ".join(out_pad.when.split()) == "( !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW )"
    assert out_pad.timing_type == "combinational"

    for arc in (pad_in, out_pad):
        assert set(arc.tables) == {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
        assert 1e-12 < arc.tables["cell_rise"].slews[0] < 1e-10
    pins = library.cells[GPIO]
    assert 1e-15 < pins["OUT"].capacitance < 1e-12
    assert 1e-13 < pins["PAD"].capacitance < 1e-11
    assert pins["PAD"].direction == "inout"


def test_lookup_of_a_value_that_is_not_a_number_fails(table):
    with pytest.raises(LibertyError, match="slew '1.5' s is not a number"):
        table.lookup("1.5", 15.0)


def test_when_that_is_not_a_string_fails():
    with pytest.raises(LibertyError, match="must be a string"):
        arc(["A"]).holds({"A": True})


# a second calculation: OpenSTA's own lookup in the kit's tables

STA_SCRIPT = """\
read_liberty {liberty}
read_verilog top.v
link_design top
set_input_transition {slew_ns} [get_ports a]
set_load {load_pf} [get_ports y]
report_dcalc -from u1/A -to u1/{pin} -digits 6
"""


def sta_tables(tmp_path, liberty, cell, pin, slew, load) -> dict:
    """OpenSTA's table values (delay, then slew) per output edge, in seconds."""
    import shutil
    import subprocess

    program = shutil.which("sta")
    assert program, "OpenSTA (sta) is not on PATH"
    (tmp_path / "top.v").write_text(f"module top (a, y);\n  input a;\n  output y;\n  {cell} u1 (.A(a), .{pin}(y));\n"
                                    "endmodule\n")
    (tmp_path / "run.tcl").write_text(STA_SCRIPT.format(liberty=liberty, slew_ns=slew * 1e9, load_pf=load * 1e12,
                                                        pin=pin))
    result = subprocess.run([program, "-no_init", "-no_splash", "-threads", "1", "-exit", "run.tcl"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    found, edge = {}, None
    for line in result.stdout.splitlines():
        heading = re.match(rf"A [\^v] -> {pin} ([\^v])$", line.strip())
        if heading:
            edge = "rise" if heading.group(1) == "^" else "fall"
            found[edge] = []
        value = re.match(r"Table value = (\S+)$", line.strip())
        if value and edge:
            found[edge].append(float(value.group(1)) * 1e-9)
    assert sorted(found) == ["fall", "rise"] and all(len(values) == 2 for values in found.values()), result.stdout
    return found


@pytest.mark.parametrize("cell, pin, slew, load", [("sky130_fd_sc_hd__inv_4", "Y", 150e-12, 5e-15),
                                                   ("sky130_fd_sc_hd__buf_16", "X", 60e-12, 100e-15)])
def test_the_lookup_agrees_with_openstas_at_a_point_between_the_grid(tmp_path, cell, pin, slew, load):
    hd, _ = corner_liberty("tt")
    arc = find_arc(read_library(hd, [cell]), cell, pin, "A")
    sta = sta_tables(tmp_path, hd, cell, pin, slew, load)
    for edge in ("rise", "fall"):
        delay, transition = sta[edge]
        assert arc.tables[f"cell_{edge}"].lookup(slew, load) == pytest.approx(delay, rel=2e-5, abs=1e-15)
        assert arc.tables[f"{edge}_transition"].lookup(slew, load) == pytest.approx(transition, rel=2e-5, abs=1e-15)
