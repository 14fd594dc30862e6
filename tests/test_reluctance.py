import numpy as np
import pytest

from fern.common import committed_case
from fern.netlist import reluctance_gains, write_windowed
from fern.network import compare, shorted, solve_ports, spice_ports, worst
from fern.peec import full_model
from fern.tech import load_stack
from fern.window import WindowModel


def dense_window(full):
    return WindowModel(case=full.case, freq=full.freq, segments=full.segments,
                       reluctance=np.linalg.inv(full.inductance), resistance=full.resistance.copy(),
                       wef=0.5, level=99, info=dict(full.info))


@pytest.fixture(scope="module")
def pg_sig(tmp_path_factory):
    # shorted far ends, as the design review measured the printed gain
    case = shorted(committed_case("m5_pg_sig"))
    full = full_model(case, load_stack("tt"), [5e9], f_max=20e9)[0]
    folder = tmp_path_factory.mktemp("pg_sig")
    return case, full, spice_ports(full, case, folder / "full"), folder


def test_gain_is_minus_k_ij_over_k_ii():
    reluctance = np.array([[4.0, -1.0], [-1.0, 2.0]])
    assert np.allclose(reluctance_gains(reluctance).toarray(), [[0.0, 0.25], [0.5, 0.0]])


def test_reluctance_form_with_every_term_matches_the_inductance_form(pg_sig):
    case, full, z_full, folder = pg_sig
    z_window = spice_ports(dense_window(full), case, folder / "derived", writer=write_windowed, form="window")
    port, error = worst(compare(z_window, z_full))
    assert error < 1e-6, f"{port}: {error:.3g}"


def test_printed_gain_misses_on_unequal_self_terms(pg_sig):
    # the printed caption's K_ij/K_jj equals the derived gain only when K_ii = K_jj
    case, full, z_full, folder = pg_sig
    window = dense_window(full)
    reluctance = window.reluctance
    printed = -reluctance / np.diag(reluctance)[None, :]
    np.fill_diagonal(printed, 0.0)
    self_terms = np.diag(reluctance)
    assert self_terms.max() / self_terms.min() > 1.1
    z_printed = spice_ports(window, case, folder / "printed", form="printed",
                            writer=lambda model, path, subckt: write_windowed(model, path, subckt, gains=printed))
    port, error = worst(compare(z_printed, z_full))
    print(f"printed gain K_ij/K_jj on m5_pg_sig at 5 GHz misses by {100 * error:.1f} % at {port}")
    assert error > 0.01


def test_windowed_netlist_structure(tmp_path, pg_sig):
    case, full, _, _ = pg_sig
    window = dense_window(full)
    window.reluctance[0, 5] = window.reluctance[5, 0] = 0.0
    window.resistance[1, 7] = window.resistance[7, 1] = 0.0
    count = len(full.segments)
    counts = write_windowed(window, tmp_path / "w.sp")
    assert counts["R"] == counts["L"] == count
    assert counts["E terms"] == counts["E"] == 2 * count * (count - 1) - 4
    assert counts["ER terms"] == counts["EK terms"] == count * (count - 1) - 2
    text = (tmp_path / "w.sp").read_text()
    assert "EK0_5 " not in text and "ER1_7 " not in text
    line = next(row for row in text.splitlines() if row.startswith("L3 "))
    assert float(line.split()[-1]) == pytest.approx(1 / window.reluctance[3, 3], rel=1e-11)


def test_windowed_writer_rejects_bad_matrices(tmp_path, pg_sig):
    case, full, _, _ = pg_sig
    window = dense_window(full)
    window.reluctance[2, 2] = -1.0
    with pytest.raises(ValueError, match="self term"):
        write_windowed(window, tmp_path / "bad.sp")
    window = dense_window(full)
    window.resistance[0, 1] = np.nan
    with pytest.raises(ValueError, match="finite"):
        write_windowed(window, tmp_path / "bad.sp")


def test_numpy_solve_of_the_reluctance_form(pg_sig):
    # K = L^-1 with every term must give the full model's port impedances, and the
    # written windowed netlist in ngspice must give the numpy solve of its own equations
    case, full, z_full, folder = pg_sig
    window = dense_window(full)
    window.reluctance[0, 5] = window.reluctance[5, 0] = 0.5 * window.reluctance[0, 5]
    port, error = worst(compare(solve_ports(dense_window(full), case), solve_ports(full, case)))
    assert error < 1e-9, f"{port}: {error:.3g}"
    z_spice = spice_ports(window, case, folder / "solved", writer=write_windowed, form="window")
    z_numpy = solve_ports(window, case)
    port, error = worst(compare(z_spice, z_numpy))
    assert error < 1e-7, f"{port}: {error:.3g}"
    port, error = worst(compare(z_numpy, z_full))
    assert error > 1e-6, f"{port}: a halved K term left the impedances at {error:.3g}"
