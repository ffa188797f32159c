import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))
import spice_run

# The search, and the staircase that checks it: deck, post script, log
BENCHES = {
    "search": ("offset.sp", "offset_search.py", "decisions.txt"),
    "staircase": ("offset_staircase.sp", "offset_flip.py", "staircase.txt"),
}
INSTANCE = "XDUT in inb sae dout vdd 0 sense_amp\n"


# The bench itself, on the schematic at tt, 1.8 V, 27 C, with a source in
# series with IN: the amplifier sees the logged differential plus vos, so the
# flip must read -vos (within 1 mV, the step of the staircase; the search's
# bracket is 0.39 mV).
def imposed_deck(deck, vos):
    title, body = (ROOT / "benches" / deck).read_text().split("\n", 1)
    if body.count(INSTANCE) != 1:
        raise AssertionError("the bench's amplifier instance is not where the test expects it")
    body = body.replace(INSTANCE, f"XDUT in_dut inb sae dout vdd 0 sense_amp\nVOS in_dut in DC {vos!r}\n")
    head = (".include kit.spice\n.temp 27\n.param vdd=1.8\n"
            f".include {ROOT / 'cells' / 'sense_amp.spice'}\n")
    return f"{title}\n{head}{body}"


def run_imposed(folder, bench, vos):
    deck, script, log = BENCHES[bench]
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / "kit.spice").write_text(spice_run.kit_header("tt"))
    (folder / "offset.sp").write_text(imposed_deck(deck, vos))
    env = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "offset.sp"], cwd=folder, env=env,
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    env.update(SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.8")
    post = subprocess.run([sys.executable, str(ROOT / "benches" / script), log], env=env,
                          capture_output=True, text=True)
    assert post.returncode == 0, post.stderr
    figures = dict(line.split(" = ") for line in post.stdout.splitlines())
    return float(figures["offset_mv"])


@pytest.mark.parametrize("bench", ["search", "staircase"])
@pytest.mark.parametrize("vos", [0.0, 12.3e-3, -23.7e-3])
def test_imposed_offset_recovered(tmp_path, bench, vos):
    offset = run_imposed(tmp_path, bench, vos)
    assert offset == pytest.approx(-vos * 1e3, abs=1.0)
