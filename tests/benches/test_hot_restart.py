import os
import re
import subprocess
from pathlib import Path

from fake_tools import fake_tool

import pytest

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "benches" / "study" / "hot_restart.sh"
AWK = ROOT / "benches" / "study" / "hot_restart_pwl.awk"
TVDD, THOLD, TPU, TOFF, VDD = 1e-6, 1e-7, 5e-6, 1e-6, 1.8
S0 = TVDD + THOLD
S1 = S0 + TPU + TOFF


# A record as the bench's wrdata writes it, every 10 ns to the end of the
# second power-up: CLAMP falls 100 ns after the edge, VDDA rises linearly from
# 300 ns over 600 ns (10 to 90 % in 480 ns), CI falls when VDDA starts, and
# VDDA falls to 0 V 5.02 us after the edge. Both power-ups alike.
def record_lines(end=S1 + TPU + 10e-9, clamp_falls=True):
    lines = []
    step = 10e-9
    for index in range(int(round(end / step)) + 1):
        t = index * step
        vdda, ci, clamp = 0.0, VDD, VDD
        for edge in (S0, S1):
            r = t - edge
            if 0 <= r < TPU + TOFF:
                if r > 100e-9 + 1e-15 and clamp_falls:
                    clamp = 0.0
                if r > 300e-9 + 1e-15:
                    vdda = min(VDD, (r - 300e-9) / 600e-9 * VDD)
                    ci = 0.0
                if r > 5.02e-6 + 1e-15:
                    vdda, ci, clamp = 0.0, VDD, VDD
        lines.append(f" {t:.8e}  {vdda:.8e}  {t:.8e}  {ci:.8e}  {t:.8e}  {clamp:.8e} ")
    return "\n".join(lines) + "\n"


def run_awk(tmp_path, text, step, delay=50e-9):
    record = tmp_path / "record.txt"
    record.write_text(text)
    out, figures = tmp_path / "forcing.spice", tmp_path / "forcing.figures"
    done = subprocess.run(
        ["awk", "-v", f"tvdd={TVDD}", "-v", f"thold={THOLD}", "-v", f"tpu={TPU}", "-v", f"toff={TOFF}",
         "-v", f"vdd={VDD}", "-v", f"step={step}", "-v", f"delay={delay}", "-v", f"out={out}",
         "-v", f"figures={figures}", "-f", str(AWK), str(record)],
        capture_output=True, text=True)
    lines = out.read_text().splitlines() if out.exists() else []
    values = {}
    if figures.exists():
        for line in figures.read_text().splitlines():
            name, value = line.split(" = ")
            values[name] = float(value)
    return done, lines, values


def pwl(lines, name):
    start = next(i for i, line in enumerate(lines) if line.startswith(name + " "))
    numbers = lines[start].split("PWL(")[1].split()
    for line in lines[start + 1:]:
        if line.startswith("+ )"):
            break
        numbers += line[1:].split()
    values = [float(number) for number in numbers]
    return values[0::2], values[1::2]


# Hand check of the record's figures: the release at 105 ns (CLAMP from 1.8 V
# at 100 ns to 0 V at 110 ns crosses 0.9 V halfway), 10 % at 300 + 60 ns, a
# 10 to 90 % rise of 0.8 x 600 ns, the fall halfway from 5020 to 5030 ns.
def test_record_figures_by_hand(tmp_path):
    done, lines, values = run_awk(tmp_path, record_lines(), 0)
    assert done.returncode == 0, done.stderr
    assert lines == []
    assert values["record_release_ns"] == pytest.approx(105, abs=0.01)
    assert values["record_start_ns"] == pytest.approx(360, abs=0.01)
    assert values["record_rise_ns"] == pytest.approx(480, abs=0.01)
    assert values["record_fall_ns"] == pytest.approx(5025, abs=0.01)


def test_ideal_ramp_starts_delay_after_the_release(tmp_path):
    done, lines, values = run_awk(tmp_path, record_lines(), 2, delay=500e-9)
    assert done.returncode == 0, done.stderr
    assert values["ramp_start_ns"] == pytest.approx(605, abs=0.01)
    assert values["ramp_full_ns"] == pytest.approx(600, abs=0.01)
    assert lines[0] == "VHG xdut.xsw_g vdd 0"
    times, volts = pwl(lines, "VDA")
    for base in (S0, S1):
        # 0 V at the ramp's start, VDD 600 ns later, 0 V again at the fall
        assert any(abs(t - (base + 605e-9)) < 1e-15 and v == 0 for t, v in zip(times, volts))
        assert any(abs(t - (base + 1205e-9)) < 1e-15 and v == pytest.approx(VDD) for t, v in zip(times, volts))
        assert any(abs(t - (base + 5025e-9)) < 1e-15 and v == 0 for t, v in zip(times, volts))
    ci_times, ci_volts = pwl(lines, "VCI")
    # CI high until the ramp starts, low from then to the fall
    assert ci_volts[ci_times.index(min(t for t in ci_times if t > S0 + 605e-9 - 1e-12))] == 0
    assert all(b > a for a, b in zip(times, times[1:]))
    assert all(b > a for a, b in zip(ci_times, ci_times[1:]))
    assert not any(line.startswith("VHOLD") for line in lines)


