"""Equaliser bias block layout"""

import math
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from devices import (BUS, DEVICE_FLOOR, M3_PITCH, M4_PITCH, M4_WIDTH, WIRES, Strap, boundary, bus, bus_strap,
                     check_shorts, drop, generate, grid, label, mos, place, resistor, route, track, write)
import supply  # noqa: E402

NAME = "bias"
CELL = "eq_bias"

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"
HIGH_PO_0P35 = "sky130_fd_pr__res_high_po_0p35"
HIGH_PO_1P41 = "sky130_fd_pr__res_high_po_1p41"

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
    "rx": ((HIGH_PO_0P35, 2.65), dict(n="stepin", p="cmref")),
    "mxin": ((NFET, 2, 2, 3), dict(d="stepin", g="nbias", s="vss", b="vss")),
    "rrp1": ((HIGH_PO_1P41, 1.83), dict(n="vdd", p="repmidp")),
    "rrp2": ((HIGH_PO_1P41, 1.83), dict(n="repoutp", p="repmidp")),
    "rrn1": ((HIGH_PO_1P41, 1.83), dict(n="vdd", p="repmidn")),
    "rrn2": ((HIGH_PO_1P41, 1.83), dict(n="repoutn", p="repmidn")),
    "mr1": ((NFET, 5, 0.15, 2), dict(d="repoutn", g="cmref", s="repsp", b="vss")),
    "mr2": ((NFET, 5, 0.15, 2), dict(d="repoutp", g="stepin", s="repsn", b="vss")),
    "rrs1": ((HIGH_PO_1P41, 1.64), dict(n="repsp", p="repsmid")),
    "rrs2": ((HIGH_PO_1P41, 1.64), dict(n="repsn", p="repsmid")),
    "mrt1": ((NFET, 8, 0.5, 5), dict(d="repsp", g="nchain", s="vss", b="vss")),
    "mrt2": ((NFET, 8, 0.5, 5), dict(d="repsn", g="nchain", s="vss", b="vss")),
    "ry": ((HIGH_PO_0P35, 2.65), dict(n="target", p="repoutp")),
    "mxout": ((NFET, 2, 2, 4), dict(d="target", g="nbias", s="vss", b="vss")),
    "mxdum": ((NFET, 2, 2, 4), dict(d="repoutn", g="nbias", s="vss", b="vss")),

    # lock amplifier
    "ma1": ((NFET, 3, 0.5, 2), dict(d="lockout", g="target", s="ampsrc", b="vss")),
    "ma2": ((NFET, 3, 0.5, 2), dict(d="lockref", g="repoutn", s="ampsrc", b="vss")),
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

    # gain trim: unit line, gain code inverters, binary units and their source switches. A net named
    # NET@K is NET on its own track in channel K, joined to NET's track by the link column in LINKS.
    "mxcopy": ((NFET, 2, 2, 1), dict(d="trimref", g="nbias@4", s="vss", b="vss")),
    "mtrp": ((PFET, 2, 2, 1), dict(d="trimref", g="trimref", s="vdd", b="vdd")),
    "mtrm": ((PFET, 2, 2, 1), dict(d="trimgate", g="trimref", s="vdd", b="vdd")),
    "mtrd": ((NFET, 1, 2, 32), dict(d="trimgate", g="trimgate", s="vss", b="vss")),
    "mig5n": ((NFET, 0.5, 0.15, 1), dict(d="gainb5", g="gain5", s="vss", b="vss")),
    "mig5p": ((PFET, 1, 0.15, 1), dict(d="gainb5", g="gain5", s="vdd", b="vdd")),
    "mig4n": ((NFET, 0.5, 0.15, 1), dict(d="gainb4", g="gain4", s="vss", b="vss")),
    "mig4p": ((PFET, 1, 0.15, 1), dict(d="gainb4", g="gain4", s="vdd", b="vdd")),
    "mig3n": ((NFET, 0.5, 0.15, 1), dict(d="gainb3", g="gain3", s="vss", b="vss")),
    "mig3p": ((PFET, 1, 0.15, 1), dict(d="gainb3", g="gain3", s="vdd", b="vdd")),
    "mig2n": ((NFET, 0.5, 0.15, 1), dict(d="gainb2", g="gain2", s="vss", b="vss")),
    "mig2p": ((PFET, 1, 0.15, 1), dict(d="gainb2", g="gain2", s="vdd", b="vdd")),
    "mig1n": ((NFET, 0.5, 0.15, 1), dict(d="gainb1", g="gain1", s="vss", b="vss")),
    "mig1p": ((PFET, 1, 0.15, 1), dict(d="gainb1", g="gain1", s="vdd", b="vdd")),
    "mig0n": ((NFET, 0.5, 0.15, 1), dict(d="gainb0", g="gain0", s="vss", b="vss")),
    "mig0p": ((PFET, 1, 0.15, 1), dict(d="gainb0", g="gain0", s="vdd", b="vdd")),
    "mu5": ((NFET, 1, 2, 32), dict(d="stepin@6", g="trimgate", s="trims5", b="vss")),
    "mu4": ((NFET, 1, 2, 16), dict(d="stepin@6", g="trimgate", s="trims4", b="vss")),
    "mu3": ((NFET, 1, 2, 8), dict(d="stepin@6", g="trimgate", s="trims3", b="vss")),
    "mu2": ((NFET, 1, 2, 4), dict(d="stepin@6", g="trimgate", s="trims2", b="vss")),
    "mu1": ((NFET, 1, 2, 2), dict(d="stepin@6", g="trimgate", s="trims1", b="vss")),
    "mu0": ((NFET, 1, 2, 1), dict(d="stepin@6", g="trimgate", s="trims0", b="vss")),
    "msw5": ((NFET, 1, 0.15, 32), dict(d="trims5", g="gainb5", s="vss", b="vss")),
    "msw4": ((NFET, 1, 0.15, 16), dict(d="trims4", g="gainb4", s="vss", b="vss")),
    "msw3": ((NFET, 1, 0.15, 8), dict(d="trims3", g="gainb3", s="vss", b="vss")),
    "msw2": ((NFET, 1, 0.15, 4), dict(d="trims2", g="gainb2", s="vss", b="vss")),
    "msw1": ((NFET, 1, 0.15, 2), dict(d="trims1", g="gainb1", s="vss", b="vss")),
    "msw0": ((NFET, 1, 0.15, 1), dict(d="trims0", g="gainb0", s="vss", b="vss")),
}

