"""Figures read from a drawn layout: nets of metal shapes, cut counts, landings, wire extents and tap gaps."""

from dataclasses import dataclass

import klayout.db as db

from bilt import layers
from bilt.template import CUT_BETWEEN, CUT_LAYERS, CUT_RULES, cut_count

SUPPLIES = ("VDD", "VSS", "VCC", "VBIAS")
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
    """Metal connectivity of a cell from Metal1 to TopMetal1, named by the labels on each layer.

    A net that carries several different labels is named by all of them, joined by commas.
    Cut layers named in without are left out of the connectivity.
    """

    def __init__(self, layout, cell, without=()):
        self.layout = layout
        self.cell = cell
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        self.metal = {}
        below = None
        for name in layers.STACK:
            drawing, _, text = layers.ROUTING[name]
            metal = self.l2n.make_layer(layout.layer(*drawing), name)
            label = self.l2n.make_text_layer(layout.layer(*text), f"{name}_text")
            self.l2n.connect(metal)
            self.l2n.connect(metal, label)
            if below is not None and rule_between(below[0], name) not in without:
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

    def labels_at(self, name, x, y):
        net = self.l2n.probe_net(self.metal[name], db.DPoint(x, y))
        return labels(net.name) if net is not None else []

    def supplies(self):
        """The top cell's nets that carry a supply label, as (net, its labels)."""
        found = []
        for circuit in self.l2n.netlist().each_circuit():
            top = circuit.name == self.cell.name
            for net in circuit.each_net():
                names = labels(net.name)
                if not set(names) & set(SUPPLIES):
                    continue
                if top:
                    found.append((net, names))
                elif net.pin_count() == 0:
                    # the landings are read from the top cell's nets, which would not hold this one
                    raise MeasureError(f"{self.cell.name}: a {net.name} net inside {circuit.name} is not joined to the top cell")
        if not found:
            raise MeasureError(f"{self.cell.name} has no {', '.join(SUPPLIES)} label on its metal")
        return found

    def shapes(self, net, name):
        return self.l2n.shapes_of_net(net, self.metal[name], True)


def labels(name):
    return sorted(set(part for part in (name or "").split(",") if part))


def rule_between(lower, upper):
    return next(rule for rule, pair in CUT_BETWEEN.items() if pair == (lower, upper))


def cuts(layout, cell, rule, box=None):
    """Cut shapes of one via layer, as boxes in um, optionally only those inside box."""
    found = []
    for polygon in region(layout, cell, CUT_LAYERS[rule]).each():
        cut = polygon.bbox().to_dtype(layout.dbu)
        if box is None or db.DBox(*box).contains(cut.center()):
            found.append(cut)
    return found


@dataclass(frozen=True)
class Landing:
    """One via layer of one landing: its footprint in um, the cuts in it and the full array's count."""

    net: str
    rule: str
    box: tuple
    found: int
    full: int

    @property
    def place(self):
        x0, y0, x1, y1 = (f"{value:.3f}".rstrip("0").rstrip(".") for value in self.box)
        return f"x {x0} to {x1}, y {y0} to {y1}"

    def line(self, cell_name):
        return f"{cell_name}: {self.net} {self.rule} at {self.place}: {self.found} of {self.full} cuts"


def own_metal(layout, cell, name):
    """Merged metal of one routing layer without the shapes of the kit's device cells, whose own cuts are no landings."""
    shapes = db.RecursiveShapeIterator(layout, cell, layout.layer(*layers.ROUTING[name][0]))
    shapes.unselect_cells([other.cell_index() for other in layout.each_cell() if other.is_proxy()])
    return db.Region(shapes).merged()


def cut_centres(layout, cell, rule):
    return [polygon.bbox().center() for polygon in region(layout, cell, CUT_LAYERS[rule]).each()]


def overlaps(metal):
    """Overlaps of a net's metal on the two layers of each cut layer, as (footprints, doubles) by cut layer.

    An overlap whose two layers have the same outline there (a bus drawn on both layers, or two
    pads of one stack) is a double: it is no landing by itself.
    """
    footprints, doubles = {}, {}
    for rule, (lower, upper) in CUT_BETWEEN.items():
        footprints[rule], doubles[rule] = [], []
        for polygon in (metal[lower] & metal[upper]).merged().each():
            piece = db.Region(polygon)
            apart = metal[lower].interacting(piece) ^ metal[upper].interacting(piece)
            (doubles if apart.is_empty() else footprints)[rule].append(piece)
    return footprints, doubles


