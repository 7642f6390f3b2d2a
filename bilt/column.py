"""Stacks and columns of slices, joined through their pins.

Slices are placed unrotated at a pitch of one slice height, bottom first. The channel tracks
and straps of neighbours must meet edge to edge at the same x, and the rails overlap, so both
join by abutment. Slots may differ in width; the column's outline is the widest, and its rail
pins are the slots' own, since a slot with an hbt section has a vdd rail only over its cmos
section. A joined port is a pin that each slot has apart from the channel, such as IN
of a stack of drivers, and is carried up the column on its own layer over the x range common
to every slot's pin.
"""

import re
from dataclasses import dataclass

import klayout.db as db

from bilt import layers, template as t
from bilt.slices import Port, port_names
from bilt.views import cdl, lef


class ColumnError(ValueError):
    pass


@dataclass(frozen=True)
class Column:
    name: str
    slots: tuple
    joined: tuple = ()


def channel_names():
    return {track.name for track in t.TRACKS} | {"VSS", "VDD"}


def shared(column):
    return channel_names() | set(column.joined)


def own_name(name, index):
    return f"{name}_{index}"


def ports(column, slot_ports):
    """Ports of the column: the channel's and the joined ones in the first slot's order, then
    every slot's own ports, each named with the slot's index. A shared port is an output where
    any slot drives it."""
    first = slot_ports[0]
    keep = shared(column)
    # a channel port that some slot drives is an output of the column, whichever slot is first
    driven = {port.name: port for others in slot_ports for port in others if port.direction == "output"}
    chosen = [driven.get(port.name, port) for port in first if port.name in keep]
    for index, others in enumerate(slot_ports[1:], start=1):
        names = set(port_names(others))
        lost = [port.name for port in chosen if port.name not in names]
        if lost:
            raise ColumnError(f"{column.name}: slot {index} has no port {' '.join(lost)}")
    for index, others in enumerate(slot_ports):
        chosen += [Port(own_name(port.name, index), port.direction, port.use) for port in others if port.name not in keep]
    return tuple(chosen)


def _pin_box(layout, cell, net, layer):
    region = lef.pin_regions(layout, cell).get((net, layer))
    if region is None:
        raise ColumnError(f"{cell.name} has no {net} pin on {layer}")
    return region.bbox()


def _check_track(layout, cell, track):
    box = _pin_box(layout, cell, track.name, track.layer).to_dtype(layout.dbu)
    expected = db.DBox(track.x0, 0, track.x1, t.HEIGHT)
    if box != expected:
        raise ColumnError(f"{cell.name}: the {track.name} pin on {track.layer} is {box}, not {expected}")


def draw_rail_pins(layout, canvas, child, y0):
    """The Metal1 rail pins of one slot, labelled in the column."""
    d = layout.dbu
    for (net, layer), region in lef.pin_regions(layout, child).items():
        if layer != lef.RAIL_LAYER or net not in ("VSS", "VDD"):
            continue
        for box in lef.rectangles(region):
            x0, y_bottom, x1, y_top = box.left * d, box.bottom * d, box.right * d, box.top * d
            # a rail centred on the outline's edge is labelled on its inner half
            edge = t.RAIL_WIDTH / 4
            label_y = min(max((y_bottom + y_top) / 2, edge), t.HEIGHT - edge)
            canvas.pin(layer, net, x0, y0 + y_bottom, x1, y0 + y_top, label_at=((x0 + x1) / 2, y0 + label_y))


def draw(layout, column, children):
    """children: the drawn cell of every slot, bottom first."""
    if len(children) != len(column.slots):
        raise ColumnError(f"{column.name}: {len(column.slots)} slots but {len(children)} cells")
    cell = layout.create_cell(column.name)
    canvas = t.Canvas(layout, cell)
    width = max(round(child.dbbox_per_layer(layout.layer(*layers.PR_BOUNDARY)).right, 3) for child in children)
    height = len(children) * t.HEIGHT

    for index, child in enumerate(children):
        for track in t.TRACKS:
            _check_track(layout, child, track)
        canvas.place(child, 0, index * t.HEIGHT)
        if index > 0:
            t.draw_vss_abutment(canvas, index * t.HEIGHT)
    canvas.box(layers.PR_BOUNDARY, 0, 0, width, height)

    # column pins: tracks and straps full height, the rails of every slot
    for track in t.TRACKS:
        canvas.pin(track.layer, track.name, track.x0, 0, track.x1, height)
    for index, child in enumerate(children):
        draw_rail_pins(layout, canvas, child, index * t.HEIGHT)

    keep = shared(column)
    for index, child in enumerate(children):
        for (net, layer), region in lef.pin_regions(layout, child).items():
            if net in keep:
                continue
            d = layout.dbu
            for box in lef.rectangles(region):
                canvas.pin(layer, own_name(net, index), box.left * d, index * t.HEIGHT + box.bottom * d,
                           box.right * d, index * t.HEIGHT + box.top * d)

    for net in column.joined:
        layer = next((name for name in layers.ROUTING
                      if all((net, name) in lef.pin_regions(layout, child) for child in children)), None)
        if layer is None:
            raise ColumnError(f"{column.name}: no layer holds a {net} pin in every slot")
        boxes = [_pin_box(layout, child, net, layer).moved(0, round(index * t.HEIGHT / layout.dbu))
                 for index, child in enumerate(children)]
        x0 = max(box.left for box in boxes)
        x1 = min(box.right for box in boxes)
        if x1 <= x0:
            raise ColumnError(f"{column.name}: the {net} pins of the slots share no x range")
        d = layout.dbu
        canvas.pin(layer, net, x0 * d, boxes[0].bottom * d, x1 * d, boxes[-1].top * d)
    return cell


def netlist(column, slot_ports, column_ports):
    """The column's subcircuit, one instance a slot; a slot's own ports get the slot's index."""
    names = port_names(column_ports)
    body = []
    for index, (child, ports_of_child) in enumerate(zip(column.slots, slot_ports)):
        nets = [port.name if port.name in names else own_name(port.name, index) for port in ports_of_child]
        body.append(f"X{index} {' '.join(nets)} {child}")
    return cdl.subckt(column.name, column_ports, body)


def function(column, slot_functions, column_ports, slot_ports=None):
    """Output functions of the column, from the slots that drive its outputs; a slot's own
    ports take the slot's index in them."""
    outputs = [port.name for port in column_ports if port.direction == "output"]
    keep = shared(column)
    found = {}
    for index, functions in enumerate(slot_functions):
        own = [port.name for port in slot_ports[index] if port.name not in keep] if slot_ports else []
        for output, expression in functions.items():
            for name in own:
                expression = re.sub(rf"\b{re.escape(name)}\b", own_name(name, index), expression)
            target = output if output in keep else own_name(output, index)
            if target not in outputs:
                continue
            if target in found and found[target] != expression:
                raise ColumnError(f"{column.name}: slots drive {target} with different functions")
            found[target] = expression
    return found
