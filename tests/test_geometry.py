import shutil
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from fern.cli import main
from fern.geometry import Case, GeometryError, Line, Port, case_from_gds, load_cases, read_gds, write_gds
from fern.tech import gds_layers

CASES = Path(__file__).parent / "cases"
TABLE = CASES / "cases.toml"
NM = 1e-9
UM = 1e-6

# name: layer, widths, centres (um), nets, kinds, length (um), sigma_si, ports
EXPECTED = {
    "m4_sig3": ("met4", [1, 1, 1], [0.5, 2.5, 4.5], ["sig0", "sig1", "sig2"], ["signal"] * 3, 500, 1e4,
                [("sig0_gnd", "sig0", "0"), ("sig1_gnd", "sig1", "0"), ("sig2_gnd", "sig2", "0")]),
    "m5_pg_sig": ("met5", [10, 2, 10], [5, 13, 21], ["vss", "sig0", "vdd"], ["power", "signal", "power"], 1000, 10,
                  [("sig0_gnd", "sig0", "0"), ("vss_gnd", "vss", "0"), ("vdd_gnd", "vdd", "0"),
                   ("sig0_vss", "sig0", "vss", 130), ("sig0_vdd", "sig0", "vdd", 130)]),
    "m5_bus_pair": ("met5", [20, 20], [10, 32], ["vdd", "vss"], ["power", "power"], 1000, 1e4,
                    [("vdd_gnd", "vdd", "0"), ("vss_gnd", "vss", "0"), ("vdd_vss", "vdd", "vss", 75),
                     ("vss_vdd", "vss", "vdd", 75)]),
    "m4_sig8": ("met4", [0.8] * 8, [0.4 + 1.6 * i for i in range(8)], [f"sig{i}" for i in range(8)],
                ["signal"] * 8, 800, 10, [(f"sig{i}_gnd", f"sig{i}", "0", 150) for i in range(8)]),
    "m4_long": ("met4", [0.3], [0.15], ["sig0"], ["signal"], 2000, 10, [("sig0_gnd", "sig0", "0")]),
    "m5_ring_bus": ("met5", [25, 25, 2, 25, 25], [12.5, 42.5, 61, 79.5, 109.5],
                    ["vssio", "vddio", "sig0", "vccd", "vssd"], ["power", "power", "signal", "power", "power"],
                    500, 1e5, [("sig0_gnd", "sig0", "0"), ("vssio_gnd", "vssio", "0"), ("vddio_gnd", "vddio", "0"),
                               ("vccd_gnd", "vccd", "0"), ("vssd_gnd", "vssd", "0"),
                               ("sig0_vddio", "sig0", "vddio"), ("sig0_vccd", "sig0", "vccd")]),
}


@pytest.fixture(scope="module")
def layers():
    return gds_layers()


@pytest.fixture(scope="module")
def cases():
    return load_cases(TABLE)


def assert_lines_match(found, expected):
    assert [line.net for line in found] == [line.net for line in expected]
    for got, want in zip(found, expected):
        assert got.kind == want.kind and got.layer == want.layer
        for field in ("width", "x0", "x1", "y"):
            assert getattr(got, field) == pytest.approx(getattr(want, field), abs=1 * NM)


# case table

def test_load_cases_gives_the_table(cases):
    assert list(cases) == list(EXPECTED)
    for name, (layer, widths, centres, nets, kinds, length, sigma_si, ports) in EXPECTED.items():
        case = cases[name]
        assert case.name == name and case.layer == layer
        assert case.length == pytest.approx(length * UM, abs=1e-12)
        assert case.sigma_si == sigma_si
        assert case.h_si == pytest.approx(300 * UM)
        assert "chosen input" in case.source
        assert [line.net for line in case.lines] == nets
        assert [line.kind for line in case.lines] == kinds
        for line, width, centre in zip(case.lines, widths, centres):
            assert line.layer == layer
            assert line.width == pytest.approx(width * UM, abs=1e-12)
            assert line.y == pytest.approx(centre * UM, abs=1e-12)
            assert line.x0 == 0 and line.x1 == pytest.approx(length * UM, abs=1e-12)
        assert [line.y for line in case.lines] == sorted(line.y for line in case.lines)
        assert case.lines[0].y - case.lines[0].width / 2 == pytest.approx(0, abs=1e-15)
        assert case.ports == tuple(Port(*port) for port in ports)


