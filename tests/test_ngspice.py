import pytest

from fern import ngspice

DECK = """FERN ngspice fault words
.model rtest r {parameters}
r1 a 0 rtest 100
v1 a 0 1
.options klu
.control
set num_threads=1
op
write t.raw
quit
.endc
.end
"""


def test_the_kits_tref_warning_is_no_fault(tmp_path):
    # the kit's res_generic cards carry tref, which ngspice-45 ignores with this warning
    raw = ngspice.run(DECK.format(parameters="tc1=0 tref=30"), tmp_path, "t")
    assert "unrecognized parameter (tref) - ignored" in (tmp_path / "t.log").read_text()
    assert raw.is_file()


def test_any_other_ignored_parameter_is_a_fault(tmp_path):
    with pytest.raises(ngspice.NgspiceError, match=r"unrecognized parameter \(nokit\) - ignored"):
        ngspice.run(DECK.format(parameters="tc1=0 nokit=1"), tmp_path, "t")


MEMO_DECK = """FERN memo test
.include "{include}"
v1 a 0 1
.options klu
.control
set num_threads=1
op
write t.raw v(b)
quit
.endc
.end
"""


def test_a_kept_run_serves_the_same_deck_and_files_only(tmp_path):
    memo = tmp_path / "memo"
    divider = tmp_path / "divider.sp"
    divider.write_text("r1 a b 100\nr2 b 0 100\n")
    first = ngspice.run(MEMO_DECK.format(include=divider), tmp_path / "first", "t", memo=memo)
    assert ngspice.read_raw(first).get_trace("v(b)").get_wave()[0] == pytest.approx(0.5)
    assert len(list(memo.glob("*.raw"))) == 1

    # the same deck and file: the kept raw file, and no ngspice
    again = ngspice.run(MEMO_DECK.format(include=divider), tmp_path / "again", "t", memo=memo)
    assert "earlier run of the same deck and files" in (tmp_path / "again" / "t.log").read_text()
    assert again.read_bytes() == first.read_bytes()

    # a changed included file at the same path is a new run
    divider.write_text("r1 a b 100\nr2 b 0 300\n")
    changed = ngspice.run(MEMO_DECK.format(include=divider), tmp_path / "changed", "t", memo=memo)
    assert ngspice.read_raw(changed).get_trace("v(b)").get_wave()[0] == pytest.approx(0.75)
    assert len(list(memo.glob("*.raw"))) == 2


def test_a_deck_that_includes_a_missing_file_is_not_kept(tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="cannot be read"):
        ngspice.run(MEMO_DECK.format(include=tmp_path / "none.sp"), tmp_path, "t", memo=tmp_path / "memo")
    assert not (tmp_path / "memo").exists()


def test_a_file_included_at_any_depth_without_quotes_is_in_the_key(tmp_path):
    memo = tmp_path / "memo"
    inner = tmp_path / "inner.sp"
    inner.write_text("r2 b 0 100\n")
    divider = tmp_path / "divider.sp"
    divider.write_text(f"r1 a b 100\n.include {inner}\n")
    first = ngspice.run(MEMO_DECK.format(include=divider), tmp_path / "first", "t", memo=memo)
    assert ngspice.read_raw(first).get_trace("v(b)").get_wave()[0] == pytest.approx(0.5)

    inner.write_text("r2 b 0 300\n")
    changed = ngspice.run(MEMO_DECK.format(include=divider), tmp_path / "changed", "t", memo=memo)
    assert ngspice.read_raw(changed).get_trace("v(b)").get_wave()[0] == pytest.approx(0.75)


def test_the_key_follows_what_is_read_not_where_it_lies(tmp_path):
    program = tmp_path / "ngspice"
    program.write_text("")
    for folder in ("one", "two"):
        (tmp_path / folder).mkdir()
        (tmp_path / folder / "cells.sp").write_text("r1 a b 100\n")
    keys = [ngspice.memo_key(MEMO_DECK.format(include=tmp_path / folder / "cells.sp"), tmp_path / folder, program)
            for folder in ("one", "two")]
    assert keys[0] == keys[1]
    # a .lib card of one word opens a section and includes nothing
    assert ngspice.memo_key(".lib tt\n.endl\n", tmp_path, program)


def test_comment_cards_are_not_in_the_key(tmp_path):
    program = tmp_path / "ngspice"
    program.write_text("")
    cells = tmp_path / "cells.sp"
    keys = []
    for stamp in ("* fern 0.1.0, commit 1234567", "  * fern 0.1.0, commit 1234567 with local changes"):
        cells.write_text(f"{stamp}\nr1 a b 100\n")
        keys.append(ngspice.memo_key(f"FERN memo test\n* run folder {stamp}\n" + MEMO_DECK.format(include=cells),
                                     tmp_path, program))
    assert keys[0] == keys[1]
    cells.write_text("* fern 0.1.0\nr1 a b 101\n")
    assert ngspice.memo_key("FERN memo test\n" + MEMO_DECK.format(include=cells), tmp_path, program) != keys[0]
