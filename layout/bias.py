"""Equaliser bias block layout"""

import math
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from devices import (BUS, DEVICE_FLOOR, M3_PITCH, M4_PITCH, M4_WIDTH, WIRES, Device, Strap, boundary, bus,
                     bus_strap, check_shorts, drop, generate, grid, label, mos, place, resistor, route, track, write)
import supply  # noqa: E402

NAME = "bias"
CELL = "eq_bias"

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"
HIGH_PO_0P35 = "sky130_fd_pr__res_high_po_0p35"
HIGH_PO_1P41 = "sky130_fd_pr__res_high_po_1p41"
DIODE = "sky130_fd_pr__diode_pw2nd_05v5"

# Devices: key -> (model, finger width, length, fingers) or (model, length), and each pin's net
DEVICES = {
    # constant-gm core
    "mn1": ((NFET, 2, 0.15, 1), dict(d="ngate", g="ngate", s="vss", b="vss")),
    "mn2": ((NFET, 2, 0.15, 4), dict(d="pgate", g="ngate", s="coresrc", b="vss")),
    "rb": ((HIGH_PO_0P35, 2.2), dict(n="vss", p="coresrc")),
    "mp1": ((PFET, 4, 1, 4), dict(d="ngate", g="pgate", s="vdd", b="vdd")),
    "mp2": ((PFET, 4, 1, 4), dict(d="pgate", g="pgate", s="vdd", b="vdd")),

    # start-up
    "miref": ((NFET, 2, 0.5, 2), dict(d="iref", g="iref", s="vss", b="vss")),
    "mkick": ((NFET, 2, 0.5, 1), dict(d="kick", g="iref", s="vss", b="vss")),
    "mstart": ((NFET, 1, 0.15, 1), dict(d="pgate", g="startx", s="kick", b="vss")),
    "msensep": ((PFET, 0.42, 4, 1), dict(d="startx", g="vss", s="vdd", b="vdd")),
    "msensen": ((NFET, 1, 0.5, 1), dict(d="startx", g="ngate", s="vss", b="vss")),

    # nbias line
    "mp3": ((PFET, 4, 1, 8), dict(d="nbias", g="pgate", s="vdd", b="vdd")),
    "mnb": ((NFET, 2, 0.25, 4), dict(d="nbias", g="nbias", s="vss", b="vss")),

    # chain gain lock
    "rcm1": ((HIGH_PO_1P41, 1.83), dict(n="vdd", p="cmmid")),
    "rcm2": ((HIGH_PO_1P41, 1.83), dict(n="cmref", p="cmmid")),
    "mcm": ((NFET, 8, 0.5, 5), dict(d="cmref", g="nchain", s="vss", b="vss")),
    "mxin": ((NFET, 4, 4, 3), dict(d="stepin", g="nbias", s="vss", b="vss")),
    "mr1": ((NFET, 5, 0.15, 8), dict(d="repoutn", g="cmref", s="repsp", b="vss")),
    "mr2": ((NFET, 5, 0.15, 8), dict(d="repoutp", g="stepin", s="repsn", b="vss")),
    "mrt1": ((NFET, 8, 0.5, 20), dict(d="repsp", g="nchain", s="vss", b="vss")),
    "mrt2": ((NFET, 8, 0.5, 20), dict(d="repsn", g="nchain", s="vss", b="vss")),
    "mxout": ((NFET, 4, 4, 4), dict(d="target", g="nbias", s="vss", b="vss")),
    "mxdum": ((NFET, 4, 4, 4), dict(d="repoutn", g="nbias", s="vss", b="vss")),
    "mxcmp": ((NFET, 4, 2, 6), dict(d="repoutp", g="nbias", s="vss", b="vss")),
    "mxcmn": ((NFET, 4, 2, 6), dict(d="repoutn", g="nbias", s="vss", b="vss")),
    "rrp1a": ((HIGH_PO_1P41, 1.83), dict(n="vdd", p="repmidp")),
    "rrp2a": ((HIGH_PO_1P41, 1.83), dict(n="repoutp", p="repmidp")),
    "rrn1a": ((HIGH_PO_1P41, 1.83), dict(n="vdd", p="repmidn")),
    "rrn2a": ((HIGH_PO_1P41, 1.83), dict(n="repoutn", p="repmidn")),
    "rrs1a": ((HIGH_PO_1P41, 1.64), dict(n="repsp", p="repsmid")),
    "rrs2a": ((HIGH_PO_1P41, 1.64), dict(n="repsn", p="repsmid")),
    "rrp1b": ((HIGH_PO_1P41, 1.83), dict(n="vdd", p="repmidp")),
    "rrp2b": ((HIGH_PO_1P41, 1.83), dict(n="repoutp", p="repmidp")),
    "rrn1b": ((HIGH_PO_1P41, 1.83), dict(n="vdd", p="repmidn")),
    "rrn2b": ((HIGH_PO_1P41, 1.83), dict(n="repoutn", p="repmidn")),
    "rrs1b": ((HIGH_PO_1P41, 1.64), dict(n="repsp", p="repsmid")),
    "rrs2b": ((HIGH_PO_1P41, 1.64), dict(n="repsn", p="repsmid")),
    "rrp1c": ((HIGH_PO_1P41, 1.83), dict(n="vdd", p="repmidp")),
    "rrp2c": ((HIGH_PO_1P41, 1.83), dict(n="repoutp", p="repmidp")),
    "rrn1c": ((HIGH_PO_1P41, 1.83), dict(n="vdd", p="repmidn")),
    "rrn2c": ((HIGH_PO_1P41, 1.83), dict(n="repoutn", p="repmidn")),
    "rrs1c": ((HIGH_PO_1P41, 1.64), dict(n="repsp", p="repsmid")),
    "rrs2c": ((HIGH_PO_1P41, 1.64), dict(n="repsn", p="repsmid")),
    "rrp1d": ((HIGH_PO_1P41, 1.83), dict(n="vdd", p="repmidp")),
    "rrp2d": ((HIGH_PO_1P41, 1.83), dict(n="repoutp", p="repmidp")),
    "rrn1d": ((HIGH_PO_1P41, 1.83), dict(n="vdd", p="repmidn")),
    "rrn2d": ((HIGH_PO_1P41, 1.83), dict(n="repoutn", p="repmidn")),
    "rrs1d": ((HIGH_PO_1P41, 1.64), dict(n="repsp", p="repsmid")),
    "rrs2d": ((HIGH_PO_1P41, 1.64), dict(n="repsn", p="repsmid")),
    "rx1a": ((HIGH_PO_0P35, 2.65), dict(n="cmref", p="rxmid")),
    "rx2a": ((HIGH_PO_0P35, 2.65), dict(n="stepin", p="rxmid")),
    "ry1a": ((HIGH_PO_0P35, 2.65), dict(n="repoutp", p="rymid")),
    "ry2a": ((HIGH_PO_0P35, 2.65), dict(n="target", p="rymid")),
    "rx1b": ((HIGH_PO_0P35, 2.65), dict(n="cmref", p="rxmid")),
    "rx2b": ((HIGH_PO_0P35, 2.65), dict(n="stepin", p="rxmid")),
    "ry1b": ((HIGH_PO_0P35, 2.65), dict(n="repoutp", p="rymid")),
    "ry2b": ((HIGH_PO_0P35, 2.65), dict(n="target", p="rymid")),

    # lock amplifier
    "ma1": ((NFET, 3, 1.5, 6), dict(d="lockout", g="target", s="ampsrc", b="vss")),
    "ma2": ((NFET, 3, 1.5, 6), dict(d="lockref", g="repoutn", s="ampsrc", b="vss")),
    "mal": ((PFET_LVT, 8, 2, 4), dict(d="lockout", g="lockref", s="vdd", b="vdd")),
    "mar": ((PFET_LVT, 8, 2, 4), dict(d="lockref", g="lockref", s="vdd", b="vdd")),
    "mat": ((NFET, 2, 0.25, 2), dict(d="ampsrc", g="nbias", s="vss", b="vss")),
    "ccout": ((NFET, 10, 15, 4), dict(d="vss", g="lockout", s="vss", b="vss")),

    # steering pair
    "mb1": ((NFET, 4, 0.5, 4), dict(d="pchain", g="lockout", s="amp2src", b="vss")),
    "mb2": ((NFET, 4, 0.5, 8), dict(d="vdd", g="lockref", s="amp2src", b="vss")),
    "mbt": ((NFET, 2, 0.25, 16), dict(d="amp2src", g="nbias", s="vss", b="vss")),

    # locked tail line
    "mpd": ((PFET_LVT, 8, 1, 2), dict(d="pchain", g="pchain", s="vdd", b="vdd")),
    "mpc": ((PFET_LVT, 8, 1, 2), dict(d="nchain", g="pchain", s="vdd", b="vdd")),
    "mpst": ((PFET, 2, 1, 1), dict(d="nchain", g="pgate", s="vdd", b="vdd")),
    "mnc": ((NFET, 8, 0.5, 2), dict(d="nchain", g="nchain", s="vss", b="vss")),

    # gain trim: unit line, gain code inverters with their antenna diodes, binary units and their source
    # switches. A net named NET@K is NET on its own track in channel K, joined to NET's track by a link column.
    "mxcopy": ((NFET, 4, 4, 1), dict(d="trimref", g="nbias@5", s="vss", b="vss")),
    "mtrp": ((PFET, 4, 4, 1), dict(d="trimref", g="trimref", s="vdd", b="vdd")),
    "mtrm": ((PFET, 4, 4, 1), dict(d="trimgate", g="trimref", s="vdd", b="vdd")),
    "mtrd": ((NFET, 1, 2, 32), dict(d="trimgate", g="trimgate", s="vss", b="vss")),
    "mig5n": ((NFET, 0.5, 0.15, 1), dict(d="gainb5", g="gain5", s="vss", b="vss")),
    "mig5p": ((PFET, 1, 0.15, 1), dict(d="gainb5", g="gain5", s="vdd", b="vdd")),
    "dg5": ((DIODE, 0.66, 0.66), dict(c="gain5")),
    "mig4n": ((NFET, 0.5, 0.15, 1), dict(d="gainb4", g="gain4", s="vss", b="vss")),
    "mig4p": ((PFET, 1, 0.15, 1), dict(d="gainb4", g="gain4", s="vdd", b="vdd")),
    "dg4": ((DIODE, 0.66, 0.66), dict(c="gain4")),
    "mig3n": ((NFET, 0.5, 0.15, 1), dict(d="gainb3", g="gain3", s="vss", b="vss")),
    "mig3p": ((PFET, 1, 0.15, 1), dict(d="gainb3", g="gain3", s="vdd", b="vdd")),
    "dg3": ((DIODE, 0.66, 0.66), dict(c="gain3")),
    "mig2n": ((NFET, 0.5, 0.15, 1), dict(d="gainb2", g="gain2", s="vss", b="vss")),
    "mig2p": ((PFET, 1, 0.15, 1), dict(d="gainb2", g="gain2", s="vdd", b="vdd")),
    "dg2": ((DIODE, 0.66, 0.66), dict(c="gain2")),
    "mig1n": ((NFET, 0.5, 0.15, 1), dict(d="gainb1", g="gain1", s="vss", b="vss")),
    "mig1p": ((PFET, 1, 0.15, 1), dict(d="gainb1", g="gain1", s="vdd", b="vdd")),
    "dg1": ((DIODE, 0.66, 0.66), dict(c="gain1")),
    "mig0n": ((NFET, 0.5, 0.15, 1), dict(d="gainb0", g="gain0", s="vss", b="vss")),
    "mig0p": ((PFET, 1, 0.15, 1), dict(d="gainb0", g="gain0", s="vdd", b="vdd")),
    "dg0": ((DIODE, 0.66, 0.66), dict(c="gain0")),
    "mu5": ((NFET, 1, 2, 32), dict(d="stepin@7", g="trimgate", s="trims5", b="vss")),
    "mu4": ((NFET, 1, 2, 16), dict(d="stepin@7", g="trimgate", s="trims4", b="vss")),
    "mu3": ((NFET, 1, 2, 8), dict(d="stepin@7", g="trimgate", s="trims3", b="vss")),
    "mu2": ((NFET, 1, 2, 4), dict(d="stepin@7", g="trimgate", s="trims2", b="vss")),
    "mu1": ((NFET, 1, 2, 2), dict(d="stepin@7", g="trimgate", s="trims1", b="vss")),
    "mu0": ((NFET, 1, 2, 1), dict(d="stepin@7", g="trimgate", s="trims0", b="vss")),
    "msw5": ((NFET, 1, 0.15, 32), dict(d="trims5", g="gainb5", s="vss", b="vss")),
    "msw4": ((NFET, 1, 0.15, 16), dict(d="trims4", g="gainb4", s="vss", b="vss")),
    "msw3": ((NFET, 1, 0.15, 8), dict(d="trims3", g="gainb3", s="vss", b="vss")),
    "msw2": ((NFET, 1, 0.15, 4), dict(d="trims2", g="gainb2", s="vss", b="vss")),
    "msw1": ((NFET, 1, 0.15, 2), dict(d="trims1", g="gainb1", s="vss", b="vss")),
    "msw0": ((NFET, 1, 0.15, 1), dict(d="trims0", g="gainb0", s="vss", b="vss")),
}

