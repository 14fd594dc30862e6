import importlib.util
import os
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from fern.paths import cellpath
from fern.paths.cellpath import (LOAD_FIGURES, TOTAL_FIGURES, Corner, differences, load_bound, run_path,
                                 total_bound)
from fern.paths.pathreport import markdown, rlc_rc_rows
from fern.paths.waveform import Figure

ROOT = Path(__file__).resolve().parent.parent
PS = 1e-12
TT = Corner("tt", 1.8, 3.3, 25.0)


def bench(name):
    spec = importlib.util.spec_from_file_location(f"bench_{name}", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# path bench

# figures in ps of each model form and edge; window minus full changes sign between the edges
PATH_PS = {
    "rc": {"rise": {"load_delay": 90, "net_delay": 10, "load_slew": 45, "total_delay": 290},
           "fall": {"load_delay": 92, "net_delay": 10, "load_slew": 46, "total_delay": 292}},
    "window": {"rise": {"load_delay": 104, "net_delay": 12, "load_slew": 50, "total_delay": 300},
               "fall": {"load_delay": 95, "net_delay": 12, "load_slew": 48, "total_delay": 310}},
    "full": {"rise": {"load_delay": 100, "net_delay": 11, "load_slew": 49, "total_delay": 305},
             "fall": {"load_delay": 100, "net_delay": 11, "load_slew": 50, "total_delay": 300}},
}
NETLISTS = {"rc": "RC-limit netlist", "window": "windowed (K-element form) netlist", "full": "full netlist"}


@pytest.fixture
def path_run(tmp_path, monkeypatch):
    """run_path through the RC limit, windowed and full models, with each
    model's figures taken from PATH_PS by the model written into the run
    folder, and no extraction or ngspice."""
    import fern.parasitics.capacitance
    import fern.peec
    import fern.window

    def model(form):
        return SimpleNamespace(form=form, nets=["sig0", "sig1", "sig2"], segments=[], capacitance=None)

    def write(model, form, folder):
        (Path(folder) / "model.txt").write_text(model.form)
        return f"m4_sig3_{model.form}"

    def measure(raw, *args, **keywords):
        form = (Path(raw).parent / "model.txt").read_text()
        return {edge: {name: Figure(name, value * PS, "made up", (0.5,), (0.0, 1.8), "far", Path(raw), edge)
                       for name, value in dict(PATH_PS[form][edge], driver_slew=80).items()}
                for edge in ("rise", "fall")}

    monkeypatch.setattr(fern.parasitics.capacitance, "rc_limit", lambda *args, **keywords: model("rc"))
    monkeypatch.setattr(fern.window, "window_model", lambda *args, **keywords: model("window"))
    monkeypatch.setattr(fern.peec, "full_model", lambda *args, **keywords: [model("full")])
    monkeypatch.setattr(cellpath, "write_simulated", write)
    monkeypatch.setattr(cellpath, "path_deck", lambda *args, **keywords: "* deck\n")
    monkeypatch.setattr(cellpath.ngspice, "run",
                        lambda deck, folder, name, timeout=None, memo=None: Path(folder) / f"{name}.raw")
    monkeypatch.setattr(cellpath, "nodeset_text", lambda raw: "")
    monkeypatch.setattr(cellpath, "measure", measure)
    return run_path(SimpleNamespace(name="m4_sig3"), None, "sig1", "in_clk", tmp_path, None,
                    SimpleNamespace(segments=[]), SimpleNamespace(source="kit", netlists="plain"), TT, forms=("rc", "window", "full"))


def test_path_run_files_each_model_under_its_own_form(path_run):
    for form, edges in PATH_PS.items():
        for edge, figures in edges.items():
            for name, value in figures.items():
                figure = path_run.figures[form][edge][name]
                assert figure.value == pytest.approx(value * PS, rel=1e-12, abs=0), (form, edge, name)
                assert figure.method == f"made up, {NETLISTS[form]}"


def test_path_bench_prints_window_minus_full(path_run):
    lines = [bench("path_window").difference_line(difference)
             for difference in differences([path_run], LOAD_FIGURES, load_bound)
             + differences([path_run], TOTAL_FIGURES, total_bound)]
    expected = []
    for figure in LOAD_FIGURES + TOTAL_FIGURES:
        for edge in ("rise", "fall"):
            full, window = PATH_PS["full"][edge][figure], PATH_PS["window"][edge][figure]
            expected.append(f"# m4_sig3 sig1 in_clk {edge} {figure}: full {full:.4f} ps, windowed {window:.4f} ps, "
                            f"{window - full:+.4f} ps ({100 * (window - full) / full:+.4f} %), ")
    assert len(lines) == len(expected)
    for line, start in zip(sorted(lines), sorted(expected)):
        assert line.startswith(start)

    # both signs occur, so a swap of the two models changes every row
    assert "rise load_delay: full 100.0000 ps, windowed 104.0000 ps, +4.0000 ps (+4.0000 %)" in "\n".join(lines)
    assert "fall load_delay: full 100.0000 ps, windowed 95.0000 ps, -5.0000 ps (-5.0000 %)" in "\n".join(lines)


def test_path_bench_labels_each_figure_with_its_netlist(path_run):
    lines = bench("path_window").run_lines(path_run)
    assert lines[0].startswith("# m4_sig3 sig1 in_clk: f_sig ")
    for form in PATH_PS:
        printed = [line for line in lines if line.startswith(f"#   {form}: ")]
        assert len(printed) == 2 * 5
        assert all(f", made up, {NETLISTS[form]}, raw file " in line for line in printed)
        for edge in ("rise", "fall"):
            start = f"#   {form}: load_delay {PATH_PS[form][edge]['load_delay']:.4g} ps, {edge} at far, "
            assert sum(line.startswith(start) for line in printed) == 1


def test_path_report_rows_take_the_windowed_model(path_run):
    rows = rlc_rc_rows([path_run])
    assert [row.edge for row in rows] == ["rise", "fall"]
    for row in rows:
        for figure in ("load_delay", "net_delay", "load_slew", "total_delay"):
            compared = row.figure(figure)
            assert compared.rc == pytest.approx(PATH_PS["rc"][row.edge][figure] * PS, rel=1e-12, abs=0)
            assert compared.rlc == pytest.approx(PATH_PS["window"][row.edge][figure] * PS, rel=1e-12, abs=0)

    # net delay RC and RLC, load-pin delay RC, RLC and RLC minus RC
    table = [line for line in markdown(rows, "paths.png") if line.startswith("| m4_sig3 | sig1 | in_clk |")]
    cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in table]
    assert [row[4:6] + row[7:10] for row in cells] == [
        ["10.000", "12.000", "90.000", "104.000", "+14.000 (+15.56 %)"],
        ["10.000", "12.000", "92.000", "95.000", "+3.000 (+3.26 %)"]]


# image bench

@pytest.mark.parametrize("words, mode", [(["range"], "range"), (["nomode"], "nomode"),
                                         (["locked", "range"], "locked range")])
def test_image_bench_refuses_a_wrong_mode_at_once(tmp_path, words, mode):
    # run from a scratch folder with a time-out, because a bench that ran the
    # range study would take minutes and write its report into the folder
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "image_l.py"), *words], cwd=tmp_path,
                            env=dict(os.environ, PYTHONPATH=str(ROOT)), capture_output=True, text=True, timeout=60)
    assert result.returncode == 1 and result.stdout == ""
    assert result.stderr.splitlines() == [f"image_l: mode {mode!r} is not allowed, the bench runs locked"]


def test_image_bench_runs_the_locked_grid_alone(monkeypatch):
    import fern.imagecheck

    calls = []
    monkeypatch.setattr(fern.imagecheck, "main", lambda argv: calls.append(argv) or 0)
    image = bench("image_l")
    assert image.main([]) == 0 and image.main(["locked"]) == 0
    assert calls == [["--jobs", "1", "locked"]] * 2
    with pytest.raises(SystemExit, match="^image_l: mode 'range' is not allowed, the bench runs locked$"):
        image.main(["range"])
    assert len(calls) == 2