def test_case_line_lookup(cases):
    assert cases["m5_pg_sig"].line("sig0").width == pytest.approx(2 * UM)
    with pytest.raises(GeometryError, match="no line named 'sig9'"):
        cases["m5_pg_sig"].line("sig9")


def garbled(tmp_path, old, new, count=1):
    text = TABLE.read_text()
    assert text.count(old) >= count
    path = tmp_path / "cases.toml"
    path.write_text(text.replace(old, new, count))
    return path


def test_missing_key_names_the_case(tmp_path):
    path = garbled(tmp_path, "length = 800\n", "")
    with pytest.raises(GeometryError, match=r"case m4_sig8: missing key length"):
        load_cases(path)


def test_gap_count_names_the_case(tmp_path):
    path = garbled(tmp_path, "gaps = [2.0, 2.0]", "gaps = [2.0]")
    with pytest.raises(GeometryError, match=r"case m5_pg_sig: 3 widths need 2 gaps, found 1"):
        load_cases(path)


@pytest.mark.parametrize("old, new, reason", [
    ('nets = ["vdd", "vss"]', 'nets = ["vdd"]', r"case m5_bus_pair: 2 widths need 2 nets, found 1"),
    ('kinds = ["power", "power"]', 'kinds = ["power", "ground"]', r"case m5_bus_pair: kind 'ground'"),
    ('nets = ["vdd", "vss"]', 'nets = ["vdd", "vdd"]', r"case m5_bus_pair: net vdd appears more than once"),
    ('ret = "vss", far', 'ret = "vcc", far', r"case m5_pg_sig: port sig0_vss returns through 'vcc'"),
    ("far_end_ohms = 130", "far_end_ohms = 0", r"case m5_pg_sig: port sig0_vss far_end_ohms must be a positive number"),
    ("far_end_ohms = 130", 'far_end_ohms = "x"', r"port sig0_vss far_end_ohms must be a positive number"),
    ('line = "sig0", ret = "vss"', 'line = "sig5", ret = "vss"', r"case m5_pg_sig: port sig0_vss drives 'sig5'"),
    ('name = "sig0_vdd"', 'name = "sig0_vss"', r"case m5_pg_sig: port sig0_vss appears more than once"),
    ('{ name = "sig1_gnd", line = "sig1", ret = "0" }', '{ name = "sig1_sig0", line = "sig1", ret = "sig0" }',
     r"case m4_sig3: port sig1_sig0 returns through signal line sig0"),
    ("widths = [0.3]", "widths = [0.0003]", r"case m4_long: widths\[0\] = 0.0003 um is not a whole number"),
    ("widths = [0.3]", "widths = [0]", r"case m4_long: widths\[0\] must be a positive number"),
    ("sigma_si = 10\n", "sigma_si = -10\n", r"case m5_pg_sig: sigma_si must be a positive number"),
    ("h_si = 300\n", 'h_si = "300"\n', r"case m4_sig3: h_si must be a positive number"),
    ("length = 2000", "length = 0.3", r"case m4_long: length 0.3 um must exceed every width"),
    ("length = 500\n", "length = 500\ncolour = 1\n", r"case m4_sig3: unknown key colour"),
    ("[m4_long]", "[m4_sig3]", r"not valid TOML"),
])
def test_garbled_table(tmp_path, old, new, reason):
    with pytest.raises(GeometryError, match=reason):
        load_cases(garbled(tmp_path, old, new))


def test_limits_just_inside(tmp_path):
    path = garbled(tmp_path, "widths = [0.3]", "widths = [0.001]")
    assert load_cases(path)["m4_long"].lines[0].width == pytest.approx(1 * NM)
    path = garbled(tmp_path, "length = 2000", "length = 0.301")
    assert load_cases(path)["m4_long"].length == pytest.approx(0.301 * UM)


def test_missing_table(tmp_path):
    with pytest.raises(GeometryError, match="cannot read the case table"):
        load_cases(tmp_path / "none.toml")
    (tmp_path / "blank.toml").write_text("")
    with pytest.raises(GeometryError, match="holds no case"):
        load_cases(tmp_path / "blank.toml")


