import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "benches" / "study" / "probe17_bits.py"
sys.path.insert(0, str(SCRIPT.parent))

import probe17_bits
from probe17_bits import BitsError

SIZE = 17


# A log as the probe17 decks write it, with ngspice's lines around the figures.
def log_text(bits, ones=None, undecided=0, rows=None):
    ones = sum(bits) if ones is None else ones
    lines = ["Total analysis time (seconds) = 36.5", "Transient timepoints = 1311"]
    for row in range(SIZE) if rows is None else rows:
        lines.append(f"bits row {row} : " + " ".join(str(bit) for bit in bits[SIZE * row:SIZE * (row + 1)]))
    lines += [f"ones_count = {ones}", f"ones_pct = {100 * ones / SIZE ** 2:g}", f"undecided_count = {undecided}"]
    return "\n".join(lines) + "\n"


def pattern(ones):
    return [1] * ones + [0] * (SIZE ** 2 - ones)


def write_run(folder, sample, text, condition="tt_temp_27.0"):
    run = folder / "spec" / "probe17" / f"{condition}_sample_{sample}"
    run.mkdir(parents=True)
    (run / "run.sp").write_text("* deck\n")
    (run / "run.log").write_text(text)
    return run / "run.log"


def run_script(*folders):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, folders)], capture_output=True, text=True)
    return result.returncode, result.stdout, result.stderr


# ONE DIE

@pytest.mark.parametrize("ones", [0, 144, 289])
def test_die_reads_its_ones(tmp_path, ones):
    log = write_run(tmp_path, 1, log_text(pattern(ones)))
    die = probe17_bits.read_die(log)
    assert die["ones"] == ones and die["bits"] == pattern(ones)
    assert die["analysis_s"] == 36.5


@pytest.mark.parametrize("printed", [143, 145])
def test_ones_count_one_off_the_bits(tmp_path, printed):
    log = write_run(tmp_path, 1, log_text(pattern(144), ones=printed))
    with pytest.raises(BitsError, match=f"ones_count {printed} against 144"):
        probe17_bits.read_die(log)


def test_one_undecided_cell_voids_the_die(tmp_path):
    log = write_run(tmp_path, 1, log_text(pattern(144), undecided=1))
    with pytest.raises(BitsError, match="1 cells undecided"):
        probe17_bits.read_die(log)


# GARBLED AND MISSING INPUT

@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("bits row 5 : 1 1", "bits row 5 : 1", 1), "row 5 is not 17 bits"),
    (lambda text: text.replace("bits row 5 : 1 1", "bits row 5 : 1 1 1", 1), "row 5 is not 17 bits"),
    (lambda text: text.replace("bits row 5 : 1", "bits row 5 : 2", 1), "row 5 is not 17 bits"),
    (lambda text: text.replace("bits row 16 :", "bits row 17 :"), "no row '17'"),
    (lambda text: text.replace("bits row 16 :", "bits row 15 :"), "row 15 twice"),
    (lambda text: text.replace("ones_count = 144\n", ""), "no ones_count"),
    (lambda text: text.replace("undecided_count = 0\n", ""), "no undecided_count"),
    (lambda text: text.replace("ones_count = 144", "ones_count = nan"), "ones_count is not a count"),
    (lambda text: text + "ones_count = 144\n", "ones_count twice"),
])
def test_garbled_log(tmp_path, change, message):
    log = write_run(tmp_path, 1, change(log_text(pattern(144))))
    with pytest.raises(BitsError, match=message):
        probe17_bits.read_die(log)


def test_missing_row(tmp_path):
    log = write_run(tmp_path, 1, log_text(pattern(144), rows=[row for row in range(SIZE) if row != 9]))
    with pytest.raises(BitsError, match="no bits for row 9"):
        probe17_bits.read_die(log)


def test_missing_log_and_folder(tmp_path):
    with pytest.raises(BitsError, match="no log"):
        probe17_bits.read_die(tmp_path / "run.log")
    with pytest.raises(BitsError, match="no run.log"):
        probe17_bits.read_runs(tmp_path)
    status, out, error = run_script(tmp_path / "absent")
    assert status == 1 and "no folder" in error and "mean_ones_pct" not in out


