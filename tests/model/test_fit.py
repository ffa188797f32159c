import numpy as np
import pytest

from fit import FIT_TOP, fit_device, onset, square_law
from psnm import ModelError

VDD = 1.8
TRUE = (2.0e-4, 0.6, 0.3)


def synthetic_sweep(params=TRUE):
    gate, drain = np.meshgrid(np.arange(0, VDD + 1e-9, 0.01), np.arange(0, VDD + 1e-9, 0.05))
    gate, drain = gate.ravel(), drain.ravel()
    return gate, drain, square_law(params, gate, drain)


def test_square_law_is_recovered():
    gate, drain, current = synthetic_sweep()
    device, rms = fit_device(gate, drain, current, 0.64, 0.15, VDD)
    assert device.beta == pytest.approx(TRUE[0], rel=1e-4)
    assert device.vth == pytest.approx(TRUE[1], abs=1e-4)
    assert device.lam == pytest.approx(TRUE[2], abs=1e-4)
    assert rms < 1e-4


def test_fit_window_ends_at_its_fraction_of_the_supply():
    # data above the window is spoilt and must not move the fit
    gate, drain, current = synthetic_sweep()
    current = np.where(gate > FIT_TOP * VDD + 0.005, current * 0.5, current)
    device, _ = fit_device(gate, drain, current, 0.64, 0.15, VDD)
    assert device.beta == pytest.approx(TRUE[0], rel=1e-4)


def test_onset_by_interpolation():
    gate = np.array([0.5, 0.6, 0.7])
    drain = np.full(3, 0.1)
    current = np.array([0.0, 1e-7, 3e-7]) * 2
    # the criterion of 1e-7 A per square is 2e-7 A for two squares
    assert onset(gate, drain, current, 2.0) == pytest.approx(0.6)


def test_sweep_without_onset_drain_fails():
    gate, drain, current = synthetic_sweep()
    with pytest.raises(ModelError, match="no drain voltage"):
        fit_device(gate, drain + 0.01, current, 0.64, 0.15, VDD)


def test_current_that_never_turns_on_fails():
    gate, drain, current = synthetic_sweep()
    with pytest.raises(ModelError, match="threshold current"):
        fit_device(gate, drain, current * 1e-9, 0.64, 0.15, VDD)


def test_non_finite_sweep_fails():
    gate, drain, current = synthetic_sweep()
    current[50] = np.inf
    with pytest.raises(ModelError, match="non-finite"):
        fit_device(gate, drain, current, 0.64, 0.15, VDD)


def test_unequal_sweep_vectors_fail():
    gate, drain, current = synthetic_sweep()
    with pytest.raises(ModelError, match="unequal length"):
        fit_device(gate, drain, current[:-3], 0.64, 0.15, VDD)
