import math

import pytest

from bilt import sizing
from bilt.sizing import SizingError
from bilt.study.unit import HAND_FACTOR, hand_check, hand_cin_ff, unit_hand_cin_ff


def test_unit_oxide_figure():
    # 1.6 um of nmos under 2.65 nm and 2.4 um of pmos under 2.45 nm, all at l = 0.13 um
    cox_nmos = 3.9 * 8.854e-12 / 2.65e-9 * 1e3
    cox_pmos = 3.9 * 8.854e-12 / 2.45e-9 * 1e3
    expected = 1.6 * 0.13 * cox_nmos + 2.4 * 0.13 * cox_pmos
    assert expected == pytest.approx(7.108, abs=0.001)
    assert unit_hand_cin_ff() == pytest.approx(expected, rel=1e-9)


def test_oxides_not_swapped():
    thin_n = hand_cin_ff(1.0, 0.0001, 0.13)
    assert thin_n == pytest.approx(sizing.oxide_capacitance_ff(0.13, 26.5), rel=1e-3)


def test_measured_unit_inside():
    assert hand_check(sizing.UNIT_CIN_FF, unit_hand_cin_ff()) == []


def test_just_inside_and_past_both_limits():
    hand = 7.0
    assert hand_check(hand * HAND_FACTOR * 0.999, hand) == []
    assert len(hand_check(hand * HAND_FACTOR * 1.001, hand)) == 1
    assert hand_check(hand / HAND_FACTOR * 1.001, hand) == []
    assert len(hand_check(hand / HAND_FACTOR * 0.999, hand)) == 1


def test_doubled_and_halved_cin_fail():
    hand = unit_hand_cin_ff()
    assert len(hand_check(2 * sizing.UNIT_CIN_FF, hand)) == 1
    assert len(hand_check(sizing.UNIT_CIN_FF / 2, hand)) == 1
    assert len(hand_check(sizing.UNIT_CIN_FF, 2 * hand)) == 1


def test_garbled_inputs_fail():
    assert len(hand_check(math.nan, 7.0)) == 1
    assert len(hand_check(8.3, 0.0)) == 1
    assert len(hand_check(8.3, math.nan)) == 1
    with pytest.raises(SizingError):
        hand_cin_ff(1.6, 2.4, 0.13, tox_nmos=0)
    with pytest.raises(SizingError):
        hand_cin_ff(-1.6, 2.4, 0.13)
