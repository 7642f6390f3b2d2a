"""Writes doc/template.rst from the built GDS: python -m bilt.template_doc BUILD [--before FILE].

Every position, width and cut count in the tables is measured in the GDS under BUILD/gds; only
the current densities and the design currents come from bilt.template. With --widths it prints
the outline of every cell found under BUILD/gds instead, in the form that --before reads.
"""

import argparse
import glob
import os
import sys

import klayout.db as db

from bilt import cells, layers, measure, template as t
from bilt.views import lef


class DocError(RuntimeError):
    pass


def gds(build, name):
    path = os.path.join(build, "gds", f"{name}.gds")
    if not os.path.isfile(path):
        raise DocError(f"no GDS for {name} under {build}")
    return path


def label_pins(layout, cell):
    """Pin polygons in um by (net, layer), as merged boxes."""
    found = {}
    for (net, layer), shapes in lef.pin_regions(layout, cell).items():
        found[(net, layer)] = [polygon.bbox().to_dtype(layout.dbu) for polygon in shapes.merged().each()]
    return found


def fmt(value):
    return f"{value:.2f}"


def count_text(count):
    return f"{count} cut" if count == 1 else f"{count} cuts"


def reference_rows(layout, cell):
    bounds = measure.outline(layout, cell)
    nets = measure.Nets(layout, cell)
    pins = label_pins(layout, cell)
    rows = []

    # rails
    for (net, layer), boxes in sorted(pins.items()):
        if layer != "Metal1":
            continue
        for box in sorted(boxes, key=lambda b: b.bottom):
            if box.width() < bounds.width():
                continue
            rows.append((f"{net} rail", layer, f"y {fmt(box.bottom)} to {fmt(box.top)}", fmt(box.height()),
                         fmt(t.capacity(layer, box.height())), "taps, sources"))

    # buses, cut just left of the devices
    start, _ = measure.device_span(layout, cell)
    probe = start - 0.2
    spans = {}
    for name in ("Metal4", "Metal5"):
        for y0, y1 in measure.intervals_along(layout, cell, layers.ROUTING[name][0], probe):
            spans.setdefault((y0, y1), []).append(name)
    buses = []
    for (y0, y1), names in sorted(spans.items()):
        net = nets.at(names[0], probe, (y0 + y1) / 2)
        capacity = sum(t.capacity(name, y1 - y0) for name in names)
        buses.append((net, y0, y1))
        rows.append((f"{net} bus", " + ".join(names), f"y {fmt(y0)} to {fmt(y1)}", fmt(y1 - y0), fmt(capacity),
                     f"{t.bus_current(net):.1f}"))

    # straps and tracks, full height
    full = []
    for (net, layer), boxes in pins.items():
        for box in boxes:
            if abs(box.height() - bounds.height()) < 1e-6 and layer != "Metal1":
                full.append((box.left, net, layer, box))
    for _, net, layer, box in sorted(full):
        kind = "track" if layer == "Metal2" else "strap"
        current = f"{t.COLUMN_CURRENT[net]:.1f}" if kind == "strap" else "signal"
        rows.append((f"{net} {kind}", layer, f"x {fmt(box.left)} to {fmt(box.right)}", fmt(box.width()),
                     fmt(t.capacity(layer, box.width())), current))

    # landings: topvia1 cuts by net and bus
    straps = {net: box for _, net, layer, box in full if layer == "TopMetal1"}
    for net, y0, y1 in buses:
        strap = straps.get(net)
        if strap is None:
            continue
        box = (strap.left, y0, strap.right, y1)
        top = measure.cuts(layout, cell, "TopVia1", box)
        wrong = [cut for cut in top if nets.at("TopMetal1", cut.center().x, cut.center().y) != net]
        if wrong:
            raise DocError(f"{cell.name}: TopVia1 cuts in the {net} landing lie on another net")
        place = f"y {fmt(y0)} to {fmt(y1)}"
        current = f"{t.bus_current(net):.1f}"
        via4 = measure.cuts(layout, cell, "Via4", box)
        rows.append((f"{net} landing", "Via4", place, count_text(len(via4)),
                     fmt(len(via4) * t.CUT_CURRENT["Via4"]), current))
        rows.append((f"{net} landing", "TopVia1", place, count_text(len(top)),
                     fmt(len(top) * t.CUT_CURRENT["TopVia1"]), current))

    rows += tie_rows(layout, cell, nets, pins, bounds)
    return rows


