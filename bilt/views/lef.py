"""LEF abstracts (CLASS BLOCK) from a cell's layout and its port declaration.

Pins are the pin-purpose shapes under each port's labels, clipped to the outline. The rails'
nets (VSS and VDD) take SHAPE ABUTMENT, with the Metal1 rails in one PORT and the straps in
another. Each layer's other metal is covered by its bounding box in the outline less that
layer's pins, which leaves a few rectangles a layer.
"""

import klayout.db as db

from bilt import layers
from bilt.slices import port_names

USE = {"signal": "SIGNAL", "power": "POWER", "ground": "GROUND", "analog": "ANALOG"}
DIRECTION = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}
RAIL_LAYER = "Metal1"


class LefError(RuntimeError):
    pass


def rectangles(region):
    boxes = []
    for polygon in region.merged().each():
        for part in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            box = part.bbox()
            if part.area() != box.area():
                raise LefError(f"a shape at {box} is not Manhattan")
            boxes.append(box)
    return sorted(boxes, key=lambda b: (b.left, b.bottom, b.right, b.top))


def _fmt(layout, box):
    d = layout.dbu
    return f"{box.left * d:.3f} {box.bottom * d:.3f} {box.right * d:.3f} {box.top * d:.3f}"


def pin_regions(layout, cell):
    """Pin shapes of the top cell by (net, layer), found under the labels of each routing layer."""
    found = {}
    for name, (_, pin, text) in layers.ROUTING.items():
        pins = db.Region(cell.begin_shapes_rec(layout.layer(*pin)))
        pins.merge()
        for shape in cell.shapes(layout.layer(*text)).each():
            if not shape.is_text():
                continue
            point = db.Point(shape.text.x, shape.text.y)
            hit = pins.interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
            if hit.is_empty():
                raise LefError(f"label {shape.text.string} on {name} lies on no pin shape")
            found.setdefault((shape.text.string, name), db.Region()).insert(hit)
    return found


def outline(layout, cell):
    boundary = db.Region(cell.begin_shapes_rec(layout.layer(*layers.PR_BOUNDARY))).bbox()
    if boundary.empty():
        raise LefError(f"{cell.name} has no prBoundary")
    if boundary.left != 0 or boundary.bottom != 0:
        raise LefError(f"{cell.name}: the prBoundary does not start at the origin")
    return boundary


def _port(layout, name, region):
    lines = ["    PORT", f"      LAYER {name} ;"]
    lines += [f"        RECT {_fmt(layout, box)} ;" for box in rectangles(region)]
    lines.append("    END")
    return lines


def abstract(layout, cell, ports):
    boundary = outline(layout, cell)
    inside = db.Region(boundary)
    pins = {key: (region & inside) for key, region in pin_regions(layout, cell).items()}
    named = {net for net, _ in pins}
    missing = [name for name in port_names(ports) if name not in named]
    if missing:
        raise LefError(f"{cell.name}: no pin for {' '.join(missing)}")
    d = layout.dbu
    lines = [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        f"MACRO {cell.name}",
        "  CLASS BLOCK ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell.name} 0 0 ;",
        f"  SIZE {boundary.right * d:.3f} BY {boundary.top * d:.3f} ;",
    ]
    for port in ports:
        shapes = [(name, pins[(port.name, name)]) for name in layers.ROUTING if (port.name, name) in pins]
        is_rail = port.use in ("power", "ground")
        rails = [(name, region) for name, region in shapes if is_rail and name == RAIL_LAYER]
        others = [(name, region) for name, region in shapes if not (is_rail and name == RAIL_LAYER)]
        lines.append(f"  PIN {port.name}")
        lines.append(f"    DIRECTION {DIRECTION[port.direction]} ;")
        lines.append(f"    USE {USE[port.use]} ;")
        if rails:
            lines.append("    SHAPE ABUTMENT ;")
        for name, region in rails:
            lines += _port(layout, name, region)
        if others:
            lines.append("    PORT")
            for name, region in others:
                lines.append(f"      LAYER {name} ;")
                lines += [f"        RECT {_fmt(layout, box)} ;" for box in rectangles(region)]
            lines.append("    END")
        lines.append(f"  END {port.name}")
    lines.append("  OBS")
    for name, (drawing, _, _) in layers.ROUTING.items():
        metal = db.Region(cell.begin_shapes_rec(layout.layer(*drawing)))
        taken = db.Region()
        for (_, layer), region in pins.items():
            if layer == name:
                taken += region
        rest = (metal - taken) & inside
        if rest.is_empty():
            continue
        cover = (db.Region(rest.bbox()) & inside) - taken
        lines.append(f"    LAYER {name} ;")
        lines += [f"      RECT {_fmt(layout, box)} ;" for box in rectangles(cover)]
    lines.append("  END")
    lines.append(f"END {cell.name}")
    lines.append("END LIBRARY")
    return "\n".join(lines) + "\n"
