import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "benches" / "study" / "array_bits.py"
sys.path.insert(0, str(SCRIPT.parent))

import array_bits

SIZE = 16


# A log as array_ramp.sp writes it, with ngspice's lines around the figures.
def log_text(bits, ones=None, undecided=0, rows=None):
    ones = sum(bits) if ones is None else ones
    lines = ["Total analysis time (seconds) = 812.4", "Transient timepoints = 20311"]
    for row in range(SIZE) if rows is None else rows:
        lines.append(f"bits row {row} : " + " ".join(str(bit) for bit in bits[SIZE * row:SIZE * (row + 1)]))
    lines += [f"ones_count = {ones}", f"undecided_count = {undecided}"]
    return "\n".join(lines) + "\n"


def pattern(ones):
    return [1] * ones + [0] * (SIZE ** 2 - ones)


def flip(bits, *cells):
    return [1 - bit if index in cells else bit for index, bit in enumerate(bits)]


def write_run(folder, sample, text):
    run = folder / "spec" / "array_ramp" / f"tt_temp_27.0_tramp_1e-06_sample_{sample}"
    run.mkdir(parents=True)
    (run / "run.sp").write_text("* deck\n")
    (run / "run.log").write_text(text)
    return run / "run.log"


def write_folder(folder, *dies):
    for sample, bits in enumerate(dies, start=1):
        write_run(folder, sample, log_text(bits))
    return folder


def run_main(capsys, *args):
    status = array_bits.main(["array_bits.py", *map(str, args)])
    out, error = capsys.readouterr()
    return status, out, error


# FHD TO ENROLMENT

def test_three_flipped_bits(tmp_path, capsys):
    enroll = write_folder(tmp_path / "enroll", pattern(128), pattern(100))
    restart = write_folder(tmp_path / "ramp_200ns", pattern(128), flip(pattern(100), 0, 120, 255))
    status, out, error = run_main(capsys, "fhd", enroll, restart)
    assert status == 0, error
    assert "| ramp_200ns | 1 | 0 | 0.00 | 50.0 | 0 |" in out
    assert "| ramp_200ns | 2 | 3 | 1.17 | 39.5 | 0 |" in out
    assert out.endswith("worst_fhd_pct = 1.17\nworst_fhd_condition = ramp_200ns\nworst_fhd_die = 2\nundecided_total = 0\n")


@pytest.mark.parametrize("worst_first", [True, False])
def test_worst_in_either_order(tmp_path, capsys, worst_first):
    enroll = write_folder(tmp_path / "enroll", pattern(128), pattern(128))
    mild = write_folder(tmp_path / "cold", flip(pattern(128), 7, 8), pattern(128))
    harsh = write_folder(tmp_path / "hot", pattern(128), flip(pattern(128), 1, 2, 3, 4, 5))
    restarts = (harsh, mild) if worst_first else (mild, harsh)
    status, out, error = run_main(capsys, "fhd", enroll, *restarts)
    assert status == 0, error
    assert "worst_fhd_pct = 1.95\nworst_fhd_condition = hot\nworst_fhd_die = 2\n" in out


# MARGINAL CELLS
# Die 1: cell 0 differs in the middle folder only, cell 200 (row 12, column 8)
# in the last only. Die 2 is the same in all three.

def test_marginal_cells_across_three_folders(tmp_path, capsys):
    bits = pattern(128)
    reference = write_folder(tmp_path / "tin_25ps", bits, bits)
    middle = write_folder(tmp_path / "tin_100ps", flip(bits, 0), bits)
    last = write_folder(tmp_path / "tin_400ps", flip(bits, 200), bits)
    status, out, error = run_main(capsys, "marginal", reference, middle, last)
    assert status == 0, error
    assert "| 1 | tin_25ps | 50.0 | - | 0 | 812 |" in out
    assert "| 1 | tin_100ps | 49.6 | 1 | 0 | 812 |" in out
    assert "| 1 | tin_400ps | 50.4 | 1 | 0 | 812 |" in out
    assert "| 2 | tin_400ps | 50.0 | 0 | 0 | 812 |" in out
    assert out.endswith("marginal_count_die_1 = 2\nmarginal_count_die_2 = 0\nmarginal_total = 2\nundecided_total = 0\n"
                        "marginal die 1 row 0 column 0: bits 1 0 1\n"
                        "marginal die 1 row 12 column 8: bits 0 0 1\n")


# SAMPLE SETS

@pytest.mark.parametrize("mode", ["fhd", "marginal"])
def test_other_samples_fail(tmp_path, capsys, mode):
    both = write_folder(tmp_path / "both", pattern(128), pattern(128))
    one = write_folder(tmp_path / "one", pattern(128))
    for order in ((both, one), (one, both)):
        status, out, error = run_main(capsys, mode, *order)
        assert status == 1 and "other samples" in error and out == ""


# FAILURES
# Each breaks die 2 of the restart folder and must end the script with one line.

