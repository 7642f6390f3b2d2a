"""LEF abstracts (CLASS BLOCK) written from a cell's layout: pins from the pin purpose, the rest as OBS."""

import klayout.db as db

from bilt import layers

POWER = {"VDD": "POWER", "VCC": "POWER", "VSS": "GROUND"}
DIRECTION = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}


class LefError(RuntimeError):
    pass


def _rectangles(region):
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


def abstract(layout, cell, ports, directions):
    boundary = db.Region(cell.begin_shapes_rec(layout.layer(*layers.PR_BOUNDARY))).bbox()
    if boundary.empty():
        raise LefError(f"{cell.name} has no prBoundary")
    if boundary.left != 0 or boundary.bottom != 0:
        raise LefError(f"{cell.name}: the prBoundary does not start at the origin")
    pins = pin_regions(layout, cell)
    named = {net for net, _ in pins}
    missing = [port for port in ports if port not in named]
    if missing:
        raise LefError(f"{cell.name}: no pin for {' '.join(missing)}")
    d = layout.dbu
    lines = [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        f"MACRO {cell.name}",
        "  CLASS BLOCK ;",
        f"  ORIGIN 0 0 ;",
        f"  FOREIGN {cell.name} 0 0 ;",
        f"  SIZE {boundary.right * d:.3f} BY {boundary.top * d:.3f} ;",
    ]
    for port in ports:
        lines.append(f"  PIN {port}")
        lines.append(f"    DIRECTION {DIRECTION[directions.get(port, 'B')]} ;")
        lines.append(f"    USE {POWER.get(port, 'SIGNAL')} ;")
        lines.append("    PORT")
        for name in layers.ROUTING:
            region = pins.get((port, name))
            if region is None:
                continue
            lines.append(f"      LAYER {name} ;")
            lines += [f"        RECT {_fmt(layout, box)} ;" for box in _rectangles(region)]
        lines.append("    END")
        lines.append(f"  END {port}")
    lines.append("  OBS")
    for name, (drawing, _, _) in layers.ROUTING.items():
        metal = db.Region(cell.begin_shapes_rec(layout.layer(*drawing)))
        taken = db.Region()
        for (_, layer), region in pins.items():
            if layer == name:
                taken += region
        rest = metal - taken
        if rest.is_empty():
            continue
        lines.append(f"    LAYER {name} ;")
        lines += [f"      RECT {_fmt(layout, box)} ;" for box in _rectangles(rest)]
    lines.append("  END")
    lines.append(f"END {cell.name}")
    lines.append("END LIBRARY")
    return "\n".join(lines) + "\n"