def test_held_nodes_are_released_when_the_ramp_starts(tmp_path):
    done, lines, values = run_awk(tmp_path, record_lines(), 3)
    assert done.returncode == 0, done.stderr
    times, volts = pwl(lines, "VHOLD")
    assert volts[0] == 1
    opened = [t for t, v, before in zip(times[1:], volts[1:], volts) if v == 0 and before == 1]
    assert opened == pytest.approx([S0 + 155e-9, S1 + 155e-9], abs=1e-15)
    closed = [t for t, v, before in zip(times[1:], volts[1:], volts) if v == 1 and before == 0]
    assert closed == pytest.approx([S0 + 5126e-9, S1 + 5126e-9], abs=1e-15)


def test_replay_repeats_the_first_power_up(tmp_path):
    done, lines, values = run_awk(tmp_path, record_lines(), 1)
    assert done.returncode == 0, done.stderr
    times, volts = pwl(lines, "VDA")
    assert all(b > a for a, b in zip(times, times[1:]))
    # the point at the second edge itself may come from the record's first
    # copy, a hair before the edge, so the comparison starts after it
    first = {round((t - S0) * 1e12): v for t, v in zip(times, volts) if S0 + 1e-9 <= t < S1}
    second = {round((t - S1) * 1e12): v for t, v in zip(times, volts) if t >= S1 + 1e-9}
    assert len(first) == 600 and first == second
    # the VDD ramp before the first edge is replayed as recorded, from time 0
    assert times[0] == 0


def test_a_late_ramp_that_meets_the_fall_fails(tmp_path):
    done, lines, values = run_awk(tmp_path, record_lines(), 2, delay=4.5e-6)
    assert done.returncode == 1
    assert "does not end before the fall" in done.stderr


@pytest.mark.parametrize("text, message", [
    (record_lines(end=S1 - 1e-6), "before the second edge"),
    (record_lines(clamp_falls=False), "no release"),
    (record_lines().replace(" 1.00000000e-08 ", " 1.0000x000e-08 ", 1), "not a number"),
    (record_lines() + " 1 2 3\n", "columns"),
    ("", "time points"),
])
def test_a_bad_record_fails(tmp_path, text, message):
    done, lines, values = run_awk(tmp_path, text, 2)
    assert done.returncode == 1
    assert message in done.stderr


# An ngspice on PATH that writes run.log with the bench's figures (or none),
# and for step 0 the record that run.sp asks wrdata for.
def fake_ngspice(tmp_path, figures=True, status=0):
    (tmp_path / "record.in").write_text(record_lines())
    body = ["deck=$2",
            f'path=$(sed -n "s/^wrdata \\([^ ]*\\) .*/\\1/p" "$deck")',
            f'[ -z "$path" ] || cp "{tmp_path}/record.in" "$path"']
    if figures:
        body += ['echo "differing_bits = 1.000000e+00"', 'echo "ones_pct_first = 4.800000e+01"']
    body.append(f"exit {status}")
    return fake_tool(tmp_path, "ngspice", *body)


def run_step(tmp_path, step, figures=True, status=0, unset=None, delay=None):
    run_folder = tmp_path / f"run{step}"
    run_folder.mkdir(exist_ok=True)
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 125\n.param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bensup_array\n.ends\n")
    env = dict(os.environ, PATH=f"{fake_ngspice(tmp_path, figures, status)}:{os.environ['PATH']}",
               SIGNOFF_DIR=str(run_folder), SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
               SIGNOFF_TEMP="125", SIGNOFF_VDD="1.8", SIGNOFF_SEED="3", SIGNOFF_STEP=str(step),
               SIGNOFF_TVDD=str(TVDD), SIGNOFF_THOLD=str(THOLD), HOT_RESTART_RECORD=str(tmp_path / "records"))
    if delay:
        env["SIGNOFF_DELAY"] = delay
    if unset:
        env.pop(unset)
    done = subprocess.run(["sh", str(SCRIPT)], capture_output=True, text=True, cwd=ROOT, env=env)
    deck = run_folder / "run.sp"
    return done, deck.read_text() if deck.exists() else "", run_folder


