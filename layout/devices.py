"""Equaliser layout devices and wires"""

import os
import subprocess

import gdstk

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "via4": (71, 44), "m5": (72, 20),
    "boundary": (235, 4),
}
LABEL = {"m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5), "m5": (72, 5)}

# Routing widths, each the via's enclosure rule rounded up to the 5 nm grid
STRAP = 0.32      # m2 strap height, via1 and via2 landings
M3_WIDTH = 0.34   # m3 vertical, 0.065 around a via2 and 0.06 around a via3
M4_WIDTH = 0.34   # m4 track, 0.065 around a via3
M3_PITCH = 0.68
M4_PITCH = 0.68

MAGICRC = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/magic/sky130A.magicrc")


def grid(value):
    return round(round(value / 0.005) * 0.005, 3)


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((grid(x0), grid(x1)))
    y0, y1 = sorted((grid(y0), grid(y1)))
    layer_number, datatype = LAYER[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer_number, datatype=datatype))


def label(cell, layer, text, x, y):
    layer_number, texttype = LABEL[layer]
    cell.add(gdstk.Label(text, (grid(x), grid(y)), layer=layer_number, texttype=texttype))


class Strap:
    """A horizontal m2 bar that a route lands on"""

    def __init__(self, x0, x1, y, layer="m2"):
        self.x0, self.x1, self.y, self.layer = min(x0, x1), max(x0, x1), y, layer

    def moved(self, dx, dy):
        return Strap(self.x0 + dx, self.x1 + dx, self.y + dy, self.layer)

    @property
    def xc(self):
        return (self.x0 + self.x1) / 2

    def at(self, fraction):
        return self.x0 + 0.2 + (self.x1 - self.x0 - 0.4) * fraction


