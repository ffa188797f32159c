import os
import re
import sys
from pathlib import Path

SIZE = 16
CELLS = SIZE * SIZE
ROW = re.compile(r"bits row (\S+) : ?(.*)")
FIGURE = re.compile(r"(ones_count|undecided_count) = (\S*)\s*")
ANALYSIS = re.compile(r"Total analysis time \(seconds\) = (\S+)")
SAMPLE = re.compile(r"_sample_(\d+)$")
USAGE = """usage: python3 benches/study/array_bits.py fhd ENROLL RESTART [RESTART ...]
       python3 benches/study/array_bits.py marginal REFERENCE OTHER [OTHER ...]"""


class BitsError(Exception):
    pass


# One die from the log of array_ramp.sp: 16 rows of 16 bits, ones_count and
# undecided_count once each. A cell that has not decided voids the die unless
# undecided cells are allowed (a step ladder counts them), and a line that
# begins as a row of bits but does not read as one always does.
def read_die(path, allow_undecided=False, size=SIZE):
    path = Path(path)
    if not path.is_file():
        raise BitsError(f"no log at {path}")
    rows, figures, analysis = {}, {}, None
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        line = line.strip()
        if match := ROW.fullmatch(line):
            index, fields = match[1], match[2].split()
            if not index.isdigit() or int(index) >= size:
                raise BitsError(f"{path} line {number}: no row {index!r}")
            if int(index) in rows:
                raise BitsError(f"{path} line {number}: row {index} twice")
            if len(fields) != size or any(field not in ("0", "1") for field in fields):
                raise BitsError(f"{path} line {number}: row {index} is not {size} bits: {match[2]!r}")
            rows[int(index)] = [int(field) for field in fields]
        elif line.startswith("bits row"):
            raise BitsError(f"{path} line {number}: garbled row of bits: {line!r}")
        elif match := FIGURE.fullmatch(line):
            if match[1] in figures:
                raise BitsError(f"{path} line {number}: {match[1]} twice")
            if not match[2].isdigit():
                raise BitsError(f"{path} line {number}: {match[1]} is not a count: {match[2]!r}")
            figures[match[1]] = int(match[2])
        elif match := ANALYSIS.fullmatch(line):
            analysis = float(match[1])
    if missing := [str(index) for index in range(size) if index not in rows]:
        raise BitsError(f"{path}: no bits for row {', '.join(missing)}")
    for name in ("ones_count", "undecided_count"):
        if name not in figures:
            raise BitsError(f"{path}: no {name}")
    bits = [bit for index in range(size) for bit in rows[index]]
    if figures["ones_count"] != sum(bits):
        raise BitsError(f"{path}: ones_count {figures['ones_count']} against {sum(bits)} ones in the bits")
    if figures["undecided_count"] and not allow_undecided:
        raise BitsError(f"{path}: {figures['undecided_count']} cells undecided at the end")
    return {"bits": bits, "ones": sum(bits), "analysis_s": analysis, "undecided": figures["undecided_count"]}


# Every die under a signoff output folder, by sample number. A run folder's
# name ends in _sample_N, and one folder must hold one condition. A run folder
# without its run.log fails here rather than dropping its die.
def read_runs(folder, allow_undecided=False):
    folder = Path(folder)
    if not folder.is_dir():
        raise BitsError(f"no folder {folder}")
    runs = {log.parent for log in folder.rglob("run.log")}
    runs |= {path for path in folder.rglob("*_sample_*") if path.is_dir() and SAMPLE.search(path.name)}
    dies = {}
    for run in sorted(runs):
        match = SAMPLE.search(run.name)
        if not match:
            raise BitsError(f"{run / 'run.log'}: its folder names no sample")
        sample = int(match[1])
        if sample in dies:
            raise BitsError(f"{folder}: sample {sample} twice, in {dies[sample]['run'].name} and {run.name}")
        die = read_die(run / "run.log", allow_undecided)
        die["run"] = run
        dies[sample] = die
    if not dies:
        raise BitsError(f"no run.log under {folder}")
    return dies