def tie_rows(layout, cell, nets, pins, bounds, purpose=lambda box: "rail to bus",
             top_of=lambda net, box: t.stack_top(box.left, box.bottom, box.right, box.top)):
    """Rows of the rail ties: metal2 on a rail's net that overlaps its rail, with its cuts."""
    metal2 = measure.region(layout, cell, layers.METAL2)
    rails = [(net, box) for (net, layer), boxes in pins.items() if layer == "Metal1" for box in boxes]
    ties = []
    for polygon in metal2.each():
        box = polygon.bbox().to_dtype(layout.dbu)
        for net, rail in rails:
            inside = box & rail
            if inside.empty() or inside.height() <= 0:
                continue
            if nets.at("Metal2", box.center().x, box.center().y) == net and box.height() < bounds.height() / 2:
                ties.append((box.left, box.bottom, net, box))
    rows = []
    for _, _, net, box in sorted(ties, key=lambda item: (item[1], item[0])):
        clipped = box & bounds
        # a tie beside a landing ends on Metal4, and the landing's Via4 array joins the bus layers
        top = top_of(net, box)
        for rule in ("Via1", "Via2", "Via3", "Via4")[:layers.STACK.index(top)]:
            count = len(measure.cuts(layout, cell, rule, (box.left, box.bottom, box.right, box.top)))
            rows.append((f"{net} rail tie", rule, f"x {fmt(box.left)} to {fmt(box.right)}, "
                         f"y {fmt(clipped.bottom)} to {fmt(clipped.top)}", count_text(count),
                         fmt(count * t.CUT_CURRENT[rule]), purpose(box)))
    return rows