def via1(cell, x, y):
    x, y = grid(x), grid(y)
    rect(cell, "via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    rect(cell, "m1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    rect(cell, "m2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def via2(cell, x, y):
    x, y = grid(x), grid(y)
    rect(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(cell, "m2", x - 0.185, y - 0.16, x + 0.185, y + 0.16)
    rect(cell, "m3", x - M3_WIDTH / 2, y - M3_WIDTH / 2, x + M3_WIDTH / 2, y + M3_WIDTH / 2)


def via3(cell, x, y):
    x, y = grid(x), grid(y)
    rect(cell, "via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(cell, "m3", x - 0.17, y - 0.19, x + 0.17, y + 0.19)
    rect(cell, "m4", x - M4_WIDTH / 2, y - M4_WIDTH / 2, x + M4_WIDTH / 2, y + M4_WIDTH / 2)


def strap(cell, s):
    rect(cell, s.layer, s.x0, s.y - STRAP / 2, s.x1, s.y + STRAP / 2)


# Wires drawn so far in each cell, by net, for the short check
WIRES = {}


def record(cell, net, layer, x0, y0, x1, y1):
    WIRES.setdefault(cell.name, []).append((net, layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def track(cell, x0, x1, y, width=M4_WIDTH, net=None):
    """An m4 track, recorded for the short check when its net is given"""
    rect(cell, "m4", x0, y - width / 2, x1, y + width / 2)
    if net is not None:
        record(cell, net, "m4", x0, y - width / 2, x1, y + width / 2)


def drop(cell, net, s, x, y_track):
    """m3 from a strap at x to an m4 track, with both vias; the strap grows to reach x"""
    if s.layer == "m2":
        if x - 0.2 < s.x0 or x + 0.2 > s.x1:
            rect(cell, "m2", min(s.x0, x - 0.2), s.y - STRAP / 2, max(s.x1, x + 0.2), s.y + STRAP / 2)
        via2(cell, x, s.y)
    else:
        if x - 0.2 < s.x0 or x + 0.2 > s.x1:
            rect(cell, "m4", min(s.x0, x - 0.2), s.y - M4_WIDTH / 2, max(s.x1, x + 0.2), s.y + M4_WIDTH / 2)
        via3(cell, x, s.y)
    lo, hi = sorted((s.y, y_track))
    if hi - lo < 0.4:
        lo, hi = (lo + hi) / 2 - 0.2, (lo + hi) / 2 + 0.2
    rect(cell, "m3", x - M3_WIDTH / 2, lo - 0.19, x + M3_WIDTH / 2, hi + 0.19)
    record(cell, net, "m3", x - M3_WIDTH / 2, lo - 0.19, x + M3_WIDTH / 2, hi + 0.19)
    via3(cell, x, y_track)


def route(cell, net, y_track, landings, x_from=None, x_to=None, width=M4_WIDTH):
    """One net: an m4 track at y_track and a drop from each (strap, x)"""
    xs = [x for _, x in landings]
    if x_from is not None:
        xs.append(x_from)
    if x_to is not None:
        xs.append(x_to)
    for s, x in landings:
        drop(cell, net, s, x, y_track)
    lo = min(xs) - (0 if x_from is not None and x_from == min(xs) else M4_WIDTH / 2)
    hi = max(xs) + (0 if x_to is not None and x_to == max(xs) else M4_WIDTH / 2)
    if hi - lo < 0.75:
        lo, hi = (lo + hi) / 2 - 0.375, (lo + hi) / 2 + 0.375
    track(cell, lo, hi, y_track, width, net)


def check_shorts(cell):
    """Raise on m3 or m4 wires of two nets that touch or sit closer than 0.3 um"""
    wires = WIRES.get(cell.name, [])
    problems = []
    for i, (net, layer, x0, y0, x1, y1) in enumerate(wires):
        for other, layer2, u0, v0, u1, v1 in wires[i + 1:]:
            if layer != layer2 or net == other:
                continue
            if x0 < u1 + 0.3 - 1e-6 and u0 < x1 + 0.3 - 1e-6 and y0 < v1 + 0.3 - 1e-6 and v0 < y1 + 0.3 - 1e-6:
                problems.append(f"{layer} {net} ({x0:.2f}, {y0:.2f})-({x1:.2f}, {y1:.2f}) against "
                                f"{other} ({u0:.2f}, {v0:.2f})-({u1:.2f}, {v1:.2f})")
    if problems:
        raise RuntimeError(f"{cell.name}: {len(problems)} wires too close\n" + "\n".join(problems[:20]))


# Bus along the bottom of every block, so blocks placed side by side join by abutment:
# name -> (centre y, width) in um from the block's bottom edge
# sigp and sign run between two vss guards, so each has the same neighbours over its whole length, and nchain
# lies between the vdd bus and the lower guard, away from the code lines. The code lines end in the first
# chain cell and the chain's output pair starts in the last, so they share tracks.
BUS = {
    "vss": (1.5, 3.0),
    "vdd": (5.1, 3.0),
    "nchain": (7.40, M4_WIDTH),
    "guard_low": (8.08, M4_WIDTH),
    "sigp": (8.76, M4_WIDTH),
    "sign": (9.44, M4_WIDTH),
    "guard_high": (10.12, M4_WIDTH),
    "line0": (10.80, M4_WIDTH),
    "line1": (11.48, M4_WIDTH),
    "line2": (12.16, M4_WIDTH),
    "line3": (12.84, M4_WIDTH),
    "chainp": (12.16, M4_WIDTH),
    "chainn": (12.84, M4_WIDTH),
}
# nets of the tracks not named after their own net
BUS_NET = {"guard_low": "vss", "guard_high": "vss", "chainp": "c11p", "chainn": "c11n"}
# lowest centre of a block's own m4 track, and lowest edge of its devices
BUS_TOP = 13.52
DEVICE_FLOOR = 13.6


def bus(cell, width, skip=(), pieces=None):
    """Draw every bus track across a block; pieces maps a track to its own (x0, x1) spans"""
    for name, (y, w) in BUS.items():
        if name in skip:
            continue
        spans = (pieces or {}).get(name, [(0.0, width)])
        for x0, x1 in spans:
            track(cell, x0, x1, y, w, BUS_NET.get(name, name))


def bus_strap(name, x0, x1):
    """A bus track as a landing for drop and route"""
    return Strap(x0, x1, BUS[name][0], layer="m4")


def boundary(cell, width, height):
    rect(cell, "boundary", 0, 0, width, height)


class Device:
    """A kit device drawn by Magic's generator, with its pins brought out as m2 straps"""

    def __init__(self, name, model, **params):
        self.name, self.model, self.params = name, model, params
        self.drains = None
        self.cell = None
        self.pins = {}
        self.box = None

    def tcl(self, path):
        words = " ".join(f"{key} {value}" for key, value in self.params.items())
        return (f"load {self.name}_raw\nbox values 0 0 0 0\n"
                f"magic::gencell sky130::{self.model} dev {words}\n"
                f"select top cell\ngds write {path}\n")


def mos(name, model, w, l, nf=1, drains=None):
    """drains, when given, names each drain stripe's group (as "ABBA"), and each group gets its own strap"""
    params = dict(w=w, l=l, nf=nf, viagb=100)
    device = Device(name, model, **params)
    device.drains = drains
    return device


def resistor(name, model, l, count=1):
    """count above one draws that many side by side in one ring, with pins n0, p0, n1, p1 and so on"""
    return Device(name, model, l=l, **({"nx": count} if count > 1 else {}))


def diode(name, w, l):
    return Device(name, "sky130_fd_pr__diode_pw2nd_05v5", w=w, l=l)


def mim(name, w, l):
    return Device(name, "sky130_fd_pr__cap_mim_m3_1", w=w, l=l)


def generate(devices, folder):
    """Draw every device with Magic in one run and read each back"""
    os.makedirs(folder, exist_ok=True)
    script = ["drc off", "box values 0 0 0 0"]
    for device in devices:
        script.append(device.tcl(os.path.abspath(os.path.join(folder, device.name + ".gds"))))
    script.append("quit -noprompt")
    tcl = os.path.abspath(os.path.join(folder, "devices.tcl"))
    with open(tcl, "w") as handle:
        handle.write("\n".join(script) + "\n")
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, tcl],
                         capture_output=True, text=True, cwd=folder, timeout=600)
    if run.returncode != 0:
        raise RuntimeError(f"magic failed:\n{run.stdout[-2000:]}\n{run.stderr[-2000:]}")
    for device in devices:
        path = os.path.join(folder, device.name + ".gds")
        if not os.path.exists(path):
            raise RuntimeError(f"magic drew no {device.name}:\n{run.stdout[-3000:]}")
        library = gdstk.read_gds(path)
        raw = [c for c in library.cells if c.name.startswith("sky130_fd_pr__")]
        if len(raw) != 1:
            raise RuntimeError(f"{device.name}: expected one device cell, found {[c.name for c in library.cells]}")
        raw = raw[0]
        raw.name = device.name + "_dev"
        finish(device, raw)


def shapes(cell, layer):
    key = LAYER[layer]
    return [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == key]


def finish(device, raw):
    wrap = gdstk.Cell(device.name)
    wrap.add(gdstk.Reference(raw))
    device.raw = raw
    device.cell = wrap
    (bx0, by0), (bx1, by1) = raw.bounding_box()
    device.box = (bx0, by0, bx1, by1)
    if "fet" in device.model:
        finish_mos(device, raw, wrap)
    elif "cap_mim" in device.model:
        finish_mim(device, raw, wrap)
    elif "diode" in device.model:
        finish_diode(device, raw, wrap)
    else:
        finish_resistor(device, raw, wrap)
    (bx0, by0), (bx1, by1) = wrap.bounding_box()
    device.box = (bx0, by0, bx1, by1)


def finish_mos(device, raw, wrap):
    w = float(device.params["w"])
    half = w / 2
    metal = shapes(raw, "m1")
    stripes = sorted([b for b in metal if b[1][1] - b[0][1] > w - 0.05 and abs(b[0][1] + half) < 0.05],
                     key=lambda b: b[0][0])
    top = [b for b in metal if b[0][1] > half + 0.05 and b[1][1] < half + 0.7]
    bottom = [b for b in metal if b[1][1] < -half - 0.05 and b[0][1] > -half - 0.7]
    ring = [b for b in metal if b[1][1] < -half - 0.5 and b[1][0] - b[0][0] > 1.0]
    nf = int(device.params.get("nf", 1))
    if len(stripes) != nf + 1 or not top and not bottom or len(ring) != 1:
        raise RuntimeError(f"{device.name}: unexpected generator output "
                           f"({len(stripes)} stripes, {len(top)} top and {len(bottom)} bottom pads, {len(ring)} ring bars)")
    stripe_x = [(b[0][0] + b[1][0]) / 2 for b in stripes]
    left, right = stripes[0][0][0], stripes[-1][1][0]

    # Gate bars, top and bottom, joined beside the last stripe
    join_x0, join_x1 = right + 0.16, right + 0.39
    bars = []
    for pads, upper in ((top, True), (bottom, False)):
        if not pads:
            continue
        x0 = min(b[0][0] for b in pads)
        y0 = min(b[0][1] for b in pads)
        y1 = max(b[1][1] for b in pads)
        x1 = max(b[1][0] for b in pads)
        if top and bottom:
            x1 = join_x1
        if upper:
            y1 = y0 + 0.32
        else:
            y0 = y1 - 0.32
        rect(wrap, "m1", x0, y0, x1, y1)
        bars.append((x0, x1, (y0 + y1) / 2, upper))
    if top and bottom:
        rect(wrap, "m1", join_x0, bars[1][2] - 0.16, join_x1, bars[0][2] + 0.16)
    gate = [b for b in bars if b[3]] or bars
    gx0, gx1, gy, _ = gate[0]
    if gx1 - gx0 < 0.6:
        gx0, gx1 = min(gx0, stripe_x[0] - 0.1), max(gx1, stripe_x[-1] + 0.1)
        rect(wrap, "m1", gx0, gy - 0.16, gx1, gy + 0.16)
    gate_strap = Strap(gx0, gx1, gy)
    strap(wrap, gate_strap)
    for x in frange(gx0 + 0.2, gx1 - 0.2, 0.6):
        rect(wrap, "via1", x - 0.075, gy - 0.075, x + 0.075, gy + 0.075)
    device.pins["g"] = gate_strap

    # Source and drain straps over the stripes
    if w >= 1.3:
        ys, yd = -w / 4, w / 4
        reach = (left - 0.05, right + 0.05)
    elif w >= 0.8:
        ys, yd = -half + 0.16, half - 0.16
        reach = (left - 0.05, right + 0.05)
    else:
        ys = yd = 0.0
        reach = None
    straps = [("s", ys, stripe_x[0::2])]
    if device.drains:
        # Split drains: one strap a group, 0.8 apart around the usual height
        groups = sorted(set(device.drains))
        if len(device.drains) != len(stripe_x[1::2]) or not reach:
            raise RuntimeError(f"{device.name}: drain groups {device.drains} do not fit {nf} fingers")
        for k, group in enumerate(groups):
            picks = [x for x, tag in zip(stripe_x[1::2], device.drains) if tag == group]
            straps.append((f"d{group}", yd + 0.8 * (k - (len(groups) - 1) / 2), picks))
    else:
        straps.append(("d", yd, stripe_x[1::2]))
    for name, y, picks in straps:
        for x in picks:
            via1(wrap, x, y)
        if reach:
            s = Strap(reach[0], reach[1], y)
        elif name == "s":
            s = Strap(device.box[0] - 0.3, picks[-1] + 0.13, y)
        else:
            s = Strap(picks[0] - 0.13, device.box[2] + 0.3, y)
        strap(wrap, s)
        device.pins[name] = s

    # Body strap on the ring's bottom bar
    (rx0, ry0), (rx1, ry1) = ring[0]
    rect(wrap, "m1", rx0, ry1 - 0.32, rx1, ry1)
    body = Strap(rx0, rx1, ry1 - 0.16)
    strap(wrap, body)
    for x in frange(rx0 + 0.2, rx1 - 0.2, 0.6):
        rect(wrap, "via1", x - 0.075, body.y - 0.075, x + 0.075, body.y + 0.075)
    device.pins["b"] = body


def finish_resistor(device, raw, wrap):
    metal = sorted(shapes(raw, "m1"), key=lambda b: b[0][1])
    (rx0, _), (rx1, _) = raw.bounding_box()
    ends = [b for b in metal if b[1][0] - b[0][0] < rx1 - rx0 - 1.0 and b[1][1] - b[0][1] > 0.3]
    count = int(device.params.get("nx", 1))
    if len(ends) != 2 * count:
        raise RuntimeError(f"{device.name}: expected {2 * count} resistor heads, found {len(ends)}")
    if count > 1:
        # Arrays: heads left to right, each resistor's lower head n and upper head p
        ends.sort(key=lambda b: (round(b[0][0] + b[1][0], 2), b[0][1]))
        named = [(f"{pin}{k}", ends[2 * k + (pin == "p")]) for k in range(count) for pin in ("n", "p")]
    else:
        named = (("n", ends[0]), ("p", ends[1]))
    for name, b in named:
        (x0, y0), (x1, y1) = b
        y = y0 + 0.2 if name.startswith("p") else y1 - 0.2
        # narrow heads take one via with its own pads, and a strap wide enough for a via2
        if x1 - x0 < 0.6:
            xc = (x0 + x1) / 2
            via1(wrap, xc, y)
            s = Strap(xc - 0.3, xc + 0.3, y)
            strap(wrap, s)
            device.pins[name] = s
            continue
        s = Strap(x0, x1, y)
        strap(wrap, s)
        for x in frange(x0 + 0.2, x1 - 0.2, 0.5):
            rect(wrap, "via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        device.pins[name] = s


def finish_diode(device, raw, wrap):
    """The cathode's m1 pad brought up to an m2 strap; the anode is the substrate through the generator's ring"""
    pads = shapes(raw, "m1")
    if len(pads) != 1:
        raise RuntimeError(f"{device.name}: expected one cathode pad, found {len(pads)}")
    (x0, y0), (x1, y1) = pads[0]
    xc, yc = (x0 + x1) / 2, (y0 + y1) / 2
    via1(wrap, xc, yc)
    cathode = Strap(xc - 0.3, xc + 0.3, yc)
    strap(wrap, cathode)
    device.pins["c"] = cathode


def finish_mim(device, raw, wrap):
    plates = sorted(shapes(raw, "m4"), key=lambda b: b[1][0] - b[0][0])
    if len(plates) != 2:
        raise RuntimeError(f"{device.name}: expected two m4 plates, found {len(plates)}")
    device.pins["bottom"] = plates[0]
    device.pins["top"] = plates[1]


def finish_diode(device, raw, wrap):
    """The cathode's m1 pad brought up to an m2 strap; the anode is the ring's tap into the substrate"""
    pads = [b for b in shapes(raw, "m1") if b[0][0] < 0 < b[1][0] and b[0][1] < 0 < b[1][1]]
    if len(pads) != 1:
        raise RuntimeError(f"{device.name}: expected one cathode pad, found {len(pads)}")
    via1(wrap, 0, 0)
    s = Strap(-0.3, 0.3, 0)
    strap(wrap, s)
    device.pins["c"] = s


def frange(start, stop, step):
    if stop < start:
        return [grid((start + stop) / 2)]
    count = int((stop - start) / step) + 1
    if count == 1:
        return [grid((start + stop) / 2)]
    pitch = (stop - start) / (count - 1)
    return [grid(start + k * pitch) for k in range(count)]


class Placed:
    """A device placed in a cell, with its pins moved along"""

    def __init__(self, cell, device, x, y):
        self.device = device
        cell.add(gdstk.Reference(device.cell, (grid(x), grid(y))))
        self.x, self.y = grid(x), grid(y)
        self.pins = {}
        for name, pin in device.pins.items():
            if isinstance(pin, Strap):
                self.pins[name] = pin.moved(self.x, self.y)
            else:
                (x0, y0), (x1, y1) = pin
                self.pins[name] = ((x0 + self.x, y0 + self.y), (x1 + self.x, y1 + self.y))
        bx0, by0, bx1, by1 = device.box
        self.box = (bx0 + self.x, by0 + self.y, bx1 + self.x, by1 + self.y)

    def __getitem__(self, name):
        return self.pins[name]


def place(cell, device, x, y):
    """Place with the device's lower left corner at (x, y)"""
    bx0, by0, _, _ = device.box
    return Placed(cell, device, x - bx0, y - by0)


def to_bus(cell, name, landings):
    """Drop each (strap, x) onto a bus track"""
    for s, x in landings:
        drop(cell, name, s, x, BUS[name][0])


def write(cells, path):
    """Write a top cell and everything under it"""
    library = gdstk.Library(name="equalizer", unit=1e-6, precision=1e-9)
    seen = set()
    for top in cells:
        for cell in [top] + list(top.dependencies(True)):
            if cell.name not in seen:
                seen.add(cell.name)
                library.add(cell)
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    library.write_gds(path)
