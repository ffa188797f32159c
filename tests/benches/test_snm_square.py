import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import snm_square
from snm_square import SnmError

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "benches" / "snm_square.py"
SIMULATED = ROOT / "tests" / "cases" / "snm_butterfly_ss_m40.txt"
# Point-symmetric bitcell_probe at fs, 1.4 V, -40 C, sample 3, from the snm bench
# by `signoff sim signoff/crossings.toml snm`: the trapezoidal ramp of 2269750,
# and the gear ramp with its 1 us hold
TRAPEZOIDAL = ROOT / "tests" / "cases" / "snm_butterfly_fs_m40_trapezoidal.txt"
GEAR = ROOT / "tests" / "cases" / "snm_butterfly_fs_m40_gear.txt"


def falling(sweep, start, end, vdd=1.0):
    # Straight lines: vdd up to start, falling to 0 at end, 0 after
    return np.interp(sweep, [0.0, start, end, vdd], [vdd, vdd, 0.0, 0.0])


def write(path, sweep, qb_a, q_b):
    lines = ["sweep v(qb_a) v(q_b)"]
    lines += [f"{s:.10e} {a:.10e} {b:.10e}" for s, a, b in zip(sweep, qb_a, q_b)]
    path.write_text("\n".join(lines) + "\n")
    return path


