import numpy as np

from psnm import ModelError, Point, judge, margins, point_a, point_c


def critical_points(vin, vout):
    """Points A (V_IL, V_OH) and C (V_IH, V_OL) of a simulated inverter transfer
    curve, where its slope passes -1, by linear interpolation between samples."""
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if vin.ndim != 1 or vin.shape != vout.shape or len(vin) < 5:
        raise ModelError("transfer curve is missing or its vectors differ in length")
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(vout))):
        raise ModelError("transfer curve holds non-finite values")
    if np.any(np.diff(vin) <= 0):
        raise ModelError("transfer curve input does not rise monotonically")
    if not vout[0] > vout[-1]:
        raise ModelError("transfer curve does not invert")

    # slope between samples, placed at the midpoints
    middle = (vin[1:] + vin[:-1]) / 2
    slope = np.diff(vout) / np.diff(vin)
    excess = slope + 1
    crossings = np.nonzero(np.sign(excess[1:]) != np.sign(excess[:-1]))[0]
    if len(crossings) != 2:
        raise ModelError(f"transfer curve passes slope -1 {len(crossings)} times, expected 2")
    points = []
    for i in crossings:
        fraction = excess[i] / (excess[i] - excess[i + 1])
        x = middle[i] + fraction * (middle[i + 1] - middle[i])
        points.append(Point(float(x), float(np.interp(x, vin, vout))))
    low, high = points
    if not excess[crossings[0]] > 0:
        raise ModelError("transfer curve is steeper than -1 at its low end")
    return low, high


def simulated_psnm(vin, inverter1, inverter2):
    """PSNM of the butterfly made of two simulated transfer curves on one input sweep."""
    a1, c1 = critical_points(vin, inverter1)
    a2, c2 = critical_points(vin, inverter2)
    nm, nm_prime = margins(a1, c1, a2, c2)
    return judge(nm, nm_prime, {"A": a1, "C": c1, "D": a2, "B": c2})


def point_differences(inverter, vdd, vin, vout):
    """The model's critical points of one inverter beside the slope -1 points of
    its simulated transfer curve, as {name: (model, simulated)}."""
    low, high = critical_points(vin, vout)
    a, c = point_a(inverter, vdd), point_c(inverter, vdd)
    return {"V_IL": (a.vin, low.vin), "V_OH": (a.vout, low.vout),
            "V_IH": (c.vin, high.vin), "V_OL": (c.vout, high.vout)}