# writer and reader

@pytest.mark.parametrize("name", list(EXPECTED))
def test_round_trip(tmp_path, cases, layers, name):
    case = cases[name]
    path = tmp_path / f"{name}.gds"
    write_gds(case, path, layers)
    kinds = {line.net: line.kind for line in case.lines}
    assert_lines_match(read_gds(path, case.layer, kinds, layers), case.lines)
    again = case_from_gds(case, path)
    assert_lines_match(again.lines, case.lines)
    assert again.length == pytest.approx(case.length, abs=NM)
    assert again.ports == case.ports and again.sigma_si == case.sigma_si


@pytest.mark.parametrize("name", list(EXPECTED))
def test_committed_gds_is_current(tmp_path, cases, layers, name):
    path = tmp_path / f"{name}.gds"
    write_gds(cases[name], path, layers)
    assert (CASES / f"{name}.gds").read_bytes() == path.read_bytes(), f"{name}.gds is stale, run fern cases"


def test_gds_layout(tmp_path, cases, layers):
    path = tmp_path / "m5_pg_sig.gds"
    write_gds(cases["m5_pg_sig"], path, layers)
    layout = db.Layout()
    layout.read(str(path))
    assert layout.dbu == pytest.approx(0.001)
    assert [cell.name for cell in layout.top_cells()] == ["m5_pg_sig"]
    drawing, label = layers["met5"]
    top = layout.top_cells()[0]
    boxes = sorted((shape.box.bottom, shape.box.top, shape.box.left, shape.box.right)
                   for shape in top.shapes(layout.layer(*drawing)).each())
    assert boxes == [(0, 10000, 0, 1000000), (12000, 14000, 0, 1000000), (16000, 26000, 0, 1000000)]
    texts = sorted((shape.text.y, shape.text.x, shape.text.string) for shape in top.shapes(layout.layer(*label)).each())
    assert texts == [(5000, 500000, "vss"), (13000, 500000, "sig0"), (21000, 500000, "vdd")]


def test_rewrite_is_byte_identical(tmp_path, cases, layers):
    first, second = tmp_path / "first.gds", tmp_path / "second.gds"
    write_gds(cases["m4_sig3"], first, layers)
    write_gds(cases["m4_sig3"], second, layers)
    assert first.read_bytes() == second.read_bytes()


def test_gds_dates_are_zero():
    data = (CASES / "m4_sig8.gds").read_bytes()
    position, dates = 0, []
    while position < len(data):
        size, record = int.from_bytes(data[position:position + 2], "big"), data[position + 2]
        if record in (0x01, 0x05):
            dates.append(data[position + 4:position + size])
        position += size
    assert len(dates) == 2 and all(date == bytes(24) for date in dates)


def test_failed_write_leaves_no_file(tmp_path, cases, layers):
    case = cases["m4_sig3"]
    bad = Case(case.name, "met9", tuple(Line(line.net, line.kind, "met9", line.width, line.x0, line.x1, line.y)
                                         for line in case.lines), case.length, case.sigma_si, case.h_si,
               case.source, case.ports)
    with pytest.raises(GeometryError, match="layer 'met9' is not in the kit's layer map"):
        write_gds(bad, tmp_path / "bad.gds", layers)
    assert list(tmp_path.iterdir()) == []
    with pytest.raises(GeometryError, match="cannot write"):
        write_gds(case, tmp_path / "missing" / "case.gds", layers)
    assert list(tmp_path.iterdir()) == []


def test_failed_write_keeps_old_file(tmp_path, cases, layers):
    path = tmp_path / "m4_sig3.gds"
    path.write_bytes(b"old")
    case = cases["m4_sig3"]
    bad = Case(case.name, case.layer, (Line("sig0", "signal", case.layer, 1 * UM, 0, 0.5 * UM, 0.5 * UM),),
               case.length, case.sigma_si, case.h_si, case.source, case.ports)
    with pytest.raises(GeometryError, match="run along x"):
        write_gds(bad, path, layers)
    assert path.read_bytes() == b"old"
    assert list(tmp_path.iterdir()) == [path]


# rejected files

