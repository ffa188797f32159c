import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "benches" / "coupling.py"

# Made at commit 0f872b7 (the first bitcell) by `make layouts` and
# `signoff extract signoff/bensup.toml bitcell_probe`, copied unchanged from
# build/extracted/bitcell_probe.spice.
EXTRACTED = ROOT / "tests" / "cases" / "bitcell_probe_rc_0f872b7.spice"

PORTS = "BL0 BLB0 BL1 BLB1 BL2 BLB2 WL0 WL1 WL2 Q QB VDD VSS"
PAIRS = ["vdd", "vss", "wl", "own_bitline", "far_bitline"]

# A balanced centre cell, in fF
BALANCED = {
    ("Q", "VDD"): 0.150, ("QB", "VDD"): 0.150,
    ("Q", "VSS"): 0.170, ("QB", "VSS"): 0.170,
    ("Q", "WL1"): 0.050, ("QB", "WL1"): 0.050,
    ("Q", "BL1"): 0.052, ("QB", "BLB1"): 0.052,
    ("Q", "BLB1"): 0.007, ("QB", "BL1"): 0.007,
    ("Q", "QB"): 0.260,
}

# The pair that each figure word names, seen from Q and from QB
LINES = {
    "vdd": (("Q", "VDD"), ("QB", "VDD")),
    "vss": (("Q", "VSS"), ("QB", "VSS")),
    "wl": (("Q", "WL1"), ("QB", "WL1")),
    "own_bitline": (("Q", "BL1"), ("QB", "BLB1")),
    "far_bitline": (("Q", "BLB1"), ("QB", "BL1")),
}


def cards(capacitors):
    return [f"Cw{n} {first} {second} {value * 1e-15:.9g}" for n, ((first, second), value) in enumerate(capacitors.items())]


def netlist(body, ports=PORTS, name="bitcell_probe"):
    return "\n".join(["* hand case", f".subckt {name} {ports}", *body, f".ends {name}", ""])