# Rows from the bottom up: devices packed from the left, mirrored pairs from the axis outwards,
# devices packed to the right (right-aligned in row 0). The replica's resistors are interleaved
# so that each group's centroid lies on the axis.
ROWS = [
    (["msensep"], [], ["ccout"]),
    (["mnb", "mat", "mbt", "rcm1", "rcm2", "mxin"], [("mrt1", "mrt2")], ["mcm", "mnc", "mb1", "mb2"]),
    (["mn1", "mn2", "rb", "msensen", "mstart", "miref", "mkick"], [("mr1", "mr2"), ("mxdum", "mxout"), ("mxcmn", "mxcmp")],
     ["ma1", "ma2", "mpd", "mpc"]),
    ([], [("rx1a", "ry1a"), ("ry1b", "rx1b"), ("ry2a", "rx2a"), ("rx2b", "ry2b"),
          ("rrs1a", "rrs1c"), ("rrs2a", "rrs2c"), ("rrs2b", "rrs2d"), ("rrs1b", "rrs1d")], []),
    (["mp2", "mp1", "mp3", "mpst"],
     [("rrp1a", "rrn1a"), ("rrn1b", "rrp1b"), ("rrn2a", "rrp2a"), ("rrp2b", "rrn2b"),
      ("rrp1c", "rrn1c"), ("rrn1d", "rrp1d"), ("rrn2c", "rrp2c"), ("rrp2d", "rrn2d")], ["mal", "mar"]),
    (["mxcopy", "mtrp", "mtrm"] + [f"{kind}{k}{side}" for k in range(5, -1, -1)
                                   for kind, side in (("mig", "n"), ("mig", "p"), ("dg", ""))], [], []),
    (["mtrd"], [], []),
    (["mu5", "mu0"], [], []),
    (["mu4", "mu3", "mu2", "mu1"], [], []),
    ([f"msw{k}" for k in range(5, -1, -1)], [], []),
]

