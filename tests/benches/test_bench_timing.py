import pytest

import bench_timing as timing

TWO_PASSES = """window_s = 3.1e-06 3.4e-06
Total analysis time (seconds) = 120.5
Total analysis time (seconds) = 400.25
Transient timepoints = 17235
"""


def test_last_pass_is_the_difference():
    assert timing.last_pass_seconds(TWO_PASSES) == pytest.approx(279.75)


def test_one_pass_is_its_own_time():
    assert timing.last_pass_seconds("Total analysis time (seconds) = 41.5\n") == pytest.approx(41.5)


def test_no_analysis_time_fails():
    with pytest.raises(timing.TimingError, match="no analysis time"):
        timing.last_pass_seconds("Transient timepoints = 10\n")


def test_garbled_time_fails():
    with pytest.raises(timing.TimingError, match="not a number"):
        timing.last_pass_seconds("Total analysis time (seconds) = 1.2.3\n")


def test_falling_times_fail():
    with pytest.raises(timing.TimingError, match="do not add up"):
        timing.last_pass_seconds("Total analysis time (seconds) = 400\nTotal analysis time (seconds) = 120\n")


def test_load_deck_keeps_the_netlist():
    deck = "title\nR1 a 0 1k\n.control\ntran 1n 1u\nprint v(a)\n.endc\n.end\n"
    assert timing.load_deck(deck) == "title\nR1 a 0 1k\n" + timing.LOAD_ONLY + "\n.end\n"


@pytest.mark.parametrize("deck", ["title\nR1 a 0 1k\n.end\n", "t\n.control\nop\n.endc\n.control\nop\n.endc\n.end\n"])
def test_deck_without_one_control_fails(deck):
    with pytest.raises(timing.TimingError, match="no single .control"):
        timing.load_deck(deck)


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(timing.TimingError, match="no file"):
        timing.measure(tmp_path / "absent", tmp_path, "label")
