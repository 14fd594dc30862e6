import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy import sparse

from fern.model import ORIGIN, SegmentModel, SegmentSet, origin
from fern.provenance import fern_commit, fern_version

SYMMETRY = 1e-9
FORMS = {"full": "full", "window": "windowed", "window_k": "windowed (K-element form)", "rc": "RC-limit"}
WINDOWED = ("window", "window_k")
COUNTED = ("R", "L", "K", "E", "B", "V", "C", "G", "E terms", "B terms", "ER terms", "EK terms", "G terms",
           "integrators")
TERMS_PER_LINE = 8
NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*\Z")


def _number(value: float) -> str:
    return f"{value:.12g}"


def _label(model: SegmentModel, index: int) -> str:
    segment = model.segments[index]
    return f"{index} ({segment.net} position {segment.position})"


@dataclass
class RCModel(SegmentSet):
    """RC limit of a case: R_DC of every segment at the corner and the
    extracted capacitance, with nothing inductive."""

    case: str
    segments: tuple
    r_dc: np.ndarray
    capacitance: object
    info: dict = field(default_factory=dict)
    freq = None

    def impedance(self) -> np.ndarray:
        return np.diag(np.asarray(self.r_dc, dtype=float)).astype(complex)


def rc_model(case, stack, segments, capacitance) -> RCModel:
    r_dc = np.array([stack.r_dc(segment.layer, segment.width, segment.length) for segment in segments])
    return RCModel(case=case.name, segments=tuple(segments), r_dc=r_dc, capacitance=capacitance,
                   info=origin(case, stack))


def subckt_name(model, form: str) -> str:
    """Subcircuit name of one case, model form, corner and frequency, so that
    netlists of several frequencies or corners can share one deck. The RC
    limit has no frequency."""
    corner = model.info.get("corner")
    if form == "rc":
        name = f"{model.case}_rc_{corner}"
    else:
        tag = _number(model.freq / 1e9).replace(".", "p")
        name = f"{model.case}_{form}_{corner}_{tag}ghz"
    if corner is None or not NAME.match(name):
        frequency = "no frequency" if model.freq is None else f"{_number(model.freq)} Hz"
        raise ValueError(f"case {model.case}: no subcircuit name for model {form!r}, corner {corner!r} "
                         f"and {frequency}")
    return name


def opening(model, form: str, subckt: str | None, layout: str) -> tuple[str, list[str]]:
    """Subcircuit name and the lines up to .subckt: a header that traces the model."""
    subckt = subckt or subckt_name(model, form)
    if not NAME.match(subckt):
        raise ValueError(f"subcircuit name {subckt!r} is not a SPICE name")
    missing = [key for key in ORIGIN if key not in model.info]
    if missing:
        raise ValueError(f"case {model.case}: the model does not give its {', '.join(missing)}, "
                         "so its netlist could not be traced")
    info = model.info
    if form in WINDOWED:
        wef, level = f"{model.wef:g}", f"{model.level}"
    elif form == "rc":
        wef = level = "none (RC limit, no inductance)"
    else:
        wef = level = "none (full model, every segment pair coupled)"
    frequency = "none (R_DC at the corner)" if model.freq is None else f"{_number(model.freq)} Hz"
    capacitance = getattr(model, "capacitance", None)
    attached = ("none" if capacitance is None else
                f"{_number(capacitance.sum())} F from Magic, split over segment nodes as pi sections")
    lines = [f"* FERN {FORMS[form]} model of case {model.case}: {layout}",
             f"* case       {model.case}",
             f"* model      {form}",
             f"* corner     {info['corner']} ({info['kit']}, {info['temp']:g} C, resistor setting "
             f"{info['res_setting']})",
             f"* frequency  {frequency}",
             f"* sigma_si   {info['sigma_si']:.6g} S/m",
             f"* h_si       {info['h_si'] * 1e6:.6g} um",
             f"* wef        {wef}",
             f"* level      {level}",
             f"* C          {attached}",
             f"* fern       {fern_version()}, commit {fern_commit()}",
             f".subckt {subckt} " + " ".join(pins(model))]
    return subckt, lines


