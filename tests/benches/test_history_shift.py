import os
import subprocess
import sys
from pathlib import Path

import pytest

import history_shift
from history_shift import HALVINGS, LOWS, MARGIN, REACH, STEPS
from offset_search import SPAN, OffsetError

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "benches" / "history_shift.py"
HEADER = "kind low history diff first dout"


def spice(value):
    return f"{value:.6g}"


# The log that the bench writes for an amplifier whose clean flip is at, and
# whose flip after a full decision h at SAE-low time t moves by moved(h, t),
# all in volts. DOUT is vdd above the flip and 0 below, unless out() says
# otherwise; first() gives DOUT after the first pulse.
def history_log(at, moved=lambda h, t: 0.0, vdd=1.8, out=None, first=None,
                halvings=HALVINGS, steps=STEPS, lows=LOWS):
    out = out or (lambda diff, flip: vdd if diff > flip else 0.0)
    first = first or (lambda h: h * vdd)
    lines = [HEADER]
    for diff in (-SPAN, SPAN):
        lines.append(f"end - - {spice(diff)} - {spice(out(diff, at))}")
    low, high = -SPAN, SPAN
    for _ in range(halvings):
        diff = (low + high) / 2
        dout = out(diff, at)
        lines.append(f"search - - {spice(diff)} - {spice(dout)}")
        if dout > vdd / 2:
            high = diff
        else:
            low = diff
    flip = (low + high) / 2
    for sae_low, _ in lows:
        for history in (0, 1):
            low, high = flip - REACH, flip + REACH
            for _ in range(steps):
                diff = (low + high) / 2
                dout = out(diff, at + moved(history, sae_low))
                lines.append(f"history {sae_low:g} {history} {spice(diff)} {spice(first(history))} {spice(dout)}")
                if dout > vdd / 2:
                    high = diff
                else:
                    low = diff
        for history in (0, 1):
            diff = flip + MARGIN * (1 - 2 * history)
            dout = out(diff, at + moved(history, sae_low))
            lines.append(f"check {sae_low:g} {history} {spice(diff)} {spice(first(history))} {spice(dout)}")
    return lines