# Rows from the bottom up: devices packed from the left, replica pairs from the axis outwards,
# devices packed to the right (right-aligned in row 0)
ROWS = [
    (["msensep"], [], ["ccout"]),
    (["mnb", "mat", "mbt", "rcm1", "rcm2", "rx", "mxin"], [("mrt1", "mrt2")], ["mcm", "mnc", "mb1", "mb2"]),
    (["mn1", "mn2", "rb", "msensen", "mstart", "miref", "mkick"],
     [("rrs1", "rrs2"), ("mr1", "mr2"), ("mxdum", "mxout")], ["ma1", "ma2", "ry", "mpd", "mpc"]),
    (["mp2", "mp1", "mp3", "mpst"], [("rrn1", "rrp1"), ("rrn2", "rrp2")], ["mal", "mar"]),
    (["mxcopy", "mtrp", "mtrm"] + [f"mig{k}{side}" for k in range(5, -1, -1) for side in "np"], [], []),
    (["mtrd"], [], []),
    (["mu5", "mu0"], [], []),
    (["mu4", "mu3", "mu2", "mu1"], [], []),
    ([f"msw{k}" for k in range(5, -1, -1)], [], []),
]

# Tracks of each channel from the bottom up, channel k running above row k. Nets on one track
# follow each other along it without overlapping. The rails sit on top, next to the sources and
# rings of the row above, and the iref port takes the top edge.
CHANNELS = [
    [["amp2src"], ["vss"]],
    [["nbias"], ["ampsrc"], ["startx", "cmref"], ["cmmid", "stepin"], ["lockout"], ["nchain"], ["repsp", "repsn"],
     ["vss"], ["vdd"]],
    [["ngate", "kick", "repoutn"], ["coresrc", "repsmid", "repoutp"], ["target"], ["pchain"], ["vdd"]],
    [["pgate", "repmidn", "repmidp", "lockref"], ["iref"], ["vss"], ["vdd"]],
    [["trimref"], ["nbias@4"], [f"gain{k}" for k in range(6)], ["vss"]],
    [["trimgate"], ["vss"]],
    [["stepin@6"], ["trims5"], ["trims0"], ["vss"]],
    [["trims4"], ["trims3"], ["trims2"], ["trims1"], ["vss"]],
    [[f"gainb{k}"] for k in range(6)],
]

