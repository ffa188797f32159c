import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "study"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import hot_restart_map
from test_array_bits import flip, log_text as bits_text, pattern
from test_start_state import log_text as state_text


# A log of the determinism bench: the state lines (differing_bits among the
# figures, the repeat) and the first power-up's bits. Q - QB at the ramp's
# start is the column less 7.5, in mV, times a scale.
def write_die(folder, sample, bits, repeat=0, scale=1.0):
    run = folder / "spec" / "hot_restart" / f"tt_step_0.0_temp_27.0_sample_{sample}"
    run.mkdir(parents=True)
    split = lambda instant, row, column: scale * (column - 7.5)
    times = {"start_first_ns": 520.0, "start_second_ns": 512.0, "rise_first_ns": 620.0,
             "rise_second_ns": 618.0, "differing_bits": float(repeat)}
    (run / "run.log").write_text(state_text(split=split, times=times) + bits_text(bits))
    return run


def run_main(capsys, *args):
    status = hot_restart_map.main(["hot_restart_map.py", *map(str, args)])
    out, error = capsys.readouterr()
    return status, out, error


def test_fhd_repeat_map_and_splits(tmp_path, capsys):
    base = pattern(120)
    for sample in (1, 2):
        write_die(tmp_path / "enroll", sample, base, repeat=sample - 1)
    # die 1 differs in row 0 column 3 and row 15 column 15, die 2 not at all
    write_die(tmp_path / "restart", 1, flip(base, 3, 255), repeat=1, scale=2.0)
    write_die(tmp_path / "restart", 2, base, repeat=2)
    status, out, error = run_main(capsys, tmp_path / "enroll", tmp_path / "restart")
    assert status == 0, error
    assert "| 1 | 2 | 0.78 | 0 / 1 | yes |" in out
    assert "| 2 | 0 | 0.00 | 1 / 2 | no |" in out
    grid = out.split("```")[1].strip().splitlines()
    assert len(grid) == 16
    assert grid[0] == ". . . x . . . . . . . . . . . ."
    assert grid[15] == ". . . . . . . . . . . . . . . x"
    assert sum(line.count("x") for line in grid) == 2
    assert "| 0 | 3 | 1 | -4.50 / -9.00 |" in out
    assert "| 15 | 15 | 0 | 7.50 / 15.00 |" in out
    assert "die 2, cells" not in out


@pytest.mark.parametrize("repeat_line, message", [
    ("", "0 times"),
    ("differing_bits = 1.5\n", "not a count"),
    ("differing_bits = x\n", "not a number"),
])
def test_a_bad_repeat_fails(tmp_path, capsys, repeat_line, message):
    for folder in ("enroll", "restart"):
        run = write_die(tmp_path / folder, 1, pattern(100))
        text = (run / "run.log").read_text()
        kept = [line for line in text.splitlines() if not line.startswith("differing_bits")]
        (run / "run.log").write_text("\n".join(kept) + "\n" + repeat_line)
    status, out, error = run_main(capsys, tmp_path / "enroll", tmp_path / "restart")
    assert status == 1
    assert message in error


def test_a_flipped_die_without_its_state_fails(tmp_path, capsys):
    write_die(tmp_path / "enroll", 1, pattern(100))
    run = tmp_path / "restart" / "spec" / "hot_restart" / "tt_sample_1"
    run.mkdir(parents=True)
    (run / "run.log").write_text(bits_text(flip(pattern(100), 0)) + "differing_bits = 0\n")
    status, out, error = run_main(capsys, tmp_path / "enroll", tmp_path / "restart")
    assert status == 1
    assert "no nodes" in error


def test_other_dies_and_usage_fail(tmp_path, capsys):
    write_die(tmp_path / "enroll", 1, pattern(100))
    write_die(tmp_path / "restart", 2, pattern(100))
    assert run_main(capsys, tmp_path / "enroll", tmp_path / "restart")[0] == 1
    assert run_main(capsys, tmp_path / "enroll")[0] == 2
