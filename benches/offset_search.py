import math
import os
import sys

from post_input import TableError, signoff_supply

HEADER = ["kind", "diff", "dout", "dout_long"]
SPAN = 0.2
HALVINGS = 10
# DOUT below 20 % of the supply reads 0, above 80 % reads 1; between is undecided.
LOW_LEVEL = 0.2
HIGH_LEVEL = 0.8
# Decisions after the search, at the flip plus these offsets, in volts
CHECKS = [-0.02, -0.005, -0.001, 0.001, 0.005, 0.02]
# The deck writes six significant digits, so a midpoint may differ from its sum by this much.
TOLERANCE = 2e-5


class OffsetError(Exception):
    pass


# The words of each line after the header, with the line's number. The offset
# and history benches write their logs this way.
def log_fields(path, header):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise OffsetError(f"can't read {path}: {error.strerror}")
    if not lines:
        raise OffsetError(f"{path} is empty")
    if lines[0] != header:
        raise OffsetError(f"{path}: header {' '.join(lines[0])!r} is not {' '.join(header)!r}")
    return list(enumerate(lines[1:], start=2))


# Bisection from low to high over (diff, read) pairs; returns the last bracket.
def replay(decisions, low, high, tolerance, what="halving"):
    for diff, read in decisions:
        if abs(diff - (low + high) / 2) > tolerance:
            raise OffsetError(f"{what} at {diff * 1e3:+.3f} mV is not the middle of "
                              f"{low * 1e3:+.3f} to {high * 1e3:+.3f} mV")
        if read:
            high = diff
        else:
            low = diff
    return low, high


def read_log(path):
    rows = []
    for number, fields in log_fields(path, HEADER):
        if len(fields) != 4 or fields[0] not in ("end", "search", "check"):
            raise OffsetError(f"{path} line {number}: not a decision: {' '.join(fields)}")
        try:
            values = [float(field) for field in fields[1:3]]
            values.append(None if fields[3] == "-" else float(fields[3]))
        except ValueError:
            raise OffsetError(f"{path} line {number}: not a number: {' '.join(fields)}")
        if not all(math.isfinite(value) for value in values if value is not None):
            raise OffsetError(f"{path} line {number}: not finite: {' '.join(fields)}")
        rows.append((fields[0], *values))
    return rows


def decided(dout, vdd):
    return dout < LOW_LEVEL * vdd or dout > HIGH_LEVEL * vdd


def level(dout, vdd, where):
    if decided(dout, vdd):
        return int(dout > HIGH_LEVEL * vdd)
    raise OffsetError(f"{where}: DOUT {dout:.4g} V is undecided (between {LOW_LEVEL:.0%} and {HIGH_LEVEL:.0%} of {vdd:g} V)")


# A decision undecided at the read is run again with SAE high for longer; the
# log holds the second read exactly when the first is undecided.
def read_decision(dout, dout_long, vdd, where):
    if decided(dout, vdd):
        if dout_long is not None:
            raise OffsetError(f"{where}: DOUT {dout:.4g} V was decided, yet the log holds a second read")
        return level(dout, vdd, where)
    if dout_long is None:
        raise OffsetError(f"{where}: DOUT {dout:.4g} V is undecided and the log holds no second read")
    return level(dout_long, vdd, f"{where}, with SAE high for longer")


# The flip in volts, from a log of the two ends, the halvings and the checks.
def flip(rows, vdd):
    kinds = [row[0] for row in rows]
    expected = ["end"] * 2 + ["search"] * HALVINGS + ["check"] * len(CHECKS)
    if kinds != expected:
        raise OffsetError(f"the log holds {kinds.count('end')} ends, {kinds.count('search')} halvings and "
                          f"{kinds.count('check')} checks in that order, not 2, {HALVINGS} and {len(CHECKS)}")
    decisions = [(kind, diff, read_decision(dout, dout_long, vdd, f"{kind} decision at {diff * 1e3:+.3f} mV"))
                 for kind, diff, dout, dout_long in rows]

    # ENDS
    (_, low_end, low_read), (_, high_end, high_read) = decisions[:2]
    if abs(low_end + SPAN) > TOLERANCE or abs(high_end - SPAN) > TOLERANCE:
        raise OffsetError(f"the ends are {low_end * 1e3:+.3f} and {high_end * 1e3:+.3f} mV, not -+{SPAN * 1e3:g} mV")
    if low_read == high_read:
        raise OffsetError(f"both ends of +-{SPAN * 1e3:g} mV read {low_read}: the flip is outside the range")
    if (low_read, high_read) != (0, 1):
        raise OffsetError("the low end reads 1 and the high end 0: DOUT has the wrong sense")

    # HALVINGS, REPLAYED
    low, high = replay([(diff, read) for _, diff, read in decisions[2:2 + HALVINGS]], -SPAN, SPAN, TOLERANCE)
    if low == -SPAN or high == SPAN:
        raise OffsetError(f"the search ends at the edge of the range ({low * 1e3:+.3f} to {high * 1e3:+.3f} mV)")
    middle = (low + high) / 2

    # CHECKS EITHER SIDE
    for (_, diff, read), offset in zip(decisions[2 + HALVINGS:], CHECKS):
        if abs(diff - (middle + offset)) > TOLERANCE:
            raise OffsetError(f"check at {diff * 1e3:+.3f} mV is not the flip {offset * 1e3:+g} mV")
        if read != (1 if offset > 0 else 0):
            raise OffsetError(f"the decision at the flip {offset * 1e3:+g} mV reads {read}: the decisions are mixed near the flip")
    return middle


def main(argv):
    if len(argv) != 2:
        print("usage: offset_search.py DECISIONS", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = signoff_supply()
        offset = flip(read_log(os.path.join(folder, argv[1])), vdd)
    except (OffsetError, TableError) as error:
        print(f"offset_search: {error}", file=sys.stderr)
        return 1
    print(f"offset_mv = {offset * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
