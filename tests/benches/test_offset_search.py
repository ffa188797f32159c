import os
import subprocess
import sys
from pathlib import Path

import pytest

import offset_search
from offset_search import OffsetError

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "benches" / "offset_search.py"
HEADER = "kind diff dout dout_long"


# ngspice's $& prints six significant digits
def spice(value):
    return f"{value:.6g}"


# The log that the bench writes for an amplifier whose DOUT is decide(diff) at
# the read, in volts, and late(diff) with SAE high for longer: the two ends, the
# halvings and the checks, as the deck steps them. As the deck does, a second
# read is logged only where the first is undecided.
def search_log(decide, vdd=1.8, span=0.2, halvings=10, checks=offset_search.CHECKS, late=None):
    lines = [HEADER]

    def line(kind, diff):
        out = decide(diff)
        if 0.2 * vdd < out < 0.8 * vdd and late is not None:
            lines.append(f"{kind} {spice(diff)} {spice(out)} {spice(late(diff))}")
            return late(diff)
        lines.append(f"{kind} {spice(diff)} {spice(out)} -")
        return out

    for diff in (-span, span):
        line("end", diff)
    low, high = -span, span
    for _ in range(halvings):
        diff = (low + high) / 2
        if line("search", diff) > vdd / 2:
            high = diff
        else:
            low = diff
    flip = (low + high) / 2
    for offset in checks:
        line("check", flip + offset)
    return lines


def threshold(at, vdd=1.8, low=0.0, high=None):
    high = vdd if high is None else high
    return lambda diff: high if diff > at else low


