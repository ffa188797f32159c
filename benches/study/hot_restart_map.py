import re
import sys
from pathlib import Path

import array_bits
import start_state

SIZE = 16
REPEAT = re.compile(r"differing_bits = (\S+)")
USAGE = "usage: python3 benches/study/hot_restart_map.py ENROLL RESTART"


class MapError(Exception):
    pass


# The repeat of one run: the differing_bits that the determinism bench prints
# once, a whole count.
def read_repeat(log):
    found = [match[1] for match in map(REPEAT.fullmatch, Path(log).read_text(errors="replace").splitlines()) if match]
    if len(found) != 1:
        raise MapError(f"{log}: differing_bits {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise MapError(f"{log}: differing_bits is not a number: {found[0]!r}")
    if value != int(value) or value < 0:
        raise MapError(f"{log}: differing_bits is not a count: {found[0]}")
    return int(value)


# Q - QB of each cell at the start of the first ramp (VDDA at 10 %), in mV
def ramp_splits(log):
    splits = start_state.read_state(log)["splits"][(1, "ramp")]
    return [splits[row][column] for row in range(SIZE) for column in range(SIZE)]


# FHD to enrollment for each die, the repeat of each run, and where a die
# differs: a map of its cells by row and column (x differs, . does not) and
# Q - QB of every flipped cell at the start of the first ramp of both runs.
# A die is judged only where both runs repeat in at most 1 bit.
def report(enroll, restart):
    enrolled, restarted = array_bits.read_folders([enroll, restart], allow_undecided=True)
    print("| die | bits that differ | FHD % | repeat, enrollment / restart | judged |")
    print("| --- | --- | --- | --- | --- |")
    details = []
    for sample in sorted(enrolled):
        first, second = enrolled[sample], restarted[sample]
        flipped = [cell for cell in range(SIZE * SIZE) if first["bits"][cell] != second["bits"][cell]]
        repeats = [read_repeat(die["run"] / "run.log") for die in (first, second)]
        judged = "yes" if max(repeats) <= 1 else "no"
        print(f"| {sample} | {len(flipped)} | {array_bits.percent(len(flipped)):.2f} | {repeats[0]} / {repeats[1]} | {judged} |")
        details.append((sample, flipped, first, second))
    for sample, flipped, first, second in details:
        if not flipped:
            continue
        splits = [ramp_splits(die["run"] / "run.log") for die in (first, second)]
        print(f"\ndie {sample}, cells that differ (x), row 0 at the top, column 0 at the left:\n")
        print("```")
        for row in range(SIZE):
            print(" ".join("x" if SIZE * row + column in flipped else "." for column in range(SIZE)))
        print("```\n")
        print("| row | column | enrolled bit | Q - QB at the ramp's start, enrollment / restart (mV) |")
        print("| --- | --- | --- | --- |")
        for cell in flipped:
            row, column = divmod(cell, SIZE)
            print(f"| {row} | {column} | {first['bits'][cell]} | {splits[0][cell]:.2f} / {splits[1][cell]:.2f} |")


def main(argv):
    if len(argv) != 3:
        print(USAGE, file=sys.stderr)
        return 2
    try:
        report(argv[1], argv[2])
    except (MapError, array_bits.BitsError, start_state.StateError) as error:
        print(f"hot_restart_map: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
