import klayout.db as db
import pytest

from bilt import cells, devices, layers, measure, template as t


def drawn(name):
    layout = devices.new_layout()
    entry = cells.lookup(name)
    return layout, entry.kind.draw(layout, entry.name, entry.params)


@pytest.mark.parametrize("name", [cell.name for group in cells.GROUPS.values() for cell in group
                                  if isinstance(cell, cells.Slice)])
def test_every_slice_keeps_the_tap_pitch(name):
    layout, cell = drawn(name)
    assert measure.tap_faults(layout, cell, t.TAP_PITCH) == []


def row_of_taps(centres, device=(0.0, 20.0)):
    """A cell with one nmos over device and a ptap1 and an ntap1 centred at each of centres."""
    layout = devices.new_layout()
    cell = layout.create_cell("taps")
    canvas = t.Canvas(layout, cell)
    nmos = devices.nmos(layout, 0.8, 0.13, 1)
    width = nmos.dbbox().width()
    for x in (device[0], device[1] - width):
        canvas.place(nmos, x - nmos.dbbox().left, 1.0)
    ptap = devices.ptap(layout, t.TAP_WIDTH, t.TAP_LENGTH)
    ntap = devices.ntap(layout, t.TAP_WIDTH, t.TAP_LENGTH)
    for x in centres:
        canvas.place(ptap, x - ptap.dbbox().center().x, -t.TAP_LENGTH / 2)
        canvas.place(ntap, x - ntap.dbbox().center().x, t.VDD_RAIL - t.TAP_LENGTH / 2)
    return layout, cell


def test_a_gap_just_inside_the_pitch_passes():
    inside = t.TAP_PITCH - 0.01
    layout, cell = row_of_taps([2.0, 2.0 + inside, 2.0 + 2 * inside, 18.0], device=(0.0, 20.0))
    assert measure.tap_faults(layout, cell, t.TAP_PITCH) == []


def test_a_gap_just_past_the_pitch_fails():
    layout, cell = row_of_taps([2.0, 2.0 + t.TAP_PITCH + 0.01, 12.0, 18.0], device=(0.0, 20.0))
    faults = measure.tap_faults(layout, cell, t.TAP_PITCH)
    assert len(faults) == 2 and all("apart" in line for line in faults)


def test_an_end_just_past_half_the_pitch_fails():
    start = 2.0
    layout, cell = row_of_taps([start + t.TAP_PITCH / 2 + 0.01, 8.0, 14.0, 17.5], device=(start, 20.0))
    faults = measure.tap_faults(layout, cell, t.TAP_PITCH)
    assert len(faults) == 2 and all("beyond" in line for line in faults)


def test_an_end_just_inside_half_the_pitch_passes():
    start = 2.0
    layout, cell = row_of_taps([start + t.TAP_PITCH / 2 - 0.01, 8.0, 14.0, 17.5], device=(start, 20.0))
    assert measure.tap_faults(layout, cell, t.TAP_PITCH) == []


@pytest.mark.parametrize("centres", [[0.0, 1.0, 8.0], [0.0, 7.0, 8.0]])
def test_the_largest_gap_is_found_in_either_order(centres):
    assert measure.tap_gaps(centres, 0.0, 8.0) == (7.0, 0.0)


@pytest.mark.parametrize("start, end, reach", [(-2.0, 8.5, 2.0), (-0.5, 10.0, 2.0)])
def test_the_larger_end_is_found_at_either_end(start, end, reach):
    assert measure.tap_gaps([0.0, 4.0, 8.0], start, end)[1] == reach


def test_a_slice_with_no_tap_fails():
    with pytest.raises(measure.MeasureError):
        measure.tap_gaps([], 0.0, 1.0)


def test_a_dropped_ptap_of_bilt_taper3_fails():
    # the survivor of the random draw: one ptap1 taken out of a copy of bilt_taper3
    layout, cell = drawn("bilt_taper3")
    taps = [instance for instance in cell.each_inst()
            if layout.cell(instance.cell_index).name.split("$")[0] == "ptap1"]
    assert len(taps) > 2
    taps[len(taps) // 2].delete()
    faults = measure.tap_faults(layout, cell, t.TAP_PITCH)
    assert len(faults) == 1 and "ptap1" in faults[0]