def within(piece, outer):
    return piece.bbox().inside(outer.bbox()) and (piece - outer).is_empty()


def carried(footprints, doubles, index, double, step):
    """Footprints on the cut layer index + step that lie on a double, through doubles of the same outline."""
    rules = list(CUT_BETWEEN)
    other = index + step
    if not 0 <= other < len(rules):
        return []
    rule = rules[other]
    found = [piece for piece in footprints[rule] if within(piece, double)]
    for piece in doubles[rule]:
        if (piece ^ double).is_empty():
            found += carried(footprints, doubles, other, piece, step)
    return found


def net_landings(layout, name, metal, centres):
    """Every landing of one net's metal, each judged on its own cut layer and on the doubles it lands on.

    A double carries the footprints of the landings on its upper layer down through it, so that
    both layers of a bus take a strap's current under the strap. A double with nothing landing
    on its upper layer carries the landings on its lower layer up through it instead.
    """
    dbu = layout.dbu
    footprints, doubles = overlaps(metal)
    judged = []
    for index, rule in enumerate(CUT_BETWEEN):
        pieces = list(footprints[rule])
        for double in doubles[rule]:
            pieces += carried(footprints, doubles, index, double, 1) or carried(footprints, doubles, index, double, -1)
        if not pieces:
            continue
        lower, upper = CUT_BETWEEN[rule]
        _, _, lower_enclosure, upper_enclosure = CUT_RULES[rule]
        room = metal[lower].sized(-round(lower_enclosure / dbu)) & metal[upper].sized(-round(upper_enclosure / dbu))
        for piece in pieces:
            box = piece.bbox()
            place = box.to_dtype(dbu)
            if not piece.is_box():
                raise MeasureError(f"{name} {rule} footprint within {place} is no rectangle")
            inside = (piece & room).merged()
            if inside.is_empty():
                full = 0
            elif inside.is_box():
                span = inside.bbox().to_dtype(dbu)
                full = cut_count(span.width(), rule) * cut_count(span.height(), rule)
            else:
                raise MeasureError(f"{name} {rule}: the room for cuts in {place} is no rectangle")
            found = sum(1 for point in centres[rule] if box.contains(point))
            corners = tuple(round(value, 3) for value in (place.left, place.bottom, place.right, place.top))
            judged.append(Landing(name, rule, corners, found, full))
    return judged


def landings(layout, cell, nets=None):
    """Every landing of every supply net of cell, found in its metal; a net carrying several labels is left out."""
    outline(layout, cell)
    nets = nets or Nets(layout, cell)
    own = {name: own_metal(layout, cell, name) for name in layers.STACK}
    centres = {rule: cut_centres(layout, cell, rule) for rule in CUT_BETWEEN}
    found = []
    for net, names in nets.supplies():
        if len(names) > 1:
            continue
        metal = {name: (nets.shapes(net, name) & own[name]).merged() for name in layers.STACK}
        found += net_landings(layout, names[0], metal, centres)
    return sorted(found, key=lambda item: (item.net, list(CUT_BETWEEN).index(item.rule), item.box))


def short_faults(layout, cell, nets):
    """Lines naming every net that carries several labels, and every cut that joins two of them."""
    lines = [f"{cell.name}: one net carries the labels {' and '.join(names)}"
             for _, names in nets.supplies() if len(names) > 1]
    if not lines:
        return lines
    for rule, (lower, upper) in CUT_BETWEEN.items():
        apart = Nets(layout, cell, without=(rule,))
        for point in cut_centres(layout, cell, rule):
            x, y = point.x * layout.dbu, point.y * layout.dbu
            below, above = apart.labels_at(lower, x, y), apart.labels_at(upper, x, y)
            if below and above and below != above:
                lines.append(f"{cell.name}: a {rule} cut at x {x:.3f}, y {y:.3f} joins {','.join(below)} "
                             f"to {','.join(above)}")
    return lines


def landing_faults(layout, cell):
    """Lines naming every landing short of its full via array, and every cut that joins two labelled nets."""
    outline(layout, cell)
    nets = Nets(layout, cell)
    lines = short_faults(layout, cell, nets)
    lines += [landing.line(cell.name) for landing in landings(layout, cell, nets) if landing.found < landing.full]
    return lines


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
