import re
import statistics
import sys
from pathlib import Path

from array_bits import BitsError
from array_bits import read_die as read_cells

SIZE = 17
SAMPLE = re.compile(r"_sample_(\d+)$")


# One die from the log of a probe17 deck: 17 rows of 17 bits, ones_count and
# undecided_count once each, read as array_bits reads the 16x16 array's logs.
# A cell that has not decided voids the die.
def read_die(path):
    die = read_cells(path, size=SIZE)
    del die["undecided"]
    return die


# Every die under a signoff output folder, by sample number. The run folder's
# name ends in _sample_N, and one folder must hold one condition.
def read_runs(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise BitsError(f"no folder {folder}")
    dies = {}
    for log in sorted(folder.rglob("run.log")):
        match = SAMPLE.search(log.parent.name)
        if not match:
            raise BitsError(f"{log}: its folder names no sample")
        sample = int(match[1])
        if sample in dies:
            raise BitsError(f"{folder}: sample {sample} twice, in {dies[sample]['log'].parent.name} and {log.parent.name}")
        die = read_die(log)
        deck = log.with_name("run.sp")
        die["wall_s"] = log.stat().st_mtime - deck.stat().st_mtime if deck.is_file() else None
        die["log"] = log
        dies[sample] = die
    if not dies:
        raise BitsError(f"no run.log under {folder}")
    return dies


def differing(first, second):
    if sorted(first) != sorted(second):
        raise BitsError(f"the folders hold other samples: {sorted(first)} and {sorted(second)}")
    return {sample: sum(a != b for a, b in zip(first[sample]["bits"], second[sample]["bits"])) for sample in sorted(first)}


# Fractions of neighbouring cells with the same bit: one row above the other
# with the lower row even, the same with it odd, and side by side. Cells that
# decide apart agree by chance alone in p^2 + (1 - p)^2 of pairs.
def alike(bits):
    def bit(row, column):
        return bits[SIZE * row + column]

    def fraction(pairs):
        return sum(bit(*a) == bit(*b) for a, b in pairs) / len(pairs)

    columns = range(SIZE)
    even = [((row, column), (row + 1, column)) for row in range(0, SIZE - 1, 2) for column in columns]
    odd = [((row, column), (row + 1, column)) for row in range(1, SIZE - 1, 2) for column in columns]
    beside = [((row, column), (row, column + 1)) for row in range(SIZE) for column in range(SIZE - 1)]
    return fraction(even), fraction(odd), fraction(beside)


def seconds(value):
    return "-" if value is None else f"{value:.0f}"


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: python3 benches/study/probe17_bits.py FOLDER [FOLDER]", file=sys.stderr)
        return 2
    try:
        runs = [read_runs(folder) for folder in argv[1:]]
        first = runs[0]
        if len(runs) == 1:
            print("| die | ones | ones % | alike, rows 2k and 2k+1 % | alike, rows 2k+1 and 2k+2 % | alike, beside % | analysis s | wall s |")
            print("| --- | --- | --- | --- | --- | --- | --- | --- |")
            for sample, die in sorted(first.items()):
                even, odd, beside = (f"{100 * value:.1f}" for value in alike(die["bits"]))
                print(f"| {sample} | {die['ones']} | {100 * die['ones'] / SIZE ** 2:.1f} | {even} | {odd} | {beside} "
                      f"| {seconds(die['analysis_s'])} | {seconds(die['wall_s'])} |")
            fractions = [die["ones"] / SIZE ** 2 for die in first.values()]
            print(f"dies = {len(first)}")
            print(f"mean_ones_pct = {100 * statistics.fmean(fractions):.2f}")
            for name, index in (("even", 0), ("odd", 1), ("beside", 2)):
                print(f"mean_alike_{name}_pct = {100 * statistics.fmean(alike(die['bits'])[index] for die in first.values()):.2f}")
            print(f"mean_alike_chance_pct = {100 * statistics.fmean(p * p + (1 - p) * (1 - p) for p in fractions):.2f}")
        else:
            changed = differing(first, runs[1])
            print("| die | ones | ones | bits that differ |\n| --- | --- | --- | --- |")
            for sample, count in changed.items():
                print(f"| {sample} | {first[sample]['ones']} | {runs[1][sample]['ones']} | {count} |")
            print(f"dies = {len(changed)}")
            print(f"differing_max = {max(changed.values())}")
            print(f"differing_total = {sum(changed.values())}")
    except BitsError as error:
        print(f"probe17_bits: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
