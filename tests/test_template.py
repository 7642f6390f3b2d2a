import klayout.db as db
import pytest

from bilt import cells, devices, layers, measure, template as t


@pytest.fixture(scope="module")
def unit():
    layout = devices.new_layout()
    entry = cells.lookup("bilt_unit_inv")
    cell = entry.kind.draw(layout, entry.name, entry.params)
    width = cell.dbbox_per_layer(layout.layer(*layers.PR_BOUNDARY)).right
    return layout, cell, width


def test_landings_carry_their_design_current(unit):
    layout, cell, _ = unit
    for net, box, _, via4 in t.landings():
        top = measure.cuts(layout, cell, "TopVia1", box)
        assert len(top) * t.CUT_CURRENT["TopVia1"] >= t.bus_current(net), net
        if via4:
            assert len(measure.cuts(layout, cell, "Via4", box)) * t.CUT_CURRENT["Via4"] >= t.bus_current(net), net


def test_landing_cuts_are_on_their_own_net(unit):
    layout, cell, _ = unit
    nets = measure.Nets(layout, cell)
    for net, box, _, _ in t.landings():
        for cut in measure.cuts(layout, cell, "TopVia1", box):
            assert nets.at("Metal5", cut.center().x, cut.center().y) == net
            assert nets.at("TopMetal1", cut.center().x, cut.center().y) == net


def test_nothing_above_metal1_crosses_the_outline(unit):
    layout, cell, width = unit
    outline = db.Region(db.DBox(0, 0, width, t.HEIGHT).to_itype(layout.dbu))
    for name in layers.STACK[1:]:
        shapes = db.Region(cell.begin_shapes_rec(layout.layer(*layers.ROUTING[name][0])))
        assert (shapes - outline).is_empty(), name


def test_every_slice_holds_the_vss_strap(unit):
    _, _, width = unit
    assert width >= t.strap("VSS").x1
    assert t.slice_width(t.DEVICE_X + 1.0) >= t.strap("VSS").x1


def test_straps_over_devices_are_vss_only():
    for track in t.STRAPS:
        if track.x1 > t.CHANNEL_WIDTH:
            assert track.name == "VSS"
