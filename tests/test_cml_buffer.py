import dataclasses
from pathlib import Path

import klayout.db as db
import pytest

from bilt import layers, measure, template as t
from bilt.slices import cml_buffer

BUILT = Path(__file__).resolve().parents[1] / "build" / "gds"


def devices(design):
    return [line.split()[0] for line in cml_buffer.circuit(design)]


def test_the_followers_and_pull_downs_are_repeated_instances():
    names = devices(cml_buffer.DESIGN)
    followers = [name for name in names if name.startswith("xqf")]
    pulldowns = [name for name in names if name.startswith("xrp")]
    assert len(followers) == 2 * cml_buffer.DESIGN.followers
    assert len(pulldowns) == 2 * cml_buffer.DESIGN.followers
    assert not any(" m=" in line for line in cml_buffer.circuit(cml_buffer.DESIGN))


def test_a_resistor_that_needs_two_segments_fails():
    with pytest.raises(ValueError, match="RT"):
        cml_buffer.circuit(dataclasses.replace(cml_buffer.DESIGN, tail=780.0))


def test_the_tail_resistor_of_the_fault_still_fits_one_segment():
    lengthened = dataclasses.replace(cml_buffer.DESIGN, tail=765.0)
    assert lengthened.resistor("RT").segments == 1
    assert lengthened.resistor("RT").segment_length > cml_buffer.DESIGN.resistor("RT").segment_length


def test_line_p_follows_in_p():
    assert cml_buffer.function(cml_buffer.DESIGN) == {"LINE_P": "IN_P", "LINE_N": "IN_N"}
    pair = {line.split()[0]: line.split()[1:4] for line in cml_buffer.circuit(cml_buffer.DESIGN)}
    # QP takes IN_P and pulls cn low, and cn drives the followers of LINE_N
    assert pair["xqp"][:2] == ["cn", "IN_P"]
    assert pair["xqfn0"][1:3] == ["cn", "LINE_N"]
    assert pair["xqfp0"][1:3] == ["cp", "LINE_P"]


def capacity(band, layers=1):
    return (band[1] - band[0]) * t.CURRENT_DENSITY["Metal4"] * layers


def test_the_supply_wiring_carries_the_largest_static_currents():
    vcc = capacity(cml_buffer.VCC_PLATE) + capacity(cml_buffer.VCC_BAND, 2)
    lower = capacity(cml_buffer.VSS_BUSES[0], 2)
    upper = capacity(cml_buffer.VSS_BUSES[1], 2) + capacity(cml_buffer.VSS_STRIP, 2)
    assert vcc >= cml_buffer.SUPPLY_MA["VCC"]
    assert lower >= cml_buffer.SUPPLY_MA["VSS, lower"]
    assert upper >= cml_buffer.SUPPLY_MA["VSS, upper"]


def test_the_landings_of_the_built_cell_carry_the_largest_static_currents():
    path = BUILT / "bilt_cml_buffer.gds"
    assert path.is_file(), f"{path} is missing; make cells writes it"
    layout, cell = measure.read(str(path))
    vcc, vss = t.strap("VCC"), t.strap("VSS")
    cuts = measure.cuts(layout, cell, "TopVia1", (vcc.x0, 0, vcc.x1, t.HEIGHT))
    assert len(cuts) * t.CUT_CURRENT["TopVia1"] >= cml_buffer.SUPPLY_MA["VCC"]
    for (y0, y1), side in zip(cml_buffer.VSS_BUSES, ("VSS, lower", "VSS, upper")):
        cuts = measure.cuts(layout, cell, "TopVia1", (vss.x0, y0, vss.x1, y1))
        assert len(cuts) * t.CUT_CURRENT["TopVia1"] >= cml_buffer.SUPPLY_MA[side], side


def test_the_line_n_lane_keeps_the_wide_line_space_from_the_line_track():
    path = BUILT / "bilt_cml_buffer.gds"
    assert path.is_file(), f"{path} is missing; make cells writes it"
    layout, cell = measure.read(str(path))
    metal2 = measure.region(layout, cell, layers.METAL2)
    line = t.track("LINE")
    y0, y1 = cml_buffer.LINE_N_LANE
    assert y1 - y0 > 1.0 and line.width > 0.39
    gap = db.DBox(line.x1, y0, line.x1 + t.WIDE_SPACE, y1).to_itype(layout.dbu)
    assert (metal2 & db.Region(gap)).is_empty()
    lane = db.DBox(line.x1 + t.WIDE_SPACE, y0, line.x1 + t.WIDE_SPACE + 0.01, y1).to_itype(layout.dbu)
    assert (metal2 & db.Region(lane)).area() == db.Region(lane).area()