def make_gds(path, layers, build, top="bundle"):
    layout = db.Layout()
    layout.dbu = 0.001
    drawing, label = layers["met4"]
    cell = layout.create_cell(top) if top else None
    build(layout, cell, layout.layer(*drawing), layout.layer(*label))
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    layout.write(str(path), options)
    return path


def good(layout, cell, drawing, label):
    cell.shapes(drawing).insert(db.Box(0, 0, 500000, 1000))
    cell.shapes(label).insert(db.Text("sig0", db.Trans(250000, 500)))
    cell.shapes(drawing).insert(db.Box(0, 2000, 500000, 3000))
    cell.shapes(label).insert(db.Text("sig1", db.Trans(250000, 2500)))


def rejected(tmp_path, layers, build, reason, top="bundle"):
    path = make_gds(tmp_path / "bad.gds", layers, build, top)
    before = sorted(tmp_path.iterdir())
    with pytest.raises(GeometryError, match=reason) as error:
        read_gds(path, "met4", layers=layers)
    assert str(path) in str(error.value)
    assert sorted(tmp_path.iterdir()) == before
    return str(error.value)


def test_good_file_is_accepted(tmp_path, layers):
    path = make_gds(tmp_path / "good.gds", layers, good)
    lines = read_gds(path, "met4", layers=layers)
    assert [line.net for line in lines] == ["sig0", "sig1"]
    assert lines[1].y == pytest.approx(2.5 * UM) and lines[1].width == pytest.approx(1 * UM)
    assert all(line.kind == "signal" for line in lines)


def test_rectangular_polygon_and_placed_cell_are_accepted(tmp_path, layers):
    def build(layout, cell, drawing, label):
        points = [db.Point(0, 0), db.Point(0, 1000), db.Point(500000, 1000), db.Point(500000, 0)]
        cell.shapes(drawing).insert(db.Polygon(points))
        cell.shapes(label).insert(db.Text("sig0", db.Trans(250000, 500)))
        child = layout.create_cell("child")
        child.shapes(drawing).insert(db.Box(0, 0, 500000, 1000))
        child.shapes(label).insert(db.Text("vdd", db.Trans(100, 500)))
        cell.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Point(10000, 5000))))

    lines = read_gds(make_gds(tmp_path / "ok.gds", layers, build), "met4", {"sig0": "signal", "vdd": "power"},
                     layers)
    assert [(line.net, line.kind) for line in lines] == [("sig0", "signal"), ("vdd", "power")]
    assert lines[1].x0 == pytest.approx(10 * UM) and lines[1].y == pytest.approx(5.5 * UM)


def test_non_rectangular_polygon(tmp_path, layers):
    def build(layout, cell, drawing, label):
        good(layout, cell, drawing, label)
        points = [db.Point(0, 5000), db.Point(0, 6000), db.Point(500000, 6000), db.Point(500000, 5500),
                  db.Point(400000, 5500), db.Point(400000, 5000)]
        cell.shapes(drawing).insert(db.Polygon(points))
        cell.shapes(label).insert(db.Text("sig2", db.Trans(100000, 5500)))

    message = rejected(tmp_path, layers, build, "polygon is not a rectangle")
    assert "polygon (0,5;0,6;500,6;500,5.5;400,5.5;400,5) um on 71/20" in message


def test_path(tmp_path, layers):
    def build(layout, cell, drawing, label):
        good(layout, cell, drawing, label)
        cell.shapes(drawing).insert(db.Path([db.Point(0, 5500), db.Point(500000, 5500)], 1000))
        cell.shapes(label).insert(db.Text("sig2", db.Trans(250000, 5500)))

    rejected(tmp_path, layers, build, r"path .* a path is not accepted")


def test_missing_label(tmp_path, layers):
    def build(layout, cell, drawing, label):
        good(layout, cell, drawing, label)
        cell.shapes(drawing).insert(db.Box(0, 5000, 500000, 6000))

    rejected(tmp_path, layers, build, r"box \(0,5;500,6\) um .*the rectangle has no label")


def test_doubled_label(tmp_path, layers):
    def build(layout, cell, drawing, label):
        good(layout, cell, drawing, label)
        cell.shapes(label).insert(db.Text("sig9", db.Trans(100000, 500)))

    rejected(tmp_path, layers, build, r"box \(0,0;500,1\) um .*has 2 labels \(sig0, sig9\)")


