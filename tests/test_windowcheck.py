import tomllib
from pathlib import Path

import pytest

from fern.geometry import load_cases
from fern.pending import read_rows, window_misses
from fern.windowcheck import worst_row


def row(port, freq, error):
    return {"port": port, "freq": freq, "error": error}


def test_worst_row_in_both_orders():
    first, second = row("sig0_gnd", 1e9, 0.02), row("sig1_gnd", 2e10, 0.051)
    assert worst_row([first, second]) == ("sig1_gnd@20GHz", 0.051)
    assert worst_row([second, first]) == ("sig1_gnd@20GHz", 0.051)


def test_worst_row_rejects_empty_and_nan():
    with pytest.raises(ValueError):
        worst_row([])
    with pytest.raises(ValueError):
        worst_row([row("sig0_gnd", 1e9, float("nan"))])


def test_window_misses_come_from_the_pending_list(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("todo:spef  not built\nmiss:window_z_m9  12 % at 20 GHz\n")
    assert window_misses(pending) == {"m9": "12 % at 20 GHz"}
    pending.write_text("miss:window_z_m9 one-space\n")
    with pytest.raises(Exception):
        window_misses(pending)


def test_every_case_has_a_gating_window_row_or_a_listed_miss():
    config = tomllib.loads(Path("signoff/fern.toml").read_text())
    rows = {row["name"]: row for row in config["spec"]}
    misses = window_misses()
    keys = {key for key, _ in read_rows("signoff/pending")}
    for name in load_cases():
        spec = rows[f"window_z_{name}"]
        assert spec["max"] == 5
        if name in misses:
            assert spec.get("stretch") is True
            assert f"miss:window_z_{name}" in keys
        else:
            assert not spec.get("stretch", False), f"{name} gates nothing but is not listed as a miss"
    assert set(misses) <= set(load_cases())


def test_each_comparison_extracts_in_a_folder_of_its_own(tmp_path, monkeypatch):
    # the window_z bench runs one comparison per frequency in parallel with one run root
    from fern.parasitics import capacitance
    from fern.tech import load_stack
    from fern.windowcheck import compare_case

    folders = []

    def recording(case, gds, run_dir):
        folders.append(run_dir)
        raise capacitance.CapacitanceError("stopped after the folder was chosen")

    monkeypatch.setattr(capacitance, "extract", recording)
    for freq in (1e9, 20e9):
        with pytest.raises(capacitance.CapacitanceError, match="stopped"):
            compare_case("m4_sig3", load_stack("tt"), freqs=[freq], run_root=tmp_path)
    assert len(folders) == 2 and folders[0] != folders[1]
    assert all(Path(folder).parent == tmp_path / "m4_sig3" for folder in folders)


def test_shorted_comparison_below_half_the_resonance():
    from dataclasses import replace

    from fern.common import committed_case
    from fern.windowcheck import shorted_below

    case = committed_case("m5_pg_sig")
    peaks = {"sig0_vss": [18.4e9], "sig0_vdd": [19.3e9, 30e9], "sig0_gnd": [12e9]}
    chosen = shorted_below(case, peaks, 9.1e9)
    assert [port.name for port in chosen.ports] == ["sig0_vss_shorted", "sig0_vdd_shorted"]
    assert all(port.far_end_ohms is None for port in chosen.ports)
    # sig0_vss: 9.3 GHz is past half of 18.4 GHz; sig0_vdd: the lowest peak counts
    assert [port.name for port in shorted_below(case, peaks, 9.3e9).ports] == ["sig0_vdd_shorted"]
    assert shorted_below(case, peaks, 9.7e9).ports == ()
    # a port with no resistor or no resonance found is never added
    assert shorted_below(replace(case, ports=case.ports[:3]), peaks, 1e9).ports == ()
    assert shorted_below(case, {}, 1e9).ports == ()


def test_worst_form_difference_in_both_orders():
    first, second = row("sig0_gnd", 1e9, 0.5), row("sig1_gnd", 2e10, 0.1)
    first["form_error"], second["form_error"] = 2e-8, 3e-7
    assert worst_row([first, second], "form_error") == ("sig1_gnd@20GHz", 3e-7)
    assert worst_row([second, first], "form_error") == ("sig1_gnd@20GHz", 3e-7)


def test_unknowns_match_a_hand_count(tmp_path):
    from fern import ngspice
    from fern.netlist import pins, write_full, write_kelement, write_windowed
    from fern.windowcheck import unknowns
    from test_netlist import dense_window, synthetic_model

    # two lines of four segments: ten line nodes
    model = synthetic_model()
    window = dense_window(model)
    window.reluctance[0, 5] = window.reluctance[5, 0] = 0.0
    window.resistance[0, 5] = window.resistance[5, 0] = 0.0

    # full: nodes r, h and v of each branch, currents of its B, V and L
    write_full(model, tmp_path / "full.sp", "full")
    assert unknowns(tmp_path / "full.sp", "full", pins(model), tmp_path / "full") == 10 + 3 * 8 + 3 * 8

    # K-element: nodes r, m and x of each branch, the current of its B
    write_kelement(window, tmp_path / "k.sp", "k")
    assert unknowns(tmp_path / "k.sp", "k", pins(window), tmp_path / "k") == 10 + 3 * 8 + 8

    # chain: each E term adds a node and a current; each L adds a current;
    # 8 x 7 mutual R terms and 8 x 7 K terms, one of each pair of 0 and 5 dropped twice
    write_windowed(window, tmp_path / "chain.sp", "chain")
    terms = 2 * (8 * 7 - 2)
    assert unknowns(tmp_path / "chain.sp", "chain", pins(window), tmp_path / "chain") == 10 + 8 + 2 * terms + 8

    with pytest.raises(ngspice.NgspiceError):
        unknowns(tmp_path / "missing.sp", "k", pins(window), tmp_path / "missing")


def test_unknowns_need_the_count_in_the_log(tmp_path, monkeypatch):
    from fern import ngspice
    from fern.netlist import pins, write_kelement
    from fern.windowcheck import unknowns
    from test_netlist import dense_window, synthetic_model

    window = dense_window(synthetic_model())
    write_kelement(window, tmp_path / "k.sp", "k")

    def garbled(deck, run_dir, name, timeout):
        (Path(run_dir) / f"{name}.log").write_text("Circuit Equations = many\n")
        return Path(run_dir) / f"{name}.raw"

    (tmp_path / "run").mkdir()
    monkeypatch.setattr(ngspice, "run", garbled)
    with pytest.raises(ValueError, match="printed 0 circuit equation counts"):
        unknowns(tmp_path / "k.sp", "k", pins(window), tmp_path / "run")
