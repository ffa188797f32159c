import pytest

import device_table
import sensitivity
from psnm import ModelError

NOMINAL = device_table.read()[sensitivity.NOMINAL]


def test_threshold_step_shifts_by_its_percent_of_the_fitted_threshold():
    variant = sensitivity.variant_for("vth", "pull_down", 10, NOMINAL)
    assert variant.dvth_pd1 == pytest.approx(0.1 * NOMINAL.nmos.vth)
    assert variant.dvth_pu1 == 0


def test_pull_up_threshold_step_lands_on_the_pull_up():
    variant = sensitivity.variant_for("vth", "pull_up", -4, NOMINAL)
    assert variant.dvth_pu1 == pytest.approx(-0.04 * NOMINAL.pmos.vth)
    assert variant.dvth_pd1 == 0


def test_length_at_the_kit_minimum_is_kept():
    assert sensitivity.variant_for("l", "pull_down", 0, NOMINAL).l_pd1 == pytest.approx(0.15)


def test_length_just_below_the_kit_minimum_is_left_out():
    assert sensitivity.variant_for("l", "pull_down", -2, NOMINAL) is None


def test_pull_up_width_below_the_kit_minimum_is_left_out():
    assert sensitivity.variant_for("w", "pull_up", -2, NOMINAL) is None
    assert sensitivity.variant_for("w", "pull_down", -12, NOMINAL).w_pd1 == pytest.approx(0.5632)


def test_oxide_step_scales_its_device_only():
    variant = sensitivity.variant_for("tox", "pull_up", 30, NOMINAL)
    assert (variant.tox_pd1, variant.tox_pu1) == (1.0, pytest.approx(1.3))


def test_unknown_parameter_fails():
    with pytest.raises(ModelError, match="unknown parameter"):
        sensitivity.variant_for("doping", "pull_down", 10, NOMINAL)


def test_every_case_is_buildable_and_each_study_is_present():
    cases = list(sensitivity.cases(device_table.read(), (33.0, 25.0)))
    studies = {case[0] for case in cases}
    assert studies == {"vth", "l", "w", "tox", "vth_condition", "supply_fixed_fit", "vth_window", "kit_sigma"}
    assert all(sensitivity.variant_for("vth" if case[0] not in sensitivity.STEPS else case[0],
                                       case[1], case[2], case[4]) is not None for case in cases)


def test_narrower_pull_down_prefers_one_in_model_and_ngspice():
    # Section IV.B.2: a narrower NMOS gives a ratio above 1
    row = sensitivity.dispatch(("w", "pull_down", -10, sensitivity.NOMINAL, NOMINAL))
    assert float(row[6]) > 1 and float(row[8]) > 1


def test_named_threshold_study_keeps_its_name():
    row = sensitivity.dispatch(("vth_window", "pull_down", 1.593, sensitivity.NOMINAL, NOMINAL))
    assert row[0] == "vth_window"
    assert float(row[6]) > 1 and float(row[8]) > 1
