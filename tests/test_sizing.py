import math

import pytest

from bilt import sizing
from bilt.sizing import (
    CIN_LIMIT_FF,
    UNIT_CIN_FF,
    UNIT_GAMMA,
    WN_UNIT,
    WP_UNIT,
    SizingError,
    delay_ratio,
    first_stage_units,
    lecture_case,
    optimum_delay_ratio,
    optimum_ratio,
    optimum_stages,
    oxide_capacitance_ff,
    ratio_for,
    size_taper,
    stage_count,
    stage_delay_sum,
)


# lecture worked cases

def test_lecture_oxide_capacitance():
    cin = oxide_capacitance_ff(25.5, 225)
    assert cin == pytest.approx(39.3, rel=0.01)
    assert cin == pytest.approx(39.13, rel=0.002)


def test_lecture_case_one():
    case = lecture_case(2000, 10, 7, 1.5, 1.5, 225)
    assert round(2000 / 39.3, 1) == 50.9
    assert case.load_ratio == pytest.approx(50.9, rel=0.01)
    assert case.stages == 4
    assert case.ratio == math.e
    assert case.pmos_widths == pytest.approx([10, 27.18, 73.89, 200.9], rel=0.001)
    assert case.nmos_widths == pytest.approx([7, 19.03, 51.72, 140.6], rel=0.001)
    assert round(case.delay_ratio, 2) == 0.21
    assert round(case.optimum_delay_ratio, 2) == 0.21
    assert round(delay_ratio(50.9, 4, math.e), 2) == 0.21
    assert round(optimum_delay_ratio(50.9), 2) == 0.21


def test_lecture_case_two():
    assert stage_count(2981) == 8
    assert round(delay_ratio(2981, 8, math.e), 4) == 0.0073
    assert round(optimum_delay_ratio(2981), 4) == 0.0073


# optimum ratio

def test_optimum_ratio():
    assert optimum_ratio(0) == pytest.approx(math.e, abs=1e-9)
    assert optimum_ratio(1) == pytest.approx(3.59, abs=0.01)
    for gamma in (0.25, 0.9, 2.0, 10.0, 1e6):
        alpha = optimum_ratio(gamma)
        assert alpha > math.e
        assert alpha * (math.log(alpha) - 1) == pytest.approx(gamma, rel=1e-9)


# input checks

@pytest.mark.parametrize(
    "call",
    [
        lambda: size_taper(3, load_ff=0),
        lambda: size_taper(3, load_ff=-1e-12),
        lambda: stage_count(1.0),
        lambda: ratio_for(50, 0),
        lambda: stage_count(50, 1.0),
        lambda: optimum_ratio(-1e-9),
        lambda: stage_count(float("nan")),
        lambda: stage_count(float("inf")),
        lambda: stage_count("50"),
        lambda: optimum_ratio(True),
        lambda: ratio_for(50, True),
        lambda: ratio_for(50, 2.0),
        lambda: oxide_capacitance_ff(25.5, 0),
        lambda: first_stage_units(UNIT_CIN_FF, UNIT_CIN_FF / 2),
        lambda: size_taper(3, load_ff=10.0),
    ],
)
def test_bad_input_refused(call):
    with pytest.raises(SizingError, match=r"\S"):
        call()


def test_just_inside_limits_accepted():
    taper = size_taper(3, load_ff=1e-12, first_units=1, unit_cin_ff=1e-15)
    assert taper.load_ratio == pytest.approx(1000)
    assert stage_count(1.0 + 1e-9) == 1
    assert ratio_for(50, 1) == 50
    assert stage_count(50, 1.0001) > 1
    assert optimum_ratio(0.0) == pytest.approx(math.e)


# sg13g2 taper

@pytest.mark.parametrize("count", [3, 4])
def test_size_taper(count):
    taper = size_taper(count)
    first_units = first_stage_units()
    assert first_units * UNIT_CIN_FF <= CIN_LIMIT_FF
    assert taper.cin_ff == pytest.approx(first_units * UNIT_CIN_FF)
    assert len(taper.stages) == count
    assert taper.ratio ** count == pytest.approx(taper.load_ratio, rel=1e-9)
    for index, stage in enumerate(taper.stages):
        units = first_units * taper.ratio ** index
        assert stage.index == index
        assert stage.units == pytest.approx(units)
        assert isinstance(stage.fingers, int) and stage.fingers >= 1
        assert stage.wn_total == pytest.approx(2 * WN_UNIT * units, rel=0.01)
        assert stage.wp_total == pytest.approx(2 * WP_UNIT * units, rel=0.01)
        steps = stage.wn_finger / sizing.FINGER_GRID_UM
        assert steps == pytest.approx(round(steps), abs=1e-6)


# optimum stage count

def test_optimum_stages_tie_goes_to_smaller():
    # 272 fF on a 1 fF unit gives 17 units and Y = 16, where gamma = 8
    # makes one stage (16 + 8) exactly as slow as two stages 2 (4 + 8).
    assert stage_delay_sum(16.0, 1, 8.0) == stage_delay_sum(16.0, 2, 8.0)
    assert optimum_stages(272.0, 8.0, 1.0) == 1


@pytest.mark.parametrize("gamma, expected", [(8.5, 1), (7.5, 2)])
def test_optimum_stages_near_tie(gamma, expected):
    delays = {n: stage_delay_sum(16.0, n, gamma) for n in range(1, 13)}
    assert min(delays, key=delays.get) == expected
    assert optimum_stages(272.0, gamma, 1.0) == expected


def test_optimum_stages_minimum():
    load_ratio = 2000.0 / (first_stage_units() * UNIT_CIN_FF)
    delays = {n: stage_delay_sum(load_ratio, n, UNIT_GAMMA) for n in range(1, 13)}
    best = min(delays, key=delays.get)
    assert best > 1
    assert optimum_stages(gamma=1e3) == 1
    assert optimum_stages(gamma=1e3) == 1
