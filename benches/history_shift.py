import math
import os
import sys

from offset_search import SPAN, OffsetError, level, log_fields, replay
from post_input import TableError, signoff_supply

HEADER = ["kind", "low", "history", "diff", "first", "dout"]
# The clean flip is found to a bracket of 2 SPAN / 2**HALVINGS, 24 uV.
HALVINGS = 14
# The deck writes six significant digits of values below 0.2 V, so a logged
# midpoint may differ from the middle of the logged bracket by this much.
TOLERANCE = 1e-6
# The searches after a full decision cover the clean flip -+REACH in STEPS halvings.
REACH = 0.02
STEPS = 9
# The checks sit this far from the clean flip, on the side that the history opposes.
MARGIN = 0.002
# SAE-low times in ns, and the name that their figures carry
LOWS = [(1.6, "low1p6"), (5.0, "low5")]
KINDS = ("end", "search", "history", "check")


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise OffsetError(f"{where}: not a number: {text}")
    if not math.isfinite(value):
        raise OffsetError(f"{where}: not finite: {text}")
    return value


# Rows of (kind, low in ns, history, diff, first, dout). Clean decisions have no
# SAE-low time, history or first pulse, and the deck writes "-" for each.
def read_log(path):
    rows = []
    for line_number, fields in log_fields(path, HEADER):
        where = f"{path} line {line_number}"
        if len(fields) != len(HEADER) or fields[0] not in KINDS:
            raise OffsetError(f"{where}: not a decision: {' '.join(fields)}")
        kind, low, history, diff, first, dout = fields
        if kind in ("end", "search"):
            if (low, history, first) != ("-", "-", "-"):
                raise OffsetError(f"{where}: a clean decision has no SAE-low time, history or first pulse: {' '.join(fields)}")
            rows.append((kind, None, None, number(diff, where), None, number(dout, where)))
            continue
        history = number(history, where)
        if history not in (0, 1):
            raise OffsetError(f"{where}: history {fields[2]} is not 0 or 1")
        rows.append((kind, number(low, where), int(history), number(diff, where),
                     number(first, where), number(dout, where)))
    return rows


def plan():
    steps = [("end", None, None)] * 2 + [("search", None, None)] * HALVINGS
    for low, _ in LOWS:
        for history in (0, 1):
            steps += [("history", low, history)] * STEPS
        steps += [("check", low, 0), ("check", low, 1)]
    return steps


def describe(step):
    kind, low, history = step
    return kind if low is None else f"{kind} {low:g} ns after {history}"


# Figures in volts: clean flip, shift after each history at each SAE-low time, and
# the number of checks that read wrong at each SAE-low time.
def shifts(rows, vdd):
    expected = plan()
    found = [(kind, low, history) for kind, low, history, *_ in rows]
    for index, step in enumerate(expected):
        if index >= len(found):
            raise OffsetError(f"the log stops after {len(found)} decisions; the next should be {describe(step)}")
        got = found[index]
        if got[0] != step[0] or got[2] != step[2] or (step[1] is not None and abs(got[1] - step[1]) > 1e-6):
            raise OffsetError(f"decision {index + 1} is {describe(got)}, not {describe(step)}: "
                              f"the log's counts or order are wrong")
    if len(found) > len(expected):
        raise OffsetError(f"the log holds {len(found)} decisions, not {len(expected)}")

    reads = []
    for kind, low, history, diff, first, dout in rows:
        where = f"{describe((kind, low, history))} at {diff * 1e3:+.3f} mV"
        read = level(dout, vdd, where)
        if history is not None:
            first_read = level(first, vdd, f"{where}, first pulse")
            if first_read != history:
                raise OffsetError(f"{where}: the first pulse at {(2 * history - 1) * SPAN * 1e3:+g} mV "
                                  f"read {first_read}, not {history}")
        reads.append((diff, read))

    # CLEAN ENDS
    (low_end, low_read), (high_end, high_read) = reads[:2]
    if abs(low_end + SPAN) > TOLERANCE or abs(high_end - SPAN) > TOLERANCE:
        raise OffsetError(f"the ends are {low_end * 1e3:+.3f} and {high_end * 1e3:+.3f} mV, not -+{SPAN * 1e3:g} mV")
    if low_read == high_read:
        raise OffsetError(f"both ends of +-{SPAN * 1e3:g} mV read {low_read}: the flip is outside the range")
    if (low_read, high_read) != (0, 1):
        raise OffsetError("the low end reads 1 and the high end 0: DOUT has the wrong sense")

    # CLEAN HALVINGS
    low, high = replay(reads[2:2 + HALVINGS], -SPAN, SPAN, TOLERANCE, "clean search: halving")
    if low == -SPAN or high == SPAN:
        raise OffsetError(f"the clean search ends at the edge of the range ({low * 1e3:+.3f} to {high * 1e3:+.3f} mV)")
    flip = (low + high) / 2

    # AFTER A FULL DECISION
    moved = {}
    wrong = {}
    index = 2 + HALVINGS
    for sae_low, name in LOWS:
        for history in (0, 1):
            what = f"search {sae_low:g} ns after {history}"
            start, end = flip - REACH, flip + REACH
            low, high = replay(reads[index:index + STEPS], start, end, TOLERANCE, f"{what}: halving")
            if low == start or high == end:
                raise OffsetError(f"{what}: the flip runs off the clean flip -+{REACH * 1e3:g} mV "
                                  f"({low * 1e3:+.3f} to {high * 1e3:+.3f} mV)")
            moved[history, name] = (low + high) / 2 - flip
            index += STEPS
        wrong[name] = 0
        for history in (0, 1):
            diff, read = reads[index]
            offset = MARGIN * (1 - 2 * history)
            if abs(diff - (flip + offset)) > TOLERANCE:
                raise OffsetError(f"check {sae_low:g} ns after {history} at {diff * 1e3:+.3f} mV "
                                  f"is not the clean flip {offset * 1e3:+g} mV")
            # a check reads wrong when it follows its history
            wrong[name] += read == history
            index += 1
    return flip, moved, wrong


def main(argv):
    if len(argv) != 2:
        print("usage: history_shift.py DECISIONS", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = signoff_supply()
        flip, moved, wrong = shifts(read_log(os.path.join(folder, argv[1])), vdd)
    except (OffsetError, TableError) as error:
        print(f"history_shift: {error}", file=sys.stderr)
        return 1
    print(f"clean_flip_mv = {flip * 1e3:.4f}")
    for _, name in LOWS:
        for history in (0, 1):
            print(f"shift_after{history}_{name}_mv = {moved[history, name] * 1e3:.4f}")
        largest = max(abs(moved[0, name]), abs(moved[1, name]))
        print(f"largest_shift_{name}_mv = {largest * 1e3:.4f}")
        # the part that follows the last decision; the rest moves both alike
        memory = (moved[0, name] - moved[1, name]) / 2
        print(f"memory_{name}_mv = {memory * 1e3:.4f}")
        print(f"wrong_checks_{name} = {wrong[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