def run_script(folder, vdd="1.0", name="butterfly.txt"):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    env.pop("SIGNOFF_VDD", None)
    if vdd is not None:
        env["SIGNOFF_VDD"] = vdd
    result = subprocess.run([sys.executable, str(SCRIPT), name], env=env, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        key, value = line.split(" = ")
        figures[key] = float(value)
    return result.returncode, figures, result.stderr


# HAND CASES, CURVES OF STRAIGHT LINES (VDD = 1 V)
# A falls from (0.45, 1) to (0.50, 0), B from (1, 0.55) to (0, 0.60). In the
# Q-low eye the diagonal through A's corner (0.45, 1) meets B's fall where
# x - y = -0.55 and x = 1 - 20 (y - 0.55), at x = 1/21: side 0.45 - 1/21.
# Through B's corner (0, 0.6) it meets A's top at x = 0.4: side 0.4. In the
# Q-high eye B's corner (1, 0.55) meets A's fall at x = 10.45/21: side
# 1 - 10.45/21 = 0.55 - 1/21; A's corner (0.5, 0) meets B's top: side 0.5.

SWEEP = np.linspace(0.0, 1.0, 201)
Q_LOW = 0.45 - 1 / 21
Q_HIGH = 0.55 - 1 / 21


def test_straight_lines_by_hand():
    q_low, q_high = snm_square.eyes(SWEEP, falling(SWEEP, 0.45, 0.50), falling(SWEEP, 0.55, 0.60))
    assert q_low == pytest.approx(Q_LOW, abs=1e-9)
    assert q_high == pytest.approx(Q_HIGH, abs=1e-9)


def test_symmetric_lines_by_hand():
    # Both fall from 0.4 to 0.6: the square is 0.4 V from (0, 0.6) to (0.4, 1)
    curve = falling(SWEEP, 0.4, 0.6)
    q_low, q_high = snm_square.eyes(SWEEP, curve, curve)
    assert q_low == pytest.approx(0.4, abs=1e-9)
    assert q_high == pytest.approx(0.4, abs=1e-9)


# Swapping the curves mirrors the butterfly about x = y, so the eyes swap
@pytest.mark.parametrize("first, second, q_low, q_high", [
    ((0.45, 0.50), (0.55, 0.60), Q_LOW, Q_HIGH),
    ((0.55, 0.60), (0.45, 0.50), Q_HIGH, Q_LOW),
])
def test_unequal_eyes_both_orders(tmp_path, first, second, q_low, q_high):
    write(tmp_path / "butterfly.txt", SWEEP, falling(SWEEP, *first), falling(SWEEP, *second))
    code, figures, _ = run_script(tmp_path)
    assert code == 0
    assert figures["snm_q_low_mv"] == pytest.approx(q_low * 1e3, abs=1e-3)
    assert figures["snm_q_high_mv"] == pytest.approx(q_high * 1e3, abs=1e-3)
    assert figures["read_snm_mv"] == pytest.approx(Q_LOW * 1e3, abs=1e-3)


# JUST PAST 40 mV
# B keeps x = 0 above y = 0.9; A falls from a1 to a1 + 0.5 mV. The largest
# Q-low square runs from B's corner (0, 0.9) to A's fall where x - y = -0.9,
# at x = (0.1 + 2000 a1) / 2001.

FINE = np.linspace(0.0, 1.0, 2001)


@pytest.mark.parametrize("a1, above", [(0.0405, True), (0.0395, False)])
def test_just_past_40_mv(tmp_path, a1, above):
    write(tmp_path / "butterfly.txt", FINE, falling(FINE, a1, a1 + 0.0005), falling(FINE, 0.85, 0.9))
    code, figures, _ = run_script(tmp_path)
    assert code == 0
    expected = (0.1 + 2000 * a1) / 2001 * 1e3
    assert figures["read_snm_mv"] == pytest.approx(expected, abs=1e-3)
    assert (figures["read_snm_mv"] >= 40) == above


def test_closed_eye_reads_zero():
    # B never pulls Q under 0.6 V, above A's trip: only the Q-high state holds
    broken = np.interp(SWEEP, [0.0, 0.3, 0.5, 1.0], [1.0, 1.0, 0.6, 0.6])
    q_low, q_high = snm_square.eyes(SWEEP, falling(SWEEP, 0.45, 0.50), broken)
    assert q_low == pytest.approx(0.0, abs=1e-12)
    assert q_high > 0.3


# SECOND METHOD

def test_brute_force_agrees_on_straight_lines():
    q_low, q_high = snm_square.brute_force_eyes(SWEEP, falling(SWEEP, 0.45, 0.50), falling(SWEEP, 0.55, 0.60))
    assert q_low == pytest.approx(Q_LOW, abs=1e-3)
    assert q_high == pytest.approx(Q_HIGH, abs=1e-3)


def test_brute_force_agrees_on_simulated_butterfly():
    # Extracted bitcell_probe at ss, 1.4 V, -40 C, seed 1, from the snm bench
    sweep, qb_a, q_b = snm_square.read_butterfly(str(SIMULATED), 1.4)
    rotated = snm_square.eyes(sweep, qb_a, q_b)
    brute = snm_square.brute_force_eyes(sweep, qb_a, q_b)
    for one, other in zip(rotated, brute):
        assert one == pytest.approx(other, abs=0.5e-3)
    assert 0.2 < min(rotated) < 0.5


# RINGING OF THE TRAPEZOIDAL RAMP

def test_trapezoidal_ringing_is_refused():
    sweep, qb_a, q_b = snm_square.read_butterfly(str(TRAPEZOIDAL), 1.4)
    with pytest.raises(SnmError, match="turns back"):
        snm_square.eyes(sweep, qb_a, q_b)


def test_gear_butterfly_of_the_same_sample_gives_a_figure(tmp_path):
    (tmp_path / "butterfly.txt").write_bytes(GEAR.read_bytes())
    code, figures, error = run_script(tmp_path, vdd="1.4")
    assert code == 0, error
    assert figures["snm_q_low_mv"] == pytest.approx(445.773, abs=0.01)
    assert figures["read_snm_mv"] == pytest.approx(359.414, abs=0.01)
    sweep, qb_a, q_b = snm_square.read_butterfly(str(GEAR), 1.4)
    brute = snm_square.brute_force_eyes(sweep, qb_a, q_b)
    assert min(brute) * 1e3 == pytest.approx(359.414, abs=0.5)


# MISSING AND GARBLED INPUT

def garble(tmp_path, text):
    path = tmp_path / "butterfly.txt"
    path.write_text(text)
    return path


def good_text(points=201, vdd=1.0):
    sweep = np.linspace(0.0, vdd, points)
    rows = [f"{s} {a} {b}" for s, a, b in zip(sweep, falling(sweep, 0.45 * vdd, 0.5 * vdd, vdd),
                                              falling(sweep, 0.55 * vdd, 0.6 * vdd, vdd))]
    return ["sweep v(qb_a) v(q_b)"] + rows


def test_missing_file_fails(tmp_path):
    code, figures, error = run_script(tmp_path)
    assert code == 1 and not figures
    assert "no butterfly file" in error


def test_missing_supply_fails(tmp_path):
    write(tmp_path / "butterfly.txt", SWEEP, falling(SWEEP, 0.45, 0.50), falling(SWEEP, 0.55, 0.60))
    code, figures, error = run_script(tmp_path, vdd=None)
    assert code == 1 and not figures
    assert "SIGNOFF_VDD is not set" in error


def test_garbled_supply_fails(tmp_path):
    write(tmp_path / "butterfly.txt", SWEEP, falling(SWEEP, 0.45, 0.50), falling(SWEEP, 0.55, 0.60))
    code, figures, error = run_script(tmp_path, vdd="1.4V")
    assert code == 1 and not figures
    assert "not a number" in error


@pytest.mark.parametrize("edit, message", [
    (lambda lines: [], "is empty"),
    (lambda lines: ["v-sweep v(qb_a) v(q_b)"] + lines[1:], "header"),
    (lambda lines: lines[:50] + ["0.5 1.0"] + lines[51:], "2 fields"),
    (lambda lines: lines[:50] + ["0.245 x 1.0"] + lines[51:], "not a number"),
    (lambda lines: lines[:50] + ["0.245 nan 1.0"] + lines[51:], "not finite"),
    (lambda lines: lines[:60], "fewer than"),
    (lambda lines: lines[:-30], "not 0 to 1 V"),
    (lambda lines: lines[:40] + [lines[42], lines[41]] + lines[43:], "does not rise"),
    (lambda lines: lines[:20] + ["0.095 1.0 5.0"] + lines[21:], "leaves -10 %"),
])
def test_garbled_file_fails(tmp_path, edit, message):
    garble(tmp_path, "\n".join(edit(good_text())) + "\n")
    code, figures, error = run_script(tmp_path)
    assert code == 1 and not figures
    assert message in error


def test_rising_curve_fails():
    # A transfer curve that rises faster than the sweep cannot be an inverter
    rising = np.interp(SWEEP, [0.0, 0.4, 0.45, 1.0], [0.0, 0.0, 1.0, 1.0])
    with pytest.raises(SnmError, match="turns back"):
        snm_square.eyes(SWEEP, rising, falling(SWEEP, 0.55, 0.60))


def test_supply_mismatch_fails(tmp_path):
    write(tmp_path / "butterfly.txt", SWEEP, falling(SWEEP, 0.45, 0.50), falling(SWEEP, 0.55, 0.60))
    code, figures, error = run_script(tmp_path, vdd="1.4")
    assert code == 1 and not figures
    assert "not 0 to 1.4 V" in error
