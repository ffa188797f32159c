import math
from dataclasses import replace

import pytest
from scipy.integrate import quad

import psnm
from psnm import Device, Inverter, ModelError, Point

VDD = 1.8
# near the fitted bitcell devices at tt, 27 C (device table)
NMOS = Device(2.13e-4, 0.652, 0.58)
PMOS = Device(4.03e-5, 0.643, 0.50)
CELL = Inverter(NMOS, PMOS)


def with_nmos_vth(inverter, vth):
    return replace(inverter, nmos=replace(inverter.nmos, vth=vth))


# HAND CALCULATION

def test_symmetric_square_law_inverter_matches_closed_form():
    # beta_n = beta_p, Vtn = |Vtp| = Vt, no lambda: V_IL = (3 VDD + 2 Vt) / 8,
    # V_IH = (5 VDD - 2 Vt) / 8, V_OH = (7 VDD + 2 Vt) / 8, V_OL = (VDD - 2 Vt) / 8
    device = Device(1e-4, 0.5, 0.0)
    result = psnm.psnm(Inverter(device, device), Inverter(device, device), VDD)
    a, c = result.points["A"], result.points["C"]
    assert a.vin == pytest.approx(0.8, abs=1e-9)
    assert a.vout == pytest.approx(1.7, abs=1e-9)
    assert c.vin == pytest.approx(1.0, abs=1e-9)
    assert c.vout == pytest.approx(0.1, abs=1e-9)
    assert result.noise == pytest.approx(0.7, abs=1e-9)


# PREFERRED VALUE

def test_symmetric_cell_has_ratio_exactly_one():
    result = psnm.psnm(CELL, CELL, VDD)
    assert result.ratio == 1.0
    assert result.preferred is None


def test_higher_nmos_threshold_in_inverter_1_prefers_one():
    # Section IV.B.3: a higher NMOS Vth gives a ratio above 1, preferred value 1
    result = psnm.psnm(with_nmos_vth(CELL, NMOS.vth * 1.1), CELL, VDD)
    assert result.ratio > 1
    assert result.preferred == 1


def test_lower_nmos_threshold_in_inverter_1_prefers_zero():
    result = psnm.psnm(with_nmos_vth(CELL, NMOS.vth * 0.9), CELL, VDD)
    assert result.ratio < 1
    assert result.preferred == 0


def test_higher_pmos_threshold_in_inverter_1_prefers_zero():
    weak = replace(CELL, pmos=replace(PMOS, vth=PMOS.vth * 1.1))
    assert psnm.psnm(weak, CELL, VDD).preferred == 0


def test_unequal_eyes_in_both_orders():
    weak = with_nmos_vth(CELL, NMOS.vth * 1.05)
    forward = psnm.psnm(weak, CELL, VDD)
    backward = psnm.psnm(CELL, weak, VDD)
    assert forward.nm > forward.nm_prime
    assert backward.nm < backward.nm_prime
    assert forward.ratio == pytest.approx(1 / backward.ratio, rel=1e-12)
    assert forward.noise == pytest.approx(backward.noise, rel=1e-12)
    assert (forward.preferred, backward.preferred) == (1, 0)


@pytest.mark.parametrize("first, second", [(0.3, 0.5), (0.5, 0.3)])
def test_margins_take_the_smaller_side_in_both_orders(first, second):
    # NM = min(V_OH - V'_IH, V_IL - V'_OL), with V'_IH = 1.0 and V'_OL = 0.1
    a1 = Point(0.1 + second, 1.0 + first)
    c2 = Point(1.0, 0.1)
    nm, nm_prime = psnm.margins(a1, Point(1.0, 0.1), Point(0.8, 1.7), c2)
    assert nm == pytest.approx(min(first, second))
    assert nm_prime == pytest.approx(min(1.7 - 1.0, 0.8 - 0.1))


def test_closed_eye_fails():
    with pytest.raises(ModelError, match="eye is closed"):
        psnm.judge(0.0, 0.3, {})


# BOUNDS

def test_beta_just_below_zero_fails():
    with pytest.raises(ModelError, match="beta must be positive"):
        psnm.psnm(replace(CELL, nmos=replace(NMOS, beta=-1e-12)), CELL, VDD)


def test_beta_zero_fails():
    with pytest.raises(ModelError, match="beta must be positive"):
        psnm.psnm(CELL, replace(CELL, pmos=replace(PMOS, beta=0.0)), VDD)


def test_threshold_just_above_supply_fails():
    with pytest.raises(ModelError, match="not below the supply"):
        psnm.psnm(with_nmos_vth(CELL, VDD + 1e-6), CELL, VDD)