def most_asymmetric(matrix) -> tuple:
    """Segments of the largest asymmetry relative to their self terms, or
    (None, None) when every pair is symmetric within SYMMETRY."""
    diagonal = np.diag(matrix)
    asymmetry = np.abs(matrix - matrix.T) / np.sqrt(np.outer(diagonal, diagonal))
    i, j = np.unravel_index(np.argmax(asymmetry), asymmetry.shape)
    return (int(i), int(j)) if asymmetry[i, j] > SYMMETRY else (None, None)


def check_matrices(model: SegmentModel) -> None:
    count = len(model.segments)
    if sorted(segment.index for segment in model.segments) != list(range(count)):
        raise ValueError(f"case {model.case}: segment indices are not 0 to {count - 1}")

    for name, matrix in (("resistance", model.resistance), ("inductance", model.inductance)):
        matrix = np.asarray(matrix)
        where = f"case {model.case} at {_number(model.freq)} Hz: {name} matrix"
        if matrix.ndim != 2 or matrix.shape[0] != matrix.shape[1]:
            raise ValueError(f"{where} has shape {matrix.shape}, it must be square")
        if matrix.shape[0] != count:
            raise ValueError(f"{where} is {matrix.shape[0]} square for {count} segments")
        if not np.isrealobj(matrix) or not np.all(np.isfinite(matrix)):
            raise ValueError(f"{where} holds complex, NaN or infinite values")

        diagonal = np.diag(matrix)
        bad = np.flatnonzero(diagonal <= 0)
        if bad.size:
            i = bad[0]
            raise ValueError(f"{where} has self term {_number(diagonal[i])} at segment "
                             f"{_label(model, i)}, it must be positive")

        i, j = most_asymmetric(matrix)
        if i is not None:
            raise ValueError(f"{where} is not symmetric between segments {_label(model, i)} and "
                             f"{_label(model, j)} ({_number(matrix[i, j])} against {_number(matrix[j, i])})")

    coupling = _coupling(model.inductance)
    np.fill_diagonal(coupling, 0.0)
    i, j = np.unravel_index(np.argmax(np.abs(coupling)), coupling.shape)
    if abs(coupling[i, j]) >= 1:
        i, j = min(i, j), max(i, j)
        raise ValueError(f"case {model.case} at {_number(model.freq)} Hz: coupling coefficient "
                         f"{_number(coupling[i, j])} between segments {_label(model, i)} and "
                         f"{_label(model, j)} is not below 1 in magnitude")


def _coupling(inductance: np.ndarray) -> np.ndarray:
    diagonal = np.diag(inductance)
    return np.asarray(inductance, dtype=float) / np.sqrt(np.outer(diagonal, diagonal))


def line_nodes(model: SegmentModel) -> dict[str, list[str]]:
    nodes = {}
    for net in model.nets:
        if not NAME.match(net):
            raise ValueError(f"case {model.case}: net name {net!r} is not a SPICE node name")
        count = len(model.line_segments(net))
        nodes[net] = [f"{net}_{k}" for k in range(count + 1)]
    return nodes


def pins(model: SegmentModel) -> list[str]:
    return [name for nodes in line_nodes(model).values() for name in (nodes[0], nodes[-1])]


def capacitors(model, counts) -> list[str]:
    """Ground and coupling capacitors of a model at its segment nodes, none
    when the model carries no capacitance."""
    capacitance = getattr(model, "capacitance", None)
    if capacitance is None:
        return []
    known = {name for names in line_nodes(model).values() for name in names}
    text = ["* capacitance at segment nodes, to ground and between lines"]
    entries = [((node, "0"), value) for node, value in capacitance.ground.items()]
    entries += list(capacitance.coupling.items())
    for number, ((first, second), value) in enumerate(entries):
        for node in (first, second):
            if node != "0" and node not in known:
                raise ValueError(f"case {model.case}: capacitance at node {node}, which is not a segment node")
        if not (np.isfinite(value) and value >= 0):
            raise ValueError(f"case {model.case}: capacitance {value!r} F between {first} and {second}")
        if value > 0:
            text.append(f"C{number} {first} {second} {_number(value)}")
            counts["C"] += 1
    return text


