import numpy as np
from scipy.optimize import least_squares

from psnm import Device, ModelError

ONSET_DRAIN_V = 0.1       # drain voltage of the constant-current threshold
ONSET_CURRENT_A = 1e-7    # per square, constant-current threshold
FIT_OVERDRIVE_V = 0.1     # fit only above the onset by this much
# Gate drive up to 0.65 VDD holds both devices' biases at the four critical
# points (the pull-up reaches 0.62 VDD at point A). Above it the square law
# misses velocity saturation: a fit up to VDD put V_IH 31 mV below ngspice.
FIT_TOP = 0.65


def square_law(params, vgs, vds):
    """SPICE level 1. Lambda multiplies both regions, so the current is continuous
    and the fit has no false minima. The equations of Section III keep it on the
    saturated device only, which drops 1 % (point A) to 4 % (point C) of the
    linear device's current at tt."""
    beta, vth, lam = params
    over = np.maximum(vgs - vth, 0.0)
    linear = beta * (2 * over * vds - vds * vds)
    saturated = beta * over * over
    return np.where(vds < over, linear, saturated) * (1 + lam * vds)


def onset(vgs, vds, current, squares):
    """Gate voltage where the current at the onset drain voltage reaches the
    constant-current criterion, by linear interpolation."""
    pick = np.isclose(vds, ONSET_DRAIN_V)
    if not pick.any():
        raise ModelError(f"the sweep has no drain voltage of {ONSET_DRAIN_V} V")
    gate, drain_current = vgs[pick], current[pick]
    order = np.argsort(gate)
    gate, drain_current = gate[order], drain_current[order]
    target = ONSET_CURRENT_A * squares
    above = np.nonzero(drain_current >= target)[0]
    if len(above) == 0 or above[0] == 0:
        raise ModelError("the sweep never crosses the threshold current, or starts above it")
    i = above[0]
    return float(np.interp(target, drain_current[i - 1:i + 1], gate[i - 1:i + 1]))


def fit_device(vgs, vds, current, width, length, vdd):
    """beta, Vth and lambda of the square law, least squares on relative error
    over the sweep points between the onset and FIT_TOP of the supply. Returns
    the device and the rms relative error."""
    vgs, vds, current = (np.asarray(x, dtype=float) for x in (vgs, vds, current))
    if not (vgs.shape == vds.shape == current.shape) or vgs.ndim != 1 or len(vgs) < 10:
        raise ModelError("sweep vectors are missing or of unequal length")
    if not (np.all(np.isfinite(vgs)) and np.all(np.isfinite(vds)) and np.all(np.isfinite(current))):
        raise ModelError("sweep holds non-finite values")
    squares = width / length
    threshold = onset(vgs, vds, current, squares)
    pick = (vgs >= threshold + FIT_OVERDRIVE_V) & (vgs <= FIT_TOP * vdd + 1e-9) & (vds > 0)
    if pick.sum() < 10:
        raise ModelError("too few sweep points above the onset to fit")
    g, d, i = vgs[pick], vds[pick], current[pick]
    if np.any(i <= 0):
        raise ModelError("sweep current is not positive above the onset")

    def residual(params):
        return square_law(params, g, d) / i - 1

    top = np.argmax(i)
    start = [i[top] / max(g[top] - threshold, 0.1) ** 2, threshold, 0.1]
    solution = least_squares(residual, start, bounds=([0, 0, 0], [np.inf, g.max(), 10]),
                             x_scale=[start[0], 0.1, 0.1], xtol=1e-12, ftol=1e-12, gtol=1e-12)
    if not solution.success:
        raise ModelError(f"fit did not converge: {solution.message}")
    beta, vth, lam = solution.x
    rms = float(np.sqrt(np.mean(solution.fun ** 2)))
    return Device(float(beta), float(vth), float(lam)), rms