def test_threshold_at_zero_fails():
    with pytest.raises(ModelError, match="threshold must be positive"):
        psnm.psnm(with_nmos_vth(CELL, 0.0), CELL, VDD)


def test_thresholds_just_past_the_supply_fail():
    cell = with_nmos_vth(CELL, VDD - PMOS.vth + 1e-6)
    with pytest.raises(ModelError, match="no region where both devices conduct"):
        psnm.psnm(cell, CELL, VDD)


def test_thresholds_just_inside_the_supply_solve():
    cell = with_nmos_vth(CELL, VDD - PMOS.vth - 0.05)
    assert psnm.psnm(cell, cell, VDD).ratio == 1.0


def test_lambda_just_below_zero_fails():
    with pytest.raises(ModelError, match="lambda must not be negative"):
        psnm.psnm(replace(CELL, pmos=replace(PMOS, lam=-1e-9)), CELL, VDD)


def test_lambda_zero_solves():
    cell = Inverter(replace(NMOS, lam=0.0), replace(PMOS, lam=0.0))
    assert psnm.psnm(cell, cell, VDD).noise > 0


@pytest.mark.parametrize("vdd", [0.0, -1.8])
def test_supply_not_positive_fails(vdd):
    with pytest.raises(ModelError, match="supply must be positive"):
        psnm.psnm(CELL, CELL, vdd)


# GARBLED AND MISSING INPUT

@pytest.mark.parametrize("value", [float("nan"), float("inf"), "0.5", None, True])
def test_garbled_threshold_fails(value):
    with pytest.raises(ModelError):
        psnm.psnm(with_nmos_vth(CELL, value), CELL, VDD)


@pytest.mark.parametrize("value", [float("nan"), "1.8", None])
def test_garbled_supply_fails(value):
    with pytest.raises(ModelError):
        psnm.psnm(CELL, CELL, value)


def test_missing_inverter_fails():
    with pytest.raises(ModelError, match="not an Inverter"):
        psnm.psnm(None, CELL, VDD)


def test_missing_device_fails():
    with pytest.raises(ModelError, match="not a Device"):
        psnm.psnm(Inverter(NMOS, None), CELL, VDD)


def test_device_without_lambda_cannot_be_made():
    with pytest.raises(TypeError):
        Device(1e-4, 0.5)


# SOLVER

def test_branch_without_slope_minus_one_fails():
    # a pull-down 1600 times stronger than the pull-up, both with a large lambda
    cell = Inverter(Device(2.05e-3, 0.427, 2.75), Device(1.29e-6, 0.703, 2.69))
    with pytest.raises(ModelError, match="critical point A: no slope -1 point"):
        psnm.psnm(cell, cell, VDD)


def test_point_a_lies_on_its_branch():
    a = psnm.point_a(CELL, VDD)
    assert NMOS.vth < a.vin < VDD - PMOS.vth
    assert a.vout > a.vin - NMOS.vth                     # pull-down saturated
    assert VDD - a.vout < VDD - a.vin - PMOS.vth         # pull-up linear


def test_point_c_lies_on_its_branch():
    c = psnm.point_c(CELL, VDD)
    assert c.vout < c.vin - NMOS.vth                     # pull-down linear
    assert VDD - c.vout >= VDD - c.vin - PMOS.vth        # pull-up saturated


# VTH WINDOW OF SECTION IV.D

def test_paper_window_is_one_point_six_percent():
    a = psnm.vth_window(0.25, 0.05)
    assert round(100 * a, 1) == 1.6


def test_window_holds_a_quarter_of_cells_by_integration():
    a = psnm.vth_window(0.25, 0.05)
    density = lambda x: math.exp(-(x - 1) ** 2 / (2 * 0.05 ** 2)) / (0.05 * math.sqrt(2 * math.pi))
    share, _ = quad(density, 1 - a, 1 + a)
    assert share == pytest.approx(0.25, abs=1e-9)


def test_window_is_not_half_or_double():
    a = psnm.vth_window(0.25, 0.05)
    assert 0.0155 < a < 0.0165


@pytest.mark.parametrize("fraction", [0.0, 1.0, -1e-9, 1 + 1e-9])
def test_window_fraction_just_out_of_range_fails(fraction):
    with pytest.raises(ModelError, match="fraction"):
        psnm.vth_window(fraction, 0.05)


@pytest.mark.parametrize("sigma", [0.0, -1e-9, "0.05", float("nan")])
def test_window_sigma_bad_fails(sigma):
    with pytest.raises(ModelError):
        psnm.vth_window(0.25, sigma)