def _close(model, text, subckt, counts, path) -> dict[str, int]:
    """Capacitors, .ends and the file of a netlist; its element counts."""
    text += capacitors(model, counts)
    text.append(f".ends {subckt}")
    Path(path).write_text("\n".join(text) + "\n")
    return counts


def write_rc(model: RCModel, path, subckt: str | None = None) -> dict[str, int]:
    """RC limit: R_DC per segment and the capacitance at segment nodes."""
    subckt, text = opening(model, "rc", subckt, "R_DC per segment and the extracted capacitance, "
                           "nothing inductive")
    r_dc = np.asarray(model.r_dc, dtype=float)
    if r_dc.shape != (len(model.segments),) or not np.all(np.isfinite(r_dc)) or np.any(r_dc <= 0):
        raise ValueError(f"case {model.case}: R_DC must be one positive value per segment")
    nodes = line_nodes(model)
    counts = dict.fromkeys(COUNTED, 0)
    for net in model.nets:
        text.append(f"* line {net}")
        for k, segment in enumerate(model.line_segments(net)):
            text.append(f"R{segment.index} {nodes[net][k]} {nodes[net][k + 1]} {_number(r_dc[segment.index])}")
            counts["R"] += 1
    return _close(model, text, subckt, counts, path)


def voltage_source(name, first, second, terms) -> list[str]:
    """A B source whose voltage is the sum of terms, TERMS_PER_LINE a line."""
    return ([f"{name} {first} {second} V=" + "".join(terms[:TERMS_PER_LINE])]
            + ["+ " + "".join(terms[start:start + TERMS_PER_LINE])
               for start in range(TERMS_PER_LINE, len(terms), TERMS_PER_LINE)])


def write_full(model: SegmentModel, path, subckt: str | None = None) -> dict[str, int]:
    check_matrices(model)
    subckt, text = opening(model, "full", subckt, "self R and L per segment, K for mutual inductance, "
                           "one behavioural source per segment for mutual resistance")
    resistance = np.asarray(model.resistance, dtype=float)
    inductance = np.asarray(model.inductance, dtype=float)
    coupling = _coupling(inductance)
    nodes = line_nodes(model)
    count = len(model.segments)

    # branch nodes end in r, v or h<j>, line nodes in a number, so only case can clash
    inner = [f"s{i}_" for i in range(count)]
    outer = {name.lower() for names in nodes.values() for name in names}
    if len(outer) != sum(len(names) for names in nodes.values()):
        raise ValueError(f"case {model.case}: net names differ only in case")

    counts = dict.fromkeys(COUNTED, 0)

    for net in model.nets:
        text.append(f"* line {net}")
        for k, segment in enumerate(model.line_segments(net)):
            i = segment.index
            text.append(f"R{i} {nodes[net][k]} {inner[i]}r {_number(resistance[i, i])}")
            node = f"{inner[i]}r"

            # the terms R_ij I_j make one behavioural source, sensed by V<j>; a
            # POLY CCVS gives the same network but made transients five times slower
            mutual = [j for j in np.flatnonzero(resistance[i]) if j != i]
            if mutual:
                terms = [f"{resistance[i, j]:+.12g}*i(V{j})" for j in mutual]
                text += voltage_source(f"B{i}", node, f"{inner[i]}h", terms)
                counts["B"] += 1
                counts["B terms"] += len(mutual)
                node = f"{inner[i]}h"
            text.append(f"V{i} {node} {inner[i]}v 0")
            text.append(f"L{i} {inner[i]}v {nodes[net][k + 1]} {_number(inductance[i, i])}")
            counts["R"] += 1
            counts["V"] += 1
            counts["L"] += 1

    text.append("* mutual inductance")
    for i in range(count):
        for j in range(i + 1, count):
            if coupling[i, j] != 0:
                text.append(f"K{i}_{j} L{i} L{j} {_number(coupling[i, j])}")
                counts["K"] += 1

    return _close(model, text, subckt, counts, path)


def _rows(matrix) -> sparse.csr_array:
    """A dense or sparse matrix as CSR with no stored zeros and sorted columns."""
    rows = sparse.csr_array(matrix, dtype=float, copy=True)
    rows.eliminate_zeros()
    rows.sort_indices()
    return rows