# Channel whose rail takes each row's supply pins, with row 0 dropping straight to the bus
SUPPLY = {1: {"vss": 0, "vdd": 1}, 2: {"vss": 1, "vdd": 1}, 3: {"vdd": 2}, 4: {"vss": 3, "vdd": 3}, 5: {"vss": 4},
          6: {"vss": 5}, 7: {"vss": 6}, 8: {"vss": 7}}

# Drop column of every pin, counted on the m3 grid from the left vss spine (column 0). The right-hand
# device of each replica pair is left out, because it drops at the mirror image of its partner's columns.
DROPS = {
    # row 0
    "msensep": dict(d=11, g=8, s=4, b=7),
    "ccout": dict(d=97, g=98, s=97, b=97),

    # row 1
    "mnb": dict(d=5, g=6, s=5, b=5),
    "mat": dict(d=12, g=13, s=12, b=12),
    "mbt": dict(d=24, g=26, s=26, b=26),
    "rcm1": dict(n=36, p=35),
    "rcm2": dict(n=42, p=44),
    "rx": dict(n=49, p=48),
    "mxin": dict(d=59, g=60, s=59, b=59),
    "mrt1": dict(d=72, g=73, s=72, b=72),
    "mcm": dict(d=93, g=94, s=93, b=93),
    "mnc": dict(d=101, g=101, s=101, b=101),
    "mb1": dict(d=109, g=110, s=109, b=110),
    "mb2": dict(d=121, g=122, s=121, b=122),

    # row 2
    "mn1": dict(d=4, g=5, s=4, b=4),
    "mn2": dict(d=11, g=12, s=10, b=11),
    "rb": dict(n=17, p=17),
    "msensen": dict(d=22, g=23, s=23, b=23),
    "mstart": dict(d=28, g=26, s=27, b=28),
    "miref": dict(d=34, g=34, s=34, b=34),
    "mkick": dict(d=40, g=41, s=40, b=40),
    "rrs1": dict(n=74, p=74),
    "mr1": dict(d=68, g=69, s=68, b=67),
    "mxdum": dict(d=53, g=55, s=53, b=53),
    "ma1": dict(d=112, g=112, s=111, b=110),
    "ma2": dict(d=118, g=119, s=118, b=119),
    "ry": dict(n=124, p=125),
    "mpd": dict(d=131, g=132, s=131, b=131),
    "mpc": dict(d=140, g=140, s=139, b=139),

    # row 3
    "mp2": dict(d=8, g=8, s=8, b=8),
    "mp1": dict(d=20, g=21, s=21, b=21),
    "mp3": dict(d=37, g=37, s=36, b=36),
    "mpst": dict(d=50, g=51, s=51, b=51),
    "rrn1": dict(n=74, p=74),
    "rrn2": dict(n=67, p=67),
    "mal": dict(d=100, g=101, s=101, b=101),
    "mar": dict(d=119, g=119, s=119, b=119),

    # row 4
    "mxcopy": dict(g=5, d=7, s=4, b=3),
    "mtrp": dict(g=14, d=15, s=12, b=11),
    "mtrm": dict(g=22, d=24, s=21, b=20),
    "mig5n": dict(g=29, d=31, s=28, b=28),
    "mig5p": dict(g=35, d=36, s=34, b=34),
    "mig4n": dict(g=41, d=42, s=40, b=39),
    "mig4p": dict(g=47, d=48, s=46, b=45),
    "mig3n": dict(g=52, d=53, s=51, b=51),
    "mig3p": dict(g=58, d=59, s=58, b=57),
    "mig2n": dict(g=64, d=65, s=63, b=63),
    "mig2p": dict(g=70, d=71, s=69, b=69),
    "mig1n": dict(g=76, d=77, s=75, b=74),
    "mig1p": dict(g=82, d=83, s=81, b=80),
    "mig0n": dict(g=87, d=88, s=86, b=86),
    "mig0p": dict(g=93, d=94, s=92, b=92),

    # row 5
    "mtrd": dict(g=58, d=85, s=30, b=14),

    # row 6
    "mu5": dict(g=58, d=85, s=30, b=14),
    "mu0": dict(g=118, d=119, s=116, b=116),

    # row 7
    "mu4": dict(g=32, d=45, s=17, b=8),
    "mu3": dict(g=76, d=84, s=68, b=64),
    "mu2": dict(g=101, d=105, s=97, b=95),
    "mu1": dict(g=115, d=118, s=113, b=112),

    # row 8
    "msw5": dict(g=15, d=21, s=9, b=5),
    "msw4": dict(g=37, d=40, s=33, b=32),
    "msw3": dict(g=50, d=52, s=47, b=47),
    "msw2": dict(g=58, d=60, s=57, b=57),
    "msw1": dict(g=66, d=67, s=64, b=64),
    "msw0": dict(g=72, d=73, s=70, b=70),
}