def test_step_0_records_and_prints(tmp_path):
    done, deck, folder = run_step(tmp_path, 0)
    assert done.returncode == 0, done.stderr
    record = tmp_path / "records" / f"vdda_t125_v1.8_r{TVDD}_h{THOLD}_s3.txt"
    assert record.exists()
    assert f"wrdata {record} v(xdut.vdda) v(xdut.xsw_ci) v(xdut.clamp)" in deck
    lines = deck.splitlines()
    # the bench's own title, the header, the netlist, the deck, and the study's
    # parameters after the bench's own line, then .end
    assert lines[0] == (ROOT / "benches" / "determinism.sp").read_text().splitlines()[0]
    assert lines[-1] == ".end" and lines[-2] == f".param tvdd={TVDD} thold={THOLD}"
    assert lines.index(".param vdd=1.8") < lines.index(".param tvdd=100u thold=100n tpu=5u toff=1u vlo=0 vhi=0 tfine=0.1n")
    assert "differing_bits = 1.000000e+00" in done.stdout
    assert "record_release_ns = 105.0000" in done.stdout
    assert (folder / "forcing.spice").read_text() == ""


def test_steps_1_to_5_force_what_they_name(tmp_path):
    assert run_step(tmp_path, 0)[0].returncode == 0
    forcing = {}
    for step in (1, 2, 3, 4, 5):
        done, deck, folder = run_step(tmp_path, step)
        assert done.returncode == 0, done.stderr
        assert f".include {folder / 'forcing.spice'}" in deck
        assert "wrdata" not in deck
        forcing[step] = (folder / "forcing.spice").read_text()
    for step in (1, 2, 3):
        assert "VHG xdut.xsw_g vdd 0" in forcing[step]
        assert re.search(r"^VDA xdut.vdda 0 PWL", forcing[step], re.M)
        assert re.search(r"^VCI xdut.xsw_ci 0 PWL", forcing[step], re.M)
    assert "VHOLD" not in forcing[2] and "VWL" not in forcing[2]
    assert len(re.findall(r"^VWL\w+ xdut.wl\w+ 0 0$", forcing[3], re.M)) == 18
    assert "VWLdb xdut.wldb 0 0" in forcing[3]
    assert len(re.findall(r"^SQB?\d+_\d+ xdut.xa_qb?_\d+_\d+ 0 hold 0 hold_switch$", forcing[3], re.M)) == 512
    assert len(re.findall(r"^VBLB?\d+ blb?\d+ xdut.vdda 0$", forcing[4], re.M)) == 32
    assert len(re.findall(r"^VBLB?\d+ blb?\d+ 0 0$", forcing[5], re.M)) == 32
    assert "VHG" not in forcing[4] + forcing[5]


def test_a_step_without_its_record_fails(tmp_path):
    done, deck, folder = run_step(tmp_path, 2)
    assert done.returncode == 1
    assert "no record" in done.stderr


@pytest.mark.parametrize("unset", ["SIGNOFF_STEP", "HOT_RESTART_RECORD", "SIGNOFF_NETLIST"])
def test_a_missing_setting_fails(tmp_path, unset):
    done, deck, folder = run_step(tmp_path, 0, unset=unset)
    assert done.returncode == 1
    assert f"{unset} is not set" in done.stderr


def test_a_run_without_mismatch_records_as_nominal(tmp_path):
    done, deck, folder = run_step(tmp_path, 0, unset="SIGNOFF_SEED")
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "records" / f"vdda_t125_v1.8_r{TVDD}_h{THOLD}_snominal.txt").exists()


def test_a_step_as_signoff_writes_it(tmp_path):
    assert run_step(tmp_path, 0)[0].returncode == 0
    done, deck, folder = run_step(tmp_path, "2.0")
    assert done.returncode == 0, done.stderr
    assert "VHOLD" not in (folder / "forcing.spice").read_text()


def test_an_unknown_step_fails(tmp_path):
    done, deck, folder = run_step(tmp_path, 6)
    assert done.returncode == 1
    assert "no step 6" in done.stderr


def test_ngspice_failure_and_a_run_without_figures_fail(tmp_path):
    done, deck, folder = run_step(tmp_path, 0, status=1)
    assert done.returncode == 1 and "ngspice failed" in done.stderr
    done, deck, folder = run_step(tmp_path, 0, figures=False)
    assert done.returncode == 1 and "no differing_bits" in done.stderr