def reluctance_gains(reluctance) -> sparse.csr_array:
    """Gain of the E source in branch i controlled by the inductive voltage of
    branch j: from dI/dt = K V, V_i = V_Lii - sum_j (K_ij / K_ii) V_j."""
    gains = _rows(reluctance)
    owner = np.repeat(np.arange(gains.shape[0]), np.diff(gains.indptr))
    gains.data = -gains.data / gains.diagonal()[owner]
    gains.data[owner == gains.indices] = 0.0
    gains.eliminate_zeros()
    return gains


def windowed_matrices(model) -> tuple[sparse.csr_array, sparse.csr_array]:
    """R and K of a windowed model as CSR, each square over the segments,
    finite and with positive self terms."""
    count = len(model.segments)
    matrices = []
    for name in ("resistance", "reluctance"):
        matrix = getattr(model, name)
        shape = getattr(matrix, "shape", ())
        if shape != (count, count):
            raise ValueError(f"case {model.case}: windowed {name} matrix is not {count} square and finite")
        matrix = _rows(matrix)
        if not np.all(np.isfinite(matrix.data)):
            raise ValueError(f"case {model.case}: windowed {name} matrix is not {count} square and finite")
        if np.any(matrix.diagonal() <= 0):
            raise ValueError(f"case {model.case}: windowed {name} matrix has a self term that is not positive")
        matrices.append(matrix)
    return tuple(matrices)


def _row(matrix, i):
    start, stop = matrix.indptr[i], matrix.indptr[i + 1]
    return matrix.indices[start:stop], matrix.data[start:stop]


def segment_ends(model) -> dict[int, tuple[str, str]]:
    nodes = line_nodes(model)
    ends = {}
    for net in model.nets:
        for k, segment in enumerate(model.line_segments(net)):
            ends[segment.index] = (nodes[net][k], nodes[net][k + 1])
    return ends


def _branches(model, text):
    """Segment index and end nodes of every branch, line by line, with a
    comment in text before the branches of each line."""
    ends = segment_ends(model)
    for net in model.nets:
        text.append(f"* line {net}")
        for segment in model.line_segments(net):
            yield segment.index, *ends[segment.index]


def write_windowed(model, path, subckt: str | None = None, gains=None) -> dict[str, int]:
    """Windowed model as the branch equations of the reluctance form: R_ii with an
    E chain for mutual resistance, then 1/K_ii with an E chain for mutual reluctance."""
    subckt, text = opening(model, "window", subckt, "R_ii and 1/K_ii per segment, E chains for mutual "
                           "resistance and mutual reluctance")
    count = len(model.segments)
    resistance, reluctance = windowed_matrices(model)
    gains = reluctance_gains(reluctance) if gains is None else _rows(gains)
    self_resistance = resistance.diagonal()
    self_reluctance = reluctance.diagonal()

    def name_of(index, suffix):
        return f"s{index}_{suffix}"

    ends = segment_ends(model)
    mutual = []
    for i in range(count):
        columns, values = _row(resistance, i)
        mutual.append([(int(j), value) for j, value in zip(columns, values) if j != i])
    after_r = [name_of(i, "r") for i in range(count)]
    inductive = [name_of(i, "m") if mutual[i] else after_r[i] for i in range(count)]

    counts = dict.fromkeys(COUNTED, 0)
    for i, start, end in _branches(model, text):
        text.append(f"R{i} {start} {after_r[i]} {_number(self_resistance[i])}")
        counts["R"] += 1
        node = after_r[i]

        # mutual resistance, gain R_ij/R_jj on the voltage across R_jj
        for number, (j, value) in enumerate(mutual[i]):
            following = inductive[i] if number == len(mutual[i]) - 1 else name_of(i, f"r{j}")
            gain = value / self_resistance[j]
            text.append(f"ER{i}_{j} {node} {following} {ends[j][0]} {after_r[j]} {_number(gain)}")
            node = following
        counts["ER terms"] += len(mutual[i])

        # mutual reluctance, gain -K_ij/K_ii on the inductive voltage of branch j
        columns, values = _row(gains, i)
        for j, gain in zip(columns, values):
            following = name_of(i, f"k{j}")
            text.append(f"EK{i}_{j} {node} {following} {inductive[j]} {ends[j][1]} {_number(gain)}")
            node = following
        counts["EK terms"] += len(columns)
        text.append(f"L{i} {node} {end} {_number(1.0 / self_reluctance[i])}")
        counts["L"] += 1
    counts["E"] = counts["E terms"] = counts["ER terms"] + counts["EK terms"]
    return _close(model, text, subckt, counts, path)