def hbt_rows(layout, cell):
    """Rows of the hbt section and its channel stacks, measured in a slice drawn on draw_hbt_frame."""
    nets = measure.Nets(layout, cell)
    npns = measure.instances(layout, cell, ("npn13G2",))["npn13G2"]
    if not npns:
        raise DocError(f"{cell.name} has no npn13G2")
    probe = min(box.left for box in npns) + 0.5
    rows = []

    # metal3 tracks and the vdd crossing across the hbt section
    for y0, y1 in measure.intervals_along(layout, cell, layers.METAL3, probe):
        net = nets.at("Metal3", probe, (y0 + y1) / 2)
        kind = "crossing" if net == "VDD" else "track"
        rows.append((f"{net} {kind}", "Metal3", f"y {fmt(y0)} to {fmt(y1)}", fmt(y1 - y0),
                     fmt(t.capacity("Metal3", y1 - y0)), f"{t.HBT_SLICE_CURRENT[net]:.2f}"))
    for y0, y1 in measure.intervals_along(layout, cell, layers.METAL4, probe):
        net = nets.at("Metal4", probe, (y0 + y1) / 2)
        names = [name for name in ("Metal4", "Metal5")
                 if (y0, y1) in measure.intervals_along(layout, cell, layers.ROUTING[name][0], probe)]
        rows.append((f"{net} bus", " + ".join(names), f"y {fmt(y0)} to {fmt(y1)}", fmt(y1 - y0),
                     fmt(sum(t.capacity(name, y1 - y0) for name in names)), f"{t.bus_current(net):.1f}"))

    # vss landings, with their own via4 over the hbt section
    for net, box, _ in t.hbt_landings():
        for rule in ("Via4", "TopVia1"):
            count = len(measure.cuts(layout, cell, rule, box))
            rows.append((f"{net} landing", rule, f"y {fmt(box[1])} to {fmt(box[3])}", count_text(count),
                         fmt(count * t.CUT_CURRENT[rule]), f"{t.bus_current(net):.1f}"))

    # stacks from the straps down to the metal3 tracks, in the channel
    for net, box, top in t.channel_stacks():
        found = nets.at("Metal3", (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
        if found != net:
            raise DocError(f"{cell.name}: the {net} stack in the channel lands on {found}")
        order = layers.STACK
        for lower, upper in zip(order[order.index("Metal3"):order.index(top)], order[order.index("Metal3") + 1:order.index(top) + 1]):
            rule = next(rule for rule, pair in t.CUT_BETWEEN.items() if pair == (lower, upper))
            count = len(measure.cuts(layout, cell, rule, box))
            rows.append((f"{net} channel stack", rule, f"x {fmt(box[0])} to {fmt(box[2])}, y {fmt(box[1])} to {fmt(box[3])}",
                         count_text(count), fmt(count * t.CUT_CURRENT[rule]), f"{t.HBT_SLICE_CURRENT[net]:.2f}"))

    # the vdd crossing's join to the vdd bus, and the ties: those over the hbt section return emitters
    pins = label_pins(layout, cell)
    cmos_start = min(box.left for box in pins[("VDD", "Metal1")])
    box = (cmos_start, t.VDD_CROSSING[0], cmos_start + 2.0, t.VDD_CROSSING[1])
    for rule in ("Via3", "Via4"):
        count = len(measure.cuts(layout, cell, rule, box))
        rows.append(("VDD crossing join", rule, f"x from {fmt(cmos_start)}", count_text(count),
                     fmt(count * t.CUT_CURRENT[rule]), f"{t.HBT_SLICE_CURRENT['VDD']:.2f}"))
    bounds = measure.outline(layout, cell)
    rows += tie_rows(layout, cell, nets, pins, bounds,
                     purpose=lambda box: "taps only" if box.left >= cmos_start else "emitter return",
                     top_of=lambda net, box: t.hbt_tie_top(net))
    return rows


def read_widths(path):
    """Cell outlines of an earlier build, and the comment on the file's first line that names it."""
    widths = {}
    note = None
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if number == 1 and line.startswith("#"):
                note = line.lstrip("#").strip()
                continue
            if not line.strip() or line.startswith("#"):
                continue
            parts = line.split()
            if len(parts) != 3:
                raise DocError(f"{path}:{number}: expected a cell, a width and a height")
            try:
                widths[parts[0]] = (float(parts[1]), float(parts[2]))
            except ValueError:
                raise DocError(f"{path}:{number}: {line.strip()!r} holds no numbers") from None
    if note is None:
        raise DocError(f"{path}: the first line does not say which build the widths come from")
    if not widths:
        raise DocError(f"{path}: no widths")
    return note, widths


def cell_rows(build, before):
    rows = []
    for name in cells.names():
        layout, cell = measure.read(gds(build, name))
        bounds = measure.outline(layout, cell)
        old = before.get(name)
        old_width = fmt(old[0]) if old else "new"
        if isinstance(cells.lookup(name), cells.Slice):
            gaps = []
            for kind, centres in measure.tap_centres(layout, cell).items():
                span = measure.device_span(layout, cell, measure.SERVED[kind])
                if span is None:
                    gaps.append(f"{kind} {len(centres)} (no device of its kind)")
                    continue
                between, ends = measure.tap_gaps(centres, *span)
                gaps.append(f"{kind} {fmt(between)} / {fmt(ends)}")
            taps = ", ".join(gaps)
        else:
            taps = "as its slices"
        rows.append((name, old_width, fmt(bounds.width()), fmt(bounds.height()), taps))
    return rows


def table(header, rows):
    grid = [header] + [tuple(row) for row in rows]
    widths = [max(len(row[i]) for row in grid) for i in range(len(header))]
    rule = "  ".join("=" * w for w in widths)
    lines = [rule, "  ".join(h.ljust(w) for h, w in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(c.ljust(w) for c, w in zip(row, widths)).rstrip() for row in grid[1:]]
    lines.append(rule)
    return lines


def document(build, before_path=None):
    note, before = read_widths(before_path) if before_path else (None, {})
    reference = cells.names("product")[0]
    layout, cell = measure.read(gds(build, reference))
    bounds = measure.outline(layout, cell)
    start, _ = measure.device_span(layout, cell)
    rails = db.Region()
    for (net, layer), boxes in label_pins(layout, cell).items():
        if layer == "Metal1":
            for box in boxes:
                rails.insert(box.to_itype(layout.dbu))
    inner = measure.region(layout, cell, layers.METAL1) - rails
    if inner.is_empty():
        raise DocError(f"{reference} has no Metal1 besides its rails")
    channel = inner.bbox().left * layout.dbu
    lines = [
        "Slice template",
        "==============",
        "",
        "Generated by ``python -m bilt.template_doc`` from the GDS of a build (``make views`` writes it",
        "again). Every position, width and cut count below is measured in the GDS.",
        "",
        "Slices are 7.56 um tall and stack unrotated into columns. Positions are in um from the lower",
        "left corner of the slice outline. The channel, from x = 0, holds the Metal2 line tracks under",
        "the VDD strap, the VBIAS strap and the VCC strap. The VSS strap runs over the devices at the",
        "same x in every slice, because the VSS buses pass under it in every section. Every source",
        "reaches its bus through its own stack, and its Metal1 pad runs on to its rail, so that the rails",
        "join the buses at every source column as well as at the rail ties. Every landing of a strap on",
        "its bus has full Via4 and TopVia1 arrays, and a source stack under a landing ends on Metal4.",
        "Two VSS landings that meet at the edge between abutted slices share one TopVia1 array: each",
        "slice draws its row one cut pitch from its outline, and the column draws the row on the edge.",
        "",
        "Capacities follow the current-density rule of the plan (Metal1 1 mA/um, Metal2 to Metal5",
        "2 mA/um, TopMetal1 15 mA/um, 0.4 mA a cut for Via1 to Via4, 1.4 mA for TopVia1). Strap currents",
        "are the column design currents at the maximum toggle rate, and bus currents are one slice's.",
        "",
        "Features",
        "--------",
        "",
        f"Measured in the GDS of {reference}, which is {fmt(bounds.width())} um wide. The channel holds no Metal1",
        f"besides the rails: the first other Metal1 (the rail ties) starts at x = {fmt(channel)}, and the first",
        f"device at x = {fmt(start)}.",
        "",
    ]
    header = ("feature", "layer", "position (um)", "width (um)", "capacity (mA)", "design current (mA)")
    lines += table(header, reference_rows(layout, cell))
    hbt = "bilt_bias_reference"
    layout, cell = measure.read(gds(build, hbt))
    lines += [
        "",
        "HBT sections",
        "------------",
        "",
        "An HBT section lies between the channel and the first CMOS section. It has no NWell and no VDD",
        "rail, and it holds npn13G2 devices (Nx = 1, le = 0.9 um) with their origin at y = 3.555, whose",
        "substrate rings meet pSD drawn from the lower rail's ptap1. VCC and VBIAS run on Metal3 tracks",
        "from stacks under their straps in the channel across the HBT section, and end before the first",
        "CMOS section. VDD crosses on Metal3 between them, from a stack under the VDD strap to the VDD bus",
        "of the CMOS section, because every slice needs VDD for its ntap1. The VSS buses run through every",
        "section, and the VSS strap lands on them as in a CMOS section. The rail ties stand in the",
        "CMOS section, because the VCC track passes over the lower rail's tie height. The crossing joins",
        "the VDD bus through one Via3 and one Via4 array over their whole overlap, and the VDD rail tie",
        "stops on the crossing under them.",
        "",
        f"Measured in the GDS of {hbt}, at x = {fmt(min(box.left for box in measure.instances(layout, cell, ('npn13G2',))['npn13G2']) + 0.5)}",
        "(the first npn13G2). Track currents are one HBT slice's. A slice that draws more than its VCC",
        "track carries needs a Metal4 and Metal5 VCC bus over its HBT section, which no slice draws yet.",
        "",
    ]
    lines += table(header, hbt_rows(layout, cell))
    lines += [
        "",
        "Landings",
        "--------",
        "",
        "``bilt.measure.landing_faults`` finds the landings of the supply nets (VDD, VSS, VCC and VBIAS,",
        "by their labelled connectivity) in the GDS, and ``tests/test_vias.py`` holds every product cell",
        "to it. A footprint is a rectangle where a net's metal on two adjacent layers overlaps. Where both",
        "layers have the same outline, as the two layers of a bus or two pads of one stack do, the overlap",
        "is no landing by itself. The footprints that land on its upper layer are carried down through it,",
        "so that a bus joins its layers under each strap, and where nothing lands on its upper layer, the",
        "footprints on its lower layer are carried up. Every footprint must hold the full array of its cut",
        "layer: the most cuts of the size and array spacing below that fit where both metals, each less its",
        "own enclosure, overlap within the footprint. A net that carries two labels fails, and so does the",
        "cut that joins them. Metal inside the kit's device cells is left out.",
        "",
    ]
    rule_rows = [(rule, f"{lower} to {upper}", *(fmt(value) for value in t.CUT_RULES[rule]))
                 for rule, (lower, upper) in t.CUT_BETWEEN.items()]
    lines += table(("cut layer", "between", "size (um)", "spacing (um)", "lower enclosure (um)",
                    "upper enclosure (um)"), rule_rows)
    lines += [
        "",
        "Cells",
        "-----",
        "",
        f"Outlines of every cell. The taps column gives, for each kind, the largest distance between",
        f"neighbouring tap centres and the largest distance from an end of the device span to the",
        f"nearest tap, both in um, against the template's tap pitch of {fmt(t.TAP_PITCH)} um and half of it.",
    ]
    if before:
        lines.append(f"The widths before are {note}.")
    lines.append("")
    header = ("cell", "width before", "width", "height", "taps: largest gap / end reach")
    lines += table(header, cell_rows(build, before))
    lines.append("")
    return "\n".join(lines)


def widths(build):
    lines = []
    for path in sorted(glob.glob(os.path.join(build, "gds", "*.gds"))):
        layout, cell = measure.read(path)
        bounds = measure.outline(layout, cell)
        lines.append(f"{cell.name} {fmt(bounds.width())} {fmt(bounds.height())}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("build")
    parser.add_argument("--before")
    parser.add_argument("--widths", action="store_true")
    args = parser.parse_args(argv)
    try:
        text = widths(args.build) if args.widths else document(args.build, args.before)
    except (DocError, measure.MeasureError) as error:
        print(f"template_doc: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
