import re
from pathlib import Path

import numpy as np
import pytest

from fern.model import Segment, SegmentModel
from fern.window import WindowModel
from fern.netlist import check_written_windowed, read_windowed, subckt_name, write_full, write_windowed
from fern.provenance import fern_version

SEGMENT_LENGTH = 50e-6
ORIGIN = {"kit": "sky130A", "corner": "tt", "temp": 25.0, "res_setting": "nom", "sigma_si": 1e4, "h_si": 300e-6}


def synthetic_model(nets=("sig0", "sig1"), count=4, freq=1e9, seed=1, case="pair"):
    rng = np.random.default_rng(seed)
    segments = []
    for line, net in enumerate(nets):
        for position in range(count):
            segments.append(Segment(len(segments), line, net, position, "met4",
                                    position * SEGMENT_LENGTH, (position + 1) * SEGMENT_LENGTH,
                                    line * 2e-6, 1e-6, 5e-6, 0.845e-6))

    # exponential kernels over jittered positions stay positive definite
    where = np.array([(s.position + rng.uniform(-0.1, 0.1), s.line + rng.uniform(-0.1, 0.1))
                      for s in segments])
    distance = np.linalg.norm(where[:, None, :] - where[None, :, :], axis=-1)
    size = len(segments)
    ones = np.ones((size, size))
    inductance_shape = 0.3 * ones + 0.7 * np.exp(-distance / 1.5)
    resistance_shape = 0.1 * ones + 0.2 * np.exp(-distance) + 0.7 * np.eye(size)

    inductance_scale = np.sqrt(30e-12 * rng.uniform(0.8, 1.2, size))
    resistance_scale = np.sqrt(rng.uniform(0.8, 1.2, size))
    inductance = inductance_shape * np.outer(inductance_scale, inductance_scale)
    resistance = resistance_shape * np.outer(resistance_scale, resistance_scale)
    return SegmentModel(case, freq, tuple(segments), resistance, inductance, info=dict(ORIGIN))


def elements(path):
    cards = []
    for line in path.read_text().splitlines():
        if line.startswith("+"):
            cards[-1] += line[1:].strip()
        elif line and line[0] not in "*.":
            cards.append(line)
    return [card.split() for card in cards]


def test_counts_and_values(tmp_path):
    model = synthetic_model()
    size = len(model.segments)
    path = tmp_path / "pair_full.sp"
    counts = write_full(model, path)
    assert counts == {"R": size, "L": size, "K": size * (size - 1) // 2, "E": 0,
                      "B": size, "V": size, "C": 0, "G": 0, "E terms": 0, "B terms": size * (size - 1),
                      "ER terms": 0, "EK terms": 0, "G terms": 0, "integrators": 0}

    written = elements(path)
    for kind in "RLKEBV":
        assert sum(1 for line in written if line[0][0].upper() == kind) == counts[kind]

    for name, first, second, value in (line for line in written if line[0][0] == "K"):
        i, j = int(first[1:]), int(second[1:])
        assert name == f"K{i}_{j}" and i < j
        expected = model.inductance[i, j] / np.sqrt(model.inductance[i, i] * model.inductance[j, j])
        assert float(value) == pytest.approx(expected, rel=1e-11)
        assert 0.3 <= float(value) < 1

    for line in written:
        if line[0][0] == "B":
            i = int(line[0][1:])
            others = [j for j in range(size) if j != i]
            assert len(line) == 4 and line[3].startswith("V=")
            terms = re.findall(r"([-+][^*]+)\*i\(V(\d+)\)", line[3][2:])
            assert "".join(f"{value}*i(V{j})" for value, j in terms) == line[3][2:]
            assert [int(j) for _, j in terms] == others
            for j, (value, _) in zip(others, terms):
                assert float(value) == pytest.approx(model.resistance[i, j], rel=1e-11)
        if line[0][0] in "RL":
            i = int(line[0][1:])
            matrix = model.resistance if line[0][0] == "R" else model.inductance
            assert float(line[3]) == pytest.approx(matrix[i, i], rel=1e-11)


