import pytest

from bilt.slices import bias_reference
from bilt.study import bias_reference as datasheet, off_ratio


def test_the_hand_resistor_is_the_units_design_value():
    assert datasheet.unit_ohms() == pytest.approx(bias_reference.UNIT.ohms, rel=0.01)


@pytest.mark.parametrize("ratio", [0.91, 1.0, 1.09])
def test_a_current_within_the_tolerance_of_the_hand_figure_passes(ratio):
    assert datasheet.hand_check(ratio * 0.55 / 550 * 1e3, 0.55, 550.0) == []


@pytest.mark.parametrize("ratio", [0.89, 1.11, 0.5, 2.0])
def test_a_current_past_the_tolerance_either_way_fails(ratio):
    lines = datasheet.hand_check(ratio * 0.55 / 550 * 1e3, 0.55, 550.0)
    assert len(lines) == 1 and "times the drop over R" in lines[0]


def test_a_dead_reference_fails_the_hand_check():
    assert datasheet.hand_check(0.0, 0.0, 550.0) != []


def test_a_lef_without_size_fails(tmp_path):
    path = tmp_path / "cell.lef"
    path.write_text("MACRO cell\nEND cell\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.lef_size(str(path))


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no extracted netlist"):
        datasheet.measure(str(tmp_path / "none.spice"), str(tmp_path))


@pytest.mark.parametrize("measured, expected", [(1.0, 0.0), (1.0, -1.0), (float("nan"), 1.0)])
def test_a_ratio_that_cannot_be_formed_is_off(measured, expected):
    assert off_ratio(measured, expected, 0.1) is not None


def test_a_ratio_just_inside_its_tolerance_passes_and_just_past_it_fails():
    assert off_ratio(1.0999, 1.0, 0.1) is None and off_ratio(0.9001, 1.0, 0.1) is None
    assert off_ratio(1.1001, 1.0, 0.1) == pytest.approx(1.1001)
    assert off_ratio(0.8999, 1.0, 0.1) == pytest.approx(0.8999)