# Tracks of each channel from the bottom up, channel k running above row k, one net a track. The rails
# sit on top, next to the sources and rings of the row above, and the iref port takes the top edge.
CHANNELS = [
    [["amp2src"], ["vss"]],
    [["nbias"], ["ampsrc"], ["startx"], ["cmref"], ["cmmid"], ["stepin"], ["lockout"], ["nchain"], ["repsp"],
     ["repsn"], ["vss"], ["vdd"]],
    [["ngate"], ["kick"], ["repoutn"], ["coresrc"], ["repoutp"], ["target"], ["pchain"], ["vdd"]],
    [["rxmid"], ["rymid"], ["repsmid"]],
    [["pgate"], ["repmidn"], ["repmidp"], ["lockref"], ["iref"], ["vss"], ["vdd"]],
    [["trimref"], ["nbias@5"]] + [[f"gain{k}"] for k in range(6)] + [["vss"]],
    [["trimgate"], ["vss"]],
    [["stepin@7"], ["trims5"], ["trims0"], ["vss"]],
    [["trims4"], ["trims3"], ["trims2"], ["trims1"], ["vss"]],
    [[f"gainb{k}"] for k in range(6)],
]

# Channel whose rail takes each row's supply pins, with row 0 dropping straight to the bus
SUPPLY = {1: {"vss": 0, "vdd": 1}, 2: {"vss": 1, "vdd": 1}, 4: {"vdd": 4}, 5: {"vss": 4, "vdd": 4}, 6: {"vss": 5},
          7: {"vss": 6}, 8: {"vss": 7}, 9: {"vss": 8}}

