import math
import os

import numpy as np


class TableError(Exception):
    pass


# A table that ngspice's wrdata writes with wr_singlescale and wr_vecnames: one
# header line of names, then rows of numbers. Anything else stops the caller.
def read_table(path, header, what):
    if not os.path.isfile(path):
        raise TableError(f"no {what} file at {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise TableError(f"{path} is empty")
    if lines[0] != header:
        raise TableError(f"{path}: header {' '.join(lines[0])!r} is not {' '.join(header)!r}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise TableError(f"{path} line {number}: {len(fields)} fields, not {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise TableError(f"{path} line {number}: not a number: {' '.join(fields)}")
        if not all(math.isfinite(value) for value in values):
            raise TableError(f"{path} line {number}: not finite: {' '.join(fields)}")
        rows.append(values)
    return np.array(rows).reshape(len(rows), len(header))


# The supply that signoff sets for the run, in volts.
def signoff_supply():
    supply = os.environ.get("SIGNOFF_VDD")
    if supply is None:
        raise TableError("SIGNOFF_VDD is not set")
    try:
        vdd = float(supply)
    except ValueError:
        raise TableError(f"SIGNOFF_VDD is not a number: {supply!r}")
    if not (math.isfinite(vdd) and vdd > 0):
        raise TableError(f"SIGNOFF_VDD is not a positive number: {supply!r}")
    return vdd