# integrator of the K-element form: V(x_i) is SCALE volts per ampere of branch i,
# so that a 1 uA coupling current lies a thousand times above vntol
SCALE = 1e3
INTEGRATOR_FARADS = 1e-14
LEAK_OHMS = 1e12


def leak_time() -> float:
    return LEAK_OHMS * INTEGRATOR_FARADS


def write_kelement(model, path, subckt: str | None = None) -> dict[str, int]:
    """Windowed model in the K-element form: per branch R_ii, one B source
    for the mutual resistance sum R_ij I_j, and a G source that carries the
    branch current I_i = V(x_i) / SCALE. The integrator node x_i holds a
    capacitor and a leak resistor to ground and takes one G per nonzero K_ij,
    so that dI_i/dt = sum_j K_ij V_j over the inductive voltages V_j."""
    resistance, reluctance = windowed_matrices(model)
    count = len(model.segments)
    self_resistance = resistance.diagonal()

    # the leak puts L/tau in series with each branch, so its share of R_ii is stated
    inductance = np.linalg.inv(reluctance.toarray())
    leak_share = float(np.max(np.diag(inductance) / leak_time() / self_resistance))
    gain_scale = INTEGRATOR_FARADS * SCALE
    subckt, text = opening(model, "window_k", subckt, "R_ii per segment, one B source for mutual "
                           "resistance, branch currents from integrator nodes that sum K_ij V_j")
    text[-1:-1] = [f"* integrator {_number(INTEGRATOR_FARADS)} F and {_number(LEAK_OHMS)} ohm per branch, "
                   f"{_number(SCALE)} V per A of branch current",
                   f"* leak       time constant {_number(leak_time())} s, so L_ii/tau is at most "
                   f"{leak_share:.3g} of R_ii",
                   f"* G gains    K_ij C_x s_x from {_number(np.min(np.abs(reluctance.data)) * gain_scale)} "
                   f"to {_number(np.max(np.abs(reluctance.data)) * gain_scale)} S"]

    ends = segment_ends(model)
    inductive, integrator = [], []
    for i in range(count):
        columns, _ = _row(resistance, i)
        inductive.append(f"s{i}_m" if np.any(columns != i) else f"s{i}_r")
        integrator.append(f"s{i}_x")

    counts = dict.fromkeys(COUNTED, 0)
    for i, start, end in _branches(model, text):
        text.append(f"R{i} {start} s{i}_r {_number(self_resistance[i])}")
        counts["R"] += 1

        # mutual resistance, R_ij I_j with I_j read from its integrator
        columns, values = _row(resistance, i)
        terms = [f"{value / SCALE:+.12g}*v({integrator[j]})" for j, value in zip(columns, values) if j != i]
        if terms:
            text += voltage_source(f"BR{i}", f"s{i}_r", inductive[i], terms)
            counts["B"] += 1
            counts["B terms"] += len(terms)

        text.append(f"GL{i} {inductive[i]} {end} {integrator[i]} 0 {_number(1.0 / SCALE)}")
        text.append(f"CX{i} {integrator[i]} 0 {_number(INTEGRATOR_FARADS)}")
        text.append(f"RX{i} {integrator[i]} 0 {_number(LEAK_OHMS)}")
        counts["G"] += 1
        counts["G terms"] += 1
        counts["integrators"] += 1

        # self and mutual reluctance into the integrator
        columns, values = _row(reluctance, i)
        for j, value in zip(columns, values):
            text.append(f"GK{i}_{j} 0 {integrator[i]} {inductive[j]} {ends[j][1]} {_number(value * gain_scale)}")
        counts["G"] += len(columns)
        counts["G terms"] += len(columns)
    return _close(model, text, subckt, counts, path)


