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
