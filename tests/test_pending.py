import pytest

from fern.pending import PendingError, accuracy_keys, main, read_rows, spec_rows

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