def test_label_outside(tmp_path, layers):
    def build(layout, cell, drawing, label):
        good(layout, cell, drawing, label)
        cell.shapes(label).insert(db.Text("sig9", db.Trans(100000, 1500)))

    rejected(tmp_path, layers, build, r"text 'sig9' at \(100, 1.5\) um .*outside every rectangle")


def test_same_net_on_two_rectangles(tmp_path, layers):
    def build(layout, cell, drawing, label):
        good(layout, cell, drawing, label)
        cell.shapes(drawing).insert(db.Box(0, 5000, 500000, 6000))
        cell.shapes(label).insert(db.Text("sig0", db.Trans(250000, 5500)))

    rejected(tmp_path, layers, build, "net sig0 labels 2 rectangles")


@pytest.mark.parametrize("pair", [(1, 0), "met4 pin", "met5 drawing"])
def test_unknown_layer(tmp_path, layers, pair):
    if pair == "met4 pin":
        pair = (layers["met4"][0][0], 16)
    elif pair == "met5 drawing":
        pair = layers["met5"][0]

    def build(layout, cell, drawing, label):
        good(layout, cell, drawing, label)
        cell.shapes(layout.layer(*pair)).insert(db.Box(0, 0, 500000, 1000))

    rejected(tmp_path, layers, build, rf"on {pair[0]}/{pair[1]} .*is neither the met4 drawing")


def test_text_on_drawing_and_box_on_label(tmp_path, layers):
    def text_on_drawing(layout, cell, drawing, label):
        good(layout, cell, drawing, label)
        cell.shapes(drawing).insert(db.Text("sig0", db.Trans(250000, 500)))

    def box_on_label(layout, cell, drawing, label):
        good(layout, cell, drawing, label)
        cell.shapes(label).insert(db.Box(0, 0, 500000, 1000))

    rejected(tmp_path, layers, text_on_drawing, "a text on the drawing datatype")
    rejected(tmp_path, layers, box_on_label, "only texts are accepted on the label datatype")


def test_rectangle_along_y(tmp_path, layers):
    def build(layout, cell, drawing, label):
        cell.shapes(drawing).insert(db.Box(0, 0, 1000, 500000))
        cell.shapes(label).insert(db.Text("sig0", db.Trans(500, 250000)))

    rejected(tmp_path, layers, build, "runs along y")


def test_touching_rectangles(tmp_path, layers):
    def build(layout, cell, drawing, label):
        good(layout, cell, drawing, label)
        cell.shapes(drawing).insert(db.Box(0, 3000, 500000, 4000))
        cell.shapes(label).insert(db.Text("sig2", db.Trans(250000, 3500)))

    rejected(tmp_path, layers, build, "overlap or touch")


def test_no_rectangle(tmp_path, layers):
    rejected(tmp_path, layers, lambda *args: None, "no rectangle on the met4 drawing datatype")


def test_top_cells(tmp_path, layers):
    def two_tops(layout, cell, drawing, label):
        good(layout, cell, drawing, label)
        layout.create_cell("other")

    rejected(tmp_path, layers, lambda *args: None, "no top cell", top=None)
    rejected(tmp_path, layers, two_tops, r"several top cells \(bundle, other\)")


