import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
BUDGET = ROOT / "tools" / "ci_budget.sh"
RETIME = ROOT / "tools" / "retime.sh"
T0 = 1_800_000_000


# A run folder whose deck was written at start and whose log was last written at end, in seconds after T0
def run_folder(path, start, end, log=True):
    path.mkdir(parents=True)
    (path / "run.sp").write_text("* deck\n")
    os.utime(path / "run.sp", (T0 + start, T0 + start))
    if log:
        (path / "run.log").write_text("log\n")
        os.utime(path / "run.log", (T0 + end, T0 + end))


def budget(top):
    done = subprocess.run(["sh", str(BUDGET), str(top)], capture_output=True, text=True)
    rows = {}
    for line in done.stdout.splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        rows[cells[0], cells[1]] = [float(cell) for cell in cells[2:]]
    return done.returncode, rows, done.stderr


# TALLY BY HAND

def test_groups_by_hand(tmp_path):
    # spec offset: walls 10, 4, 6 s from 0 to 10 s: median 6, 20 s of runs, 2 at once
    run_folder(tmp_path / "spec" / "offset" / "a", 0, 10)
    run_folder(tmp_path / "spec" / "offset" / "b", 0, 4)
    run_folder(tmp_path / "spec" / "offset" / "c", 1, 7)
    # a fault's runs: walls 3 and 5 s, one after the other from 100 to 108 s
    run_folder(tmp_path / "faults" / "sa_asymmetric" / "run" / "spec" / "offset" / "a", 100, 103)
    run_folder(tmp_path / "faults" / "sa_asymmetric" / "run" / "spec" / "offset" / "b", 103, 108)
    code, rows, error = budget(tmp_path)
    assert code == 0, error
    runs, median, minutes, span, at_once = rows["spec", "offset"]
    assert (runs, median) == (3, 6.0)
    assert minutes == pytest.approx(20 / 60, abs=0.05)
    assert span == pytest.approx(10 / 60, abs=0.05)
    assert at_once == pytest.approx(2.0)
    runs, median, minutes, span, at_once = rows["sa_asymmetric", "offset"]
    assert (runs, median, at_once) == (2, 4.0, 1.0)


# the median of unequal walls, whichever run folder sorts first
@pytest.mark.parametrize("walls", [(2, 9, 5, 30), (30, 5, 9, 2)])
def test_median_either_order(tmp_path, walls):
    for index, wall in enumerate(walls):
        run_folder(tmp_path / "spec" / "snm" / f"p{index}", 0, wall)
    code, rows, error = budget(tmp_path)
    assert code == 0, error
    assert rows["spec", "snm"][1] == 7.0


# FAILURES

def test_run_without_log_fails(tmp_path):
    run_folder(tmp_path / "spec" / "offset" / "a", 0, 10)
    run_folder(tmp_path / "spec" / "offset" / "b", 0, 10, log=False)
    code, rows, error = budget(tmp_path)
    assert code == 1 and "no run.log" in error and not rows


def test_log_older_than_deck_fails(tmp_path):
    run_folder(tmp_path / "spec" / "offset" / "a", 0, 10)
    run_folder(tmp_path / "spec" / "offset" / "b", 10, 9)
    code, rows, error = budget(tmp_path)
    assert code == 1 and "ends before it starts" in error and not rows


def test_unknown_folder_fails(tmp_path):
    run_folder(tmp_path / "spec" / "offset" / "a", 0, 10)
    run_folder(tmp_path / "other" / "offset" / "a", 0, 10)
    code, rows, error = budget(tmp_path)
    assert code == 1 and "not a run folder" in error and not rows


def test_no_runs_fails(tmp_path):
    code, rows, error = budget(tmp_path)
    assert code == 1 and "no run folders" in error and not rows


def test_missing_folder_fails(tmp_path):
    code, rows, error = budget(tmp_path / "nothing")
    assert code == 2 and not rows


# RETIMING

def signoff_folder(top, deck):
    folder = top / "spec" / "bench" / "point"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(deck)
    (top / "spice").mkdir()
    (top / "spice" / ".spiceinit").write_text("set ngbehavior=hsa\n")
    return folder


def retime(*folders):
    return subprocess.run(["sh", str(RETIME), *map(str, folders)], capture_output=True, text=True)


def test_retime_runs_a_deck(tmp_path):
    folder = signoff_folder(tmp_path, "divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n")
    done = retime(folder, folder)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert len(lines) == 3 and lines[-1].startswith("median ") and lines[-1].endswith(" s of 2 runs")
    assert float(lines[0].split()[0]) < 5


def test_retime_of_a_failing_deck_fails(tmp_path):
    folder = signoff_folder(tmp_path, "broken\nV1 a 0 1\nX1 a 0 nosub\n.control\nop\n.endc\n.end\n")
    done = retime(folder)
    assert done.returncode == 1 and "ngspice failed" in done.stderr and "median" not in done.stdout


def test_retime_without_spiceinit_fails(tmp_path):
    folder = signoff_folder(tmp_path, "divider\n.end\n")
    (tmp_path / "spice" / ".spiceinit").unlink()
    done = retime(folder)
    assert done.returncode == 1 and "missing" in done.stderr


def test_retime_without_folders_fails():
    assert retime().returncode == 2
