import math

import numpy as np
import pytest
from scipy import sparse

from fern import ngspice
from fern.model import Segment
from fern.netlist import (INTEGRATOR_FARADS, LEAK_OHMS, SCALE, check_written_windowed, element_count,
                          read_windowed, written_form, write_kelement, write_windowed)
from fern.paths.waveform import read_traces
from fern.window import WindowModel
from test_netlist import ORIGIN, dense_window, synthetic_model


def one_segment(resistance, inductance):
    segment = Segment(0, 0, "sig0", 0, "met4", 0.0, 50e-6, 0.0, 1e-6, 5e-6, 0.845e-6)
    return WindowModel(case="single", freq=5e9, segments=(segment,),
                       reluctance=sparse.csr_array([[1.0 / inductance]]),
                       resistance=sparse.csr_array([[resistance]]), wef=0.5, level=2, info=dict(ORIGIN))


def wide_window():
    # twelve segments, so that each B source runs onto a continuation line
    return dense_window(synthetic_model(count=6))


def test_both_forms_read_back_to_the_same_matrices(tmp_path):
    window = wide_window()
    count = len(window.segments)
    for writer, name in ((write_windowed, "chain.sp"), (write_kelement, "kelement.sp")):
        writer(window, tmp_path / name)
        resistance, reluctance = read_windowed(tmp_path / name, count)
        assert np.allclose(resistance, window.resistance, rtol=1e-10, atol=0)
        assert np.allclose(reluctance, window.reluctance, rtol=1e-10, atol=0)
        check_written_windowed(tmp_path / name, count)
    assert any(line.startswith("+ ") for line in (tmp_path / "kelement.sp").read_text().splitlines())
    assert written_form(tmp_path / "chain.sp") == "window"
    assert written_form(tmp_path / "kelement.sp") == "window_k"


def test_kelement_counts_and_header(tmp_path):
    window = wide_window()
    window.reluctance[0, 5] = window.reluctance[5, 0] = 0.0
    count = len(window.segments)
    counts = write_kelement(window, tmp_path / "k.sp")
    assert counts["R"] == counts["B"] == counts["integrators"] == count
    assert counts["B terms"] == count * (count - 1)
    assert counts["G terms"] == count + count * count - 2
    assert counts["L"] == counts["E terms"] == counts["K"] == 0
    assert element_count(counts) == count + counts["B terms"] + counts["G terms"] + 2 * count
    text = (tmp_path / "k.sp").read_text()
    assert "GK0_5 " not in text and "GK5_0 " not in text
    assert f"* leak       time constant {LEAK_OHMS * INTEGRATOR_FARADS:.12g} s" in text
    card = next(line for line in text.splitlines() if line.startswith("GK3_3 "))
    assert float(card.split()[-1]) == pytest.approx(window.reluctance[3, 3] * INTEGRATOR_FARADS * SCALE, rel=1e-11)


def test_leak_is_far_below_the_branch_resistance(tmp_path):
    window = wide_window()
    write_kelement(window, tmp_path / "k.sp")
    header = next(line for line in (tmp_path / "k.sp").read_text().splitlines() if line.startswith("* leak"))
    share = float(header.split("at most ")[1].split()[0])
    expected = np.max(np.diag(np.linalg.inv(window.reluctance)) / (LEAK_OHMS * INTEGRATOR_FARADS)
                      / np.diag(window.resistance))
    assert share == pytest.approx(expected, rel=1e-2)
    assert share < 1e-6


def altered(tmp_path, source, card_start, change):
    text = source.read_text()
    card = next(line for line in text.splitlines() if line.startswith(card_start))
    path = tmp_path / f"altered_{card_start.strip()}.sp"
    path.write_text(text.replace(card + "\n", change(card)))
    return path


def test_kelement_reader_refuses_broken_netlists(tmp_path):
    window = wide_window()
    count = len(window.segments)
    path = tmp_path / "k.sp"
    write_kelement(window, path)

    def flip(card):
        fields = card.split()
        return " ".join(fields[:-1] + [f"{-float(fields[-1]):.12g}"]) + "\n"

    with pytest.raises(ValueError, match="written reluctance is not symmetric between segments 0 and 1"):
        check_written_windowed(altered(tmp_path, path, "GK0_1 ", flip), count)
    with pytest.raises(ValueError, match="one RX card for each of 12 segments"):
        read_windowed(altered(tmp_path, path, "RX2 ", lambda card: ""), count)
    with pytest.raises(ValueError, match="RX2 must tie integrator node s2_x to ground"):
        read_windowed(altered(tmp_path, path, "RX2 ", lambda card: card.replace(" 0 ", " s1_x ") + "\n"), count)
    with pytest.raises(ValueError, match="GK1_2 must feed s1_x from the inductive voltage of branch 2"):
        swapped = altered(tmp_path, path, "GK1_2 ", lambda card: " ".join(
            card.split()[:3] + card.split()[3:5][::-1] + card.split()[5:]) + "\n")
        read_windowed(swapped, count)
    with pytest.raises(ValueError, match="value 'abc' is not a number"):
        read_windowed(altered(tmp_path, path, "CX4 ", lambda card: card.rsplit(" ", 1)[0] + " abc\n"), count)
    with pytest.raises(ValueError, match="is not a card of a K-element netlist"):
        read_windowed(altered(tmp_path, path, "GL3 ", lambda card: "GL3 a b\n"), count)
    with pytest.raises(ValueError, match="BR0 is not a sum of gains times integrator voltages"):
        read_windowed(altered(tmp_path, path, "BR0 ", lambda card: card.replace("*v(s1_x)", "*i(V1)") + "\n"),
                      count)
    with pytest.raises(ValueError, match="one R card for each of 13 segments"):
        read_windowed(path, count + 1)
    (tmp_path / "headless.sp").write_text("\n".join(line for line in path.read_text().splitlines()
                                                    if not line.startswith("* model")) + "\n")
    with pytest.raises(ValueError, match="the header names no model form"):
        read_windowed(tmp_path / "headless.sp", count)


def test_kelement_step_response_is_that_of_r_and_l(tmp_path):
    # one segment of 2 ohm and 100 pH driven by a 1 V ramp of 1 ps, far end grounded:
    # i(t) = (V / R)(1 - exp(-t R / L)) delayed by half the ramp, tau_RL = 50 ps
    ohms, henries, volts, ramp = 2.0, 100e-12, 1.0, 1e-12
    model = one_segment(ohms, henries)
    write_kelement(model, tmp_path / "segment.sp", "segment")
    deck = "\n".join(["one segment in the K-element form, RL step", '.include "segment.sp"', ".options klu",
                      f"vsrc near 0 pwl(0 0 {ramp} {volts})", "xsegment near 0 segment", ".control",
                      "set num_threads=1", "tran 0.05p 300p 0 0.05p",
                      "write step.raw v(near) i(vsrc)", "quit", ".endc", ".end"])
    raw = ngspice.run(deck, tmp_path, "step")
    time, (source_current,) = read_traces(raw, ["i(vsrc)"])
    current = -source_current
    tau = henries / ohms

    def ramp_response(t):
        t = np.maximum(t, 0.0)
        return volts / (ohms * ramp) * (t - tau * (1 - np.exp(-t / tau)))

    expected = ramp_response(time) - ramp_response(time - ramp)
    error = np.max(np.abs(current - expected)) / (volts / ohms)
    assert error < 1e-5, f"K-element step response off by {error:.3g} of V/R"
    halfway = np.interp(tau + ramp / 2, time, current) / (volts / ohms)
    assert halfway == pytest.approx(1 - math.exp(-1), abs=2e-3)