def element_count(counts: dict) -> int:
    """R, L and K lines, the controlled terms of every E, B and G source, and
    the capacitor and leak resistor of each integrator."""
    return (counts["R"] + counts["L"] + counts["K"] + counts["E terms"] + counts["B terms"] + counts["G terms"]
            + 2 * counts.get("integrators", 0))


WINDOWED_CARD = re.compile(r"(R|L|ER|EK)(\d+)(?:_(\d+))?\s+\S+\s+\S+(?:\s+\S+\s+\S+)?\s+(\S+)\s*\Z")
MODEL_LINE = re.compile(r"\*\s*model\s+(\S+)\s*\Z")


def written_form(path) -> str:
    """The model form that a written netlist's header names."""
    for line in Path(path).read_text().splitlines():
        match = MODEL_LINE.match(line.strip())
        if match:
            return match.group(1)
        if line.lower().startswith(".subckt"):
            break
    raise ValueError(f"{path}: the header names no model form")


def read_windowed(path, count: int) -> tuple[np.ndarray, np.ndarray]:
    """R and K of a written windowed netlist in either form."""
    form = written_form(path)
    if form == "window":
        return read_chain(path, count)
    if form == "window_k":
        return read_kelement(path, count)
    raise ValueError(f"{path}: model {form!r} is not a windowed form ({', '.join(WINDOWED)})")


