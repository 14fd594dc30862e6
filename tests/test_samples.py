import re
from pathlib import Path

from fern.common import committed_case
from fern.netlist import write_rc
from fern.parasitics.capacitance import case_rc
from fern.parasitics.spef import write_spef
from fern.provenance import CASES_FILE
from fern.tech import load_stack

SAMPLES = Path(__file__).resolve().parent.parent / "doc" / "samples"

# the header lines that name FERN's commit
COMMIT = re.compile(r"^(\* fern |\*VERSION ).*$", re.MULTILINE)


def without_commit(text):
    return COMMIT.sub(r"\1", text)


def test_samples_are_written_again(tmp_path):
    case = committed_case("m4_sig3")
    model, _ = case_rc(case, load_stack("tt"), CASES_FILE.parent / "m4_sig3.gds", tmp_path / "magic")
    write_rc(model, tmp_path / "m4_sig3_rc_tt.sp")
    write_spef(case, model, "in_clk", tmp_path / "m4_sig3_in_clk.spef")
    for name in ("m4_sig3_rc_tt.sp", "m4_sig3_in_clk.spef"):
        written = (tmp_path / name).read_text()
        assert len(COMMIT.findall(written)) == 1
        assert without_commit(written) == without_commit((SAMPLES / name).read_text()), name
