from pathlib import Path

import klayout.db as db
import pytest

from bilt import cells, devices, layers, measure, template as t

BUILT = Path(__file__).resolve().parents[1] / "build" / "gds"


def built(name):
    path = BUILT / f"{name}.gds"
    assert path.is_file(), f"{path} is missing; make cells writes it"
    return measure.read(str(path))


@pytest.mark.parametrize("name", cells.names("product"))
def test_every_landing_of_a_product_cell_has_its_full_arrays(name):
    layout, cell = built(name)
    assert measure.landing_faults(layout, cell) == []
    judged = {(landing.net, landing.rule) for landing in measure.landings(layout, cell)}
    assert {("VSS", "TopVia1"), ("VSS", "Via4"), ("VDD", "TopVia1")} <= judged


def test_a_topvia1_cut_dropped_from_the_lower_vss_landing_of_bilt_bias_reference_fails(tmp_path):
    # the fault draw that no check noticed: one TopVia1 cut taken out of a copy of the built cell
    layout, cell = built("bilt_bias_reference")
    vss = t.strap("VSS")
    landing = db.DBox(vss.x0, t.VSS_BUSES[0][0], vss.x1, t.VSS_BUSES[0][1])
    shapes = cell.shapes(layout.layer(*layers.TOPVIA1))
    inside = [shape for shape in shapes.each() if landing.contains(shape.dbbox().center())]
    assert len(inside) == 6
    shapes.erase(inside[2])
    path = tmp_path / "bilt_bias_reference.gds"
    layout.write(str(path))

    faults = measure.landing_faults(*measure.read(str(path)))
    assert faults == ["bilt_bias_reference: VSS TopVia1 at x 11.52 to 17.04, y 0 to 1.56: 5 of 6 cuts"]


# a VSS bus on Metal4 and Metal5, 1 um tall, with TopMetal1 straps across it. The Via4 columns
# under a strap may reach the strap's edges, because the bus runs on past them.
BUS = (0.0, 0.0, 12.0, 1.0)
VIA4_ROWS = (0.26, 0.74)
PITCH = 0.48


def bus_cell(straps, rotate=False, bus_top=BUS[3], extra=None):
    """straps: (x0, width, Via4 columns, Via4 cuts left out, TopVia1 cuts) of each strap."""
    layout = devices.new_layout()
    cell = layout.create_cell("landings")
    canvas = t.Canvas(layout, cell)
    canvas.box(layers.PR_BOUNDARY, 0.0, 0.0, 12.0, 4.0)
    for name in ("Metal4", "Metal5"):
        canvas.metal(name, BUS[0], BUS[1], BUS[2], bus_top)
    for x0, width, columns, dropped, top_cuts in straps:
        canvas.pin("TopMetal1", "VSS", x0, 0.0, x0 + width, 4.0)
        centres = [(x0 + 0.095 + index * PITCH, y) for index in range(columns) for y in VIA4_ROWS]
        for x, y in centres[:len(centres) - dropped]:
            canvas.cuts("Via4", [round(x, 3)], [y])
        xs = [round(x0 + width / 2 + (index - (top_cuts - 1) / 2) * 0.84, 3) for index in range(top_cuts)]
        canvas.cuts("TopVia1", xs, [0.66])
    if extra:
        extra(canvas)
    if rotate:
        cell.transform(db.Trans(db.Trans.R90))
    return layout, cell


def single(faults):
    assert len(faults) == 1, faults
    return faults[0]


@pytest.mark.parametrize("rotate", [False, True])
def test_a_via4_array_at_the_limit_passes_full_and_fails_one_cut_short(rotate):
    # 1.63 um holds exactly four columns of 0.19 um cuts at 0.29 um
    layout, cell = bus_cell([(4.0, 1.63, 4, 0, 1)], rotate)
    assert measure.landing_faults(layout, cell) == []
    assert [(item.rule, item.found, item.full) for item in measure.landings(layout, cell)] == [
        ("Via4", 8, 8), ("TopVia1", 1, 1)]

    layout, cell = bus_cell([(4.0, 1.63, 4, 1, 1)], rotate)
    line = single(measure.landing_faults(layout, cell))
    assert " VSS Via4 at " in line and line.endswith(": 7 of 8 cuts")


