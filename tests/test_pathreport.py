import json
import math
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from fern.paths.cellpath import LIMITS, PathRun, corner_values
from fern.paths.pathreport import (Compared, RlcRcRow, bin_width, bins, corner_sentence, histogram_png, markdown,
                                   rlc_rc_rows, spread_by, spread_by_kind)
from fern.paths.waveform import Figure
from fern.tech import load_stack

PS = 1e-12
WIDTH = 0.05 * PS
NAMES = ("load_delay", "load_slew", "net_delay", "driver_slew", "total_delay", "total_slew")


def made_up_run(case, line, kind, rise_ps, step_ps, forms=("rc", "window")):
    """Every figure of a form and edge is rise_ps plus a step per figure, the
    fall a further 10 ps, and the windowed model adds 1 % and 0.07 ps."""
    run = PathRun(case, line, kind, "tt", "made_up_cells", f_sig=2e9)
    for form in forms:
        run.figures[form] = {}
        for edge, offset in (("rise", 0.0), ("fall", 10.0)):
            figures = {}
            for index, name in enumerate(NAMES):
                value = (rise_ps + offset + index * step_ps) * PS
                if form == "window":
                    value = 1.01 * value + 0.07 * PS
                figures[name] = Figure(name, value, "made up", (0.5,), (0.0, 1.8), "far",
                                       Path(f"/made_up/{case}/{line}/{kind}/{form}/path.raw"), edge)
            run.figures[form][edge] = figures
    return run


def made_up_row(kind, net_ps, load_ps, line="sig0"):
    def compared(difference_ps):
        return Compared(50 * PS, (50 + difference_ps) * PS)

    return RlcRcRow("m4_sig3", line, kind, "rise", compared(load_ps), compared(net_ps), compared(0.1),
                    compared(0.2))


def test_rows_follow_the_runs_and_edges():
    runs = [made_up_run("m4_sig3", "sig1", "in_inv", 40.0, 3.0),
            made_up_run("m5_pg_sig", "sig0", "out_pad", 200.0, 7.0)]
    rows = rlc_rc_rows(runs)
    assert [(row.case, row.line, row.kind, row.edge) for row in rows] == [
        ("m4_sig3", "sig1", "in_inv", "rise"), ("m4_sig3", "sig1", "in_inv", "fall"),
        ("m5_pg_sig", "sig0", "out_pad", "rise"), ("m5_pg_sig", "sig0", "out_pad", "fall")]

    # net_delay is the third figure, so 40 + 2 * 3 + 10 ps on the fall
    net = rows[1].net_delay
    assert net.rc == pytest.approx(56 * PS, rel=1e-12, abs=0)
    assert net.rlc == pytest.approx((1.01 * 56 + 0.07) * PS, rel=1e-12, abs=0)
    assert net.difference == pytest.approx((0.01 * 56 + 0.07) * PS, rel=1e-9, abs=0)
    assert net.percent == pytest.approx(1 + 7 / 56, rel=1e-9, abs=0)
    assert rows[2].total_delay.rc == pytest.approx(228 * PS, rel=1e-12, abs=0)
    assert rows[2].load_slew.rlc == pytest.approx((1.01 * 207 + 0.07) * PS, rel=1e-12, abs=0)


@pytest.mark.parametrize("forms, missing", [(("window",), "rc"), (("rc", "full"), "window")])
def test_a_run_without_a_form_fails_naming_the_path(forms, missing):
    runs = [made_up_run("m4_sig3", "sig1", "in_inv", 40.0, 3.0),
            made_up_run("m4_sig8", "sig5", "in_dff", 40.0, 3.0, forms=forms)]
    with pytest.raises(ValueError, match=f"path m4_sig8 sig5 in_dff has no {missing} model run"):
        rlc_rc_rows(runs)


def test_a_value_on_an_edge_falls_in_the_bin_above():
    # 0.15 / 0.05 divides to just under 3 in floating point
    edges, counts = bins([0.1 * PS, 0.149 * PS, 0.15 * PS], WIDTH)
    assert edges / PS == pytest.approx([0.1, 0.15, 0.2], rel=1e-12, abs=0)
    assert counts.tolist() == [2, 1]


def test_bins_cover_negative_and_positive_values():
    edges, counts = bins([0.07 * PS, -0.12 * PS, 0.03 * PS], WIDTH)
    assert edges / PS == pytest.approx([-0.15, -0.1, -0.05, 0.0, 0.05, 0.1], rel=1e-12, abs=1e-15)
    assert counts.tolist() == [1, 0, 0, 1, 1]
    quotients = edges / WIDTH
    assert quotients == pytest.approx(np.round(quotients), rel=0, abs=1e-9)


@pytest.mark.parametrize("value, low", [(0.12, 0.1), (0.0, 0.0), (-0.1, -0.1), (-0.01, -0.05)])
def test_a_single_value_gets_one_bin(value, low):
    edges, counts = bins([value * PS], WIDTH)
    assert edges / PS == pytest.approx([low, low + 0.05], rel=1e-12, abs=1e-15)
    assert counts.tolist() == [1]