# Spacing and wiring
EDGE = 2.8
GAP = 1.6
PFET_GAP = 1.8
MARGIN = 0.6
SPINES = {"vss": 1.0, "vdd": 1.68}
NCHAIN_SPINE = 2.36
REACH = 0.4
# Columns wanted for the NET@K links and for pgate's drop to the bus level, the nearest free one taken; a column
# counts on the m3 grid from the left vss spine (column 0)
LINKS = {"nbias@5": 3, "stepin@7": 80}
PGATE_EXPORT = 47
# m3 of two nets in one column keep this far apart
M3_SPACE = 0.3


def build_devices():
    devices = {}
    for key, (spec, _) in DEVICES.items():
        if len(spec) == 4:
            model, w, l, nf = spec
            devices[key] = mos(f"bias_{key}", model, w, l, nf)
        elif spec[0] == DIODE:
            model, w, l = spec
            devices[key] = Device(f"bias_{key}", model, w=w, l=l)
        else:
            model, l = spec
            devices[key] = resistor(f"bias_{key}", model, l)
    return devices


def is_pfet(key):
    return "pfet" in DEVICES[key][0][0]


def size(devices, key):
    x0, y0, x1, y1 = devices[key].box
    return x1 - x0, y1 - y0


def spacing(a, b):
    return PFET_GAP if is_pfet(a) and is_pfet(b) else GAP


