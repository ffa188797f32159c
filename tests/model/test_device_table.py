import pytest

import device_table
from psnm import ModelError

HEADER = ",".join(device_table.COLUMNS)
ROWS = ["tt,27,1.8,pull_down,0.64,0.15,2.35e-04,0.655,0.47,11.4",
        "tt,27,1.8,pull_up,0.42,0.15,4.40e-05,0.647,0.42,5.7"]


def write(tmp_path, lines):
    path = tmp_path / "table.csv"
    path.write_text("\n".join(["# test table", *lines]) + "\n")
    return path


def test_committed_table_has_every_point():
    table = device_table.read()
    expected = {(p, float(t), float(v)) for p in ("tt", "ss", "ff")
                for t in device_table.TEMPS for v in device_table.SUPPLIES}
    assert set(table) == expected


def test_committed_table_first_line_names_its_generator():
    first = device_table.TABLE.read_text().splitlines()[0]
    assert first == device_table.FIRST_LINE


def test_small_table_reads(tmp_path):
    table = device_table.read(write(tmp_path, [HEADER, *ROWS]))
    inverter = table["tt", 27.0, 1.8]
    assert (inverter.nmos.vth, inverter.pmos.vth) == (0.655, 0.647)


def test_missing_table_fails(tmp_path):
    with pytest.raises(ModelError, match="no device table"):
        device_table.read(tmp_path / "absent.csv")


def test_missing_column_fails(tmp_path):
    header = HEADER.replace(",lambda_per_v", "")
    rows = [row.rsplit(",", 2)[0] + "," + row.rsplit(",", 1)[1] for row in ROWS]
    with pytest.raises(ModelError, match="columns"):
        device_table.read(write(tmp_path, [header, *rows]))


def test_garbled_number_fails(tmp_path):
    with pytest.raises(ModelError, match="line 2"):
        device_table.read(write(tmp_path, [HEADER, ROWS[0].replace("0.655", "0.6x5"), ROWS[1]]))


def test_short_line_fails(tmp_path):
    with pytest.raises(ModelError, match="incomplete"):
        device_table.read(write(tmp_path, [HEADER, ROWS[0].rsplit(",", 1)[0], ROWS[1]]))


def test_unpaired_device_fails(tmp_path):
    with pytest.raises(ModelError, match="no pull_up"):
        device_table.read(write(tmp_path, [HEADER, ROWS[0]]))


def test_repeated_device_fails(tmp_path):
    with pytest.raises(ModelError, match="repeats"):
        device_table.read(write(tmp_path, [HEADER, ROWS[0], *ROWS]))


def test_unknown_device_fails(tmp_path):
    with pytest.raises(ModelError, match="unknown device"):
        device_table.read(write(tmp_path, [HEADER, ROWS[0].replace("pull_down", "access"), ROWS[1]]))


def test_empty_table_fails(tmp_path):
    with pytest.raises(ModelError, match="empty"):
        device_table.read(write(tmp_path, [HEADER]))


def test_regenerated_point_equals_committed_row():
    committed = [line.split(",") for line in device_table.TABLE.read_text().splitlines()
                 if line.startswith("tt,27,1.8,")]
    fresh = device_table.fit_point(("tt", 27, 1.8))
    assert [row[:6] for row in fresh] == [row[:6] for row in committed]
    for new, old in zip(fresh, committed):
        assert [float(x) for x in new[6:]] == pytest.approx([float(x) for x in old[6:]], rel=1e-4)
