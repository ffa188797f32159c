import math
import os
import sys

import numpy as np

from post_input import TableError, read_table, signoff_supply

HEADER = ["time", "v(in)", "v(inb)", "v(sae)", "v(dout)"]
MIN_COMPARISONS = 20
# DOUT below 20 % of the supply reads 0, above 80 % reads 1; between is undecided.
LOW_LEVEL = 0.2
HIGH_LEVEL = 0.8
# Near the flip a comparison may go either way. At most this many comparisons
# may lie between the first 1 and the last 0; more is not one flip.
MAX_MIXED = 4
# DOUT is read this far through the low phase after each comparison, so it is
# the value that the latch holds just before the next SAE rises.
READ_AT = 0.9


class OffsetError(Exception):
    pass


def read_log(path):
    try:
        data = read_table(path, HEADER, "staircase")
    except TableError as error:
        raise OffsetError(str(error))
    if len(data) < 2:
        raise OffsetError(f"{path}: {len(data)} points")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise OffsetError(f"{path}: time does not rise at every point")
    return data


def crossings(time, wave, level, rising):
    if rising:
        index = np.where((wave[:-1] < level) & (wave[1:] >= level))[0]
    else:
        index = np.where((wave[:-1] >= level) & (wave[1:] < level))[0]
    # linear interpolation between the two points either side
    w0, w1 = wave[index], wave[index + 1]
    return time[index] + (level - w0) / (w1 - w0) * (time[index + 1] - time[index])


# One comparison per SAE pulse: the input differential where SAE rises through
# half the supply, and DOUT read READ_AT of the way from the fall to the next
# rise (or to the end of the log after the last pulse).
def comparisons(data, vdd):
    if not (isinstance(vdd, float) and math.isfinite(vdd) and vdd > 0):
        raise OffsetError(f"supply {vdd!r} is not a positive number")
    time, v_in, v_inb, sae, dout = data.T
    half = vdd / 2
    rises = crossings(time, sae, half, True)
    falls = crossings(time, sae, half, False)
    if sae[0] >= half:
        raise OffsetError("SAE is high at the start of the log")
    if len(rises) != len(falls):
        raise OffsetError(f"SAE rises {len(rises)} times and falls {len(falls)} times")
    if len(rises) < MIN_COMPARISONS:
        raise OffsetError(f"{len(rises)} comparisons, fewer than {MIN_COMPARISONS}")
    if np.any(falls <= rises) or np.any(rises[1:] <= falls[:-1]):
        raise OffsetError("SAE pulses overlap")
    ends = np.append(rises[1:], time[-1])
    low_phase = np.median(rises[1:] - falls[:-1])
    if ends[-1] - falls[-1] < READ_AT * low_phase:
        raise OffsetError("the log ends before the last comparison is held")
    reads = falls + READ_AT * np.minimum(ends - falls, low_phase)
    diff = np.interp(rises, time, v_in - v_inb)
    out = np.interp(reads, time, dout)
    decisions = []
    for number, (value, level) in enumerate(zip(diff, out), start=1):
        if level < LOW_LEVEL * vdd:
            decisions.append(0)
        elif level > HIGH_LEVEL * vdd:
            decisions.append(1)
        else:
            raise OffsetError(
                f"comparison {number} at {value * 1e3:.3f} mV is undecided: DOUT {level:.3f} V")
    return diff, np.array(decisions)


# The offset is the differential where the decision flips from 0 to 1: the
# middle of the last 0 and the first 1, which for one clean flip is half way
# between two neighbouring comparisons. The staircase may be finer near zero.
def flip_point(diff, decisions):
    if len(diff) != len(decisions) or len(diff) < MIN_COMPARISONS:
        raise OffsetError("too few comparisons")
    if np.any(np.diff(diff) <= 0):
        raise OffsetError("the staircase does not rise at every comparison")
    ones = np.where(decisions == 1)[0]
    zeros = np.where(decisions == 0)[0]
    if len(ones) == 0 or len(zeros) == 0:
        raise OffsetError(
            f"the decision never flips between {diff[0] * 1e3:.1f} and {diff[-1] * 1e3:.1f} mV")
    if decisions[0] != 0 or decisions[-1] != 1:
        raise OffsetError("the staircase does not start at 0 and end at 1")
    first_one, last_zero = ones[0], zeros[-1]
    mixed = max(0, last_zero - first_one + 1)
    if mixed > MAX_MIXED:
        raise OffsetError(
            f"{mixed} comparisons between the first 1 and the last 0, more than {MAX_MIXED}")
    # the step below the first 1 is the resolution of this flip
    step = diff[first_one] - diff[first_one - 1]
    return (diff[first_one] + diff[last_zero]) / 2, mixed, step


def main(argv):
    if len(argv) != 2:
        print("usage: offset_flip.py STAIRCASE", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = signoff_supply()
        data = read_log(os.path.join(folder, argv[1]))
        diff, decisions = comparisons(data, vdd)
        offset, mixed, step = flip_point(diff, decisions)
    except (OffsetError, TableError) as error:
        print(f"offset_flip: {error}", file=sys.stderr)
        return 1
    print(f"offset_mv = {offset * 1e3:.3f}")
    print(f"offset_step_mv = {step * 1e3:.3f}")
    print(f"offset_mixed = {mixed}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