def floorplan(devices):
    """Left x of every device, the replica axis and the block width"""
    def pack(keys, x):
        placed = {}
        for i, key in enumerate(keys):
            if i:
                x += spacing(keys[i - 1], key)
            placed[key] = x
            x += size(devices, key)[0]
        return placed, x

    axis = 0.0
    for left, pairs, _ in ROWS:
        if pairs:
            _, end = pack(left, EDGE)
            half = sum(size(devices, a)[0] + GAP for a, _ in pairs) - GAP / 2
            axis = max(axis, end + GAP + half)
    # Snap the axis to a column or halfway between two, so every column has a mirror image
    half_pitch = M3_PITCH / 2
    axis = SPINES["vss"] + half_pitch * math.ceil((axis - SPINES["vss"]) / half_pitch)

    xs = {}
    width = 0.0
    for r, (left, pairs, right) in enumerate(ROWS):
        placed, end = pack(left, EDGE)
        xs.update(placed)
        inner = GAP / 2
        for a, b in pairs:
            w = size(devices, a)[0]
            xs[a] = axis - inner - w
            xs[b] = axis + inner
            inner += w + GAP
            end = axis + inner - GAP
        if r == 0:
            end += GAP + sum(size(devices, key)[0] + GAP for key in right) - GAP
        else:
            placed, end = pack(right, end + GAP)
            xs.update(placed)
        width = max(width, end + EDGE)
    # Round the width up so the right spines sit on the column grid
    width = 2 * SPINES["vss"] + M3_PITCH * math.ceil((width - 2 * SPINES["vss"]) / M3_PITCH)
    x = width - EDGE
    for key in reversed(ROWS[0][2]):
        x -= size(devices, key)[0]
        xs[key] = x
        x -= GAP
    return xs, axis, width


def column(index):
    return grid(SPINES["vss"] + index * M3_PITCH)


