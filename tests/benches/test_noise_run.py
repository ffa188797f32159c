import math
import os
import re
import subprocess
from pathlib import Path

import pytest
from scipy.integrate import quad

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "benches" / "noise_run.sh"
RC_DECK = ROOT / "tests" / "cases" / "noise_rc.sp"
R_OHM = 1e6
C_F = 50e-15


def run(tmp_path, deck, process="tt", temp="27", drop=None):
    (tmp_path / "header.spice").write_text(".temp 27\n")
    (tmp_path / "net.spice").write_text("")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
               SIGNOFF_NETLIST=str(tmp_path / "net.spice"), SIGNOFF_PROCESS=process, SIGNOFF_TEMP=temp)
    if drop:
        env.pop(drop)
    done = subprocess.run(["sh", str(SCRIPT), str(deck)], capture_output=True, text=True, cwd=ROOT, env=env)
    return done.returncode, done.stdout, done.stderr


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def band_rms_by_hand(density, step):
    # the node impedance of the RC, two high-pass sections at f_low and one
    # low-pass section at f_high, as in benches/noise.sp
    f_low, f_high = 0.025 / step, 0.05 / step

    def spectrum(f):
        node = R_OHM**2 / (1 + (2 * math.pi * f * R_OHM * C_F) ** 2)
        high_pass = (f / f_low) ** 2 / (1 + (f / f_low) ** 2)
        low_pass = 1 / (1 + (f / f_high) ** 2)
        return density**2 * node * high_pass**2 * low_pass

    power, _ = quad(spectrum, 0, 1e11, limit=500, points=[f_low, f_high, 1e8])
    return math.sqrt(power)


def test_rc_node_matches_the_hand_calculation(tmp_path):
    code, out, err = run(tmp_path, RC_DECK)
    assert code == 0, err
    found = figures(out)
    density, step = found["density_a"], found["step_s"]
    # the 10 MHz density of the noise table at 0.8 V and 27 C, tt
    assert density == pytest.approx(4.63e-14, rel=0.01)
    # white current into R parallel C: v^2 = S R / (4 C)
    node_uv = density * math.sqrt(R_OHM / (4 * C_F)) * 1e6
    assert found["node_rms_uv"] / node_uv == pytest.approx(1, abs=0.1)
    band_uv = band_rms_by_hand(density, step) * 1e6
    assert found["band_rms_uv"] / band_uv == pytest.approx(1, abs=0.1)


def test_hand_calculation_tells_a_factor_of_two():
    # sqrt(2) in the scaling of the unit source would move the band rms by 41 %
    assert band_rms_by_hand(2 * 4.63e-14, 3.569e-9) / band_rms_by_hand(4.63e-14, 3.569e-9) == pytest.approx(2)


def test_step_and_window_of_the_temperature(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("step and window\nVS s 0 {noise_step}\nVL l 0 {window_low}\nR1 s 0 1\nR2 l 0 1\n"
                    ".control\nop\nlet step_s = v(s)\nlet low_v = v(l)\nprint step_s low_v\n.endc\n.end\n")
    code, out, err = run(tmp_path, deck, process="ff", temp="-40")
    assert code == 0, err
    text = (ROOT / "benches" / "noise" / "process_ff.spice").read_text()
    step = float(re.search(r"noise_step_m40 = (\S+)", text)[1])
    low = float(re.search(r"window_low_m40 = (\S+)", text)[1])
    assert figures(out) == {"step_s": pytest.approx(step), "low_v": pytest.approx(low)}


def test_temperature_without_a_step_fails(tmp_path):
    code, _, err = run(tmp_path, RC_DECK, temp="60")
    assert code == 1 and "no noise step at 60" in err


def test_process_without_a_table_fails(tmp_path):
    code, _, err = run(tmp_path, RC_DECK, process="nokit")
    assert code == 1 and "process_nokit.spice" in err


@pytest.mark.parametrize("name", ["SIGNOFF_DIR", "SIGNOFF_PROCESS", "SIGNOFF_NETLIST"])
def test_missing_setting_fails(tmp_path, name):
    code, _, err = run(tmp_path, RC_DECK, drop=name)
    assert code == 1 and f"{name} is not set" in err


def test_deck_that_prints_nothing_fails(tmp_path):
    deck = tmp_path / "quiet.sp"
    deck.write_text("quiet\nR1 a 0 1\nV1 a 0 1\n.control\nop\n.endc\n.end\n")
    code, _, err = run(tmp_path, deck)
    assert code == 1 and "printed no figure" in err


def test_ngspice_error_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken\nR1 a 0 1\nV1 a 0 1\n.control\nop\nlet x = v(nowhere)\nprint x\n.endc\n.end\n")
    code, _, err = run(tmp_path, deck)
    assert code == 1 and "ngspice failed" in err


def test_missing_deck_fails(tmp_path):
    code, _, err = run(tmp_path, tmp_path / "absent.sp")
    assert code == 1 and "no file" in err