# Spacing and wiring
EDGE = 2.8
GAP = 1.6
PFET_GAP = 1.8
MARGIN = 0.6
SPINES = {"vss": 1.0, "vdd": 1.68}
NCHAIN_SPINE = 2.36
REACH = 0.4
# Link columns of the NET@K tracks, and the column where pgate drops to the bus level
LINKS = {"nbias@4": 2, "stepin@6": 54}
PGATE_EXPORT = 47


def build_devices():
    devices = {}
    for key, (spec, _) in DEVICES.items():
        if len(spec) == 4:
            model, w, l, nf = spec
            devices[key] = mos(f"bias_{key}", model, w, l, nf)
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


def draw(folder):
    devices = build_devices()
    generate(list(devices.values()), folder)
    xs, axis, width = floorplan(devices)
    cell = gdstk.Cell(CELL)
    WIRES.pop(CELL, None)

    # Look up rows, tracks and columns
    row_of = {}
    columns = dict(DROPS)
    mirror = round(2 * (axis - SPINES["vss"]) / M3_PITCH)
    for r, (left, pairs, right) in enumerate(ROWS):
        for a, b in pairs:
            row_of[a] = row_of[b] = r
            columns[b] = {name: mirror - index for name, index in DROPS[a].items()}
        row_of.update({key: r for key in left + right})
    if sorted(row_of) != sorted(DEVICES) or sorted(columns) != sorted(DEVICES):
        raise RuntimeError(f"{CELL}: rows or drops do not cover the devices")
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

    # Drop the supply pins, and collect the signal pins by net
    landings = {}
    for key, (_, nets) in DEVICES.items():
        device = placed[key]
        row = row_of[key]
        for name, net in nets.items():
            x = column(columns[key][name])
            if not device.box[0] - REACH <= x <= device.box[2] + REACH:
                raise RuntimeError(f"{CELL}: {key}.{name} drops at x = {x:.2f}, clear of its device")
            if net in spines:
                rail = BUS[net][0] if row == 0 else track_y[(net, SUPPLY[row][net])]
                drop(cell, net, device[name], x, rail)
            else:
                landings.setdefault(net, []).append((device[name], x))

    # Join each NET@K track to NET's track at its link column
    for alias, index in LINKS.items():
        x = column(index)
        y_alias = track_y[(alias, channel_of[alias])]
        landings[base_net[alias]].append((Strap(x - 0.2, x + 0.2, y_alias, "m4"), x))
        landings[alias].append((None, x))

    # pgate leaves on the sigp track's level, free left of the input switches, towards the input block, which copies it for the calibration step
    x = column(PGATE_EXPORT)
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
    for key in ("mrt1", "mrt2", "mcm", "mnc", "mxin", "mxout", "mxdum", "mnb"):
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
