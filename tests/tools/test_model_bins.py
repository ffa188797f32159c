import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
DEVICE = re.compile(r"sky130_fd_pr__(nfet|pfet)_01v8\s+W=([\d.]+)\s+L=([\d.]+)", re.I)
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


def sizes_in_cells():
    sizes = set()
    for path in sorted((ROOT / "cells").glob("*.spice")):
        for match in DEVICE.finditer(path.read_text()):
            sizes.add((match[1].lower(), match[2], match[3]))
    return sorted(sizes)


# Fatal lines of ngspice's model parameter check (no ng_nomodcheck) for one
# instance of each size at one process.
def fatal_lines(tmp_path, process, sizes):
    header = subprocess.run(["tclsh", str(ROOT / "tools" / "kit_header.tcl"), process],
                            capture_output=True, text=True, check=True).stdout
    (tmp_path / "header.spice").write_text(header)
    lines = ["model parameter check", ".include header.spice", "V1 d 0 1"]
    for index, (kind, width, length) in enumerate(sizes):
        lines.append(f"X{index} d d 0 0 sky130_fd_pr__{kind}_01v8 w={width} l={length}")
    lines += [".op", ".end"]
    (tmp_path / "check.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "check.sp"], capture_output=True, text=True, cwd=tmp_path,
                          env=dict(os.environ, OMP_NUM_THREADS="1", HOME=str(tmp_path)))
    text = done.stdout + done.stderr
    assert "Doing analysis" in text or "Fatal" in text, text[-2000:]
    return [line for line in text.splitlines() if line.startswith("Fatal")]


def test_cells_use_sizes():
    sizes = sizes_in_cells()
    assert ("nfet", "0.42", "0.15") in sizes and len(sizes) > 10


@pytest.mark.parametrize("process", PROCESSES)
def test_every_size_passes_the_model_check(tmp_path, process):
    # signoff runs ngspice with ng_nomodcheck, so a size whose bin has a
    # parameter out of range would run silently on a broken model
    assert fatal_lines(tmp_path, process, sizes_in_cells()) == []


def test_the_check_finds_a_broken_bin(tmp_path):
    # the 0.42 x 20 um nfet has a negative pclm at ss
    assert fatal_lines(tmp_path, "ss", [("nfet", "0.42", "20")]) != []
