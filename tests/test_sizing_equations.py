import math

import pytest

from andrailkit.sizing.equations import (ctat_bias_eq9, ctat_bias_eq10, ctat_constants,
                                         dropout_eq14, dropout_solved, paper_lambda)
from andrailkit.sizing.probe import thermal_voltage


def test_eq14_against_hand_calculation():
    # n VT ln(S7/S5) = 1.3 x 25 mV x ln 10 = 74.834 mV
    # CLM term -n lambda VT VSD7 = 1.3 x 0.5 x 25 mV x 0.4 V = 6.5 mV
    assert dropout_eq14(1.3, 0.025, 10.0, -0.5, 0.4) == pytest.approx(0.081334, abs=1e-6)


def test_eq14_clm_term_adds_for_a_pmos():
    without = dropout_eq14(1.3, 0.025, 10.0, 0.0, 0.4)
    assert without == pytest.approx(0.074834, abs=1e-6)
    assert dropout_eq14(1.3, 0.025, 10.0, paper_lambda(0.5), 0.4) > without


def test_eq14_equal_sizes_leave_only_the_clm_term():
    assert dropout_eq14(1.2, 0.026, 1.0, -0.1, 0.5) == pytest.approx(1.2 * 0.1 * 0.026 * 0.5)


@pytest.mark.parametrize("ratio", [0.99, 0.0, -2.0])
def test_eq14_rejects_a_ratio_below_one(ratio):
    with pytest.raises(ValueError, match="S7/S5"):
        dropout_eq14(1.3, 0.025, ratio, -0.1, 0.4)


@pytest.mark.parametrize("n, vt, vsd", [(0, 0.025, 0.4), (1.3, -0.025, 0.4), (1.3, 0.025, 0.0)])
def test_eq14_rejects_unphysical_inputs(n, vt, vsd):
    with pytest.raises(ValueError):
        dropout_eq14(n, vt, 10.0, -0.1, vsd)


def test_eq14_with_eq15_settles_on_its_own_vsd7():
    dropout, vsd7 = dropout_solved(1.3, 0.025, 10.0, -0.5, 0.55, 0.45)
    assert vsd7 == pytest.approx(1.0 - dropout)
    assert dropout == pytest.approx(dropout_eq14(1.3, 0.025, 10.0, -0.5, vsd7))


def test_thermal_voltage():
    assert thermal_voltage(26.85) == pytest.approx(0.025852, abs=2e-6)


def test_eq9_against_hand_calculation():
    # 100 uA/V2 x 0.5 x 1.4 x 25.852 mV x ln 8 x (-0.30 + 0.40) = 0.37632 uA
    current = ctat_bias_eq9(300.0, 100e-6, 0.5, 1.4, 8.0, -0.40, -0.40, -0.30)
    assert current == pytest.approx(0.37632e-6, rel=1e-4)


def test_eq10_matches_eq9_at_two_temperatures():
    m, mu0 = 1.5, 100e-6
    constants = ctat_constants(mu0, 0.5, 1.4, 8.0, -0.40, -0.40, -0.30,
                               kt1=1.0e-3, kt3=0.8e-3, m=m)
    for temp in (253.15, 353.15):
        vtp1 = -0.40 + 1.0e-3 * (temp - 300)
        vtp3 = -0.30 + 0.8e-3 * (temp - 300)
        mu_cox = mu0 * (temp / 300) ** (-m)
        direct = ctat_bias_eq9(temp, mu_cox, 0.5, 1.4, 8.0, vtp1, vtp1, vtp3)
        assert ctat_bias_eq10(temp, constants, m) == pytest.approx(direct, rel=1e-9)


def test_eq10_falls_with_temperature_below_c4_over_c5():
    m = 2.2
    constants = ctat_constants(100e-6, 0.5, 1.4, 8.0, -0.40, -0.40, -0.30,
                               kt1=1.0e-3, kt3=0.8e-3, m=m)
    assert constants["c4"] / constants["c5"] > 353.15
    assert ctat_bias_eq10(253.15, constants, m) > ctat_bias_eq10(353.15, constants, m)


@pytest.mark.parametrize("ratio", [1.0, 0.5])
def test_eq9_rejects_a_ratio_of_one_or_less(ratio):
    with pytest.raises(ValueError, match="S2/S1"):
        ctat_bias_eq9(300.0, 100e-6, 0.5, 1.4, ratio, -0.4, -0.4, -0.3)