@pytest.mark.parametrize("values, width, message", [
    ([], WIDTH, "no values"),
    ([0.1 * PS], 0.0, "must be finite and positive"),
    ([0.1 * PS], math.nan, "must be finite and positive"),
    ([0.1 * PS], -WIDTH, "must be finite and positive"),
    ([0.1 * PS], math.inf, "must be finite and positive"),
    ([0.1 * PS, math.nan], WIDTH, "not finite"),
    ([0.0, 1.0], WIDTH, "more than 100000 bins"),
])
def test_bins_refuse_bad_input(values, width, message):
    with pytest.raises(ValueError, match=message):
        bins(values, width)


@pytest.mark.parametrize("low_ps, high_ps, width_ps", [
    (0.0, 1.0, 0.05), (0.0, 0.3, 0.02), (-2.0, 8.0, 0.5), (-0.004, 0.002, 0.0005), (10.0, 70.0, 5.0)])
def test_bin_width_at_known_spreads(low_ps, high_ps, width_ps):
    values = np.linspace(low_ps, high_ps, 7) * PS
    assert bin_width(values) == pytest.approx(width_ps * PS, rel=1e-12, abs=0)


@pytest.mark.parametrize("spread", np.geomspace(1e-15, 1e-9, 37))
def test_bin_width_gives_ten_to_thirty_bins(spread):
    values = [-0.3 * spread, 0.7 * spread, 0.1 * spread]
    width = bin_width(values)
    assert 10 <= len(bins(values, width)[1]) <= 30
    mantissa = width / 10 ** math.floor(math.log10(width))
    assert min(abs(mantissa - choice) for choice in (1, 2, 5)) < 1e-9


def test_bin_width_without_a_spread():
    assert bin_width([0.6 * PS, 0.6 * PS]) == pytest.approx(0.01 * PS, rel=1e-12, abs=0)
    assert bin_width([0.0, 0.0]) == pytest.approx(1e-15, rel=1e-12, abs=0)


@pytest.mark.parametrize("reverse", [False, True])
def test_spread_per_kind_in_either_order(reverse):
    rows = [made_up_row("in_inv", 0.3, -1.5, "sig0"), made_up_row("in_inv", -0.2, 2.5, "sig1"),
            made_up_row("in_inv", 0.9, 0.4, "sig2"), made_up_row("out_pad", 1.2, -0.6, "sig0"),
            made_up_row("out_pad", 0.4, 0.8, "sig1")]
    if reverse:
        rows.reverse()
    net, load = spread_by_kind(rows, "net_delay"), spread_by_kind(rows, "load_delay")

    assert net["in_inv"].paths == 3 and net["out_pad"].paths == 2
    assert net["in_inv"].minimum == pytest.approx(-0.2 * PS, rel=1e-9, abs=0)
    assert net["in_inv"].median == pytest.approx(0.3 * PS, rel=1e-9, abs=0)
    assert net["in_inv"].maximum == pytest.approx(0.9 * PS, rel=1e-9, abs=0)
    assert net["out_pad"].median == pytest.approx(0.8 * PS, rel=1e-9, abs=0)
    assert load["in_inv"].minimum == pytest.approx(-1.5 * PS, rel=1e-9, abs=0)
    assert load["in_inv"].median == pytest.approx(0.4 * PS, rel=1e-9, abs=0)
    assert load["in_inv"].maximum == pytest.approx(2.5 * PS, rel=1e-9, abs=0)
    assert load["out_pad"].median == pytest.approx(0.1 * PS, rel=1e-9, abs=0)


@pytest.mark.parametrize("reverse", [False, True])
def test_spread_per_case_and_kind_in_either_order(reverse):
    rows = [made_up_row("in_inv", 0.3, -1.5, "sig0"), made_up_row("in_inv", -0.2, 2.5, "sig1"),
            made_up_row("out_pad", 1.2, -0.6, "sig0")]
    if reverse:
        rows.reverse()
    found = spread_by(rows, "net_delay", lambda row: (row.case, row.kind))
    assert sorted(found) == [(rows[0].case, "in_inv"), (rows[0].case, "out_pad")]
    spread = found[rows[0].case, "in_inv"]
    assert spread.paths == 2
    assert (spread.minimum, spread.maximum) == (pytest.approx(-0.2 * PS, rel=1e-9, abs=0),
                                                pytest.approx(0.3 * PS, rel=1e-9, abs=0))
    assert spread.median == pytest.approx(0.05 * PS, rel=1e-9, abs=0)


def three_runs():
    return [made_up_run("m4_sig3", "sig1", "in_inv", 40.0, 3.0),
            made_up_run("m4_sig3", "sig2", "in_inv", 47.0, 2.0),
            made_up_run("m5_pg_sig", "sig0", "out_pad", 200.0, 7.0)]


