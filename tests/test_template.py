import klayout.db as db
import pytest

from bilt import cells, devices, layers, measure, template as t
from bilt.views import lef


@pytest.fixture(scope="module")
def unit():
    layout = devices.new_layout()
    entry = cells.lookup("bilt_unit_inv")
    cell = entry.kind.draw(layout, entry.name, entry.params)
    width = cell.dbbox_per_layer(layout.layer(*layers.PR_BOUNDARY)).right
    return layout, cell, width


def test_landings_carry_their_design_current(unit):
    layout, cell, _ = unit
    for net, box, _ in t.landings():
        top = measure.cuts(layout, cell, "TopVia1", box)
        assert len(top) * t.CUT_CURRENT["TopVia1"] >= t.bus_current(net), net
        assert len(measure.cuts(layout, cell, "Via4", box)) * t.CUT_CURRENT["Via4"] >= t.bus_current(net), net


def test_landing_cuts_are_on_their_own_net(unit):
    layout, cell, _ = unit
    nets = measure.Nets(layout, cell)
    for net, box, _ in t.landings():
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


@pytest.fixture(scope="module")
def hbt():
    layout = devices.new_layout()
    entry = cells.lookup("bilt_bias_reference")
    return layout, entry.kind.draw(layout, entry.name, entry.params)


def test_hbt_tracks_end_before_the_cmos_section_and_vdd_crosses(hbt):
    layout, cell = hbt
    nets = measure.Nets(layout, cell)
    pins = lef.pin_regions(layout, cell)
    cmos_start = pins[("VDD", "Metal1")].bbox().left * layout.dbu
    metal3 = measure.region(layout, cell, layers.METAL3)
    for net, (y0, y1) in (("VCC", t.VCC_TRACK), ("VBIAS", t.VBIAS_TRACK)):
        middle = (y0 + y1) / 2
        assert nets.at("Metal3", t.CHANNEL_WIDTH + 1.0, middle) == net
        assert nets.at("Metal3", cmos_start - 0.01, middle) is None
        reach = max(polygon.bbox().right for polygon in metal3.each()
                    if polygon.bbox().to_dtype(layout.dbu).center().y == pytest.approx(middle))
        assert reach * layout.dbu <= cmos_start - 0.21
    middle = sum(t.VDD_CROSSING) / 2
    for x in (t.strap("VDD").x0 + 0.5, t.CHANNEL_WIDTH + 1.0, cmos_start + 0.5):
        assert nets.at("Metal3", x, middle) == "VDD"


def test_hbt_section_has_no_nwell_and_no_vdd_rail(hbt):
    layout, cell = hbt
    cmos_start = lef.pin_regions(layout, cell)[("VDD", "Metal1")].bbox().left * layout.dbu
    nwell = measure.region(layout, cell, layers.NWELL).bbox().to_dtype(layout.dbu)
    assert nwell.left >= cmos_start
    npns = measure.instances(layout, cell, ("npn13G2",))["npn13G2"]
    assert npns and all(box.right <= cmos_start for box in npns)
    assert all(box.center().y == pytest.approx(t.NPN_ORIGIN_Y, abs=0.3) for box in npns)


def test_every_strap_of_the_hbt_slice_lands_on_its_own_net(hbt):
    layout, cell = hbt
    nets = measure.Nets(layout, cell)
    found = set()
    for cut in measure.cuts(layout, cell, "TopVia1"):
        x, y = cut.center().x, cut.center().y
        strap = next(item for item in t.STRAPS if item.layer == "TopMetal1" and item.x0 <= x <= item.x1)
        assert nets.at("Metal5", x, y) == strap.name
        found.add(strap.name)
    assert found == {"VCC", "VDD", "VSS"}