def read_folders(folders, allow_undecided=False):
    runs = [read_runs(folder, allow_undecided) for folder in folders]
    for folder, dies in zip(folders[1:], runs[1:]):
        if sorted(dies) != sorted(runs[0]):
            raise BitsError(f"the folders hold other samples: {sorted(runs[0])} in {folders[0]} and {sorted(dies)} in {folder}")
    return runs


def condition(folder):
    return Path(os.path.abspath(folder)).name


def differing(first, second):
    return sum(a != b for a, b in zip(first, second))


def percent(count):
    return 100 * count / CELLS


def seconds(value):
    return "-" if value is None else f"{value:.0f}"


# Cells still undecided at the end are counted in both reports, and their bit
# is read as the deck reads it (Q above half the supply).

# FRACTIONAL HAMMING DISTANCE TO ENROLMENT
# Ties go to the first folder and die given.
def fhd(enroll, restarts):
    runs = read_folders([enroll, *restarts], allow_undecided=True)
    enrolled = runs[0]
    print("| condition | die | bits that differ | differ % | ones % | undecided |")
    print("| --- | --- | --- | --- | --- | --- |")
    worst = None
    for folder, dies in zip(restarts, runs[1:]):
        for sample, die in sorted(dies.items()):
            count = differing(enrolled[sample]["bits"], die["bits"])
            print(f"| {condition(folder)} | {sample} | {count} | {percent(count):.2f} | {percent(die['ones']):.1f} "
                  f"| {die['undecided']} |")
            if worst is None or count > worst[0]:
                worst = count, condition(folder), sample
    print(f"worst_fhd_pct = {percent(worst[0]):.2f}")
    print(f"worst_fhd_condition = {worst[1]}")
    print(f"worst_fhd_die = {worst[2]}")
    print(f"undecided_total = {sum(die['undecided'] for dies in runs for die in dies.values())}")


# MARGINAL CELLS OF A STEP LADDER OR METHOD COMPARISON
# A cell is marginal on a die when its bit is not the same in every folder.
def marginal(reference, others):
    folders = [reference, *others]
    runs = read_folders(folders, allow_undecided=True)
    samples = sorted(runs[0])
    print(f"| die | setting | ones % | bits that differ from {condition(reference)} | undecided | analysis s |")
    print("| --- | --- | --- | --- | --- | --- |")
    for sample in samples:
        for position, (folder, dies) in enumerate(zip(folders, runs)):
            die = dies[sample]
            count = "-" if position == 0 else differing(runs[0][sample]["bits"], die["bits"])
            print(f"| {sample} | {condition(folder)} | {percent(die['ones']):.1f} | {count} | {die['undecided']} "
                  f"| {seconds(die['analysis_s'])} |")
    cells = {sample: [cell for cell in range(CELLS) if len({dies[sample]["bits"][cell] for dies in runs}) > 1]
             for sample in samples}
    for sample in samples:
        print(f"marginal_count_die_{sample} = {len(cells[sample])}")
    print(f"marginal_total = {sum(len(found) for found in cells.values())}")
    print(f"undecided_total = {sum(dies[sample]['undecided'] for dies in runs for sample in samples)}")
    for sample in samples:
        for cell in cells[sample]:
            row, column = divmod(cell, SIZE)
            bits = " ".join(str(dies[sample]["bits"][cell]) for dies in runs)
            print(f"marginal die {sample} row {row} column {column}: bits {bits}")


def main(argv):
    if len(argv) < 4 or argv[1] not in ("fhd", "marginal"):
        print(USAGE, file=sys.stderr)
        return 2
    try:
        if argv[1] == "fhd":
            fhd(argv[2], argv[3:])
        else:
            marginal(argv[2], argv[3:])
    except BitsError as error:
        print(f"array_bits: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
