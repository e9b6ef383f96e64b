"""Equaliser supply straps and via stacks"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import BUS, LAYER, WIRES, frange, grid, label, rect, record, shapes, via2, via3  # noqa: E402

# Kit rules for the top cut and metal
VIA4 = 0.8
VIA4_PITCH = 1.6
M4_AROUND_VIA4 = 0.19
M5_AROUND_VIA4 = 0.31
BAR = 1.2            # m4 under a row of via4, 0.8 plus 0.19 a side rounded up
PAD = 0.8            # m3 pad height of a via2 and via3 stack, for the 0.24 um2 area rule
EDGE = 1.0           # pin patches and the first via4 stand this far in from the block's ends
M5_SPACE = 1.6
# vss plane above the bus tracks, clear of the lowest device, and its fingers down through the vdd strip
PLANE_FLOOR = 13.6
FINGER = 4.0
FINGER_PITCH = 40.0


def via4(cell, x, y):
    x, y = grid(x), grid(y)
    rect(cell, "via4", x - VIA4 / 2, y - VIA4 / 2, x + VIA4 / 2, y + VIA4 / 2)


def via4_row(cell, x0, x1, y):
    """As many via4 as fit between x0 and x1 at the kit's pitch, centred; returns their x"""
    span = x1 - x0 - VIA4
    count = int(span / VIA4_PITCH + 1e-6) + 1
    if span < 0:
        raise ValueError(f"no room for a via4 between {x0:.2f} and {x1:.2f}")
    start = (x0 + x1) / 2 - (count - 1) * VIA4_PITCH / 2
    xs = [grid(start + k * VIA4_PITCH) for k in range(count)]
    for x in xs:
        via4(cell, x, y)
    return xs


def bar_span(xs):
    """Ends of the m4 bar over a row of stacks, widened to hold one via4"""
    x0 = min(xs) - 0.17
    x1 = max(xs) + 0.17
    least = VIA4 + 2 * M4_AROUND_VIA4
    if x1 - x0 < least:
        x0, x1 = (x0 + x1) / 2 - least / 2, (x0 + x1) / 2 + least / 2
    return x0, x1


def tower(cell, net, y, xs):
    """Stacked via2 and via3 at each x on an m2 strap, an m4 bar across them and via4 up to the m5 plane"""
    for x in xs:
        via2(cell, x, y)
        via3(cell, x, y)
        rect(cell, "m3", x - 0.17, y - PAD / 2, x + 0.17, y + PAD / 2)
        record(cell, net, "m3", x - 0.17, y - PAD / 2, x + 0.17, y + PAD / 2)

    x0, x1 = bar_span(xs)
    rect(cell, "m4", x0, y - BAR / 2, x1, y + BAR / 2)
    record(cell, net, "m4", x0, y - BAR / 2, x1, y + BAR / 2)
    return via4_row(cell, x0 + M4_AROUND_VIA4, x1 - M4_AROUND_VIA4, y)


def stripes(placed, pin):
    """x of the via1 that join a placed device's stripes to one of its straps"""
    strap = placed[pin]
    key = LAYER["via1"]
    xs = []
    for polygon in placed.device.cell.polygons:
        if (polygon.layer, polygon.datatype) != key:
            continue
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if abs(placed.y + (y0 + y1) / 2 - strap.y) < 0.01:
            xs.append(grid(placed.x + (x0 + x1) / 2))
    return sorted(xs)


def clear(cell, net, layer, box, avoid=()):
    """True when box keeps 0.3 um from every other shape, or meets a wire of its own net that it may join

    An m3 pad joins only a riser on its own column, because vias a fraction of a pitch apart break the cut rules."""
    x0, y0, x1, y1 = box
    for other, other_layer, u0, v0, u1, v1 in WIRES.get(cell.name, []):
        if other_layer != layer:
            continue
        touching = x0 <= u1 and u0 <= x1 and y0 <= v1 and v0 <= y1
        near = x0 < u1 + 0.3 and u0 < x1 + 0.3 and y0 < v1 + 0.3 and v0 < y1 + 0.3
        joins = touching and other == net and (layer == "m4" or abs((x0 + x1) - (u0 + u1)) < 0.01)
        if near and not joins:
            return False
    for u0, v0, u1, v1 in avoid:
        if x0 < u1 + 0.3 and u0 < x1 + 0.3 and y0 < v1 + 0.3 and v0 < y1 + 0.3:
            return False
    return True


