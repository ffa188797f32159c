from dataclasses import replace

import pytest

import device_table
import psnm
from psnm import Device, Inverter
from spice_run import Variant, mismatch_sigma, run, startup
from transfer import critical_points, point_differences, simulated_psnm

CORNERS = [("tt", 27.0, 1.8), ("ss", 125.0, 1.62), ("ff", -40.0, 1.98)]
INPUT_TOLERANCE = 0.025   # V, on V_IL and V_IH
OUTPUT_TOLERANCE = 0.040  # V, on V_OH and V_OL; the model's pull-up has no lambda while linear
SHIFT = 0.03              # V, threshold shift for the sense cases


@pytest.fixture(scope="module")
def table():
    return device_table.read()


@pytest.fixture(scope="module")
def simulated():
    return {corner: run(*corner) for corner in CORNERS}


def deviations(inverter, vdd, simulated_curve):
    points = point_differences(inverter, vdd, simulated_curve.vin,
                               simulated_curve.transfer["inverter1"])
    return tuple(points[name][0] - points[name][1] for name in ("V_IL", "V_OH", "V_IH", "V_OL"))


def agrees(errors):
    return (abs(errors[0]) <= INPUT_TOLERANCE and abs(errors[2]) <= INPUT_TOLERANCE
            and abs(errors[1]) <= OUTPUT_TOLERANCE and abs(errors[3]) <= OUTPUT_TOLERANCE)


# CRITICAL POINTS AGAINST NGSPICE TRANSFER CURVES

@pytest.mark.parametrize("corner", CORNERS, ids=[c[0] for c in CORNERS])
def test_critical_points_match_ngspice(table, simulated, corner):
    errors = deviations(table[corner], corner[2], simulated[corner])
    assert agrees(errors), f"model minus ngspice (V_IL, V_OH, V_IH, V_OL): {errors}"


def scaled(inverter, nmos=1.0, pmos=1.0):
    return Inverter(replace(inverter.nmos, beta=inverter.nmos.beta * nmos),
                    replace(inverter.pmos, beta=inverter.pmos.beta * pmos))


@pytest.mark.parametrize("nmos, pmos", [(2, 1), (0.5, 1), (1, 2), (1, 0.5)])
def test_a_factor_of_two_in_beta_is_caught(table, simulated, nmos, pmos):
    corner = CORNERS[0]
    errors = deviations(scaled(table[corner], nmos, pmos), corner[2], simulated[corner])
    assert not agrees(errors)


def test_swapped_devices_are_caught(table, simulated):
    corner = CORNERS[0]
    inverter = table[corner]
    swapped = Inverter(Device(inverter.pmos.beta, inverter.pmos.vth, inverter.pmos.lam),
                       Device(inverter.nmos.beta, inverter.nmos.vth, inverter.nmos.lam))
    assert not agrees(deviations(swapped, corner[2], simulated[corner]))


def test_swapped_points_are_caught(table, simulated):
    corner = CORNERS[0]
    inverter, vdd = table[corner], corner[2]
    low, high = critical_points(simulated[corner].vin, simulated[corner].transfer["inverter1"])
    assert abs(psnm.point_c(inverter, vdd).vin - low.vin) > INPUT_TOLERANCE
    assert abs(psnm.point_a(inverter, vdd).vin - high.vin) > INPUT_TOLERANCE


# SENSE OF THE PREFERRED VALUE

@pytest.mark.parametrize("device, shift", [("pd1", SHIFT), ("pd1", -SHIFT),
                                           ("pu1", SHIFT), ("pu1", -SHIFT)])
def test_preferred_value_matches_ngspice_power_up(table, device, shift):
    corner = CORNERS[0]
    nominal = table[corner]
    if device == "pd1":
        shifted = replace(nominal, nmos=replace(nominal.nmos, vth=nominal.nmos.vth + shift))
    else:
        shifted = replace(nominal, pmos=replace(nominal.pmos, vth=nominal.pmos.vth + shift))
    predicted = psnm.psnm(shifted, nominal, corner[2]).preferred
    powered = startup(*corner, Variant(**{f"dvth_{device}": shift}))
    assert predicted == powered


def test_ratio_moves_with_ngspice_butterfly(table):
    corner = CORNERS[0]
    nominal = table[corner]
    shift = 0.1 * nominal.nmos.vth
    result = run(*corner, Variant(dvth_pd1=shift))
    butterfly = simulated_psnm(result.vin, result.transfer["inverter1"], result.transfer["inverter2"])
    shifted = replace(nominal, nmos=replace(nominal.nmos, vth=nominal.nmos.vth + shift))
    modelled = psnm.psnm(shifted, nominal, corner[2])
    assert butterfly.ratio > 1 and modelled.ratio > 1
    # a factor of 2 in the change of the ratio would fail
    assert (modelled.ratio - 1) == pytest.approx(butterfly.ratio - 1, rel=0.3)


def test_oxide_copy_equals_the_kit_device(simulated):
    result = simulated[CORNERS[0]]
    assert abs(result.current["nmos_oxide"] - result.current["nmos"]).max() < 1e-12
    assert abs(result.current["pmos_oxide"] - result.current["pmos"]).max() < 1e-12
    assert abs(result.transfer["inverter1_oxide"] - result.transfer["inverter1"]).max() < 1e-9


# KIT MISMATCH AGAINST A HAND CALCULATION

def test_threshold_sigma_matches_the_kit_terms():
    # nfet: 3.356 mV / sqrt(0.64 * 0.15) times the kit's size factors
    # (0.064/L + 0.992)(0.245/W + 0.965)(0.056/(W L) + 0.999) = 32.8 mV.
    # pfet: 5.856 mV / sqrt(0.42 * 0.15) = 23.3 mV, its size factors act on the
    # process term only.
    nfet, pfet = mismatch_sigma()
    assert nfet == pytest.approx(32.8, rel=0.15)
    assert pfet == pytest.approx(23.3, rel=0.15)