@pytest.mark.parametrize("rotate", [False, True])
def test_a_via4_array_just_short_of_the_limit_has_one_column_fewer(rotate):
    layout, cell = bus_cell([(4.0, 1.625, 3, 0, 1)], rotate)
    assert measure.landing_faults(layout, cell) == []
    layout, cell = bus_cell([(4.0, 1.625, 3, 1, 1)], rotate)
    assert single(measure.landing_faults(layout, cell)).endswith(": 5 of 6 cuts")


@pytest.mark.parametrize("short", [0, 1])
def test_the_short_landing_is_named_whichever_strap_it_is(short):
    straps = [(1.0, 1.63, 4, 0, 1), (7.0, 2.11, 5, 0, 2)]
    x0, width, columns, _, top_cuts = straps[short]
    straps[short] = (x0, width, columns, 2, top_cuts)
    line = single(measure.landing_faults(*bus_cell(straps)))
    assert f"VSS Via4 at x {x0:g} to {x0 + width:g}, y 0 to 1: " in line
    assert line.endswith(": 6 of 8 cuts" if short == 0 else ": 8 of 10 cuts")


def test_topvia1_keeps_0_42_inside_topmetal1_and_0_10_inside_metal5():
    # 2.52 um of TopMetal1 holds two cuts 0.42 um inside its edges, and 1.04 um of Metal5 one row
    # 0.10 um inside its edge. With the enclosures swapped, the strap would hold three and the bus none.
    layout, cell = bus_cell([(4.0, 2.52, 5, 0, 2)], bus_top=1.04)
    assert measure.landing_faults(layout, cell) == []
    layout, cell = bus_cell([(4.0, 2.52, 5, 0, 1)], bus_top=1.04)
    assert single(measure.landing_faults(layout, cell)).endswith("VSS TopVia1 at x 4 to 6.52, y 0 to 1.04: 1 of 2 cuts")


def test_the_bus_layers_need_no_via4_away_from_the_straps():
    layout, cell = bus_cell([(4.0, 1.63, 4, 0, 1)])
    assert [landing.box for landing in measure.landings(layout, cell) if landing.rule == "Via4"] == [
        (4.0, 0.0, 5.63, 1.0)]


def test_a_cut_onto_another_net_fails():
    def vdd_under_the_strap(canvas):
        canvas.pin("Metal5", "VDD", 0.0, 2.0, 12.0, 2.6)
        canvas.cuts("TopVia1", [4.815], [2.3])

    faults = measure.landing_faults(*bus_cell([(4.0, 1.63, 4, 0, 1)], extra=vdd_under_the_strap))
    assert faults == ["landings: one net carries the labels VDD and VSS",
                      "landings: a TopVia1 cut at x 4.815, y 2.300 joins VDD to VSS"]


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read(str(tmp_path / "bilt_taper3.gds"))


@pytest.mark.parametrize("content", [b"", b"garbled, no layout\n", "truncated"])
def test_a_garbled_file_fails(tmp_path, content):
    if content == "truncated":
        content = (BUILT / "bilt_taper3.gds").read_bytes()[:2000]
    path = tmp_path / "bilt_taper3.gds"
    path.write_bytes(content)
    with pytest.raises(measure.MeasureError):
        measure.read(str(path))


def test_a_cell_without_an_outline_fails():
    layout, cell = bus_cell([(4.0, 1.63, 4, 0, 1)])
    cell.shapes(layout.layer(*layers.PR_BOUNDARY)).clear()
    with pytest.raises(measure.MeasureError, match="prBoundary"):
        measure.landing_faults(layout, cell)


def test_a_cell_without_supply_labels_fails():
    layout, cell = bus_cell([(4.0, 1.63, 4, 0, 1)])
    cell.shapes(layout.layer(*layers.TOPMETAL1_TEXT)).clear()
    with pytest.raises(measure.MeasureError, match="label"):
        measure.landing_faults(layout, cell)


def test_a_footprint_that_is_no_rectangle_fails():
    def notch(canvas):
        canvas.metal("TopMetal1", 5.63, 0.0, 6.5, 0.5)

    with pytest.raises(measure.MeasureError, match="no rectangle"):
        measure.landing_faults(*bus_cell([(4.0, 1.63, 4, 0, 1)], extra=notch))
