import math

import numpy as np
import pytest

from psnm import ModelError
from transfer import critical_points, simulated_psnm

VDD = 1.8
GAIN = 8.0  # 1/V


def logistic_curve(middle=0.9, step=1e-4):
    vin = np.arange(0, VDD + step / 2, step)
    return vin, VDD / 2 * (1 - np.tanh(GAIN * (vin - middle)))


def test_critical_points_of_a_known_curve():
    # slope -(VDD/2) k sech^2(k (x - m)) is -1 where cosh(k (x - m)) = sqrt(VDD k / 2)
    vin, vout = logistic_curve()
    offset = math.acosh(math.sqrt(VDD * GAIN / 2)) / GAIN
    low, high = critical_points(vin, vout)
    assert low.vin == pytest.approx(0.9 - offset, abs=1e-4)
    assert high.vin == pytest.approx(0.9 + offset, abs=1e-4)
    assert low.vout == pytest.approx(VDD / 2 * (1 + math.tanh(GAIN * offset)), abs=1e-4)
    assert high.vout == pytest.approx(VDD / 2 * (1 - math.tanh(GAIN * offset)), abs=1e-4)


def test_symmetric_butterfly_has_ratio_one():
    vin, vout = logistic_curve()
    assert simulated_psnm(vin, vout, vout).ratio == 1.0


def test_shifted_curve_in_both_orders():
    vin, nominal = logistic_curve()
    _, late = logistic_curve(middle=0.95)
    forward = simulated_psnm(vin, late, nominal)
    backward = simulated_psnm(vin, nominal, late)
    assert forward.preferred == 1 and backward.preferred == 0
    assert forward.ratio == pytest.approx(1 / backward.ratio, rel=1e-9)


def test_curve_never_steeper_than_minus_one_fails():
    vin = np.linspace(0, VDD, 200)
    with pytest.raises(ModelError, match="0 times"):
        critical_points(vin, VDD - 0.5 * vin)


def test_non_inverting_curve_fails():
    vin, vout = logistic_curve()
    with pytest.raises(ModelError, match="does not invert"):
        critical_points(vin, vout[::-1])


def test_non_finite_curve_fails():
    vin, vout = logistic_curve()
    vout[100] = np.nan
    with pytest.raises(ModelError, match="non-finite"):
        critical_points(vin, vout)


def test_unequal_lengths_fail():
    vin, vout = logistic_curve()
    with pytest.raises(ModelError, match="differ in length"):
        critical_points(vin, vout[:-1])


def test_empty_curve_fails():
    with pytest.raises(ModelError):
        critical_points([], [])


def test_input_not_rising_fails():
    vin, vout = logistic_curve()
    vin[10], vin[11] = vin[11], vin[10]
    with pytest.raises(ModelError, match="monotonically"):
        critical_points(vin, vout)