def read_chain(path, count: int) -> tuple[np.ndarray, np.ndarray]:
    """R and K of the chain form, rebuilt from its self terms and gains:
    K_ii = 1 / L_i, K_ij = -gain_ij K_ii, R_ij = gain_ij R_jj."""
    self_r, self_l, resistance_gains, reluctance_gains = {}, {}, {}, {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        card = line.strip()
        if not card or card[0] in "*." or card[0] == "C":
            continue
        match = WINDOWED_CARD.match(card)
        if not match:
            raise ValueError(f"{path}, line {number}: {card[:60]!r} is not a card of a windowed netlist")
        kind, first, second, value = match.groups()
        try:
            value = float(value)
        except ValueError:
            raise ValueError(f"{path}, line {number}: value {value!r} is not a number") from None
        i = int(first)
        if kind in ("R", "L"):
            (self_r if kind == "R" else self_l)[i] = value
        else:
            (resistance_gains if kind == "ER" else reluctance_gains)[i, int(second)] = value
    if sorted(self_r) != list(range(count)) or sorted(self_l) != list(range(count)):
        raise ValueError(f"{path}: the netlist does not hold one R and one L for each of {count} segments")
    resistance = np.diag([self_r[i] for i in range(count)])
    reluctance = np.diag([1.0 / self_l[i] for i in range(count)])
    for (i, j), gain in resistance_gains.items():
        resistance[i, j] = gain * self_r[j]
    for (i, j), gain in reluctance_gains.items():
        reluctance[i, j] = -gain * reluctance[i, i]
    return resistance, reluctance


K_CARD = re.compile(r"(R|BR|GL|CX|RX|GK)(\d+)(?:_(\d+))?\Z")
B_TERM = re.compile(r"([-+][^*+]+(?:[eE][-+]?\d+)?)\*v\((\S+?)\)")


def _cards(path):
    """Element cards with their first line number, continuation lines joined."""
    cards = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        card = line.strip()
        if card.startswith("+") and cards:
            cards[-1][1] += " " + card[1:].strip()
        elif card and card[0] not in "*.":
            cards.append([number, card])
    return cards


def read_kelement(path, count: int) -> tuple[np.ndarray, np.ndarray]:
    """R and K of the K-element form: R_ii from its resistor, R_ij = b_ij s_j
    from the B terms on v(x_j), and K_ij = g_ij / (C_i s_i) from the G into
    x_i, with s_i from the G that carries the branch current. Every
    integrator must have its leak to ground and every G its own nodes."""
    parts = {kind: {} for kind in ("R", "BR", "GL", "CX", "RX", "GK")}
    for number, card in _cards(path):
        fields = card.split()
        if re.fullmatch(r"C\d+", fields[0]):
            continue
        match = K_CARD.match(fields[0])
        if not match or (match.group(1) == "BR") != (len(fields) >= 4 and fields[3].startswith("V=")):
            raise ValueError(f"{path}, line {number}: {card[:60]!r} is not a card of a K-element netlist")
        kind, first, second = match.groups()
        if (kind == "GK") != (second is not None):
            raise ValueError(f"{path}, line {number}: {card[:60]!r} is not a card of a K-element netlist")
        key = int(first) if second is None else (int(first), int(second))
        if kind == "BR":
            text = fields[3][2:] + "".join(fields[4:])
            terms = B_TERM.findall(text)
            if "".join(f"{value}*v({node})" for value, node in terms) != text:
                raise ValueError(f"{path}, line {number}: B source {fields[0]} is not a sum of gains times "
                                 "integrator voltages")
            parts[kind][key] = (fields[1:3], terms)
            continue
        wanted = 6 if kind in ("GL", "GK") else 4
        if len(fields) != wanted:
            raise ValueError(f"{path}, line {number}: {card[:60]!r} is not a card of a K-element netlist")
        try:
            value = float(fields[-1])
        except ValueError:
            raise ValueError(f"{path}, line {number}: value {fields[-1]!r} is not a number") from None
        parts[kind][key] = (fields[1:-1], value)

    for kind in ("R", "GL", "CX", "RX"):
        if sorted(parts[kind]) != list(range(count)):
            raise ValueError(f"{path}: the netlist does not hold one {kind} card for each of {count} segments")
    integrator = {i: parts["CX"][i][0][0] for i in range(count)}
    for i in range(count):
        for kind in ("CX", "RX"):
            nodes, value = parts[kind][i]
            if nodes != [integrator[i], "0"] or not value > 0:
                raise ValueError(f"{path}: {kind}{i} must tie integrator node {integrator[i]} to ground with a "
                                 f"positive value")
        if parts["GL"][i][0][2:] != [integrator[i], "0"] or not parts["GL"][i][1] > 0:
            raise ValueError(f"{path}: GL{i} must carry a positive share of the voltage of {integrator[i]}")
    scale = np.array([1.0 / parts["GL"][i][1] for i in range(count)])
    farads = np.array([parts["CX"][i][1] for i in range(count)])
    by_node = {node: i for i, node in integrator.items()}

    resistance = np.diag([parts["R"][i][1] for i in range(count)])
    for i, (_, terms) in parts["BR"].items():
        for value, node in terms:
            if node not in by_node:
                raise ValueError(f"{path}: BR{i} reads v({node}), which is no integrator node")
            resistance[i, by_node[node]] = float(value) * scale[by_node[node]]
    reluctance = np.zeros((count, count))
    for (i, j), (nodes, gain) in parts["GK"].items():
        if i >= count or j >= count:
            raise ValueError(f"{path}: GK{i}_{j} names a segment beyond the {count} of the netlist")
        if nodes[:2] != ["0", integrator[i]] or nodes[2:] != parts["GL"][j][0][:2]:
            raise ValueError(f"{path}: GK{i}_{j} must feed {integrator[i]} from the inductive voltage of branch {j}")
        reluctance[i, j] = gain / (farads[i] * scale[i])
    return resistance, reluctance


def check_written_windowed(path, count: int, what: str = "") -> None:
    """The R and K that a written windowed netlist realises must be symmetric
    and positive definite, as the matrices it was written from were checked to be."""
    for name, matrix in zip(("resistance", "reluctance"), read_windowed(path, count)):
        i, j = most_asymmetric(matrix)
        if i is not None:
            raise ValueError(f"{what or path}: the written {name} is not symmetric between segments {i} and {j} "
                             f"({_number(matrix[i, j])} against {_number(matrix[j, i])})")
        try:
            np.linalg.cholesky((matrix + matrix.T) / 2)
        except np.linalg.LinAlgError:
            least = np.linalg.eigvalsh((matrix + matrix.T) / 2)[0]
            raise ValueError(f"{what or path}: the written {name} is not positive definite (smallest eigenvalue "
                             f"{_number(least)})") from None
