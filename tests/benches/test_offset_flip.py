import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import offset_flip
from offset_flip import OffsetError

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "benches" / "offset_flip.py"
HEADER = "time v(in) v(inb) v(sae) v(dout)"


# A log as the bench writes it: SAE pulses of 2.5 ns every 4 ns with 0.1 ns
# edges, the inputs ramping through the listed differentials at each SAE
# rise, and DOUT taking each comparison's level 1 ns after SAE rises.
def staircase(diffs, levels, vdd=1.8, period=4e-9, high=2.5e-9, edge=0.1e-9, first=2e-9):
    count = len(diffs)
    rises = first + period * np.arange(count)
    stop = rises[-1] + period - 0.02e-9
    time = np.round(np.arange(0.0, stop, 0.05e-9), 15)
    corners = []
    for rise in rises:
        corners += [(rise - edge / 2, 0.0), (rise + edge / 2, vdd),
                    (rise + high - edge / 2, vdd), (rise + high + edge / 2, 0.0)]
    sae = np.interp(time, [c[0] for c in corners], [c[1] for c in corners], left=0.0, right=0.0)
    diff = np.interp(time, rises, diffs)
    v_in = vdd - np.maximum(0.0, -diff)
    v_inb = vdd - np.maximum(0.0, diff)
    dout = np.full(time.shape, 0.5 * vdd)
    for rise, level in zip(rises, levels):
        dout[time >= rise + 1e-9] = level
    return np.column_stack([time, v_in, v_inb, sae, dout])


def flipping(diffs, threshold, vdd=1.8):
    return [vdd if value > threshold else 0.0 for value in diffs]


def write(folder, data, name="staircase.txt", header=HEADER):
    lines = [header] + [" ".join(f"{value:.10e}" for value in row) for row in data]
    (folder / name).write_text("\n".join(lines) + "\n")