@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("bits row 5 : 1 1", "bits row 5 : 1", 1), "row 5 is not 16 bits"),
    (lambda text: text.replace("bits row 5 : 1 1", "bits row 5 : 1 1 1", 1), "row 5 is not 16 bits"),
    (lambda text: text.replace("bits row 5 : 1", "bits row 5 : 2", 1), "row 5 is not 16 bits"),
    (lambda text: text.replace("bits row 15 :", "bits row 16 :"), "no row '16'"),
    (lambda text: text.replace("bits row 15 :", "bits row 14 :"), "row 14 twice"),
    (lambda text: text.replace("bits row 9 :", "bits row 9:"), "garbled row of bits"),
    (lambda text: text.replace("bits row 9 : ", "bits row\t"), "garbled row of bits"),
    (lambda text: text.replace("ones_count = 128\n", ""), "no ones_count"),
    (lambda text: text.replace("undecided_count = 0\n", ""), "no undecided_count"),
    (lambda text: text.replace("ones_count = 128", "ones_count = nan"), "ones_count is not a count"),
    (lambda text: text + "ones_count = 128\n", "ones_count twice"),
    (lambda text: text + "undecided_count = 0\n", "undecided_count twice"),
    (lambda text: text.replace("ones_count = 128", "ones_count = 127"), "ones_count 127 against 128"),
    (lambda text: "", "no bits for row 0, 1"),
])
def test_garbled_log(tmp_path, capsys, change, message):
    enroll = write_folder(tmp_path / "enroll", pattern(128), pattern(128))
    restart = write_folder(tmp_path / "restart", pattern(128))
    write_run(restart, 2, change(log_text(pattern(128))))
    status, out, error = run_main(capsys, "fhd", enroll, restart)
    assert status == 1 and message in error and out == ""
    assert error.count("\n") == 1


def test_missing_row(tmp_path):
    log = write_run(tmp_path, 1, log_text(pattern(128), rows=[row for row in range(SIZE) if row != 9]))
    with pytest.raises(array_bits.BitsError, match="no bits for row 9$"):
        array_bits.read_die(log)


def test_missing_folder_log_and_run(tmp_path, capsys):
    enroll = write_folder(tmp_path / "enroll", pattern(128), pattern(128))
    status, out, error = run_main(capsys, "fhd", enroll, tmp_path / "absent")
    assert status == 1 and "no folder" in error
    write_folder(tmp_path / "no_log", pattern(128), pattern(128))
    (tmp_path / "no_log" / "spec" / "array_ramp" / "tt_temp_27.0_tramp_1e-06_sample_2" / "run.log").unlink()
    status, out, error = run_main(capsys, "marginal", enroll, tmp_path / "no_log")
    assert status == 1 and "no log at" in error
    (tmp_path / "empty").mkdir()
    status, out, error = run_main(capsys, "fhd", enroll, tmp_path / "empty")
    assert status == 1 and "no run.log under" in error


def test_sample_twice_in_one_folder(tmp_path, capsys):
    enroll = write_folder(tmp_path / "enroll", pattern(128))
    run = tmp_path / "restart" / "spec" / "array_ramp" / "tt_temp_-40.0_tramp_1e-06_sample_1"
    run.mkdir(parents=True)
    (run / "run.log").write_text(log_text(pattern(128)))
    write_folder(tmp_path / "restart", pattern(128))
    status, out, error = run_main(capsys, "fhd", enroll, tmp_path / "restart")
    assert status == 1 and "sample 1 twice" in error


# USAGE AND EXIT STATUS

@pytest.mark.parametrize("args", [[], ["fhd"], ["fhd", "enroll"], ["marginal", "reference"], ["spread", "a", "b"]])
def test_usage(capsys, args):
    status, out, error = run_main(capsys, *args)
    assert status == 2 and error.startswith("usage:")


def test_exit_status_of_the_script(tmp_path):
    enroll = write_folder(tmp_path / "enroll", pattern(128))
    for args, status in (([], 2), (["fhd", enroll, tmp_path / "absent"], 1), (["fhd", enroll, enroll], 0)):
        result = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)
        assert result.returncode == status, result.stderr


# A STEP LADDER COUNTS UNDECIDED CELLS

def test_marginal_counts_undecided(tmp_path, capsys):
    reference = write_folder(tmp_path / "fine", pattern(128), pattern(128))
    other = write_folder(tmp_path / "coarse", pattern(128))
    write_run(other, 2, log_text(pattern(128), undecided=1))
    status, out, error = run_main(capsys, "marginal", reference, other)
    assert status == 0, error
    assert "undecided_total = 1" in out
    assert "| 2 | coarse | 50.0 | 0 | 1 |" in out


def test_read_die_refuses_undecided_unless_allowed(tmp_path):
    log = write_run(tmp_path, 1, log_text(pattern(128), undecided=2))
    with pytest.raises(array_bits.BitsError, match="2 cells undecided"):
        array_bits.read_die(log)
    assert array_bits.read_die(log, allow_undecided=True)["undecided"] == 2


def test_fhd_counts_undecided(tmp_path, capsys):
    enroll = write_folder(tmp_path / "enroll", pattern(128), pattern(128))
    restart = write_folder(tmp_path / "restart", pattern(128))
    write_run(restart, 2, log_text(pattern(128), undecided=3))
    status, out, error = run_main(capsys, "fhd", enroll, restart)
    assert status == 0, error
    assert "| restart | 2 | 0 | 0.00 | 50.0 | 3 |" in out and "undecided_total = 3" in out