def test_header_pins_and_chain(tmp_path):
    model = synthetic_model()
    path = tmp_path / "model.sp"
    write_full(model, path, subckt="pair_one")
    text = path.read_text().splitlines()
    assert text[0].startswith("* FERN full model of case pair: self R and L per segment")
    assert text[11] == ".subckt pair_one sig0_0 sig0_4 sig1_0 sig1_4"
    assert text[-1] == ".ends pair_one"

    # branch of segment 5 runs from sig1_1 through R, its B source, V, L to sig1_2
    branch = [line for line in elements(path) if re.match(r"[RBVL]5$", line[0])]
    assert [line[0] for line in branch] == ["R5", "B5", "V5", "L5"]
    assert branch[0][:2] == ["R5", "sig1_1"]
    assert branch[-1][2] == "sig1_2"
    for previous, following in zip(branch, branch[1:]):
        assert previous[2] == following[1]


def test_zero_mutual_resistance_writes_no_term(tmp_path):
    model = synthetic_model()
    model.resistance[0, 1] = model.resistance[1, 0] = 0.0
    counts = write_full(model, tmp_path / "model.sp")
    assert counts["B terms"] == 8 * 7 - 2


def test_symmetry_limit(tmp_path):
    model = synthetic_model()
    scale = np.sqrt(model.resistance[2, 2] * model.resistance[6, 6])
    model.resistance[2, 6] += 0.5e-9 * scale
    write_full(model, tmp_path / "inside.sp")
    model.resistance[2, 6] += 1.5e-9 * scale
    with pytest.raises(ValueError, match=r"resistance matrix is not symmetric between segments 2 .* and 6"):
        write_full(model, tmp_path / "past.sp")


def test_coupling_limit(tmp_path):
    model = synthetic_model()
    bound = np.sqrt(model.inductance[1, 1] * model.inductance[6, 6])
    model.inductance[1, 6] = model.inductance[6, 1] = bound * (1 - 1e-9)
    write_full(model, tmp_path / "inside.sp")
    model.inductance[1, 6] = model.inductance[6, 1] = bound
    with pytest.raises(ValueError, match=r"coupling coefficient .* segments 1 \(sig0 position 1\) "
                                         r"and 6 \(sig1 position 2\)"):
        write_full(model, tmp_path / "past.sp")
    model.inductance[1, 6] = model.inductance[6, 1] = -1.01 * bound
    with pytest.raises(ValueError, match="coupling coefficient -1.01"):
        write_full(model, tmp_path / "negative.sp")


def test_self_terms(tmp_path):
    model = synthetic_model()
    model.resistance[3, 3] = 0.0
    with pytest.raises(ValueError, match=r"resistance matrix has self term 0 at segment 3"):
        write_full(model, tmp_path / "model.sp")
    model = synthetic_model()
    model.inductance[4, 4] = -1e-12
    with pytest.raises(ValueError, match=r"inductance matrix has self term -1e-12 at segment 4"):
        write_full(model, tmp_path / "model.sp")


def test_garbled_matrices(tmp_path):
    model = synthetic_model()
    model.inductance = model.inductance[:, :-1]
    with pytest.raises(ValueError, match="must be square"):
        write_full(model, tmp_path / "model.sp")
    model = synthetic_model()
    model.resistance = model.resistance[:-1, :-1]
    with pytest.raises(ValueError, match="7 square for 8 segments"):
        write_full(model, tmp_path / "model.sp")
    model = synthetic_model()
    model.resistance[0, 5] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        write_full(model, tmp_path / "model.sp")
    assert not (tmp_path / "model.sp").exists()


def header_fields(path) -> dict[str, str]:
    fields = {}
    for line in Path(path).read_text().splitlines()[1:]:
        if not line.startswith("* "):
            break
        key, value = line[2:].split(None, 1)
        fields[key] = value
    return fields