def test_empty_truncated_and_foreign_files(tmp_path, layers):
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    with pytest.raises(GeometryError, match=f"{empty}: empty file"):
        read_gds(empty, "met4", layers=layers)

    data = make_gds(tmp_path / "good.gds", layers, good).read_bytes()
    half = tmp_path / "half.gds"
    half.write_bytes(data[:len(data) // 2])
    with pytest.raises(GeometryError, match=f"{half}: unreadable or truncated GDS"):
        read_gds(half, "met4", layers=layers)

    text = tmp_path / "text.gds"
    text.write_text("sig0 0 0 500 1\n")
    with pytest.raises(GeometryError, match=f"{text}: not a GDS stream file"):
        read_gds(text, "met4", layers=layers)

    with pytest.raises(GeometryError, match="cannot read"):
        read_gds(tmp_path / "none.gds", "met4", layers=layers)


def test_reader_layer_and_kinds(tmp_path, layers):
    path = make_gds(tmp_path / "good.gds", layers, good)
    with pytest.raises(GeometryError, match="layer 'met9' is not in the kit's layer map"):
        read_gds(path, "met9", layers=layers)
    with pytest.raises(GeometryError, match="net sig1 has no kind"):
        read_gds(path, "met4", {"sig0": "signal"}, layers)


def test_case_from_gds_with_other_nets(tmp_path, cases, layers):
    case = cases["m4_sig3"]
    renamed = Case(case.name, case.layer, tuple(Line("sigx" if line.net == "sig2" else line.net, line.kind,
                                                     line.layer, line.width, line.x0, line.x1, line.y)
                                                for line in case.lines),
                   case.length, case.sigma_si, case.h_si, case.source, case.ports)
    path = tmp_path / "m4_sig3.gds"
    write_gds(renamed, path, layers)
    with pytest.raises(GeometryError, match="nets sig0, sig1, sigx differ from case m4_sig3"):
        case_from_gds(case, path)


@pytest.mark.parametrize("old, new, reason", [
    ("widths = [1.0, 1.0, 1.0]", "widths = [1.0, 1.2, 1.0]", "line sig1 has width 1 um, case m4_sig3 in the table gives 1.2 um"),
    ("length = 500", "length = 501", "line sig0 has x1 500 um, case m4_sig3 in the table gives 501 um"),
    ("gaps = [1.0, 1.0]", "gaps = [1.0, 1.001]", "line sig2 has y 4.5 um, case m4_sig3 in the table gives 4.501 um"),
])
def test_stale_gds_is_refused(tmp_path, old, new, reason):
    table = garbled(tmp_path, old, new)
    shutil.copy(CASES / "m4_sig3.gds", tmp_path)
    case = load_cases(table)["m4_sig3"]
    with pytest.raises(GeometryError, match=f"{reason}; run fern cases to rewrite the GDS"):
        case_from_gds(case, tmp_path / "m4_sig3.gds")


@pytest.mark.parametrize("shift, refused", [(0.4 * NM, False), (0.6 * NM, True), (-0.6 * NM, True)])
def test_stale_gds_limit(cases, shift, refused):
    case = cases["m4_sig3"]
    lines = tuple(replace(line, y=line.y + shift) if line.net == "sig1" else line for line in case.lines)
    moved = replace(case, lines=lines)
    if refused:
        with pytest.raises(GeometryError, match="line sig1 has y 2.5 um"):
            case_from_gds(moved, CASES / "m4_sig3.gds")
    else:
        assert case_from_gds(moved, CASES / "m4_sig3.gds").line("sig1").y == pytest.approx(2.5 * UM, abs=1e-15)


def test_missing_gds_names_fern_cases(tmp_path, cases):
    with pytest.raises(GeometryError, match="no GDS for case m4_sig3; run fern cases to write it"):
        case_from_gds(cases["m4_sig3"], tmp_path / "m4_sig3.gds")


# command line

def test_main_cases(tmp_path, capsys):
    table = tmp_path / "cases.toml"
    shutil.copy(TABLE, table)
    assert main(["cases", str(table)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert len(printed) == len(EXPECTED)
    for name in EXPECTED:
        assert (tmp_path / f"{name}.gds").read_bytes() == (CASES / f"{name}.gds").read_bytes()
    assert main(["cases", str(table), "--out", str(tmp_path)]) == 0
    for name in EXPECTED:
        assert (tmp_path / f"{name}.gds").read_bytes() == (CASES / f"{name}.gds").read_bytes()


def test_main_cases_errors(tmp_path, capsys):
    path = garbled(tmp_path, "gaps = [2.0, 2.0]", "gaps = [2.0]")
    assert main(["cases", str(path)]) == 1
    assert "case m5_pg_sig" in capsys.readouterr().err
    assert sorted(item.name for item in tmp_path.iterdir()) == ["cases.toml"]
    assert main(["cases", str(TABLE), "--out", str(tmp_path), "--kit", "nokit"]) == 1
    assert "nokit" in capsys.readouterr().err
    assert sorted(item.name for item in tmp_path.iterdir()) == ["cases.toml"]
