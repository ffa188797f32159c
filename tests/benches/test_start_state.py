import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "study"))

import start_state

SIZE = 16
INSTANTS = [(1, "pwr_en"), (1, "ramp"), (2, "pwr_en"), (2, "ramp")]


# A log as benches/determinism.sp writes its state, with ngspice's lines
# around it. split(instant, row, column) gives Q - QB in mV.
def log_text(nodes=None, split=None, skip=(), extra=(), times=None):
    nodes = nodes or {"xsw_g": [1.8, 0.8, 1.8, 0.9], "xsw_ref": [0.0, 0.03, 0.0, 0.02]}
    split = split or (lambda instant, row, column: 0.01 * (instant + 1) * (column - 7.5))
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    for position, (edge, at) in enumerate(INSTANTS):
        for node, values in nodes.items():
            if (position, node) not in skip:
                lines.append(f"state edge {edge} at {at} {node} {values[position]}")
        largest = 0.0
        for row in range(SIZE):
            values = [split(position, row, column) for column in range(SIZE)]
            largest = max(largest, *(abs(value) for value in values))
            if (position, row) not in skip:
                lines.append(f"split mv edge {edge} at {at} row {row} : " + " ".join(f"{v:g}" for v in values))
        lines.append(f"state edge {edge} at {at} split_max_mv {largest:g} node_low_mv -50 node_high_mv 60")
    lines += list(extra)
    times = times or {"start_first_ns": 520.0, "start_second_ns": 512.0, "rise_first_ns": 620.0,
                      "rise_second_ns": 618.0, "differing_bits": 3.0}
    lines += [f"{name} = {value:.10e}" for name, value in times.items()]
    return "\n".join(lines) + "\n"


def write_log(folder, text, sample=1):
    run = folder / f"tt_temp_27.0_thold_1e-07_sample_{sample}"
    run.mkdir(parents=True)
    (run / "run.log").write_text(text)
    return run


def run_main(capsys, *args):
    status = start_state.main(["start_state.py", *map(str, args)])
    out, error = capsys.readouterr()
    return status, out, error


def test_nodes_give_both_edges_and_the_difference(tmp_path, capsys):
    run = write_log(tmp_path, log_text())
    status, out, error = run_main(capsys, "nodes", run)
    assert status == 0, error
    assert "| xsw_g | 1.8000 | 1.8000 | 0.0 | 0.8000 | 0.9000 | 100.0 |" in out
    assert "| xsw_ref | 0.0000 | 0.0000 | 0.0 | 0.0300 | 0.0200 | -10.0 |" in out


def test_summary_reads_largest_split_and_times(tmp_path, capsys):
    run = write_log(tmp_path, log_text())
    status, out, error = run_main(capsys, "summary", run)
    assert status == 0, error
    # 0.01 * (position + 1) * 7.5 mV at the edge columns
    assert "| 0.075 / 0.15 / 0.225 / 0.3 |" in out
    assert "| 520.0 / 512.0 | 620.0 / 618.0 | 3 |" in out


def test_largest_split_in_either_sign_and_position(tmp_path):
    # one large negative value in the last row, then one in the first
    for row, column in ((15, 15), (0, 0)):
        def split(instant, r, c, row=row, column=column):
            return -40.0 if (r, c) == (row, column) and instant == 2 else 1.0
        folder = tmp_path / f"r{row}"
        state = start_state.read_state(write_log(folder, log_text(split=split)) / "run.log")
        assert state["extremes"][(2, "pwr_en")]["split_max_mv"] == 40.0
        assert state["splits"][(2, "pwr_en")][row][column] == -40.0


def test_extremes_that_disagree_with_the_rows_fail(tmp_path):
    text = log_text().replace("state edge 1 at ramp split_max_mv 0.15", "state edge 1 at ramp split_max_mv 0.3")
    with pytest.raises(start_state.StateError, match="split_max_mv"):
        start_state.read_state(write_log(tmp_path, text) / "run.log")


def test_missing_row_fails(tmp_path):
    with pytest.raises(start_state.StateError, match="no split for row 5"):
        start_state.read_state(write_log(tmp_path, log_text(skip=[(3, 5)])) / "run.log")


def test_missing_node_at_one_instant_fails(tmp_path):
    with pytest.raises(start_state.StateError, match="other nodes"):
        start_state.read_state(write_log(tmp_path, log_text(skip=[(1, "xsw_g")])) / "run.log")


def test_garbled_lines_fail(tmp_path):
    for number, line in enumerate(["state edge 3 at pwr_en xsw_g 1.8", "state edge 1 at pwr_en xsw_g",
                                   "split mv edge 1 at ramp row 2 : 1 2 3", "state edge 1 at pwr_en xsw_g 1.8v"]):
        folder = tmp_path / str(number)
        with pytest.raises(start_state.StateError):
            start_state.read_state(write_log(folder, log_text(extra=[line])) / "run.log")


def test_missing_times_fail(tmp_path):
    text = log_text(times={"start_first_ns": 1.0, "start_second_ns": 1.0, "rise_first_ns": 1.0,
                           "rise_second_ns": 1.0})
    with pytest.raises(start_state.StateError, match="differing_bits"):
        start_state.read_state(write_log(tmp_path, text) / "run.log")


def test_missing_log_fails(tmp_path, capsys):
    status, out, error = run_main(capsys, "summary", tmp_path / "none")
    assert status == 1
    assert "no log" in error


def test_differences_one_column_a_run(tmp_path, capsys):
    first = write_log(tmp_path / "a", log_text())
    second = write_log(tmp_path / "b", log_text(nodes={"xsw_g": [1.8, 0.8, 1.7, 0.85], "xsw_ref": [0, 0, 0, 0]}))
    status, out, error = run_main(capsys, "differences", first, second)
    assert status == 0, error
    assert "| xsw_g | edge | 0.0 | -100.0 |" in out
    assert "| xsw_g | ramp | 100.0 | 50.0 |" in out


def test_differences_keep_only_common_nodes(tmp_path, capsys):
    first = write_log(tmp_path / "a", log_text())
    second = write_log(tmp_path / "b", log_text(nodes={"xsw_g": [1.8, 0.8, 1.8, 0.9]}))
    status, out, error = run_main(capsys, "differences", first, second)
    assert status == 0, error
    assert "xsw_ref" not in out


def test_usage(capsys):
    status, out, error = run_main(capsys, "nodes")
    assert status == 2