def test_histogram_png_is_written(tmp_path):
    path = histogram_png(rlc_rc_rows(three_runs()), tmp_path / "rlc_rc.png", "m4_sig3 and m5_pg_sig, corner tt")
    assert path.read_bytes().startswith(b"\x89PNG")


def test_markdown_counts_every_path_and_edge():
    runs = three_runs()
    lines = markdown(rlc_rc_rows(runs), "rlc_rc.png")
    assert "![RLC minus RC histograms](rlc_rc.png)" in lines

    totals = [line for line in lines if line.startswith("| total |")]
    assert len(totals) == 2
    for total in totals:
        assert int(total.split("|")[3]) == 2 * len(runs)
    listed = [line for line in lines if line.startswith("| ") and line.split("|")[1].strip()[:1] in "-0123456789"
              and len(line.split("|")) == 5]
    assert sum(int(line.split("|")[3]) for line in listed) == 2 * 2 * len(runs)

    # the first net delay of the table, 46 ps against 46.53 ps
    first = next(line for line in lines if line.startswith("| m4_sig3 | sig1 | in_inv | rise |"))
    assert "| 46.000 | 46.530 | +0.530 (+1.15 %) |" in first


def test_summary_from_records_leaves_out_each_path(tmp_path):
    from fern.paths.pathreport import rows_from_records, summary

    runs = three_runs()
    records = {}
    for run in runs:
        record = records.setdefault(run.case, {"case": run.case, "command": "fern run", "commit": "abc1234",
                                               "finished": "", "sigma_si": 1e4, "h_si_um": 300, "windowed": True,
                                               "wef": 0.5, "level": 2, "files": [], "paths": []})
        record["paths"].append({"line": run.line, "kind": run.kind, "ps": {
            form: {edge: {name: figure.value / PS for name, figure in figures.items()}
                   for edge, figures in edges.items()} for form, edges in run.figures.items()}})
    assert [row.name for row in rows_from_records(records.values())] == [row.name for row in rlc_rc_rows(runs)]

    folder = tmp_path / "run"
    for name, record in records.items():
        (folder / name).mkdir(parents=True)
        (folder / name / "case.json").write_text(json.dumps(record))
    (folder / "fern.log").write_text("[   12.0 s] m4_sig3 sig1 in_inv: cell path at f_sig 2.7 GHz in 41.5 s\n")
    out = tmp_path / "cell_paths.md"
    summary(folder, out)
    text = out.read_text()
    assert "| m4_sig3 | in_inv | 1 | 41.5 | 41.5 | 41.5 |" in text
    assert "RC (ps)" not in text and (tmp_path / "cell_paths.png").read_bytes().startswith(b"\x89PNG")


def test_summary_of_a_run_without_paths_fails(tmp_path):
    from fern.paths.pathreport import main

    (tmp_path / "run").mkdir()
    assert main([str(tmp_path / "run"), "--out", str(tmp_path / "x.md")]) == 1


# the corner of the cell paths

CORNER = re.compile(r"Corner (\w+) runs the cells at (\S+) C with the core supply \(vccd\) at (\S+) V and the pad "
                    r"supplies \(vddio, vdda\) at (\S+) V\. The wires (?:are at (\S+) C and )?use resistor setting "
                    r"(\w+)\.")


def limits_entry(name):
    with open(LIMITS, "rb") as handle:
        return next(entry for entry in tomllib.load(handle)["corner"] if entry["name"] == name)


@pytest.mark.parametrize("name", ["tt", "ss", "ff"])
def test_corner_sentence_gives_the_limits_file_values(name):
    entry = limits_entry(name)
    text = corner_sentence(load_stack(name), corner_values(name))
    shown = CORNER.fullmatch(text)
    assert shown, text
    corner, temp, vdd, vddio, wire_temp, setting = shown.groups()
    assert corner == name and wire_temp is None
    assert (float(temp), float(vdd), float(vddio)) == (entry["temp"], entry["vdd"], entry["params"]["vddio"])
    # tt names no resistor setting in the limits file, so it runs at nom
    assert setting == entry.get("res", "nom")


def test_corner_sentences_differ():
    assert len({corner_sentence(load_stack(name), corner_values(name)) for name in ("tt", "ss", "ff")}) == 3


def test_corner_sentence_gives_a_wire_temperature_of_its_own():
    text = corner_sentence(load_stack("ss", temp=27), corner_values("ss"))
    corner, temp, _, _, wire_temp, setting = CORNER.fullmatch(text).groups()
    assert (corner, temp, wire_temp, setting) == ("ss", "100", "27", "high")


def test_corner_sentence_of_two_corners_fails():
    with pytest.raises(ValueError, match="stack is of corner tt and the supplies of corner ss"):
        corner_sentence(load_stack("tt"), corner_values("ss"))
