import math
import os
import sys

import numpy as np

from post_input import TableError, read_table, signoff_supply

HEADER = ["sweep", "v(qb_a)", "v(q_b)"]
MIN_POINTS = 100
SQRT2 = math.sqrt(2.0)


class SnmError(Exception):
    pass


def read_butterfly(path, vdd):
    try:
        data = read_table(path, HEADER, "butterfly")
    except TableError as error:
        raise SnmError(str(error))
    if len(data) < MIN_POINTS:
        raise SnmError(f"{path}: {len(data)} points, fewer than {MIN_POINTS}")
    sweep, qb_a, q_b = data[:, 0], data[:, 1], data[:, 2]
    check_curves(sweep, qb_a, q_b, vdd)
    return sweep, qb_a, q_b


def check_curves(sweep, qb_a, q_b, vdd):
    if not (isinstance(vdd, float) and math.isfinite(vdd) and vdd > 0):
        raise SnmError(f"supply {vdd!r} is not a positive number")
    if np.any(np.diff(sweep) <= 0):
        raise SnmError("the sweep does not rise at every point")
    if abs(sweep[0]) > 1e-6 or abs(sweep[-1] - vdd) > 1e-6:
        raise SnmError(f"the sweep runs {sweep[0]:g} to {sweep[-1]:g} V, not 0 to {vdd:g} V")
    for name, curve in (("QB of XA", qb_a), ("Q of XB", q_b)):
        if np.any(curve < -0.1 * vdd) or np.any(curve > 1.1 * vdd):
            raise SnmError(f"{name} leaves -10 % to 110 % of the supply")


def rotate(x, y):
    return (x - y) / SQRT2, (x + y) / SQRT2


# Curve A is QB of XA against its forced Q, curve B is Q of XB against its
# forced QB, both in the (Q, QB) plane. In the Q-low eye the largest square has
# its lower-left corner on B and its upper-right corner on A, so its diagonal has
# slope +1. On axes turned by 45 degrees that diagonal is the gap vA(u) - vB(u)
# and the side is the gap over sqrt 2. The Q-high eye is the same with A and B
# swapped. A closed eye reads zero, where the curves meet at the end of the
# sweep.
def eyes(sweep, qb_a, q_b):
    u_a, v_a = rotate(sweep, qb_a)
    u_b, v_b = rotate(q_b, sweep)
    u_b, v_b = u_b[::-1], v_b[::-1]
    # Each curve must be single-valued along u: its slope stays under +1.
    for name, u in (("curve A", u_a), ("curve B", u_b)):
        if np.any(np.diff(u) <= 0):
            raise SnmError(f"{name} turns back along the rotated axis; the transfer curve rises")
    low, high = max(u_a[0], u_b[0]), min(u_a[-1], u_b[-1])
    if low >= high:
        raise SnmError("the two curves do not overlap along the rotated axis")
    u = np.concatenate([u_a, u_b, [low, high]])
    u = np.unique(u[(u >= low) & (u <= high)])
    gap = np.interp(u, u_a, v_a) - np.interp(u, u_b, v_b)
    return float(np.max(gap)) / SQRT2, float(np.max(-gap)) / SQRT2


def _inside(x, y, f_a, f_b, q_low):
    # Q low: under curve A and right of curve B. Q high: the other side of both.
    if q_low:
        return (y <= f_a(x)) & (x >= f_b(y))
    return (y >= f_a(x)) & (x <= f_b(y))


def _square_fits(p, q, s, f_a, f_b, q_low, edge_points):
    t = np.linspace(0.0, 1.0, edge_points)
    fits = np.ones(np.shape(p), dtype=bool)
    for k in t:
        for x, y in ((p + k * s, q), (p + k * s, q + s), (p, q + k * s), (p + s, q + k * s)):
            fits &= _inside(x, y, f_a, f_b, q_low)
    return fits


def _grow(p, q, f_a, f_b, q_low, vdd, edge_points):
    lo = np.zeros(np.shape(p))
    hi = np.full(np.shape(p), vdd)
    start = _inside(p, q, f_a, f_b, q_low)
    for _ in range(40):
        mid = (lo + hi) / 2
        fits = _square_fits(p, q, mid, f_a, f_b, q_low, edge_points)
        lo = np.where(fits, mid, lo)
        hi = np.where(fits, hi, mid)
    return np.where(start, lo, 0.0)


def brute_force_eyes(sweep, qb_a, q_b, grid=201, edge_points=9, candidates=10):
    # Second method: lower-left corners on a grid, each square grown by
    # bisection while its corners and edge points lie inside the eye.
    vdd = float(sweep[-1])

    def f_a(x):
        return np.interp(x, sweep, qb_a)

    def f_b(y):
        return np.interp(y, sweep, q_b)

    sides = []
    axis = np.linspace(0.0, vdd, grid)
    p, q = np.meshgrid(axis, axis)
    p, q = p.ravel(), q.ravel()
    for q_low in (True, False):
        side = _grow(p, q, f_a, f_b, q_low, vdd, edge_points)
        best = float(np.max(side))
        # Finer grids around the best coarse corners; a steep curve can hide
        # the true corner between coarse points.
        for index in np.argsort(side)[-candidates:]:
            centre_p, centre_q, step = p[index], q[index], axis[1] - axis[0]
            for _ in range(3):
                fine_p, fine_q = np.meshgrid(np.linspace(centre_p - step, centre_p + step, 21),
                                             np.linspace(centre_q - step, centre_q + step, 21))
                fine_p, fine_q = fine_p.ravel(), fine_q.ravel()
                fine = _grow(fine_p, fine_q, f_a, f_b, q_low, vdd, edge_points)
                centre_p, centre_q = fine_p[np.argmax(fine)], fine_q[np.argmax(fine)]
                best = max(best, float(np.max(fine)))
                step /= 10
        sides.append(best)
    return sides[0], sides[1]


def main(argv):
    if len(argv) != 2:
        print("usage: snm_square.py BUTTERFLY_FILE", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = signoff_supply()
        q_low, q_high = eyes(*read_butterfly(os.path.join(folder, argv[1]), vdd))
    except (SnmError, TableError) as error:
        print(f"snm_square: {error}", file=sys.stderr)
        return 1
    print(f"snm_q_low_mv = {q_low * 1e3:.3f}")
    print(f"snm_q_high_mv = {q_high * 1e3:.3f}")
    print(f"read_snm_mv = {min(q_low, q_high) * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
