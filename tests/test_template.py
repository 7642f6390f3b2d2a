import klayout.db as db
import pytest

from bilt import cells, devices, layers, template as t
from bilt.slices import inverters


@pytest.fixture(scope="module")
def unit():
    layout = devices.new_layout()
    stages, _ = cells.chains()["bilt_unit_inv"]
    cell, width = inverters.layout_cell(layout, "bilt_unit_inv", stages)
    return layout, cell, width


def count_in(layout, cell, spec, box):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*spec)))
    window = db.Region(db.DBox(*box).to_itype(layout.dbu))
    return (region & window).count()


def test_landing_cuts_match_the_table(unit):
    layout, cell, _ = unit
    for (net, box, _), (_, via4, top) in zip(t.landings(), t.landing_cuts()):
        assert count_in(layout, cell, layers.TOPVIA1, box) == top, net
        assert count_in(layout, cell, layers.VIA4, box) == via4, net


def test_landings_carry_their_design_current():
    for net, via4, top in t.landing_cuts():
        assert top * t.CUT_CURRENT["TopVia1"] >= t.bus_current(net), net
        assert via4 * t.CUT_CURRENT["Via4"] >= t.bus_current(net), net


def test_nothing_above_metal1_crosses_the_outline(unit):
    layout, cell, width = unit
    outline = db.Region(db.DBox(0, 0, width, t.HEIGHT).to_itype(layout.dbu))
    for name in layers.STACK[1:]:
        shapes = db.Region(cell.begin_shapes_rec(layout.layer(*layers.ROUTING[name][0])))
        assert (shapes - outline).is_empty(), name