def test_header_traces_the_model(tmp_path):
    model = synthetic_model(freq=2.5e9)
    write_full(model, tmp_path / "model.sp")
    fields = header_fields(tmp_path / "model.sp")
    assert fields.pop("fern").startswith(f"{fern_version()}, commit ")
    assert fields == {"case": "pair", "model": "full", "corner": "tt (sky130A, 25 C, resistor setting nom)",
                      "frequency": "2500000000 Hz", "sigma_si": "10000 S/m", "h_si": "300 um",
                      "wef": "none (full model, every segment pair coupled)",
                      "level": "none (full model, every segment pair coupled)", "C": "none"}
    assert ".subckt pair_full_tt_2p5ghz " in (tmp_path / "model.sp").read_text()


def test_subcircuit_names_differ_by_form_corner_and_frequency():
    model = synthetic_model()
    names = set()
    for freq in (1e9, 2e9, 2.5e9, 20e9):
        for corner in ("tt", "ss"):
            for form in ("full", "window"):
                model.freq, model.info["corner"] = freq, corner
                names.add(subckt_name(model, form))
    assert len(names) == 16
    model.freq, model.info["corner"] = 20e9, "ff"
    assert subckt_name(model, "window") == "pair_window_ff_20ghz"


@pytest.mark.parametrize("key", ["corner", "sigma_si", "h_si"])
def test_untraceable_model_is_refused(tmp_path, key):
    model = synthetic_model()
    del model.info[key]
    with pytest.raises(ValueError, match=f"does not give its {key}|corner None"):
        write_full(model, tmp_path / "model.sp")
    assert not (tmp_path / "model.sp").exists()


def dense_window(model, reluctance=None):
    reluctance = np.linalg.inv(model.inductance) if reluctance is None else reluctance
    return WindowModel(case=model.case, freq=model.freq, segments=model.segments, reluctance=reluctance,
                       resistance=model.resistance.copy(), wef=0.5, level=99, info=dict(model.info))


def test_written_windowed_network_reads_back(tmp_path):
    window = dense_window(synthetic_model())
    path = tmp_path / "window.sp"
    write_windowed(window, path)
    resistance, reluctance = read_windowed(path, len(window.segments))
    assert np.allclose(resistance, window.resistance, rtol=1e-10, atol=0)
    assert np.allclose(reluctance, window.reluctance, rtol=1e-10, atol=0)
    check_written_windowed(path, len(window.segments))

    # one reluctance gain of the wrong sign breaks the symmetry of the written K
    text = path.read_text()
    card = next(line for line in text.splitlines() if line.startswith("EK0_1 "))
    fields = card.split()
    flipped = " ".join(fields[:-1] + [f"{-float(fields[-1]):.12g}"])
    (tmp_path / "flipped.sp").write_text(text.replace(card, flipped))
    with pytest.raises(ValueError, match="written reluctance is not symmetric between segments"):
        check_written_windowed(tmp_path / "flipped.sp", len(window.segments))

    # a symmetric K with a mutual term above its self terms is not positive definite
    reluctance = np.array(window.reluctance)
    reluctance[0, 1] = reluctance[1, 0] = 1.5 * np.sqrt(reluctance[0, 0] * reluctance[1, 1])
    write_windowed(dense_window(synthetic_model(), reluctance), tmp_path / "indefinite.sp")
    with pytest.raises(ValueError, match="written reluctance is not positive definite"):
        check_written_windowed(tmp_path / "indefinite.sp", len(window.segments))

    card = next(line for line in text.splitlines() if line.startswith("L3 "))
    (tmp_path / "garbled.sp").write_text(text.replace(card, "L3 a b"))
    with pytest.raises(ValueError, match="is not a card of a windowed netlist"):
        check_written_windowed(tmp_path / "garbled.sp", len(window.segments))
    with pytest.raises(ValueError, match="one R and one L for each of 9 segments"):
        check_written_windowed(path, len(window.segments) + 1)
