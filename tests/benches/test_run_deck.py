import os
import subprocess
from pathlib import Path

from fake_tools import fake_tool

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "benches" / "run_deck.sh"


# An ngspice on PATH that prints text and exits with status.
def run(tmp_path, text="", status=0, deck=True):
    bin_folder = fake_tool(tmp_path, "ngspice", f"printf '%s\\n' '{text}'", f"exit {status}")
    folder = tmp_path / "run"
    folder.mkdir()
    if deck:
        (folder / "run.sp").write_text("* deck\n.end\n")
    env = dict(os.environ, PATH=f"{bin_folder}:{os.environ['PATH']}")
    done = subprocess.run(["sh", str(SCRIPT), str(folder), "bench x"], capture_output=True, text=True, env=env)
    return done, folder


def test_a_clean_run_writes_its_log_and_settings(tmp_path):
    done, folder = run(tmp_path, "differing_bits = 0")
    assert done.returncode == 0, done.stderr
    assert (folder / "run.log").read_text() == "differing_bits = 0\n"
    assert "set ngbehavior=hsa" in (folder / ".spiceinit").read_text()


def test_an_error_line_fails(tmp_path):
    done, folder = run(tmp_path, "Error: no such vector v(q)")
    assert done.returncode == 1
    assert "bench x: ngspice failed (exit 0)" in done.stderr



def test_a_non_zero_exit_fails(tmp_path):
    done, folder = run(tmp_path, "differing_bits = 0", status=3)
    assert done.returncode == 1
    assert "bench x: ngspice failed (exit 3)" in done.stderr


def test_a_missing_deck_fails(tmp_path):
    done, folder = run(tmp_path, deck=False)
    assert done.returncode == 1
    assert "no deck" in done.stderr