def lift(cell, placed, pin="s", net="vss", avoid=()):
    """Towers from a placed device's strap to the m5 plane, on every stripe whose stack and bar fit"""
    y = placed[pin].y
    xs = [x for x in stripes(placed, pin)
          if clear(cell, net, "m3", (x - 0.17, y - PAD / 2, x + 0.17, y + PAD / 2), avoid)]
    while xs:
        x0, x1 = bar_span(xs)
        if clear(cell, net, "m4", (x0, y - BAR / 2, x1, y + BAR / 2), avoid):
            return tower(cell, net, y, xs)
        xs = xs[:-1] if len(xs) % 2 else xs[1:]
    return []


def draw(top, width, height):
    """m5 vss plane above the bus, an m5 vdd strip over the vdd bus, and vss fingers through the strip to the vss bus

    Returns the count of via4 that tie each rail to its bus."""
    y_vss, y_vdd = BUS["vss"][0], BUS["vdd"][0]
    vss_top = y_vss + VIA4 / 2 + M5_AROUND_VIA4
    strip = (vss_top + M5_SPACE, PLANE_FLOOR - M5_SPACE)

    # Fingers at the ends and evenly between, each a gap in the vdd strip
    count = max(2, int(round(width / FINGER_PITCH)) + 1)
    centres = [EDGE + FINGER / 2 + k * (width - 2 * EDGE - FINGER) / (count - 1) for k in range(count)]
    rect(top, "m5", 0, 0, width, vss_top)
    rect(top, "m5", 0, PLANE_FLOOR, width, height)
    for x in centres:
        rect(top, "m5", x - FINGER / 2, 0, x + FINGER / 2, height)
    gaps = [(x - FINGER / 2 - M5_SPACE, x + FINGER / 2 + M5_SPACE) for x in centres]
    pieces = [(gaps[k][1], gaps[k + 1][0]) for k in range(len(gaps) - 1)]
    for x0, x1 in pieces:
        rect(top, "m5", x0, strip[0], x1, strip[1])

    # Tie each rail to its own bus along its whole length
    vss_count = len(via4_row(top, EDGE, width - EDGE, y_vss))
    vdd_count = sum(len(via4_row(top, x0 + M5_AROUND_VIA4, x1 - M5_AROUND_VIA4, y_vdd)) for x0, x1 in pieces)

    # Label both rails on m5 at each end
    for x in (centres[0], centres[-1]):
        label(top, "m5", "vss", x, PLANE_FLOOR / 2)
    label(top, "m5", "vdd", pieces[0][0] + 1.0, sum(strip) / 2)
    label(top, "m5", "vdd", pieces[-1][1] - 1.0, sum(strip) / 2)
    return vss_count, vdd_count

def column(cell, net, x, via2_ys=(), via3_ys=()):
    """An m3 riser at x with a via2 or via3 at each listed height, for currents that one via can't carry"""
    ys = list(via2_ys) + list(via3_ys)
    y0, y1 = min(ys) - 0.19, max(ys) + 0.19
    rect(cell, "m3", x - 0.17, y0, x + 0.17, y1)
    record(cell, net, "m3", x - 0.17, y0, x + 0.17, y1)
    for y in via2_ys:
        via2(cell, x, y)
    for y in via3_ys:
        via3(cell, x, y)


def head(cell, placed, pin):
    """m2 over a resistor head's whole m1 pad, joined by a via1 array clear of the generator's own via1"""
    strap = placed[pin]
    pads = [box for box in shapes(placed.device.raw, "m1")
            if box[0][1] + placed.y - 0.01 <= strap.y <= box[1][1] + placed.y + 0.01
            and box[0][0] + placed.x < strap.x1 and strap.x0 < box[1][0] + placed.x]
    if len(pads) != 1:
        raise RuntimeError(f"{placed.device.name}: no single m1 head under its {pin} strap")
    (x0, y0), (x1, y1) = pads[0]
    x0, x1, y0, y1 = x0 + placed.x, x1 + placed.x, y0 + placed.y, y1 + placed.y
    # m2 a little wider than the pad, so via2 landings at its edges leave no notch
    rect(cell, "m2", x0 - 0.06, y0, x1 + 0.06, y1)
    taken = [(u0 + placed.x, v0 + placed.y, u1 + placed.x, v1 + placed.y)
             for (u0, v0), (u1, v1) in shapes(placed.device.cell, "via1")]
    count = 0
    for x in frange(x0 + 0.175, x1 - 0.175, 0.32):
        for y in frange(y0 + 0.16, y1 - 0.16, 0.32):
            if any(x - 0.075 < u1 + 0.17 and u0 < x + 0.075 + 0.17 and y - 0.075 < v1 + 0.17 and v0 < y + 0.075 + 0.17
                   for u0, v0, u1, v1 in taken):
                continue
            rect(cell, "via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
            count += 1
    return (x0, y0, x1, y1), count
