"""Equaliser front: main pair, tap pair, tap DAC and loads"""

import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices  # noqa: E402
import supply  # noqa: E402
from devices import (BUS, M4_WIDTH, Strap, boundary, bus, check_shorts, diode, drop, generate, grid, label, mim,  # noqa: E402
                     mos, place, rect, resistor, route, track, write)

NAME = "front"
CELL = "eq_front"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
HIGH_1P41 = "sky130_fd_pr__res_high_po_1p41"
HIGH_0P35 = "sky130_fd_pr__res_high_po_0p35"
HIGH_5P73 = "sky130_fd_pr__res_high_po_5p73"
XHIGH_0P35 = "sky130_fd_pr__res_xhigh_po_0p35"
GAP = 0.6
PITCH = 0.68
# Top vdd track and its risers to the bus, sized for both output loads at ff_hot (2.8 mA)
VDD_WIDTH = 1.2
VDD_RISERS = 4
# between the peaking capacitor's halves, room for the lower half's m4 lead
MIM_GAP = 1.3
BITS = range(5)
# Dummy loads: each tie riser stands this far outside the dummy's centre, away from the output risers
DUMMY_TIE = 0.3
# mainsn's balance plate (width, height) and its clearance from the last degeneration port riser
BALANCE_PLATE = (6.0, 7.0)
BALANCE_GAP = 1.0
# sign runs on past its take-off by this much, because sigp's take-off in the first chain cell climbs one pair
# higher than sign's and carries that much more load
SIGN_BALANCE = 11.3


def switch_size(bit):
    if bit == 0:
        return 1, 1
    return 2, 2 ** (bit - 1)


def make_devices():
    parts = {}

    def add(device):
        parts[device.name[len("front_"):]] = device

    # Main path
    for half in ("1a", "1b", "2a", "2b"):
        add(mos(f"front_tail{half}", NFET, 6.8, 0.5, 10))
        add(mos(f"front_main{half}", NFET, 3.4, 0.15, 5))
    add(mos("front_mref", NFET, 8, 0.5, 2))
    add(resistor("front_rmref", HIGH_0P35, 16))
    add(resistor("front_rsm", HIGH_1P41, 1.95))
    add(mim("front_csm", 7.5, 5.0))

    # Degeneration steps
    add(resistor("front_rdg0", HIGH_0P35, 4.36))
    add(resistor("front_rdg1", HIGH_0P35, 1.7))
    add(resistor("front_rdg2", HIGH_1P41, 4.6))
    for bit, fingers in ((0, 1), (1, 2), (2, 4)):
        add(mos(f"front_sdg{bit}", NFET, 2, 0.15, fingers))

    # Tap pair and its degeneration
    for half in ("pa", "pb", "na", "nb"):
        add(mos(f"front_tap{half}", NFET, 4, 0.15, 4))
    add(resistor("front_rtp", HIGH_5P73, 1.2))
    add(resistor("front_rtn", HIGH_5P73, 1.2))

    # Tap DAC, switches and code inverters
    for bit in BITS:
        add(mos(f"front_dac{bit}", NFET, 8, 0.5, 2 ** bit))
        w, fingers = switch_size(bit)
        add(mos(f"front_don{bit}", NFET, w, 0.15, fingers))
        add(mos(f"front_doff{bit}", NFET, w, 0.15, fingers))
        add(mos(f"front_invn{bit}", NFET, 0.5, 0.15, 1))
        add(mos(f"front_invp{bit}", PFET, 1, 0.15, 1))

    # Dump pair and its gate divider
    for half in ("pa", "pb", "na", "nb"):
        add(mos(f"front_dump{half}", NFET, 6, 0.5, 2))
    add(resistor("front_rdt", XHIGH_0P35, 1.7))
    add(resistor("front_rdb", XHIGH_0P35, 8))
    add(mos("front_cdg", NFET, 4, 4, 1))

    # Antenna diodes at the code pins, 0.66 x 0.66 um
    add(diode("front_antenna", 0.66, 0.66))

    # Loads
    add(resistor("front_loadp", HIGH_1P41, 0.8))
    add(resistor("front_loadn", HIGH_1P41, 0.8))
    add(resistor("front_loaddummy", HIGH_1P41, 0.8))
    return parts


