import pytest

from fern.pending import PendingError, accuracy_keys, accuracy_rows, main, path_misses, read_rows, spec_rows

NAMES = ["writer_z", "window_z_m4_sig3", "element_ratio"]


def rows(*keys):
    return [(key, "reason") for key in keys]


def test_project_rows_are_not_accuracy_rows():
    assert accuracy_keys(rows("todo:window_z_m4_sig3", "miss:r_dc_ngspice_tref"), "fern", NAMES) == []


@pytest.mark.parametrize("key", ["fern:spec:writer_z", "fern:spec:window_z_m4_sig3", "fern:spec",
                                 "fern:spec:window_*", "*:spec:writer_z", "fern:*:writer_z",
                                 "fern:spec:sta_nets"])
def test_accuracy_keys_are_found(key):
    assert accuracy_keys(rows(key), "fern", NAMES) == [key]


@pytest.mark.parametrize("key", ["fern:spec:element_ratio", "fern:faults", "other:spec:writer_z",
                                 "fern:lock"])
def test_other_keys_pass(key):
    assert accuracy_keys(rows(key), "fern", NAMES) == []


def test_missing_and_garbled_lists_fail(tmp_path):
    with pytest.raises(PendingError, match="no pending list"):
        read_rows(tmp_path / "pending")
    garbled = tmp_path / "pending"
    garbled.write_text("todo:a  fine\ntodo:b no-double-space\n")
    with pytest.raises(PendingError, match="line 2"):
        read_rows(garbled)
    bad_config = tmp_path / "fern.toml"
    bad_config.write_text("[[spec]\n")
    with pytest.raises(PendingError):
        spec_rows(bad_config)


def test_main_fails_on_an_accuracy_row(tmp_path, capsys):
    config = tmp_path / "fern.toml"
    config.write_text('[[spec]]\nname = "writer_z"\nfigure = "writer.z"\nmax = 0.5\n')
    pending = tmp_path / "pending"
    pending.write_text("todo:neumann  not built\n")
    assert main([str(pending), str(config)]) == 0
    pending.write_text("todo:neumann  not built\nfern:spec:writer_z  missed\n")
    assert main([str(pending), str(config)]) == 1
    assert main([str(tmp_path / "absent"), str(config)]) == 2


# path rows

def test_path_window_rows_are_accuracy_rows():
    assert {"path_window", "path_window_total"} <= set(accuracy_rows(NAMES))
    for key in ("fern:spec:path_window", "fern:spec:path_window_total", "fern:spec:path_window/m4_sig3"):
        assert accuracy_keys(rows(key), "fern", NAMES) == [key]
    assert accuracy_keys(rows("miss:path:m4_sig3/sig1/in_clk"), "fern", NAMES) == []


def test_path_misses_are_keyed_by_case_line_and_kind(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("miss:path:m4_sig3/sig1/in_clk  load delay 6.1 % of the bound\n"
                       "miss:window_z_m4_sig3  not written\ntodo:neumann  not built\n")
    assert path_misses(pending) == {("m4_sig3", "sig1", "in_clk"): "load delay 6.1 % of the bound"}
    pending.write_text("todo:neumann  not built\n")
    assert path_misses(pending) == {}
    with pytest.raises(PendingError, match="no pending list"):
        path_misses(tmp_path / "absent")


@pytest.mark.parametrize("key", ["miss:path:m4_sig3/sig1", "miss:path:m4_sig3//in_clk", "miss:path:",
                                 "miss:path:m4_sig3/sig1/in_clk/tt"])
def test_a_path_row_with_a_part_missing_fails(tmp_path, key):
    pending = tmp_path / "pending"
    pending.write_text(f"{key}  error\n")
    with pytest.raises(PendingError, match=f"row {key} must name a path as miss:path:CASE/LINE/KIND"):
        path_misses(pending)
