import subprocess
import sys
from pathlib import Path

import pytest

import array_caps

SCRIPT = Path(__file__).resolve().parents[2] / "benches" / "array_caps.py"

SIZE = 16
PORTS = " ".join([f"BL{c} BLB{c}" for c in range(SIZE)] + [f"WL{r}" for r in range(SIZE)] + ["VDD VSS"])

# Every cell's Q to VDD and QB to VSS, in fF, unless a test chooses otherwise
BASE_Q = 0.600
BASE_QB = 0.500

NAMES = [
    "centre_q_ff", "centre_qb_ff", "edge_q_ff", "edge_qb_ff",
    "centre_q_qb_diff_pct", "edge_q_qb_diff_pct", "edge_q_diff_pct", "edge_qb_diff_pct",
    "largest_q_ff", "largest_q_row", "largest_q_column", "least_q_ff", "least_q_row", "least_q_column",
]


# The inner nets come out in lower case, as q01 does in the probe's extraction.
def core(q=None, qb=None, extra=(), skip=(), name="array_core"):
    q, qb = q or {}, qb or {}
    lines = ["* array_core, extracted by Magic", f".subckt {name} {PORTS}"]
    for row in range(SIZE):
        for column in range(SIZE):
            for node, chosen, base, rail in (("q", q, BASE_Q, "VDD"), ("qb", qb, BASE_QB, "VSS")):
                if (node, row, column) not in skip:
                    value = chosen.get((row, column), base)
                    lines.append(f"Cw{len(lines)} {node}_{row}_{column} {rail} {value * 1e-15:.6g}")
    return "\n".join([*lines, *extra, f".ends {name}", ""])


def write(tmp_path, text):
    path = tmp_path / "array_core.spice"
    path.write_text(text)
    return str(path)


def measure(tmp_path, text):
    return array_caps.measure(write(tmp_path, text))


# HAND CHECK
# Centre Q_8_8:  0.15 + 0.12 + 0.10 (to QB_8_8) + 0.13 (to q_8_9)     = 0.50 fF
# Centre QB_8_8: 0.10 (to Q_8_8) + 0.02 (ground) + 0.08 + 0.20         = 0.40 fF
# Edge Q_0_0:    0.30 (value on a continuation line) + 0.10 + 0.15     = 0.55 fF
# Edge QB_0_0:   0.15 (to Q_0_0) + 0.20 + 0.09 (a dummy's node)        = 0.44 fF
# Q minus QB: 0.10 / 0.40 = +25 % at the centre, 0.11 / 0.44 = +25 % at the edge.
# Edge against centre: 0.05 / 0.50 = +10 % on Q, 0.04 / 0.40 = +10 % on QB.
# q_8_9 carries 0.60 + 0.13 = 0.73 fF, the largest; the centre's 0.50 the least.
HAND = [
    "Ch0 Q_8_8 VDD 1.5e-16",
    "Ch1 Q_8_8__a_1_2n0 VSS__label12xt4 1.2e-16",
    "Ch2 Q_8_8 QB_8_8 1e-16",
    "Ch3 q_8_8 q_8_9 1.3e-16",
    "Ch4 QB_8_8 0 2e-17",
    "Ch5 QB_8_8 WL8 8e-17",
    "Ch6 VDD QB_8_8__a_3_4t1 2e-16",
    "Ch7 Q_0_0 VSS",
    "+ 3e-16",
    "Ch8 Q_0_0 untied_substrate 1e-16",
    "Ch9 Q_0_0 QB_0_0 1.5e-16",
    "Ch10 QB_0_0 BLB0 2e-16",
    "Ch11 dummy_0_1_q QB_0_0 9e-17",
    "X0 BL0 WL0 Q_0_0 VSS sky130_fd_pr__nfet_01v8 ad=0.09575 pd=0.965 as=0.1197 ps=1.41 w=0.42 l=0.15",
    "Rsubstrate untied_substrate 0 1m",
]
HAND_SKIP = {("q", 8, 8), ("qb", 8, 8), ("q", 0, 0), ("qb", 0, 0)}
HAND_FIGURES = {
    "centre_q_ff": 0.50, "centre_qb_ff": 0.40, "edge_q_ff": 0.55, "edge_qb_ff": 0.44,
    "centre_q_qb_diff_pct": 25.0, "edge_q_qb_diff_pct": 25.0, "edge_q_diff_pct": 10.0, "edge_qb_diff_pct": 10.0,
    "largest_q_ff": 0.73, "largest_q_row": 8, "largest_q_column": 9,
    "least_q_ff": 0.50, "least_q_row": 8, "least_q_column": 8,
}


def test_hand_check(tmp_path):
    figures = measure(tmp_path, core(extra=HAND, skip=HAND_SKIP))
    assert list(figures) == NAMES
    for name, value in HAND_FIGURES.items():
        assert figures[name] == pytest.approx(value, abs=1e-9), name


def test_command_line(tmp_path):
    path = write(tmp_path, core(extra=HAND, skip=HAND_SKIP))
    result = subprocess.run([sys.executable, str(SCRIPT), path], capture_output=True, text=True)
    assert result.returncode == 0 and not result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(printed) == NAMES
    assert printed["edge_q_ff"] == "0.550000" and printed["largest_q_column"] == "9"


# LARGEST AND LEAST, EITHER WAY ROUND
@pytest.mark.parametrize("high, low", [((3, 4), (12, 1)), ((12, 1), (3, 4)), ((15, 0), (0, 15)), ((0, 15), (15, 0))])
def test_largest_and_least(tmp_path, high, low):
    figures = measure(tmp_path, core(q={high: 0.610, low: 0.590}))
    assert (figures["largest_q_row"], figures["largest_q_column"]) == high
    assert (figures["least_q_row"], figures["least_q_column"]) == low
    assert figures["largest_q_ff"] == pytest.approx(0.610, abs=1e-9)
    assert figures["least_q_ff"] == pytest.approx(0.590, abs=1e-9)


