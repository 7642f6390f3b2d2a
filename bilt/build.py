"""Writes every cell's GDS and views: python -m bilt.build [--out build] [CELL ...]."""

import argparse
import os
import sys

from bilt import cells, column, devices, layers
from bilt.views import cdl, lef, verilog


class BuildError(RuntimeError):
    pass


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)


def slice_views(layout, entry):
    kind = entry.kind
    cell = kind.draw(layout, entry.name, entry.params)
    return (cell, kind.PORTS, cdl.subckt(entry.name, kind.PORTS, kind.circuit(entry.params)),
            kind.function(entry.params))


def column_views(layout, entry):
    drawn = {}
    for name in dict.fromkeys(entry.slots):
        slot = cells.lookup(name)
        if not isinstance(slot, cells.Slice):
            raise BuildError(f"{entry.name}: slot {name} is no slice")
        drawn[name] = slice_views(layout, slot)
    slot_ports = [drawn[name][1] for name in entry.slots]
    ports = column.ports(entry, slot_ports)
    cell = column.draw(layout, entry, [drawn[name][0] for name in entry.slots])
    text = "".join(drawn[name][2] for name in drawn)
    text += column.netlist(entry, slot_ports, ports)
    function = column.function(entry, [drawn[name][3] for name in entry.slots], ports, slot_ports)
    return cell, ports, text, function


def build_cell(name, out):
    entry = cells.lookup(name)
    layout = devices.new_layout()
    if isinstance(entry, cells.Slice):
        cell, ports, netlist, function = slice_views(layout, entry)
    else:
        cell, ports, netlist, function = column_views(layout, entry)
    gds = os.path.join(out, "gds", f"{name}.gds")
    os.makedirs(os.path.dirname(gds), exist_ok=True)
    layout.write(gds)
    # views of the study's own cells stay apart from the product views that [[rebuilt]] compares
    views = os.path.join(out, "views") if cells.group_of(name) == "product" else os.path.join(out, "sweep", "views")
    write(os.path.join(views, "cdl", f"{name}.cdl"), netlist)
    write(os.path.join(views, "verilog", f"{name}.v"), verilog.module(name, ports, function))
    write(os.path.join(views, "lef", f"{name}.lef"), lef.abstract(layout, cell, ports))
    box = cell.dbbox_per_layer(layout.layer(*layers.PR_BOUNDARY))
    return box.width(), box.height()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    for name in args.cells or cells.names():
        try:
            width, height = build_cell(name, args.out)
        except KeyError as error:
            raise SystemExit(f"build: {error.args[0]}")
        print(f"{name}: {width:.2f} x {height:.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