def run_script(folder, lines, vdd="1.8"):
    if lines is not None:
        (folder / "history.txt").write_text("\n".join(lines) + "\n")
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    env.pop("SIGNOFF_VDD", None)
    if vdd is not None:
        env["SIGNOFF_VDD"] = vdd
    result = subprocess.run([sys.executable, str(SCRIPT), "history.txt"], env=env,
                            capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result.returncode, {key: float(value) for key, value in figures.items()}, result.stderr


# A flip that follows the last decision by memory[t] and moves by common[t] either way
def memory_of(memory, common):
    return lambda h, t: common[t] + memory[t] * (1 - 2 * h)


# SHIFTS BY HAND: the clean bracket is 24 uV, the shifted ones 78 uV

@pytest.mark.parametrize("at", [0.0, 0.0019, -0.0237, 0.15])
@pytest.mark.parametrize("memory, common", [
    ({1.6: 1.5e-3, 5.0: 0.1e-3}, {1.6: -0.25e-3, 5.0: -0.25e-3}),
    ({1.6: 3.5e-3, 5.0: 0.0}, {1.6: 0.2e-3, 5.0: -0.2e-3}),
    ({1.6: -0.7e-3, 5.0: 0.0}, {1.6: 0.0, 5.0: 0.0})])
def test_shifts_within_the_bracket(tmp_path, at, memory, common):
    code, figures, error = run_script(tmp_path, history_log(at, memory_of(memory, common)))
    assert code == 0, error
    assert figures["clean_flip_mv"] == pytest.approx(at * 1e3, abs=0.03)
    for sae_low, name in LOWS:
        for history in (0, 1):
            shift = common[sae_low] + memory[sae_low] * (1 - 2 * history)
            assert figures[f"shift_after{history}_{name}_mv"] == pytest.approx(shift * 1e3, abs=0.1)
        assert figures[f"memory_{name}_mv"] == pytest.approx(memory[sae_low] * 1e3, abs=0.1)


def test_brackets():
    assert 2 * SPAN / 2 ** HALVINGS < 30e-6
    assert 2 * REACH / 2 ** STEPS < 0.1e-3


# The largest shift is the larger magnitude, whichever history gives it
@pytest.mark.parametrize("after0, after1", [(3e-3, -1e-3), (1e-3, -3e-3), (-3e-3, 1e-3), (0.5e-3, 2.5e-3)])
def test_largest_shift_either_order(tmp_path, after0, after1):
    moved = lambda h, t: (after0, after1)[h]
    code, figures, error = run_script(tmp_path, history_log(0.002, moved))
    assert code == 0, error
    for _, name in LOWS:
        assert figures[f"largest_shift_{name}_mv"] == pytest.approx(max(abs(after0), abs(after1)) * 1e3, abs=0.1)


# WRONG CHECKS: a flip that follows its history by more than 2 mV reads the check wrong

@pytest.mark.parametrize("memory, wrong", [(2.2e-3, 2), (1.8e-3, 0), (-2.2e-3, 0)])
def test_wrong_checks_just_past_the_margin(tmp_path, memory, wrong):
    moved = lambda h, t: memory * (1 - 2 * h) if t == 1.6 else 0.0
    code, figures, error = run_script(tmp_path, history_log(0.001, moved))
    assert code == 0, error
    assert figures["wrong_checks_low1p6"] == wrong
    assert figures["wrong_checks_low5"] == 0


def test_one_wrong_check(tmp_path):
    moved = lambda h, t: 2.2e-3 if h == 0 and t == 5.0 else 0.0
    code, figures, error = run_script(tmp_path, history_log(0.001, moved))
    assert code == 0, error
    assert (figures["wrong_checks_low1p6"], figures["wrong_checks_low5"]) == (0, 1)


# FAILURES OF THE RUN

def test_first_pulse_that_reads_wrong_fails(tmp_path):
    lines = history_log(0.001, first=lambda h: (1 - h) * 1.8)
    code, figures, error = run_script(tmp_path, lines)
    assert code == 1 and "first pulse" in error and not figures


def test_undecided_first_pulse_fails(tmp_path):
    code, figures, error = run_script(tmp_path, history_log(0.001, first=lambda h: 0.9))
    assert code == 1 and "undecided" in error and not figures


@pytest.mark.parametrize("shift", [0.021, -0.021])
def test_shift_beyond_the_reach_fails(tmp_path, shift):
    code, figures, error = run_script(tmp_path, history_log(0.001, lambda h, t: shift))
    assert code == 1 and "runs off" in error and not figures


@pytest.mark.parametrize("at", [0.21, -0.21])
def test_clean_flip_beyond_the_range_fails(tmp_path, at):
    code, figures, error = run_script(tmp_path, history_log(at))
    assert code == 1 and "outside the range" in error and not figures


def test_reversed_sense_fails(tmp_path):
    out = lambda diff, flip: 0.0 if diff > flip else 1.8
    code, figures, error = run_script(tmp_path, history_log(0.001, out=out))
    assert code == 1 and "wrong sense" in error and not figures


@pytest.mark.parametrize("low, high, good", [(0.19, 0.81, True), (0.21, 0.81, False), (0.19, 0.79, False)])
def test_levels(tmp_path, low, high, good):
    out = lambda diff, flip: high * 1.8 if diff > flip else low * 1.8
    code, figures, error = run_script(tmp_path, history_log(0.001, out=out, first=lambda h: (low, high)[h] * 1.8))
    if good:
        assert code == 0, error
    else:
        assert code == 1 and "undecided" in error and not figures


def test_search_that_is_not_a_bisection_fails(tmp_path):
    lines = history_log(0.001)
    index = 2 + HALVINGS + 3
    kind, low, history, diff, first, dout = lines[1 + index].split()
    lines[1 + index] = f"{kind} {low} {history} {float(diff) + 1e-4:.6g} {first} {dout}"
    code, figures, error = run_script(tmp_path, lines)
    assert code == 1 and "not the middle" in error and not figures


def test_check_away_from_the_margin_fails(tmp_path):
    lines = history_log(0.001)
    kind, low, history, diff, first, dout = lines[-1].split()
    assert kind == "check"
    lines[-1] = f"{kind} {low} {history} {float(diff) + 1e-3:.6g} {first} {dout}"
    code, figures, error = run_script(tmp_path, lines)
    assert code == 1 and "is not the clean flip" in error and not figures


def test_swapped_sae_low_times_fail(tmp_path):
    code, figures, error = run_script(tmp_path, history_log(0.001, lows=list(reversed(LOWS))))
    assert code == 1 and "counts or order" in error and not figures


# MISSING, SHORT AND GARBLED LOGS

def test_missing_log_fails(tmp_path):
    code, figures, error = run_script(tmp_path, None)
    assert code == 1 and "can't read" in error and not figures


def test_empty_log_fails(tmp_path):
    code, figures, error = run_script(tmp_path, [])
    assert code == 1 and "empty" in error and not figures


def test_wrong_header_fails(tmp_path):
    lines = history_log(0.001)
    lines[0] = "kind diff dout"
    code, figures, error = run_script(tmp_path, lines)
    assert code == 1 and "header" in error and not figures


@pytest.mark.parametrize("keep", [1, 2 + HALVINGS, 2 + HALVINGS + 2 * STEPS + 1])
def test_short_log_fails(tmp_path, keep):
    code, figures, error = run_script(tmp_path, history_log(0.001)[:1 + keep])
    assert code == 1 and "stops after" in error and not figures


def test_extra_decision_fails(tmp_path):
    lines = history_log(0.001)
    code, figures, error = run_script(tmp_path, lines + [lines[-1]])
    assert code == 1 and "holds" in error and not figures


@pytest.mark.parametrize("line", [
    "check 5 1 0.003", "check 5 1 0.003 1.8 0 7", "probe 5 1 0.003 1.8 0", "check 5 x 0.003 1.8 0",
    "check 5 2 0.003 1.8 0", "check 5 1 nan 1.8 0", "end 5 1 0.2 - 1.8", "check 5 1 0.003 - 0"])
def test_garbled_line_fails(tmp_path, line):
    lines = history_log(0.001)
    lines[-1] = line
    code, figures, error = run_script(tmp_path, lines)
    assert code == 1 and not figures


@pytest.mark.parametrize("vdd", [None, "one", "-1.8", "nan"])
def test_bad_supply_fails(tmp_path, vdd):
    code, figures, error = run_script(tmp_path, history_log(0.001), vdd=vdd)
    assert code == 1 and "SIGNOFF_VDD" in error and not figures


def test_shifts_function_direct(tmp_path):
    (tmp_path / "history.txt").write_text("\n".join(history_log(-0.05, lambda h, t: 1e-3 * (1 - 2 * h))) + "\n")
    rows = history_shift.read_log(tmp_path / "history.txt")
    flip, moved, wrong = history_shift.shifts(rows, 1.8)
    assert flip == pytest.approx(-0.05, abs=30e-6)
    assert moved[0, "low1p6"] == pytest.approx(1e-3, abs=0.1e-3)
    assert moved[1, "low5"] == pytest.approx(-1e-3, abs=0.1e-3)
    with pytest.raises(OffsetError):
        history_shift.shifts(rows[:-1], 1.8)
