import os
import re

import pytest

from bilt import build, cells, column, devices, layers
from bilt.slices import Port, port_names, taper
from bilt.views import cdl, lef, verilog

SIZE_LIMITS = {"slice": 5000, "column": 8000}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    for name in cells.names():
        build.build_cell(name, str(out))
    return out


def views_of(out, name):
    folder = os.path.join(out, "views" if cells.group_of(name) == "product" else os.path.join("sweep", "views"))
    read = lambda kind, suffix: open(os.path.join(folder, kind, name + suffix)).read()
    return read("cdl", ".cdl"), read("lef", ".lef"), read("verilog", ".v")


def lef_size(text):
    match = re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", text)
    return float(match.group(1)), float(match.group(2))


@pytest.mark.parametrize("name", cells.names())
def test_lef_stays_within_its_size(built, name):
    _, text, _ = views_of(built, name)
    kind = "slice" if isinstance(cells.lookup(name), cells.Slice) else "column"
    assert len(text.encode()) < SIZE_LIMITS[kind]


@pytest.mark.parametrize("name", cells.names())
def test_no_lef_rectangle_lies_outside_size(built, name):
    _, text, _ = views_of(built, name)
    width, height = lef_size(text)
    rects = re.findall(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", text)
    assert rects
    for x0, y0, x1, y1 in rects:
        assert 0 <= float(x0) < float(x1) <= width
        assert 0 <= float(y0) < float(y1) <= height


@pytest.mark.parametrize("name", cells.names())
def test_rails_abut_and_vbias_is_analog(built, name):
    _, text, _ = views_of(built, name)
    pins = dict(re.findall(r"  PIN (\w+)\n(.*?)  END \1", text, re.S))
    for net in ("VSS", "VDD"):
        assert "SHAPE ABUTMENT ;" in pins[net]
        assert "LAYER Metal1 ;" in pins[net] and "LAYER TopMetal1 ;" in pins[net]
    assert "USE ANALOG ;" in pins["VBIAS"]


def declared_ports(name):
    entry = cells.lookup(name)
    if isinstance(entry, cells.Slice):
        return entry.kind.PORTS
    return column.ports(entry, [cells.lookup(slot).kind.PORTS for slot in entry.slots])


@pytest.mark.parametrize("name", cells.names())
def test_views_follow_the_port_declaration(built, name):
    netlist, text, model = views_of(built, name)
    header = re.search(rf"^\.SUBCKT {name} (.*)$", netlist, re.M).group(1).split()
    assert header == port_names(declared_ports(name))
    assert re.findall(r"  PIN (\w+)", text) == header
    assert re.search(rf"module {name} \((.*)\);", model).group(1).split(", ") == header


def test_writers_refuse_a_missing_function_or_pin():
    ports = (Port("A", "input"), Port("Y", "output"))
    with pytest.raises(ValueError):
        verilog.module("cell", ports, {})
    with pytest.raises(ValueError):
        Port("A", "sideways")
    assert cdl.subckt("cell", ports, ["R1 A Y 1k"]).splitlines()[1] == "*.PININFO A:I Y:O"


def test_lef_refuses_a_cell_without_a_declared_pin():
    layout = devices.new_layout()
    entry = cells.lookup("bilt_unit_inv")
    cell = entry.kind.draw(layout, entry.name, entry.params)
    with pytest.raises(lef.LefError):
        lef.abstract(layout, cell, taper.PORTS + (Port("OUT", "output"),))


def test_a_column_of_unequal_slots_takes_the_widest_outline_and_the_slots_own_rails():
    layout = devices.new_layout()
    three = cells.lookup("bilt_taper3")
    four = cells.lookup("bilt_taper4")
    children = [entry.kind.draw(layout, entry.name, entry.params) for entry in (three, four)]
    cell = column.draw(layout, column.Column("mixed", ("bilt_taper3", "bilt_taper4")), children)
    widths = [child.dbbox_per_layer(layout.layer(*layers.PR_BOUNDARY)).right for child in children]
    assert lef.outline(layout, cell).right * layout.dbu == pytest.approx(max(widths))
    rails = lef.pin_regions(layout, cell)[("VDD", "Metal1")]
    spans = sorted((box.left * layout.dbu, box.right * layout.dbu) for box in lef.rectangles(rails))
    assert spans == [(0.0, pytest.approx(widths[0])), (0.0, pytest.approx(widths[1]))]


def test_a_column_refuses_slots_that_drive_an_output_differently():
    stack = column.Column("mixed", ("bilt_taper3", "bilt_taper4"))
    ports = column.ports(stack, [taper.PORTS, taper.PORTS])
    with pytest.raises(column.ColumnError):
        column.function(stack, [{"LINE": "~IN"}, {"LINE": "IN"}], ports)