def size(device):
    x0, y0, x1, y1 = device.box
    return x1 - x0, y1 - y0


def row(cell, parts, names, x, y, gap=GAP):
    placed = {}
    for name in names:
        placed[name] = place(cell, parts[name], x, y)
        x = placed[name].box[2] + gap
    return placed, x - gap


def stub(cell, net, x, y):
    """A short vertical m4 port stub, returned as a landing for route"""
    rect(cell, "m4", x - 0.2, y - 0.4, x + 0.2, y + 0.4)
    devices.record(cell, net, "m4", x - 0.2, y - 0.4, x + 0.2, y + 0.4)
    return Strap(x - 0.2, x + 0.2, y, layer="m4")


def lead(cell, net, x0, x1, y):
    """An m4 bar from a capacitor plate out to clear space"""
    track(cell, x0, x1, y, net=net)
    return Strap(x0, x1, y, layer="m4")


def ports_of_codes(degen_x, tap_x, port_y):
    return [(f"degen{bit}", (degen_x[bit], port_y)) for bit in range(3)] + \
        [(f"tap{bit}", (tap_x[bit], port_y)) for bit in BITS]


def draw(folder):
    parts = make_devices()
    generate(list(parts.values()), folder)
    cell = gdstk.Cell(CELL)
    devices.WIRES.pop(CELL, None)
    at = {}

    def x(name, offset):
        return grid(at[name].box[0] + offset)

    def pin(name, which):
        return at[name][which]

    # Row 1: main tails ABBA, mirror reference, DAC
    y1 = 14.0
    placed, end = row(cell, parts, ["tail1a", "tail2a", "tail2b", "tail1b", "mref", "rmref"], 2.4, y1)
    at.update(placed)
    dac_x = end + 3.0
    placed, end = row(cell, parts, [f"dac{bit}" for bit in (4, 3, 2, 1, 0)], dac_x, y1)
    at.update(placed)
    right = end

    top1 = max(at[n].box[3] for n in ("tail1a", "dac4"))
    channel1 = [grid(top1 + 0.5 + PITCH * i) for i in range(4)]
    y2 = channel1[-1] + 0.6

    # Row 2: degeneration steps on the left, dump gate divider on the right
    placed, _ = row(cell, parts, ["rsm", "rdg0", "sdg0", "rdg1", "sdg1", "rdg2", "sdg2"], 2.4, y2)
    at.update(placed)
    placed, _ = row(cell, parts, ["cdg", "rdt", "rdb"], dac_x + 6.0, y2)
    at.update(placed)
    top2 = max(at[n].box[3] for n in ("rdg2", "rdg0", "rsm", "rdt", "cdg"))
    channel2 = [grid(top2 + 0.5 + PITCH * i) for i in range(7)]
    y3 = channel2[-1] + 0.6

    # Row 3: main, dump and tap pairs side by side, tap degeneration
    names = (["main1a", "main2a", "main2b", "main1b"] + ["dumppa", "dumpna", "dumpnb", "dumppb"]
             + ["tappa", "tapna", "tapnb", "tappb", "rtp", "rtn"])
    placed, _ = row(cell, parts, names, 14.2, y3)
    at.update(placed)
    top3 = max(p.box[3] for p in placed.values())
    channel3 = [grid(top3 + 0.5 + PITCH * i) for i in range(8)]
    y4 = channel3[-1] + 0.6

    # Row 4: peaking capacitor halves stacked in the corner, loads, tap switches under their inverters
    at["csma"] = place(cell, parts["csm"], 1.0, y4)
    at["csmb"] = place(cell, parts["csm"], 1.0, at["csma"].box[3] + MIM_GAP)
    centre = (at["dumppa"].box[0] + at["dumppb"].box[2]) / 2
    # the loads in a row of four at one pitch, a dummy at each end, the right dummy where the n load stood alone
    width_loads = 2 * size(parts["loadp"])[0] + GAP
    pitch = size(parts["loadp"])[0] + GAP
    placed, _ = row(cell, parts, ["loadp", "loadn"], centre - width_loads / 2 - pitch, y4)
    at.update(placed)
    at["dummyl"] = place(cell, parts["loaddummy"], at["loadp"].box[0] - pitch, y4)
    at["dummyr"] = place(cell, parts["loaddummy"], at["loadn"].box[0] + pitch, y4)
    # each bit column: inverter pair above, switches below, tap port at its right end
    column = at["dummyr"].box[2] + 1.5
    column_end = {}
    for bit in (4, 3, 2, 1, 0):
        placed, _ = row(cell, parts, [f"don{bit}", f"doff{bit}"], column + 1.0, y4)
        at.update(placed)
        ends = [at[f"doff{bit}"].box[2], column + size(parts[f"invn{bit}"])[0] + GAP + size(parts[f"invp{bit}"])[0]]
        column_end[bit] = max(ends) + 1.0
        column = column_end[bit] + GAP
    right = max(right, column - GAP)
    top4 = max(at[f"don{bit}"].box[3] for bit in BITS)
    channel4 = [grid(top4 + 0.5 + PITCH * i) for i in range(2)]
    y5 = channel4[-1] + 0.6

    # Row 5: code inverters, the nfet gate over its on switch gate
    for bit in BITS:
        placed, _ = row(cell, parts, [f"invn{bit}", f"invp{bit}"], at[f"don{bit}"].box[0] - 1.0, y5)
        at.update(placed)
    top5 = max(at[f"invp{bit}"].box[3] for bit in BITS)
    channel5 = [grid(top5 + 0.5 + PITCH * i) for i in range(2)]
    vdd_y = grid(channel5[1] + (VDD_WIDTH - M4_WIDTH) / 2)
    port_y = grid(vdd_y + VDD_WIDTH / 2 + 0.7)
    supply_x = [grid(right + 0.7 + PITCH * k) for k in range(1 + VDD_RISERS)]
    width = grid(supply_x[-1] + 0.9)
    # the degeneration ports stand closer than a diode's width, so their diodes are stacked
    diode_y = grid(port_y + 0.9)
    diode_pitch = grid(size(parts["antenna"])[1] + 0.5)
    diode_top = diode_y + 2 * diode_pitch + size(parts["antenna"])[1]
    height = grid(max(diode_top + 0.5, at["csmb"].box[3] + 1.1))
    vss_bus = devices.bus_strap("vss", 0, width)
    vdd_bus = devices.bus_strap("vdd", 0, width)

    # Tail sources, DAC sources and their rings to vss
    landings = []
    for name in ("tail1a", "tail2a", "tail2b", "tail1b"):
        for offset in (0.85, 8.6):
            landings += [(pin(name, "s"), x(name, offset)), (pin(name, "b"), x(name, offset))]
    landings += [(pin("mref", "s"), x("mref", 0.8)), (pin("mref", "b"), x("mref", 0.8))]
    dac_source = {4: (0.8, 4.4, 8.0, 12.0), 3: (0.8, 1.45, 5.4), 2: (0.8, 3.9), 1: (0.8,), 0: (0.61,)}
    for bit, offsets in dac_source.items():
        for offset in offsets:
            landings += [(pin(f"dac{bit}", "s"), x(f"dac{bit}", offset)), (pin(f"dac{bit}", "b"), x(f"dac{bit}", offset))]
    # cdg and rdb reach the bus down DAC source columns
    cdg_column = x("dac4", 8.0)
    rdb_column = x("dac3", 1.45)
    landings += [(pin("cdg", "s"), cdg_column), (pin("cdg", "d"), cdg_column), (pin("rdb", "n"), rdb_column)]
    devices.to_bus(cell, "vss", landings)

    # DAC gates to nchain
    gate_offset = {4: (2.2, 9.8), 3: (4.5,), 2: (2.6,), 1: (2.2,), 0: (1.97,)}
    devices.to_bus(cell, "nchain", [(pin(f"dac{bit}", "g"), x(f"dac{bit}", offset))
                                    for bit, offsets in gate_offset.items() for offset in offsets])

    # Mirror reference and tail gates
    landings = [(pin(name, "g"), x(name, 4.75)) for name in ("tail1a", "tail2a", "tail2b", "tail1b")]
    landings += [(pin("mref", "g"), x("mref", 2.0)), (pin("mref", "d"), x("mref", 2.0)), (pin("rmref", "n"), x("rmref", 0.6))]
    route(cell, "nmain", channel1[0], landings)
    devices.to_bus(cell, "vdd", [(pin("rmref", "p"), x("rmref", 1.3))])

    # Main sources: tail drains in channel 1, pair sources in channel 2, linked up a tail drain column
    link = {"mainsp": x("tail1b", 3.0), "mainsn": x("tail2b", 3.0)}
    for net, tails, level in (("mainsp", ("tail1a", "tail1b"), 1), ("mainsn", ("tail2a", "tail2b"), 2)):
        landings = [(pin(name, "d"), x(name, offset)) for name in tails for offset in (3.0, 6.5)]
        landings.append((Strap(link[net] - 0.2, link[net] + 0.2, channel2[level - 1], layer="m4"), link[net]))
        if net == "mainsp":
            landings.append((pin("rsm", "n"), x("rsm", 1.0)))
        else:
            landings += [(pin(f"sdg{bit}", "s"), x(f"sdg{bit}", 0.6)) for bit in range(3)]
        route(cell, net, channel1[level], landings)

    # Peaking capacitor: the lower half's top plate and the upper half's bottom plate to mainsp, the other two to
    # mainsn, each out on m4 to a drop right of the capacitor
    (ax0, ay0), (ax1, ay1) = at["csma"]["top"]
    (sx0, sy0), (sx1, sy1) = at["csma"]["bottom"]
    (bx0, by0), (bx1, by1) = at["csmb"]["top"]
    (tx0, ty0), (tx1, ty1) = at["csmb"]["bottom"]
    mim_right = max(at["csma"].box[2], at["csmb"].box[2])
    mainsp_drop, mainsn_drop = grid(mim_right + 0.64), grid(mim_right + 0.64 + PITCH)
    gap_y = grid((at["csma"].box[3] + at["csmb"].box[1]) / 2)
    top_y = grid(at["csmb"].box[3] + 0.45)

    # lower top plate up into the gap between the halves, across to the mainsp drop
    rect(cell, "m4", ax1 - 1.5, ay1 - 0.5, ax1, gap_y + 0.17)
    devices.record(cell, "mainsp", "m4", ax1 - 1.5, ay1 - 0.5, ax1, gap_y + 0.17)
    lower_top = lead(cell, "mainsp", ax1 - 1.5, mainsp_drop + 0.2, gap_y)
    upper_bottom = lead(cell, "mainsp", tx0, mainsp_drop + 0.2, grid((ty0 + ty1) / 2))
    lower_bottom = lead(cell, "mainsn", sx0, mainsn_drop + 0.2, grid((sy0 + sy1) / 2))

    # upper top plate over the capacitor to the mainsn drop
    rect(cell, "m4", bx1 - 1.5, by1 - 0.5, bx1, top_y + 0.17)
    devices.record(cell, "mainsn", "m4", bx1 - 1.5, by1 - 0.5, bx1, top_y + 0.17)
    upper_top = lead(cell, "mainsn", bx1 - 1.5, mainsn_drop + 0.2, top_y)

    landings = [(pin(name, "s"), x(name, 0.81)) for name in ("main1a", "main1b")]
    landings += [(pin(f"rdg{bit}", "p"), x(f"rdg{bit}", 1.95 if bit == 2 else 1.3)) for bit in range(3)]
    landings += [(lower_top, mainsp_drop), (upper_bottom, mainsp_drop)]
    route(cell, "mainsp", channel2[0], landings, x_to=max(link["mainsp"], x("main1b", 0.81)))
    # Balance plate: mainsp's wiring carries more to vss and nmain than mainsn's, and a common-mode input then
    # comes out differential at tap code 0, so mainsn gets an m4 plate under the vss plane, joined on m4 to its
    # capacitor lead. The size was set on the extracted netlist for the least conversion at tap codes 0 and 31.
    plate_x = grid(mainsn_drop + 0.76 * 3 + BALANCE_GAP)
    plate_y = grid((sy0 + sy1) / 2 - BALANCE_PLATE[1] / 2)
    rect(cell, "m4", plate_x, plate_y, plate_x + BALANCE_PLATE[0], plate_y + BALANCE_PLATE[1])
    devices.record(cell, "mainsn", "m4", plate_x, plate_y, plate_x + BALANCE_PLATE[0], plate_y + BALANCE_PLATE[1])
    lead(cell, "mainsn", mainsn_drop - 0.17, plate_x, grid((sy0 + sy1) / 2))

    landings = [(pin(name, "s"), x(name, 0.81)) for name in ("main2a", "main2b")]
    landings += [(pin("rsm", "p"), x("rsm", 1.95)), (lower_bottom, mainsn_drop), (upper_top, mainsn_drop)]
    route(cell, "mainsn", channel2[1], landings, x_to=max(link["mainsn"], x("main2b", 0.81)))

    # Degeneration steps
    for bit in range(3):
        offset = 1.0 if bit == 2 else 0.6
        route(cell, f"dgn{bit}", channel1[3], [(pin(f"rdg{bit}", "n"), x(f"rdg{bit}", offset)),
                                               (pin(f"sdg{bit}", "d"), x(f"sdg{bit}", 1.3))])
    degen_x = [grid(mainsn_drop + 0.76 * (k + 1)) for k in range(3)]
    for bit in range(3):
        port = stub(cell, f"degen{bit}", degen_x[bit], port_y)
        route(cell, f"degen{bit}", channel2[2 + bit], [(pin(f"sdg{bit}", "g"), x(f"sdg{bit}", 0.6)),
                                                      (port, degen_x[bit])])

    # Inputs from the bus: sigp and sign up the left edge, c11p and c11n beside the tap pair
    sig_x = {"sigp": 0.9, "sign": grid(0.9 + PITCH)}
    chain_x = {"chainp": x("tappa", 2.6), "chainn": grid(x("tappa", 2.6) + PITCH)}
    for net, level, halves in (("sigp", 0, ("main1a", "main1b")), ("sign", 1, ("main2a", "main2b"))):
        landings = [(pin(name, "g"), x(name, 3.0)) for name in halves]
        landings.append((devices.bus_strap(net, 0, width), sig_x[net]))
        route(cell, net, channel3[level], landings)
    for net, bus_net, level, halves in (("c11p", "chainp", 0, ("tappa", "tappb")), ("c11n", "chainn", 1, ("tapna", "tapnb"))):
        landings = [(pin(name, "g"), x(name, 2.6)) for name in halves]
        landings.append((devices.bus_strap(bus_net, 0, width), chain_x[bus_net]))
        route(cell, net, channel3[level], landings)

    # Summing nodes: pair drains and loads, ports straight above the loads
    out_x = {"outp": x("loadp", 0.15), "outn": x("loadn", 2.81)}
    for net, level, mains, dumps, taps, load in (
            ("outp", 4, ("main2a", "main2b"), ("dumppa", "dumppb"), ("tappa", "tappb"), "loadp"),
            ("outn", 5, ("main1a", "main1b"), ("dumpna", "dumpnb"), ("tapna", "tapnb"), "loadn")):
        landings = [(pin(name, "d"), x(name, 1.7)) for name in mains]
        landings += [(pin(name, "d"), x(name, 1.49)) for name in dumps]
        landings += [(pin(name, "d"), x(name, 1.6)) for name in taps]
        landings += [(pin(load, "n"), out_x[net]), (stub(cell, net, out_x[net], port_y), out_x[net])]
        route(cell, net, channel3[level], landings)

    # Tap pair sources and degeneration
    route(cell, "tapsp", channel2[0], [(pin("tappa", "s"), x("tappa", 0.81)), (pin("tappb", "s"), x("tappb", 0.81)),
                                       (pin("rtp", "n"), x("rtp", 1.8))])
    route(cell, "tapsn", channel2[1], [(pin("tapna", "s"), x("tapna", 0.81)), (pin("tapnb", "s"), x("tapnb", 0.81)),
                                       (pin("rtn", "n"), x("rtn", 1.8))])

    # Dump pair gates and their divider
    landings = [(pin(name, "g"), x(name, 2.17)) for name in ("dumppa", "dumpna", "dumpnb", "dumppb")]
    landings += [(pin("cdg", "g"), x("cdg", 2.0)), (pin("rdt", "n"), x("rdt", 0.6)), (pin("rdb", "p"), x("rdb", 0.6))]
    route(cell, "dumpgate", channel2[5], landings)
    devices.to_bus(cell, "vdd", [(pin("rdt", "p"), x("rdt", 1.3))])

    # Code inverters, switch gates and tap ports
    tap_x = {}
    for bit in BITS:
        tap_x[bit] = grid(column_end[bit] - 0.5)
        port = stub(cell, f"tap{bit}", tap_x[bit], port_y)
        route(cell, f"tap{bit}", channel4[0], [(pin(f"don{bit}", "g"), x(f"don{bit}", 0.6)),
                                              (pin(f"invn{bit}", "g"), x(f"invn{bit}", 1.6)),
                                              (pin(f"invp{bit}", "g"), x(f"invp{bit}", 1.75)), (port, tap_x[bit])])
        # the off gate rises past the inverter gates, so it shares the inverter drain column when close
        off_gate = x(f"doff{bit}", 0.6)
        inverter_drain, inverter_gate = x(f"invp{bit}", 1.05), x(f"invp{bit}", 1.75)
        if abs(off_gate - inverter_drain) < 0.64:
            off_gate = inverter_drain
        elif abs(off_gate - inverter_gate) < 0.64:
            off_gate = grid(inverter_gate + 0.7)
        route(cell, f"tapb{bit}", channel4[1], [(pin(f"doff{bit}", "g"), off_gate),
                                               (pin(f"invn{bit}", "d"), x(f"invn{bit}", 2.3)),
                                               (pin(f"invp{bit}", "d"), inverter_drain)])

    # DAC drains rise between the row 2 and 3 devices to the switch sources
    dac_drain = {4: 4.445, 3: 3.415, 2: 1.955, 1: 1.1, 0: 1.175}
    for bit in BITS:
        landings = [(pin(f"dac{bit}", "d"), x(f"dac{bit}", dac_drain[bit]))]
        landings += [(pin(f"{name}{bit}", "s"), x(f"{name}{bit}", 0.6)) for name in ("don", "doff")]
        route(cell, f"dacsrc{bit}", channel3[6 if bit % 2 == 0 else 7], landings)

    # Tap tail and dump nodes from the switch drains, clear of the DAC risers
    switch_drain = {4: (2.97, 3.19), 3: (2.51, 2.21), 2: (1.75, 2.19), 1: (1.49, 1.49), 0: (1.49, 1.49)}
    landings = [(pin(name, "p"), x(name, 2.6)) for name in ("rtp", "rtn")]
    landings += [(pin(f"don{bit}", "d"), x(f"don{bit}", switch_drain[bit][0])) for bit in BITS]
    route(cell, "taptail", channel3[3], landings)
    landings = [(pin(name, "s"), x(name, 0.81)) for name in ("dumppa", "dumpna", "dumpnb", "dumppb")]
    landings += [(pin(f"doff{bit}", "d"), x(f"doff{bit}", switch_drain[bit][1])) for bit in BITS]
    route(cell, "dump", channel3[2], landings)

    # Supplies along the top, down the right edge to the bus
    landings = [(pin(f"invn{bit}", "s"), x(f"invn{bit}", 0.4)) for bit in BITS]
    landings.append((vss_bus, supply_x[0]))
    route(cell, "vss", channel5[0], landings)
    landings = []
    for bit in BITS:
        landings += [(pin(f"invp{bit}", "s"), x(f"invp{bit}", 0.35)), (pin(f"invp{bit}", "b"), x(f"invp{bit}", 0.35))]
    dummy_x = (x("dummyl", 1.48 - DUMMY_TIE), x("dummyr", 1.48 + DUMMY_TIE))
    route(cell, "vdd", vdd_y, landings, x_from=x("loadp", 1.32) - 0.4, x_to=supply_x[-1] + 0.17, width=VDD_WIDTH)

    # Output loads: each head's whole pad on via1, two risers of via2 up to three via3 on the wide track
    stack = [vdd_y - 0.4, vdd_y, vdd_y + 0.4]
    for load, offsets in (("loadp", (1.32, 2.0)), ("loadn", (0.96, 1.64))):
        (_, y0, _, y1), _ = supply.head(cell, at[load], "p")
        rows = devices.frange(y0 + 0.185, y1 - 0.185, 0.4)
        for offset in offsets:
            supply.column(cell, "vdd", x(load, offset), via2_ys=rows, via3_ys=stack)

    # Both heads of each dummy load on vdd: its heads joined on m3, its upper head on m2 to its neighbour's vdd head
    for name, tie_x, load in zip(("dummyl", "dummyr"), dummy_x, ("loadp", "loadn")):
        upper = pin(name, "p")
        supply.column(cell, "vdd", tie_x, via2_ys=[pin(name, "n").y, upper.y])
        near = pin(load, "p")
        rect(cell, "m2", min(upper.x1, near.x1), upper.y - 0.16, max(upper.x0, near.x0), upper.y + 0.16)

    # Down the right edge on four risers, each with five via3 on the bus
    bus_rows = [grid(BUS["vdd"][0] + 0.4 * k) for k in range(-2, 3)]
    for column_x in supply_x[1:]:
        supply.column(cell, "vdd", column_x, via3_ys=bus_rows + stack)

    # Lift the DAC, main tail and mirror sources straight to the vss plane, clear of the capacitor
    for name in [f"dac{bit}" for bit in BITS] + ["tail1a", "tail2a", "tail2b", "tail1b", "mref"]:
        supply.lift(cell, at[name], avoid=[at["csma"].box, at["csmb"].box])

    # Antenna diodes above the code ports, each cathode down to its port stub
    for name, (px, py) in ports_of_codes(degen_x, tap_x, port_y):
        level = int(name[-1]) if name.startswith("degen") else 0
        antenna = place(cell, parts["antenna"], px - size(parts["antenna"])[0] / 2, diode_y + level * diode_pitch)
        drop(cell, name, antenna["c"], px, py)

    pieces = {"sigp": [(0, sig_x["sign"] + 0.4)], "sign": [(0, sig_x["sign"] + 0.4 + SIGN_BALANCE)],
              "chainp": [(0, chain_x["chainp"] + 0.4)], "chainn": [(0, chain_x["chainn"] + 0.4)]}
    bus(cell, width, skip=("line0", "line1", "line2", "line3"), pieces=pieces)
    boundary(cell, width, height)
    ports = dict(ports_of_codes(degen_x, tap_x, port_y))
    ports.update({net: (out_x[net], port_y) for net in ("outp", "outn")})
    return cell, width, height, ports


def main():
    folder = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "layout", NAME))
    cell, width, height, ports = draw(folder)

    # Label bus ports near the left edge and the others on their stubs
    for name, track_name in (("vss", "vss"), ("vdd", "vdd"), ("nchain", "nchain"), ("sigp", "sigp"), ("sign", "sign"),
                             ("c11p", "chainp"), ("c11n", "chainn")):
        label(cell, "m4", name, 0.3, BUS[track_name][0])
    for name, (x, y) in ports.items():
        label(cell, "m4", name, x, y)

    check_shorts(cell)
    path = os.path.join(folder, f"{NAME}.gds")
    write([cell], path)
    print(f"{CELL}: {width:.2f} x {height:.2f} um, ports {', '.join(sorted(ports))}, written to {path}")


if __name__ == "__main__":
    main()
