import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq
from scipy.stats import norm

SCAN_POINTS = 4001


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    """Square-law device: I = beta (Vgs - Vth)^2 (1 + lam Vds) in saturation,
    beta (2 (Vgs - Vth) Vds - Vds^2) in the linear region. Vth is a magnitude
    for both kinds."""

    beta: float
    vth: float
    lam: float


@dataclass(frozen=True)
class Inverter:
    nmos: Device
    pmos: Device


@dataclass(frozen=True)
class Point:
    vin: float
    vout: float


@dataclass(frozen=True)
class Psnm:
    nm: float          # eye of value 1, the output of inverter 1 high
    nm_prime: float    # eye of value 0
    ratio: float
    noise: float
    preferred: object  # 1, 0, or None for a cell with no preference
    points: dict


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise ModelError(f"{name} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ModelError(f"{name} is not finite: {value!r}")
    return value


def check_device(device, vdd, name):
    if not isinstance(device, Device):
        raise ModelError(f"{name} is not a Device: {device!r}")
    beta = _number(device.beta, f"{name} beta")
    vth = _number(device.vth, f"{name} vth")
    lam = _number(device.lam, f"{name} lambda")
    if beta <= 0:
        raise ModelError(f"{name} beta must be positive, got {beta:g}")
    if vth <= 0:
        raise ModelError(f"{name} threshold must be positive, got {vth:g} V")
    if vth >= vdd:
        raise ModelError(f"{name} threshold {vth:g} V is not below the supply {vdd:g} V")
    if lam < 0:
        raise ModelError(f"{name} lambda must not be negative, got {lam:g} 1/V")


def check_inverter(inverter, vdd, name):
    if not isinstance(inverter, Inverter):
        raise ModelError(f"{name} is not an Inverter: {inverter!r}")
    check_device(inverter.nmos, vdd, f"{name} nmos")
    check_device(inverter.pmos, vdd, f"{name} pmos")
    if inverter.nmos.vth + inverter.pmos.vth >= vdd:
        raise ModelError(
            f"{name}: thresholds {inverter.nmos.vth:g} V and {inverter.pmos.vth:g} V "
            f"leave no region where both devices conduct at {vdd:g} V")


# POINT A: INPUT LOW, NMOS SATURATED, PMOS LINEAR

def _low_output(inverter, vdd, vin):
    """Output on the NMOS-saturated branch, or None where that branch has no solution."""
    n, p = inverter.nmos, inverter.pmos
    a = vin - n.vth
    c = vdd - vin - p.vth
    if a <= 0 or c <= 0:
        return None
    # quadratic in the PMOS source-drain voltage s
    b1 = 2 * p.beta * c + n.beta * a * a * n.lam
    c0 = n.beta * a * a * (1 + n.lam * vdd)
    disc = b1 * b1 - 4 * p.beta * c0
    if disc < 0:
        return None
    s = (b1 - math.sqrt(disc)) / (2 * p.beta)
    if s < 0 or s > c:
        return None
    return vdd - s


def _slope_excess_a(inverter, vdd, vin):
    n, p = inverter.nmos, inverter.pmos
    vout = _low_output(inverter, vdd, vin)
    if vout is None:
        return None
    a = vin - n.vth
    c = vdd - vin - p.vth
    s = vdd - vout
    f_in = 2 * n.beta * a * (1 + n.lam * vout) + 2 * p.beta * s
    f_out = n.beta * n.lam * a * a + 2 * p.beta * c - 2 * p.beta * s
    # dVout/dVin = -f_in / f_out, so -1 is where f_in equals f_out
    return f_in - f_out


# POINT C: INPUT HIGH, NMOS LINEAR, PMOS SATURATED

def _high_output(inverter, vdd, vin):
    n, p = inverter.nmos, inverter.pmos
    a = vin - n.vth
    c = vdd - vin - p.vth
    if a <= 0 or c <= 0:
        return None
    b1 = 2 * n.beta * a + p.beta * c * c * p.lam
    c0 = p.beta * c * c * (1 + p.lam * vdd)
    disc = b1 * b1 - 4 * n.beta * c0
    if disc < 0:
        return None
    vout = (b1 - math.sqrt(disc)) / (2 * n.beta)
    if vout < 0 or vout > a:
        return None
    return vout


def _slope_excess_c(inverter, vdd, vin):
    n, p = inverter.nmos, inverter.pmos
    vout = _high_output(inverter, vdd, vin)
    if vout is None:
        return None
    a = vin - n.vth
    c = vdd - vin - p.vth
    f_in = 2 * n.beta * vout + 2 * p.beta * c * (1 + p.lam * (vdd - vout))
    f_out = 2 * n.beta * (a - vout) + p.beta * p.lam * c * c
    return f_in - f_out


def _solve(excess, output, inverter, vdd, name):
    low = inverter.nmos.vth
    high = vdd - inverter.pmos.vth
    grid = np.linspace(low, high, SCAN_POINTS)[1:-1]
    values = [excess(inverter, vdd, x) for x in grid]
    for i in range(len(grid) - 1):
        left, right = values[i], values[i + 1]
        if left is None or right is None:
            continue
        if left == 0:
            return Point(float(grid[i]), output(inverter, vdd, grid[i]))
        if left * right < 0:
            x, info = brentq(lambda v: excess(inverter, vdd, v), grid[i], grid[i + 1],
                             xtol=1e-12, full_output=True)
            if not info.converged:
                break
            return Point(x, output(inverter, vdd, x))
    raise ModelError(f"critical point {name}: no slope -1 point on its branch")


def point_a(inverter, vdd):
    return _solve(_slope_excess_a, _low_output, inverter, vdd, "A")


def point_c(inverter, vdd):
    return _solve(_slope_excess_c, _high_output, inverter, vdd, "C")


# PUF STATIC NOISE MARGIN

def margins(a1, c1, a2, c2):
    """NM and NM' from the critical points of inverter 1 (A, C) and inverter 2
    (its A is point D and its C is point B of the butterfly)."""
    nm = min(a1.vout - c2.vin, a1.vin - c2.vout)
    nm_prime = min(a2.vout - c1.vin, a2.vin - c1.vout)
    return nm, nm_prime


def judge(nm, nm_prime, points):
    nm = _number(nm, "NM")
    nm_prime = _number(nm_prime, "NM'")
    if nm <= 0 or nm_prime <= 0:
        raise ModelError(f"an eye is closed: NM {nm:g} V, NM' {nm_prime:g} V")
    ratio = nm / nm_prime
    preferred = 1 if ratio > 1 else 0 if ratio < 1 else None
    return Psnm(nm, nm_prime, ratio, min(nm, nm_prime), preferred, points)


def psnm(inverter1, inverter2, vdd):
    """Inverter 1 drives Q from QB, inverter 2 drives QB from Q. Value 1 is Q high."""
    vdd = _number(vdd, "supply")
    if vdd <= 0:
        raise ModelError(f"supply must be positive, got {vdd:g} V")
    check_inverter(inverter1, vdd, "inverter 1")
    check_inverter(inverter2, vdd, "inverter 2")
    a1, c1 = point_a(inverter1, vdd), point_c(inverter1, vdd)
    a2, c2 = point_a(inverter2, vdd), point_c(inverter2, vdd)
    nm, nm_prime = margins(a1, c1, a2, c2)
    return judge(nm, nm_prime, {"A": a1, "C": c1, "D": a2, "B": c2})


# VTH WINDOW OF SECTION IV.D

def vth_window(fraction, sigma):
    """Half-width a of the band around the mean Vth that holds the given fraction
    of a normal population (equation 4), in the unit of sigma."""
    fraction = _number(fraction, "fraction")
    sigma = _number(sigma, "sigma")
    if not 0 < fraction < 1:
        raise ModelError(f"fraction must lie between 0 and 1, got {fraction:g}")
    if sigma <= 0:
        raise ModelError(f"sigma must be positive, got {sigma:g}")
    return sigma * norm.ppf(0.5 + fraction / 2)
