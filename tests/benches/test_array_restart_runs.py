import os
import subprocess
from pathlib import Path

from fake_tools import fake_tool

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "benches" / "study" / "array_restart_runs.sh"


# A signoff on PATH that writes down its arguments, one a line, and exits with status.
def fake_signoff(tmp_path, status=0):
    return fake_tool(tmp_path, "signoff", f'printf "%s\\n" "$@" > "{tmp_path}/args.txt"', f"exit {status}")


def run(tmp_path, *args, jobs=None, status=0):
    env = dict(os.environ, PATH=f"{fake_signoff(tmp_path, status)}:{os.environ['PATH']}", OUT=str(tmp_path / "out"))
    env.pop("JOBS", None)
    if jobs:
        env["JOBS"] = jobs
    done = subprocess.run(["sh", str(SCRIPT), *args], capture_output=True, text=True, cwd=ROOT, env=env)
    called = tmp_path / "args.txt"
    return done, called.read_text().split("\n")[:-1] if called.exists() else None


def setting(arguments, name):
    values = [arguments[index + 1] for index, word in enumerate(arguments) if word == "--at"
              and arguments[index + 1].startswith(f"{name}=")]
    assert len(values) == 1, arguments
    return values[0].split("=", 1)[1]


def after(arguments, flag):
    return arguments[arguments.index(flag) + 1]


def test_hot_restart(tmp_path):
    done, arguments = run(tmp_path, "125", "1.8", "1e-4")
    assert done.returncode == 0, done.stderr
    assert arguments[:3] == ["sim", "signoff/bensup.toml", "determinism"]
    assert after(arguments, "--samples") == "2"
    assert (setting(arguments, "temp"), setting(arguments, "vdd"), setting(arguments, "tvdd")) == ("125", "1.8", "1e-4")
    assert (setting(arguments, "vlo"), setting(arguments, "vhi")) == ("0.40", "0.72")
    assert setting(arguments, "thold") == "1e-7"
    assert after(arguments, "--out") == str(tmp_path / "out" / "t125_v1.8_r1e-4")
    assert after(arguments, "-j") == "2"


def test_enrollment_with_a_hold(tmp_path):
    done, arguments = run(tmp_path, "27", "1.8", "1e-6", "1e-5", jobs="1")
    assert done.returncode == 0, done.stderr
    assert (setting(arguments, "vlo"), setting(arguments, "vhi")) == ("0.75", "1.0")
    assert setting(arguments, "thold") == "1e-5"
    assert after(arguments, "--out") == str(tmp_path / "out" / "t27_v1.8_r1e-6_h1e-5")
    assert after(arguments, "-j") == "1"


def test_each_cold_supply_has_its_own_window(tmp_path):
    (tmp_path / "low").mkdir()
    (tmp_path / "high").mkdir()
    low, low_arguments = run(tmp_path / "low", "-40", "1.62", "1e-4")
    high, high_arguments = run(tmp_path / "high", "-40", "1.98", "1e-4")
    assert low.returncode == 0 and high.returncode == 0
    assert (setting(low_arguments, "vlo"), setting(low_arguments, "vhi")) == ("0.99", "1.23")
    assert (setting(high_arguments, "vlo"), setting(high_arguments, "vhi")) == ("1.07", "1.31")


def test_no_window_at_an_unmeasured_point(tmp_path):
    done, arguments = run(tmp_path, "27", "1.62", "1e-4")
    assert done.returncode == 1
    assert "no decision window at 27 C, 1.62 V" in done.stderr
    assert arguments is None


def test_too_few_arguments(tmp_path):
    done, arguments = run(tmp_path, "125", "1.8")
    assert done.returncode == 2
    assert "usage" in done.stderr
    assert arguments is None


def test_too_many_arguments(tmp_path):
    done, arguments = run(tmp_path, "125", "1.8", "1e-4", "1e-5", "extra")
    assert done.returncode == 2
    assert arguments is None


def test_a_failed_signoff_fails_the_script(tmp_path):
    done, arguments = run(tmp_path, "125", "1.8", "1e-4", status=1)
    assert done.returncode != 0
    assert arguments is not None
