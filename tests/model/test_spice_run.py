import os
import re

import numpy as np
import pytest

import spice_run
from spice_run import SpiceError


def test_unknown_kit_section_fails():
    with pytest.raises(SpiceError, match="unknown process"):
        spice_run.kit_header("nokit")


def test_missing_output_fails(tmp_path):
    with pytest.raises(SpiceError, match="wrote no"):
        spice_run.read_table(tmp_path / "sweeps.txt", 2)


def test_table_with_wrong_columns_fails(tmp_path):
    path = tmp_path / "transfer.txt"
    np.savetxt(path, np.ones((5, 5)))
    with pytest.raises(SpiceError, match="expected 6 columns"):
        spice_run.read_table(path, 3)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "transfer.txt"
    path.write_text("0 1 0 2\n0.1 x 0.1 2\n")
    with pytest.raises(SpiceError, match="cannot read"):
        spice_run.read_table(path, 2)


def test_table_with_nan_fails(tmp_path):
    path = tmp_path / "transfer.txt"
    path.write_text("0 1 0 2\n0.1 nan 0.1 2\n")
    with pytest.raises(SpiceError, match="non-finite"):
        spice_run.read_table(path, 2)


def test_table_reads_vectors_after_their_scale(tmp_path):
    path = tmp_path / "transfer.txt"
    path.write_text("0 1 0 2\n0.1 3 0.1 4\n")
    vectors, scale = spice_run.read_table(path, 2)
    assert scale.tolist() == [0, 0.1]
    assert vectors.tolist() == [[1, 2], [3, 4]]


@pytest.mark.parametrize("log, message", [("", "0 times"),
                                          ("q_final = 1\nq_final = 2\n", "2 times"),
                                          ("q_final = 1.8x\n", "not a number")])
def test_missing_repeated_or_garbled_figure_fails(log, message):
    with pytest.raises(SpiceError, match=message):
        spice_run.printed(log, "q_final")


def test_oxide_copy_of_a_missing_device_fails():
    with pytest.raises(SpiceError, match="no subcircuit"):
        spice_run.oxide_copy(".subckt other d g s b mult=1\n.ends other\n", "nfet")


def test_oxide_copy_scales_every_toxe():
    text = ("* kit\n.subckt sky130_fd_pr__nfet_01v8 d g s b mult=1\n"
            "+ toxe = 4.148E-9\n+ toxe = 4.148E-9\n.ends sky130_fd_pr__nfet_01v8\n")
    copy = spice_run.oxide_copy(text, "nfet")
    assert copy.startswith(".subckt bensup_nfet_01v8_oxide d g s b mult=1 tox_scale=1")
    assert copy.count("toxe = {4.148E-9*tox_scale}") == 2
    assert copy.rstrip().endswith(".ends bensup_nfet_01v8_oxide")


def test_broken_deck_fails_and_leaves_no_folder(tmp_path, monkeypatch):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken deck\n.include corner.spice\nx1 a b nosuchcell\n"
                    ".control\nop\necho broken done\n.endc\n.end\n")
    made = []
    original = spice_run.tempfile.mkdtemp

    def tracked(**options):
        made.append(original(**options))
        return made[-1]

    monkeypatch.setattr(spice_run.tempfile, "mkdtemp", tracked)
    with pytest.raises(SpiceError):
        spice_run.ngspice("tt", 27, 1.8, None, deck)
    assert made and not any(os.path.exists(path) for path in made)


def test_cell_that_does_not_latch_fails(monkeypatch):
    monkeypatch.setattr(spice_run, "ngspice",
                        lambda *args: ("q_final = 0.9\nqb_final = 0.9\n", spice_run.Path("/nonexistent")))
    with pytest.raises(SpiceError, match="did not latch"):
        spice_run.startup("tt", 27, 1.8)


def drawn_sizes(text, device):
    sizes = set()
    for line in text.splitlines():
        if re.search(rf"\b{device}\b", line) and not line.startswith("*"):
            width = re.search(r"\bW=([0-9.]+)", line)
            length = re.search(r"\bL=([0-9.]+)", line)
            if width and length:
                sizes.add((float(width.group(1)), float(length.group(1))))
    return sizes


def test_model_sizes_follow_the_drawn_pair():
    pair = (spice_run.ROOT / "cells" / "cross_coupled_pair.spice").read_text()
    pull_down = (spice_run.PULL_DOWN["w"], spice_run.PULL_DOWN["l"])
    pull_up = (spice_run.PULL_UP["w"], spice_run.PULL_UP["l"])
    assert drawn_sizes(pair, "sky130_fd_pr__nfet_01v8") == {pull_down}
    assert drawn_sizes(pair, "sky130_fd_pr__pfet_01v8") == {pull_up}
    for deck in (spice_run.DECK, spice_run.STARTUP_DECK):
        text = deck.read_text()
        assert drawn_sizes(text, "sky130_fd_pr__nfet_01v8") <= {pull_down}
        assert drawn_sizes(text, "sky130_fd_pr__pfet_01v8") <= {pull_up}
