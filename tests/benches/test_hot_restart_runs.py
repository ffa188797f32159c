import os
import subprocess
from pathlib import Path

from fake_tools import fake_tool

import pytest

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "benches" / "study" / "hot_restart_runs.sh"


# A signoff on PATH that adds its arguments and HOT_RESTART_RECORD to
# calls.txt, one call a line, and exits with status when its --out ends in
# fail_on.
def fake_signoff(tmp_path, fail_on):
    return fake_tool(tmp_path, "signoff", f'echo "$* record=$HOT_RESTART_RECORD" >> "{tmp_path}/calls.txt"',
                     f'case "$*" in *{fail_on}) exit 1 ;; esac', "exit 0")


def run(tmp_path, *args, fail_on="nothing"):
    env = dict(os.environ, PATH=f"{fake_signoff(tmp_path, fail_on)}:{os.environ['PATH']}")
    env.pop("JOBS", None)
    done = subprocess.run(["sh", str(SCRIPT), *args], capture_output=True, text=True, cwd=ROOT, env=env)
    calls = tmp_path / "calls.txt"
    return done, sorted(calls.read_text().splitlines()) if calls.exists() else []


def test_step_0_enrolls_and_restarts_four_dies(tmp_path):
    out = tmp_path / "out"
    done, calls = run(tmp_path, "0", str(out))
    assert done.returncode == 0, done.stderr
    assert len(calls) == 2
    enroll = next(call for call in calls if "/enroll " in call)
    restart = next(call for call in calls if "/restart " in call)
    assert "--at temp=27 --at vdd=1.8 --at tvdd=1e-6 --at thold=1e-5 -j 4" in enroll
    assert enroll.endswith(f"--out {out}/s0/enroll record={out}/records")
    assert "--at temp=125 --at vdd=1.62 --at tvdd=1e-4 --at thold=1e-7 -j 4" in restart
    for call in calls:
        assert call.startswith("sim signoff/array_study.toml hot_restart --corner tt --samples 4 --at step=0 ")
        assert "delay" not in call


def test_an_ideal_step_takes_its_delay(tmp_path):
    done, calls = run(tmp_path, "2", str(tmp_path / "out"), "5e-7")
    assert done.returncode == 0, done.stderr
    assert len(calls) == 2
    assert all("--at delay=5e-7 " in call and "/s2_d5e-7/" in call for call in calls)


def test_the_held_step_starts_50_ns_after_the_release_unless_told(tmp_path):
    done, calls = run(tmp_path, "3", str(tmp_path / "out"))
    assert done.returncode == 0, done.stderr
    assert len(calls) == 2
    assert all("--at delay=50e-9 " in call and "/s3_d50e-9/" in call for call in calls)


@pytest.mark.parametrize("args", [("7", "out"), ("1", "out", "5e-7"), ("2",)])
def test_bad_arguments_fail(tmp_path, args):
    done, calls = run(tmp_path, *args)
    assert done.returncode == 2
    assert calls == []


def test_a_failed_call_lets_the_other_run_and_fails_the_step(tmp_path):
    done, calls = run(tmp_path, "0", str(tmp_path / "out"), fail_on="enroll")
    assert done.returncode == 1
    assert len(calls) == 2


def test_a_delay_that_is_not_a_time_fails(tmp_path):
    # the order STEP DELAY OUT, which took OUT for the delay
    done, calls = run(tmp_path, "2", "5e-8", str(tmp_path / "out"))
    assert done.returncode == 2
    assert "not a time in seconds" in done.stderr
    assert calls == []