def run_script(folder, lines, vdd="1.8", name="decisions.txt"):
    if lines is not None:
        (folder / name).write_text("\n".join(lines) + "\n")
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    env.pop("SIGNOFF_VDD", None)
    if vdd is not None:
        env["SIGNOFF_VDD"] = vdd
    result = subprocess.run([sys.executable, str(SCRIPT), "decisions.txt"], env=env,
                            capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result.returncode, {key: float(value) for key, value in figures.items()}, result.stderr


# FLIPS BY HAND

@pytest.mark.parametrize("at", [0.0, 0.0123, -0.0237, 0.15, -0.15, 0.1996, -0.1996])
def test_flip_within_the_bracket(tmp_path, at):
    code, figures, error = run_script(tmp_path, search_log(threshold(at)))
    assert code == 0, error
    assert figures["offset_mv"] == pytest.approx(at * 1e3, abs=0.4)


def test_bracket_is_under_half_a_millivolt():
    assert 2 * offset_search.SPAN / 2 ** offset_search.HALVINGS < 0.5e-3


# DOUT LEVELS

@pytest.mark.parametrize("low, high, good", [
    (0.19, 0.81, True), (0.21, 0.81, False), (0.19, 0.79, False)])
def test_levels(tmp_path, low, high, good):
    decide = threshold(0.003, low=low * 1.8, high=high * 1.8)
    code, figures, error = run_script(tmp_path, search_log(decide))
    if good:
        assert code == 0, error
    else:
        assert code == 1 and "undecided" in error and not figures


def test_one_undecided_search_decision_fails(tmp_path):
    lines = search_log(threshold(0.003))
    kind, diff, _, _ = lines[5].split()
    lines[5] = f"{kind} {diff} 0.9 -"
    code, figures, error = run_script(tmp_path, lines)
    assert code == 1 and "no second read" in error and not figures


# A DECISION UNDECIDED AT THE READ, RUN AGAIN WITH SAE HIGH FOR LONGER

# An amplifier that is slow within 0.3 mV of its flip at +3 mV
def slow(diff):
    return 0.9 if abs(diff - 0.003) < 0.3e-3 else threshold(0.003)(diff)


@pytest.mark.parametrize("at", [0.003, -0.0237])
def test_second_read_decides(tmp_path, at):
    decide = lambda diff: 0.9 if abs(diff - at) < 0.3e-3 else threshold(at)(diff)
    lines = search_log(decide, late=threshold(at))
    assert sum(line.split()[3] != "-" for line in lines[1:]) >= 1
    code, figures, error = run_script(tmp_path, lines)
    assert code == 0, error
    assert figures["offset_mv"] == pytest.approx(at * 1e3, abs=0.4)


@pytest.mark.parametrize("late_out", [0.37, 1.43])
def test_second_read_at_the_level_limits(tmp_path, late_out):
    # 20 and 80 % of 1.8 V are 0.36 and 1.44 V
    code, figures, error = run_script(tmp_path, search_log(slow, late=lambda diff: late_out))
    assert code == 1 and "undecided" in error and "for longer" in error and not figures


def test_second_read_after_a_decided_read_fails(tmp_path):
    lines = search_log(threshold(0.003))
    kind, diff, out, _ = lines[4].split()
    lines[4] = f"{kind} {diff} {out} {out}"
    code, figures, error = run_script(tmp_path, lines)
    assert code == 1 and "yet the log holds a second read" in error and not figures


# RANGE AND SENSE

def test_reversed_sense_fails(tmp_path):
    decide = lambda diff: 0.0 if diff > 0.003 else 1.8
    code, figures, error = run_script(tmp_path, search_log(decide))
    assert code == 1 and "wrong sense" in error and not figures


@pytest.mark.parametrize("at", [0.21, -0.21])
def test_flip_beyond_the_range_fails(tmp_path, at):
    code, figures, error = run_script(tmp_path, search_log(threshold(at)))
    assert code == 1 and "outside the range" in error and not figures


@pytest.mark.parametrize("at", [0.1999, -0.19999])
def test_flip_at_the_edge_fails(tmp_path, at):
    code, figures, error = run_script(tmp_path, search_log(threshold(at)))
    assert code == 1 and "edge of the range" in error and not figures


# MIXED DECISIONS NEAR THE FLIP, BOTH SIDES

@pytest.mark.parametrize("index, flipped", [(16, 0.0), (15, 1.8), (18, 0.0), (13, 1.8)])
def test_mixed_check_fails(tmp_path, index, flipped):
    lines = search_log(threshold(0.003))
    kind, diff, _, _ = lines[index].split()
    assert kind == "check"
    lines[index] = f"{kind} {diff} {flipped} -"
    code, figures, error = run_script(tmp_path, lines)
    assert code == 1 and "mixed" in error and not figures


def test_search_that_is_not_a_bisection_fails(tmp_path):
    lines = search_log(threshold(0.003))
    kind, diff, out, late = lines[6].split()
    lines[6] = f"{kind} {float(diff) + 0.001:.6g} {out} {late}"
    code, figures, error = run_script(tmp_path, lines)
    assert code == 1 and "not the middle" in error and not figures


def test_checks_away_from_the_flip_fail(tmp_path):
    lines = search_log(threshold(0.003), checks=[-0.02, -0.005, -0.002, 0.001, 0.005, 0.02])
    code, figures, error = run_script(tmp_path, lines)
    assert code == 1 and "is not the flip" in error and not figures


# MISSING, SHORT AND GARBLED LOGS

def test_missing_log_fails(tmp_path):
    code, figures, error = run_script(tmp_path, None)
    assert code == 1 and "can't read" in error and not figures


def test_empty_log_fails(tmp_path):
    code, figures, error = run_script(tmp_path, [])
    assert code == 1 and "empty" in error and not figures


def test_wrong_header_fails(tmp_path):
    lines = search_log(threshold(0.003))
    lines[0] = "kind diff dout"
    code, figures, error = run_script(tmp_path, lines)
    assert code == 1 and "header" in error and not figures


@pytest.mark.parametrize("cut", [1, 11, 17])
def test_short_log_fails(tmp_path, cut):
    code, figures, error = run_script(tmp_path, search_log(threshold(0.003))[:cut + 1][:-1])
    assert code == 1 and not figures


def test_extra_decision_fails(tmp_path):
    lines = search_log(threshold(0.003))
    code, figures, error = run_script(tmp_path, lines + [lines[-1]])
    assert code == 1 and "in that order" in error and not figures


@pytest.mark.parametrize("line", ["check 0.02 1.8", "check 0.02 1.8 - 0", "probe 0.02 1.8 -", "check 0.0x2 1.8 -",
                                  "check nan 1.8 -", "check 0.02 0.9 1.8x", "check 0.02 0.9 inf"])
def test_garbled_line_fails(tmp_path, line):
    lines = search_log(threshold(0.003))
    lines[-1] = line
    code, figures, error = run_script(tmp_path, lines)
    assert code == 1 and not figures


@pytest.mark.parametrize("vdd", [None, "one", "-1.8", "nan"])
def test_bad_supply_fails(tmp_path, vdd):
    code, figures, error = run_script(tmp_path, search_log(threshold(0.003)), vdd=vdd)
    assert code == 1 and "SIGNOFF_VDD" in error and not figures


def test_flip_function_direct():
    rows = [line.split() for line in search_log(threshold(-0.05))[1:]]
    rows = [(kind, float(diff), float(out), None) for kind, diff, out, _ in rows]
    assert offset_search.flip(rows, 1.8) == pytest.approx(-0.05, abs=0.4e-3)
    with pytest.raises(OffsetError):
        offset_search.flip(rows[:-1], 1.8)
