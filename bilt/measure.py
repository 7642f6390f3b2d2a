"""Figures read from a drawn layout: nets of metal shapes, cut counts, wire extents and tap gaps."""

import klayout.db as db

from bilt import layers
from bilt.template import CUT_LAYERS

TAPS = ("ptap1", "ntap1")
DEVICES = ("nmos", "pmos", "npn13G2")
# the devices that each tap kind serves: ntap1 biases the nwell of the cmos sections only
SERVED = {"ptap1": DEVICES, "ntap1": ("nmos", "pmos")}


class MeasureError(RuntimeError):
    pass


def read(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise MeasureError(f"{path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise MeasureError(f"{path}: {len(tops)} top cells, not one")
    return layout, tops[0]


def region(layout, cell, spec):
    return db.Region(cell.begin_shapes_rec(layout.layer(*spec))).merged()


def outline(layout, cell):
    box = region(layout, cell, layers.PR_BOUNDARY).bbox()
    if box.empty():
        raise MeasureError(f"{cell.name} has no prBoundary")
    return box.to_dtype(layout.dbu)


class Nets:
    """Metal connectivity of a cell from Metal1 to TopMetal1, named by the labels on each layer."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        self.metal = {}
        below = None
        for name in layers.STACK:
            drawing, _, text = layers.ROUTING[name]
            metal = self.l2n.make_layer(layout.layer(*drawing), name)
            label = self.l2n.make_text_layer(layout.layer(*text), f"{name}_text")
            self.l2n.connect(metal)
            self.l2n.connect(metal, label)
            if below is not None:
                cut = self.l2n.make_layer(layout.layer(*layers.CUTS[(below[0], name)]), f"{below[0]}_{name}")
                self.l2n.connect(cut)
                self.l2n.connect(below[1], cut)
                self.l2n.connect(cut, metal)
            self.metal[name] = metal
            below = (name, metal)
        self.l2n.extract_netlist()

    def at(self, name, x, y):
        """Name of the net of the name metal at (x, y) in um, or None where there is no metal."""
        net = self.l2n.probe_net(self.metal[name], db.DPoint(x, y))
        if net is None:
            return None
        return net.name or net.expanded_name()


def cuts(layout, cell, rule, box=None):
    """Cut shapes of one via layer, as boxes in um, optionally only those inside box."""
    found = []
    for polygon in region(layout, cell, CUT_LAYERS[rule]).each():
        cut = polygon.bbox().to_dtype(layout.dbu)
        if box is None or db.DBox(*box).contains(cut.center()):
            found.append(cut)
    return found


def intervals_along(layout, cell, spec, x):
    """y extents, in um, of the shapes of one layer that the vertical line at x cuts."""
    shapes = region(layout, cell, spec)
    bounds = outline(layout, cell)
    probe = db.DBox(x - 0.001, bounds.bottom - 1.0, x + 0.001, bounds.top + 1.0)
    hits = (shapes & db.Region(probe.to_itype(layout.dbu))).merged()
    extents = [polygon.bbox().to_dtype(layout.dbu) for polygon in hits.each()]
    return sorted((round(box.bottom, 3), round(box.top, 3)) for box in extents)


def instances(layout, cell, basic_names):
    """Boxes in um of the instances in cell whose child cell is one of basic_names (as the kit's PCells name them)."""
    found = {name: [] for name in basic_names}
    for instance in cell.each_inst():
        child = layout.cell(instance.cell_index)
        name = child.name.split("$")[0]
        if name in found:
            found[name].append(instance.dbbox())
    return found


def tap_centres(layout, cell):
    """x centres of the ptap1 and ntap1 instances, sorted."""
    return {name: sorted(round(box.center().x, 3) for box in boxes)
            for name, boxes in instances(layout, cell, TAPS).items()}


def device_span(layout, cell, kinds=DEVICES):
    """x extent of the instances of kinds, or None where the cell has none of them."""
    boxes = [box for group in instances(layout, cell, kinds).values() for box in group]
    if not boxes:
        return None
    return min(box.left for box in boxes), max(box.right for box in boxes)


def tap_gaps(centres, start, end):
    """Largest distance between neighbouring tap centres, and largest from the span's ends to the nearest tap."""
    if not centres:
        raise MeasureError("no tap of this kind")
    between = max((b - a for a, b in zip(centres, centres[1:])), default=0.0)
    ends = max(centres[0] - start, end - centres[-1], 0.0)
    return round(between, 3), round(ends, 3)


def tap_faults(layout, cell, pitch):
    """Lines naming every tap kind whose gap exceeds pitch, or whose end reach exceeds half of it."""
    if device_span(layout, cell) is None:
        raise MeasureError(f"{cell.name} has no nmos, pmos or npn13G2 instance")
    faults = []
    for name, centres in tap_centres(layout, cell).items():
        if not centres:
            faults.append(f"{cell.name}: no {name}")
            continue
        span = device_span(layout, cell, SERVED[name])
        if span is None:
            continue
        between, ends = tap_gaps(centres, *span)
        if between > pitch + 1e-6:
            faults.append(f"{cell.name}: {name} centres {between:.3f} um apart, over the pitch of {pitch} um")
        if ends > pitch / 2 + 1e-6:
            faults.append(f"{cell.name}: a device lies {ends:.3f} um beyond its last {name}, over {pitch / 2} um")
    return faults