def test_empty_log_fails_the_script(tmp_path):
    write_run(tmp_path, 1, log_text(pattern(144)))
    write_run(tmp_path, 2, "")
    status, out, error = run_script(tmp_path)
    assert status == 1 and "no bits for row 0" in error and "mean_ones_pct" not in out


def test_two_conditions_in_one_folder(tmp_path):
    write_run(tmp_path, 1, log_text(pattern(144)))
    write_run(tmp_path, 1, log_text(pattern(144)), condition="tt_temp_-40.0")
    with pytest.raises(BitsError, match="sample 1 twice"):
        probe17_bits.read_runs(tmp_path)


# MEAN OVER DIES

def test_mean_ones(tmp_path):
    write_run(tmp_path, 1, log_text(pattern(154)))
    write_run(tmp_path, 2, log_text(pattern(144)))
    status, out, error = run_script(tmp_path)
    assert status == 0, error
    assert "| 1 | 154 | 53.3 |" in out and "| 2 | 144 | 49.8 |" in out
    assert "dies = 2" in out and "mean_ones_pct = 51.56" in out


# TWO STEP SETTINGS BIT BY BIT, BOTH ORDERS

@pytest.mark.parametrize("flipped", [[], [0], [0, 288], [100, 101, 102]])
def test_differing_bits(tmp_path, flipped):
    first, second = tmp_path / "first", tmp_path / "second"
    bits = pattern(144)
    changed = [1 - bit if index in flipped else bit for index, bit in enumerate(bits)]
    write_run(first, 1, log_text(bits))
    write_run(first, 2, log_text(bits))
    write_run(second, 1, log_text(bits))
    write_run(second, 2, log_text(changed))
    for order in ((first, second), (second, first)):
        status, out, error = run_script(*order)
        assert status == 0, error
        assert f"differing_max = {len(flipped)}" in out
        assert f"differing_total = {len(flipped)}" in out


def test_other_samples_fail_the_comparison(tmp_path):
    first, second = tmp_path / "first", tmp_path / "second"
    write_run(first, 1, log_text(pattern(144)))
    write_run(first, 2, log_text(pattern(144)))
    write_run(second, 1, log_text(pattern(144)))
    write_run(second, 3, log_text(pattern(144)))
    for order in ((first, second), (second, first)):
        status, out, error = run_script(*order)
        assert status == 1 and "other samples" in error and "differing_max" not in out


# NEIGHBOURS ALIKE
# Rows in pairs 0-1, 2-3, ... alike and pairs 1-2, 3-4, ... opposite, then a
# checkerboard, then every row the same.

def grid(rule):
    return [rule(row, column) for row in range(SIZE) for column in range(SIZE)]


@pytest.mark.parametrize("rule, expected", [
    (lambda row, column: (row // 2) % 2, (1.0, 0.0, 1.0)),
    (lambda row, column: ((row + 1) // 2) % 2, (0.0, 1.0, 1.0)),
    (lambda row, column: (row + column) % 2, (0.0, 0.0, 0.0)),
    (lambda row, column: column % 2, (1.0, 1.0, 0.0)),
])
def test_alike_by_pattern(rule, expected):
    assert probe17_bits.alike(grid(rule)) == pytest.approx(expected)


def test_one_pair_of_rows_apart():
    bits = grid(lambda row, column: 1)
    bits[SIZE * 1 + 4] = 0
    even, odd, beside = probe17_bits.alike(bits)
    assert even == pytest.approx(1 - 1 / 136)
    assert odd == pytest.approx(1 - 1 / 136)
    assert beside == pytest.approx(1 - 2 / 272)


def test_alike_printed_with_chance(tmp_path):
    write_run(tmp_path, 1, log_text(grid(lambda row, column: (row // 2) % 2)))
    status, out, error = run_script(tmp_path)
    assert status == 0, error
    ones = sum(grid(lambda row, column: (row // 2) % 2))
    chance = (ones / 289) ** 2 + (1 - ones / 289) ** 2
    assert "mean_alike_even_pct = 100.00" in out and "mean_alike_odd_pct = 0.00" in out
    assert f"mean_alike_chance_pct = {100 * chance:.2f}" in out
