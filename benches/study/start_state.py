import re
import sys
from pathlib import Path

SIZE = 16
INSTANTS = [(1, "pwr_en"), (1, "ramp"), (2, "pwr_en"), (2, "ramp")]
STATE = re.compile(r"state edge (\d+) at (\w+) (.*)")
SPLIT = re.compile(r"split mv edge (\d+) at (\w+) row (\d+) : ?(.*)")
FIGURE = re.compile(r"(\w+) = (\S+)")
SUMMARY_NAMES = ("split_max_mv", "node_low_mv", "node_high_mv")
TIMES = ("start_first_ns", "start_second_ns", "rise_first_ns", "rise_second_ns", "differing_bits")
SAMPLE = re.compile(r"_sample_(\d+)$")
USAGE = """usage: python3 benches/study/start_state.py nodes RUN_FOLDER
       python3 benches/study/start_state.py summary RUN_FOLDER [RUN_FOLDER ...]
       python3 benches/study/start_state.py differences RUN_FOLDER [RUN_FOLDER ...]"""


class StateError(Exception):
    pass


def number(text, where):
    try:
        return float(text)
    except ValueError:
        raise StateError(f"{where}: not a number: {text!r}")


# The state that benches/determinism.sp prints at each rising edge of PWR_EN
# and at the start of each ramp: every listed node once per instant, the
# three extremes of the cells, and 16 rows of 16 values of Q - QB in mV. A
# line that begins as one of these and does not read as one fails.
def read_state(path):
    path = Path(path)
    if not path.is_file():
        raise StateError(f"no log at {path}")
    nodes = {instant: {} for instant in INSTANTS}
    extremes = {instant: {} for instant in INSTANTS}
    splits = {instant: {} for instant in INSTANTS}
    figures = {}
    for count, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        line = line.strip()
        where = f"{path} line {count}"
        if line.startswith("state edge"):
            match = STATE.fullmatch(line)
            instant = match and (int(match[1]), match[2])
            if not match or instant not in nodes:
                raise StateError(f"{where}: garbled state line: {line!r}")
            words = match[3].split()
            if words and words[0] == SUMMARY_NAMES[0]:
                if len(words) != 6 or tuple(words[0::2]) != SUMMARY_NAMES:
                    raise StateError(f"{where}: garbled extremes: {line!r}")
                for name, value in zip(words[0::2], words[1::2]):
                    extremes[instant][name] = number(value, where)
            elif len(words) == 2:
                if words[0] in nodes[instant]:
                    raise StateError(f"{where}: {words[0]} twice at edge {instant[0]}, {instant[1]}")
                nodes[instant][words[0]] = number(words[1], where)
            else:
                raise StateError(f"{where}: garbled state line: {line!r}")
        elif line.startswith("split mv"):
            match = SPLIT.fullmatch(line)
            instant = match and (int(match[1]), match[2])
            if not match or instant not in splits or int(match[3]) >= SIZE:
                raise StateError(f"{where}: garbled split line: {line!r}")
            values = match[4].split()
            if len(values) != SIZE or int(match[3]) in splits[instant]:
                raise StateError(f"{where}: row {match[3]} is not one row of {SIZE} values: {line!r}")
            splits[instant][int(match[3])] = [number(value, where) for value in values]
        elif match := FIGURE.fullmatch(line):
            if match[1] in TIMES:
                figures[match[1]] = number(match[2], where)
    for instant in INSTANTS:
        label = f"edge {instant[0]}, {instant[1]}"
        if not nodes[instant]:
            raise StateError(f"{path}: no nodes at {label}")
        if set(nodes[instant]) != set(nodes[INSTANTS[0]]):
            raise StateError(f"{path}: other nodes at {label} than at the first edge")
        if len(extremes[instant]) != len(SUMMARY_NAMES):
            raise StateError(f"{path}: no extremes at {label}")
        if missing := [str(row) for row in range(SIZE) if row not in splits[instant]]:
            raise StateError(f"{path}: no split for row {', '.join(missing)} at {label}")
        values = [abs(value) for row in range(SIZE) for value in splits[instant][row]]
        if abs(max(values) - extremes[instant]["split_max_mv"]) > 1e-3 * max(1.0, max(values)):
            raise StateError(f"{path}: split_max_mv {extremes[instant]['split_max_mv']} at {label} "
                             f"against {max(values)} in the rows")
    if missing := [name for name in TIMES if name not in figures]:
        raise StateError(f"{path}: no {', '.join(missing)}")
    return {"nodes": nodes, "extremes": extremes, "splits": splits, "figures": figures}