class Columns:
    """m3 drops by column, each a net over a span of y, so a new drop can take the nearest free column"""

    def __init__(self, count):
        self.count = count
        self.taken = {}

    def free(self, index, net, y0, y1):
        return all(other == net or y1 + M3_SPACE <= v0 or v1 + M3_SPACE <= y0
                   for other, v0, v1 in self.taken.get(index, []))

    def take(self, index, net, y0, y1):
        self.taken.setdefault(index, []).append((net, y0, y1))

    def nearest(self, net, y0, y1, x0, x1, centre, prefer=None):
        """Free column within x0..x1 nearest centre, or prefer when that one is free"""
        first = max(3, math.ceil((x0 - SPINES["vss"]) / M3_PITCH - 1e-6))
        last = min(self.count - 5, math.floor((x1 - SPINES["vss"]) / M3_PITCH + 1e-6))
        middle = (centre - SPINES["vss"]) / M3_PITCH
        order = sorted(range(first, last + 1), key=lambda index: (abs(index - middle), index))
        if prefer is not None and first <= prefer <= last:
            order.insert(0, prefer)
        for index in order:
            if self.free(index, net, y0, y1):
                self.take(index, net, y0, y1)
                return index
        return None


def span(y_pin, y_track):
    lo, hi = sorted((y_pin, y_track))
    return lo - 0.19, hi + 0.19


