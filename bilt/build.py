"""Writes every cell's GDS and views: python -m bilt.build [--out build] [CELL ...]."""

import argparse
import os
import sys

import klayout.db as db

from bilt import cells, devices, template as t
from bilt.slices import inverters
from bilt.views import lef


def stack_layout(layout, name, child, count):
    """count copies of child, one above the other, with their IN pins joined on Metal2."""
    cell = layout.create_cell(name)
    canvas = t.Canvas(layout, cell)
    width = round(child.dbbox_per_layer(layout.layer(*t.layers.PR_BOUNDARY)).right, 3)
    for index in range(count):
        canvas.place(child, 0, index * t.HEIGHT)
    canvas.box(t.layers.PR_BOUNDARY, 0, 0, width, count * t.HEIGHT)
    in_pin = inverters.in_pin_box(child, layout)
    x0, y0, x1, y1 = in_pin
    canvas.pin("Metal2", "IN", x0, y0, x1, (count - 1) * t.HEIGHT + y1)
    for track in t.TRACKS:
        canvas.pin(track.layer, track.name, track.x0, 0, track.x1, count * t.HEIGHT)
    return cell, width


def stack_netlist(name, child, count):
    ports = " ".join(inverters.PORTS)
    lines = [f".SUBCKT {name} {ports}"]
    lines += [f"X{index} {ports} {child}" for index in range(count)]
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)


def build_cell(name, out):
    chains = cells.chains()
    layout = devices.new_layout()
    if name in chains:
        stages, inverting = chains[name]
        cell, width = inverters.layout_cell(layout, name, stages)
        cdl = inverters.netlist(name, stages)
        verilog = inverters.verilog(name, inverting)
    elif name in cells.STACKS:
        child_name, count = cells.STACKS[name]
        stages, inverting = chains[child_name]
        child, _ = inverters.layout_cell(layout, child_name, stages)
        cell, width = stack_layout(layout, name, child, count)
        cdl = inverters.netlist(child_name, stages) + stack_netlist(name, child_name, count)
        verilog = inverters.verilog(name, inverting)
    else:
        raise SystemExit(f"build: no cell named {name}")
    gds = os.path.join(out, "gds", f"{name}.gds")
    os.makedirs(os.path.dirname(gds), exist_ok=True)
    layout.write(gds)
    # views of the study's own cells stay apart from the product views that [[rebuilt]] compares
    views = os.path.join(out, "views") if name in cells.PRODUCT else os.path.join(out, "sweep", "views")
    write(os.path.join(views, "cdl", f"{name}.cdl"), cdl)
    write(os.path.join(views, "verilog", f"{name}.v"), verilog)
    write(os.path.join(views, "lef", f"{name}.lef"), lef.abstract(layout, cell, inverters.PORTS, inverters.DIRECTIONS))
    return width


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    names = args.cells or list(cells.SWEEP + cells.PRODUCT)
    for name in names:
        width = build_cell(name, args.out)
        print(f"{name}: {width:.2f} x {t.HEIGHT:.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
