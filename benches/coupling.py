import argparse
import math
import re
import sys

CELL = "bitcell_probe"
STORAGE = ("Q", "QB")
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?", re.I)
SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}

# Ground, as other extractions and signoff's untied substrate name it. signoff
# names the substrate after the net that taps it, which is VSS through the
# probe's ring, so no wire capacitor of a sound probe ends on ground. A
# capacitor from one of our nets to ground stops the report. Counting it as VSS
# would pass a probe whose substrate is not VSS, and leaving it out would lose
# part of the VSS coupling.
GROUND = {"0", "gnd", "untied_substrate"}

# Pairs judged: figure word, line seen from Q, line seen from QB. The schematic
# puts the access device of Q on BL1 and that of QB on BLB1.
PAIRS = [
    ("vdd", "VDD", "VDD"),
    ("vss", "VSS", "VSS"),
    ("wl", "WL1", "WL1"),
    ("own_bitline", "BL1", "BLB1"),
    ("far_bitline", "BLB1", "BL1"),
]
NETS = ["Q", "QB", "VDD", "VSS", "WL1", "BL1", "BLB1"]

# Node counts of device cards; an X card's nodes are all but its last word
DEVICE_NODES = {"m": 4, "d": 2, "q": 3, "j": 3}


class CouplingError(Exception):
    pass


# A piece NET__x belongs to NET. SPICE names are case-insensitive.
def net_of(node):
    return node.lower().partition("__")[0]


def read_cards(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise CouplingError(f"can't read {path}: {error.strerror}")
    except UnicodeDecodeError:
        raise CouplingError(f"{path} is not a text netlist")
    cards = []
    for number, line in enumerate(lines, start=1):
        if line.startswith("+") and cards:
            cards[-1] = (cards[-1][0], cards[-1][1] + " " + line[1:].strip())
        elif line.strip() and not line.lstrip().startswith("*"):
            cards.append((number, line.strip()))
    return cards


# The one definition of a subcircuit in the cards: its first line, ports and cards.
def subcircuit_body(cards, path, cell):
    bodies, body = [], None
    for number, card in cards:
        words = card.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if body is not None:
                raise CouplingError(f"{path} line {number}: a subcircuit inside {cell}")
            if len(words) > 1 and words[1].lower() == cell:
                body = {"line": number, "ports": [word for word in words[2:] if "=" not in word and word.lower() != "params:"],
                        "cards": []}
        elif keyword == ".ends":
            if body is not None:
                bodies.append(body)
                body = None
        elif body is not None:
            body["cards"].append((number, card))
    if body is not None:
        raise CouplingError(f"{path} line {body['line']}: {cell} has no .ends")
    if not bodies:
        raise CouplingError(f"{path}: no subcircuit {cell}")
    if len(bodies) > 1:
        lines = ", ".join(str(one["line"]) for one in bodies)
        raise CouplingError(f"{path}: {cell} is defined {len(bodies)} times (lines {lines})")
    return bodies[0]


def farads(word, where):
    match = NUMBER.fullmatch(word)
    if not match:
        raise CouplingError(f"{where}: capacitor value {word!r} is not a number")
    value = float(match[1]) * SCALE[match[2] and match[2].lower()]
    if not math.isfinite(value) or value < 0:
        raise CouplingError(f"{where}: capacitor value {word!r} is not a finite positive number")
    return value


def couplings(path):
    body = subcircuit_body(read_cards(path), path, CELL)

    # NETS THAT ARE PORTS OR DEVICE TERMINALS
    known = {net_of(port) for port in body["ports"]}
    capacitors = []
    for number, card in body["cards"]:
        words = card.split()
        letter = words[0][0].lower()
        where = f"{path} line {number}"
        if letter == "c":
            if len(words) != 4:
                raise CouplingError(f"{where}: a capacitor card is a name, two nodes and a value: {card!r}")
            capacitors.append((net_of(words[1]), net_of(words[2]), farads(words[3], where), where))
        elif letter == "x":
            known |= {net_of(word) for word in words[1:-1] if "=" not in word}
        elif letter in DEVICE_NODES:
            known |= {net_of(word) for word in words[1:1 + DEVICE_NODES[letter]]}

    # SUMS FROM EACH NET
    wanted = {net.lower(): net for net in NETS}
    found = {net: {} for net in wanted}
    for first, second, value, where in capacitors:
        if first == second:  # two pieces of one net
            continue
        for near, far in ((first, second), (second, first)):
            if near not in wanted:
                continue
            if far in GROUND:
                raise CouplingError(f"{where}: {wanted[near]} couples to ground ({far}), which is not VSS in this probe")
            if far not in known:
                raise CouplingError(f"{where}: {wanted[near]} couples to {far}, which is no port and no device terminal")
            found[near][far] = found[near].get(far, 0.0) + value
    missing = [wanted[net] for net in wanted if not found[net]]
    if missing:
        raise CouplingError(f"{path}: no capacitor on any piece of {', '.join(missing)}")

    figures = {}
    for word, q_line, qb_line in PAIRS:
        q_value = found["q"].get(q_line.lower(), 0.0)
        qb_value = found["qb"].get(qb_line.lower(), 0.0)
        figures[f"q_{word}_ff"] = q_value * 1e15
        figures[f"qb_{word}_ff"] = qb_value * 1e15
        figures[f"diff_{word}_ff"] = (q_value - qb_value) * 1e15
    figures["q_qb_ff"] = found["q"].get("qb", 0.0) * 1e15
    figures["worst_pair_ff"] = max(abs(figures[f"diff_{word}_ff"]) for word, _, _ in PAIRS)
    return figures


def table(figures):
    heads = ["VDD", "VSS", "WL1", "own bitline", "far bitline", "Q to QB"]
    rows = [
        ["Q"] + [f"{figures[f'q_{word}_ff']:.4f}" for word, _, _ in PAIRS] + [f"{figures['q_qb_ff']:.4f}"],
        ["QB"] + [f"{figures[f'qb_{word}_ff']:.4f}" for word, _, _ in PAIRS] + [""],
        ["Q minus QB"] + [f"{figures[f'diff_{word}_ff']:+.4f}" for word, _, _ in PAIRS] + [""],
    ]
    lines = ["| fF | " + " | ".join(heads) + " |", "| --- |" + " ---: |" * len(heads)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(prog="coupling.py")
    parser.add_argument("netlist")
    parser.add_argument("--table", metavar="FILE")
    args = parser.parse_args(argv[1:])
    try:
        figures = couplings(args.netlist)
        if args.table:
            try:
                with open(args.table, "w") as handle:
                    handle.write(table(figures))
            except OSError as error:
                raise CouplingError(f"can't write {args.table}: {error.strerror}")
    except CouplingError as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