def run_log(folder):
    folder = Path(folder)
    return folder / "run.log" if folder.is_dir() else folder


def label(folder):
    return Path(folder).name


# NODES AT EACH INSTANT
# Every node of one run, both edges and both ramp starts, with the second
# less the first.
def nodes_table(folder):
    state = read_state(run_log(folder))
    print(f"| node | edge 1 (V) | edge 2 (V) | 2 less 1 (mV) | ramp 1 (V) | ramp 2 (V) | 2 less 1 (mV) |")
    print("| --- | --- | --- | --- | --- | --- | --- |")
    for node in state["nodes"][INSTANTS[0]]:
        values = [state["nodes"][instant][node] for instant in INSTANTS]
        print(f"| {node} | {values[0]:.4f} | {values[2]:.4f} | {1e3 * (values[2] - values[0]):.1f} "
              f"| {values[1]:.4f} | {values[3]:.4f} | {1e3 * (values[3] - values[1]):.1f} |")


# ONE LINE A RUN
# The largest |Q - QB|, the lowest and highest storage node at each instant,
# the two ramps' start and rise, and the bits that differ.
def summary(folders):
    print("| run | largest Q - QB at edge 1 / ramp 1 / edge 2 / ramp 2 (mV) | lowest node, same instants (mV) "
          "| highest node, same instants (mV) | start 1 / 2 (ns) | rise 1 / 2 (ns) | differing bits |")
    print("| --- | --- | --- | --- | --- | --- | --- |")
    for folder in folders:
        state = read_state(run_log(folder))
        columns = []
        for name in SUMMARY_NAMES:
            columns.append(" / ".join(f"{state['extremes'][instant][name]:.3g}" for instant in INSTANTS))
        figures = state["figures"]
        print(f"| {label(folder)} | {' | '.join(columns)} | {figures['start_first_ns']:.1f} / "
              f"{figures['start_second_ns']:.1f} | {figures['rise_first_ns']:.1f} / {figures['rise_second_ns']:.1f} "
              f"| {figures['differing_bits']:.0f} |")


# SECOND EDGE LESS FIRST, ONE COLUMN A RUN
# Every node that all runs print, at the edge and at the start of the ramp.
def differences(folders):
    states = [read_state(run_log(folder)) for folder in folders]
    nodes = [node for node in states[0]["nodes"][INSTANTS[0]]
             if all(node in state["nodes"][INSTANTS[0]] for state in states)]
    print("| node | instant | " + " | ".join(label(folder) for folder in folders) + " |")
    print("| --- | --- |" + " --- |" * len(folders))
    for at, first, second in (("edge", INSTANTS[0], INSTANTS[2]), ("ramp", INSTANTS[1], INSTANTS[3])):
        for node in nodes:
            values = [1e3 * (state["nodes"][second][node] - state["nodes"][first][node]) for state in states]
            print(f"| {node} | {at} | " + " | ".join(f"{value:.1f}" for value in values) + " |")


def main(argv):
    commands = ("nodes", "summary", "differences")
    if len(argv) < 3 or argv[1] not in commands or (argv[1] == "nodes" and len(argv) != 3):
        print(USAGE, file=sys.stderr)
        return 2
    try:
        if argv[1] == "nodes":
            nodes_table(argv[2])
        elif argv[1] == "summary":
            summary(argv[2:])
        else:
            differences(argv[2:])
    except StateError as error:
        print(f"start_state: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
