import argparse
import sys

from coupling import CouplingError, farads, net_of, read_cards, subcircuit_body

CELL = "array_core"
SIZE = 16
EDGE = (0, 0)

# The tiler flips every odd grid row and column, and the dummy border moves the
# live cells up and right by one, so live cell 0, 0 is drawn turned. Row 8,
# column 8 is turned the same way and has its neighbours on the same sides,
# where row 7, column 7 is upright. Only the dummies then set the two apart.
CENTRE = (8, 8)


class CapacitanceError(Exception):
    pass


# Total in F on each net, its pieces merged. A capacitor adds its value once to
# each of its two nets; ground and substrate are nets like any other.
def net_totals(path):
    cards = read_cards(path)
    if not cards:
        raise CapacitanceError(f"{path} is empty")
    totals = {}
    for number, card in subcircuit_body(cards, path, CELL)["cards"]:
        words = card.split()
        if words[0][0].lower() != "c":
            continue
        where = f"{path} line {number}"
        if len(words) != 4:
            raise CapacitanceError(f"{where}: a capacitor card is a name, two nodes and a value: {card!r}")
        first, second = net_of(words[1]), net_of(words[2])
        value = farads(words[3], where)
        if first == second:
            raise CapacitanceError(f"{where}: both ends of {words[0]} are on the net {first}")
        for net in (first, second):
            totals[net] = totals.get(net, 0.0) + value
    return totals


def percent(value, reference):
    return 100.0 * (value - reference) / reference


def measure(path):
    totals = net_totals(path)

    # STORAGE NODES OF EVERY CELL, IN fF
    # Rounded to 1e-9 fF, below the last digit of any card, so that equal cards
    # added in another order give equal nodes and not -0.000000 %.
    cells = [(row, column) for row in range(SIZE) for column in range(SIZE)]
    nodes, missing = {}, []
    for node in ("Q", "QB"):
        for row, column in cells:
            name = f"{node}_{row}_{column}"
            value = totals.get(name.lower(), 0.0)
            if value > 0:
                nodes[node, row, column] = round(value * 1e15, 9)
            else:
                missing.append(name)
    if missing:
        more = f" and {len(missing) - 1} more storage nets" if len(missing) > 1 else ""
        raise CapacitanceError(f"{path}: no capacitor on {missing[0]}{more}")

    # CENTRE AGAINST EDGE
    figures = {}
    for word, (row, column) in (("centre", CENTRE), ("edge", EDGE)):
        figures[f"{word}_q_ff"] = nodes["Q", row, column]
        figures[f"{word}_qb_ff"] = nodes["QB", row, column]
    for word in ("centre", "edge"):
        figures[f"{word}_q_qb_diff_pct"] = percent(figures[f"{word}_q_ff"], figures[f"{word}_qb_ff"])
    figures["edge_q_diff_pct"] = percent(figures["edge_q_ff"], figures["centre_q_ff"])
    figures["edge_qb_diff_pct"] = percent(figures["edge_qb_ff"], figures["centre_qb_ff"])

    # LARGEST AND LEAST Q
    # A tie goes to the first cell in row order.
    for word, pick in (("largest", max), ("least", min)):
        row, column = pick(cells, key=lambda cell: nodes[("Q", *cell)])
        figures[f"{word}_q_ff"] = nodes["Q", row, column]
        figures[f"{word}_q_row"] = row
        figures[f"{word}_q_column"] = column
    return figures


def main(argv):
    parser = argparse.ArgumentParser(prog="array_caps.py")
    parser.add_argument("netlist")
    args = parser.parse_args(argv[1:])
    try:
        figures = measure(args.netlist)
    except (CapacitanceError, CouplingError) as error:
        print(f"array_caps: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