def write(tmp_path, text, name="probe.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def run_script(path, *more):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), *more], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        key, value = line.split(" = ")
        figures[key] = float(value)
    return result.returncode, figures, result.stderr


def run_capacitors(tmp_path, capacitors, extra=()):
    return run_script(write(tmp_path, netlist(cards(capacitors) + list(extra))))


def with_extra(changes):
    capacitors = dict(BALANCED)
    for pair, value in changes.items():
        capacitors[pair] += value
    return capacitors


# HAND CASES

def test_balanced_cell(tmp_path):
    code, figures, _ = run_capacitors(tmp_path, BALANCED)
    assert code == 0
    for word, (q_pair, qb_pair) in LINES.items():
        assert figures[f"q_{word}_ff"] == pytest.approx(BALANCED[q_pair], abs=1e-6)
        assert figures[f"qb_{word}_ff"] == pytest.approx(BALANCED[qb_pair], abs=1e-6)
        assert figures[f"diff_{word}_ff"] == pytest.approx(0.0, abs=1e-6)
    assert figures["q_qb_ff"] == pytest.approx(0.260, abs=1e-6)
    assert figures["worst_pair_ff"] == pytest.approx(0.0, abs=1e-6)


# JUST PAST 0.005 fF ON EACH PAIR
@pytest.mark.parametrize("word", PAIRS)
@pytest.mark.parametrize("extra, past", [(0.0051, True), (0.0049, False)])
def test_just_past_limit(tmp_path, word, extra, past):
    code, figures, _ = run_capacitors(tmp_path, with_extra({LINES[word][0]: extra}))
    assert code == 0
    assert figures[f"diff_{word}_ff"] == pytest.approx(extra, abs=1e-6)
    assert figures["worst_pair_ff"] == pytest.approx(extra, abs=1e-6)
    assert (figures["worst_pair_ff"] > 0.005) == past


# The worst pair is the largest difference whichever side is larger
@pytest.mark.parametrize("larger, smaller, diff_vdd, diff_wl", [
    (("Q", "VDD"), ("QB", "WL1"), 0.030, -0.012),
    (("QB", "VDD"), ("Q", "WL1"), -0.030, 0.012),
    (("Q", "WL1"), ("QB", "VDD"), -0.012, 0.030),
    (("QB", "WL1"), ("Q", "VDD"), 0.012, -0.030),
])
def test_unequal_both_orders(tmp_path, larger, smaller, diff_vdd, diff_wl):
    code, figures, _ = run_capacitors(tmp_path, with_extra({larger: 0.030, smaller: 0.012}))
    assert code == 0
    assert figures["diff_vdd_ff"] == pytest.approx(diff_vdd, abs=1e-6)
    assert figures["diff_wl_ff"] == pytest.approx(diff_wl, abs=1e-6)
    assert figures["worst_pair_ff"] == pytest.approx(0.030, abs=1e-6)


def test_pieces_summed(tmp_path):
    # Q to VDD split over pieces of both nets; Q__a to Q__b is one net and counts nowhere
    capacitors = dict(BALANCED)
    del capacitors[("Q", "VDD")]
    body = cards(capacitors) + [
        "Cp0 Q__label3xn1 VDD 5e-17",
        "Cp1 VDD__label5xt4 Q 4e-17",
        "Cp2 Q__a_1_2t0 VDD__label5xn7 6e-17",
        "Cp3 Q__label3xn1 Q__a_1_2t0 9e-17",
    ]
    code, figures, _ = run_script(write(tmp_path, netlist(body)))
    assert code == 0
    assert figures["q_vdd_ff"] == pytest.approx(0.150, abs=1e-6)
    assert figures["worst_pair_ff"] == pytest.approx(0.0, abs=1e-6)


def test_spice_forms(tmp_path):
    # Scale suffixes, a continuation line, upper-case cards, lower-case names
    capacitors = dict(BALANCED)
    del capacitors[("Q", "VDD")], capacitors[("QB", "VSS")]
    body = cards(capacitors) + ["Cs0 q vdd 0.1f", "Cs1 Q VDD__x 50a", "Cs2 QB VSS", "+ 1.7E-16"]
    text = netlist(body).replace(".subckt bitcell_probe", ".SUBCKT BITCELL_PROBE")
    code, figures, _ = run_script(write(tmp_path, text))
    assert code == 0
    assert figures["q_vdd_ff"] == pytest.approx(0.150, abs=1e-6)
    assert figures["qb_vss_ff"] == pytest.approx(0.170, abs=1e-6)


def test_neighbour_nodes_left_out(tmp_path):
    # A neighbour's storage node is a device terminal: known, and in no figure
    extra = ["X0 q01 qb01 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15", "Cn0 Q q01__a_5_6n1 3e-17"]
    code, figures, _ = run_capacitors(tmp_path, BALANCED, extra)
    assert code == 0
    assert figures["q_vdd_ff"] == pytest.approx(0.150, abs=1e-6)
    assert figures["worst_pair_ff"] == pytest.approx(0.0, abs=1e-6)


def test_other_subcircuits_ignored(tmp_path):
    # Capacitors of another subcircuit are not the probe's
    text = netlist(["Cx0 Q VDD 1e-15"], ports="Q VDD", name="bitcell") + netlist(cards(BALANCED))
    code, figures, _ = run_script(write(tmp_path, text))
    assert code == 0
    assert figures["q_vdd_ff"] == pytest.approx(0.150, abs=1e-6)


def test_table(tmp_path):
    table = tmp_path / "coupling.md"
    code, figures, _ = run_script(write(tmp_path, netlist(cards(with_extra({("Q", "VDD"): 0.040})))), "--table", str(table))
    assert code == 0 and figures["worst_pair_ff"] == pytest.approx(0.040, abs=1e-6)
    rows = table.read_text().splitlines()
    assert rows[0] == "| fF | VDD | VSS | WL1 | own bitline | far bitline | Q to QB |"
    assert rows[2] == "| Q | 0.1900 | 0.1700 | 0.0500 | 0.0520 | 0.0070 | 0.2600 |"
    assert rows[3] == "| QB | 0.1500 | 0.1700 | 0.0500 | 0.0520 | 0.0070 |  |"
    assert rows[4] == "| Q minus QB | +0.0400 | +0.0000 | +0.0000 | +0.0000 | +0.0000 |  |"


# EXTRACTED PROBE OF THE FIRST CELL
# Q to VDD and QB to VSS were also summed with awk over the C cards, with the
# same result.
PINNED = {
    "q_vdd_ff": 0.175080, "qb_vdd_ff": 0.135270, "diff_vdd_ff": 0.039810,
    "q_vss_ff": 0.163990, "qb_vss_ff": 0.194680, "diff_vss_ff": -0.030690,
    "q_wl_ff": 0.046030, "qb_wl_ff": 0.051860, "diff_wl_ff": -0.005830,
    "q_own_bitline_ff": 0.051770, "qb_own_bitline_ff": 0.051660, "diff_own_bitline_ff": 0.000110,
    "q_far_bitline_ff": 0.006650, "qb_far_bitline_ff": 0.006650, "diff_far_bitline_ff": 0.000000,
    "q_qb_ff": 0.260530, "worst_pair_ff": 0.039810,
}


def test_extracted_first_cell():
    code, figures, _ = run_script(EXTRACTED)
    assert code == 0
    assert figures.keys() == PINNED.keys()
    for name, value in PINNED.items():
        assert figures[name] == pytest.approx(value, abs=1e-6), name


# MISSING AND GARBLED INPUT

def assert_fails(result, message):
    code, figures, error = result
    assert code == 1 and not figures
    assert message in error


def test_missing_file(tmp_path):
    assert_fails(run_script(tmp_path / "none.spice"), "can't read")


def test_unreadable_file(tmp_path):
    assert_fails(run_script(tmp_path), "can't read")


def test_binary_file(tmp_path):
    path = tmp_path / "probe.spice"
    path.write_bytes(b"\xff\xfe\x00garbage")
    assert_fails(run_script(path), "not a text netlist")


def test_no_argument():
    code, figures, error = run_script("--table")
    assert code != 0 and not figures


def test_table_not_written(tmp_path):
    result = run_script(write(tmp_path, netlist(cards(BALANCED))), "--table", str(tmp_path / "none" / "coupling.md"))
    assert_fails(result, "can't write")


@pytest.mark.parametrize("text, message", [
    ("", "no subcircuit bitcell_probe"),
    (netlist(cards(BALANCED), name="bitcell"), "no subcircuit bitcell_probe"),
    (netlist(cards(BALANCED)) + netlist(cards(BALANCED)), "defined 2 times"),
    (netlist(cards(BALANCED)).replace(".ends bitcell_probe", ""), "has no .ends"),
    (netlist([".subckt inner a b", ".ends inner"] + cards(BALANCED)), "a subcircuit inside"),
])
def test_subcircuit_faults(tmp_path, text, message):
    assert_fails(run_script(write(tmp_path, text)), message)


@pytest.mark.parametrize("net", ["Q", "QB", "VDD", "VSS", "WL1", "BL1", "BLB1"])
def test_missing_net(tmp_path, net):
    capacitors = {pair: value for pair, value in BALANCED.items() if net not in pair}
    ports = " ".join(port for port in PORTS.split() if port != net)
    assert_fails(run_script(write(tmp_path, netlist(cards(capacitors), ports=ports))), f"no capacitor on any piece of {net}")


@pytest.mark.parametrize("card, message", [
    ("Cg0 Q VDD", "a capacitor card is"),
    ("Cg0 Q 1e-16", "a capacitor card is"),
    ("Cg0 Q VDD 1e-16 m=2", "a capacitor card is"),
    ("Cg0 Q VDD 1.5e-1x6", "not a number"),
    ("Cg0 Q VDD 0.15fF", "not a number"),
    ("Cg0 Q VDD nan", "not a number"),
    ("Cg0 Q VDD ,", "not a number"),
    ("Cg0 Q VDD 1e999", "not a finite positive number"),
    ("Cg0 Q VDD -1e-16", "not a finite positive number"),
    ("Cg0 BL0 WL2 x", "not a number"),
])
def test_garbled_capacitor(tmp_path, card, message):
    assert_fails(run_capacitors(tmp_path, BALANCED, [card]), message)


# A capacitor to ground stops the report, from any of the seven nets
@pytest.mark.parametrize("card", ["Cz0 Q 0 1e-17", "Cz0 gnd QB__x 1e-17", "Cz0 VSS untied_substrate 1e-17", "Cz0 WL1__label1xn2 0 1e-17"])
def test_ground_fails(tmp_path, card):
    assert_fails(run_capacitors(tmp_path, BALANCED, [card]), "couples to ground")


@pytest.mark.parametrize("card", ["Cu0 Q net_1_2 1e-17", "Cu0 well_3 BLB1__x 1e-17"])
def test_unknown_node_fails(tmp_path, card):
    assert_fails(run_capacitors(tmp_path, BALANCED, [card]), "no port and no device terminal")
