from bilt.spice import SpiceError, parse
from bilt.study.unit import StudyError, drift, fit
from bilt import sizing
import pytest


def result(cin, gamma):
    return {"cin_ff": cin, "gamma": gamma}


def test_drift_just_inside_and_past():
    assert drift(result(sizing.UNIT_CIN_FF * 1.019, sizing.UNIT_GAMMA * 0.981)) == []
    failed = drift(result(sizing.UNIT_CIN_FF * 1.021, sizing.UNIT_GAMMA))
    assert len(failed) == 1 and "UNIT_CIN_FF" in failed[0]
    failed = drift(result(sizing.UNIT_CIN_FF, sizing.UNIT_GAMMA * 0.979))
    assert len(failed) == 1 and "UNIT_GAMMA" in failed[0]


def test_drift_nan_fails():
    assert len(drift(result(float("nan"), sizing.UNIT_GAMMA))) == 1


def test_fit_line():
    a, b = fit([1, 2, 3], [5.0, 7.0, 9.0])
    assert a == pytest.approx(3.0) and b == pytest.approx(2.0)
    with pytest.raises(StudyError):
        fit([1, 1], [2.0, 3.0])


def test_parse_missing_and_garbled():
    assert parse("t_rise = 1.5e-11\n", ["t_rise"]) == {"t_rise": 1.5e-11}
    assert parse("t_rise              =  1.5e-11 targ=  2e-09 trig=  1.9e-09\n", ["t_rise"]) == {"t_rise": 1.5e-11}
    for text in ("t_rise = failed\n", "t_rise = nan\n", ""):
        with pytest.raises(SpiceError):
            parse(text, ["t_rise"])