def run_script(folder, vdd="1.8", name="staircase.txt"):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    env.pop("SIGNOFF_VDD", None)
    if vdd is not None:
        env["SIGNOFF_VDD"] = vdd
    result = subprocess.run([sys.executable, str(SCRIPT), name], env=env,
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        key, value = line.split(" = ")
        figures[key] = float(value)
    return result.returncode, figures, result.stderr


DIFFS = np.round(np.arange(-20, 21) * 1e-3, 6)


# HAND CASES
# With 1 mV steps a threshold at +3.3 mV leaves +3 mV at 0 and +4 mV at 1, so
# the flip reads 3.5 mV; at -7.6 mV it reads -7.5 mV.

@pytest.mark.parametrize("threshold, expected", [(3.3e-3, 3.5), (-7.6e-3, -7.5)])
def test_flip_by_hand(tmp_path, threshold, expected):
    write(tmp_path, staircase(DIFFS, flipping(DIFFS, threshold)))
    status, figures, error = run_script(tmp_path)
    assert status == 0, error
    assert figures["offset_mv"] == pytest.approx(expected, abs=1e-6)
    assert figures["offset_step_mv"] == pytest.approx(1.0, abs=1e-6)
    assert figures["offset_mixed"] == 0


def test_flip_at_low_supply(tmp_path):
    vdd = 1.4
    write(tmp_path, staircase(DIFFS, flipping(DIFFS, 0.4e-3, vdd), vdd=vdd))
    status, figures, error = run_script(tmp_path, vdd="1.4")
    assert status == 0, error
    assert figures["offset_mv"] == pytest.approx(0.5, abs=1e-6)


# A staircase 1 mV apart within 10 mV of zero and 5 mV apart beyond, as the
# bench's is within 50 mV: a threshold at 17.2 mV falls between 15 and 20 mV.
@pytest.mark.parametrize("threshold, expected, step", [(17.2e-3, 17.5, 5.0), (-4.6e-3, -4.5, 1.0)])
def test_coarse_and_fine_steps(tmp_path, threshold, expected, step):
    diffs = np.round(np.concatenate([np.arange(-30, -10, 5), np.arange(-10, 11),
                                     np.arange(15, 31, 5)]) * 1e-3, 6)
    write(tmp_path, staircase(diffs, flipping(diffs, threshold)))
    status, figures, error = run_script(tmp_path)
    assert status == 0, error
    assert figures["offset_mv"] == pytest.approx(expected, abs=1e-6)
    assert figures["offset_step_mv"] == pytest.approx(step, abs=1e-6)


# DOUT LEVELS JUST EITHER SIDE OF 20 % AND 80 % OF THE SUPPLY

@pytest.mark.parametrize("index, fraction, decided", [
    (2, 0.19, True), (2, 0.21, False), (38, 0.81, True), (38, 0.79, False)])
def test_level_limits(tmp_path, index, fraction, decided):
    levels = flipping(DIFFS, 0.0)
    levels[index] = fraction * 1.8
    write(tmp_path, staircase(DIFFS, levels))
    status, figures, error = run_script(tmp_path)
    if decided:
        assert status == 0, error
        assert figures["offset_mv"] == pytest.approx(0.5, abs=1e-6)
    else:
        assert status == 1 and not figures
        assert f"comparison {index + 1} " in error and "undecided" in error


# MIXED DECISIONS NEAR THE FLIP
# The flip is the middle of the first 1 and the last 0. Patterns run from
# -1 mV, then every comparison reads 1: "1 0" gives (-1 + 0) / 2, "0 1 0"
# (0 + 1) / 2 and "1 0 0" (-1 + 1) / 2.

@pytest.mark.parametrize("pattern, expected, mixed", [
    ("10", -0.5, 2), ("010", 0.5, 2), ("100", 0.0, 3), ("0110", 1.0, 3),
    ("1100", 0.5, 4), ("0101", 0.5, 2), ("1010", 0.5, 4)])
def test_mixed_band(tmp_path, pattern, expected, mixed):
    levels = flipping(DIFFS, 0.0)
    start = int(np.argmin(np.abs(DIFFS + 1e-3)))
    for offset, bit in enumerate(pattern):
        levels[start + offset] = 1.8 if bit == "1" else 0.0
    for index in range(start + len(pattern), len(DIFFS)):
        levels[index] = 1.8
    write(tmp_path, staircase(DIFFS, levels))
    status, figures, error = run_script(tmp_path)
    assert status == 0, error
    assert figures["offset_mv"] == pytest.approx(expected, abs=1e-6)
    assert figures["offset_mixed"] == mixed


def test_mixed_band_past_limit(tmp_path):
    levels = flipping(DIFFS, 0.0)
    start = int(np.argmin(np.abs(DIFFS + 1e-3)))
    for offset, bit in enumerate("11000"):
        levels[start + offset] = 1.8 if bit == "1" else 0.0
    write(tmp_path, staircase(DIFFS, levels))
    status, figures, error = run_script(tmp_path)
    assert status == 1 and not figures
    assert "5 comparisons between the first 1 and the last 0, more than 4" in error


# NO FLIP

@pytest.mark.parametrize("level, reason", [(0.0, "never flips"), (1.8, "never flips")])
def test_never_flips(tmp_path, level, reason):
    write(tmp_path, staircase(DIFFS, [level] * len(DIFFS)))
    status, figures, error = run_script(tmp_path)
    assert status == 1 and not figures
    assert reason in error


def test_reversed_sense(tmp_path):
    levels = [1.8 - level for level in flipping(DIFFS, 0.0)]
    write(tmp_path, staircase(DIFFS, levels))
    status, figures, error = run_script(tmp_path)
    assert status == 1 and not figures
    assert "does not start at 0 and end at 1" in error


def test_staircase_not_rising(tmp_path):
    diffs = DIFFS.copy()
    diffs[[10, 11]] = diffs[[11, 10]]
    write(tmp_path, staircase(diffs, flipping(diffs, 0.0)))
    status, figures, error = run_script(tmp_path)
    assert status == 1 and not figures
    assert "does not rise at every comparison" in error


@pytest.mark.parametrize("stop, passes", [(29, False), (30, True)])
def test_comparison_count(tmp_path, stop, passes):
    diffs = DIFFS[10:stop]
    write(tmp_path, staircase(diffs, flipping(diffs, 0.0)))
    status, figures, error = run_script(tmp_path)
    if passes:
        assert status == 0, error
    else:
        assert status == 1 and not figures
        assert "19 comparisons, fewer than 20" in error


# GARBLED OR MISSING INPUT

def test_missing_file(tmp_path):
    status, figures, error = run_script(tmp_path)
    assert status == 1 and not figures and "no staircase file" in error


def test_empty_file(tmp_path):
    (tmp_path / "staircase.txt").write_text("\n")
    status, figures, error = run_script(tmp_path)
    assert status == 1 and not figures and "is empty" in error


def test_wrong_header(tmp_path):
    write(tmp_path, staircase(DIFFS, flipping(DIFFS, 0.0)), header="time v(in) v(inb) v(dout) v(sae)")
    status, figures, error = run_script(tmp_path)
    assert status == 1 and not figures and "header" in error


@pytest.mark.parametrize("garble, reason", [
    ("1.0e-9 1.8 1.8 0.0", "4 fields, not 5"),
    ("1.0e-9 1.8 1.8 0.0 abc", "not a number"),
    ("1.0e-9 1.8 nan 0.0 0.0", "not finite")])
def test_garbled_line(tmp_path, garble, reason):
    write(tmp_path, staircase(DIFFS, flipping(DIFFS, 0.0)))
    path = tmp_path / "staircase.txt"
    lines = path.read_text().splitlines()
    lines[40] = garble
    path.write_text("\n".join(lines) + "\n")
    status, figures, error = run_script(tmp_path)
    assert status == 1 and not figures
    assert "line 41" in error and reason in error


def test_time_not_rising(tmp_path):
    data = staircase(DIFFS, flipping(DIFFS, 0.0))
    data[[50, 51]] = data[[51, 50]]
    write(tmp_path, data)
    status, figures, error = run_script(tmp_path)
    assert status == 1 and not figures and "time does not rise" in error


# The last comparison rises at 162 ns and falls at 164.5 ns; the next would rise at 166 ns.
@pytest.mark.parametrize("stop, reason", [
    (163.5e-9, "rises 41 times and falls 40 times"),
    (165.5e-9, "ends before the last comparison is held")])
def test_log_cut_short(tmp_path, stop, reason):
    data = staircase(DIFFS, flipping(DIFFS, 0.0))
    write(tmp_path, data[data[:, 0] < stop])
    status, figures, error = run_script(tmp_path)
    assert status == 1 and not figures and reason in error


def test_sae_high_at_start(tmp_path):
    data = staircase(DIFFS, flipping(DIFFS, 0.0))
    data[0, 3] = 1.8
    write(tmp_path, data)
    status, figures, error = run_script(tmp_path)
    assert status == 1 and not figures and "SAE is high at the start" in error


@pytest.mark.parametrize("vdd", [None, "", "one point eight", "-1.8"])
def test_supply_missing_or_garbled(tmp_path, vdd):
    write(tmp_path, staircase(DIFFS, flipping(DIFFS, 0.0)))
    status, figures, error = run_script(tmp_path, vdd=vdd)
    assert status == 1 and not figures


def test_no_argument(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    result = subprocess.run([sys.executable, str(SCRIPT)], env=env, capture_output=True, text=True)
    assert result.returncode == 2 and not result.stdout


def test_flip_point_needs_equal_lengths():
    with pytest.raises(OffsetError):
        offset_flip.flip_point(DIFFS, np.zeros(len(DIFFS) - 1, dtype=int))