# JUST PAST A ROUND VALUE IN EACH DECADE THAT signoff WRITES
# signoff writes values as %.6g, so always with an exponent: e-15 to e-19 in
# the probe's R and C netlist, e-13 to e-18 in the 17x17 probe's C-only one.
@pytest.mark.parametrize("exponent", [-13, -14, -15, -16, -17, -18, -19])
def test_just_past_round(tmp_path, exponent):
    figures = measure(tmp_path, core(extra=[f"Cp0 q_8_8 BL8 1.00001e{exponent}"]))
    round_ff = 10.0 ** (exponent + 15)
    assert figures["centre_q_ff"] == pytest.approx(BASE_Q + 1.00001 * round_ff, rel=1e-12)
    assert figures["centre_q_ff"] > BASE_Q + round_ff


# SIGN OF THE DIFFERENCES
@pytest.mark.parametrize("q, qb, expected", [
    ({(0, 0): 0.66}, {(0, 0): 0.44}, {"edge_q_diff_pct": 10.0, "edge_qb_diff_pct": -12.0, "edge_q_qb_diff_pct": 50.0}),
    ({(0, 0): 0.54}, {(0, 0): 0.60}, {"edge_q_diff_pct": -10.0, "edge_qb_diff_pct": 20.0, "edge_q_qb_diff_pct": -10.0}),
    ({(8, 8): 0.45}, {}, {"edge_q_diff_pct": 100 * 0.15 / 0.45, "centre_q_qb_diff_pct": -10.0}),
])
def test_difference_sign(tmp_path, q, qb, expected):
    figures = measure(tmp_path, core(q=q, qb=qb))
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=1e-9), name


def test_equal_sums_in_another_order(tmp_path):
    extra = ["Ce0 q_8_8 WL8 1e-16", "Ce1 q_8_8 BL8 2e-16", "Ce2 q_8_8 BLB8 3e-16",
             "Ce3 qb_8_8 BLB8 3e-16", "Ce4 qb_8_8 BL8 2e-16", "Ce5 qb_8_8 WL8 1e-16"]
    figures = measure(tmp_path, core(extra=extra, skip={("q", 8, 8), ("qb", 8, 8)}))
    assert figures["centre_q_ff"] == figures["centre_qb_ff"] == pytest.approx(0.6, abs=1e-9)
    assert figures["centre_q_qb_diff_pct"] == 0.0


def test_continuation_lines(tmp_path):
    text = core(extra=["Cc0 q_8_8", "+ VDD", "+ 1e-16", "* a comment between cards", "Cc1 QB_8_8 VSS", "+ 2e-16"])
    text = text.replace(" WL0 ", "\n+ WL0 ")
    figures = measure(tmp_path, text)
    assert figures["centre_q_ff"] == pytest.approx(BASE_Q + 0.1, abs=1e-9)
    assert figures["centre_qb_ff"] == pytest.approx(BASE_QB + 0.2, abs=1e-9)


def test_other_subcircuits_left_out(tmp_path):
    text = ".subckt bitcell BL BLB WL Q QB VDD VSS\nCx0 Q VDD 1e-15\nCx1 q_8_8 VDD 1e-15\n.ends bitcell\n" + core()
    assert measure(tmp_path, text)["centre_q_ff"] == pytest.approx(BASE_Q, abs=1e-9)


# FAILURES

def fails(tmp_path, capsys, path, message):
    assert array_caps.main(["array_caps.py", str(path)]) == 1
    captured = capsys.readouterr()
    assert not captured.out
    assert captured.err.count("\n") == 1 and message in captured.err


def test_missing_file(tmp_path, capsys):
    fails(tmp_path, capsys, tmp_path / "none.spice", "can't read")


def test_empty_file(tmp_path, capsys):
    fails(tmp_path, capsys, write(tmp_path, ""), "is empty")


@pytest.mark.parametrize("text, message", [
    (core(name="bitcell_probe"), "no subcircuit array_core"),
    (core() + core(), "defined 2 times"),
    (core().replace(".ends array_core", ""), "has no .ends"),
    (core(extra=[".subckt inner a b", ".ends inner"]), "a subcircuit inside"),
])
def test_subcircuit_faults(tmp_path, capsys, text, message):
    fails(tmp_path, capsys, write(tmp_path, text), message)


@pytest.mark.parametrize("skip, message", [
    ({("q", 5, 6)}, "no capacitor on Q_5_6"),
    ({("qb", 15, 0)}, "no capacitor on QB_15_0"),
    ({("q", 0, 0), ("qb", 15, 15)}, "no capacitor on Q_0_0 and 1 more storage nets"),
])
def test_missing_storage_net(tmp_path, capsys, skip, message):
    fails(tmp_path, capsys, write(tmp_path, core(skip=skip)), message)


@pytest.mark.parametrize("card, message", [
    ("Cg0 q_2_3 VDD 1.2e-1x6", "not a number"),
    ("Cg0 q_2_3 VDD nan", "not a number"),
    ("Cg0 q_2_3 VDD", "a capacitor card is"),
    ("Cg0 q_2_3 VDD -1e-17", "not a finite positive number"),
    ("Cg0 q_2_3 q_2_3__a_1_1n0 1e-17", "both ends of Cg0 are on the net q_2_3"),
    ("Cg0 VDD__label5xt3 VDD 1e-17", "both ends of Cg0 are on the net vdd"),
])
def test_garbled_capacitor(tmp_path, capsys, card, message):
    fails(tmp_path, capsys, write(tmp_path, core(extra=[card])), message)