def draw(folder):
    devices = build_devices()
    generate(list(devices.values()), folder)
    xs, axis, width = floorplan(devices)
    cell = gdstk.Cell(CELL)
    WIRES.pop(CELL, None)

    # Look up rows, partners and tracks
    row_of = {}
    partner = {}
    mirror = round(2 * (axis - SPINES["vss"]) / M3_PITCH)
    for r, (left, pairs, right) in enumerate(ROWS):
        for a, b in pairs:
            row_of[a] = row_of[b] = r
            partner[b] = a
        row_of.update({key: r for key in left + right})
    if sorted(row_of) != sorted(DEVICES):
        raise RuntimeError(f"{CELL}: rows do not cover the devices")
    channel_of = {net: k for k, tracks in enumerate(CHANNELS) for nets in tracks for net in nets
                  if net not in SPINES}
    base_net = {net: net.split("@")[0] for net in channel_of}

    # Stack rows and channels
    row_y = []
    track_y = {}
    y = DEVICE_FLOOR
    for r, tracks in enumerate(CHANNELS):
        row_y.append(y)
        base = y + max(size(devices, key)[1] for key in row_of if row_of[key] == r) + MARGIN + M4_WIDTH / 2
        for i, nets in enumerate(tracks):
            track_y.update({(net, r): base + i * M4_PITCH for net in nets})
        y = base + (len(tracks) - 1) * M4_PITCH + M4_WIDTH / 2 + MARGIN
    height = grid(y)

    # Place the devices
    placed = {key: place(cell, device, xs[key], row_y[row_of[key]]) for key, device in devices.items()}

    # Draw the power rails and their spines down to the bus
    spines = {net: [x, width - x] for net, x in SPINES.items()}
    for (net, _), y in track_y.items():
        if net not in spines:
            continue
        track(cell, 0.5, width - 0.5, y, net=net)
        for x in spines[net]:
            drop(cell, net, Strap(0.5, width - 0.5, y, "m4"), x, BUS[net][0])

    columns = Columns(round((width - 2 * SPINES["vss"]) / M3_PITCH) + 1)
    landings = {}

    # Drop every pin on the nearest free column, the narrowest devices first since they have the fewest
    # columns, and the right-hand device of a pair at its partner's mirror image where that is free
    chosen = {}
    order = sorted(DEVICES, key=lambda key: (size(devices, partner.get(key, key))[0], key in partner, key))
    for key in order:
        device = placed[key]
        row = row_of[key]
        chosen[key] = {}
        for name, net in DEVICES[key][1].items():
            pin = device[name]
            if net in spines:
                rail = BUS[net][0] if row == 0 else track_y[(net, SUPPLY[row][net])]
            else:
                rail = track_y[(net, channel_of[net])]
            y0, y1 = span(pin.y, rail)
            prefer = mirror - chosen[partner[key]][name] if key in partner else None
            # keep a via's m2 pad inside its own strap, since the source and drain straps of a narrow finger
            # share one height
            lo, hi = device.box[0] - REACH, device.box[2] + REACH
            if name in "sd" and DEVICES[key][0][1] < 0.8:
                lo, hi = (pin.x0 + 0.19, pin.x1 - 0.19) if pin.x1 - pin.x0 > 0.38 else (pin.xc, pin.xc)
            elif len(DEVICES[key][0]) != 4:
                lo, hi = device.box[0] + 0.3, device.box[2] - 0.3
            index = columns.nearest(base_net.get(net, net), y0, y1, lo, hi, pin.xc, prefer)
            if index is None:
                raise RuntimeError(f"{CELL}: no free column for {key}.{name}")
            chosen[key][name] = index
            x = column(index)
            if net in spines:
                drop(cell, net, pin, x, rail)
            else:
                landings.setdefault(net, []).append((pin, x))

    # Join each NET@K track to NET's track on a free column near the one asked for
    everywhere = (SPINES["vss"], width - SPINES["vss"])
    for alias, wanted in LINKS.items():
        y_alias = track_y[(alias, channel_of[alias])]
        y_base = track_y[(base_net[alias], channel_of[base_net[alias]])]
        index = columns.nearest(base_net[alias], *span(y_alias, y_base), *everywhere, column(wanted))
        x = column(index)
        landings[base_net[alias]].append((Strap(x - 0.2, x + 0.2, y_alias, "m4"), x))
        landings[alias].append((None, x))

    # pgate leaves on the sigp track's level, free left of the input switches, towards the input block, which copies it for the calibration step
    y_pgate = track_y[("pgate", channel_of["pgate"])]
    x = column(columns.nearest("pgate", *span(BUS["sigp"][0], y_pgate), *everywhere, column(PGATE_EXPORT)))
    landings["pgate"].append((Strap(x - 0.2, x + 0.2, BUS["sigp"][0], "m4"), x))
    track(cell, x - M4_WIDTH / 2, width, BUS["sigp"][0], net="pgate")

    # Route the signal nets, nchain on to its spine
    landings["nchain"].append((bus_strap("nchain", 0, width), width - NCHAIN_SPINE))
    for net, pins in landings.items():
        drops = [pin for pin in pins if pin[0] is not None]
        reach = [x for _, x in pins] if len(drops) < len(pins) else [None]
        route(cell, base_net[net], track_y[(net, channel_of[net])], drops, x_from=min(reach, default=None),
              x_to=max(reach, default=None))

    # Mark the ports on their own tracks
    ports = {}
    for net in ["iref"] + [f"gain{k}" for k in range(6)]:
        xs = [x for _, x in landings[net]]
        ports[net] = (grid(sum(xs) / len(xs)), grid(track_y[(net, channel_of[net])]))

    # Lift the replica, tail line and step sink sources straight to the vss plane
    for key in ("mrt1", "mrt2", "mcm", "mnc", "mxin", "mxout", "mxdum", "mxcmp", "mxcmn", "mnb"):
        supply.lift(cell, placed[key])

    bus(cell, width, skip=[name for name in BUS if name not in ("vss", "vdd", "nchain")])
    boundary(cell, width, height)
    return cell, width, height, ports


def main():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    folder = os.path.join(root, "build", "layout", NAME)
    print(f"drawing {CELL} into {folder}")
    cell, width, height, ports = draw(folder)
    for name, (x, y) in ports.items():
        label(cell, "m4", name, x, y)
    for name in ("vss", "vdd", "nchain"):
        label(cell, "m4", name, width / 2, BUS[name][0])
    check_shorts(cell)
    path = os.path.join(folder, f"{NAME}.gds")
    write([cell], path)
    print(f"{CELL}: {width:.2f} x {height:.2f} um, {len(DEVICES)} devices, written to {path}")


if __name__ == "__main__":
    main()
