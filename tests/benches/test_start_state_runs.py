import os
import subprocess
from pathlib import Path

from fake_tools import fake_tool

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "benches" / "study" / "start_state_runs.sh"


# A signoff on PATH that adds its arguments to calls.txt, one call a line, and
# exits with status.
def fake_signoff(tmp_path, status=0):
    return fake_tool(tmp_path, "signoff", f'echo "$*" >> "{tmp_path}/calls.txt"', f"exit {status}")


def run(tmp_path, *args, jobs=None, status=0):
    env = dict(os.environ, PATH=f"{fake_signoff(tmp_path, status)}:{os.environ['PATH']}")
    env.pop("JOBS", None)
    if jobs:
        env["JOBS"] = jobs
    done = subprocess.run(["sh", str(SCRIPT), *args], capture_output=True, text=True, cwd=ROOT, env=env)
    calls = tmp_path / "calls.txt"
    return done, calls.read_text().splitlines() if calls.exists() else []


def test_determinism_three_temperatures_two_holds(tmp_path):
    done, calls = run(tmp_path, "determinism", tmp_path / "out")
    assert done.returncode == 0, done.stderr
    assert len(calls) == 3
    for call, temp in zip(calls, ("27", "-40", "125")):
        assert call.startswith("sim signoff/bensup.toml determinism --corner tt --samples 2")
        assert f"--at temp={temp} " in call
        assert "--at thold=1e-7,1e-5" in call
        assert call.endswith(f"-j 2 --out {tmp_path / 'out'}/t{temp}")


def test_ramps_in_the_study_configuration(tmp_path):
    done, calls = run(tmp_path, "ramps", tmp_path / "out", jobs="6")
    assert done.returncode == 0, done.stderr
    assert len(calls) == 1
    assert calls[0].startswith("sim signoff/array_study.toml supply --corner tt --at vdd=1.8 --at temp=-40,125")
    assert "--at tvdd=1e-6,1e-4,1e-3 --at thold=1e-7,1e-6,1e-5 --at tvstep=1e-8 -j 6" in calls[0]


def test_ladder_six_calls(tmp_path):
    done, calls = run(tmp_path, "ladder", tmp_path / "out")
    assert done.returncode == 0, done.stderr
    assert len(calls) == 6
    assert sum("--at vdd=1.62 " in call for call in calls) == 3
    assert sum("--at tfine=2.5e-11 " in call for call in calls) == 2
    assert all("--at temp=-40 " in call for call in calls)


def test_a_failed_call_runs_the_rest_and_fails_the_set(tmp_path):
    done, calls = run(tmp_path, "determinism", tmp_path / "out", status=1)
    assert done.returncode == 1
    assert len(calls) == 3


def test_unknown_set(tmp_path):
    done, calls = run(tmp_path, "noise", tmp_path / "out")
    assert done.returncode == 2 and not calls


def test_usage(tmp_path):
    done, calls = run(tmp_path, "determinism")
    assert done.returncode == 2 and not calls
